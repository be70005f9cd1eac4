# ----------------------------------------------------------------------------
# test_core_caps.py   Matched-pair capacitance record on small netlists
# ----------------------------------------------------------------------------
import pytest

from uplink import core_caps

# net, net, fF
BALANCED = [
    ("dacp", "vss",   13.0),
    ("dacn", "vss",   13.2),
    ("dacp", "dacn",   1.5),
    ("dacp", "ifp",   37.0),
    ("dacn", "ifn",   37.0),
    ("dacp", "ifn",    6.0),
    ("dacn", "ifp",    6.0),
    ("dacp", "outp",  10.0),
    ("dacn", "outn",  10.1),
    ("dacp", "lop",    4.7),
    ("dacn", "lon",    4.7),
    ("dacp", "tail",  69.0),
    ("dacn", "tail",  69.0),
    ("lop",  "vss",    9.9),
    ("lon",  "vss",    9.9),
    ("lop",  "lon",    0.1),
]


def write(path, capacitors, extra=()):
    lines = ["* gilbert_core, extracted", ".subckt gilbert_core dacp dacn lop lon vss"]
    lines += ["X0 outp lop dacp vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.3"]
    lines += [f"Cw{index} {first} {second} {value * 1e-15:g}"
              for index, (first, second, value) in enumerate(capacitors)]
    lines += list(extra) + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def rows(path):
    table = core_caps.capacitors(path)
    return {pair: {net: (one, other) for net, one, other in core_caps.compare(table, *pair)}
            for pair in core_caps.PAIRS}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_balanced_netlist_passes(tmp_path, capsys):
    path = write(tmp_path / "core.spice", BALANCED)
    assert core_caps.main([path]) == 0
    assert capsys.readouterr().err == ""


def test_couplings_are_set_against_their_mirrors(tmp_path):
    found = rows(write(tmp_path / "core.spice", BALANCED))
    dac = found[("dacp", "dacn")]
    assert dac["vss"] == pytest.approx((13.0, 13.2))
    assert dac["ifp"] == pytest.approx((37.0, 37.0))
    assert dac["outp"] == pytest.approx((10.0, 10.1))
    assert dac["total"] == pytest.approx((141.2, 141.5))
    lo = found[("lop", "lon")]
    assert lo["dacp"] == pytest.approx((4.7, 4.7))
    assert lo["total"] == pytest.approx((14.7, 14.7))


def test_repeated_capacitors_add_and_units_are_read(tmp_path):
    extra = ["Cw90 dacp vss 0.2f", "c91 vss dacn 200a"]
    found = rows(write(tmp_path / "core.spice", BALANCED, extra))
    assert found[("dacp", "dacn")]["vss"] == pytest.approx((13.2, 13.4))


# ----------------------------------------------------------------------------
# Unmatched pairs, either side larger
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("net, difference", [("dacp", "0.60"), ("dacn", "1.00")])
def test_ground_difference_fails_in_both_orders(tmp_path, capsys, net, difference):
    path = write(tmp_path / "core.spice", BALANCED, [f"Cw90 {net} vss 0.8f"])
    assert core_caps.main([path]) == 1
    assert f"dacp to vss and dacn to vss differ by {difference} fF" in capsys.readouterr().err


@pytest.mark.parametrize("first", ["lop", "lon"])
def test_lo_difference_fails_in_both_orders(tmp_path, capsys, first):
    path = write(tmp_path / "core.spice", BALANCED, [f"Cw90 {first} outp 0.7f"])
    assert core_caps.main([path]) == 1
    assert "more than 0.5 fF" in capsys.readouterr().err


@pytest.mark.parametrize("gate", ["ifp", "ifn"])
def test_crossed_couplings_fail_with_equal_totals(tmp_path, capsys, gate):
    # Both drains gain the same on one gate line, so the totals and the ground
    # figures stay as they were, and only the mirrored coupling can show it.
    extra = [f"Cw90 dacp {gate} 0.8f", f"Cw91 dacn {gate} 0.8f"]
    path = write(tmp_path / "core.spice", BALANCED, extra)
    found = rows(path)[("dacp", "dacn")]
    assert found["total"][0] - found["total"][1] == pytest.approx(-0.3)
    assert found["vss"] == pytest.approx((13.0, 13.2))
    assert core_caps.main([path]) == 1
    assert "dacp to ifp and dacn to ifn differ by 0.80" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Input that must not be read
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", ["Cw90 dacp vss", "Cw90 dacp vss 1.2xF", "Cw90 dacp vss abc",
                                  "Cw90 dacp dacp 1f"])
def test_garbled_capacitor_fails(tmp_path, capsys, line):
    path = write(tmp_path / "core.spice", BALANCED, [line])
    assert core_caps.main([path]) == 2
    assert "cannot read capacitor" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert core_caps.main([str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_absent_net_fails(tmp_path, capsys):
    path = write(tmp_path / "core.spice", [entry for entry in BALANCED if "lon" not in entry[:2]])
    assert core_caps.main([path]) == 2
    assert "net lon is not in the netlist" in capsys.readouterr().err
