# ----------------------------------------------------------------------------
# modelrecords.py   Band and trim records of the Verilog-A model
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from uplink import modelbench, modelfit, post, spectrum, stimulus, trim

CORNERS = {"tt_1v80_27C": 1.8, "ss_1v70_0C": 1.7, "ff_1v90_70C": 1.9}
TESTER_CORNER = "tt_1v80_27C"
BAND_MHZ = (824, 836, 849)
LIMITS = Path("signoff/upconverter.limits.toml")
OP1DB_ROW = "output_p1db"
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
SIGMA_ROW = "if_offset_sigma"
DIES = 200
SEED = 1
LO_SETTLE = 10e-9
LO_CYCLES = 16
LEAKAGE_LIMITS_DBC = (-30.0, -40.0)

# output tones at -20 dBm, as multiples of the LO and IF frequencies
PRODUCTS = (("lower_sideband", 1, -1),
            ("lo", 1, 0),
            ("if_feedthrough", 0, 1),
            ("lo3_minus_if", 3, -1),
            ("lo3_plus_if", 3, 1))

MODEL_NOTE = "Every figure below comes from the Verilog-A model (build/model/upconverter.osdi), not from transistors."


class RecordError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def card_path(spec, corner):
    return Path(spec) / "model" / corner / "model_card.spice"


def read_cards(spec):
    cards = {}
    for corner in CORNERS:
        path = card_path(spec, corner)
        try:
            parameters = modelbench.read_card(path)
        except modelbench.BenchError as error:
            raise RecordError(str(error)) from None
        missing = [name for name in ("lo_frequency", "offset_voltage", "dac_step_voltage", "leakage_quadrature")
                   if name not in parameters]
        if missing:
            raise RecordError(f"{path}: no {', '.join(missing)}")
        cards[corner] = (path, parameters)
    return cards


def read_sigma(path):
    """Input-referred offset sigma in volts, from the if_offset_sigma row of a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such values file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != VALUES_COLUMNS:
        raise RecordError(f"{path}: the first line must be {','.join(VALUES_COLUMNS)}")
    found = [(number, row) for number, row in enumerate(rows[1:], start=2) if row and row[0] == SIGMA_ROW]
    if not found:
        raise RecordError(f"{path}: no {SIGMA_ROW} row")
    if len(found) > 1:
        raise RecordError(f"{path}: {SIGMA_ROW} stands on {len(found)} rows, not one")
    number, row = found[0]
    if len(row) != len(VALUES_COLUMNS):
        raise RecordError(f"{path}:{number}: {len(row)} fields where {len(VALUES_COLUMNS)} were named")
    try:
        sigma = float(row[2])
    except ValueError:
        raise RecordError(f"{path}:{number}: {row[2]!r} is not a number") from None
    if row[3] != "mV":
        raise RecordError(f"{path}:{number}: unit {row[3]!r}, not mV")
    if not math.isfinite(sigma) or sigma <= 0:
        raise RecordError(f"{path}:{number}: a sigma of {sigma} mV is not a positive number")
    return sigma * 1e-3


def op1db_limit(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such limits file")
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == OP1DB_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise RecordError(f"{path}: no single {OP1DB_ROW} row with a minimum")
    return float(rows[0]["min"])


def die_offsets(base, sigma, count, seed):
    """Input-referred offset of each die, the card's own plus a normal draw."""
    return base + np.random.default_rng(seed).normal(0.0, sigma, count)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

class ModelRuns:
    """One ngspice run at a time in one folder, each waveform deleted once read."""

    def __init__(self, folder, osdi):
        self.folder = folder
        self.osdi = osdi
        self.runner = modelbench.Runner(folder, None, None, Path.cwd())
        self.count = 0

    def card(self, name, parameters, note, **changes):
        path = self.folder / f"{name}.spice"
        path.write_text(f"* {note}\n" + modelbench.model_card({**parameters, **changes}))
        return path

    def tones(self, name, card, vdd, available_dbm, f_lo, frequencies, window, code=0, settle=modelbench.SETTLE):
        """Complex output peaks at each frequency over the window after settle."""
        lines = modelbench.model_deck(self.osdi, card, vdd, available_dbm, f"{name}.txt", f_lo=f_lo, code=code,
                                      settle=settle, window=window)
        self.runner.run(name, lines)
        self.count += 1
        columns = self.runner.waveform(name)
        (self.folder / f"{name}.txt").unlink()
        if "vout" not in columns:
            raise RecordError(f"{name}.txt: no column vout")
        return [spectrum.tone(columns["time"], columns["vout"], frequency, settle, settle + window)
                for frequency in frequencies]


def dbc(tone, sideband):
    return spectrum.db20(abs(tone) / abs(sideband))


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime, own.ru_utime + own.ru_stime


def cpu_line(runs):
    ngspice, python = cpu_seconds()
    return f"CPU time: {ngspice:.1f} s in {runs} ngspice runs, one at a time, and {python:.1f} s in Python"


def card_lines(cards):
    width = max(len(corner) for corner in cards)
    return ["Model cards:"] + [f"  {corner.ljust(width)}  {path}" for corner, (path, _) in cards.items()]


# ----------------------------------------------------------------------------
# Band record
# ----------------------------------------------------------------------------

BAND_COLUMNS = ("corner", "f_rf_mhz", "f_lo_mhz", "small_signal_gain_db", "gain_m20dbm_db", "ip1db_dbm", "op1db_dbm",
                "op1db_min_dbm", "op1db_status") + tuple(f"{name}_dbc" for name, _, _ in PRODUCTS) + ("netlist",)


def band_point(runs, card, vdd):
    """IF sweep and the tones at -20 dBm at one corner and RF frequency."""
    f_lo = card["lo_frequency"]
    f_rf = f_lo + stimulus.F_IF
    window = post.coherent_window(f_lo, f_rf)
    frequencies = [f_rf] + [lo * f_lo + intermediate * stimulus.F_IF for _, lo, intermediate in PRODUCTS]
    card_file = runs.card("card", card, f"model card with lo_frequency at {f_lo:.6g} Hz")
    sweep = []
    products = None
    for index, level in enumerate(modelbench.SWEEP_DBM):
        measured = runs.tones(f"if_{index:02d}", card_file, vdd, level, f_lo,
                              frequencies if level == modelbench.IF_NOMINAL_DBM else frequencies[:1], window)
        sweep.append((float(level), modelbench.output_dbm(abs(measured[0]))))
        if level == modelbench.IF_NOMINAL_DBM:
            products = {f"{name}_dbc": dbc(tone, measured[0]) for (name, _, _), tone in zip(PRODUCTS, measured[1:])}
    if products is None:
        raise RecordError(f"the sweep holds no point at {modelbench.IF_NOMINAL_DBM:g} dBm")
    modelfit.write_sweep(runs.folder / "model_sweep.csv", sweep)
    input_p1db, output_p1db, small_signal = modelfit.compression_point([level for level, _ in sweep],
                                                                       [output for _, output in sweep])
    return {"gain_m20dbm_db": dict(sweep)[modelbench.IF_NOMINAL_DBM] - modelbench.IF_NOMINAL_DBM,
            "small_signal_gain_db": small_signal, "ip1db_dbm": input_p1db, "op1db_dbm": output_p1db, **products}


def band(spec, folder, osdi):
    cards = read_cards(spec)
    limit = op1db_limit()
    rows = []
    runs = 0
    for corner, vdd in CORNERS.items():
        for mhz in BAND_MHZ:
            point_folder = folder / corner / f"{mhz}mhz"
            point_folder.mkdir(parents=True, exist_ok=True)
            point_runs = ModelRuns(point_folder, osdi)
            f_lo = mhz * 1e6 - stimulus.F_IF
            figures = band_point(point_runs, {**cards[corner][1], "lo_frequency": f_lo}, vdd)
            runs += point_runs.count
            rows.append({"corner": corner, "f_rf_mhz": mhz, "f_lo_mhz": f_lo / 1e6, **figures, "op1db_min_dbm": limit,
                         "op1db_status": "met" if figures["op1db_dbm"] >= limit else "missed", "netlist": "model"})

    with open(folder / "model_band.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(BAND_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.3f}" if isinstance(row[name], float) else row[name] for name in BAND_COLUMNS])

    lines = ["Model band record, IF sweep -35 to 0 dBm, LO 10 MHz below the RF, tones at -20 dBm IF in dBc of the upper sideband",
             MODEL_NOTE, *card_lines(cards), "",
             f"{'corner':<12} {'RF MHz':>6} {'gain dB':>7} {'at -20':>7} {'IP1dB':>6} {'OP1dB':>6} "
             f"{'OP1dB >= ' + format(limit, 'g'):>10} {'LSB':>6} {'LO':>7} {'IF':>7} {'3LO-IF':>7} {'3LO+IF':>7}"]
    for row in rows:
        lines.append(f"{row['corner']:<12} {row['f_rf_mhz']:>6} {row['small_signal_gain_db']:>7.2f} "
                     f"{row['gain_m20dbm_db']:>7.2f} {row['ip1db_dbm']:>6.2f} {row['op1db_dbm']:>6.2f} "
                     f"{row['op1db_status']:>10} {row['lower_sideband_dbc']:>6.2f} {row['lo_dbc']:>7.2f} "
                     f"{row['if_feedthrough_dbc']:>7.2f} {row['lo3_minus_if_dbc']:>7.2f} {row['lo3_plus_if_dbc']:>7.2f}")
    lines += ["",
              "Gains are the upper sideband into 100 ohm over the available IF power. The LO column is the card's "
              "own leakage at code 0.",
              "The model has no path from the IF to the output at the IF, so its IF column is numerical residue "
              "and stands for no circuit.",
              "The model's core and output stage have no frequency response, so its figures are flat over the band "
              "by construction",
              "and its 3 fLO products are not shaped by the output stage as the transistors' are.",
              cpu_line(runs)]
    return lines


# ----------------------------------------------------------------------------
# Trim record
# ----------------------------------------------------------------------------

def search_die(runs, card, vdd, offset, f_lo, window):
    """The tester's search on one die at the tester corner, and its measurements."""
    card_file = runs.card("tester_card", card, "tester card with the die's offset", offset_voltage=offset)

    def measure(code):
        name = f"tester_lo_{code + trim.OFFSET:02d}"
        return runs.tones(name, card_file, vdd, None, f_lo, [f_lo], window, code=code, settle=LO_SETTLE)[0]

    return trim.search(measure)


def trim_record(spec, folder, osdi):
    cards = read_cards(spec)
    sigma = read_sigma(Path(spec) / "values.csv")
    offsets = die_offsets(cards[TESTER_CORNER][1]["offset_voltage"], sigma, DIES, SEED)
    f_lo = trim.F_RF - trim.F_IF
    window = LO_CYCLES / f_lo
    runs = ModelRuns(folder, osdi)

    # upper sideband at each corner, the card as it stands
    sidebands = {}
    for corner, vdd in CORNERS.items():
        card_file = runs.card(f"{corner}_card", cards[corner][1], f"{corner} card, LO at {f_lo:.6g} Hz", lo_frequency=f_lo)
        sidebands[corner] = runs.tones(f"{corner}_sideband", card_file, vdd, trim.IF_AVAILABLE_DBM, f_lo, [trim.F_RF],
                                       post.coherent_window(f_lo, trim.F_RF))[0]

    # search at the tester corner, then the held code at every corner
    dies = []
    trace = []
    for die, offset in enumerate(offsets):
        code, measured = search_die(runs, {**cards[TESTER_CORNER][1], "lo_frequency": f_lo},
                                    CORNERS[TESTER_CORNER], offset, f_lo, window)
        trace.append(f"die {die:03d} offset {offset * 1e3:+.4f} mV code {code:+d}: "
                     + ", ".join(f"{tried:+d} {abs(value) * 1e3:.4f} mV {math.degrees(np.angle(value)):+.1f} deg"
                                 for tried, value in measured))
        leakage = {}
        for corner, vdd in CORNERS.items():
            card_file = runs.card(f"{corner}_die_card", cards[corner][1], f"{corner} card with the die's offset",
                                  lo_frequency=f_lo, offset_voltage=offset)
            held, untrimmed = (runs.tones(f"{corner}_lo_{value + trim.OFFSET:02d}", card_file, vdd, None, f_lo, [f_lo],
                                          window, code=value, settle=LO_SETTLE)[0]
                               for value in (code, 0))
            leakage[corner] = (dbc(held, sidebands[corner]), dbc(untrimmed, sidebands[corner]))
        dies.append((die, offset, code, leakage))
    (folder / "search_trace.txt").write_text("\n".join(trace) + "\n")

    columns = ["die", "offset_mv", "code"]
    for corner in CORNERS:
        columns += [f"{corner}_trimmed_dbc", f"{corner}_untrimmed_dbc"]
    with open(folder / "model_trim.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns + ["netlist"])
        for die, offset, code, leakage in dies:
            values = [f"{value:.3f}" for corner in CORNERS for value in leakage[corner]]
            writer.writerow([die, f"{offset * 1e3:.5f}", code, *values, "model"])

    codes = [code for _, _, code, _ in dies]
    lines = [f"Model trim record, {DIES} dies at seed {SEED}, code found at {TESTER_CORNER} and held, "
             f"leakage at {trim.F_RF / 1e6:g} MHz in dBc of the upper sideband at {trim.IF_AVAILABLE_DBM:g} dBm IF",
             MODEL_NOTE, *card_lines(cards),
             f"Offset of each die: {TESTER_CORNER} card's {cards[TESTER_CORNER][1]['offset_voltage'] * 1e3:+.4f} mV "
             f"plus a normal draw of sigma {sigma * 1e3:.4f} mV ({SIGMA_ROW} of {Path(spec) / 'values.csv'})",
             "",
             f"{'':<12} {'card':^27} {'trimmed leakage dBc':^23} {'dies above':^15} {'untrimmed':>9} {'held':>9}",
             f"{'corner':<12} {'offset mV':>9} {'step mV':>8} {'quad mV':>8} {'worst':>7} {'median':>7} {'best':>7} "
             f"{'-30 dBc':>7} {'-40 dBc':>7} {'worst dBc':>9} {'codes':>9}"]
    for corner in CORNERS:
        parameters = cards[corner][1]
        trimmed = np.array([leakage[corner][0] for _, _, _, leakage in dies])
        untrimmed = max(leakage[corner][1] for _, _, _, leakage in dies)
        above = [int(np.sum(trimmed > limit)) for limit in LEAKAGE_LIMITS_DBC]
        lines.append(f"{corner:<12} {parameters['offset_voltage'] * 1e3:>+9.4f} {parameters['dac_step_voltage'] * 1e3:>8.4f} "
                     f"{parameters['leakage_quadrature'] * 1e3:>+8.4f} {trimmed.max():>7.2f} {np.median(trimmed):>7.2f} "
                     f"{trimmed.min():>7.2f} {above[0]:>7} {above[1]:>7} {untrimmed:>9.2f} "
                     f"{f'{min(codes):+d}..{max(codes):+d}':>9}")
    lines += ["",
              "Offset, step and quad are each card's offset_voltage and dac_step_voltage (input-referred) and "
              "leakage_quadrature (at the core).",
              "The die's offset replaces each card's offset_voltage, so the three corners see the same die.",
              "The model keeps one quadrature part for every die, the nominal die's from each card, so this record shows",
              "the search and the DAC quantization but not the mismatch floor of the quadrature part, which only the",
              "transistor trim bench shows. The DAC step drift between corners is the cards' own dac_step_voltage.",
              cpu_line(runs.count)]
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="band and trim records of the Verilog-A model")
    parser.add_argument("record", choices=("band", "trim"))
    parser.add_argument("spec", help="spec folder of a run, holding model/CORNER/model_card.spice and values.csv")
    parser.add_argument("folder", help="output folder")
    args = parser.parse_args()
    osdi = Path("build/model/upconverter.osdi").resolve()
    folder = Path(args.folder).resolve()
    try:
        if not osdi.is_file():
            raise RecordError(f"{osdi} is missing; make model builds it")
        folder.mkdir(parents=True, exist_ok=True)

        # results of an earlier run go first, so a failed run leaves none behind
        for stale in ("summary.txt", f"model_{args.record}.csv", "search_trace.txt"):
            (folder / stale).unlink(missing_ok=True)
        record = band if args.record == "band" else trim_record
        lines = record(Path(args.spec).resolve(), folder, osdi)
    except (RecordError, modelbench.BenchError, modelfit.FitError, spectrum.WaveformError, trim.TrimError,
            ValueError) as error:
        print(f"modelrecords: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
