"""Limiter design sweeps at the project's corners: knee table, back-up path, events.

    python3 -m tupwell.limiter_sweep [--corners tt ss_cold ff_hot] [--jobs 2] [--out build/limiter/runs]
                                     [--cell cells/limiter.spice]

Runs, through tupwell.spice, for each corner:
  benches/sweeps/limiter_sweep.sp   knee table (slow transient ramp) and its sensitivity to
                                    VREF +/- 30 mV and I_U x0.5, x2
  benches/sweeps/limiter_backup.sp  back-up path with BV low
  benches/sweeps/limiter_events.sp  limiter, reference, comparator and switch on a Thevenin
                                    stand-in of the rectifier, once a case of EVENTS: current
                                    steps at light and heavy clamp (EN high and low), the RF
                                    level ramped in 1 us and 100 ns, overdrive and start-up
prints the tables (also written to OUT/tables.md) and plots the knee (OUT/limiter_knee.png).
The stand-in is no sign-off bench: it is fast (seconds a case), so that a change of the cell can
be seen at every corner before the whole IP's transients run.

The block budgets of the knee table (architecture, "Limiter budget") are marked met/MISS:
<= 100 nA at 1.50 V tt, <= 2 uA at 1.52 V ff_hot, >= 400 uA at 1.97 V at every corner. The phase
margin is printed, not judged. A budget miss is listed and does not change the exit code. A run
that fails (ngspice reports any measure whose event is missing as an error, so a knee current
that a ramp does not reach fails its run), or a table line that is missing or does not parse,
is listed under FAILED, gives no figures, and makes the exit code non-zero.
"""
import argparse
import concurrent.futures as cf
import pathlib
import re
import sys

import numpy as np

from tupwell import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "limiter.spice"
DECKS = {
    "sweep": ROOT / "benches/sweeps/limiter_sweep.sp",
    "backup": ROOT / "benches/sweeps/limiter_backup.sp",
}
EVENTS_DECK = ROOT / "benches/sweeps/limiter_events.sp"
# case: stand-in parameters (voc V and rr kohm from *0 to *1 at tr over tramp; EN high unless
# en0 = 0 or inside enlo0-enlo1; a step of ist at ts1 and ist/2 at ts2, each 10 us long)
LIGHT = dict(voc0=2.6, voc1=2.6, rr0=25, rr1=25)
HEAVY = dict(voc0=3.6, voc1=3.6, rr0=6, rr1=6)
RISE = dict(voc0=2.6, voc1=3.6, rr0=25, rr1=6, tr=40e-6)
EVENTS = {
    "light_en_low": dict(LIGHT, en0=0, ist=10e-6, ts1=40e-6, ts2=60e-6),
    "heavy_en_low": dict(HEAVY, en0=0, ist=30e-6, ts1=40e-6, ts2=60e-6),
    "heavy_en_high": dict(HEAVY, en0=1, ist=30e-6, ts1=40e-6, ts2=60e-6),
    "rf_ramp_1us": dict(RISE, tramp=1e-6),
    "rf_ramp_100ns": dict(RISE, tramp=100e-9),
    "overdrive": dict(HEAVY, enlo0=12e-6, enlo1=22e-6),
    "startup": dict(LIGHT),
}
WAVES = ("vr", "ng", "vout", "pg", "bv", "vbn")
# table lines each deck must print, one per case
EXPECTED = {"sweep": ("knee", 5), "backup": ("backup", 2)}
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def fields(line):
    """'knee nom vref= 0.65 v_1u= 1.9 ...' -> (['knee', 'nom'], {'vref': 0.65, ...})"""
    toks = line.split()
    head, kv, i = [], {}, 0
    while i < len(toks):
        t = toks[i]
        if t.endswith("=") or t.endswith("~"):
            if i + 1 >= len(toks) or not NUM.match(toks[i + 1]):
                raise ValueError(f"unparsed value after '{t}' in: {line}")
            kv[t[:-1]] = float(toks[i + 1])
            i += 2
        else:
            head.append(t)
            i += 1
    return head, kv


def run_one(kind, corner, out, cells):
    d = out / f"{kind}_{corner}"
    text = spice.run(corner, DECKS[kind], cells, d)
    word, n = EXPECTED[kind]
    rows = [fields(l) for l in text.splitlines() if l.split()[:1] == [word]]
    if len(rows) != n:
        raise RuntimeError(f"{kind} at {corner}: {len(rows)} '{word}' lines, expected {n}")
    return rows, d


def run_event(case, corner, out, cells):
    """One case of EVENTS: the deck with its .param line, then the figures of event_figures."""
    d = out / f"events_{case}_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    text = EVENTS_DECK.read_text()
    line = next(l for l in text.splitlines() if l.startswith(".param voc0="))
    given = dict(kv.split("=") for kv in line.split()[1:])
    unknown = set(EVENTS[case]) - set(given)
    if unknown:
        raise RuntimeError(f"{case}: no parameter {sorted(unknown)} in {EVENTS_DECK.name}")
    given.update({k: f"{v:g}" for k, v in EVENTS[case].items()})
    deck = d / "events.sp"
    deck.write_text(text.replace(line, ".param " + " ".join(f"{k}={v}" for k, v in given.items())))
    spice.run(corner, deck, cells, d)
    data = np.loadtxt(d / "events.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVES):
        raise RuntimeError(f"{case} at {corner}: events.txt has {data.shape} columns")
    t = data[:, 0]
    w = {n: data[:, 2 * i + 1] for i, n in enumerate(WAVES)}
    return event_figures(t, w, EVENTS[case])


def step_figures(t, vr, ts, tag):
    """Dip and overshoot of VRECT after a step at ts: the first excursion from the final value
    (mean 7-8 us after the step), the overshoot past it over the first, and the pre-step drift."""
    final = vr[(t > ts + 7e-6) & (t < ts + 8e-6)].mean()
    after = (t > ts) & (t < ts + 8e-6)
    i_min = np.flatnonzero(after)[np.argmin(vr[after])]
    later = (t > t[i_min]) & (t < ts + 8e-6)
    first = final - vr[i_min]
    drift = vr[(t > ts - 1e-6) & (t < ts)].mean() - vr[(t > ts - 3e-6) & (t < ts - 2e-6)].mean()
    if first <= 0:
        raise RuntimeError(f"no dip of VRECT after the step at {ts * 1e6:g} us")
    return {f"{tag}_first_mv": first * 1e3, f"{tag}_os": (vr[later].max() - final) / first,
            f"{tag}_drift_mv": drift * 1e3}


def event_figures(t, w, p):
    vr, vout = w["vr"], w["vout"]
    f = {"vrect_peak_v": vr.max()}
    if "ts1" in p:
        f["vrect_v"] = vr[(t > p["ts1"] - 1e-6) & (t < p["ts1"])].mean()
        f["ng_v"] = w["ng"][(t > p["ts1"] - 1e-6) & (t < p["ts1"])].mean()
        f.update(step_figures(t, vr, p["ts1"], "full"))
        f.update(step_figures(t, vr, p["ts2"], "half"))
    if p.get("voc1") != p.get("voc0"):
        after = t > p["tr"]
        f["vout_max_after_v"] = vout[after].max()
        f["vrect_min_after_v"] = vr[after].min()
        f["vrect_pp_end_mv"] = np.ptp(vr[t > t[-1] - 5e-6]) * 1e3
    if "enlo1" in p:
        end = t > p["enlo1"] + 20e-6
        f["vout_max_v"] = vout.max()
        f["vout_min_end_v"] = vout[end].min()
        f["vrect_pp_end_mv"] = np.ptp(vr[end]) * 1e3
    high = (w["bv"] > 0.5 * vr) & (t > 0.5e-6)
    if high.any():
        f["bv_rise_us"] = t[np.argmax(high)] * 1e6
        f["vrect_at_bv_v"] = vr[np.argmax(high)]
    pg = (w["pg"] > 0.5 * vr) & (t > 0.5e-6)
    if pg.any():
        f["pg_rise_us"] = t[np.argmax(pg)] * 1e6
        f["vout_max_after_pg_v"] = vout[t >= t[np.argmax(pg)]].max()
        f["vout_min_last_22us_v"] = vout[t > t[-1] - 22e-6].min()
    return f


def fmt(x, unit):
    if x < 0:
        return "not reached"
    return {"V": f"{x:.4f}", "nA": f"{x * 1e9:.1f}", "uA": f"{x * 1e6:.1f}",
            "mV": f"{x * 1e3:.1f}", "deg": f"{x:.1f}", "kHz": f"{x / 1e3:.1f}",
            "": f"{x:.4g}"}[unit]


def knee_volts(kv):
    """VRECT at 1, 10, 100 and 400 uA, as table cells."""
    return " | ".join(fmt(kv[k], "V") for k in ("v_1u", "v_10u", "v_100u", "v_400u"))


def tables(res, corners):
    out, miss = [], []
    out.append("Knee table (limiter alone, VREF 0.65 V, I_U 20 nA, BV = VRECT; slow ramp 2 V/s)\n")
    out.append("| corner | case | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | "
               "I @1.52V nA | I @1.97V uA |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        if ("sweep", c) not in res:
            out.append(f"| {c} | run failed | | | | | | | |")
            continue
        for head, kv in res[("sweep", c)][0]:
            case = head[1]
            out.append(f"| {c} | {case} | " + knee_volts(kv) +
                f" | {fmt(kv['i_1v50'], 'nA')} | {fmt(kv['i_1v52'], 'nA')} | "
                f"{fmt(kv['i_1v97'], 'uA')} |")
            if case != "nom":
                continue
            if c == "tt" and not kv["i_1v50"] <= 100e-9:
                miss.append(f"{c}: {kv['i_1v50'] * 1e9:.1f} nA at 1.50 V (budget <= 100 nA)")
            if c == "ff_hot" and not kv["i_1v52"] <= 2e-6:
                miss.append(f"{c}: {kv['i_1v52'] * 1e6:.2f} uA at 1.52 V (budget <= 2 uA)")
            if not kv["i_1v97"] >= 400e-6:
                miss.append(f"{c}: {kv['i_1v97'] * 1e6:.1f} uA at 1.97 V (budget >= 400 uA)")
    out.append("\nBack-up path (BV = VSS; slow ramp to 4.0 V)\n")
    out.append("| corner | I_U nA | V @1uA | V @10uA | V @100uA | V @400uA | I @1.50V nA | "
               "I @1.97V uA | NG max to 1.97 V mV |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        if ("backup", c) not in res:
            out.append(f"| {c} | run failed | | | | | | | |")
            continue
        for head, kv in res[("backup", c)][0]:
            out.append(f"| {c} | {kv['iu'] * 1e9:.0f} | " + knee_volts(kv) +
                f" | {fmt(kv['i_1v50'], 'nA')} | {fmt(kv['i_1v97'], 'uA')} | "
                f"{fmt(kv['ng_max_to_1v97'], 'mV')} |")
    out.append("\nEvents on the rectifier stand-in (benches/sweeps/limiter_events.sp)\n")
    out.append("| corner | case | figures |")
    out.append("|---|---|---|")
    for c in corners:
        for case in EVENTS:
            kv = res.get(("events", c, case))
            cell = ", ".join(f"{k} {v:.4g}" for k, v in kv.items()) if kv else "run failed"
            out.append(f"| {c} | {case} | {cell} |")
    return "\n".join(out) + "\n", miss


def plot(res, corners, path):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise RuntimeError(f"no plot: {e}")
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for c in corners:
        f = res[("sweep", c)][1] / "knee_nom.txt"
        rows = [l.split() for l in f.read_text().splitlines() if l.strip()]
        v = [float(r[1]) for r in rows]
        i = [float(r[3]) for r in rows]
        pts = [(a, b) for a, b in zip(v, i) if a >= 1.3 and b > 0]
        ax.semilogy([p[0] for p in pts], [p[1] for p in pts], label=c)
    ax.set_xlim(1.3, 2.1)
    ax.set_ylim(1e-9, 3e-3)
    ax.set_xlabel("VRECT (V)")
    ax.set_ylabel("limiter current (A)")
    ax.set_title("limiter knee, schematic, VREF 0.65 V, I_U 20 nA", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"],
                    choices=sorted(spice.CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--out", default=str(ROOT / "build/limiter/runs"))
    ap.add_argument("--cell", default=str(CELL), help="limiter cell file (default cells/limiter.spice)")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 2:
        sys.exit("--jobs must be 1 or 2")
    out = pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    cell = pathlib.Path(a.cell).resolve()
    monitor = [ROOT / "cells" / n for n in ("pg_ref.spice", "pg_comp.spice", "load_switch.spice")]
    res, fails = {}, []
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_one, k, c, out, [cell]): (k, c) for c in a.corners for k in DECKS}
        futs.update({ex.submit(run_event, e, c, out, monitor + [cell]): ("events", c, e)
                     for c in a.corners for e in EVENTS})
        for f in cf.as_completed(futs):
            try:
                res[futs[f]] = f.result()
            except (RuntimeError, ValueError, KeyError) as e:
                fails.append(f"{' '.join(futs[f])}: {e}")
    try:
        text, miss = tables(res, a.corners)
    except (KeyError, RuntimeError) as e:
        sys.exit(f"FAILED: a table line lacks a field or is out of order: {e}")
    text += "\nListed misses (block budgets of the knee table, nominal case):\n"
    text += "".join(f"- {m}\n" for m in miss) if miss else "- none\n"
    if fails:
        text += "\nFAILED runs (no figures from them):\n" + "".join(f"- {f}\n" for f in fails)
    (out / "tables.md").write_text(text)
    print(text, end="")
    swept = [c for c in a.corners if ("sweep", c) in res]
    if swept:
        plot(res, swept, out / "limiter_knee.png")
        print(f"plot: {out / 'limiter_knee.png'}")
    if fails:
        sys.exit(1)


if __name__ == "__main__":
    main()
