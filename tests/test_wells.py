# ----------------------------------------------------------------------------
# test_wells.py   P-well junction estimates of an extraction
# ----------------------------------------------------------------------------
import pytest

from uplink import wells

NETLIST = """* block
.subckt block vdd vss tail out
X0 out g tail tail sky130_fd_pr__nfet_01v8 w=10 l=1
C0 tail vdd 100f
C1 vdd tail 0.05p
C2 tail out 30f
.ends block
"""


def test_junction_of_a_known_well():
    # 360 um2 and 84 um of edge at 1 V reverse: 98.5 fF of area and 23.4 fF of edge
    assert wells.junction_ff(360, 84) == pytest.approx(121.9, abs=0.2)
    assert wells.junction_ff(720, 168) == pytest.approx(2 * wells.junction_ff(360, 84))


def test_more_reverse_bias_gives_less_capacitance():
    assert wells.junction_ff(100, 40, 1.5) < wells.junction_ff(100, 40, 1.0) < wells.junction_ff(100, 40, 0.5)


def test_missing_part_is_added_once_against_the_supply():
    text, added = wells.add_wells(NETLIST, [("tail", 2206, 214)])
    assert wells.extracted_ff(NETLIST, "tail", "vdd") == pytest.approx(150)
    assert added == [f"Cwell_tail tail vdd {wells.junction_ff(2206, 214) - 150:.4g}f"]
    assert text.index("Cwell_tail") < text.index(".ends block")


def test_well_already_extracted_in_full_adds_nothing():
    assert wells.add_wells(NETLIST, [("tail", 10, 4)])[1] == []


def test_unknown_net_fails():
    with pytest.raises(wells.WellError):
        wells.add_wells(NETLIST, [("nowhere", 100, 40)])


@pytest.mark.parametrize("line", ["tail 100", "tail big 40", "tail 100 40 7", "tail nan 40"])
def test_garbled_well_file_fails(tmp_path, line):
    path = tmp_path / "wells.txt"
    path.write_text(line + "\n")
    with pytest.raises(wells.WellError):
        wells.read_wells(path)


def test_missing_well_file_fails(tmp_path):
    with pytest.raises(OSError):
        wells.read_wells(tmp_path / "none.txt")


def test_extraction_with_two_subcircuits_fails():
    with pytest.raises(wells.WellError):
        wells.add_wells(NETLIST + NETLIST, [("tail", 100, 40)])
