# ----------------------------------------------------------------------------
# test_post.py   Gain and wake figures from synthetic waveforms
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from uplink import post, spectrum

AVAILABLE = math.sqrt(8 * 100 * 1e-5) / 2


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def wake_wave(path, on_time, gain_db=6.0):
    time = np.arange(0, 3.1e-6 + 1e-12, 10e-12)
    amplitude = AVAILABLE * 10 ** (gain_db / 20)
    envelope = np.clip((time - on_time) / 50e-9, 0, 1)
    sidebands = np.cos(2 * math.pi * 836e6 * time) + np.cos(2 * math.pi * 816e6 * time)
    write(path, {"time": time, "vout": amplitude * envelope * sidebands})


def test_wake_time_and_settled_gain(tmp_path, monkeypatch, capsys):
    wake_wave(tmp_path / "wake.txt", on_time=0.75e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_RF", "836e6")
    post.wake()
    result = figures(capsys)
    # the output is full from 0.8 us, so the first good slot ends 0.8 us after the edge
    assert result["wake_us"] == pytest.approx(0.8, abs=1e-6)
    assert result["settled_gain_db"] == pytest.approx(6.0, abs=0.05)


def test_wake_that_never_settles_reads_past_the_limit(tmp_path, monkeypatch, capsys):
    wake_wave(tmp_path / "wake.txt", on_time=2.55e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.wake()
    assert figures(capsys)["wake_us"] > 2.0


def test_gain_of_a_known_sideband(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 700e-9 + 1e-12, 10e-12)
    amplitude = AVAILABLE * 10 ** (4.0 / 20)
    vout = amplitude * np.cos(2 * math.pi * 836e6 * time) + 0.01 * amplitude * np.cos(2 * math.pi * 826e6 * time)
    core = 1.5 + 0.1 * np.cos(2 * math.pi * 1652e6 * time)
    quad = 0.45 + 0.05 * np.cos(2 * math.pi * 1652e6 * time)
    tail = 0.2 + 0.0 * time
    # lop 1 dB above lon, 2 degrees off antiphase, 10 mV of LO common mode besides
    lo_p = 1.2 + 0.25 * 10 ** (0.5 / 20) * np.cos(2 * math.pi * 826e6 * time + math.radians(1))
    lo_n = 1.2 - 0.25 * 10 ** (-0.5 / 20) * np.cos(2 * math.pi * 826e6 * time - math.radians(1))
    lo_p += 0.01 * np.cos(2 * math.pi * 826e6 * time + 0.3)
    lo_n += 0.01 * np.cos(2 * math.pi * 826e6 * time + 0.3)
    core_diff = 0.2 * np.cos(2 * math.pi * 836e6 * time) + 0.02 * np.cos(2 * math.pi * 10e6 * time)
    write(tmp_path / "gain.txt", {"time": time, "vout": vout, "core_cm": core, "quad_p": quad, "quad_n": quad,
                                  "core_diff": core_diff, "lo_p": lo_p, "lo_n": lo_n, "if_tail": tail})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_RF", "836e6")
    post.gain()
    result = figures(capsys)
    assert result["conversion_gain_db"] == pytest.approx(4.0, abs=0.05)
    assert result["lo_tone_with_if_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["ripple_2lo_mv"] == pytest.approx(100.0, rel=0.01)
    assert result["quad_source_min_v"] == pytest.approx(0.40, abs=1e-3)
    assert result["if_pair_vds_min_v"] == pytest.approx(0.20, abs=1e-3)
    # the common mode adds to both lines, so the expected balance is worked out on phasors
    common = 0.01 * np.exp(0.3j)
    line_p = 0.25 * 10 ** (0.5 / 20) * np.exp(1j * math.radians(1)) + common
    line_n = -0.25 * 10 ** (-0.5 / 20) * np.exp(-1j * math.radians(1)) + common
    assert result["lo_imbalance_db"] == pytest.approx(20 * math.log10(abs(line_p) / abs(line_n)), abs=0.02)
    assert result["lo_phase_error_deg"] == pytest.approx(math.degrees(np.angle(line_p / -line_n)), abs=0.05)
    assert result["lo_common_mode_mv"] == pytest.approx(abs(line_p + line_n) / 2 * 1e3, abs=0.1)
    assert result["core_if_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert result["lo_swing_v"] == pytest.approx(0.25 * (10 ** (0.025) + 10 ** (-0.025)), rel=0.01)


def test_lo_imbalance_sign_follows_the_larger_line(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 700e-9 + 1e-12, 10e-12)
    columns = {"time": time, "vout": 0.1 * np.cos(2 * math.pi * 836e6 * time), "core_cm": 1.5 + 0 * time,
               "quad_p": 0.5 + 0 * time, "quad_n": 0.5 + 0 * time, "if_tail": 0.2 + 0 * time,
               "core_diff": 0.1 * np.cos(2 * math.pi * 836e6 * time) + 1e-3 * np.cos(2 * math.pi * 10e6 * time),
               "lo_p": 1.2 + 0.2 * np.cos(2 * math.pi * 826e6 * time),
               "lo_n": 1.2 - 0.3 * np.cos(2 * math.pi * 826e6 * time + math.radians(3))}
    write(tmp_path / "gain.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_F_RF", "836e6")
    post.gain()
    result = figures(capsys)
    assert result["lo_imbalance_db"] == pytest.approx(20 * math.log10(0.2 / 0.3), abs=0.05)
    assert result["lo_phase_error_deg"] == pytest.approx(-3.0, abs=0.1)


def test_coherent_windows():
    assert post.coherent_window(826e6, 836e6) == 500e-9
    assert post.coherent_window(814e6, 824e6) == 500e-9
    assert post.coherent_window(839e6, 849e6) == 1e-6


def test_missing_gain_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spectrum.WaveformError):
        post.gain()
