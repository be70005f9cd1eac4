# ----------------------------------------------------------------------------
# test_merge_fingers.py   Finger merge of an extracted netlist
# ----------------------------------------------------------------------------
import pytest

from uplink import merge_fingers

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
    assert float(values["ps"]) == pytest.approx(10.29 + 2100)
    assert float(values["ad"]) == pytest.approx(2.95)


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
