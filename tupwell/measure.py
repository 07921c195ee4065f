"""Power, current and ripple of the rectifier from an ngspice transient (the load benches' post).

Reads an ngspice raw file (binary or ASCII) and averages over a window of whole RF cycles:

    P_in   = < v(RFP) i(RFP) + v(RFN) i(RFN) >      power into the pins, currents into the IP
    I_out  = < i_out >,  P_out = < v(VOUT) i_out >  current and power delivered into VOUT
    PCE    = P_out / P_in
    stack  = < v(VRECT) > / < v(VS1) >
    ripple = max v(VRECT) - min v(VRECT)            (peak to peak over the window)
    A      = (max - min) / 2 of v(RFP) - v(RFN)     peak differential amplitude at the pins
    kappa  = A_k / A for each coupled stage k; the worst is the smallest

where < x > = (1 / (t1 - t0)) * integral of x dt by the trapezoid rule over the simulator's own
time points, with the window ends interpolated, and t1 - t0 an integer number of RF periods.

Refused, with a clear error: a window that does not span whole RF cycles, input power that is
not positive (its sign reversed), a raw file that is truncated or garbled, a missing vector. A
negative delivered current is physical (a limiter that sinks from the held output) and is not an
error.

    python3 -m tupwell.measure [RAW] [--cycles 200] [--freq 915e6] [--vs1 NODE] [--stage s2=a,b ...]
RAW defaults to $SIGNOFF_DIR/load.raw. Prints `name = number` lines.
"""
import argparse
import os
import pathlib
import sys

import numpy as np

F_RF = 915e6


class MeasureError(ValueError):
    """An input that the measurement refuses."""


# ---------------------------------------------------------------- raw files

def read_raw(path):
    """The first plot of an ngspice raw file as {lower-case vector name: array}."""
    data = pathlib.Path(path).read_bytes()
    head = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data (truncated or garbled)")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith(("Binary:", "Values:")):
            kind = line[:-1]
            break
        if line.startswith("Variables:"):
            try:
                n = int(head["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: no variable count before the variable list")
            for _ in range(n):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if end < 0 or len(fields) < 3 or fields[0] != str(len(names)):
                    raise MeasureError(f"{path}: garbled variable list")
                names.append(fields[1].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise MeasureError(f"{path}: unreadable header line {line!r}")
        head[key.strip().lower()] = value.strip()
    try:
        nvar, npts = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count")
    if head.get("flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: only real (transient) data is read, flags are {head.get('flags')!r}")
    if len(names) != nvar or nvar < 2 or names[0] != "time":
        raise MeasureError(f"{path}: expected a time vector and {nvar} variables, read {names}")
    if kind == "Binary":
        need = nvar * npts * 8
        raw = data[pos:pos + need]
        if len(raw) < need:
            raise MeasureError(f"{path}: truncated: {len(raw)} of {need} data bytes")
        table = np.frombuffer(raw, dtype="<f8").reshape(npts, nvar)
    else:
        words = data[pos:].split()
        table = np.empty((npts, nvar))
        try:
            for p in range(npts):
                chunk = words[p * (nvar + 1):(p + 1) * (nvar + 1)]
                if len(chunk) < nvar + 1:
                    raise MeasureError(f"{path}: truncated at point {p} of {npts}")
                if int(chunk[0]) != p:
                    raise MeasureError(f"{path}: garbled: point {p} is numbered {chunk[0]!r}")
                table[p] = [float(w) for w in chunk[1:]]
        except ValueError as e:
            if isinstance(e, MeasureError):
                raise
            raise MeasureError(f"{path}: garbled value near point {p}: {e}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: garbled: non-finite values in the data")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: garbled: time does not increase")
    return {n: table[:, i].copy() for i, n in enumerate(names)}


def vector(raw, name):
    """v(x), i(x) or x#branch as ngspice may write them."""
    name = name.lower()
    inner = name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name
    for cand in (name, f"v({inner})", inner, f"i({inner})", f"{inner}#branch"):
        if cand in raw:
            return raw[cand]
    raise MeasureError(f"no vector {name!r} in the raw file (has {sorted(raw)})")


# ---------------------------------------------------------------- window and averages

def whole_cycles(t0, t1, freq=F_RF, tol=1e-3):
    """The number of RF periods in [t0, t1]; an error unless it is a whole number >= 1."""
    n = (t1 - t0) * freq
    if n < 1 - tol or abs(n - round(n)) > tol:
        raise MeasureError(f"window {t0:.6g}..{t1:.6g} s spans {n:.4f} RF cycles, not a whole number")
    return int(round(n))


def clip(t, x, t0, t1):
    """Samples of x inside [t0, t1], the ends interpolated."""
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18:
        raise MeasureError(f"window {t0:.6g}..{t1:.6g} s lies outside the data {t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    return tt, np.interp(tt, t, x)


def mean(t, x, t0, t1):
    tt, xx = clip(t, x, t0, t1)
    return np.trapezoid(xx, tt) / (t1 - t0)


def peak_to_peak(t, x, t0, t1):
    _, xx = clip(t, x, t0, t1)
    return float(xx.max() - xx.min())


def measure(raw, t0, t1, freq=F_RF, pins=("rfp", "rfn"), pin_currents=("i(vsp)", "i(vsn)"),
            vout="vout", iout="i(vhold)", vs1="vs1", vrect="vrect", stages=()):
    """Figures over [t0, t1] from a raw dict. stages: [(name, node_a, node_b)] of coupled stages."""
    whole_cycles(t0, t1, freq)
    t = vector(raw, "time")
    va, vb = (vector(raw, p) for p in pins)
    ia, ib = (vector(raw, i) for i in pin_currents)
    p_in = mean(t, va * ia + vb * ib, t0, t1)
    if not p_in > 0:
        raise MeasureError(f"input power at the pins is {p_in:.4g} W, not positive: "
                           "the pin current's sign is reversed or the source delivers nothing")
    v_out, i_out = vector(raw, vout), vector(raw, iout)
    p_out = mean(t, v_out * i_out, t0, t1)
    amp = peak_to_peak(t, va - vb, t0, t1) / 2
    fig = {
        "iout_ua": mean(t, i_out, t0, t1) * 1e6,
        "pout_uw": p_out * 1e6,
        "pin_uw": p_in * 1e6,
        "pce_pct": 100 * p_out / p_in,
        "stack_ratio": mean(t, vector(raw, vrect), t0, t1) / mean(t, vector(raw, vs1), t0, t1),
        "ripple_mv": peak_to_peak(t, vector(raw, vrect), t0, t1) * 1e3,
        "amp_v": amp,
    }
    kappas = []
    for name, a, b in stages:
        ak = peak_to_peak(t, vector(raw, a) - vector(raw, b), t0, t1) / 2
        fig[f"amp_{name}_v"] = ak
        kappas.append(ak / amp)
    if kappas:
        fig["kappa_min"] = worst(kappas)
    return fig


def worst(kappas):
    """The smallest coupling ratio, whatever the order of the stages."""
    return min(kappas)


def last_cycles(raw, cycles, freq=F_RF):
    """The window of the last `cycles` whole RF periods of the run."""
    t = vector(raw, "time")
    t1 = t[-1]
    t0 = t1 - cycles / freq
    if t0 < t[0]:
        raise MeasureError(f"the run is {(t1 - t[0]) * freq:.1f} RF cycles long, shorter than "
                           f"the {cycles}-cycle window")
    return t0, t1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("raw", nargs="?")
    ap.add_argument("--cycles", type=int, default=200)
    ap.add_argument("--freq", type=float, default=F_RF)
    ap.add_argument("--vs1", default="vs1", help="the first stage's output node")
    ap.add_argument("--vrect", default="vrect")
    ap.add_argument("--vout", default="vout")
    ap.add_argument("--iout", default="i(vhold)", help="the current delivered into VOUT")
    ap.add_argument("--stage", action="append", default=[], metavar="NAME=A,B",
                    help="a coupled stage's input nodes, e.g. s2=xdut.xr.x2,xdut.xr.y2")
    a = ap.parse_args(argv)
    path = a.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "load.raw")
    stages = []
    for s in a.stage:
        name, _, nodes = s.partition("=")
        stages.append((name, *nodes.split(",")))
    try:
        raw = read_raw(path)
        fig = measure(raw, *last_cycles(raw, a.cycles, a.freq), freq=a.freq, stages=stages,
                      vs1=a.vs1, vrect=a.vrect, vout=a.vout, iout=a.iout)
    except (MeasureError, OSError) as e:
        sys.exit(f"measure: {e}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
