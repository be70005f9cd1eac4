# ----------------------------------------------------------------------------
# test_modelrecords.py   Inputs of the model records
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from uplink import modelbench, modelrecords

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"
GAIN_ROW = "conversion_gain,tt_1v80_27C f_rf=836000000.0,8.993,dB,schematic\n"
SIGMA_ROW = 'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",0.26645341767272135,mV,schematic\n'
CARD = {"lo_frequency": 826e6, "offset_voltage": -6.45e-6, "dac_step_voltage": 2.7e-4, "leakage_quadrature": -4.3e-4}


def spec_folder(tmp_path, corners=tuple(modelrecords.CORNERS), values=HEADER + GAIN_ROW + SIGMA_ROW):
    for corner in corners:
        path = modelrecords.card_path(tmp_path, corner)
        path.parent.mkdir(parents=True)
        path.write_text("* card\n" + modelbench.model_card(CARD))
    if values is not None:
        (tmp_path / "values.csv").write_text(values)
    return tmp_path


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

def test_every_card_is_read(tmp_path):
    cards = modelrecords.read_cards(spec_folder(tmp_path))
    assert list(cards) == list(modelrecords.CORNERS)
    assert cards["ss_1v70_0C"][1]["dac_step_voltage"] == pytest.approx(2.7e-4)


def test_missing_card_fails(tmp_path):
    spec = spec_folder(tmp_path, corners=("tt_1v80_27C", "ff_1v90_70C"))
    with pytest.raises(modelrecords.RecordError, match="ss_1v70_0C"):
        modelrecords.read_cards(spec)


def test_card_without_the_leakage_map_fails(tmp_path):
    spec = spec_folder(tmp_path)
    path = modelrecords.card_path(spec, "ff_1v90_70C")
    path.write_text("* card\n" + modelbench.model_card({"lo_frequency": 826e6, "offset_voltage": 0.0}))
    with pytest.raises(modelrecords.RecordError, match="dac_step_voltage"):
        modelrecords.read_cards(spec)


# ----------------------------------------------------------------------------
# Offset sigma
# ----------------------------------------------------------------------------

def test_sigma_is_read_in_volts(tmp_path):
    spec = spec_folder(tmp_path)
    assert modelrecords.read_sigma(spec / "values.csv") == pytest.approx(0.26645341767272135e-3)


def test_missing_values_file_fails(tmp_path):
    spec = spec_folder(tmp_path, values=None)
    with pytest.raises(modelrecords.RecordError, match="no such values file"):
        modelrecords.read_sigma(spec / "values.csv")


def test_missing_sigma_row_fails(tmp_path):
    spec = spec_folder(tmp_path, values=HEADER + GAIN_ROW)
    with pytest.raises(modelrecords.RecordError, match="no if_offset_sigma row"):
        modelrecords.read_sigma(spec / "values.csv")


@pytest.mark.parametrize("row", [
    'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",0.2664x,mV,schematic\n',
    'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",0.26645,mV\n',
    'if_offset_sigma,tt_1v80_27C, sigma of 20 samples,0.26645,mV,schematic\n',
    'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",0.26645,V,schematic\n',
    'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",nan,mV,schematic\n',
    'if_offset_sigma,"tt_1v80_27C, sigma of 20 samples",-0.26645,mV,schematic\n',
])
def test_garbled_sigma_row_fails(tmp_path, row):
    spec = spec_folder(tmp_path, values=HEADER + GAIN_ROW + row)
    with pytest.raises(modelrecords.RecordError):
        modelrecords.read_sigma(spec / "values.csv")


def test_sigma_on_two_rows_fails(tmp_path):
    spec = spec_folder(tmp_path, values=HEADER + SIGMA_ROW + SIGMA_ROW)
    with pytest.raises(modelrecords.RecordError, match="2 rows"):
        modelrecords.read_sigma(spec / "values.csv")


def test_values_file_without_its_header_fails(tmp_path):
    spec = spec_folder(tmp_path, values=GAIN_ROW + SIGMA_ROW)
    with pytest.raises(modelrecords.RecordError, match="first line"):
        modelrecords.read_sigma(spec / "values.csv")


# ----------------------------------------------------------------------------
# Dies and limits
# ----------------------------------------------------------------------------

def test_die_draw_repeats_for_one_seed():
    first = modelrecords.die_offsets(-6e-6, 2.7e-4, 200, 1)
    second = modelrecords.die_offsets(-6e-6, 2.7e-4, 200, 1)
    other = modelrecords.die_offsets(-6e-6, 2.7e-4, 200, 2)
    assert len(first) == 200
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)
    assert np.mean(first) == pytest.approx(-6e-6, abs=3 * 2.7e-4 / np.sqrt(200))


def test_op1db_limit_comes_from_the_specification():
    assert modelrecords.op1db_limit(ROOT / modelrecords.LIMITS) == -12.0


def test_limits_file_without_the_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "conversion_gain"\nmin = 3.0\n')
    with pytest.raises(modelrecords.RecordError, match="output_p1db"):
        modelrecords.op1db_limit(path)
