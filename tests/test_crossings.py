# ----------------------------------------------------------------------------
# test_crossings.py   Crossing table from synthetic run logs
# ----------------------------------------------------------------------------
import pytest

from uplink import crossings

GAIN = """gain ss_1v70_70C f_rf=836000000.0: idd_ma=14.8, conversion_gain_db=8.209, if_pair_vds_min_v=0.3123, lo_swing_v=0.5697
gain ss_1v70_70C f_rf=836000000.0 temp=70 vdd=1.7: idd_ma=99, conversion_gain_db=99, if_pair_vds_min_v=99, lo_swing_v=99
row conversion_gain, met on the schematic: 8.209 dB
"""
BLOCKS = """match ss_1v70_70C: s22_p_db=-20.4, s22_n_db=-20.4
startup ss_1v70_70C ramp_s=1e-06: iref_ua={first}
startup ss_1v70_70C ramp_s=0.0001: iref_ua={second}
loop ss_1v70_70C: peak_gain_db=-8.2
cmloop ss_1v70_70C: phase_margin_deg=52.1
offset ss_1v70_70C: vos_mv=0.1, dac_span_mv=18.8
"""


@pytest.mark.parametrize("first, second", [(19.2, 12.5), (12.5, 19.2)])
def test_figures_take_the_crossing_and_the_worse_ramp(tmp_path, first, second):
    gain = tmp_path / "gain.log"
    gain.write_text(GAIN)
    blocks = tmp_path / "blocks.log"
    blocks.write_text(BLOCKS.format(first=first, second=second))
    found = crossings.figures(gain, "ss_1v70_70C")
    found.update(crossings.figures(blocks, "ss_1v70_70C"))
    assert found[("gain", "conversion_gain_db")] == 8.209
    assert found[("startup", "iref_ua")] == 12.5
    assert found[("cmloop", "phase_margin_deg")] == 52.1


def test_failed_run_is_marked(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("startup ss_1v70_70C ramp_s=1e-06: ngspice: Timestep too small; time = 3.7e-08\n")
    assert crossings.figures(log, "ss_1v70_70C")[("startup", crossings.FAILED)]


def test_other_corner_is_ignored(tmp_path):
    log = tmp_path / "gain.log"
    log.write_text(GAIN.replace("ss_1v70_70C", "ff_1v70_70C"))
    assert crossings.figures(log, "ss_1v70_70C") == {}


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["crossings", str(tmp_path)])
    assert crossings.main() == 1
    assert "missing" in capsys.readouterr().err
