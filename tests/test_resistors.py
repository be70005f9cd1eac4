# ----------------------------------------------------------------------------
# test_resistors.py   Drawn resistors against their schematic devices
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uplink import resistors
from uplink.merge_fingers import NetlistError

ROOT = Path(__file__).resolve().parent.parent
DRAWN = sorted(path.stem for path in (ROOT / "layout").glob("*.py") if path.stem != "drawing")

SCHEMATIC = """.subckt block a b c vss
Xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=4.44 ; 649 ohm
Xr2 b c vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
.ends block
"""


def test_series_and_parallel_networks():
    network = [("r1", "a", "m", 100.0), ("r2", "m", "b", 300.0), ("r3", "a", "b", 400.0), ("r4", "b", "x", 5.0)]
    assert resistors.equivalent(network, "a", "b") == pytest.approx(200.0)
    assert resistors.equivalent(network, "b", "a") == pytest.approx(200.0)
    assert resistors.equivalent(network, "a", "x") == pytest.approx(205.0)


def test_nets_without_a_path_fail():
    with pytest.raises(NetlistError):
        resistors.equivalent([("r1", "a", "b", 10.0), ("r2", "c", "d", 10.0)], "a", "c")


def test_split_strips_read_high_against_one_strip(tmp_path):
    """Two half-length strips in series carry two more end contacts than one strip."""
    drawn = SCHEMATIC.replace("Xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=4.44",
                              "X1 a mid vss sky130_fd_pr__res_high_po_2p85 l=2.22\n"
                              "X2 mid b vss sky130_fd_pr__res_high_po_2p85 l=2.22")
    drawn = drawn.replace("Xr2 b c vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4",
                          "\n".join(f"X{3 + k} b c vss sky130_fd_pr__res_high_po_5p73 l=2.24" for k in range(4)))
    rows = {pair: (target, error) for pair, target, _, error in resistors.compare(SCHEMATIC, drawn, "block", tmp_path)}
    assert rows[("a", "b")][0] == pytest.approx(649, rel=0.01)
    assert rows[("a", "b")][1] == pytest.approx(0.22, abs=0.01)
    assert abs(rows[("b", "c")][1]) < 1e-6


def test_drawn_strip_of_half_the_resistance_is_caught(tmp_path):
    drawn = SCHEMATIC.replace("mult=4 m=4", "mult=2 m=2").replace("w=2.85 l=4.44", "w=2.85 l=4.44")
    rows = {pair: error for pair, _, _, error in resistors.compare(SCHEMATIC, drawn, "block", tmp_path)}
    assert rows[("b", "c")] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("line", ["Xr9 a b vss sky130_fd_pr__res_high_po w=1",
                                  "Xr9 a b sky130_fd_pr__res_high_po w=1 l=2",
                                  "Xr9 a b vss sky130_fd_pr__res_high_po w=1 l=two"])
def test_garbled_resistor_fails(line):
    with pytest.raises(NetlistError):
        resistors.resistors(SCHEMATIC.replace(".ends block", line + "\n.ends block"), "block")


def test_cell_without_resistors_fails():
    with pytest.raises(NetlistError):
        resistors.resistors(SCHEMATIC, "other")


@pytest.mark.parametrize("block", DRAWN)
def test_drawn_resistors_equal_their_schematic_devices(block, tmp_path):
    extracted = ROOT / "build" / "extracted" / f"{block}.spice"
    assert extracted.is_file(), f"{extracted} is missing: run make extract first"
    schematic = (ROOT / "circuits" / f"{block}.spice").read_text()
    for pair, target, actual, error in resistors.compare(schematic, extracted.read_text(), block, tmp_path):
        assert abs(error) <= resistors.TOLERANCE, f"{block} {pair}: drawn {actual:.1f} ohm against {target:.1f} ohm"
