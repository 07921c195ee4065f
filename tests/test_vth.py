"""tupwell.vth: the threshold definitions on curves with known answers, refused inputs, and a
real sweep of the kit's nfet_01v8_lvt through ngspice (which fails, not skips, without ngspice).
"""
import shutil

import numpy as np
import pytest

from tupwell import vth

VGS = np.arange(0.0, 1.8001, 0.005)


def square_law(vt, k=1e-4, vds=vth.V_DS):
    """Linear-region square law: I_D = k ((V_GS - V_T) V_DS - V_DS^2 / 2) above V_T + V_DS/2,
    joined below by an exponential tail whose gm stays below the square law's k V_DS."""
    on = k * ((VGS - vt) * vds - vds ** 2 / 2)
    v0 = vt + vds / 2 + 0.05          # from here on the square law holds
    i0 = k * ((v0 - vt) * vds - vds ** 2 / 2)
    tail = i0 * np.exp((VGS - v0) / 0.1)     # gm at v0: i0/0.1 = 0.025 k < 0.05 k
    i = np.where(VGS >= v0, on, np.minimum(tail, i0))
    # a mild mobility fall-off above v0 + 0.3 V, so that gm peaks inside the sweep
    return np.where(VGS > v0 + 0.3, i - 0.02 * k * vds * (VGS - v0 - 0.3) ** 2, i)


@pytest.mark.parametrize("vt", [0.45, 0.62])
def test_extrapolated_gives_the_square_laws_threshold(vt):
    assert vth.extrapolated_vth(VGS, square_law(vt)) == pytest.approx(vt, abs=2e-3)


def test_extrapolated_subtracts_half_of_vds():
    # the same curve read with a V_DS twice as large: V_TH moves down by the added half step
    i = square_law(0.5)
    assert vth.extrapolated_vth(VGS, i, vds=0.1) == pytest.approx(0.5 - 0.025, abs=2e-3)


@pytest.mark.parametrize("v0", [0.4, 0.55])
def test_constant_current_on_an_exponential(v0):
    # I_D = I_crit exp((V_GS - v0) / (n U_T)): the criterion is met at V_GS = v0 exactly
    i_crit = vth.I_CC * vth.W / vth.L
    i = i_crit * np.exp((VGS - v0) / (1.3 * 0.02585))
    assert vth.constant_current_vth(VGS, i) == pytest.approx(v0, abs=1e-4)


@pytest.mark.parametrize("vgs, i_d", [
    (VGS[::-1], square_law(0.5)),                      # V_GS not increasing
    (VGS, np.where(VGS > 1.0, np.nan, square_law(0.5))),  # non-finite value
    (VGS[:-1], square_law(0.5)),                       # lengths differ
    (VGS[:3], square_law(0.5)[:3]),                    # too short
])
def test_garbled_sweeps_fail(vgs, i_d):
    with pytest.raises(ValueError):
        vth.extrapolated_vth(vgs, i_d)
    with pytest.raises(ValueError):
        vth.constant_current_vth(vgs, i_d)


def test_current_that_never_reaches_the_criterion_fails():
    with pytest.raises(ValueError):
        vth.constant_current_vth(VGS, np.full_like(VGS, 1e-9) + VGS * 1e-9)


def test_gm_peak_at_the_end_fails():
    # still rising at the top of the sweep: no extrapolation point inside it
    with pytest.raises(ValueError):
        vth.extrapolated_vth(VGS, 1e-6 * np.exp(VGS))


def test_missing_or_short_sweep_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        vth.load(tmp_path / "none.dat")
    p = tmp_path / "short.dat"
    p.write_text("0 0 0 0\n0.005 0.005 0.005 -1e-12\n")
    with pytest.raises(RuntimeError):
        vth.load(p)


def test_kit_sweep_rises_with_vsb(tmp_path):
    """A real sweep at tt: V_TH rises with V_SB at every step, by both definitions, starts in a
    band that an lvt 1.8 V NMOS at L = 0.35 um can have, and rises by a body effect of sane size
    over 0..1.5 V. Needs ngspice and the kit: without them it fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the kit sweep cannot run"
    f = vth.vth_function("tt", out=tmp_path)
    s = f.sweep
    assert s.vsb[0] == 0 and s.vsb[-1] == pytest.approx(1.5) and len(s.vsb) == 16
    for name in vth.METHODS:
        v = getattr(s, name)
        assert np.all(np.diff(v) > 1e-3), f"{name}: V_TH does not rise at every V_SB step: {v}"
        assert 0.35 <= v[0] <= 0.65, f"{name}: V_TH at V_SB = 0 is {v[0]:.3f} V"
        assert 0.08 <= v[-1] - v[0] <= 0.40, f"{name}: rise over 0..1.5 V is {v[-1] - v[0]:.3f} V"
    # the function is the extrapolated sweep, interpolated, and refuses V_SB outside it
    assert f(0.0) == pytest.approx(s.extrapolated[0])
    assert f(0.55) == pytest.approx((s.extrapolated[5] + s.extrapolated[6]) / 2)
    assert s.extrapolated[0] < f(1.0) < s.extrapolated[-1]
    with pytest.raises(ValueError):
        f(1.6)
    with pytest.raises(ValueError):
        f(-0.1)


def test_unknown_corner_or_method_fails():
    with pytest.raises(ValueError):
        vth.sweep("typical")
    with pytest.raises(ValueError):
        vth.vth_function("tt", method="max_gm")
