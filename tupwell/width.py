"""The stage width that the stretch row needs, and what it costs at the clamp point (loss model).

Stretch row iout_0v8_stretch: 20 uA into VOUT held at 1.5 V from 0.8 V at the pins. The model
(tupwell/model.py, parameters from the model bench's block runs at one corner) is asked what the
whole IP delivers there when every device of each stage is s times wider (W_n = s * 2 um,
W_p = 3 W_n kept, so the pairs' resistances stay equal):

    I-V tables             I(s) = s I(1)                      (one finger, no narrow-width term)
    coupled node           C_side(s) = s (C_side - C_wire) + C_wire   (devices scale, wiring kept)
    C_c, C_h, the rest     unchanged

The smallest s with I_OUT(0.8 V) >= 20 uA is found by bisection. Its cost is read at the clamp
point: the rectifier's current into VRECT held at 1.88 V (where clamp_1v8 clamps) from 1.8 V
at the pins, which the limiter's shunt must take, at s = 1 and at the found s; and the PCE at
1.0 V (the iout_1v0 point) at both. Figures are the model's, not a transistor run.

    python3 -m tupwell.width PARAMS.json [PARAMS.json ...]
"""
import argparse
import copy
import re
import sys

import numpy as np

from tupwell import model as M

TARGET_A = 0.8          # V at the pins
TARGET_I = 20e-6        # A into VOUT
VOUT = 1.5              # V
CLAMP_A = 1.8           # V at the pins (clamp_1v8)
CLAMP_VRECT = 1.88      # V, VRECT where the limiter holds it at the clamp point (clamp_1v8)


def scaled(p, s):
    """Parameters of the same stage with every device s times wider (see the module's text)."""
    if s <= 0:
        raise M.ModelError(f"width scale {s} must be positive")
    q = copy.deepcopy(p)
    q.iv_n = (np.asarray(p.iv_n, float) * s).tolist()
    q.iv_p = (np.asarray(p.iv_p, float) * s).tolist()
    wire = float(np.mean(p.sources.get("wiring_f", [0.0])))
    q.c_side = [[a, s * (c - wire) + wire] for a, c in p.c_side]
    return q


def w_n_of(p):
    """The nfet's drawn width in um, from the device card that the block runs copied."""
    m = re.search(r"\bw=([0-9.eE+-]+)", p.sources.get("nfet", ""))
    if not m:
        raise M.ModelError("parameters: no nfet width in sources['nfet']")
    return float(m[1])


def i_out(p, s, a=TARGET_A):
    return M.Model(scaled(p, s)).ip(a, VOUT).i_out


def smallest_scale(p, lo=1.0, hi=4.0, tol=0.005):
    """Smallest s in [lo, hi] with I_OUT(0.8 V) >= 20 uA; the current rises with s."""
    if i_out(p, lo) >= TARGET_I:
        return lo
    if i_out(p, hi) < TARGET_I:
        raise M.ModelError(f"even {hi} times the width gives less than 20 uA at 0.8 V")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if i_out(p, mid) >= TARGET_I:
            hi = mid
        else:
            lo = mid
    return hi


def report(path):
    p = M.load_params(path)
    s = smallest_scale(p)
    rows = []
    for k in (1.0, s):
        m = M.Model(scaled(p, k))
        lo = m.ip(TARGET_A, VOUT)
        mid = m.ip(1.0, VOUT)
        clamp = m.rect_at_vrect(CLAMP_A, CLAMP_VRECT)
        rows.append((k, lo.i_out, lo.pce, mid.i_out, mid.pce, m.kappa_at(1.0), clamp.i))
    w = w_n_of(p)
    print(f"## corner {p.corner} (model; parameters {path})")
    print("   scale   W_n um   I_OUT 0.8 V uA   PCE 0.8 V %   I_OUT 1.0 V uA   PCE 1.0 V %"
          "   kappa 1.0 V   I_rect at 1.8 V, 1.88 V uA")
    for k, i8, p8, i10, p10, ka, ic in rows:
        print(f"   {k:5.3f}   {w * k:6.2f}   {i8 * 1e6:14.2f}   {p8 * 100:11.2f}   "
              f"{i10 * 1e6:14.2f}   {p10 * 100:11.2f}   {ka:11.4f}   {ic * 1e6:10.1f}")
    print(f"width_scale_{p.corner} = {s:.3f}")
    print(f"w_n_um_{p.corner} = {w * s:.2f}")
    print(f"clamp_rect_ua_{p.corner} = {rows[1][6] * 1e6:.1f}")
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params", nargs="+")
    args = ap.parse_args(argv)
    try:
        for path in args.params:
            report(path)
    except M.ModelError as e:
        print(f"width: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
