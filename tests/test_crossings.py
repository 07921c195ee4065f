"""tupwell.crossings: the figures it reads from a run's output, the rows that hold them, and the
verdict."""
import pytest

from tupwell import crossings as x

PG = "rise_v = 1.399\nfall_v = 1.31\nhyst_v = 0.089\nearly_v = 7.7E-06\n"


def test_figures_of_a_deck():
    v = x.figures("pg_comp", "Note: ...\n" + PG, "t")
    assert v == {"rise_v": 1.399, "fall_v": 1.31, "hyst_v": 0.089, "early_v": 7.7e-06}
    # ngspice's own .meas lines (rect_dev)
    text = "iout_ua             =  4.109550e+01\npce_pct = 5.36e+01\nstack_ratio =  2.92\n"
    assert x.figures("rectifier", text, "t") == {"iout_ua": 41.0955, "pce_pct": 53.6,
                                                 "stack_ratio": 2.92}


@pytest.mark.parametrize("text", [
    PG.replace("fall_v = 1.31\n", ""),            # missing
    PG + "hyst_v = 0.1\n",                         # printed twice
    PG.replace("fall_v = 1.31", "fall_v = "),      # a failed measure leaves it empty
    PG.replace("1.399", "1.3.9"),                  # garbled
    "",                                            # truncated output
])
def test_bad_output_fails(text):
    with pytest.raises(RuntimeError):
        x.figures("pg_comp", text, "t")


KNEE = ("knee nom vref= 0.65 iu= 2e-08 v_1u= 1.78 v_10u= 1.8 v_100u= 1.83 v_400u= 1.86 "
        "i_1v50= 2.8e-08 i_1v52= 3.1e-08 i_1v97= 0.0024\n")


def test_limiter_knee():
    v = x.figures("limiter", "knee vref-30m vref= 0.62 i_1v50= 1\n" + KNEE, "t")
    assert v == pytest.approx({"i_1v50_na": 28.0, "i_1v52_na": 31.0, "i_1v97_ua": 2400.0})
    with pytest.raises(RuntimeError):
        x.figures("limiter", KNEE.replace("i_1v97= 0.0024", "i_1v97= -1"), "t")
    with pytest.raises(RuntimeError):
        x.figures("limiter", KNEE.replace("knee nom", "knee iu_x2"), "t")


def test_rows_and_corners():
    rows = x.row_limits()
    assert ("pg_hyst", 0.06, 0.14) in x.limits_for("pg_comp", "hyst_v", "ss_cold_rclow", rows)
    assert ("pg_fall", 1.2, None) in x.limits_for("pg_comp", "fall_v", "tt_rchigh", rows)
    # drain_1v5 is a row of the typical corner alone
    assert x.limits_for("idle", "drain_na", "ff_hot_rchigh", rows) == []
    assert x.limits_for("idle", "drain_na", "tt_rclow", rows) == [("drain_1v5", None, 600)]
    # mismatch and stretch rows are left out
    names = [n for n, *_ in x.limits_for("rectifier", "pce_pct", "tt_rclow", rows)]
    assert names == ["pce_1v0"]


def test_judge():
    lims = [("a", 0.06, 0.14)]
    assert x.judge(0.09, lims) == "ok"
    assert x.judge(0.05, lims) == "MISS" and x.judge(0.15, lims) == "MISS"
    assert x.judge(1.19, [("f", 1.2, None)]) == "MISS"
    assert x.judge(601, [("d", None, 600)]) == "MISS"
    assert x.judge(5, []) == "-"
    # every limit must hold, in either order
    two = [("lo", 1.0, None), ("hi", None, 2.0)]
    assert x.judge(2.5, two) == x.judge(2.5, two[::-1]) == "MISS"
