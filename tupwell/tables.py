"""gm/ID and on-resistance tables of nfet/pfet_01v8_lvt at L = 0.35 um, swept from the kit.

    python3 -m tupwell.tables [--corner tt] [--w 1 8] [--out DIR]

For each device and width W (um) two DC sweeps run through tupwell.spice, source and body at 0
(V_SB = 0, as in a body-isolated stage):
  saturation   V_DS = V_SAT_DS, V_GS swept:  gm = dI_D/dV_GS,  gm/I_D,  I_D/W
  triode       V_DS = +/- V_LIN_DS, V_GS swept:  g_ds(0) = (I(+v) - I(-v)) / 2v,  R_on*W = W / g_ds
A PMOS is swept with the signs of V_GS, V_DS and I_D reversed and printed as magnitudes.
Exits non-zero when ngspice fails, a file is missing, or a sweep has the wrong number of points.
"""
import argparse
import pathlib
import sys

import numpy as np

from tupwell import spice

L = 0.35                 # um, the rectifier's channel length
V_SAT_DS = 0.75          # V, drain-source voltage of the saturation sweep (half a 1.5 V swing)
V_LIN_DS = 0.005         # V, half-step of the symmetric triode difference around V_DS = 0
VGS_STOP, VGS_STEP = 1.2, 0.01
PRINT_VGS = np.round(np.arange(0.30, 1.001, 0.05), 3)   # rows printed: what a stage's gates see
DEVICES = {"nfet": ("sky130_fd_pr__nfet_01v8_lvt", +1), "pfet": ("sky130_fd_pr__pfet_01v8_lvt", -1)}


def deck(model, sign, w):
    """One deck, three sweeps of V_GS at V_DS = V_SAT_DS, +V_LIN_DS, -V_LIN_DS; wrdata per sweep."""
    s = sign
    area, perim = w * 0.29, 2 * (w + 0.29)           # drain/source diffusion of a single finger
    lines = [f"* {model} W={w} L={L} sweeps",
             f"XM d g 0 0 {model} w={w} l={L} nf=1 ad={area:.4f} as={area:.4f} "
             f"pd={perim:.4f} ps={perim:.4f} nrd={0.29 / w:.4f} nrs={0.29 / w:.4f}",
             "Vg g 0 0", "Vd d 0 0", ".control"]
    for tag, vds in (("sat", V_SAT_DS), ("linp", V_LIN_DS), ("linm", -V_LIN_DS)):
        lines += [f"alter Vd dc = {s * vds}",
                  f"dc Vg 0 {s * VGS_STOP} {s * VGS_STEP}",
                  f"wrdata {tag}.dat v(g) i(Vd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path, sign):
    """Read a wrdata file (columns: v(g) sweep, v(g), sweep, i(Vd)) as (|V_GS|, I_D into drain)."""
    if not path.exists():
        raise RuntimeError(f"missing sweep output {path}")
    data = np.loadtxt(path, ndmin=2)
    n = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape != (n, 4) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: expected {n} x 4 finite values, got {data.shape}")
    vgs = sign * data[:, 1]
    i_d = -sign * data[:, 3]        # i(Vd) flows from + to - through the source: minus the drain current
    return vgs, i_d


def sweep(corner, dev, w, out):
    model, sign = DEVICES[dev]
    run_dir = pathlib.Path(out) / corner / f"{dev}_w{w:g}"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck(model, sign, w))
    spice.run(corner, deck_path, out=run_dir)
    vgs, i_sat = load(run_dir / "sat.dat", sign)
    _, i_linp = load(run_dir / "linp.dat", sign)
    _, i_linm = load(run_dir / "linm.dat", sign)
    if np.any(i_sat <= 0):
        raise RuntimeError(f"{dev} W={w}: non-positive saturation current in {run_dir}/sat.dat")
    gm = np.gradient(i_sat, vgs)                          # dI_D/dV_GS
    gm_id = gm / i_sat                                    # 1/V
    id_w = i_sat / w                                      # A/um
    g_ds0 = (i_linp - i_linm) / (2 * V_LIN_DS)            # S, slope through V_DS = 0
    if np.any(g_ds0 <= 0):
        raise RuntimeError(f"{dev} W={w}: non-positive g_ds at V_DS = 0")
    ron_w = w / g_ds0                                     # ohm * um
    return vgs, id_w, gm_id, ron_w


def at(x, xs, ys):
    """Value of the sweep at a printed row, which must be one of the swept points."""
    k = np.argmin(abs(xs - x))
    if abs(xs[k] - x) > VGS_STEP / 10:
        raise RuntimeError(f"V_GS = {x} not on the sweep grid")
    return ys[k]


def table(corner, dev, w, swept):
    vgs, id_w, gm_id, ron_w = swept
    rows = [f"{dev}_01v8_lvt  L = {L} um  W = {w:g} um  corner {corner}  V_SB = 0  "
            f"(saturation at |V_DS| = {V_SAT_DS} V; R_on = 1/g_ds at V_DS = 0)",
            f"{'|VGS| V':>8} {'ID/W uA/um':>11} {'gm/ID 1/V':>10} {'Ron*W ohm*um':>13} "
            f"{'Ron kohm':>9}"]
    for v in PRINT_VGS:
        rows.append(f"{v:8.2f} {at(v, vgs, id_w) * 1e6:11.4g} {at(v, vgs, gm_id):10.2f} "
                    f"{at(v, vgs, ron_w):13.0f} {at(v, vgs, ron_w) / w / 1e3:9.3f}")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--w", type=float, nargs="+", default=[1.0, 8.0], help="widths in um")
    ap.add_argument("--out", default="build/tables")
    a = ap.parse_args(argv)
    try:
        swept = {(dev, w): sweep(a.corner, dev, w, a.out) for dev in DEVICES for w in a.w}
        for (dev, w), s in swept.items():
            print(table(a.corner, dev, w, s))
            print()
        # ratio the pair needs for equal resistances: W_p/W_n = (Ron*W)_p / (Ron*W)_n
        tabs = {dev: swept[(dev, a.w[-1])] for dev in DEVICES}
        print(f"W_p/W_n for equal R_on at W = {a.w[-1]:g} um, corner {a.corner}:")
        for v in PRINT_VGS:
            r = at(v, tabs["pfet"][0], tabs["pfet"][3]) / at(v, tabs["nfet"][0], tabs["nfet"][3])
            print(f"{v:8.2f} {r:8.2f}")
    except RuntimeError as e:
        sys.exit(f"tables: {e}")


if __name__ == "__main__":
    main()
