"""tupwell.spice reads its corners from the limits file and makes the crossings from them."""
import pytest

from tupwell import spice

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.6
temp = 70
res = "low"
cap = "low"
"""


def write(tmp_path, text):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    return p


def test_project_corners_are_the_limits_files():
    c = spice.read_corners()
    assert set(c) == {"tt", "ss_cold", "ff_hot"}
    assert c["ss_cold"] == spice.Corner("ss", 0.0, "high", 1.5)
    assert c["ff_hot"] == spice.Corner("ff", 70.0, "low", 1.5)
    assert c["tt"].rc == "typical"
    assert spice.CORNERS == c


def test_corners_and_crossings_from_a_file(tmp_path):
    c = spice.read_corners(write(tmp_path, LIMITS))
    # each value from its own corner: a swap of vdd or temperature would show
    assert c["ss_cold"] == spice.Corner("ss", 0.0, "high", 1.4)
    assert c["ff_hot"] == spice.Corner("ff", 70.0, "low", 1.6)
    x = spice.crossings(c)
    assert x == {
        "ss_cold_rclow": spice.Corner("ss", 0.0, "low", 1.4),
        "ff_hot_rchigh": spice.Corner("ff", 70.0, "high", 1.6),
        "tt_rchigh": spice.Corner("tt", 27.0, "high", 1.5),
        "tt_rclow": spice.Corner("tt", 27.0, "low", 1.5),
    }


def test_header_follows_the_corner():
    h = spice.header("ff_hot_rchigh")
    assert "parameters_fet_ff.spice" in h and "res_high__cap_high.spice" in h
    assert ".temp 70" in h
    h = spice.header("tt")
    assert "res_typical__cap_typical.spice" in h and "parameters_res_nom.spice" in h


@pytest.mark.parametrize("text", [
    LIMITS.replace('cap = "low"', 'cap = "high"'),     # res and cap apart
    LIMITS.replace('res = "low"\ncap = "low"', 'res = "slow"\ncap = "slow"'),  # unknown
    'kind = "models"\n',                                # no corner
    LIMITS.replace('[[corner]]\nname = "tt"', '[[corner]\nname = "tt"'),       # garbled
])
def test_bad_limits_fail(tmp_path, text):
    with pytest.raises(Exception):
        spice.read_corners(write(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_corners(tmp_path / "none.toml")


def test_crossings_need_the_three_corners(tmp_path):
    c = spice.read_corners(write(tmp_path, LIMITS))
    del c["ff_hot"]
    with pytest.raises(ValueError):
        spice.crossings(c)
