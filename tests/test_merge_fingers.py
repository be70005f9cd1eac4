# ----------------------------------------------------------------------------
# test_merge_fingers.py   Finger merge of an extracted netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from uplink import merge_fingers

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* core
.subckt core d g s b x
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 s g d b sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.5 as=1.4 ps=2.1k w=10 l=1
X2 d x s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=1
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.5
X4 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X5 d g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1 nf=2
X6 d s b sky130_fd_pr__res_high_po_5p73 l=2.24
Cw0 d s 1.2e-15
.ends core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_with_drain_and_source_swapped_merge():
    merged, count = merge_fingers.merge(NETLIST)
    found = devices(merged)
    assert count == 4
    nets, values = found["X0"]
    assert nets == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == pytest.approx(20)
    assert float(values["nf"]) == 2
    # X1 lies source first, so its as and ps belong to net d and its ad and pd to net s
    assert float(values["ad"]) == pytest.approx(1.45 + 1.4)
    assert float(values["as"]) == pytest.approx(1.45 + 1.5)
    assert float(values["pd"]) == pytest.approx(10.29 + 2100)
    assert float(values["ps"]) == pytest.approx(10.29 + 10.5)


def test_other_gate_or_length_stays_apart():
    found = devices(merge_fingers.merge(NETLIST)[0])
    assert float(found["X2"][1]["w"]) == 5 and float(found["X3"][1]["l"]) == 0.5
    assert "X1" not in found


def test_finger_counts_add_up():
    found = devices(merge_fingers.merge(NETLIST)[0])
    assert float(found["X4"][1]["w"]) == pytest.approx(8)
    assert float(found["X4"][1]["nf"]) == 3


def test_capacitors_and_resistors_pass_unchanged():
    merged = merge_fingers.merge(NETLIST)[0]
    assert "Cw0 d s 1.2e-15" in merged
    assert "X6 d s b sky130_fd_pr__res_high_po_5p73 l=2.24" in merged


def test_spice_suffixes():
    assert merge_fingers.number("2.6928k", 1) == pytest.approx(2692.8)
    assert merge_fingers.number("3meg", 1) == pytest.approx(3e6)
    assert merge_fingers.number("40m", 1) == pytest.approx(0.04)


@pytest.mark.parametrize("line", [
    "X9 d g s b sky130_fd_pr__nfet_01v8 w=ten l=1",
    "X9 d g s b sky130_fd_pr__nfet_01v8 w=10",
    "X9 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 garbage",
    "X9 d g s b sky130_fd_pr__nfet_01v8 w=10 l=1 m=4",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace(".ends core", line + "\n.ends core"))


def test_missing_file_and_empty_netlist_fail(tmp_path, monkeypatch):
    output = tmp_path / "out.spice"
    monkeypatch.setattr("sys.argv", ["merge_fingers", str(tmp_path / "none.spice"), str(output)])
    assert merge_fingers.main() == 2
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt core a\n.ends core\n")
    monkeypatch.setattr("sys.argv", ["merge_fingers", str(empty), str(output)])
    assert merge_fingers.main() == 2
    assert not output.exists()


def junctions_by_net(text):
    """Drain and source junction area and perimeter summed on each net."""
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X") or not words[5].startswith(merge_fingers.MOSFET_PREFIX):
            continue
        values = dict(word.split("=") for word in words[6:])
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            entry = totals.setdefault(net, [0.0, 0.0])
            entry[0] += merge_fingers.number(values.get(area, "0"), 0)
            entry[1] += merge_fingers.number(values.get(perimeter, "0"), 0)
    return totals


def assert_conserved(before, after):
    assert set(before) == set(after)
    for net in before:
        assert after[net][0] == pytest.approx(before[net][0], rel=1e-5, abs=1e-9), net
        assert after[net][1] == pytest.approx(before[net][1], rel=1e-5, abs=1e-9), net


def test_junctions_stay_on_their_nets_for_swapped_fingers():
    assert_conserved(junctions_by_net(NETLIST), junctions_by_net(merge_fingers.merge(NETLIST)[0]))


def test_junctions_stay_on_their_nets_in_the_drawn_blocks():
    """Every extraction that make has built, merged again here, keeps each net's junctions."""
    extracted = sorted(path for path in (ROOT / "build" / "extracted").glob("*.spice")
                       if not path.name.endswith("_merged.spice"))
    assert extracted, "no extraction in build/extracted: run make extract first"
    for path in extracted:
        text = path.read_text()
        merged, count = merge_fingers.merge(text)
        assert count > 0, path
        assert_conserved(junctions_by_net(text), junctions_by_net(merged))
