# ----------------------------------------------------------------------------
# modelbench.py   Model parameters from block runs, then the model's figures
# ----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from uplink import modelfit, spectrum, stimulus
from uplink.header import signoff_paths

F_RF = 836e6
F_LO = F_RF - stimulus.F_IF
IF_NOMINAL_DBM = -20.0
IF_CORE_DBM = (-20.0, -14.0, -10.0)
IF_SMALL_DBM = -35.0
LO_NOMINAL_DBM = -10.0
LO_LEVELS_DBM = (-13.0, -7.0)
LEAKAGE_CODES = (-16, 16)
STAGE_SCALES = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
SWEEP_DBM = np.arange(-35.0, 0.5, 1.0)
SETTLE = 100e-9
WINDOW = 500e-9
LO_SETTLE = 50e-9
LO_CYCLES = 16
STANDBY_STOP = 200e-9
MAX_STEP = 15e-12
TONE_FLOOR = 1e-3
TONE_CEILING = 6e9
LOAD_OHM = 100.0

# a block that never compressed in its runs
WIDE = modelfit.Limiter(modelfit.LIMIT_SPAN[1], 1.0, 0.0, 0.0, 1.0)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def split_macro(text):
    """The top level with each output stage's input cut from the core and brought out as a pin."""
    lines = []
    cut = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "upconverter":
            words = words[:1] + ["upconverter_split"] + words[2:] + ["core_outp", "core_outn", "stage_inp", "stage_inn"]
            line = " ".join(words)
        elif words and words[0].lower() in ("xoutp", "xoutn"):
            side = words[0][-1].lower()
            if words.count(f"core_out{side}") != 1:
                raise BenchError(f"{words[0]} does not take core_out{side} exactly once")
            line = " ".join(f"stage_in{side}" if word == f"core_out{side}" else word for word in words)
            cut.add(side)
        lines.append(line)
    if cut != {"p", "n"} or not any(line.startswith(".subckt upconverter_split") for line in lines):
        raise BenchError("the top level has no upconverter with both output stages on the core")
    return "\n".join(lines) + "\n"


def bias_and_stages():
    """Bias block and both output stages, the other bias outputs into fixed levels."""
    return ["xbias vdd 0 en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat vcm_if vb_lo vb_quad bias_gm_closed",
            "vib_balun ib_balun 0 0.6",
            "vib_core  ib_core  0 0.6",
            "vib_dac   ib_dac   0 0.6",
            "vib_bleed ib_bleed 0 {vdd - 0.6}",
            "xoutp vdd 0 en enb ib_outp stage_inp outp output_stage",
            "xoutn vdd 0 en enb ib_outn stage_inn outn output_stage",
            f"rload outp outn {LOAD_OHM:g}"]


def control(*body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end"]


def tones(time, values, start, stop):
    """Tones of one waveform over a coherent window, as (frequency, peak, phase in radians), DC first.

    Only tones above TONE_FLOOR of the largest and below TONE_CEILING are kept.
    """
    length = stop - start
    count = int(math.ceil(length / spectrum.RESAMPLE_STEP))
    grid = start + np.arange(count) * (length / count)
    coefficients = np.fft.rfft(np.interp(grid, time, values)) / count
    coefficients[1:] *= 2
    largest = np.max(np.abs(coefficients[1:]))
    kept = [(0.0, coefficients[0].real, 0.0)]
    for index in range(1, min(len(coefficients), int(TONE_CEILING * length) + 1)):
        if abs(coefficients[index]) >= TONE_FLOOR * largest:
            frequency = index / length
            phasor = coefficients[index] * np.exp(-2j * math.pi * frequency * start)
            kept.append((frequency, abs(phasor), float(np.angle(phasor))))
    return kept


def tone_sources(name, node, parts):
    """Sources in series from node to ground, one for each tone, cosines referred to t = 0."""
    lines = []
    upper = node
    for index, (frequency, peak, phase) in enumerate(parts):
        lower = "0" if index == len(parts) - 1 else f"{node}_{index}"
        if frequency == 0:
            lines.append(f"{name}_{index} {upper} {lower} dc {peak:.6e}")
        else:
            lines.append(f"{name}_{index} {upper} {lower} sin(0 {peak:.6e} {frequency:.6e} 0 0 {math.degrees(phase) + 90:.4f})")
        upper = lower
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

VALUE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$")


class Runner:
    """ngspice runs in one folder, each deck, log and waveform under its own name."""

    def __init__(self, folder, header, netlist, root):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.log = []

    def includes(self, top):
        return [f".include {self.header}", f".include {self.netlist}", f".include {top}"]

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        for stale in self.folder.glob(f"{name}.txt"):
            stale.unlink()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)|Timestep too small|aborted", text):
            raise BenchError(f"ngspice failed on {deck.name}; see {name}.log")
        values = {}
        for line in text.splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{name}.log: {line.strip()!r} is not a number") from None
        return values

    def waveform(self, name):
        return spectrum.read_waveform(self.folder / f"{name}.txt")


def need(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{run}: no {', '.join(missing)} in the log")
    return [values[name] for name in names]


def stage_small_signal(runner):
    """Input impedance and output resistance of the output stage at the RF, from AC."""
    omega = 2 * math.pi * F_RF
    lines = ["* output stage, input impedance and output resistance", *runner.includes(runner.root / "circuits/upconverter.spice")]
    lines += stimulus.supply() + bias_and_stages()
    lines += ["vinp stage_inp 0 dc {vdd - 0.35} ac 1",
              "vinn stage_inn 0 dc {vdd - 0.35} ac 1 180",
              "iop 0 outp dc 0 ac 0",
              "ion 0 outn dc 0 ac 0 180"]
    lines += control(
        f"ac lin 1 {F_RF:.6g} {F_RF:.6g}",
        "let zin = v(stage_inp) / (-i(vinp))",
        "let zin_re = real(zin)",
        "let zin_im = imag(zin)",
        "echo \"zin_re = $&zin_re\"",
        "echo \"zin_im = $&zin_im\"",
        "alter @vinp[acmag] = 0",
        "alter @vinn[acmag] = 0",
        "alter @iop[acmag] = 1",
        "alter @ion[acmag] = 1",
        f"ac lin 1 {F_RF:.6g} {F_RF:.6g}",
        "let zd = v(outp) - v(outn)",
        "let zd_re = real(zd)",
        "let zd_im = imag(zd)",
        "echo \"zd_re = $&zd_re\"",
        "echo \"zd_im = $&zd_im\"")
    values = runner.run("stage_ac", lines)
    zin = complex(*need(values, ("zin_re", "zin_im"), "stage_ac"))
    differential = complex(*need(values, ("zd_re", "zd_im"), "stage_ac"))
    if zin.imag >= 0:
        raise BenchError(f"the stage input is not capacitive at {F_RF:.4g} Hz: {zin:.4g} ohm")
    source = 1 / (1 / differential - 1 / LOAD_OHM)
    return {"input_resistance": zin.real, "input_capacitance": -1 / (omega * zin.imag),
            "output_resistance": source.real / 2}


def lo_amplitude(available_dbm):
    """Peak of the LO source behind 50 ohm for an available power, 0.2 V at -10 dBm."""
    return 0.2 * 10 ** ((available_dbm - LO_NOMINAL_DBM) / 20)


def core_lines(runner, stage, available_dbm, code, stop, start, lo_dbm=LO_NOMINAL_DBM):
    amplitude = stimulus.if_amplitude(available_dbm) if available_dbm is not None else 0.0
    lines = [f"* core block run, IF {available_dbm} dBm, LO {lo_dbm:g} dBm, code {code}",
             *runner.includes(runner.folder / "split.spice")]
    lines += stimulus.supply() + stimulus.lo(F_LO, lo_amplitude(lo_dbm))
    lines += stimulus.intermediate(amplitude) + stimulus.code(code)
    lines += [f"xmacro {stimulus.PINS} core_outp core_outn stage_inp stage_inn upconverter_split",
              f"rload outp outn {LOAD_OHM:g}",
              "* output stage inputs as their small-signal equivalent, stages idle",
              f"rinp core_outp loadp {stage['input_resistance']:.6g}",
              f"cinp loadp 0 {stage['input_capacitance']:.6g}",
              f"rinn core_outn loadn {stage['input_resistance']:.6g}",
              f"cinn loadn 0 {stage['input_capacitance']:.6g}",
              "ridlep stage_inp 0 1meg",
              "ridlen stage_inn 0 1meg"]
    lines += control(
        "save core_outp core_outn lo ifp ifn vsupply#branch vlo#branch vifp#branch",
        f"tran 5p {stop:.10g} {start:.6g} {MAX_STEP:.6g}",
        "let core_p = v(core_outp)",
        "let core_n = v(core_outn)",
        "let lo_pin = v(lo)",
        "let lo_current = -i(vlo)",
        "let if_diff = v(ifp) - v(ifn)",
        "let if_cm = (v(ifp) + v(ifn)) / 2",
        "let if_current = -i(vifp)",
        f"meas tran idd_avg avg vsupply#branch from={stop - WINDOW if available_dbm is not None else start:.6g} to={stop:.6g}",
        "let idd = -idd_avg",
        "echo \"idd = $&idd\"",
        "wrdata {name}.txt core_p core_n lo_pin lo_current if_diff if_cm if_current")
    return lines


def core_run(runner, stage, available_dbm, lo_dbm=LO_NOMINAL_DBM):
    name = f"core_if_m{abs(available_dbm):g}dbm"
    if lo_dbm != LO_NOMINAL_DBM:
        name += f"_lo_m{abs(lo_dbm):g}dbm"
    lines = core_lines(runner, stage, available_dbm, 0, SETTLE + WINDOW, SETTLE / 2, lo_dbm)
    values = runner.run(name, [line.replace("{name}", name) for line in lines])
    columns = runner.waveform(name)
    time = columns["time"]

    def at(values, frequency):
        return spectrum.tone(time, values, frequency, SETTLE, SETTLE + WINDOW)

    diff = columns["core_p"] - columns["core_n"]
    return {"sideband": at(diff, F_RF), "if": at(columns["if_diff"], stimulus.F_IF),
            "if_current": at(columns["if_current"], stimulus.F_IF),
            "lo": at(columns["lo_pin"], F_LO), "lo_current": at(columns["lo_current"], F_LO),
            "if_common_mode": float(np.mean(columns["if_cm"][time >= SETTLE])),
            "idd": need(values, ("idd",), name)[0], "columns": columns}


def leakage_run(runner, stage, code):
    name = f"core_lo_{code + stimulus.CODE_OFFSET:02d}"
    window = LO_CYCLES / F_LO
    lines = core_lines(runner, stage, None, code, LO_SETTLE + window, LO_SETTLE / 2)
    runner.run(name, [line.replace("{name}", name) for line in lines])
    columns = runner.waveform(name)
    return spectrum.tone(columns["time"], columns["core_p"] - columns["core_n"], F_LO, LO_SETTLE, LO_SETTLE + window)


def stage_run(runner, drive, scale):
    """Both output stages driven by the core's recorded outputs, difference scaled, common mode kept.

    The core's outputs repeat every window, so their tones over it rebuild them without the
    breakpoint of every sample that a PWL source would force.
    """
    name = f"stage_x{scale:.1f}".replace(".", "p")
    time = drive["time"]
    common = tones(time, (drive["core_p"] + drive["core_n"]) / 2, SETTLE, SETTLE + WINDOW)
    half = [(frequency, scale * peak / 2, phase)
            for frequency, peak, phase in tones(time, drive["core_p"] - drive["core_n"], SETTLE, SETTLE + WINDOW)]
    negative = [(frequency, -peak, phase) for frequency, peak, phase in half]
    lines = [f"* output stages driven by the core waveform times {scale:g}",
             *runner.includes(runner.root / "circuits/upconverter.spice")]
    lines += stimulus.supply() + bias_and_stages()
    lines += tone_sources("vinp", "stage_inp", common + half) + tone_sources("vinn", "stage_inn", common + negative)
    lines += control(
        "save outp outn stage_inp stage_inn",
        f"tran 5p {SETTLE + WINDOW:.10g} {SETTLE / 2:.6g} {MAX_STEP:.6g}",
        "let vout = v(outp) - v(outn)",
        "let vin = v(stage_inp) - v(stage_inn)",
        "let out_cm = (v(outp) + v(outn)) / 2",
        f"meas tran out_cm_avg avg out_cm from={SETTLE:.6g} to={SETTLE + WINDOW:.6g}",
        "echo \"output_common_mode = $&out_cm_avg\"",
        f"wrdata {name}.txt vout vin")
    values = runner.run(name, lines)
    columns = runner.waveform(name)
    start, stop = SETTLE, SETTLE + WINDOW
    output = spectrum.tone(columns["time"], columns["vout"], F_RF, start, stop)
    inside = spectrum.tone(columns["time"], columns["vin"], F_RF, start, stop)
    count = int(math.ceil(WINDOW / spectrum.RESAMPLE_STEP))
    grid = start + np.arange(count) * (WINDOW / count)
    sampled = np.interp(grid, columns["time"], columns["vin"])
    return {"gain": abs(output) / abs(inside), "drive": sampled, "bin": int(round(F_RF * WINDOW)),
            "output_common_mode": need(values, ("output_common_mode",), name)[0]}


def standby_run(runner):
    lines = ["* whole macro with enable low", *runner.includes(runner.root / "circuits/upconverter.spice")]
    lines += stimulus.supply(enable=False) + stimulus.intermediate(0.0) + stimulus.code(0)
    lines += ["rlo lo 0 50", f"rload outp outn {LOAD_OHM:g}", f"xmacro {stimulus.PINS} upconverter"]
    lines += control(
        "save vsupply#branch",
        f"tran 1n {STANDBY_STOP:.6g} 0 1n",
        f"meas tran idd_avg avg vsupply#branch from={STANDBY_STOP / 2:.6g} to={STANDBY_STOP:.6g}",
        "let idd = -idd_avg",
        "echo \"idd = $&idd\"")
    return need(runner.run("standby", lines), ("idd",), "standby")[0]


def chain_run(runner, available_dbm, lo_dbm=LO_NOMINAL_DBM):
    name = f"chain_if_{available_dbm:+.1f}dbm".replace("+", "p").replace("-", "m").replace(".", "p")
    if lo_dbm != LO_NOMINAL_DBM:
        name += f"_lo_m{abs(lo_dbm):g}dbm"
    lines = [f"* whole macro on transistors, IF {available_dbm:.1f} dBm, LO {lo_dbm:g} dBm",
             *runner.includes(runner.root / "circuits/upconverter.spice")]
    lines += stimulus.supply() + stimulus.lo(F_LO, lo_amplitude(lo_dbm))
    lines += stimulus.intermediate(stimulus.if_amplitude(available_dbm))
    lines += stimulus.code(0) + [f"rload outp outn {LOAD_OHM:g}", f"xmacro {stimulus.PINS} upconverter"]
    lines += control(
        "save outp outn",
        f"tran 5p {SETTLE + WINDOW:.10g} {SETTLE / 2:.6g} {MAX_STEP:.6g}",
        "let vout = v(outp) - v(outn)",
        f"wrdata {name}.txt vout")
    runner.run(name, lines)
    columns = runner.waveform(name)
    sideband = spectrum.tone(columns["time"], columns["vout"], F_RF, SETTLE, SETTLE + WINDOW)
    return output_dbm(abs(sideband))


def output_dbm(sideband_peak):
    return 10 * math.log10(sideband_peak ** 2 / (2 * LOAD_OHM) / 1e-3)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_card(parameters):
    lines = [".model upconverter_model upconverter"]
    width = max(len(name) for name in parameters)
    lines += [f"+ {name.ljust(width)} = {value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_deck(osdi, card, vdd, available_dbm, output, f_lo=F_LO, code=0, settle=SETTLE, window=WINDOW,
               lo_dbm=LO_NOMINAL_DBM):
    """The model alone between the bench's sources and load, its differential output to a file."""
    amplitude = stimulus.if_amplitude(available_dbm) if available_dbm is not None else 0.0
    lines = [f"* model, IF {available_dbm} dBm, LO {f_lo:.6g} Hz at {lo_dbm:g} dBm, code {code}",
             ".control", f"pre_osdi {osdi}", ".endc", f".param vdd={vdd:g}", f".include {card}"]
    lines += stimulus.supply() + stimulus.lo(f_lo, lo_amplitude(lo_dbm))
    lines += stimulus.intermediate(amplitude) + stimulus.code(code)
    lines += [f"rload outp outn {LOAD_OHM:g}", f"nmacro {stimulus.PINS} upconverter_model"]
    lines += control(f"tran 5p {settle + window:.10g} {settle / 2:.6g} {MAX_STEP:.6g}",
                     "let vout = v(outp) - v(outn)",
                     f"wrdata {output} vout")
    return lines


def model_run(runner, osdi, vdd, available_dbm, index, lo_dbm=LO_NOMINAL_DBM):
    name = f"model_{index:02d}"
    runner.run(name, model_deck(osdi, "model_card.spice", vdd, available_dbm, f"{name}.txt", lo_dbm=lo_dbm))
    columns = runner.waveform(name)
    sideband = spectrum.tone(columns["time"], columns["vout"], F_RF, SETTLE, SETTLE + WINDOW)
    (runner.folder / f"{name}.txt").unlink()
    return output_dbm(abs(sideband))


def read_card(path):
    """Parameters of a model card written by model_card."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such model card")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            name, equals, value = line[1:].partition("=")
            try:
                parameters[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{path}:{number}: not a parameter in {line[:60]!r}") from None
            if not equals or not name.strip():
                raise BenchError(f"{path}:{number}: not a parameter in {line[:60]!r}")
    if not parameters:
        raise BenchError(f"{path}: no parameters")
    return parameters


def corner_vdd(header_text):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def extract(runner):
    stage = stage_small_signal(runner)
    cores = [core_run(runner, stage, level) for level in IF_CORE_DBM]
    nominal = cores[0]
    lo_cores = [core_run(runner, stage, IF_NOMINAL_DBM, level) for level in LO_LEVELS_DBM]
    low_code, high_code = LEAKAGE_CODES
    leakage = modelfit.leakage_map(low_code, leakage_run(runner, stage, low_code),
                                   high_code, leakage_run(runner, stage, high_code))
    stages = [stage_run(runner, nominal["columns"], scale) for scale in STAGE_SCALES]
    standby = standby_run(runner)

    # IF and LO terminations
    omega_if, omega_lo = 2 * math.pi * stimulus.F_IF, 2 * math.pi * F_LO
    if_admittance = 2 * nominal["if_current"] / nominal["if"]
    lo_admittance = nominal["lo_current"] / nominal["lo"]

    # quad commutation from the core's gain at two LO levels
    lo_pin = abs(nominal["lo"])
    low, high = lo_cores
    switching = modelfit.switching_voltage(abs(low["lo"]), abs(low["sideband"]) / abs(low["if"]),
                                           abs(high["lo"]), abs(high["sideband"]) / abs(high["if"]))

    # core conversion and its compression on the IF input
    core_levels = [(abs(run["if"]), modelfit.sine(abs(run["if"])), 1, abs(run["sideband"]) / abs(run["if"]))
                   for run in cores]
    core_fit = modelfit.fit_limiter(core_levels) or WIDE
    gain = core_levels[0][3] / core_fit.reference_compression

    # output stage, its gain referred to no load and no compression
    stage_levels = [(scale, run["drive"], run["bin"], run["gain"]) for scale, run in zip(STAGE_SCALES, stages)]
    stage_fit = modelfit.fit_limiter(stage_levels) or WIDE
    output_resistance = stage["output_resistance"]
    loaded_gain = stages[0]["gain"] / stage_fit.reference_compression
    open_gain = loaded_gain * (LOAD_OHM + 2 * output_resistance) / LOAD_OHM

    step, inphase, quadrature = leakage
    parameters = {
        "supply_current_active": nominal["idd"],
        "supply_current_standby": standby,
        "lo_input_resistance": 1 / lo_admittance.real,
        "lo_input_capacitance": max(lo_admittance.imag / omega_lo, 0.0),
        "lo_switching_voltage": switching,
        "lo_frequency": F_LO,
        "lo_nominal_amplitude": lo_pin,
        "if_input_resistance": 1 / if_admittance.real,
        "if_input_capacitance": max(if_admittance.imag / omega_if, 0.0),
        "if_common_mode": nominal["if_common_mode"],
        "core_conversion_gain": gain,
        "switching_fundamental": modelfit.switching_fundamental(lo_pin, switching),
        "if_linear_range": core_fit.limit,
        "if_limiter_smoothness": core_fit.smoothness,
        "offset_voltage": inphase / (2 * gain),
        "dac_step_voltage": step / (2 * gain),
        "leakage_quadrature": quadrature,
        "stage_gain": open_gain,
        "stage_output_limit": stage_fit.limit,
        "stage_limiter_smoothness": stage_fit.smoothness,
        "output_resistance": output_resistance,
        "output_common_mode": stages[0]["output_common_mode"],
    }
    notes = [f"stage input {stage['input_resistance']:.1f} ohm in series with {stage['input_capacitance'] * 1e15:.1f} fF",
             "core gain at the stage input: " + ", ".join(f"{level:g} dBm {core_gain:.4f}"
                                                          for level, (_, _, _, core_gain) in zip(IF_CORE_DBM, core_levels)),
             "core gain at LO " + ", ".join(f"{level:g} dBm ({abs(run['lo']) * 1e3:.1f} mV at the pin) "
                                            f"{abs(run['sideband']) / abs(run['if']):.4f}"
                                            for level, run in zip(LO_LEVELS_DBM, lo_cores))
             + f", switching voltage {switching * 1e3:.2f} mV",
             "stage gain into 100 ohm at each scale: "
             + ", ".join(f"{scale:g}: {run['gain']:.4f}" for scale, run in zip(STAGE_SCALES, stages)),
             f"core limiter set at IF amplitude {core_fit.scale * 1e3:.1f} mV, worst misfit {core_fit.error_db:.3f} dB",
             f"stage limiter set at scale {stage_fit.scale:g}, worst misfit {stage_fit.error_db:.3f} dB",
             f"leakage step {step * 1e3:.4f} mV a code, in-phase {inphase * 1e3:.4f} mV, "
             f"quadrature {quadrature * 1e3:.4f} mV at the core output"]
    return parameters, notes


def main():
    folder, header, netlist = signoff_paths("model")
    root = Path.cwd()
    osdi = root / "build/model/upconverter.osdi"
    runner = Runner(folder, header, netlist, root)
    try:
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing; make model builds it")
        vdd = corner_vdd(header.read_text())
        (folder / "split.spice").write_text(split_macro((root / "circuits/upconverter.spice").read_text()))
        parameters, notes = extract(runner)
        (folder / "model_card.spice").write_text(
            "* model parameters from the block runs in this folder\n" + model_card(parameters))
        (folder / "model_fit.txt").write_text("\n".join(notes) + "\n")

        # IF sweep of the model, then the transistors at the model's 1 dB point
        sweep = [(level, model_run(runner, osdi, vdd, level, index)) for index, level in enumerate(SWEEP_DBM)]
        modelfit.write_sweep(folder / "model_sweep.csv", sweep)
        input_p1db, output_p1db, _ = modelfit.compression_point([level for level, _ in sweep],
                                                                [output for _, output in sweep])
        model_gain = dict(sweep)[IF_NOMINAL_DBM] - IF_NOMINAL_DBM
        probe_dbm = round(input_p1db, 1)
        transistors = [(IF_SMALL_DBM, chain_run(runner, IF_SMALL_DBM)), (IF_NOMINAL_DBM, chain_run(runner, IF_NOMINAL_DBM)),
                       (probe_dbm, chain_run(runner, probe_dbm))]
        modelfit.write_sweep(folder / "transistor_points.csv", transistors)

        # model against the transistors at the other LO levels, IF at its nominal level
        lo_errors = {}
        for index, level in enumerate(LO_LEVELS_DBM):
            model_output = model_run(runner, osdi, vdd, IF_NOMINAL_DBM, len(SWEEP_DBM) + index, level)
            lo_errors[level] = abs(model_output - chain_run(runner, IF_NOMINAL_DBM, level))
    except (BenchError, modelfit.FitError, spectrum.WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    small_gain = transistors[0][1] - IF_SMALL_DBM
    chain_gain = transistors[1][1] - IF_NOMINAL_DBM
    chain_probe_gain = transistors[2][1] - probe_dbm
    print(f"op1db_dbm = {output_p1db:.3f}")
    print(f"ip1db_dbm = {input_p1db:.3f}")
    print(f"model_gain_db = {model_gain:.3f}")
    print(f"transistor_gain_db = {chain_gain:.3f}")
    print(f"gain_error_db = {abs(model_gain - chain_gain):.3f}")
    print(f"transistor_compression_at_model_ip1db_db = {chain_gain - chain_probe_gain:.3f}")
    print(f"transistor_drop_at_model_ip1db_db = {small_gain - chain_probe_gain:.3f}")
    for level, error in lo_errors.items():
        print(f"gain_error_lo_m{abs(level):g}_db = {error:.3f}")
    print(f"core_conversion_gain = {parameters['core_conversion_gain']:.4f}")
    print(f"stage_gain = {parameters['stage_gain']:.4f}")
    print(f"stage_output_limit_v = {parameters['stage_output_limit']:.4f}")
    print(f"if_linear_range_v = {parameters['if_linear_range']:.4f}")
    print(f"lo_switching_voltage_v = {parameters['lo_switching_voltage']:.4f}")
    print(f"output_resistance_ohm = {parameters['output_resistance']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
