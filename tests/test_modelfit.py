# ----------------------------------------------------------------------------
# test_modelfit.py   Model parameter extraction
# ----------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from uplink import modelbench, modelfit

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def soft_limiter(levels, gain_db, saturation_dbm):
    """Output power whose gain drop is 10 log(1 + P/Psat), 1 dB down at Psat - 5.868 dB."""
    return [level + gain_db - 10 * math.log10(1 + 10 ** ((level - saturation_dbm) / 10)) for level in levels]


def test_known_curve_gives_its_compression_point_and_gain():
    levels = list(np.arange(-50.0, 0.01, 0.25))
    input_p1db, output_p1db, gain = modelfit.compression_point(levels, soft_limiter(levels, 9.0, -10.0))
    assert input_p1db == pytest.approx(-10.0 - 5.868, abs=0.02)
    assert output_p1db == pytest.approx(input_p1db + 9.0 - 1.0, abs=0.02)
    assert gain == pytest.approx(9.0, abs=0.01)


def test_compression_point_in_both_orders():
    levels = list(np.arange(-40.0, 0.01, 1.0))
    outputs = soft_limiter(levels, 6.0, -15.0)
    forward = modelfit.compression_point(levels, outputs)
    backward = modelfit.compression_point(levels[::-1], outputs[::-1])
    assert forward == pytest.approx(backward)


def test_sweep_that_never_compresses_fails():
    levels = [-30.0, -20.0, -10.0]
    with pytest.raises(modelfit.FitError, match="never falls"):
        modelfit.compression_point(levels, [level + 5 for level in levels])


def test_sweep_with_a_repeated_level_fails():
    with pytest.raises(modelfit.FitError, match="share"):
        modelfit.compression_point([-30.0, -20.0, -20.0, -10.0], [-25.0, -15.0, -15.0, -8.0])


def test_sweep_with_a_missing_output_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.compression_point([-30.0, -20.0, -10.0], [-25.0, -15.0])


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_hard_switching_has_the_square_wave_fundamental():
    assert modelfit.switching_fundamental(1.0, 1e-4) == pytest.approx(4 / math.pi, rel=1e-3)


@pytest.mark.parametrize("voltage", [0.02, 0.08, 0.3])
def test_switching_voltage_recovers_a_known_gain_change(voltage):
    low, high = 0.14, 0.28
    gains = [modelfit.switching_fundamental(amplitude, voltage) for amplitude in (low, high)]
    assert modelfit.switching_voltage(low, gains[0], high, gains[1]) == pytest.approx(voltage, rel=1e-3)


def test_a_factor_of_two_in_switching_voltage_is_told_apart():
    low, high = 0.14, 0.28
    gains = [modelfit.switching_fundamental(amplitude, 0.1) for amplitude in (low, high)]
    found = modelfit.switching_voltage(low, gains[0], high, gains[1])
    assert abs(found / 0.1 - 1) < 0.01 and abs(found / 0.2 - 1) > 0.4


def test_flat_gain_reads_as_hard_switching():
    assert modelfit.switching_voltage(0.1, 1.0, 0.2, 0.99) == pytest.approx(1e-5)


def test_gain_rising_faster_than_the_lo_fails():
    with pytest.raises(modelfit.FitError, match="softer"):
        modelfit.switching_voltage(0.1, 1.0, 0.2, 2.1)


@pytest.mark.parametrize("levels", [(0.2, 1.0, 0.1, 1.1), (0.1, 0.0, 0.2, 1.0), (-0.1, 1.0, 0.2, 1.0)])
def test_levels_out_of_order_or_without_gain_fail(levels):
    with pytest.raises(modelfit.FitError):
        modelfit.switching_voltage(*levels)


def sine_levels(amplitudes, limit, smoothness, gain=3.0):
    """IF levels whose measured gain is that of a known limiter."""
    return [(amplitude, modelfit.sine(amplitude), 1,
             gain * modelfit.compression(modelfit.sine(amplitude), 1, limit, smoothness))
            for amplitude in amplitudes]


@pytest.mark.parametrize("smoothness", [1.0, 3.0])
def test_limiter_recovers_a_known_limit_and_smoothness(smoothness):
    fit = modelfit.fit_limiter(sine_levels([0.045, 0.09, 0.14, 0.2], 0.12, smoothness))
    assert fit.smoothness == smoothness
    assert fit.limit == pytest.approx(0.12, rel=1e-3)
    assert fit.error_db < 1e-3
    assert 3.0 * fit.reference_compression == pytest.approx(sine_levels([0.045], 0.12, smoothness)[0][3])


def double_sideband(count=2000, cycles=40):
    time = np.arange(count) / count
    return np.cos(2 * math.pi * cycles * time) + np.cos(2 * math.pi * (cycles - 2) * time), cycles


def stage_levels(limits_by_scale, smoothness=1.0):
    """Drive levels whose measured gain is that of a stage of the given limit at each scale."""
    drive, sideband_bin = double_sideband()
    levels = [(0.05, 0.05 * drive, sideband_bin, 2.0)]
    for scale, limit in limits_by_scale:
        reference = modelfit.compression(0.05 * drive, sideband_bin, limit, smoothness)
        gain = 2.0 * modelfit.compression(scale * drive, sideband_bin, limit, smoothness) / reference
        levels.append((scale, scale * drive, sideband_bin, gain))
    return levels


@pytest.mark.parametrize("order", [1, -1])
def test_limiter_picks_the_narrowest_in_both_orders(order):
    levels = stage_levels([(0.6, 0.7), (0.9, 0.4)])
    first = modelfit.fit_limiter(levels[::order])
    again = modelfit.fit_limiter(levels[::-order])
    assert first == again
    assert first.scale == 0.9


def test_uncompressed_block_gives_no_limiter():
    drive, sideband_bin = double_sideband()
    levels = [(scale, scale * drive, sideband_bin, 2.0) for scale in (0.1, 0.2, 0.3)]
    assert modelfit.fit_limiter(levels) is None


def test_limiter_with_one_level_fails():
    drive, sideband_bin = double_sideband()
    with pytest.raises(modelfit.FitError, match="two drive levels"):
        modelfit.fit_limiter([(1.0, drive, sideband_bin, 2.0)])


def test_limiter_with_a_repeated_scale_fails():
    drive, sideband_bin = double_sideband()
    with pytest.raises(modelfit.FitError, match="share"):
        modelfit.fit_limiter([(1.0, drive, sideband_bin, 2.0), (1.0, drive, sideband_bin, 1.8)])


# ----------------------------------------------------------------------------
# Leakage map
# ----------------------------------------------------------------------------

def test_leakage_map_of_known_phasors():
    axis = cmath.exp(1j * 0.7)
    step, inphase, quadrature = 2e-4, -1.5e-3, 0.4e-3

    def leakage(code):
        return ((inphase + code * step) + 1j * quadrature) * axis

    assert modelfit.leakage_map(-16, leakage(-16), 16, leakage(16)) == pytest.approx((step, inphase, quadrature))


def test_flat_leakage_map_fails():
    with pytest.raises(modelfit.FitError, match="no axis"):
        modelfit.leakage_map(-16, 1e-3 + 0j, 16, 1e-3 + 0j)


# ----------------------------------------------------------------------------
# Files and netlists
# ----------------------------------------------------------------------------

def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    modelfit.write_sweep(path, [(-20.0, -11.0), (-10.0, -3.5)])
    assert modelfit.read_sweep(path) == [(-20.0, -11.0), (-10.0, -3.5)]


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(modelfit.FitError, match="no such"):
        modelfit.read_sweep(tmp_path / "absent.csv")


def test_garbled_sweep_line_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("if_available_dbm,output_dbm\n-20.0,-11.0\n-10.0,nan?\n")
    with pytest.raises(modelfit.FitError, match=":3:"):
        modelfit.read_sweep(path)


def test_split_macro_cuts_both_stage_inputs():
    text = modelbench.split_macro((ROOT / "circuits/upconverter.spice").read_text())
    assert "stage_inp outp output_stage" in text
    assert "stage_inn outn output_stage" in text
    header = [line for line in text.splitlines() if line.startswith(".subckt upconverter_split ")]
    assert len(header) == 1 and header[0].endswith("core_outp core_outn stage_inp stage_inn")


def test_split_macro_without_output_stages_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.split_macro(".subckt upconverter vdd vss\n.ends upconverter\n")


def test_corner_without_vdd_fails():
    with pytest.raises(modelbench.BenchError, match="vdd"):
        modelbench.corner_vdd(".temp 27\n")


def test_model_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    parameters = {"core_conversion_gain": 4.7224, "stage_gain": 1.222, "offset_voltage": -6.45e-06}
    path.write_text(modelbench.model_card(parameters))
    assert modelbench.read_card(path) == pytest.approx(parameters)


def test_garbled_model_card_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(".model upconverter_model upconverter\n+ stage_gain = 1.2x\n")
    with pytest.raises(modelbench.BenchError, match=":2:"):
        modelbench.read_card(path)


def test_lo_source_amplitude_follows_its_available_power():
    from uplink import modelbench
    assert modelbench.lo_amplitude(-10.0) == pytest.approx(0.2)
    assert modelbench.lo_amplitude(-7.0) == pytest.approx(0.2 * 10 ** 0.15)
    assert modelbench.lo_amplitude(-13.0) == pytest.approx(0.2 / 10 ** 0.15)
