"""Tests of the datasheet script's arithmetic (tupwell.datasheet) on signals with known answers:
PG's thresholds from a ramp, PG's edges, the limiter's knee, the amplitude for a current, and
the figures read from a run's output."""
import numpy as np
import pytest

from tupwell import datasheet as ds


def ramp_with_pg(rise=1.40, fall=1.31, n=4001):
    """VRECT 0 -> 2 -> 0 V over 4 ms; PG = VRECT above `rise` on the way up until VRECT falls
    below `fall`, else 0 (a comparator with hysteresis)."""
    t = np.linspace(0, 4e-3, n)
    v = np.where(t <= 2e-3, t / 1e-3, (4e-3 - t) / 1e-3)
    pg = np.zeros_like(v)
    high = False
    for k, x in enumerate(v):
        if not high and x >= rise:
            high = True
        elif high and x < fall:
            high = False
        pg[k] = x if high else 0.0
    return t, v, pg


def test_pg_thresholds_of_a_known_ramp():
    t, v, pg = ramp_with_pg(1.40, 1.31)
    rise, fall = ds.pg_thresholds(t, v, pg)
    # the edge lies between two samples 1 mV apart; the interpolation puts it inside
    assert rise == pytest.approx(1.40, abs=1.5e-3)
    assert fall == pytest.approx(1.31, abs=1.5e-3)
    assert rise > fall


def test_pg_thresholds_unequal_in_both_orders():
    # a swapped edge (rise read as the fall) would give rise < fall here
    t, v, pg = ramp_with_pg(1.25, 1.45 - 0.30)
    rise, fall = ds.pg_thresholds(t, v, pg)
    assert rise == pytest.approx(1.25, abs=1.5e-3) and fall == pytest.approx(1.15, abs=1.5e-3)


def test_pg_that_never_rises_fails():
    t, v, _ = ramp_with_pg()
    with pytest.raises(ds.DatasheetError):
        ds.pg_thresholds(t, v, np.zeros_like(v))


def test_pg_edges_of_a_burst():
    t = np.linspace(0, 10e-6, 10001)
    vrect = np.full_like(t, 1.4)
    pg = np.where((np.floor(t / 1e-6) % 2) == 1, 1.4, 0.0)    # high in odd microseconds
    edges = ds.pg_edges(t, vrect, pg)
    assert len(edges) == 10              # rises at 1, 3, .. 9 us, falls at 2, 4, .. 10 us
    assert [d for _, d in edges[:2]] == [1, -1]
    assert edges[0][0] == pytest.approx(1e-6, abs=2e-9)


def test_knee_interpolates_and_fails_when_unreached():
    t = np.linspace(0, 1, 1001)
    v = 1.3 + 0.8 * t
    i = 1e-9 * np.exp((v - 1.3) / 0.05)          # 1 uA at 1.3 + 0.05 ln(1000) = 1.6454 V
    assert ds.knee(t, v, i, 1e-6) == pytest.approx(1.3 + 0.05 * np.log(1000), abs=2e-3)
    with pytest.raises(ds.DatasheetError):
        ds.knee(t, v, i, 1.0)


def test_amplitude_for_a_current():
    pts = [(0.8, 12.0), (0.7, 4.0), (1.0, 40.0), (0.9, 24.0)]
    a, lo, hi = ds.amplitude_for(pts, 20.0)
    assert a == pytest.approx(0.8 + 0.1 * 8 / 12)
    assert lo == (0.8, 12.0) and hi == (0.9, 24.0)
    a, _, _ = ds.amplitude_for(pts, 10.0)
    assert a == pytest.approx(0.7 + 0.1 * 6 / 8)


def test_amplitude_for_needs_a_bracket_and_a_rising_current():
    with pytest.raises(ds.DatasheetError):
        ds.amplitude_for([(0.7, 4.0), (0.8, 12.0)], 20.0)
    with pytest.raises(ds.DatasheetError):
        ds.amplitude_for([(0.7, 14.0), (0.8, 12.0), (0.9, 30.0)], 20.0)


def test_figures_from_output():
    text = ("search: transient 0 emf 0.2 V gives amplitude 0.8 V\n"
            "m_i1                =  4.262605e-06 from=  1.5e-06 to=  1.6e-06\n"
            "emf_v = 0.125537\niout_ua = 4.2626\npce_pct = 64.34\n")
    f = ds.figures(text)
    assert f == {"emf_v": 0.125537, "iout_ua": 4.2626, "pce_pct": 64.34}
    # a figure printed twice with different values is refused where it is needed
    f = ds.figures("iout_ua = 1\niout_ua = 2\npce_pct = 5\npce_pct = 5\n")
    assert f["pce_pct"] == 5
    d = {"command": "test", "figures": f}
    assert ds.need(d, "pce_pct") == [5]
    with pytest.raises(ds.DatasheetError):
        ds.need(d, "iout_ua")
    with pytest.raises(ds.DatasheetError):
        ds.need(d, "amp_v")


def test_emf_guess():
    assert ds.emf_guess([], 0.8) is None
    assert ds.emf_guess([(1.0, 0.3)], 0.5) == pytest.approx(0.15)
    # the line through the two nearest points, whatever their order
    assert ds.emf_guess([(0.7, 0.12), (1.8, 0.9), (0.8, 0.17)], 0.9) == pytest.approx(0.22)
    assert ds.emf_guess([(0.8, 0.17), (0.7, 0.12)], 0.75) == pytest.approx(0.145)
