# ----------------------------------------------------------------------------------------------
# test_states.py: node finding and state files of tupwell.states
# ----------------------------------------------------------------------------------------------
import pytest

from tupwell import states

PARENT = """* parent
.subckt tupwell RFP RFN VRECT VOUT PG EN VSS
Xrect RFP RFN VS1 VS2 VRECT VSS rectifier
Xlim  VRECT VREF VBN BV VSS limiter
XCR VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=74 l=74 m=8
.ends tupwell
"""

RECTIFIER = """.subckt rectifier RFP RFN VS1 VS2 VRECT VSS
Xs1 RFP RFN VSS VS1 VRECT rect_stage
XCc2p X2 RFP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
Xs2 X2 Y2 VS1 VS2 VRECT rect_stage
.ends rectifier
"""

LIMITER = """.subckt limiter VRECT VREF VBN BV VSS
* shunt
XSH VRECT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1
+ ad=20 as=20
XI2 NG VREF nt
+ nt sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
CWng NG 0 5f
.ends limiter
"""


def cells(tmp_path):
    (tmp_path / "tupwell.spice").write_text(PARENT)
    (tmp_path / "rectifier.spice").write_text(RECTIFIER)
    (tmp_path / "limiter.spice").write_text(LIMITER)
    return tmp_path


def test_card_nets():
    assert states.card_nets("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1") == ["d", "g", "s", "b"]
    assert states.card_nets("c1 a b 5f") == ["a", "b"]
    assert states.card_nets("m1 d g s b nmos") == ["d", "g", "s", "b"]
    with pytest.raises(states.StateError):
        states.card_nets("k1 l1 l2 0.9")


def test_continuation_joins_a_card():
    ports, body = states.subckt(LIMITER, "limiter")
    assert ports == ["vrect", "vref", "vbn", "bv", "vss"]
    assert body[1] == "xi2 ng vref nt nt sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2"


def test_nodes_from_cells(tmp_path):
    found = states.nodes(cells(tmp_path))
    assert found == ["vrect", "vout", "pg", "xdut.vs1", "xdut.vs2", "xdut.vref", "xdut.vbn",
                     "xdut.bv", "xdut.xrect.x2", "xdut.xrect.y2", "xdut.xlim.ng",
                     "xdut.xlim.nt"]


def test_missing_subcircuit_is_an_error(tmp_path):
    (tmp_path / "tupwell.spice").write_text(PARENT.replace(".ends tupwell\n", ""))
    with pytest.raises(states.StateError):
        states.nodes(tmp_path)


def test_port_count_must_match(tmp_path):
    cells(tmp_path)
    (tmp_path / "limiter.spice").write_text(LIMITER.replace(" BV VSS", " VSS"))
    with pytest.raises(states.StateError):
        states.nodes(tmp_path)


def test_state_file_round_trip():
    values = {"vrect": 1.8151234, "xdut.xlim.ng": 1.1049}
    block = states.corner_block("ss_cold", 0.0, values, ["a fact"])
    text = states.state_file("heavy_en_high", {"ss_cold": block})
    assert "do not edit" in text.splitlines()[3]
    assert "if $temp = 0\n" in text
    assert states.read_ctl(text) == {0.0: {"st_vrect": 1.81512, "st_xdut_xlim_ng": 1.1049}}


def test_a_corner_block_replaces_only_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(states, "STATES_DIR", tmp_path)
    order = ["tt", "ss_cold", "ff_hot"]
    for corner, temp, v in (("ff_hot", 70, 1.7), ("tt", 27, 1.8), ("tt", 27, 1.9)):
        block = states.corner_block(corner, temp, {"vrect": v}, [])
        target = states.commit_state("delivering", corner, block, order)
    text = target.read_text()
    assert list(states.blocks(text)) == ["tt", "ff_hot"]
    assert states.read_ctl(text) == {27.0: {"st_vrect": 1.9}, 70.0: {"st_vrect": 1.7}}


def test_two_blocks_of_one_temperature_are_refused():
    block = states.corner_block("tt", 27, {"vrect": 1.8}, [])
    with pytest.raises(states.StateError):
        states.read_ctl(block + block.replace("corner tt", "corner other"))


def test_nodes_inc_sets_every_node():
    text = states.nodes_inc(["vrect", "xdut.xlim.ng"])
    assert ".ic v(xdut.xlim.ng)={st_xdut_xlim_ng}" in text
    assert ".param st_vrect=0" in text


def test_stop_time_is_whole_periods():
    n = states.whole_periods(30.0) * states.F_RF
    assert abs(n - round(n)) < 1e-6


def test_committed_states_follow_the_cells():
    """The committed .ic list names exactly the nets of today's cells, and every committed
    state file sets each of them: a redesigned block needs `make states` before its benches."""
    params = {states.param(n) for n in states.nodes()}
    inc = (states.STATES_DIR / "nodes.inc").read_text()
    assert {l.split()[1].split("=")[0] for l in inc.splitlines() if l.startswith(".param")} == params
    files = [states.STATES_DIR / f"{name}.ctl" for name in states.STATES]
    for f in files:
        assert f.exists(), f
        for temp, values in states.read_ctl(f.read_text()).items():
            assert set(values) == params, (f, temp)
