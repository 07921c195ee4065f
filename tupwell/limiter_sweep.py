"""Limiter design sweeps at the project's corners: knee table, back-up path, loop stability.

    python3 -m tupwell.limiter_sweep [--corners tt ss_cold ff_hot] [--jobs 2] [--out build/limiter/runs]
                                     [--cell cells/limiter.spice]

Runs, through tupwell.spice, for each corner:
  benches/sweeps/limiter_sweep.sp   knee table (slow transient ramp) and its sensitivity to
                                    VREF +/- 30 mV and I_U x0.5, x2
  benches/sweeps/limiter_backup.sp  back-up path with BV low
  benches/sweeps/limiter_step.sp    small steps while clamping, PM estimated from the overshoot
  benches/sweeps/limiter_loopac.sp  .ac loop gain with the loop broken at the OTA input
                                    (a cross-check of the step estimate)
  benches/sweeps/limiter_slew.sp    large step of the rectifier stand-in from idle to clamping
prints the tables (also written to OUT/tables.md) and plots the knee (OUT/limiter_knee.png) and
the lowest-PM step response (OUT/limiter_step.png).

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

from tupwell import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "limiter.spice"
DECKS = {
    "sweep": ROOT / "benches/sweeps/limiter_sweep.sp",
    "backup": ROOT / "benches/sweeps/limiter_backup.sp",
    "step": ROOT / "benches/sweeps/limiter_step.sp",
    "loopac": ROOT / "benches/sweeps/limiter_loopac.sp",
    "slew": ROOT / "benches/sweeps/limiter_slew.sp",
}
# table lines each deck must print, one per case
EXPECTED = {"sweep": ("knee", 5), "backup": ("backup", 2), "step": ("step", 8),
            "loopac": ("loopac", 4), "slew": ("slew", 1)}
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def broken_loop_cell(cell, out):
    """The limiter cell with XI1's gate on a port TIN and the tap out on TAPO, plus a replica
    of XI1's gate load on the tap: the circuit that limiter_loopac.sp breaks open."""
    s = cell.read_text()
    subs = [(".subckt limiter VRECT VREF VBN BV VSS",
             ".subckt limiter_brk VRECT VREF VBN BV VSS TIN TAPO"),
            ("XI1 pm tap nt nt", "XI1 pm TIN nt nt"),
            (".ends limiter",
             "XI1R nt tap nt nt sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 "
             "nrd=0.025 nrs=0.025\nVTAPO tap TAPO 0\n.ends limiter_brk")]
    for a, b in subs:
        if s.count(a) != 1:
            raise RuntimeError(f"cannot break the loop: '{a}' is not once in {cell}")
        s = s.replace(a, b)
    path = out / "limiter_brk.spice"
    path.write_text(s)
    return path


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
    out.append("\nLoop: step estimates (second-order relation; an estimate) and .ac cross-check\n")
    out.append("| corner | R_P kohm | switch | VRECT V | NG V | I_shunt uA | istep OS | "
               "istep PM deg | vstep OS | vstep PM deg | .ac fc kHz | .ac PM deg |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        if ("step", c) not in res or ("loopac", c) not in res:
            out.append(f"| {c} | run failed | | | | | | | | | | |")
            continue
        steps = res[("step", c)][0]
        acs = res[("loopac", c)][0]
        for j in range(4):
            (hi, ki), (hv, kv_) = steps[2 * j], steps[2 * j + 1]
            ka = acs[j][1]
            if hi[1] != "istep" or hv[1] != "vstep" or ki["rp"] != ka["rp"] or \
                    ki["rsw"] != ka["rsw"]:
                raise RuntimeError(f"step/loopac cases out of order at {c}")

            def pm(h, k):
                return f"> {k['pm_deg_est_above']:.0f} (bound)" if "bound" in h else \
                    fmt(k["pm_deg_est"], "deg")
            out.append(f"| {c} | {ki['rp'] / 1e3:.0f} | "
                       f"{'closed (500 ohm)' if ki['rsw'] < 1e6 else 'open'} | "
                       f"{ki['vr']:.4f} | {ki['ng']:.3f} | {ki['ishunt_ua']:.0f} | "
                       f"{ki['os']:.4f} | {pm(hi, ki)} | {kv_['os']:.4f} | {pm(hv, kv_)} | "
                       f"{fmt(ka['fc_hz'], 'kHz')} | {fmt(ka['pm_deg'], 'deg')} |")
    out.append("\nLarge step (I_N 150 -> 490 uA at R_P 10 kohm, C_R 100 pF; NG slews at 2 I_U / C_NG)\n")
    out.append("| corner | VRECT idle V | VRECT peak V | VRECT final V | back within 20 mV after us |")
    out.append("|---|---|---|---|---|")
    for c in corners:
        if ("slew", c) not in res:
            out.append(f"| {c} | run failed | | | |")
            continue
        kv = res[("slew", c)][0][0][1]
        out.append(f"| {c} | {kv['v_idle']:.4f} | {kv['v_peak']:.3f} | {kv['v_final']:.4f} | "
                   f"{kv['t_recover_us']:.0f} |")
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


def plot_step(res, corners, path):
    """VRECT after the 10 uA istep, R_P = 10 kohm, switch closed (the lowest-PM case)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for c in corners:
        f = res[("step", c)][1] / "step_10k_closed.txt"
        rows = [l.split() for l in f.read_text().splitlines() if l.strip()]
        pts = [(float(r[0]), float(r[1])) for r in rows if 0.99e-3 <= float(r[0]) <= 1.06e-3]
        v0 = pts[0][1]
        ax.plot([(t - 1e-3) * 1e6 for t, _ in pts], [(v - v0) * 1e3 for _, v in pts], label=c)
    ax.set_xlabel("time after the step (us)")
    ax.set_ylabel("VRECT change (mV)")
    ax.set_title("10 uA step at VRECT, R_P 10 kohm, switch closed, schematic", fontsize=9)
    ax.grid(True, lw=0.3)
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
    brk = broken_loop_cell(cell, out)
    work = [(k, c, [brk] if k == "loopac" else [cell]) for c in a.corners for k in DECKS]
    res, fails = {}, []
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_one, k, c, out, cells): (k, c) for k, c, cells in work}
        for f in cf.as_completed(futs):
            try:
                res[futs[f]] = f.result()
            except (RuntimeError, ValueError, KeyError) as e:
                fails.append(f"{futs[f][0]} at {futs[f][1]}: {e}")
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
    stepped = [c for c in a.corners if ("step", c) in res]
    if stepped:
        plot_step(res, stepped, out / "limiter_step.png")
        print(f"plot: {out / 'limiter_step.png'}")
    if fails:
        sys.exit(1)


if __name__ == "__main__":
    main()
