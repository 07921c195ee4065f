# ----------------------------------------------------------------------------------------------
# test_impedance.py: fundamental, L-match and EMF solve
# ----------------------------------------------------------------------------------------------
"""Tests of tupwell.impedance's arithmetic on inputs with known answers."""
import math
import pathlib

import numpy as np
import pytest

from tupwell import impedance as im
from tupwell import measure

CASES = pathlib.Path(__file__).parent / "cases"
F = 915e6
W = 2 * math.pi * F
T = 1 / F


def uneven_time(cycles=260, seed=1):
    """Time points 5-20 ps apart, as an adaptive transient gives them."""
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-12, 20e-12, int(cycles * T / 5e-12)))))
    return t[t <= cycles * T]


# ---- Fundamental ----

def test_fundamental_of_a_sinusoid_with_known_phase():
    t = uneven_time()
    amp, phase = 1.3, 0.7
    # offset and third harmonic, which the fundamental must ignore
    x = 0.5 + amp * np.cos(W * t + phase) + 0.2 * np.cos(3 * W * t + 0.3)
    t1 = t[-1]
    t0 = t1 - 200 * T
    X = im.fundamental(t, x, t0, t1, F)
    assert abs(X) == pytest.approx(amp, rel=1e-4)
    assert np.angle(X) == pytest.approx(phase, abs=1e-4)


def test_fundamental_of_a_sine_lags_the_cosine_by_a_quarter():
    t = uneven_time(seed=2)
    X = im.fundamental(t, 0.8 * np.sin(W * t), t[-1] - 100 * T, t[-1], F)
    assert X == pytest.approx(-0.8j, abs=1e-4)


def test_fundamental_refuses_a_window_of_part_cycles():
    t = uneven_time()
    with pytest.raises(measure.MeasureError):
        im.fundamental(t, np.cos(W * t), t[-1] - 100.5 * T, t[-1], F)


def pins(r_in, c_in, amp=1.0, sign=1.0):
    """A raw dict of the pins driving R_in || C_in: v(RFP) - v(RFN) = amp cos(w t)."""
    t = uneven_time(seed=3)
    v = amp * np.cos(W * t)
    i = v / r_in - c_in * amp * W * np.sin(W * t)       # i = v/R + C dv/dt, into RFP
    # the rectifier's harmonic currents, which leave Y_in alone
    i = i + 50e-6 * np.cos(2 * W * t) + 20e-6 * np.cos(3 * W * t + 1)
    return {"time": t, "v(rfp)": 0.6 + v / 2, "v(rfn)": 0.6 - v / 2,
            "i(vsp)": sign * i, "i(vsn)": -sign * i}


def test_pin_fundamental_gives_back_r_and_c():
    pf = im.pin_fundamental(pins(4361.0, 56.9e-15))
    assert pf.r_in == pytest.approx(4361.0, rel=1e-3)
    assert pf.c_in == pytest.approx(56.9e-15, rel=1e-3)
    assert pf.p1 == pytest.approx(1.0 / (2 * 4361.0), rel=1e-3)
    assert pf.cm < 1e-9


def test_pin_fundamental_refuses_a_reversed_current():
    with pytest.raises(im.ImpedanceError):
        im.pin_fundamental(pins(4361.0, 56.9e-15, sign=-1.0))


# ---- L-match ----

def test_l_match_of_the_source_header():
    # benches/source.inc's header: R_in 4361 ohm, C_in 56.9 fF at the tt design point
    m = im.l_match(4361.0, 56.9e-15, r_s=50.0, q_l=20.0, omega=W)
    assert m.q == pytest.approx(7.358, abs=1e-3)
    assert m.r_t == pytest.approx(79.10, abs=0.01)
    assert m.net.l == pytest.approx(101.23e-9, abs=0.01e-9)
    assert m.net.r_l == pytest.approx(2 * 14.55, abs=0.01)
    assert m.net.c == pytest.approx(236.5e-15, abs=0.1e-15)


def test_l_match_without_loss_is_the_textbook_one():
    m = im.l_match(2000.0, 0.0, r_s=50.0, q_l=1e12, omega=W)
    assert m.q == pytest.approx(math.sqrt(2000 / 50 - 1), rel=1e-9)
    assert m.net.l == pytest.approx(m.q * 50 / W, rel=1e-9)


def test_l_match_refuses_what_it_cannot_match():
    with pytest.raises(im.ImpedanceError):
        im.l_match(45.0, 0.0)                 # R_in below R_S
    with pytest.raises(im.ImpedanceError):
        im.l_match(4361.0, 400e-15)           # more capacitance than the match needs


# ---- EMF solve ----

def test_emf_solve_gives_the_matched_emf():
    # matched, P_pin = emf^2 / (8 R_t) = V_pin^2 / (2 R_in): emf = 2 V_pin sqrt(R_t / R_in)
    r_in, c_in = 4361.0, 56.9e-15
    m = im.l_match(r_in, c_in)
    emf = im.emf_for(1.0, r_in, c_in, m.net)
    assert emf == pytest.approx(2 * math.sqrt(m.r_t / r_in), rel=1e-9)
    assert emf == pytest.approx(0.269, abs=1e-3)          # the header's ~0.269 V
    # the power into R_in over the available power is what the inductors leave: R_S / R_t
    p_pin = 1.0 ** 2 / (2 * r_in)
    assert im.efficiency(p_pin, emf, 50.0) == pytest.approx(50.0 / m.r_t, rel=1e-9)


def test_emf_solve_off_match_needs_more_emf_per_watt():
    r_in, c_in = 4361.0, 56.9e-15
    m = im.l_match(r_in, c_in)
    # a load at half the design's resistance takes less of the available power
    emf = im.emf_for(1.0, r_in / 2, c_in, m.net)
    assert im.efficiency(1.0 / r_in, emf, 50.0) < 50.0 / m.r_t - 0.05


# ---- The simulated source network ----

def test_spice_values():
    e = im.spice_elements("R1 a b 2G\nL1 a b 50.62n\nC1 a b 236.5f\nR2 a b 1.5meg\nR3 a b 25\n"
                          "Bemf a b V = 1\n+ * sin(1)\nVsp a b 0\n")
    assert e["r1"][2] == pytest.approx(2e9)
    assert e["l1"][2] == pytest.approx(50.62e-9)
    assert e["c1"][2] == pytest.approx(236.5e-15)
    assert e["r2"][2] == pytest.approx(1.5e6)
    assert e["r3"] == ("a", "b", 25.0)
    assert set(e) == {"r1", "l1", "c1", "r2", "r3"}


def test_source_network_of_a_case_file():
    net = im.source_network(CASES / "source_lossless.inc")
    assert net == pytest.approx(im.Network(50.0, 40e-9, 0.0, 1.2e-12))


def test_source_network_refuses_unequal_halves():
    with pytest.raises(im.ImpedanceError):
        im.source_network(CASES / "source_unequal.inc")


# ---- Evaluation ----

def point(corner, amp, r_in, c_in, emf_v, iout_ua=40.0):
    pf = im.PinFundamental(complex(amp), complex(amp / r_in, W * c_in * amp), 0.0, r_in, c_in,
                           amp ** 2 / (2 * r_in))
    return im.Point(corner, amp, "cmd", amp, emf_v, iout_ua, 1e6 * pf.p1, 1.9, pf)


def test_evaluate_checks_the_run_emf_through_the_source_network():
    source = im.source_network(CASES / "source_lossless.inc")
    good = {("tt", a): point("tt", a, r, c, im.emf_for(a, r, c, source))
            for a, r, c in ((0.8, 6000.0, 60e-15), (1.0, 4361.0, 56.9e-15))}
    matches, rows, checks = im.evaluate(good, source)
    assert checks == []
    assert set(matches) == {("tt", 0.8), ("tt", 1.0)}
    # the match designed at 1.0 V, evaluated at 1.0 V: R_S / R_t of the power into R_in
    row = next(r for r in rows if r["point"].amp == 1.0)
    m = matches[("tt", 1.0)]
    p_out = 1.5 * 40e-6
    assert row["eta"][1.0] == pytest.approx(p_out / (1.0 / (2 * 4361.0)) * 50.0 / m.r_t,
                                            rel=1e-9)
    bad = dict(good)
    p = good[("tt", 1.0)]
    bad[("tt", 1.0)] = p._replace(emf_v=1.05 * p.emf_v)
    _, _, checks = im.evaluate(bad, source)
    assert len(checks) == 1 and "tt 1 V" in checks[0]


def test_search_order_starts_at_the_design_point():
    assert im.search_order((0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8)) == \
        [1.0, 0.9, 0.8, 1.2, 0.7, 1.4, 1.6, 1.8]
