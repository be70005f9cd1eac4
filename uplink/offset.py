# ----------------------------------------------------------------------------
# offset.py   IF path offset and DAC span from LO tone phasors
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from uplink import spectrum

F_LO = 826e6
SETTLE = 25e-9
WINDOW = 8 / F_LO
RUNS = ("rest", "step", "low", "high")
LEAST_STEP = 0.5e-3


class OffsetError(RuntimeError):
    pass


def measure(wave):
    """LO tone phasor at the output and the mean differential voltage at the IF pins."""
    columns = spectrum.read_waveform(wave)
    for name in ("vout", "pins"):
        if name not in columns:
            raise spectrum.WaveformError(f"{wave}: no column {name}")
    time = columns["time"]
    phasor = spectrum.tone(time, columns["vout"], F_LO, SETTLE, SETTLE + WINDOW)
    inside = (time >= SETTLE) & (time <= SETTLE + WINDOW)
    return phasor, float(np.mean(columns["pins"][inside]))


def figures(rest, step, low, high):
    """Input-referred offset, DAC span and DAC axis angle from four (phasor, pin voltage) pairs.

    The slope is the LO tone per volt of DC input at the pins. The offset is the code-0 phasor
    projected on the slope's axis, and the span is the phasor moved from code -32 to +31.
    """
    pins = step[1] - rest[1]
    if abs(pins) < LEAST_STEP:
        raise OffsetError(f"the input step reached the pins as {pins * 1e3:.3f} mV, under {LEAST_STEP * 1e3:.1f} mV")
    slope = (step[0] - rest[0]) / pins
    if abs(slope) == 0:
        raise OffsetError("the LO tone does not move with the input")
    vos = (rest[0] * slope.conjugate()).real / abs(slope) ** 2
    swing = high[0] - low[0]
    span = abs(swing) / abs(slope)
    angle = math.degrees(math.atan2((swing / slope).imag, (swing / slope).real))
    return {"vos_mv": vos * 1e3, "dac_span_mv": span * 1e3, "dac_axis_deg": angle}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        pairs = [measure(folder / f"offset_{run}.txt") for run in RUNS]
        result = figures(*pairs)
    except (spectrum.WaveformError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"vos_mv = {result['vos_mv']:.4f}")
    print(f"dac_span_mv = {result['dac_span_mv']:.3f}")
    print(f"dac_axis_deg = {result['dac_axis_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
