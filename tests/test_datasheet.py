# ----------------------------------------------------------------------------
# test_datasheet.py   Generated tables of the datasheet
# ----------------------------------------------------------------------------
import pytest

from uplink import datasheet

DOCUMENT = "Intro\n.. begin generated trim\nstale table\n.. end generated trim\nTail\n"


def test_block_is_replaced_and_the_rest_kept():
    text = datasheet.fill(DOCUMENT, {"trim": ("trim bench folders of a run", ["new table"])})
    assert text.startswith("Intro\n.. begin generated trim\n")
    assert "stale" not in text
    assert "new table" in text
    assert text.endswith(".. end generated trim\nTail\n")


def test_missing_block_fails():
    with pytest.raises(datasheet.DatasheetError, match="faults"):
        datasheet.fill(DOCUMENT, {"faults": ("a run", ["table"])})


def test_garbled_signoff_table_line_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 3 | 8.4 |\n| gain | 3 |\n")
    with pytest.raises(datasheet.DatasheetError, match=":4:"):
        datasheet.signoff_table(path)


def test_bench_log_with_an_unparsed_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("op1db_dbm = -7.85\ngain_error_db = 0.0x1\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.printed(path)


def test_source_offset_of_a_known_case():
    # -40 dBc trimmed and a 43.5 ohm termination: (0.0316 - 0.0100) x 41.6 mV / 2
    offset, pins = datasheet.largest_source_offset(-40.0, 43.5)
    assert pins == pytest.approx(41.6e-3, rel=2e-3)
    assert offset == pytest.approx(0.449e-3, rel=5e-3)


def test_worse_residual_leaves_less_offset_in_both_orders():
    better, _ = datasheet.largest_source_offset(-45.0, 50.0)
    worse, _ = datasheet.largest_source_offset(-35.0, 50.0)
    assert better > worse


def test_residual_at_the_limit_leaves_no_offset():
    with pytest.raises(datasheet.DatasheetError, match="no room"):
        datasheet.largest_source_offset(-29.5, 50.0)


def test_netlist_kind_names_every_block_drawn_or_not():
    drawn = "* merged\n* core, extracted by Magic\n.subckt core a b\n.ends\n* bias, extracted by the project\n.subckt bias a\n.ends\n"
    assert datasheet.netlist_kind(drawn) == "extracted"
    mixed = drawn.replace("* bias, extracted by the project\n", "")
    assert datasheet.netlist_kind(mixed) == "extracted core; schematic bias"
    assert datasheet.netlist_kind(".subckt core a b\n.ends\n") == "schematic"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.netlist_kind("* nothing here\n")
