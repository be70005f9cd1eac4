# ----------------------------------------------------------------------------
# trim.py   Tester trim of the carrier leakage
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from uplink import spectrum, stimulus
from uplink.header import header, signoff_paths

CODES = 64
OFFSET = 32
F_RF = 836e6
F_IF = 10e6
# The trim code holds from the operating point, so only the LO's start-up settles.
# At code +31 on an ss die the tone read after 15 ns is within 0.11 % of its value
# after 200 ns, and 8 cycles read the same tone as 16.
LO_CYCLES = 8
LO_SETTLE = 15e-9
IF_SETTLE = 50e-9
IF_WINDOW = 500e-9

# The LO-only runs read a small tone and keep 15 ps. The sideband run's tones are
# large, and 25 ps moved the sideband by 0.14 % and the IF feedthrough by 0.01 dB.
MAX_STEP = 15e-12
IF_MAX_STEP = 25e-12
IF_AVAILABLE_DBM = -20.0
TESTER = {"process": "tt", "vdd": 1.8, "temp": 27.0}


class TrimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def projection(leakage, axis):
    """Leakage phasor projected on the DAC axis, rising with code."""
    return (leakage * axis.conjugate()).real / abs(axis)


def search(measure):
    """Offset-binary successive approximation on the oriented DAC axis, eight measurements at most.

    measure(code) returns the complex leakage phasor at a two's-complement code, and no
    code is measured twice: the second bit's trial is always one of the axis codes.
    Returns the chosen code and the measured (code, phasor) pairs in order.
    """
    measured = {}
    trace = []

    def take(code):
        if code not in measured:
            measured[code] = measure(code)
            trace.append((code, measured[code]))
        return measured[code]

    axis = take(16) - take(-16)
    if abs(axis) == 0:
        raise TrimError("codes -16 and +16 give the same leakage, so the DAC has no axis")

    offset_binary = 0
    for bit in reversed(range(6)):
        trial = offset_binary | (1 << bit)
        if projection(take(trial - OFFSET), axis) < 0:
            offset_binary = trial

    # last run: the neighbour of the pair not measured yet, if any
    low = min(offset_binary, CODES - 2)
    for candidate in (low, low + 1):
        take(candidate - OFFSET)
    best = min((low, low + 1), key=lambda candidate: abs(measured[candidate - OFFSET]))
    return best - OFFSET, trace


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_bits(code):
    try:
        return stimulus.code_bits(code)
    except ValueError as error:
        raise TrimError(str(error)) from None


def deck(header_path, netlist_path, root, code, with_if, output, source_offset=0.0):
    f_lo = F_RF - F_IF
    settle = IF_SETTLE if with_if else LO_SETTLE
    window = IF_WINDOW if with_if else LO_CYCLES / f_lo
    code_bits(code)
    # stop on a 10 fs grid above the window's end, so no rounding cuts it short
    stop = math.ceil((settle + window) / 1e-14) * 1e-14
    amplitude = stimulus.if_amplitude(IF_AVAILABLE_DBM) if with_if else 0.0
    lines = [f"* trim {'sideband' if with_if else 'leakage'} run at code {code}",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {root}/circuits/upconverter.spice"]
    lines += stimulus.supply() + stimulus.lo(f_lo) + stimulus.intermediate(amplitude, source_offset)
    lines += ["rload outp outn 100"] + stimulus.code(code, static=True)
    lines += [
        f"xmacro {stimulus.PINS} upconverter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn" + (" xmacro.core_outp xmacro.core_outn xmacro.lop xmacro.lon" if with_if else ""),
        f"tran 5p {stop:.12g} {settle * 0.5:.6g} {IF_MAX_STEP if with_if else MAX_STEP:.6g}",
        "let vout = v(outp) - v(outn)",
    ]
    if with_if:
        lines += ["let core_diff = v(xmacro.core_outp) - v(xmacro.core_outn)",
                  "let lo_diff = v(xmacro.lop) - v(xmacro.lon)",
                  f"wrdata {output} vout core_diff lo_diff"]
    else:
        lines += [f"wrdata {output} vout"]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", settle, window


@dataclass
class Bench:
    """One die under one header, simulated in its own folder."""

    header_path: Path
    netlist_path: Path
    root: Path
    folder: Path
    label: str
    log: list
    source_offset: float = 0.0

    def run(self, code, with_if):
        name = f"{self.label}_{'if' if with_if else 'lo'}_{code + OFFSET:02d}"
        wave = self.folder / f"{name}.txt"
        text, settle, window = deck(self.header_path, self.netlist_path, self.root, code, with_if, wave,
                                    self.source_offset)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        if wave.exists():
            wave.unlink()
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not wave.exists():
            raise TrimError(f"ngspice failed on {path}; see {name}.log")
        return wave, settle, window

    def leakage(self, code):
        wave, settle, window = self.run(code, with_if=False)
        value = lo_tone(wave, settle, window)
        self.log.append(f"{self.label} code {code:+d}: leakage {abs(value) * 1e3:.4f} mV at {math.degrees(math.atan2(value.imag, value.real)):.1f} deg")
        return value

    def sideband(self, code):
        wave, settle, window = self.run(code, with_if=True)
        return if_tones(wave, settle, window)


def lo_tone(wave, settle, window):
    columns = spectrum.read_waveform(wave)
    if "vout" not in columns:
        raise spectrum.WaveformError(f"{wave}: no column vout")
    return spectrum.tone(columns["time"], columns["vout"], F_RF - F_IF, settle, settle + window)


def if_tones(wave, settle, window):
    """Output tones of the run with the IF applied, the IF between the core outputs and the LO duty."""
    columns = spectrum.read_waveform(wave)
    for name in ("vout", "core_diff", "lo_diff"):
        if name not in columns:
            raise spectrum.WaveformError(f"{wave}: no column {name}")
    time, vout = columns["time"], columns["vout"]
    start, stop = settle, settle + window
    tones = {name: spectrum.tone(time, vout, frequency, start, stop)
             for name, frequency in (("sideband", F_RF), ("lo", F_RF - F_IF), ("if", F_IF))}
    tones["core_sideband"] = spectrum.tone(time, columns["core_diff"], F_RF, start, stop)
    tones["core_if"] = spectrum.tone(time, columns["core_diff"], F_IF, start, stop)
    tones["duty_error_pct"] = spectrum.duty_error_pct(time, columns["lo_diff"], start, stop)
    return tones


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def simulator_options(corner_text):
    """Every .option setting of a corner header but the seed, so the tester solves the die alike."""
    settings = []
    for line in corner_text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".option", ".options"):
            settings += [word for word in words[1:] if not word.lower().startswith("seed=")]
    return " ".join(settings)


def tester_header(seed, corner_text=""):
    return header(TESTER["process"], TESTER["vdd"], TESTER["temp"], seed=seed,
                  options=simulator_options(corner_text))


# ----------------------------------------------------------------------------
# Residual after trim
# ----------------------------------------------------------------------------

def axis_reference(code):
    """Second code for the DAC axis at the corner, 16 codes from the held one."""
    return code + 16 if code + 16 < OFFSET else code - 16


def residual_parts(trimmed, reference, code, reference_code, tester_step):
    """In-phase and quadrature parts of the trimmed leakage on the corner's own DAC axis.

    Also the cost of holding the tester's code at this corner, against the code that the
    corner's own axis would choose, and the DAC step there over the tester's step.
    """
    step = (reference - trimmed) / (reference_code - code)
    if abs(step) == 0:
        raise TrimError("the DAC does not move the leakage at this corner")
    unit = step / abs(step)
    rotated = trimmed * unit.conjugate()
    lsbs = rotated.real / abs(step)
    shift = -round(lsbs)
    shift = max(-OFFSET - code, min(OFFSET - 1 - code, shift))
    best = trimmed + shift * step
    return {
        "inphase": abs(rotated.real),
        "quadrature": abs(rotated.imag),
        "held_code_cost_db": spectrum.db20(abs(trimmed) / abs(best)) if shift else 0.0,
        "dac_step_drift": abs(step) / abs(tester_step),
    }


def main():
    folder, corner_header, netlist = signoff_paths("trim")
    seed_text = os.environ.get("SIGNOFF_SEED", "").strip()
    seed = int(seed_text) if seed_text else None
    root = Path.cwd()
    log = []
    # DC across the IF source, a stimulus for the held code far from code 0
    offset_text = os.environ.get("SIGNOFF_IF_SOURCE_OFFSET_MV", "0").strip()
    try:
        source_offset = float(offset_text) * 1e-3
    except ValueError:
        print(f"trim: if_source_offset_mv {offset_text!r} is not a number", file=sys.stderr)
        return 1

    tester_path = folder / "tester_header.spice"
    tester_path.write_text(tester_header(seed, corner_header.read_text()))
    tester = Bench(tester_path, netlist, root, folder, "tester", log, source_offset)
    corner = Bench(corner_header, netlist, root, folder, "corner", log, source_offset)
    try:
        code, trace = search(tester.leakage)
        tester_step = (dict(trace)[16] - dict(trace)[-16]) / 32
        trimmed = corner.leakage(code)
        untrimmed = corner.leakage(0)
        reference_code = axis_reference(code)
        parts = residual_parts(trimmed, corner.leakage(reference_code), code, reference_code, tester_step)
        tones = corner.sideband(code)
    except (TrimError, spectrum.WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / "trim_trace.txt").write_text("\n".join(log) + "\n")

    sideband = abs(tones["sideband"])
    print(f"code = {code}")
    print(f"leakage_dbc = {spectrum.db20(abs(trimmed) / sideband):.3f}")
    print(f"untrimmed_dbc = {spectrum.db20(abs(untrimmed) / sideband):.3f}")
    print(f"if_feedthrough_dbc = {spectrum.db20(abs(tones['if']) / sideband):.3f}")
    print(f"inphase_dbc = {spectrum.db20(max(parts['inphase'], 1e-12) / sideband):.3f}")
    print(f"quadrature_dbc = {spectrum.db20(max(parts['quadrature'], 1e-12) / sideband):.3f}")
    print(f"held_code_cost_db = {parts['held_code_cost_db']:.3f}")
    print(f"dac_step_drift = {parts['dac_step_drift']:.4f}")
    print(f"trim_gain_db = {spectrum.conversion_gain_db(sideband, IF_AVAILABLE_DBM):.3f}")
    print(f"core_if_dbc = {spectrum.db20(abs(tones['core_if']) / abs(tones['core_sideband'])):.3f}")
    print(f"lo_duty_error_pct = {tones['duty_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
