"""Known answers for the loss model's arithmetic (tupwell/model.py) and the model bench's netlist
reading (benches/model/bench.py): each test is tight enough to catch a factor of 2 or a sign."""
import json
import math
import pathlib
import sys

import numpy as np
import pytest

from tupwell import model as M

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import bench  # noqa: E402


def close(x, y, rel):
    """|x - y| <= rel |y|, with no absolute floor (the charges here are femtocoulombs)."""
    return abs(x - y) <= rel * abs(y)


def mean_over_period(f, n=200000):
    th = 2 * np.pi * (np.arange(n) + 0.5) / n
    return float(np.mean(f(np.sin(th))))


# ---------------------------------------------------------------- the ceiling

@pytest.mark.parametrize("m", [0.2, 0.5, 0.625, 0.9])
def test_ceiling_closed_form_against_the_integrals(m):
    num = mean_over_period(lambda s: np.maximum(s - m, 0))
    den = mean_over_period(lambda s: s * np.maximum(s - m, 0))
    assert M.ceiling(m) == pytest.approx(m * num / den, rel=1e-5)


def test_ceiling_at_the_design_points():
    # the plan's figures: 55.8 % at m = 0.5 (1.0 V), 67.7 % at m = 0.625 (0.8 V)
    assert M.ceiling(0.5) == pytest.approx(0.5576, abs=2e-4)
    assert M.ceiling(0.625) == pytest.approx(0.6770, abs=2e-4)
    with pytest.raises(M.ModelError):
        M.ceiling(1.2)


# ---------------------------------------------------------------- the ideal-switch limit

@pytest.mark.parametrize("m", [0.36, 0.5, 0.625])
def test_ideal_switch_stage_reaches_the_ceiling(m):
    """Equal switches of conductance G that turn on exactly at |v| = V_s: the stage's PCE is the
    ceiling, and I_o = (G/2) A <(|cos| - m)+> (two switches in series share the drop; a pair
    conducts on each half cycle)."""
    a, g = 1.2, 1e-4
    v_s = m * a
    st = M.Stage(M.SwitchLaw(g, v_s, +1), M.SwitchLaw(g, v_s, -1), v_th=10.0)
    r = st.evaluate(a, v_s)
    assert r.pce == pytest.approx(M.ceiling(m), rel=1e-3)
    i_o = g / 2 * a * mean_over_period(lambda s: np.maximum(np.abs(s) - m, 0))
    assert r.i_o == pytest.approx(i_o, rel=2e-3)
    assert r.c == pytest.approx(v_s / 2, abs=1e-6)        # equal pairs: X, Y centred at V_s/2
    assert r.q_rev == 0 and r.q_sub == pytest.approx(0, abs=1e-24)


@pytest.mark.parametrize("g_n, g_p", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_unequal_pairs_move_the_nodes_toward_the_stronger_rail(g_n, g_p):
    a, v_s = 1.0, 0.5
    # switches always on (plain resistors): the net current into X and Y is linear in c
    st = M.Stage(M.SwitchLaw(g_n, -5.0, +1), M.SwitchLaw(g_p, -5.0, -1), v_th=10.0)
    r = st.evaluate(a, v_s)
    # a stronger NMOS pulls X and Y toward VLO (c < V_s/2), a stronger PMOS toward VHI
    assert (r.c < v_s / 2) == (g_n > g_p)
    assert abs(r.c - v_s / 2) > 0.005
    # no DC into X and Y at the balance
    x, y, ix, iy, _ = st.currents(a, v_s, r.c, st.theta)
    assert abs(np.mean(ix + iy)) < 1e-6 * np.mean(np.abs(ix))


def test_power_at_the_pins_is_what_the_devices_take():
    """No reverse region (V_TH high): the stage's input power is <X i_X + Y i_Y> computed here
    directly, and its current the plain mean of i_o."""
    st = M.Stage(M.SwitchLaw(1e-4, 0.1, +1), M.SwitchLaw(1e-4, 0.1, -1), v_th=10.0)
    r = st.evaluate(1.0, 0.4)
    x, y, ix, iy, io = st.currents(1.0, 0.4, r.c, st.theta)
    assert r.p_in == pytest.approx(float(np.mean(x * ix + y * iy)), rel=1e-9)
    assert r.i_o == pytest.approx(float(np.mean(io)), rel=1e-9)
    assert r.p_in > 0.4 * r.i_o > 0


# ---------------------------------------------------------------- the reverse triangle

def test_triangle_of_the_square_law_reverse_peak():
    """The reverse current of the square-law pair (3.39 with 3.32, 3.34), sampled from t_d to
    t_sb: its peak is k_T (V_DC - V_TH)^2 / 6 at t_im, and the triangle's area I_m (t_im - t_d)
    equals the closed form (3.40-3.42)."""
    k_t, v_dc, v_th, a = 2e-3, 0.8, 0.4, 1.0
    w = 2 * np.pi * 915e6
    th_d, th_sb = math.acos(v_dc / a), math.acos((2 * v_th - v_dc) / a)
    th = np.linspace(th_d, th_sb, 20001)
    v = a * np.cos(th)
    v_gs, v_ds = (v_dc + v) / 2, (v_dc - v) / 2
    i = k_t * ((v_gs - v_th) * v_ds - v_ds ** 2 / 2)
    i_m, t_m, area = M.triangle(th / w, i)
    i_m0, t_d0, t_im0, dq0 = M.reverse_peak_square_law(k_t, v_dc, v_th, a, w)
    assert close(i_m, k_t * (v_dc - v_th) ** 2 / 6, 1e-6)
    assert close(i_m, i_m0, 1e-6)
    assert close(t_m, t_im0, 1e-3)
    assert close(area, dq0, 1e-3)
    # t_im - t_d against 3.40 and 3.22 written out
    assert close(t_m - th_d / w, (math.acos((v_dc + 2 * v_th) / (3 * a)) - math.acos(v_dc / a)) / w,
                 1e-3)
    # the triangle is the model's approximation of the peak, not its integral over the region
    assert not close(area, float(np.trapezoid(i, th / w)), 0.1)


def test_triangle_of_nothing_is_zero():
    assert M.triangle([0.0, 1.0], [1.0, 2.0])[2] == 0.0
    assert M.triangle([0.0, 1.0, 2.0], [-1.0, -2.0, -1.0])[2] == 0.0


# ---------------------------------------------------------------- kappa

def test_kappa_from_two_capacitors():
    assert M.kappa(3e-12, 40e-15) == pytest.approx(3 / 3.04, rel=1e-12)
    assert M.kappa(1e-12, 1e-12) == pytest.approx(0.5)
    with pytest.raises(M.ModelError):
        M.kappa(0.0, 1e-15)


# ---------------------------------------------------------------- tables and parameters

def test_table_law_returns_its_grid_points_and_interpolates():
    g = np.round(np.arange(-0.2, 0.41, 0.02), 6)
    cur = np.outer(np.linspace(1, 2, len(g)), g) * 1e-5     # i = k(g) * d, sign with d
    law = M.TableLaw(g, cur)
    assert law(g[3], g[5]) == pytest.approx(cur[3, 5], rel=1e-9)
    assert law(g[7], -0.1) < 0 < law(g[7], 0.1)
    mid = law((g[3] + g[4]) / 2, g[14])
    assert min(cur[3, 14], cur[4, 14]) < mid < max(cur[3, 14], cur[4, 14])


def test_table_law_refuses_a_bad_grid():
    with pytest.raises(M.ModelError):
        M.TableLaw([0.0, 0.1, 0.3], np.zeros((3, 3)))
    with pytest.raises(M.ModelError):
        M.TableLaw([0.0, 0.1, 0.2], np.zeros((3, 2)))


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(M.ModelError):
        M.load_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "grid_n": [0, 1')
    with pytest.raises(M.ModelError):
        M.load_params(bad)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(M.ModelError):
        M.load_params(short)


def test_threshold_shift_of_a_grounded_body():
    p = M.Params(corner="tt", grid_n=[], iv_n=[], grid_p=[], iv_p=[], vth_n=0.55, vth_p=0.49,
                 vth_sb=[[0.0, 0.55], [0.5, 0.63], [1.0, 0.69]], k_n=1e-3, k_p=1e-3, c_c=[3e-12],
                 c_side=[[0.6, 4e-14], [1.8, 5e-14]], c_hold=2e-12, c_r=88e-12, rest=[],
                 rest_vout=1.5)
    assert M.vth_shift(p, 0.0) == 0.0
    assert M.vth_shift(p, 0.5) == pytest.approx(0.08)
    assert M.vth_shift(p, 0.75) == pytest.approx(0.11)
    with pytest.raises(M.ModelError):
        M.vth_shift(p, 1.5)


# ---------------------------------------------------------------- the bench's netlist reading

NETLIST = """* two coupled nodes, as an extraction gives them
.subckt rectifier RFP RFN VS1 VS2 VRECT VSS
X1 y2 RFN sky130_fd_pr__cap_mim_m3_1 l=38.7 w=38.7
X2 x2 RFP sky130_fd_pr__cap_mim_m3_1 l=38.7 w=38.7
X3 y2 x2 VS1 VS1 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
X4 VS2 y2 x2 VS2 sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X5 VS2 VS1 sky130_fd_pr__cap_mim_m3_1 l=32 w=32
Cw1 RFP x2 1.29e-13
Cw2 RFN y2 1.3e-13
Cw3 VSS x2 9f
Cw4 x2 y2 0.5f
Cw5 VS1 y2 1e-15
.ends rectifier
"""


def test_coupled_nodes_read_from_the_netlist():
    fets, mims, caps = bench.read_rectifier(NETLIST)
    c = bench.coupling(mims, caps)
    assert sorted(c) == ["x2", "y2"]
    assert close(c["x2"]["to_pin"], 129e-15, 1e-9)
    assert close(c["y2"]["to_pin"], 130e-15, 1e-9)
    # wiring: the partner (moving the other way) twice, the rails once
    assert close(c["x2"]["wiring"], 9e-15 + 2 * 0.5e-15, 1e-9)
    assert close(c["y2"]["wiring"], 1e-15 + 2 * 0.5e-15, 1e-9)
    # the rail is the pfet's drain terminal here: its areas are swapped to the rail side
    assert "as=0.87" in bench.device_card(fets["pfet"])
    assert "as=0.29" in bench.device_card(fets["nfet"])


def test_a_netlist_without_the_rectifier_or_with_mixed_sizes_fails():
    with pytest.raises(bench.BenchError):
        bench.read_rectifier(".subckt limiter A B\n.ends limiter\n")
    mixed = NETLIST.replace("X3 y2 x2 VS1 VS1 sky130_fd_pr__nfet_01v8_lvt ad=0.58",
                            "X9 x2 y2 VS1 VS1 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35\n"
                            "X3 y2 x2 VS1 VS1 sky130_fd_pr__nfet_01v8_lvt ad=0.58")
    with pytest.raises(bench.BenchError):
        bench.read_rectifier(mixed)


def test_schematic_hierarchy_is_flattened():
    text = (ROOT / "cells/rectifier.spice").read_text() + (ROOT / "cells/rect_stage.spice").read_text()
    fets, mims, caps = bench.read_rectifier(text)
    assert len(fets["nfet"]) == 6 and len(fets["pfet"]) == 6
    c = bench.coupling(mims, caps)
    assert sorted(c) == ["x2", "x3", "y2", "y3"]
    assert [u[1] for u in c["y2"]["units"]] == ["rfn"]


def test_a_block_table_that_does_not_rise_fails():
    g = np.round(np.arange(-0.2, 0.41, 0.02), 6).tolist()
    iv = (np.outer(np.ones(len(g)), g) * 1e-5).tolist()
    rest = [[1.50, 0.3e-6, 0.0], [1.52, 97e-6, 96e-6], [1.54, 195e-6, 195e-6]]
    p = M.Params(corner="tt", grid_n=g, iv_n=iv, grid_p=g, iv_p=iv, vth_n=0.55, vth_p=0.49,
                 vth_sb=[[0.0, 0.55], [1.0, 0.69]], k_n=1e-3, k_p=1e-3, c_c=[3e-12],
                 c_side=[[0.6, 4e-14], [1.8, 5e-14]], c_hold=2e-12, c_r=88e-12, rest=rest,
                 rest_vout=1.5)
    M.Model(p)
    for bad in ([[1.50, 0.3e-6, 0.0], [1.52, 97e-6, 96e-6], [1.54, 90e-6, 195e-6]],
                [[1.50, 0.3e-6, 0.0], [1.52, 97e-6, 96e-6], [1.54, 195e-6, 95e-6]],
                rest[:2]):
        with pytest.raises(M.ModelError):
            M.Model(M.Params(**{**p.__dict__, "rest": bad}))
