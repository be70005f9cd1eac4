# ----------------------------------------------------------------------------
# test_trim.py   Trim search on synthetic dies
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from uplink import spectrum, trim


def linear_die(zero_code, step=1e-4, angle=0.7, quadrature=2e-5):
    """Leakage phasor of a die whose in-phase part crosses zero at zero_code."""
    direction = cmath.exp(1j * angle)

    def measure(code):
        return direction * (step * (code - zero_code) + 1j * quadrature)

    return measure


def assert_each_code_once(trace):
    codes = [code for code, _ in trace]
    assert len(codes) == len(set(codes))
    assert 7 <= len(codes) <= 8


@pytest.mark.parametrize("zero_code, expected", [
    (-30.2, -30), (-29.8, -30), (-3.3, -3), (3.4, 3), (2.6, 3), (29.1, 29), (28.7, 29),
])
def test_search_finds_the_nearest_code(zero_code, expected):
    code, trace = trim.search(linear_die(zero_code))
    assert code == expected
    assert_each_code_once(trace)


@pytest.mark.parametrize("zero_code, expected", [(-30.2, -30), (-3.3, -3), (3.4, 3), (29.1, 29)])
def test_search_with_sign_swapped_dac(zero_code, expected):
    code, trace = trim.search(linear_die(zero_code, step=-1e-4, angle=2.5))
    assert code == expected
    assert_each_code_once(trace)


def test_offsets_of_opposite_sign_give_opposite_codes():
    plus, _ = trim.search(linear_die(12.2))
    minus, _ = trim.search(linear_die(-12.2))
    assert (plus, minus) == (12, -12)


@pytest.mark.parametrize("zero_code, expected", [(-40.0, -32), (40.0, 31)])
def test_search_saturates_at_the_ends(zero_code, expected):
    code, trace = trim.search(linear_die(zero_code))
    assert code == expected
    assert_each_code_once(trace)


def test_neighbour_check_takes_the_smaller_in_both_orders():
    low_better, _ = trim.search(linear_die(5.2))
    high_better, _ = trim.search(linear_die(5.8))
    assert (low_better, high_better) == (5, 6)


def test_flat_dac_is_refused():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 1e-3 + 0j)


def test_code_bits_are_twos_complement():
    assert trim.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(trim.TrimError):
        trim.code_bits(32)


def test_leakage_read_from_a_waveform_file(tmp_path):
    f_lo = trim.F_RF - trim.F_IF
    window = trim.LO_CYCLES / f_lo
    time = np.linspace(0, trim.LO_SETTLE + window, 20001)
    path = tmp_path / "lo.txt"
    values = 3e-3 * np.cos(2 * math.pi * f_lo * time - 0.5) + 0.2 * np.cos(4 * math.pi * f_lo * time)
    path.write_text("time vout\n" + "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(time, values)) + "\n")
    phasor = trim.lo_tone(path, trim.LO_SETTLE, window)
    assert abs(phasor) == pytest.approx(3e-3, rel=0.01)
    assert cmath.phase(phasor) == pytest.approx(-0.5, abs=0.02)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "lo.txt"
    path.write_text("time vout\n0 0\n1e-12 0.1\n# ngspice stopped here\n")
    with pytest.raises(spectrum.WaveformError):
        trim.lo_tone(path, trim.LO_SETTLE, trim.LO_CYCLES / (trim.F_RF - trim.F_IF))


def test_waveform_without_output_column_fails(tmp_path):
    path = tmp_path / "lo.txt"
    path.write_text("time other\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(spectrum.WaveformError):
        trim.lo_tone(path, 0, 1e-12)


def test_tester_header_is_typical_with_mismatch():
    text = trim.tester_header(7)
    assert "parameters_fet_tt.spice" in text
    assert ".option seed=7" in text and ".param MC_MM_SWITCH=1" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text


# ----------------------------------------------------------------------------
# Tester options and the trimmed residual
# ----------------------------------------------------------------------------

CORNER_HEADER = "* run at ff\n.include models.spice\n.option seed=4 reltol=1e-4 method=gear\n.temp 70\n"


def option_words(text):
    return sorted(word for line in text.splitlines() if line.startswith(".option") for word in line.split()[1:])


def test_tester_header_carries_the_corner_options():
    tester = option_words(trim.tester_header(4, CORNER_HEADER))
    corner = option_words(CORNER_HEADER)
    assert tester == corner


def test_tester_header_keeps_its_own_seed():
    text = trim.tester_header(9, CORNER_HEADER)
    assert "seed=9" in option_words(text) and "seed=4" not in option_words(text)


def test_residual_parts_of_a_known_phasor():
    step = cmath.exp(1j * 0.3) * 1e-4
    # 0.3 LSB in phase and 2e-5 in quadrature at code 5, axis measured at code 21
    trimmed = step * 0.3 + 1j * cmath.exp(1j * 0.3) * 2e-5
    parts = trim.residual_parts(trimmed, trimmed + 16 * step, 5, 21, step)
    assert parts["inphase"] == pytest.approx(0.3e-4, rel=1e-6)
    assert parts["quadrature"] == pytest.approx(2e-5, rel=1e-6)
    assert parts["held_code_cost_db"] == 0.0
    assert parts["dac_step_drift"] == pytest.approx(1.0)


@pytest.mark.parametrize("lsbs, shift", [(1.4, -1), (-2.6, 3)])
def test_held_code_cost_when_the_corner_wants_another_code(lsbs, shift):
    tester_step = 1e-4 + 0j
    step = 1.25 * tester_step
    trimmed = step * lsbs + 1e-6j
    parts = trim.residual_parts(trimmed, trimmed - 16 * step, 3, -13, tester_step)
    best = trimmed + shift * step
    assert parts["held_code_cost_db"] == pytest.approx(20 * math.log10(abs(trimmed) / abs(best)))
    assert parts["dac_step_drift"] == pytest.approx(1.25)


def test_axis_reference_stays_in_range():
    assert trim.axis_reference(20) == 4
    assert trim.axis_reference(-32) == -16
    assert trim.axis_reference(15) == 31


def test_flat_dac_at_the_corner_is_refused():
    with pytest.raises(trim.TrimError):
        trim.residual_parts(1e-4 + 0j, 1e-4 + 0j, 0, 16, 1e-4 + 0j)


def write_sideband_run(path, duty_offset=0.0, columns=("vout", "core_diff", "lo_diff")):
    f_lo = trim.F_RF - trim.F_IF
    stop = trim.IF_SETTLE + trim.IF_WINDOW
    time = np.linspace(0, stop, 400001)
    waves = {
        "vout": 40e-3 * np.cos(2 * math.pi * trim.F_RF * time) + 1e-3 * np.cos(2 * math.pi * trim.F_IF * time),
        "core_diff": 80e-3 * np.cos(2 * math.pi * trim.F_RF * time) + 4e-3 * np.cos(2 * math.pi * trim.F_IF * time),
        "lo_diff": 0.5 * np.sin(2 * math.pi * f_lo * time) + duty_offset,
    }
    rows = [" ".join(f"{value:.12e}" for value in (t,) + tuple(waves[name][i] for name in columns))
            for i, t in enumerate(time)]
    path.write_text("time " + " ".join(columns) + "\n" + "\n".join(rows) + "\n")


def test_sideband_run_gives_core_if_and_duty(tmp_path):
    path = tmp_path / "if.txt"
    write_sideband_run(path, duty_offset=-0.02)
    tones = trim.if_tones(path, trim.IF_SETTLE, trim.IF_WINDOW)
    assert abs(tones["sideband"]) == pytest.approx(40e-3, rel=0.01)
    assert abs(tones["if"]) == pytest.approx(1e-3, rel=0.02)
    assert abs(tones["core_if"]) / abs(tones["core_sideband"]) == pytest.approx(0.05, rel=0.02)
    assert tones["duty_error_pct"] == pytest.approx(-100 * math.asin(0.04) / math.pi, abs=0.05)


def test_sideband_run_without_the_core_columns_fails(tmp_path):
    path = tmp_path / "if.txt"
    write_sideband_run(path, columns=("vout", "lo_diff"))
    with pytest.raises(spectrum.WaveformError):
        trim.if_tones(path, trim.IF_SETTLE, trim.IF_WINDOW)


@pytest.mark.parametrize("offset", [12e-3, -12e-3])
def test_source_offset_splits_over_the_two_halves(offset):
    text = "\n".join(trim.stimulus.intermediate(0.0, offset))
    assert text.count(f"sin({offset / 2:.6g} 0 ") == 2


def test_source_offset_reaches_every_run_of_the_deck(tmp_path):
    text, _, _ = trim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 5, False,
                           tmp_path / "w.txt", 12e-3)
    assert text.count("sin(0.006 0 ") == 2


def test_search_never_measures_a_code_twice():
    calls = []
    die = linear_die(22.4)

    def measure(code):
        calls.append(code)
        return die(code)

    code, trace = trim.search(measure)
    assert code == 22
    assert len(calls) == len(set(calls)) == len(trace)
    assert calls[:3] == [16, -16, 0]


@pytest.mark.parametrize("code, high", [(31, 5), (-32, 1), (-1, 6), (0, 0)])
def test_code_holds_from_the_operating_point(tmp_path, code, high):
    text, _, _ = trim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, code, False, tmp_path / "w.txt")
    sources = [line for line in text.splitlines() if line.startswith("vcode")]
    assert len(sources) == 6
    assert "pwl" not in text
    assert sum(line.endswith("{vdd}") for line in sources) == high


@pytest.mark.parametrize("with_if", [False, True])
def test_run_reaches_the_end_of_its_window(tmp_path, with_if):
    text, settle, window = trim.deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 3, with_if,
                                     tmp_path / "w.txt")
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop >= settle + window
    assert stop - (settle + window) < 1e-14
