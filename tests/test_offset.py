# ----------------------------------------------------------------------------
# test_offset.py   Offset and DAC span from synthetic LO tones
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from uplink import offset, spectrum


def write_run(path, phasor, pins):
    time = np.linspace(0, offset.SETTLE + offset.WINDOW, 12001)
    vout = abs(phasor) * np.cos(2 * math.pi * offset.F_LO * time + cmath.phase(phasor))
    vout += 0.1 * np.cos(4 * math.pi * offset.F_LO * time)
    lines = ["time vout pins"] + [f"{t:.15e} {v:.15e} {pins:.15e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")


def die(tmp_path, vos, slope, dac_step, step_pins=2e-3):
    """Four runs of a linear die: LO tone = slope * (input + vos) + code * dac_step."""
    runs = {"rest": (0.0, 0), "step": (step_pins, 0), "low": (0.0, -32), "high": (0.0, 31)}
    for name, (pins, code) in runs.items():
        write_run(tmp_path / f"offset_{name}.txt", slope * (pins + vos) + code * dac_step, pins + 1e-4)
    return [offset.measure(tmp_path / f"offset_{name}.txt") for name in offset.RUNS]


def test_known_offset_and_span(tmp_path):
    slope = 0.8 * cmath.exp(1j * 0.4)
    step = -slope * 0.25e-3
    result = offset.figures(*die(tmp_path, 0.7e-3, slope, step))
    assert result["vos_mv"] == pytest.approx(0.7, abs=0.01)
    assert result["dac_span_mv"] == pytest.approx(63 * 0.25, rel=0.01)
    assert abs(result["dac_axis_deg"]) == pytest.approx(180, abs=1)


def test_sign_swapped_axis_swaps_the_offset_sign(tmp_path):
    slope = 0.8 * cmath.exp(1j * 0.4)
    plus = offset.figures(*die(tmp_path, -0.5e-3, slope, slope * 0.25e-3))
    minus = offset.figures(*die(tmp_path, -0.5e-3, -slope, -slope * 0.25e-3))
    assert plus["vos_mv"] == pytest.approx(-0.5, abs=0.01)
    assert minus["vos_mv"] == pytest.approx(-0.5, abs=0.01)
    assert plus["dac_axis_deg"] == pytest.approx(0, abs=1)
    swapped = offset.figures(*die(tmp_path, 0.5e-3, slope, slope * 0.25e-3))
    assert swapped["vos_mv"] == pytest.approx(0.5, abs=0.01)


def test_quadrature_part_does_not_count_as_offset(tmp_path):
    slope = 0.5 + 0j
    runs = die(tmp_path, 0.0, slope, slope * 0.25e-3)
    rest = (runs[0][0] + 1j * 2e-4, runs[0][1])
    step = (runs[1][0] + 1j * 2e-4, runs[1][1])
    assert offset.figures(rest, step, runs[2], runs[3])["vos_mv"] == pytest.approx(0, abs=0.01)


def test_input_that_never_reached_the_pins_fails(tmp_path):
    runs = die(tmp_path, 0.3e-3, 0.8 + 0j, 2e-4 + 0j, step_pins=0.0)
    with pytest.raises(offset.OffsetError):
        offset.figures(*runs)


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    die(tmp_path, 0.3e-3, 0.8 + 0j, 2e-4 + 0j)
    (tmp_path / "offset_low.txt").write_text("time vout pins\n0 0 0\n1e-12 0.1\n")
    with pytest.raises(spectrum.WaveformError):
        offset.measure(tmp_path / "offset_low.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
    assert "vos_mv" not in capsys.readouterr().out


def test_missing_run_fails(tmp_path, monkeypatch):
    die(tmp_path, 0.3e-3, 0.8 + 0j, 2e-4 + 0j)
    (tmp_path / "offset_high.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() == 1
