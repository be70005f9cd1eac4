# ----------------------------------------------------------------------------
# modelfit.py   Model parameters from block-run phasors and waveforms
# ----------------------------------------------------------------------------
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASE_POINTS = 4096
LIMIT_SPAN = (1e-3, 1e3)
BISECTIONS = 80
FIT_FLOOR_DB = 0.2
SWITCHING_SPAN = (1e-4, 10.0)
SMOOTHNESS = (0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)


class FitError(RuntimeError):
    """A block run that cannot give the parameter asked of it."""


# ----------------------------------------------------------------------------
# Switching
# ----------------------------------------------------------------------------

def _phases():
    return (np.arange(PHASE_POINTS) + 0.5) * 2 * math.pi / PHASE_POINTS


def _harmonic(values, order):
    phase = _phases()
    return 2 * float(np.mean(values * np.sin(order * phase)))


def switching_fundamental(amplitude, switching_voltage):
    """Fundamental of tanh(amplitude sin / switching_voltage), 4/pi when hard switched."""
    if amplitude <= 0 or switching_voltage <= 0:
        raise FitError("the LO amplitude and the switching voltage must be positive")
    return _harmonic(np.tanh(amplitude * np.sin(_phases()) / switching_voltage), 1)


def switching_voltage(low_amplitude, low_gain, high_amplitude, high_gain):
    """Switching voltage whose tanh commutation gives the core's gain change between two LO levels.

    The gain follows the fundamental of the switching, so its ratio between the two levels
    runs from 1 when hard switched to the amplitude ratio when the quad barely switches.
    A ratio at or below 1 reads as hard switching.
    """
    if not 0 < low_amplitude < high_amplitude:
        raise FitError("the two LO amplitudes must be positive and in rising order")
    if low_gain <= 0 or high_gain <= 0:
        raise FitError("the core gains at the two LO levels must be positive")
    target = high_gain / low_gain

    def ratio(voltage):
        return switching_fundamental(high_amplitude, voltage) / switching_fundamental(low_amplitude, voltage)

    low, high = SWITCHING_SPAN[0] * low_amplitude, SWITCHING_SPAN[1] * high_amplitude
    if ratio(low) >= target:
        return low
    if ratio(high) <= target:
        raise FitError(f"a gain ratio of {target:.4g} over an amplitude ratio of "
                       f"{high_amplitude / low_amplitude:.4g} is softer than any switching")
    return bisect_log(lambda voltage: ratio(voltage) < target, low, high)


def bisect_log(below, low, high):
    """The point between low and high where below(x) turns false, halving the span in log(x)."""
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Limiting
# ----------------------------------------------------------------------------

@dataclass
class Limiter:
    """x / (1 + |x / limit|^(2 smoothness))^(1 / (2 smoothness)), fitted to a block's compression."""

    limit: float
    smoothness: float
    scale: float
    error_db: float
    reference_compression: float


def limiter(values, limit, smoothness):
    exponent = 2 * smoothness
    return values / (1 + np.abs(values / limit) ** exponent) ** (1 / exponent)


def compression(drive, sideband_bin, limit, smoothness):
    """Sideband of the limited drive over the sideband of the drive.

    drive is uniformly sampled over a window holding exactly sideband_bin cycles of the sideband.
    """
    reference = abs(np.fft.rfft(drive)[sideband_bin])
    if reference == 0:
        raise FitError("the drive holds no sideband")
    return abs(np.fft.rfft(limiter(drive, limit, smoothness))[sideband_bin]) / reference


def sine(amplitude):
    """One cycle of a sine, as a drive for compression at bin 1."""
    return amplitude * np.sin(_phases())


def solve_limit(compression_of, target):
    """The limit at which compression_of(limit) equals target, by bisection in log(limit).

    compression_of rises toward 1 with the limit. A target above what the widest limit
    gives reads as no compression and returns the widest limit.
    """
    if not 0 < target <= 1.5:
        raise FitError(f"a compression ratio of {target:.4g} is not a physical one")
    low, high = LIMIT_SPAN
    if compression_of(high) <= target:
        return high
    if compression_of(low) >= target:
        raise FitError(f"a compression ratio of {target:.4g} lies beyond the narrowest limit")
    return bisect_log(lambda limit: compression_of(limit) < target, low, high)


def fit_limiter(levels, floor_db=FIT_FLOOR_DB):
    """Limit and smoothness of a block from its gain at several drive levels.

    levels is a list of (scale, drive, sideband_bin, gain): the drive waveform at that scale and
    the block's measured sideband gain there. The smallest scale is the reference. For each
    smoothness the limit is solved at every level compressed by floor_db or more and the
    narrowest is kept; the smoothness whose narrowest limit tracks every such level best wins.
    Returns None when no level is compressed enough.
    """
    if len(levels) < 2:
        raise FitError("a limiter needs at least two drive levels")
    ordered = sorted(levels, key=lambda level: level[0])
    if any(later[0] == earlier[0] for earlier, later in zip(ordered, ordered[1:])):
        raise FitError("two runs share one drive scale")
    _, reference_drive, reference_bin, reference_gain = ordered[0]
    if reference_gain <= 0:
        raise FitError("the reference run gave no sideband")
    compressed = [(scale, drive, sideband_bin, gain / reference_gain)
                  for scale, drive, sideband_bin, gain in ordered[1:]
                  if -20 * math.log10(gain / reference_gain) >= floor_db]
    if not compressed:
        return None

    def relative(drive, sideband_bin, limit, smoothness):
        return (compression(drive, sideband_bin, limit, smoothness)
                / compression(reference_drive, reference_bin, limit, smoothness))

    best = None
    for smoothness in SMOOTHNESS:
        limits = []
        for scale, drive, sideband_bin, target in compressed:
            try:
                limits.append((solve_limit(lambda limit: relative(drive, sideband_bin, limit, smoothness), target),
                               scale))
            except FitError:
                break
        if len(limits) < len(compressed):
            continue
        limit, scale = min(limits)
        error = max(abs(20 * math.log10(relative(drive, sideband_bin, limit, smoothness) / target))
                    for _, drive, sideband_bin, target in compressed)
        if best is None or error < best.error_db:
            best = Limiter(limit, smoothness, scale, error,
                           compression(reference_drive, reference_bin, limit, smoothness))
    if best is None:
        raise FitError("no smoothness reaches the measured compression")
    return best


# ----------------------------------------------------------------------------
# Leakage map
# ----------------------------------------------------------------------------

def leakage_map(low_code, low_phasor, high_code, high_phasor):
    """In-phase axis and quadrature part of the LO leakage at code 0 from two codes.

    Returns the step a code (magnitude), the in-phase part at code 0 along the axis on which
    leakage rises with code, and the part in quadrature with that axis.
    """
    if high_code == low_code:
        raise FitError("the leakage map needs two different codes")
    step = (high_phasor - low_phasor) / (high_code - low_code)
    if abs(step) == 0:
        raise FitError("the two codes give the same leakage, so the DAC has no axis")
    at_zero = low_phasor - low_code * step
    rotated = at_zero * (step / abs(step)).conjugate()
    return abs(step), rotated.real, rotated.imag


# ----------------------------------------------------------------------------
# Compression point of a sweep
# ----------------------------------------------------------------------------

def compression_point(levels_dbm, output_dbm, drop_db=1.0):
    """Input and output power where the gain has fallen drop_db below that of the lowest level."""
    if len(levels_dbm) != len(output_dbm) or len(levels_dbm) < 3:
        raise FitError("a sweep needs three or more levels, each with one output")
    pairs = sorted(zip(levels_dbm, output_dbm))
    if any(not math.isfinite(value) for pair in pairs for value in pair):
        raise FitError("a sweep value is not finite")
    if any(later[0] == earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise FitError("two sweep points share an input level")
    gains = [output - level for level, output in pairs]
    small_signal = gains[0]
    for index in range(1, len(pairs)):
        drop = small_signal - gains[index]
        if drop >= drop_db:
            previous_drop = small_signal - gains[index - 1]
            fraction = (drop_db - previous_drop) / (drop - previous_drop)
            level = pairs[index - 1][0] + fraction * (pairs[index][0] - pairs[index - 1][0])
            return level, level + small_signal - drop_db, small_signal
    raise FitError(f"the gain never falls {drop_db:g} dB below its small-signal value in the sweep")


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

SWEEP_COLUMNS = ("if_available_dbm", "output_dbm")


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for level, output in rows:
            writer.writerow((f"{level:.3f}", f"{output:.4f}"))


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such sweep file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != SWEEP_COLUMNS:
        raise FitError(f"{path}: the first line must be {','.join(SWEEP_COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            level, output = (float(field) for field in row)
        except ValueError:
            raise FitError(f"{path}:{number}: not two numbers in {','.join(row)[:60]!r}") from None
        values.append((level, output))
    if not values:
        raise FitError(f"{path}: no sweep points")
    return values
