"""Threshold of nfet_01v8_lvt against source-body voltage, swept from the kit (body effect).

    python3 -m tupwell.vth [--corner tt] [--out DIR]

The rectifier's NMOS at L = 0.35 um, W = 2 um (the stage's device, same diffusions), source at
0, body at -V_SB for V_SB = 0, 0.1, ... 1.5 V, drain at V_DS = 50 mV, V_GS swept 0 to 1.8 V in
5 mV steps through tupwell.spice at a named corner. Two definitions are printed; the loss model
takes the first:

  extrapolated (linear region)  V_TH = V_GS* - I_D(V_GS*) / gm_max - V_DS / 2, where V_GS* is
                                the point of largest gm = dI_D/dV_GS: the tangent at the
                                steepest point of I_D(V_GS), extrapolated to I_D = 0, less half
                                of V_DS (the square-law linear region's offset), so that a
                                device I_D = k ((V_GS - V_T) V_DS - V_DS^2 / 2) gives V_T;
  constant current              V_GS at which I_D = I_CC * W / L, I_CC = 100 nA, at the same
                                V_DS (interpolated on log I_D).

In a body-isolated stage every NMOS has V_SB = 0; in the grounded-body stack (cells/
rectifier_gnd.spice) stage k's NMOS have V_SB = V(stage k's lower rail).

    vth_function(corner) -> f(v_sb) -> V_TH (V), linear between the swept points; it runs the
    sweep itself (nothing cached or committed) and refuses V_SB outside 0..1.5 V.
Exits non-zero, and the functions raise, when ngspice fails, a file is missing or a sweep is
garbled (wrong number of points, non-finite values, a current that never reaches the
criterion).
"""
import argparse
import pathlib
import sys
from typing import NamedTuple

import numpy as np

from tupwell import spice

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
W, L = 2.0, 0.35                  # um: the rectifier stage's NMOS (cells/rect_stage.spice)
V_DS = 0.05                       # V, linear region
VGS_STOP, VGS_STEP = 1.8, 0.005   # V
VSB = np.round(np.arange(0.0, 1.5001, 0.1), 3)   # V, 0..1.5: a three-stage stack's lower rails
I_CC = 100e-9                     # A, constant-current criterion per square (I_D = I_CC W/L)
METHODS = ("extrapolated", "constant_current")


class VthSweep(NamedTuple):
    corner: str
    vsb: np.ndarray               # V
    extrapolated: np.ndarray      # V, V_TH by the linear extrapolation at largest gm
    constant_current: np.ndarray  # V, V_GS at I_D = I_CC W / L


def deck(vsb=VSB):
    """One deck: a V_GS sweep for each V_SB (body source altered), one wrdata file each."""
    area, perim = W * 0.29, 2 * (W + 0.29)            # single-finger diffusions, as the stage
    lines = [f"* {MODEL} W={W:g} L={L:g}: V_TH against V_SB",
             f"XM d g 0 b {MODEL} w={W:g} l={L:g} nf=1 ad={area:.4f} as={area:.4f} "
             f"pd={perim:.4f} ps={perim:.4f} nrd={0.29 / W:.4f} nrs={0.29 / W:.4f}",
             f"Vd d 0 {V_DS}", "Vg g 0 0", "Vb b 0 0", ".control"]
    for k, v in enumerate(vsb):
        lines += [f"alter Vb dc = {-v:g}",
                  f"dc Vg 0 {VGS_STOP} {VGS_STEP}",
                  f"wrdata vsb{k}.dat v(g) i(Vd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path):
    """(V_GS, I_D) from a wrdata file (columns v(g) sweep, v(g), sweep, i(Vd))."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"missing sweep output {path}")
    data = np.loadtxt(path, ndmin=2)
    n = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape != (n, 4) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: expected {n} x 4 finite values, got {data.shape}")
    return data[:, 1], -data[:, 3]        # i(Vd) flows into the source's + node: minus I_D


def _check(vgs, i_d):
    vgs, i_d = np.asarray(vgs, float), np.asarray(i_d, float)
    if vgs.ndim != 1 or vgs.shape != i_d.shape or len(vgs) < 5:
        raise ValueError("V_GS and I_D must be equal 1-D sweeps of at least 5 points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(i_d))):
        raise ValueError("non-finite value in the sweep")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("V_GS does not increase along the sweep")
    return vgs, i_d


def extrapolated_vth(vgs, i_d, vds=V_DS):
    """V_TH by linear extrapolation at the largest gm, less V_DS/2 (linear-region sweep)."""
    vgs, i_d = _check(vgs, i_d)
    gm = np.gradient(i_d, vgs)
    k = int(np.argmax(gm))
    if k in (0, len(vgs) - 1) or not gm[k] > 0:
        raise ValueError("largest gm at an end of the sweep or not positive: widen the sweep")
    return float(vgs[k] - i_d[k] / gm[k] - vds / 2)


def constant_current_vth(vgs, i_d, i_crit=I_CC * W / L):
    """V_GS at which I_D first reaches i_crit, interpolated on log I_D."""
    vgs, i_d = _check(vgs, i_d)
    above = np.nonzero(i_d >= i_crit)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"I_D does not cross {i_crit:.3g} A inside the sweep")
    k = above[0]
    lo, hi = i_d[k - 1], i_d[k]
    if not lo > 0:
        raise ValueError("non-positive drain current just below the criterion")
    f = (np.log(i_crit) - np.log(lo)) / (np.log(hi) - np.log(lo))
    return float(vgs[k - 1] + f * (vgs[k] - vgs[k - 1]))


def sweep(corner="tt", out=None, vsb=VSB):
    """Run the sweep at a corner and return both definitions at each V_SB."""
    if corner not in spice.ALL:
        raise ValueError(f"unknown corner {corner!r}; known: {sorted(spice.ALL)}")
    vsb = np.asarray(vsb, float)
    run_dir = pathlib.Path(out or f"build/vth/{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("vsb*.dat"):          # a file left by an earlier run must not count
        old.unlink()
    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck(vsb))
    spice.run(corner, deck_path, out=run_dir)
    ex, cc = [], []
    for k in range(len(vsb)):
        vgs, i_d = load(run_dir / f"vsb{k}.dat")
        ex.append(extrapolated_vth(vgs, i_d))
        cc.append(constant_current_vth(vgs, i_d))
    return VthSweep(corner, vsb, np.array(ex), np.array(cc))


def vth_function(corner="tt", method="extrapolated", out=None):
    """Run the sweep at `corner` and return f(v_sb) -> V_TH (V), linear between swept points."""
    if method not in METHODS:
        raise ValueError(f"method must be one of {METHODS}, not {method!r}")
    s = sweep(corner, out)
    vals = getattr(s, method)

    def vth(v_sb):
        v = np.asarray(v_sb, float)
        if np.any(v < s.vsb[0] - 1e-9) or np.any(v > s.vsb[-1] + 1e-9):
            raise ValueError(f"V_SB {v_sb} outside the swept {s.vsb[0]:g}..{s.vsb[-1]:g} V")
        r = np.interp(v, s.vsb, vals)
        return float(r) if r.ndim == 0 else r

    vth.sweep = s
    return vth


def table(s):
    rows = [f"{MODEL}  W = {W:g} um  L = {L:g} um  corner {s.corner}  V_DS = {V_DS * 1e3:g} mV",
            "V_TH extrapolated at largest gm (less V_DS/2); constant current at "
            f"I_D = {I_CC * 1e9:g} nA * W/L = {I_CC * W / L * 1e9:.1f} nA",
            f"{'V_SB V':>7} {'V_TH extr V':>12} {'V_TH cc V':>10} {'dV_TH extr mV':>14}"]
    for v, e, c in zip(s.vsb, s.extrapolated, s.constant_current):
        rows.append(f"{v:7.2f} {e:12.4f} {c:10.4f} {(e - s.extrapolated[0]) * 1e3:14.1f}")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.ALL))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        print(table(sweep(a.corner, a.out)))
    except (RuntimeError, ValueError) as e:
        sys.exit(f"vth: {e}")


if __name__ == "__main__":
    main()
