"""The width scaling of tupwell/width.py: device tables and the coupled node's device share scale,
the wiring and the coupling capacitors do not; a bad scale or card fails."""
import pytest

from tupwell import model as M
from tupwell import width as W


def params():
    return M.Params(
        corner="tt", grid_n=[0.0, 1.0], iv_n=[[0.0, 1e-6], [2e-6, 3e-6]],
        grid_p=[0.0, 1.0], iv_p=[[0.0, -1e-6], [-2e-6, -3e-6]], vth_n=0.5, vth_p=0.5,
        vth_sb=[[0.0, 0.5], [1.0, 0.6]], k_n=1e-4, k_p=4e-5, c_c=[3e-12, 3e-12],
        c_side=[[0.6, 40e-15], [1.0, 44e-15]], c_hold=2.1e-12, c_r=88e-12,
        rest=[[1.5, 1e-6, 0.0], [1.6, 2e-6, 1e-6], [1.7, 3e-6, 2e-6]], rest_vout=1.5,
        sources={"wiring_f": [14e-15, 14e-15], "nfet": "ad=0.58 w=2 l=0.35", "pfet": "w=6 l=0.35"})


def test_tables_scale_with_width():
    q = W.scaled(params(), 2.0)
    assert q.iv_n[1][1] == pytest.approx(6e-6)
    assert q.iv_p[1][0] == pytest.approx(-4e-6)


def test_node_capacitance_scales_its_device_share_only():
    q = W.scaled(params(), 2.0)
    # 44 fF = 30 fF of devices + 14 fF of wiring -> 60 + 14 = 74 fF
    assert q.c_side[1][1] == pytest.approx(74e-15)
    assert q.c_side[0][1] == pytest.approx(2 * 26e-15 + 14e-15)
    assert q.c_c == params().c_c


def test_the_original_is_left_alone():
    p = params()
    W.scaled(p, 3.0)
    assert p.iv_n[1][1] == pytest.approx(3e-6)
    assert p.c_side[1][1] == pytest.approx(44e-15)


def test_width_read_from_the_card():
    assert W.w_n_of(params()) == pytest.approx(2.0)


@pytest.mark.parametrize("s", [0.0, -1.0])
def test_a_scale_that_is_not_positive_fails(s):
    with pytest.raises(M.ModelError):
        W.scaled(params(), s)


def test_a_card_without_width_fails():
    p = params()
    p.sources["nfet"] = "l=0.35"
    with pytest.raises(M.ModelError):
        W.w_n_of(p)
