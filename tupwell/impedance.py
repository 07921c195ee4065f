# ----------------------------------------------------------------------------------------------
# impedance.py: input impedance at the pins and the L-match
# ----------------------------------------------------------------------------------------------
"""The whole IP's differential input impedance at the pins, and the L-match built on it
(make impedance).

Runs: the whole IP, rectifier extracted, VOUT held at 1.5 V, EN high, the EMF searched until the
pin amplitude (max - min)/2 is within 0.5 % of each of AMPS, at tt, ss_cold and ff_hot. Each
run is load_1v0's set-up (benches/datasheet/load_point.sp, which includes benches/load.inc and
benches/source.inc) through `signoff sim` on a scratch copy of signoff/tupwell.toml
(build/impedance/tupwell.toml), one corner a thread, the amplitudes of a corner one after the
other, each search started from the EMFs of the corner's finished points.

The pins are driven through source.inc's network, whatever match is being evaluated: EMF,
R_S = 25 + 25 ohm, 50.62 nH with 14.55 ohm a side (Q_L = 20), 236.5 fF across the pins (the tt
match of its header), read from the file itself (source_network).

From the last 200 whole RF cycles of each run's load.raw:

    X       = (2 / T) * integral of x(t) exp(-j w t) dt     fundamental phasor, T whole cycles
    V_1     = X of v(RFP) - v(RFN),   I_1 = X of i(Vsp)     (current into RFP)
    Y_in    = I_1 / V_1 = 1/R_in + j w C_in                 parallel R_in, C_in at 915 MHz
    P_1     = |V_1|^2 / (2 R_in)                            the fundamental's share of P_in

and from the load benches' post (tupwell.measure) the current into VOUT and P_in = < v i > at
the pins over the same window.

The L-match (benches/source.inc's header), inductor loss counted as source resistance:

    R_t = R_S + R_L,  R_L = w L / Q_L     fixed point on R_t, from R_t = R_S
    Q   = sqrt(R_in / R_t - 1)
    L   = Q R_t / w                       (both halves; L/2 a side)
    C   = Q / (w R_in) - C_in             (across the pins)

The efficiency of a fixed match (L, R_L, C) at a run's point treats the IP as its fundamental
admittance Y_in at that amplitude (harmonics ignored):

    Z_p   = 1 / (Y_in + j w C)                       pins with the match's shunt C
    EMF   = |V_1| |R_S + R_L + j w L + Z_p| / |Z_p|  the EMF that gives V_1 at the pins
    P_av  = EMF^2 / (8 R_S)                          available from the source
    eta   = V_OUT I_OUT / P_av

Through source.inc's own network the same solve must give back the EMF that the run found (a
check of V_1, I_1 and their phase); a run whose EMF differs by more than EMF_TOL fails.

    python3 -m tupwell.impedance [--jobs 3] [--reuse] [--corners tt ...]
--reuse takes a finished run folder of the same command instead of running it again. Exits
non-zero when a run fails, does not settle, a figure is missing or unreadable, or a check fails,
after printing and writing what the other runs gave.
"""
import argparse
import concurrent.futures as cf
import math
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np

from tupwell import datasheet as ds
from tupwell import measure, spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "impedance"
CONFIG = OUT / "tupwell.toml"
CONFIG_REL = "build/impedance/tupwell.toml"
SOURCE_INC = ROOT / "benches" / "source.inc"
DOC_PNG = ROOT / "doc" / "ds_impedance.png"
COMMAND = "make impedance"

F_RF = measure.F_RF
OMEGA = 2 * math.pi * F_RF
Q_L = 20.0                # the match's inductors
VHOLD = 1.5               # V, VOUT held by the bench
CYCLES = 200              # the load benches' window (tupwell.measure's default)
AMPS = (0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8)     # V peak differential at the pins
DESIGN_AMPS = (0.8, 1.0)  # the matches: designed at tt's 0.8 V and 1.0 V points
CORNERS = ("tt", "ss_cold", "ff_hot")
EMF_TOL = 0.01            # the EMF through source.inc's network against the run's own
CM_TOL = 0.01             # |I_1(RFP) + I_1(RFN)| / |I_1(RFP)|: the pin current is differential
BENCH = "imp_load"

IMP_BENCHES = f"""

# ---- Impedance bench (scratch copy made by tupwell/impedance.py; not in the sign-off) ----

[[bench]]
name = "{BENCH}"
deck = "benches/datasheet/load_point.sp"
post = "python3 -m tupwell.measure --vs1 xdut.vs1 --stage s2=xdut.xrect.x2,xdut.xrect.y2 --stage s3=xdut.xrect.x3,xdut.xrect.y3"
minutes = 20
"""


class ImpedanceError(RuntimeError):
    """A run, figure or computation that cannot give a result."""


# ---- Fundamental ----

def fundamental(t, x, t0, t1, freq=F_RF):
    """The phasor X of x's fundamental over [t0, t1], a whole number of periods, so that
    x(t) ~ Re(X exp(j w t)): X = (2/T) * integral of x exp(-j w t) dt (trapezoid over the
    simulator's own points, the window's ends interpolated)."""
    measure.whole_cycles(t0, t1, freq)
    tt, xx = measure.clip(np.asarray(t, float), np.asarray(x, float), t0, t1)
    w = 2 * math.pi * freq
    return complex(2 / (t1 - t0) * np.trapezoid(xx * np.exp(-1j * w * tt), tt))


class PinFundamental(NamedTuple):
    v1: complex          # V, v(RFP) - v(RFN)
    i1: complex          # A, into RFP
    cm: float            # |I_1(RFP) + I_1(RFN)| / |I_1(RFP)|
    r_in: float          # ohm, parallel
    c_in: float          # F, parallel
    p1: float            # W, the fundamental's power into the pins


def pin_fundamental(raw, cycles=CYCLES, freq=F_RF):
    """V_1, I_1, Y_in = I_1/V_1 = 1/R_in + j w C_in over the last `cycles` whole periods."""
    t0, t1 = measure.last_cycles(raw, cycles, freq)
    t = measure.vector(raw, "time")
    v1 = fundamental(t, measure.vector(raw, "rfp") - measure.vector(raw, "rfn"), t0, t1, freq)
    i1 = fundamental(t, measure.vector(raw, "i(vsp)"), t0, t1, freq)
    i1n = fundamental(t, measure.vector(raw, "i(vsn)"), t0, t1, freq)
    if abs(v1) == 0 or abs(i1) == 0:
        raise ImpedanceError("no fundamental at the pins")
    y = i1 / v1
    if not y.real > 0:
        raise ImpedanceError(f"input conductance {y.real:.4g} S is not positive")
    w = 2 * math.pi * freq
    return PinFundamental(v1, i1, abs(i1 + i1n) / abs(i1), 1 / y.real, y.imag / w,
                          abs(v1) ** 2 * y.real / 2)


# ---- Networks ----

class Network(NamedTuple):
    """A series-L / shunt-C L-match (values of both halves together) with its source."""
    r_s: float           # ohm, source resistance
    l: float             # H, series inductance
    r_l: float           # ohm, the inductors' series loss
    c: float             # F, across the pins


class Match(NamedTuple):
    net: Network
    q: float             # network Q
    r_t: float           # ohm, R_S + R_L


def l_match(r_in, c_in, r_s=50.0, q_l=Q_L, omega=OMEGA, rel_tol=1e-12, max_iter=200):
    """The L-match of R_in || C_in to R_S with inductor loss R_L = w L / Q_L, by fixed-point
    iteration on R_t = R_S + R_L."""
    r_t = r_s
    for _ in range(max_iter):
        if not r_in > r_t:
            raise ImpedanceError(f"R_in {r_in:.4g} ohm is not above R_t {r_t:.4g} ohm")
        q = math.sqrt(r_in / r_t - 1)
        l = q * r_t / omega
        r_l = omega * l / q_l
        r_t_new = r_s + r_l
        if abs(r_t_new - r_t) <= rel_tol * r_t:
            break
        r_t = r_t_new
    else:
        raise ImpedanceError(f"the L-match's R_t did not converge (Q near Q_L = {q_l}?)")
    c = q / (omega * r_in) - c_in
    if not c > 0:
        raise ImpedanceError(f"C_in {c_in * 1e15:.1f} fF exceeds the match's "
                             f"{q / (omega * r_in) * 1e15:.1f} fF: no shunt C left")
    return Match(Network(r_s, l, r_l, c), q, r_t)


def emf_for(v_pin, r_in, c_in, net, omega=OMEGA):
    """The peak EMF that gives |V_pin| at the pins through net into R_in || C_in."""
    z_p = 1 / (1 / r_in + 1j * omega * (c_in + net.c))
    z_series = net.r_s + net.r_l + 1j * omega * net.l
    return abs(v_pin) * abs(z_series + z_p) / abs(z_p)


def available_power(emf, r_s):
    """W, from a source of peak EMF and resistance R_S."""
    return emf ** 2 / (8 * r_s)


def efficiency(p_out, emf, r_s):
    return p_out / available_power(emf, r_s)


# ---- The simulated source network ----

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12}
ELEMENT = re.compile(r"^([RLC]\w*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)(meg|[fpnumkgt])?\s*$", re.I)


def spice_elements(text):
    """{lower-case name: (node a, node b, value)} of the plain R, L and C lines of a deck."""
    out = {}
    for line in text.splitlines():
        m = ELEMENT.match(line.strip())
        if m:
            scale = SPICE_SCALE[m.group(5).lower()] if m.group(5) else 1.0
            out[m.group(1).lower()] = (m.group(2).lower(), m.group(3).lower(),
                                       float(m.group(4)) * scale)
    return out


def source_network(path=SOURCE_INC):
    """The simulated source network from source.inc: R_S = Rsp + Rsn, L = Lp + Ln,
    R_L = RLp + RLn, C = Cm; an error unless both halves are there and equal."""
    e = spice_elements(pathlib.Path(path).read_text())
    try:
        rsp, rsn, lp, ln, rlp, rln, cm = (e[k][2] for k in
                                          ("rsp", "rsn", "lp", "ln", "rlp", "rln", "cm"))
    except KeyError as k:
        raise ImpedanceError(f"{path}: no element {k}")
    if not (rsp == rsn and lp == ln and rlp == rln):
        raise ImpedanceError(f"{path}: the two halves differ")
    if not (e["cm"][:2] in (("sp", "sn"), ("sn", "sp"))):
        raise ImpedanceError(f"{path}: Cm is not across SP-SN")
    return Network(rsp + rsn, lp + ln, rlp + rln, cm)


def describe(net):
    return (f"R_S = {net.r_s / 2:g} + {net.r_s / 2:g} ohm, {net.l / 2 * 1e9:.2f} nH with "
            f"{net.r_l / 2:.2f} ohm a side, {net.c * 1e15:.1f} fF across the pins")


# ---- Runs ----

class Point(NamedTuple):
    corner: str
    amp: float           # V, the target
    command: str
    amp_v: float         # V, (max - min)/2 at the pins
    emf_v: float         # V, the run's EMF
    iout_ua: float
    pin_uw: float
    vrect_v: float
    pf: PinFundamental


def write_config():
    OUT.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "tupwell.toml").read_text()
    CONFIG.write_text("# Scratch copy of signoff/tupwell.toml with the impedance bench; written by\n"
                      "# tupwell/impedance.py, not the sign-off's configuration.\n"
                      + text + IMP_BENCHES)


def run_point(corner, amp, emf0, reuse):
    at = [("amp", amp), ("vhold", VHOLD)] + ([("emf0", round(emf0, 4))] if emf0 else [])
    d = ds.signoff_sim(BENCH, corner, f"{corner}_a{ds.tag(amp)}", at, reuse,
                       config_rel=CONFIG_REL, out=OUT)
    amp_v, emf_v, iout, pin, vrect = ds.need(d, "amp_v", "emf_v", "iout_ua", "pin_uw", "vrect_v")
    pf = pin_fundamental(measure.read_raw(ROOT / d["folder"] / "load.raw"))
    if pf.cm > CM_TOL:
        raise ImpedanceError(f"{d['command']}: pin currents not differential "
                             f"(common part {pf.cm:.3g} of I_1)")
    if abs(amp_v - amp) > 0.006 * amp:
        raise ImpedanceError(f"{d['command']}: amplitude {amp_v:.4f} V, not {amp} V")
    return Point(corner, amp, d["command"], amp_v, emf_v, iout, pin, vrect, pf)


def search_order(amps, centre=1.0):
    """The amplitudes from the design point outwards, the lower first at equal distance, so
    that each search starts from the EMFs of its nearest finished points."""
    return sorted(amps, key=lambda a: (round(abs(a - centre), 9), a))


def corner_series(corner, amps, reuse):
    """({amp: Point}, {amp: error}) at one corner; a failed point does not stop the others."""
    points, errors, done = {}, {}, []
    for amp in search_order(amps):
        try:
            p = run_point(corner, amp, ds.emf_guess(done, amp), reuse)
        except (ds.DatasheetError, measure.MeasureError, ImpedanceError, OSError) as e:
            errors[amp] = str(e).splitlines()[0]
            print(f"FAILED {corner} {amp:g} V: {errors[amp]}", flush=True)
            continue
        points[amp] = p
        done.append((amp, p.emf_v))
        print(f"{corner} {amp:g} V: R_in {p.pf.r_in:.1f} ohm, C_in {p.pf.c_in * 1e15:.2f} fF, "
              f"I_out {p.iout_ua:.3f} uA, P_in {p.pin_uw:.2f} uW, EMF {p.emf_v:.4f} V "
              f"[{p.command}]", flush=True)
    return points, errors


# ---- Evaluation ----

def evaluate(points, source):
    """Per point: the EMF through source.inc's network against the run's, the simulated
    efficiency from the available power, and eta of the matches designed at tt's DESIGN_AMPS.
    Returns (matches {(corner, amp): Match}, rows, check errors)."""
    matches, checks = {}, []
    for (corner, amp), p in sorted(points.items()):
        if amp in DESIGN_AMPS:
            try:
                matches[(corner, amp)] = l_match(p.pf.r_in, p.pf.c_in, source.r_s)
            except ImpedanceError as e:
                checks.append(f"L-match at {corner} {amp:g} V: {e}")
    design = {a: matches.get(("tt", a)) for a in DESIGN_AMPS}
    for a, m in design.items():
        if m is None:
            checks.append(f"no match designed at tt {a:g} V (its run failed)")
    rows = []
    for (corner, amp), p in sorted(points.items(), key=lambda kv: (CORNERS.index(kv[0][0]),
                                                                   kv[0][1])):
        p_out = VHOLD * p.iout_ua * 1e-6
        emf_lin = emf_for(abs(p.pf.v1), p.pf.r_in, p.pf.c_in, source)
        if abs(emf_lin / p.emf_v - 1) > EMF_TOL:
            checks.append(f"{corner} {amp:g} V: EMF through source.inc's network "
                          f"{emf_lin:.4f} V against the run's {p.emf_v:.4f} V")
        eta = {}
        for a, m in design.items():
            eta[a] = (None if m is None else
                      efficiency(p_out, emf_for(abs(p.pf.v1), p.pf.r_in, p.pf.c_in, m.net),
                                 m.net.r_s))
        rows.append({"point": p, "p_out_uw": p_out * 1e6, "emf_lin": emf_lin,
                     "eta_source": efficiency(p_out, p.emf_v, source.r_s), "eta": eta})
    return matches, rows, checks


def pct(x):
    return "-" if x is None else f"{100 * x:.2f}"


def tables(matches, rows, errors, source, commit):
    """The markdown of build/impedance/impedance.md."""
    out = [f"# Input impedance and match ({COMMAND}, commit {commit})", "",
           "Whole IP, rectifier **extracted** (other blocks schematic), VOUT held at 1.5 V by a "
           "bench source, EN high; one `signoff sim` run a point (benches/datasheet/load_point.sp "
           "= load_1v0's set-up). The pins were driven through source.inc's tt match in every "
           f"run: {describe(source)}. R_in and C_in are the parallel fundamental (915 MHz) "
           "admittance I_1/V_1 of the pin current i(Vsp) against v(RFP) - v(RFN) over the last "
           "200 whole cycles; P_in is < v i > at the pins over the same cycles, P_1 its "
           "fundamental part. eta_sim is P_out over EMF^2/(8 R_S) with the run's own EMF. "
           "eta_0.8 and eta_1.0 are the efficiencies of the L-matches designed at tt's 0.8 V and "
           "1.0 V points, with the EMF that gives |V_1| through that match into the run's "
           "Y_in: the IP is treated at each amplitude as its fundamental impedance (harmonics "
           "ignored).", "",
           "| corner | amplitude (V) | \\|V_1\\| (V) | R_in (ohm) | C_in (fF) | I_out into 1.5 V (uA) "
           "| P_in (uW) | P_1 (uW) | EMF run / linear (V) | eta_sim (%) | eta_0.8 (%) | eta_1.0 (%) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p = r["point"]
        out.append(f"| {p.corner} | {p.amp_v:.4f} | {abs(p.pf.v1):.4f} | {p.pf.r_in:.1f} | "
                   f"{p.pf.c_in * 1e15:.2f} | {p.iout_ua:.3f} | {p.pin_uw:.2f} | "
                   f"{p.pf.p1 * 1e6:.2f} | {p.emf_v:.4f} / {r['emf_lin']:.4f} | "
                   f"{pct(r['eta_source'])} | {pct(r['eta'][0.8])} | {pct(r['eta'][1.0])} |")
    for (corner, amp), why in sorted(errors.items()):
        out.append(f"| {corner} | {amp:g} (target) | failed: {why} |" + " - |" * 9)
    out += ["", "L-match (R_S = 50 ohm, Q_L = 20; L is both halves, L/2 a side):", "",
            "| corner | point (V) | R_in (ohm) | C_in (fF) | Q | R_t (ohm) | L (nH) | C (fF) |",
            "|---|---|---|---|---|---|---|---|"]
    for (corner, amp), m in sorted(matches.items(), key=lambda kv: (CORNERS.index(kv[0][0]),
                                                                    kv[0][1])):
        p = next(r["point"] for r in rows
                 if (r["point"].corner, r["point"].amp) == (corner, amp))
        out.append(f"| {corner} | {amp:g} | {p.pf.r_in:.1f} | {p.pf.c_in * 1e15:.2f} | "
                   f"{m.q:.3f} | {m.r_t:.2f} | {m.net.l * 1e9:.2f} | {m.net.c * 1e15:.1f} |")
    return "\n".join(out) + "\n"


def plot(rows, matches, commit):
    plt = ds._plt()
    fig, (a1, a2, a3) = plt.subplots(1, 3, figsize=(9.6, 3.4))
    for k, corner in enumerate(CORNERS):
        rs = [r for r in rows if r["point"].corner == corner]
        if not rs:
            continue
        a = [r["point"].amp_v for r in rs]
        a1.plot(a, [r["point"].pf.r_in / 1e3 for r in rs], "o-", color=f"C{k}", lw=0.8,
                ms=3, label=corner)
        a2.plot(a, [r["point"].pf.c_in * 1e15 for r in rs], "o-", color=f"C{k}", lw=0.8,
                ms=3, label=corner)
    tt = [r for r in rows if r["point"].corner == "tt"]
    a = [r["point"].amp_v for r in tt]
    for k, d in enumerate(DESIGN_AMPS):
        m = matches.get(("tt", d))
        if m is not None:
            a3.plot(a, [100 * r["eta"][d] for r in tt], "o-", color=f"C{k + 3}", lw=0.8, ms=3,
                    label=f"match at tt {d:g} V: {m.net.l * 1e9:.1f} nH, {m.net.c * 1e15:.0f} fF")
    a3.plot(a, [100 * r["eta_source"] for r in tt], "x:", color="0.4", lw=0.8, ms=4,
            label="source.inc's match, as simulated")
    a1.set_ylabel("R_in (kohm)")
    a2.set_ylabel("C_in (fF)")
    a3.set_ylabel("P_out / available power (%)")
    a1.set_title("R_in (parallel), fundamental", fontsize=8)
    a2.set_title("C_in (parallel), fundamental", fontsize=8)
    a3.set_title("efficiency at tt from EMF^2/(8 R_S)\n(IP as its fundamental Y_in)",
                 fontsize=8)
    for ax in (a1, a2, a3):
        ax.set_xlabel("peak differential amplitude (V)")
        ax.grid(lw=0.3)
    a1.legend(fontsize=7)
    a2.legend(fontsize=7)
    a3.legend(fontsize=6, loc="lower center")
    a3.set_ylim(0, None)
    fig.suptitle(f"Input impedance and L-match, `{COMMAND}` at commit {commit}, extracted "
                 "rectifier (other blocks schematic), VOUT held at 1.5 V, EN high", fontsize=8.5)
    fig.subplots_adjust(left=0.06, right=0.99, bottom=0.22, top=0.82, wspace=0.3)
    fig.text(0.01, 0.01, "Runs: python3 -m tupwell.impedance, each `signoff sim "
             "build/impedance/tupwell.toml imp_load --corner C -j 1 --at amp=A --at vhold=1.5 "
             "[--at emf0=E]`, pins driven through source.inc's tt match\n"
             "Y_in = I_1/V_1 from the fundamental of i(Vsp) against v(RFP) - v(RFN) over the "
             "last 200 cycles; a match's efficiency uses the EMF that gives |V_1| through it "
             "into Y_in (harmonics ignored)", fontsize=5.5, va="bottom")
    fig.savefig(DOC_PNG, dpi=100)
    plt.close(fig)
    print(f"wrote {DOC_PNG.relative_to(ROOT)}")


def commit_id():
    import subprocess
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                       capture_output=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout",
                            "tupwell", "signoff"], cwd=ROOT, text=True, capture_output=True)
    return p.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    a = ap.parse_args(argv)
    if not (ROOT / "build" / "gds" / "rectifier.gds").exists():
        sys.exit("impedance: build/gds/rectifier.gds is missing: run `make gds` first")
    source = source_network()
    write_config()
    commit = commit_id()
    print(f"source network of every run (benches/source.inc): {describe(source)}")
    points, errors = {}, {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for corner, (pts, errs) in zip(a.corners, ex.map(lambda c: corner_series(c, AMPS, a.reuse),
                                                          a.corners)):
            points.update({(corner, amp): p for amp, p in pts.items()})
            errors.update({(corner, amp): e for amp, e in errs.items()})
    matches, rows, checks = evaluate(points, source)
    text = tables(matches, rows, errors, source, commit)
    (OUT / "impedance.md").write_text(text)
    print(text)
    print(f"wrote {(OUT / 'impedance.md').relative_to(ROOT)}")
    print("The efficiencies treat the IP at each amplitude as its fundamental impedance "
          "(harmonics ignored); every run drove the pins through source.inc's tt match.")
    if rows:
        plot(rows, matches, commit)
    bad = [f"{c} {amp:g} V: {e}" for (c, amp), e in sorted(errors.items())] + checks
    if bad:
        sys.exit("impedance: " + "; ".join(bad))


if __name__ == "__main__":
    main()
