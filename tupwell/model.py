"""Loss model of the Tupwell rectifier: per-stage charge balance, stacked stages, the whole IP.

The model follows "Design of a rectifier for radio-frequency power harvesting in CMOS
technology" (2010, in Spanish), chapter 3 "Model". One cross-coupled CMOS stage between its
rails VLO (= 0 here) and VHI = V_s, driven by a differential sinusoid v = A cos(wt) (3.1), with
its nodes X = c + v/2 and Y = c - v/2 (3.2, 3.3; c is their DC level, V_s/2 for equal pairs).
The four devices are the kit's I-V at the corner (a table per device, body on its rail), so
that one law covers strong inversion, moderate inversion and subthreshold. Over one period the
stage's current into VHI, i_o(t), splits into three regions (3.1 "Operating voltages"):

  forward      |v| > V_s                                  the on pair charges VHI from the pins
  reverse      |v| <= V_s and (V_s + |v|)/2 > V_TH        the on pair conducts backwards (3.2.3)
  subthreshold the rest                                   leakage of the off pair and of the on
                                                          pair below threshold

Charge balance over one period (3.2 "Charge conservation", eq. 3.4 in this form):

  I_o T = 2 dQ_d - 4 dQ_i - dQ_sb
  dQ_d  = forward charge of one half cycle   = integral of i_o over [-t_d, t_d]
  dQ_i  = reverse charge of one reverse peak = I_m (t_im - t_d)             (triangle, 3.42)
          I_m the peak reverse current at t_im; the peak repeats 4 times a period
  dQ_sb = charge lost below threshold        = - integral of i_o over the subthreshold region

Power (3.3 "Power"): P_in = P_out + P_c with P_out = V_s I_o and the loss P_c from the same
regions, the reverse loss again a triangle of height P_im (the peak loss power, at t_pm) and
half-base t_pm - t_d (3.61). The pins' power is P_in = <X i_X + Y i_Y>.

The gate and junction charge of the coupled node (gates, overlaps, junctions, wiring:
C_side) moves through the coupling capacitor C_c and carries no net charge over a cycle: it
divides the drive of stages 2 .. N, which see kappa A with kappa = C_c / (C_c + C_side)
(3.5 "Parasitic capacitance"). The hold ripple, I_o T / (2 C_hold) peak to peak, is printed
against the constant-V_s assumption of 3.1.

Stages in series (3.4 "Multi-stage rectifier") carry one current I; stage k's voltage V_s,k
solves I_o,k(V_s,k) = I, and the top of the stack is the sum. Each stage's threshold:
  isolated bodies (this design): every NMOS body on its stage's lower rail, V_SB = 0;
  grounded bodies (grounded=True): stage k's NMOS body on VSS, so its V_SB is the stage's lower
  rail, V_LO,k = V_s,1 + ... + V_s,k-1; its threshold moves by V_TH(V_SB) - V_TH(0), from the
  kit sweep (Params.vth_sb), and the NMOS table is read with the gate lowered by that much.
The whole IP: VRECT feeds the limiter, the monitor and the load switch to VOUT held by a bench
source; a block run of those blocks (Params.rest) gives the current that they draw from VRECT
and the current into VOUT at each VRECT level. The IP's PCE = V_OUT I_OUT / P_in.

The resistive-switch ceiling, printed beside each PCE, is the PCE of a stage whose switches
are equal resistors that conduct only in the forward region, m = V_s / A:
  PCE_max(m) = m <(sin - m)+> / <sin (sin - m)+>          (55.8 % at m = 0.5)

API (all voltages in V, currents in A, powers in W, capacitances in F):
  p = load_params(path)                         parameters written by benches/model/bench.py
  m = Model(p)                                  (grounded=False: body-isolated stages)
  m.stage(a, v_s, k=1, v_lo=0.0, grounded=False) StageResult of stage k at amplitude a (pins)
  m.stack(a, i, n=3, grounded=False)           StackResult: stage voltages, top, P_in, PCE
  m.rect_at_vrect(a, vrect, n=3, grounded=False) the stack delivering into a held VRECT
  m.rect_at_load(a, i_load, n=3, grounded=False) the stack delivering a given current
  m.ip(a, vout=1.5, n=3, grounded=False)       IpResult: the whole IP, VOUT held (the model bench)
  ceiling(m), kappa(c_c, c_side)               closed forms
  sweep_amplitude(m, amps, ...), sweep_load(m, a, loads, ...), sweep_stages(m, a, vrect, ns)
  vth_shift(p, v_sb)                           V_TH(V_SB) - V_TH(0) of the stage's nfet (kit sweep)
The parameter file is the bench's $SIGNOFF_DIR/params.json (one a corner). A grounded-body stack
is priced from the same file: the devices are the same, only the NMOS bodies move, e.g.
  m.rect_at_vrect(1.0, 1.5, n=3, grounded=True)  against  m.rect_at_vrect(1.0, 1.5, n=3)
Every function raises ModelError for a point that it cannot reach (e.g. a stage that cannot
deliver the current asked, a V_SB outside the kit sweep, an IP point outside the block run).

    python3 -m tupwell.model PARAMS.json [--amp 0.8 1.0 1.4] [--vout 1.5] [--stages 3]
                                          [--grounded]
prints `pce_model_0v8 = ...`, `ceiling_0v8 = ...` and the stage breakdown for each amplitude.
"""
import argparse
import json
import math
import sys
from dataclasses import dataclass, field

import numpy as np

F_RF = 915e6
N_PHASE = 512          # points per RF period for the region integrals
N_PEAK = 400           # points across one reverse region for its triangle


class ModelError(ValueError):
    """A parameter set or an operating point that the model cannot use."""


# ---------------------------------------------------------------- closed forms

def ceiling(m):
    """PCE of a stage with equal resistive switches that conduct only while sin > m
    (m = V_s / A), from the closed-form integrals over one period:
      <(sin - m)+>      = (2 sqrt(1 - m^2) - m (pi - 2 asin m)) / (2 pi)
      <sin (sin - m)+>  = ((pi - 2 asin m) / 2 - m sqrt(1 - m^2)) / (2 pi)"""
    if not 0 < m < 1:
        raise ModelError(f"m = {m}: the ceiling needs 0 < V_s / A < 1")
    a, r = math.asin(m), math.sqrt(1 - m * m)
    return m * (2 * r - m * (math.pi - 2 * a)) / ((math.pi - 2 * a) / 2 - m * r)


def kappa(c_c, c_side):
    """Share of the pin amplitude that a coupled stage sees: C_c / (C_c + C_side)."""
    if c_c <= 0 or c_side < 0:
        raise ModelError(f"kappa needs C_c > 0 and C_side >= 0, got {c_c}, {c_side}")
    return c_c / (c_c + c_side)


def reverse_peak_square_law(k_t, v_dc, v_th, a, omega):
    """Triangle of the reverse region for the square-law pair (3.39-3.42):
    t_d = acos(V_DC / A) / w, t_im = acos((V_DC + 2 V_TH) / (3 A)) / w,
    I_m = k_T (V_DC - V_TH)^2 / 6, dQ_i = I_m (t_im - t_d). Returns (I_m, t_d, t_im, dQ_i)."""
    t_d = math.acos(v_dc / a) / omega
    t_im = math.acos((v_dc + 2 * v_th) / (3 * a)) / omega
    i_m = k_t * (v_dc - v_th) ** 2 / 6
    return i_m, t_d, t_im, i_m * (t_im - t_d)


def triangle(t, y):
    """Area of a symmetric triangle fitted to a sampled pulse that starts at t[0]: height the
    pulse's peak y_m at t_m, half-base t_m - t[0], area y_m (t_m - t[0]) (3.42, 3.61)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) < 3:
        return 0.0, t[0] if len(t) else 0.0, 0.0
    k = int(np.argmax(y))
    y_m = max(float(y[k]), 0.0)
    return y_m, float(t[k]), y_m * float(t[k] - t[0])


def root(f, lo, hi, tol, f_lo=None, f_hi=None, iterations=60):
    """A root of f in [lo, hi] where f changes sign: regula falsi with the Illinois step
    (bracketed, superlinear). Stops when the bracket is narrower than tol."""
    f_lo = f(lo) if f_lo is None else f_lo
    f_hi = f(hi) if f_hi is None else f_hi
    if f_lo == 0:
        return lo
    if f_hi == 0:
        return hi
    if (f_lo > 0) == (f_hi > 0):
        raise ModelError(f"no sign change of the balance in [{lo:.6g}, {hi:.6g}]")
    side = 0
    for _ in range(iterations):
        x = hi - f_hi * (hi - lo) / (f_hi - f_lo)
        if not lo < x < hi:
            x = (lo + hi) / 2
        fx = f(x)
        if fx == 0:
            return x
        if (fx > 0) == (f_hi > 0):
            hi, f_hi = x, fx
            if side == +1:
                f_lo /= 2
            side = +1
        else:
            lo, f_lo = x, fx
            if side == -1:
                f_hi /= 2
            side = -1
        if hi - lo < tol:
            break
    return (lo + hi) / 2 if hi - lo < tol else x


# ---------------------------------------------------------------- device laws

class TableLaw:
    """A device's current into its free terminal (drain side) from a kit sweep, with source and
    body on the rail: i(g, d), g and d the gate and drain voltages relative to the rail, on a
    square grid. Interpolated bilinearly in asinh(i / I0), which is linear near zero current
    and logarithmic in subthreshold, so that the 20 mV grid holds both."""
    I0 = 1e-12

    def __init__(self, grid, current):
        self.grid = np.asarray(grid, float)
        cur = np.asarray(current, float)
        n = len(self.grid)
        if cur.shape != (n, n) or n < 3 or not np.all(np.isfinite(cur)):
            raise ModelError(f"device table: expected {n} x {n} finite currents, got {cur.shape}")
        step = np.diff(self.grid)
        if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
            raise ModelError("device table: the grid is not uniform and increasing")
        self.lo, self.h, self.n = self.grid[0], step[0], n
        self.s = np.arcsinh(cur / self.I0)     # s[g index, d index]
        self.out_of_range = 0

    def __call__(self, g, d):
        g, d = np.broadcast_arrays(np.asarray(g, float), np.asarray(d, float))
        hi = self.grid[-1]
        self.out_of_range += int(np.sum((g < self.lo) | (g > hi) | (d < self.lo) | (d > hi)))
        x = (np.clip(g, self.lo, hi) - self.lo) / self.h
        y = (np.clip(d, self.lo, hi) - self.lo) / self.h
        i = np.minimum(x.astype(int), self.n - 2)
        j = np.minimum(y.astype(int), self.n - 2)
        fx, fy = x - i, y - j
        s = self.s
        v = ((1 - fx) * (1 - fy) * s[i, j] + fx * (1 - fy) * s[i + 1, j]
             + (1 - fx) * fy * s[i, j + 1] + fx * fy * s[i + 1, j + 1])
        return self.I0 * np.sinh(v)


class SwitchLaw:
    """An ideal switch: conductance g_on while the gate's overdrive over the lower (NMOS) or
    higher (PMOS) of its two terminals exceeds v_on, else open. sign = +1 NMOS, -1 PMOS;
    voltages relative to the rail (source and body). Used for the ideal-switch limit."""

    def __init__(self, g_on, v_on, sign=+1):
        self.g_on, self.v_on, self.sign = g_on, v_on, sign

    def __call__(self, g, d):
        g, d = np.broadcast_arrays(np.asarray(g, float), np.asarray(d, float))
        s = self.sign
        drive = s * g - np.minimum(s * d, 0.0)       # gate over the source-side terminal
        return np.where(drive > self.v_on, self.g_on * d, 0.0)


# ---------------------------------------------------------------- one stage

@dataclass
class StageResult:
    a: float                 # amplitude the stage sees (V)
    v_s: float               # stage voltage (V)
    c: float                 # DC level of X and Y above VLO (V)
    i_o: float               # delivered current, triangle balance (A)
    p_in: float              # power into the stage (W)
    q_fwd: float             # 2 dQ_d: forward charge per period (C)
    q_rev: float             # 4 dQ_i: reverse charge per period, triangle (C)
    q_sub: float             # dQ_sb: charge lost below threshold per period (C)
    q_rev_exact: float       # the reverse region's charge integrated, beside the triangle (C)
    p_fwd: float             # loss in the forward region (W)
    p_rev: float             # loss in the reverse region, triangle (W)
    p_sub: float             # loss below threshold (W)
    i_o_exact: float         # <i_o> over the period, no triangle (A)

    @property
    def pce(self):
        return self.v_s * self.i_o / self.p_in if self.p_in > 0 else float("nan")

    @property
    def m(self):
        return self.v_s / self.a


class Stage:
    """One cross-coupled stage: nfet and pfet laws (rail-referred), the pair's threshold."""

    def __init__(self, nfet, pfet, v_th, freq=F_RF):
        self.nfet, self.pfet, self.v_th, self.freq = nfet, pfet, v_th, freq
        self.period = 1 / freq
        self.theta = 2 * np.pi * (np.arange(N_PHASE) + 0.5) / N_PHASE
        self._solved = {}

    def currents(self, a, v_s, c, theta, dvth_n=0.0):
        """Currents into X and Y from the four devices, and into VHI, at the phases theta.
        Mn_x: drain X, gate Y; Mn_y: drain Y, gate X (rail VLO = 0, body there; the body of a
        grounded stage lies dvth_n of threshold higher); Mp_x, Mp_y the same on VHI = v_s."""
        v = a * np.cos(theta)
        x, y = c + v / 2, c - v / 2
        i_nx = self.nfet(y - dvth_n, x)              # X -> VLO
        i_ny = self.nfet(x - dvth_n, y)              # Y -> VLO
        i_px = self.pfet(y - v_s, x - v_s)           # X -> VHI
        i_py = self.pfet(x - v_s, y - v_s)           # Y -> VHI
        return x, y, i_nx + i_px, i_ny + i_py, i_px + i_py

    def balance(self, a, v_s, dvth_n=0.0):
        """c such that no DC flows into X and Y: C_c (stages 2..N) and the floating source
        (stage 1) pass none. The net current out of X and Y rises with c (bisection)."""
        def net(c):
            _, _, ix, iy, _ = self.currents(a, v_s, c, self.theta, dvth_n)
            return float(np.mean(ix + iy))
        return root(net, -0.3, v_s + 0.3, 1e-7)

    def evaluate(self, a, v_s, dvth_n=0.0):
        if a <= 0 or v_s <= 0:
            raise ModelError(f"stage at A = {a} V, V_s = {v_s} V")
        c = self.balance(a, v_s, dvth_n)
        th, T = self.theta, self.period
        x, y, ix, iy, i_o = self.currents(a, v_s, c, th, dvth_n)
        p_in = x * ix + y * iy
        p_loss = p_in - v_s * i_o
        v = np.abs(a * np.cos(th))
        fwd = v > v_s
        rev = (v <= v_s) & ((v_s + v) / 2 > self.v_th)
        sub = ~fwd & ~rev
        q_fwd = T * np.mean(i_o * fwd)
        q_sub = -T * np.mean(i_o * sub)
        q_rev_exact = -T * np.mean(i_o * rev)
        # one reverse region, sampled finely from t_d (|v| = V_s) to t_sb ((V_s + |v|)/2 = V_TH)
        q_rev = p_rev = 0.0
        if v_s < a and 2 * self.v_th - v_s < v_s:
            th_d = math.acos(v_s / a)
            th_sb = math.acos(max(2 * self.v_th - v_s, -a) / a)
            tr = np.linspace(th_d, th_sb, N_PEAK)
            xr, yr, ixr, iyr, ior = self.currents(a, v_s, c, tr, dvth_n)
            loss_r = xr * ixr + yr * iyr - v_s * ior
            t = tr / (2 * np.pi * self.freq)
            _, _, dq_i = triangle(t, -ior)            # reverse current is negative i_o
            _, _, de_i = triangle(t, loss_r)
            q_rev = 4 * dq_i
            p_rev = 4 * de_i / T
        i_o_tri = (q_fwd - q_rev - q_sub) / T
        p_fwd = np.mean(p_loss * fwd)
        p_sub = np.mean(p_loss * sub)
        p_total = v_s * i_o_tri + p_fwd + p_rev + p_sub
        return StageResult(a, v_s, c, i_o_tri, p_total, q_fwd, q_rev, q_sub, q_rev_exact,
                           p_fwd, p_rev, p_sub, float(np.mean(i_o)))

    def solve_vs(self, a, i, dvth_n=0.0):
        """The stage voltage at which the stage delivers i (I_o falls as V_s rises)."""
        key = (round(a, 12), i, round(dvth_n, 12))
        if key in self._solved:
            return self._solved[key]
        lo, hi = 1e-3, a
        f_lo = self.evaluate(a, lo, dvth_n).i_o - i
        if f_lo < 0:
            raise ModelError(f"a stage at A = {a:.4g} V cannot deliver {i * 1e6:.4g} uA")
        f_hi = self.evaluate(a, hi, dvth_n).i_o - i
        if f_hi > 0:
            raise ModelError(f"a stage at A = {a:.4g} V delivers {i * 1e6:.4g} uA at V_s = A")
        v_s = root(lambda v: self.evaluate(a, v, dvth_n).i_o - i, lo, hi, 1e-7, f_lo, f_hi)
        self._solved[key] = r = self.evaluate(a, v_s, dvth_n)
        return r


# ---------------------------------------------------------------- parameters

@dataclass
class Params:
    corner: str
    grid_n: list                 # nfet table grid (V)
    iv_n: list                   # nfet currents [g][d] (A), into the drain, rail-referred
    grid_p: list
    iv_p: list
    vth_n: float                 # V_TH at V_SB = 0 (V)
    vth_p: float                 # |V_TH| of the pfet at V_SB = 0 (V)
    vth_sb: list                 # [[V_SB, V_TH], ...] nfet (V)
    k_n: float                   # triode k_T of the nfet (A/V^2), from the threshold run
    k_p: float
    c_c: list                    # coupling capacitance of stages 2, 3 (F), from the netlist
    c_side: list                 # [[A, C_side], ...] coupled node (F), devices + wiring
    c_hold: float                # hold capacitance of a stage (F)
    c_r: float                   # reservoir on VRECT (F), 0 if unknown
    rest: list                   # [[VRECT, I into VRECT, I into VOUT], ...] at VOUT = rest_vout
    rest_vout: float
    sources: dict = field(default_factory=dict)   # which run gave what (words)


def load_params(path):
    try:
        with open(path) as f:
            data = json.load(f)
        return Params(**data)
    except (OSError, json.JSONDecodeError, TypeError) as e:
        raise ModelError(f"{path}: unreadable parameter file: {e}")


def vth_shift(p, v_sb):
    """V_TH(V_SB) - V_TH(0) of the stage's nfet, from the kit sweep (grounded-body stacks)."""
    tab = np.asarray(p.vth_sb, float)
    if v_sb < tab[0, 0] - 1e-9 or v_sb > tab[-1, 0] + 1e-9:
        raise ModelError(f"V_SB = {v_sb:.3f} V outside the swept {tab[0, 0]}..{tab[-1, 0]} V")
    return float(np.interp(v_sb, tab[:, 0], tab[:, 1]) - np.interp(0.0, tab[:, 0], tab[:, 1]))


# ---------------------------------------------------------------- the stack and the IP

@dataclass
class StackResult:
    a: float
    i: float
    stages: list                 # StageResult of stages 1..n
    kappas: list

    @property
    def top(self):
        return sum(s.v_s for s in self.stages)

    @property
    def p_in(self):
        return sum(s.p_in for s in self.stages)

    @property
    def pce(self):
        return self.top * self.i / self.p_in


@dataclass
class IpResult:
    a: float
    vout: float
    vrect: float
    i_rect: float
    i_out: float
    stack: StackResult
    ceiling: float

    @property
    def pce(self):
        return self.vout * self.i_out / self.stack.p_in


class Model:
    def __init__(self, p):
        self.p = p
        self.stage_model = Stage(TableLaw(p.grid_n, p.iv_n), TableLaw(p.grid_p, p.iv_p),
                                 max(p.vth_n, p.vth_p))
        if len(p.c_c) < 1 or len(p.c_side) < 2:
            raise ModelError("parameters: no coupling capacitance or node capacitance")
        rest = np.asarray(p.rest, float)
        if rest.ndim != 2 or rest.shape[1] != 3 or len(rest) < 3:
            raise ModelError("parameters: the rest-of-IP table needs >= 3 rows of 3 values")
        if np.any(np.diff(rest, axis=0) <= 0):
            raise ModelError("parameters: the rest-of-IP currents do not rise with VRECT")
        self.rest = rest

    def kappa_at(self, a):
        """kappa of a coupled stage at pin amplitude a: the mean C_c over C_c + C_side(kappa a)."""
        tab = np.asarray(self.p.c_side, float)
        c_c = float(np.mean(self.p.c_c))
        k = 1.0
        for _ in range(4):                   # C_side is read at the stage's own amplitude
            k = kappa(c_c, float(np.interp(k * a, tab[:, 0], tab[:, 1])))
        return k

    def stage(self, a, v_s, k=1, v_lo=0.0, grounded=False):
        ka = a if k == 1 else self.kappa_at(a) * a
        dv = vth_shift(self.p, v_lo) if grounded else 0.0
        return self.stage_model.evaluate(ka, v_s, dv)

    def stack(self, a, i, n=3, grounded=False):
        """n stages in series carrying i from amplitude a at the pins; stage 1 DC-coupled
        (kappa = 1), stages 2..n through C_c. Grounded: stage k's V_SB is its lower rail."""
        if not 1 <= n <= 5:
            raise ModelError(f"n = {n}: the model takes 1 to 5 stages")
        kap = [1.0] + [self.kappa_at(a)] * (n - 1)
        stages, v_lo = [], 0.0
        for k in range(n):
            dv = vth_shift(self.p, v_lo) if grounded else 0.0
            s = self.stage_model.solve_vs(kap[k] * a, i, dv)
            stages.append(s)
            v_lo += s.v_s
        return StackResult(a, i, stages, kap)

    def _solve_i(self, a, top_wanted, n, grounded, i_lo, i_hi):
        """The current in [i_lo, i_hi] at which the stack's top equals top_wanted(i); the top
        falls and top_wanted rises with i. Tolerance 1 nA."""
        i = root(lambda i: self.stack(a, i, n, grounded).top - top_wanted(i), i_lo, i_hi, 1e-9)
        return self.stack(a, i, n, grounded)

    def i_max(self, a):
        """An upper bound of a stage's current at amplitude a (V_s -> 0)."""
        return self.stage_model.evaluate(a, 1e-4).i_o

    def rect_at_vrect(self, a, vrect, n=3, grounded=False):
        if self.stack(a, 1e-12, n, grounded).top < vrect:
            raise ModelError(f"{n} stages at A = {a} V do not reach {vrect} V")
        i_hi = self.i_max(a)
        while not self._can(a, i_hi, n, grounded) and i_hi > 1e-12:
            i_hi /= 1.25
        return self._solve_i(a, lambda i: vrect, n, grounded, 1e-12, i_hi)

    def rect_at_load(self, a, i_load, n=3, grounded=False):
        return self.stack(a, i_load, n, grounded)

    def ip(self, a, vout=1.5, n=3, grounded=False):
        """The whole IP with VOUT held: the stack's current i flows into VRECT, where the other
        blocks draw i at the VRECT of the block run's table; I_OUT is the current into VOUT."""
        if abs(vout - self.p.rest_vout) > 1e-9:
            raise ModelError(f"the rest-of-IP table was run at VOUT = {self.p.rest_vout} V, "
                             f"not {vout} V")
        r = self.rest
        i_lo, i_hi = r[0, 1], r[-1, 1]

        def vrect_of(i):
            return float(np.interp(i, r[:, 1], r[:, 0]))

        top_lo = self.stack(a, i_lo, n, grounded).top if self._can(a, i_lo, n, grounded) else 0
        if top_lo < r[0, 0]:
            raise ModelError(f"at A = {a} V the rectifier cannot feed the other blocks at "
                             f"VRECT = {r[0, 0]} V: the IP delivers nothing")
        if self._can(a, i_hi, n, grounded) and self.stack(a, i_hi, n, grounded).top > r[-1, 0]:
            raise ModelError(f"at A = {a} V VRECT passes the block run's top level {r[-1, 0]} V")
        while not self._can(a, i_hi, n, grounded):
            i_hi = i_lo + (i_hi - i_lo) / 1.25
        s = self._solve_i(a, vrect_of, n, grounded, i_lo, i_hi)
        vrect = vrect_of(s.i)
        i_out = float(np.interp(vrect, r[:, 0], r[:, 2]))
        m = vout / (n * a)
        return IpResult(a, vout, vrect, s.i, i_out, s, ceiling(m) if 0 < m < 1 else float("nan"))

    def _can(self, a, i, n, grounded):
        try:
            self.stack(a, i, n, grounded)
            return True
        except ModelError:
            return False

    def ripple(self, i):
        """Peak-to-peak ripple of a stage's hold capacitor and of VRECT on the reservoir, as if
        each alone carried the full-wave charge I T / 2: the constant-V_s assumption's check."""
        half = i / (2 * F_RF)
        return half / self.p.c_hold, (half / self.p.c_r if self.p.c_r > 0 else float("nan"))


# ---------------------------------------------------------------- sweeps

def sweep_amplitude(model, amps, vout=1.5, n=3, grounded=False):
    return [model.ip(a, vout, n, grounded) for a in amps]


def sweep_load(model, a, loads, n=3, grounded=False):
    return [model.rect_at_load(a, i, n, grounded) for i in loads]


def sweep_stages(model, a, vrect, ns=(1, 2, 3, 4, 5), grounded=False):
    out = {}
    for n in ns:
        try:
            out[n] = model.rect_at_vrect(a, vrect, n, grounded)
        except ModelError:
            out[n] = None
    return out


def tag(a):
    """0.8 -> '0v8', 1.0 -> '1v0', 1.4 -> '1v4'."""
    return f"{a:.1f}".replace(".", "v")


def report(r, model):
    """Lines for one IP point: the figures, then each stage's charge and loss breakdown."""
    t = tag(r.a)
    rip_h, rip_r = model.ripple(r.i_rect)
    lines = [f"pce_model_{t} = {100 * r.pce:.4f}",
             f"ceiling_{t} = {100 * r.ceiling:.4f}",
             f"model_iout_{t}_ua = {r.i_out * 1e6:.4f}",
             f"model_vrect_{t} = {r.vrect:.5f}",
             f"model_pin_{t}_uw = {r.stack.p_in * 1e6:.4f}",
             f"model_kappa_{t} = {r.stack.kappas[-1]:.5f}",
             f"model_ripple_{t}_mv = {rip_r * 1e3:.4g}"]
    T = 1 / F_RF
    for k, s in enumerate(r.stack.stages, 1):
        lines.append(f"# stage {k}: A {s.a:.4f} V, V_s {s.v_s:.4f} V (m {s.m:.3f}), c {s.c:.4f} V, "
                     f"PCE {100 * s.pce:.2f} %, ceiling {100 * ceiling(s.m):.2f} %; "
                     f"charge per period (fC): forward {s.q_fwd * 1e15:.3f}, reverse (triangle) "
                     f"{s.q_rev * 1e15:.4f} (integrated {s.q_rev_exact * 1e15:.4f}), "
                     f"subthreshold {s.q_sub * 1e15:.4f}, delivered {s.i_o * T * 1e15:.3f}; "
                     f"loss (uW): forward {s.p_fwd * 1e6:.3f}, reverse {s.p_rev * 1e6:.4f}, "
                     f"subthreshold {s.p_sub * 1e6:.4f}; hold ripple {rip_h * 1e3:.2f} mV")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--amp", type=float, nargs="+", default=[0.8, 1.0, 1.4])
    ap.add_argument("--vout", type=float, default=1.5)
    ap.add_argument("--stages", type=int, default=3)
    ap.add_argument("--grounded", action="store_true")
    a = ap.parse_args(argv)
    try:
        model = Model(load_params(a.params))
        for amp in a.amp:
            for line in report(model.ip(amp, a.vout, a.stages, a.grounded), model):
                print(line)
        if model.stage_model.nfet.out_of_range or model.stage_model.pfet.out_of_range:
            print(f"# note: {model.stage_model.nfet.out_of_range + model.stage_model.pfet.out_of_range}"
                  " device-table reads were clipped to the swept range")
    except ModelError as e:
        sys.exit(f"model: {e}")


if __name__ == "__main__":
    main()
