"""The crossings: each block's shortest bench once at the corners that the specification's
ranges allow beyond the sign-off's three (run outside CI, `make crossings`).

    python3 -m tupwell.crossings [--jobs 2] [--out build/crossings] [--only BLOCK ...]

Crossings (tupwell.spice.CROSSINGS, made from the corners of signoff/tupwell.limits.toml):
slow and cold with low passives, fast and hot with high passives, typical with high and with
low passives; and the rectifier alone at ff_hot with VRECT held at 1.2 V, the low end of the
output range. The blocks and their shortest benches:

    rectifier  benches/rect_dev.sp            the rectifier alone, VRECT held, 1.0 V amplitude
    limiter    benches/sweeps/limiter_sweep.sp the limiter alone, slow VRECT ramp (knee)
    pg_ref     benches/ref_start.sp           reference start-up, step and ramp to 1.2 V
    pg_comp    benches/pg_ramp.sp             comparator and switch, slow ramp 0-2-0 V
    idle       benches/idle_1v5.sp            drain at VRECT = 1.5 V, no RF

Each figure is held to the row that judges it in the sign-off (its limits are read from
signoff/tupwell.limits.toml and signoff/tupwell.toml; a row of the typical corner alone is held
only at the typical-process crossings); the rectifier alone is held to the load_1v0 rows, the
limiter to its knee budgets of the plan. This is a design run, not the sign-off. One table is
printed (and written to OUT/crossings.md); the exit code is non-zero when a run fails (an
ngspice error, a failed measure, a figure missing from its output) or a figure misses.
"""
import argparse
import concurrent.futures as cf
import pathlib
import re
import sys
import tomllib

from tupwell import spice
from tupwell.limiter_sweep import fields

ROOT = spice.ROOT
C = ROOT / "cells"
BLOCKS = {
    # block: (deck, cells, figures read)
    "rectifier": ("benches/rect_dev.sp", ["rect_stage.spice", "rectifier.spice"],
                  ["iout_ua", "pce_pct", "stack_ratio"]),
    "limiter": ("benches/sweeps/limiter_sweep.sp", ["limiter.spice"],
                ["i_1v50_na", "i_1v52_na", "i_1v97_ua"]),
    "pg_ref": ("benches/ref_start.sp", ["pg_ref.spice", "pg_comp.spice"],
               ["iref_na", "pg_max_v"]),
    "pg_comp": ("benches/pg_ramp.sp", ["pg_ref.spice", "pg_comp.spice", "load_switch.spice"],
                ["rise_v", "fall_v", "hyst_v", "early_v"]),
    "idle": ("benches/idle_1v5.sp",
             ["limiter.spice", "pg_ref.spice", "pg_comp.spice", "load_switch.spice"],
             ["drain_na", "iref_na"]),
}
# the sign-off bench whose rows judge each block's figures
ROW_BENCH = {"rectifier": "load_1v0", "pg_ref": "ref_start", "pg_comp": "pg_ramp",
             "idle": "idle_1v5"}
# the limiter's knee budgets (architecture, "Limiter budget"): no sign-off row reads the
# limiter alone; the leak budget of the fast corner and the clamp budget of every corner
LIMITER_BUDGETS = {"i_1v52_na": (None, 2000.0), "i_1v97_ua": (400.0, None)}
# the extra case: the rectifier at ff_hot with VRECT held at 1.2 V (low end of the output range)
LOW_END = ("rectifier", "ff_hot", 1.2)
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def row_limits():
    """{figure: [(row, min, max, typical_only)]} from the two configuration files, rows without
    samples; stretch rows left out."""
    out = {}
    for f in (ROOT / "signoff/tupwell.limits.toml", ROOT / "signoff/tupwell.toml"):
        with open(f, "rb") as fh:
            data = tomllib.load(fh)
        for r in data.get("spec", []):
            if r.get("samples") or r.get("stretch"):
                continue
            out.setdefault(r["figure"], []).append(
                (r["name"], r.get("min"), r.get("max"), r.get("corners") == ["tt"]))
    return out


def limits_for(block, fig, corner, rows):
    """[(label, min, max)] that hold FIG of BLOCK at CORNER."""
    if block == "limiter":
        lim = LIMITER_BUDGETS.get(fig)
        return [("plan budget", *lim)] if lim else []
    typical = spice.ALL[corner].process == "tt"
    return [(name, lo, hi) for name, lo, hi, tt_only in
            rows.get(f"{ROW_BENCH[block]}.{fig}", []) if typical or not tt_only]


def run_case(block, corner, vrect, out):
    """Run one block at one crossing; {figure: value}. Raises on a failed run or a missing
    figure."""
    deck, cells, _ = BLOCKS[block]
    d = out / f"{block}_{corner}" if vrect is None else out / f"{block}_{corner}_vrect{vrect}"
    d.mkdir(parents=True, exist_ok=True)
    deck = ROOT / deck
    if vrect is not None:
        text = deck.read_text()
        old = ".param va=1.0 f0=915e6 vrect=1.5"
        if text.count(old) != 1:
            raise RuntimeError(f"{deck}: '{old}' is not once in the deck: cannot hold VRECT")
        deck = d / deck.name
        deck.write_text(text.replace(old, f".param va=1.0 f0=915e6 vrect={vrect}"))
    text = spice.run(corner, deck, [C / c for c in cells], d / "run")
    return figures(block, text, f"{block} at {corner}")


def figures(block, text, where):
    """{figure: value} from a run's output; an error when a figure is missing, printed more than
    once or not a number, or when the limiter's knee line is missing or holds a current that its
    ramp did not reach (-1)."""
    if block == "limiter":
        rows = [fields(l) for l in text.splitlines() if l.split()[:2] == ["knee", "nom"]]
        if len(rows) != 1:
            raise RuntimeError(f"{where}: {len(rows)} 'knee nom' lines, expected 1")
        kv = rows[0][1]
        try:
            i = [kv[k] for k in ("i_1v50", "i_1v52", "i_1v97")]
        except KeyError as e:
            raise RuntimeError(f"{where}: knee line without {e}")
        if min(i) == -1:
            raise RuntimeError(f"{where}: a knee current was not measured")
        return {"i_1v50_na": i[0] * 1e9, "i_1v52_na": i[1] * 1e9, "i_1v97_ua": i[2] * 1e6}
    vals = {}
    for f in BLOCKS[block][2]:
        m = re.findall(rf"^\s*{f}\s*=\s*(\S*)\s*$", text, re.M)
        if len(m) != 1 or not re.fullmatch(NUM, m[0]):
            raise RuntimeError(f"{where}: figure {f} printed {len(m)} times or not a number: {m}")
        vals[f] = float(m[0])
    return vals


def rng(lo, hi):
    return f">= {lo:g}" if hi is None else f"<= {hi:g}" if lo is None else f"{lo:g}..{hi:g}"


def judge(x, lims):
    """'-' with no limit, 'ok' when X meets every (name, min, max), else 'MISS'."""
    if not lims:
        return "-"
    ok = all((lo is None or x >= lo) and (hi is None or x <= hi) for _, lo, hi in lims)
    return "ok" if ok else "MISS"


def fmt(x):
    return f"{x:.4g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--out", default=str(ROOT / "build/crossings"))
    ap.add_argument("--only", nargs="+", choices=list(BLOCKS), default=list(BLOCKS))
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 2:
        sys.exit("--jobs must be 1 or 2")
    out = pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = row_limits()
    cases = [(b, c, None) for b in a.only for c in spice.CROSSINGS]
    if LOW_END[0] in a.only:
        cases.append(LOW_END)
    res, failed = {}, []
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(run_case, b, c, v, out): (b, c, v) for b, c, v in cases}
        for f in cf.as_completed(futs):
            key = futs[f]
            try:
                res[key] = f.result()
            except Exception as e:  # a failed run is listed, never skipped
                failed.append((key, str(e)))
            print(f"done {key[0]} at {key[1]}" + (f", VRECT {key[2]} V" if key[2] else "")
                  + (": FAILED" if key not in res else ""), file=sys.stderr, flush=True)
    lines = ["| block | crossing | figure | value | limit (row) | verdict |",
             "|---|---|---|---|---|---|"]
    misses = 0
    for b, c, v in cases:
        where = c + (f", VRECT held at {v} V" if v else "")
        if (b, c, v) not in res:
            lines.append(f"| {b} | {where} | - | run failed | - | FAILED |")
            continue
        for fig, x in res[(b, c, v)].items():
            lims = limits_for(b, fig, c, rows)
            words = [f"{rng(lo, hi)} ({name})" for name, lo, hi in lims]
            verdict = judge(x, lims)
            misses += verdict == "MISS"
            lines.append(f"| {b} | {where} | {fig} | {fmt(x)} | {'; '.join(words) or '-'} | "
                         f"{verdict} |")
    table = "\n".join(lines) + "\n"
    tail = [f"crossings: {len(cases)} runs, {len(failed)} failed, {misses} figures missed"]
    tail += [f"FAILED {k[0]} at {k[1]}: {e}" for k, e in failed]
    (out / "crossings.md").write_text(table + "\n" + "\n".join(tail) + "\n")
    print(table)
    print("\n".join(tail))
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
