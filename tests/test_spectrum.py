# ----------------------------------------------------------------------------
# test_spectrum.py   Tone reader against waveforms of known answer
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from uplink import spectrum

F_LO = 826e6


def uneven_time(stop, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(3e-12, 15e-12, int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def write_wave(path, time, values):
    lines = ["time vout"] + [f"{t:.15e} {v:.15e}" for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_level_and_phase():
    time = uneven_time(80e-9)
    values = 0.3 * np.cos(2 * math.pi * F_LO * time + math.radians(40)) + 0.05 * np.cos(2 * math.pi * 2 * F_LO * time)
    phasor = spectrum.tone(time, values, F_LO, 50e-9, 50e-9 + 16 / F_LO)
    assert abs(phasor) == pytest.approx(0.3, rel=0.01)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40, abs=1)


def test_tone_tells_sign_of_phase():
    time = uneven_time(80e-9)
    plus = spectrum.tone(time, np.cos(2 * math.pi * F_LO * time + 1.0), F_LO, 50e-9, 50e-9 + 16 / F_LO)
    minus = spectrum.tone(time, np.cos(2 * math.pi * F_LO * time - 1.0), F_LO, 50e-9, 50e-9 + 16 / F_LO)
    assert cmath.phase(plus) == pytest.approx(1.0, abs=0.02)
    assert cmath.phase(minus) == pytest.approx(-1.0, abs=0.02)


def test_small_tone_beside_large_one():
    time = uneven_time(700e-9)
    values = np.cos(2 * math.pi * 836e6 * time) + 0.01 * np.cos(2 * math.pi * F_LO * time)
    sideband = spectrum.tone(time, values, 836e6, 200e-9, 700e-9)
    leak = spectrum.tone(time, values, F_LO, 200e-9, 700e-9)
    assert spectrum.db20(abs(leak) / abs(sideband)) == pytest.approx(-40, abs=0.1)


def test_half_cycle_window_is_refused():
    time = uneven_time(80e-9)
    values = np.cos(2 * math.pi * F_LO * time)
    with pytest.raises(spectrum.WaveformError):
        spectrum.tone(time, values, F_LO, 50e-9, 50e-9 + 16.5 / F_LO)


def test_window_outside_waveform_is_refused():
    time = uneven_time(40e-9)
    with pytest.raises(spectrum.WaveformError):
        spectrum.tone(time, np.zeros_like(time), F_LO, 30e-9, 30e-9 + 16 / F_LO)


def test_file_round_trip(tmp_path):
    time = uneven_time(80e-9)
    path = tmp_path / "wave.txt"
    write_wave(path, time, 0.02 * np.sin(2 * math.pi * F_LO * time))
    columns = spectrum.read_waveform(path)
    phasor = spectrum.tone(columns["time"], columns["vout"], F_LO, 50e-9, 50e-9 + 16 / F_LO)
    assert abs(phasor) == pytest.approx(0.02, rel=0.01)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(-90, abs=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.WaveformError, match="no such"):
        spectrum.read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time vout\n0 0\n1e-12 0.1\n2e-12 zz\n",
    "time vout\n0 0\n1e-12\n2e-12 0.2\n",
    "0 0\n1e-12 0.1\n2e-12 0.2\n",
    "time vout\n0 0\n2e-12 0.1\n1e-12 0.2\n",
    "time vout\n0 0\n1e-12 nan\n2e-12 0.2\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(spectrum.WaveformError):
        spectrum.read_waveform(path)


def test_conversion_gain_of_matched_unity_path():
    available = math.sqrt(8 * 100 * 1e-5) / 2
    assert spectrum.conversion_gain_db(available, -20.0) == pytest.approx(0.0, abs=1e-6)
    assert spectrum.conversion_gain_db(2 * available, -20.0) == pytest.approx(6.02, abs=0.01)


def test_rms_of_sine():
    time = uneven_time(100e-9)
    values = 0.5 * np.sin(2 * math.pi * 100e6 * time)
    assert spectrum.rms(time, values, 0, 100e-9) == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("offset, sign", [(0.03, 1), (-0.03, -1)])
def test_duty_error_of_an_offset_sine(offset, sign):
    time = uneven_time(80e-9)
    values = 0.3 * np.sin(2 * math.pi * F_LO * time) + offset
    expected = 100 * math.asin(abs(offset) / 0.3) / math.pi
    error = spectrum.duty_error_pct(time, values, 50e-9, 50e-9 + 16 / F_LO)
    assert error == pytest.approx(sign * expected, abs=0.05)


def test_duty_error_of_a_balanced_sine_is_zero():
    time = uneven_time(80e-9)
    values = 0.3 * np.sin(2 * math.pi * F_LO * time)
    assert spectrum.duty_error_pct(time, values, 50e-9, 50e-9 + 16 / F_LO) == pytest.approx(0, abs=0.05)


def test_duty_error_of_a_waveform_that_never_crosses_fails():
    time = uneven_time(80e-9)
    with pytest.raises(spectrum.WaveformError):
        spectrum.duty_error_pct(time, 0.3 * np.sin(2 * math.pi * F_LO * time) + 0.5, 50e-9, 60e-9)
    with pytest.raises(spectrum.WaveformError):
        spectrum.duty_error_pct(time, np.sin(2 * math.pi * F_LO * time), 50e-9, 90e-9)
