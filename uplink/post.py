# ----------------------------------------------------------------------------
# post.py   Figures from the gain and wake benches' waveforms
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from uplink import spectrum

F_IF = 10e6
IF_AVAILABLE_DBM = -20.0
GAIN_SETTLE = 200e-9
WAKE_EDGE = 100e-9
WAKE_SLOT = 100e-9
SETTLED_WINDOW = 500e-9


def coherent_window(f_lo, f_rf):
    """500 ns where it holds whole LO and sideband cycles, else 1 us."""
    for window in (500e-9, 1e-6):
        if all(abs(f * window - round(f * window)) < 1e-3 for f in (f_lo, f_rf, F_IF)):
            return window
    raise spectrum.WaveformError(f"no coherent window of 500 ns or 1 us at {f_rf:.6g} Hz")


def bench_frequency():
    text = os.environ.get("SIGNOFF_F_RF", "").strip()
    return float(text) if text else 836e6


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def gain():
    f_rf = bench_frequency()
    f_lo = f_rf - F_IF
    window = coherent_window(f_lo, f_rf)
    columns = spectrum.read_waveform(folder() / "gain.txt")
    time, vout = columns["time"], columns["vout"]
    start, stop = GAIN_SETTLE, GAIN_SETTLE + window
    sideband = spectrum.tone(time, vout, f_rf, start, stop)
    leakage = spectrum.tone(time, vout, f_lo, start, stop)
    ripple = spectrum.tone(time, columns["core_cm"], 2 * f_lo, start, stop)
    inside = (time >= start) & (time <= stop)
    quad_min = min(columns["quad_p"][inside].min(), columns["quad_n"][inside].min())
    pair_vds = np.minimum(columns["quad_p"], columns["quad_n"]) - columns["if_tail"]

    # LO at the quad gates and the IF tone between the core outputs
    lo_p = spectrum.tone(time, columns["lo_p"], f_lo, start, stop)
    lo_n = spectrum.tone(time, columns["lo_n"], f_lo, start, stop)
    lo_common = spectrum.tone(time, (columns["lo_p"] + columns["lo_n"]) / 2, f_lo, start, stop)
    lo_dc = np.mean(columns["lo_p"][inside] - columns["lo_n"][inside])
    core_sideband = spectrum.tone(time, columns["core_diff"], f_rf, start, stop)
    core_if = spectrum.tone(time, columns["core_diff"], F_IF, start, stop)
    phase_error = math.degrees(math.atan2((lo_p / -lo_n).imag, (lo_p / -lo_n).real))
    print(f"conversion_gain_db = {spectrum.conversion_gain_db(abs(sideband), IF_AVAILABLE_DBM):.3f}")
    print(f"sideband_mv = {abs(sideband) * 1e3:.3f}")
    print(f"lo_tone_with_if_dbc = {spectrum.db20(abs(leakage) / abs(sideband)):.2f}")
    print(f"ripple_2lo_mv = {abs(ripple) * 1e3:.2f}")
    print(f"quad_source_min_v = {quad_min:.4f}")
    print(f"if_pair_vds_min_v = {pair_vds[inside].min():.4f}")
    print(f"lo_swing_v = {abs(lo_p - lo_n):.4f}")
    print(f"lo_imbalance_db = {spectrum.db20(abs(lo_p) / abs(lo_n)):.3f}")
    print(f"lo_phase_error_deg = {phase_error:.2f}")
    print(f"lo_common_mode_mv = {abs(lo_common) * 1e3:.2f}")
    print(f"lo_dc_offset_mv = {lo_dc * 1e3:.3f}")
    print(f"core_if_dbc = {spectrum.db20(abs(core_if) / abs(core_sideband)):.2f}")
    print(f"lo_duty_error_pct = {spectrum.duty_error_pct(time, columns['lo_p'] - columns['lo_n'], start, stop):.3f}")


def wake():
    f_rf = bench_frequency()
    columns = spectrum.read_waveform(folder() / "wake.txt")
    time, vout = columns["time"], columns["vout"]
    stop = time[-1]
    settled_start = stop - SETTLED_WINDOW
    settled = spectrum.rms(time, vout, settled_start, stop)
    if settled <= 0:
        raise spectrum.WaveformError("the output never carried a signal")
    slots = int(round((settled_start - WAKE_EDGE) / WAKE_SLOT))
    levels = [spectrum.rms(time, vout, WAKE_EDGE + k * WAKE_SLOT, WAKE_EDGE + (k + 1) * WAKE_SLOT)
              for k in range(slots)]
    inside = [abs(spectrum.db20(level / settled)) <= 1.0 if level > 0 else False for level in levels]
    first = slots
    while first > 0 and inside[first - 1]:
        first -= 1
    # the wake time is the end of the first slot from which every slot stays within 1 dB
    wake_us = (first + 1) * WAKE_SLOT * 1e6 if first < slots else (stop - WAKE_EDGE) * 1e6
    sideband = spectrum.tone(time, vout, f_rf, settled_start, stop)
    print(f"wake_us = {wake_us:.3f}")
    print(f"settled_gain_db = {spectrum.conversion_gain_db(abs(sideband), IF_AVAILABLE_DBM):.3f}")


def main():
    commands = {"gain": gain, "wake": wake}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        print(f"usage: python3 -m uplink.post {'|'.join(commands)}", file=sys.stderr)
        return 2
    try:
        commands[sys.argv[1]]()
    except (spectrum.WaveformError, KeyError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
