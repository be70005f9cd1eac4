# ----------------------------------------------------------------------------
# spectrum.py   Tone phasors from ngspice transient waveforms
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

RESAMPLE_STEP = 2.5e-12
COHERENCE_TOLERANCE = 1e-3


class WaveformError(RuntimeError):
    """A waveform file that is missing, garbled or too short for the window asked."""


def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if len(names) < 2 or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line must name the columns (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise in every row")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone, phase referred to t = 0, over a window of whole cycles.

    The window is resampled on a uniform grid and transformed by FFT; the tone must fall exactly on a bin.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    length = stop - start
    if length <= 0:
        raise WaveformError("the window must have a positive length")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform, "
                            f"{time[0]:.4g} to {time[-1]:.4g} s")
    cycles = frequency * length
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE or round(cycles) < 1:
        raise WaveformError(f"{frequency:.6g} Hz makes {cycles:.4f} cycles in the window, not a whole number")

    count = int(math.ceil(length / RESAMPLE_STEP))
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, time, values)
    spectrum = np.fft.rfft(samples) / count
    index = int(round(cycles))
    if index >= len(spectrum):
        raise WaveformError(f"{frequency:.6g} Hz lies above the resampled band")
    phasor = 2 * spectrum[index]
    return phasor * np.exp(-2j * math.pi * frequency * start)


def rms(time, values, start, stop):
    """RMS of a waveform over a window, by trapezoidal integration of the square."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    square = np.interp(points, time, values) ** 2
    return math.sqrt(np.trapezoid(square, points) / (stop - start))


def duty_error_pct(time, values, start, stop):
    """Share of the window in which a waveform is positive, less 50 %, in percent.

    The waveform is resampled on a uniform grid, so a sign change between two
    simulator points is placed by linear interpolation.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    count = int(math.ceil((stop - start) / RESAMPLE_STEP))
    grid = start + (np.arange(count) + 0.5) * ((stop - start) / count)
    samples = np.interp(grid, time, values)
    if np.all(samples > 0) or np.all(samples <= 0):
        raise WaveformError("the waveform never changes sign in the window")
    return 100.0 * (np.count_nonzero(samples > 0) / count - 0.5)


def db20(ratio):
    if ratio <= 0:
        raise ValueError("a level in dB needs a positive ratio")
    return 20 * math.log10(ratio)


def conversion_gain_db(sideband_peak, available_dbm, load_ohm=100.0):
    """Sideband power into the load over the available source power."""
    output_dbm = 10 * math.log10(abs(sideband_peak) ** 2 / (2 * load_ohm) / 1e-3)
    return output_dbm - available_dbm
