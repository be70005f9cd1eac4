# ----------------------------------------------------------------------------
# test_floorplan.py   Floorplan and the top level's wires between blocks
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uplink import floorplan

ROOT = Path(__file__).resolve().parent.parent
TOP = "* top\n* begin generated wires\nCold a vss 1f\n* end generated wires\n.ends top\n"


def test_wire_block_is_replaced_and_the_rest_kept():
    text = floorplan.fill(TOP, ["Cwire_a a vss 2.0f ; 25 um"])
    assert "Cold" not in text and "Cwire_a a vss 2.0f" in text
    assert text.startswith("* top\n") and text.endswith(".ends top\n")


def test_top_level_without_a_wire_block_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.fill("* top\n.ends top\n", ["Cwire_a a vss 2.0f"])


def test_port_of_a_flipped_block_is_mirrored():
    block = floorplan.Block("stage", ((0.0, 0.0), (10.0, 4.0)), {"in": (2.0, 1.0)}, True, flip=True)
    block.place(100.0, 50.0)
    assert block.port("in") == (108.0, 51.0)
    with pytest.raises(floorplan.FloorplanError):
        block.port("out")


def test_mirror_nets_carry_the_longer_length():
    blocks = {"a": floorplan.Block("a", ((0, 0), (10, 10)), {"p": (0, 0), "q": (10, 10)}, True),
              "b": floorplan.Block("b", ((0, 0), (10, 10)), {"p": (0, 0), "q": (0, 0)}, True)}
    saved = floorplan.NETS, floorplan.MIRRORS
    try:
        floorplan.NETS = {"x": (("a", "p"), ("b", "p")), "y": (("a", "q"), ("b", "q"))}
        floorplan.MIRRORS = (("x", "y"),)
        found = floorplan.lengths(blocks, {})
    finally:
        floorplan.NETS, floorplan.MIRRORS = saved
    assert found == {"x": 20.0, "y": 20.0}


def test_committed_wires_are_the_floorplans(monkeypatch):
    """The top level's wire estimates equal what the floorplan of the built layouts gives."""
    monkeypatch.chdir(ROOT)
    blocks, outline, edge = floorplan.floorplan()
    text = (ROOT / "circuits" / "upconverter.spice").read_text()
    assert floorplan.fill(text, floorplan.wire_lines(floorplan.lengths(blocks, edge))) == text
