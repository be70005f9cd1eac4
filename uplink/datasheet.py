# ----------------------------------------------------------------------------
# datasheet.py   Datasheet tables from the result folders of a run
# ----------------------------------------------------------------------------
import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from uplink import stimulus
from uplink.modelbench import BenchError, read_card

SIGNOFF_FOLDER = Path("build/signoff/upconverter")
CONFIGURATIONS = ("bias_gm", "gilbert_core", "lo_balun", "offset_dac", "output_stage", "upconverter")
LIMITS_FILE = Path("signoff/upconverter.limits.toml")
CORNERS = ("tt_1v80_27C", "ss_1v70_0C", "ff_1v90_70C")
MODEL_FIGURES = ("op1db_dbm", "ip1db_dbm", "model_gain_db", "transistor_gain_db", "gain_error_db",
                 "transistor_compression_at_model_ip1db_db")
TRIM_FIGURES = ("inphase_dbc", "quadrature_dbc", "dac_step_drift", "held_code_cost_db")
FIGURE = re.compile(r"^([a-z_][a-z_0-9]*) = (\S+)$")
UNITS = {"supply_current_active": "A", "supply_current_standby": "A", "lo_input_resistance": "ohm",
         "lo_input_capacitance": "F", "lo_switching_voltage": "V", "lo_frequency": "Hz", "lo_nominal_amplitude": "V",
         "if_input_resistance": "ohm", "if_input_capacitance": "F", "if_common_mode": "V",
         "core_conversion_gain": "V/V", "switching_fundamental": "1", "if_linear_range": "V",
         "if_limiter_smoothness": "1", "offset_voltage": "V", "dac_step_voltage": "V", "leakage_quadrature": "V",
         "stage_gain": "V/V", "stage_output_limit": "V", "stage_limiter_smoothness": "1", "output_resistance": "ohm",
         "output_common_mode": "V"}


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{root}: no commit to name the run by")
    return result.stdout.strip()


def signoff_table(path):
    """Rows of the sign-off command's table.md, keyed by their description."""
    rows = {}
    lines = need(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: not a sign-off table")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells where {len(names)} were named")
        rows[cells[0]] = dict(zip(names, cells))
    return rows


def printed(path):
    """The name = value lines that a command bench printed."""
    values = {}
    for line in need(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return values


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def netlist_kind(text):
    """extracted where every block of a bench's netlist comes from Magic, schematic where none does."""
    blocks = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    drawn = set(re.findall(r"^\*\s+(\S+), extracted by (?:Magic|the project)", text, re.MULTILINE))
    if not blocks:
        raise DatasheetError("a bench netlist holds no subcircuit")
    if blocks <= drawn:
        return "extracted"
    if not drawn & blocks:
        return "schematic"
    return "extracted " + ", ".join(sorted(drawn & blocks)) + "; schematic " + ", ".join(sorted(blocks - drawn))


def netlist(spec, spec_folder):
    """Model, or the netlist that the row's bench simulated."""
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    netlists = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"the run has no netlist of the bench {bench}")
    return netlist_kind(netlists[0].read_text())


CONDITIONS = ((re.compile(r" f_rf=(\d+)000000\.0"), r", \1 MHz"),
              (re.compile(r" ramp_s=1e-06"), ", 1 us ramp"),
              (re.compile(r" ramp_s=0\.0001"), ", 100 us ramp"),
              (re.compile(r" temp=(\d+) vdd=([\d.]+)"), r", \2 V, \1 C"),
              (re.compile(r" sample (\d+)"), r", sample \1"))


def conditions(where):
    for pattern, replacement in CONDITIONS:
        where = pattern.sub(replacement, where)
    return where


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def characteristics(limits, table, spec_folder, run):
    rows = []
    for spec in limits["spec"]:
        entry = table.get(spec["about"])
        if entry is None:
            raise DatasheetError(f"the sign-off table has no row for {spec['name']}")
        bounded = "min" in spec or "max" in spec

        # a row with no limit is printed only, and has no worst whatever the sign-off table says
        kind = ("stretch" if bounded else "printed") if spec.get("stretch") else "binding"
        status = entry["Status"].replace(" on the schematic", "") if bounded else "printed"
        where = conditions(entry["Where"]) if bounded else "-"
        limit = f"{limit_text(spec)} {spec['unit']}" if bounded else "none"
        rows.append([f"``{spec['name']}``", spec["about"], kind, limit,
                     entry["Least"] or "-", entry["Greatest"] or "-", where or "-",
                     netlist(spec, spec_folder), status])
    header = ["Row", "Parameter", "Kind", "Limit", "Least", "Greatest", "Worst at", "Netlist", "Status"]
    return list_table(f"Electrical characteristics, {run}", header, rows, (12, 30, 7, 9, 7, 7, 12, 8, 8))


def model_tables(spec_folder, run):
    figures, cards = {}, {}
    for corner in CORNERS:
        folder = spec_folder / "model" / corner
        values = printed(folder / "command.log")
        missing = [name for name in MODEL_FIGURES if name not in values]
        if missing:
            raise DatasheetError(f"{folder}/command.log: no {', '.join(missing)}")
        figures[corner] = values
        cards[corner] = read_card(folder / "model_card.spice")
    rows = [[name] + [f"{figures[corner][name]:.3f}" for corner in CORNERS] for name in MODEL_FIGURES]
    lines = list_table(f"Model bench figures, {run}", ["Figure"] + list(CORNERS), rows, (30, 12, 12, 12))
    names = list(cards[CORNERS[0]])
    unknown = [name for name in names if name not in UNITS]
    if unknown:
        raise DatasheetError(f"no unit is known for {', '.join(unknown)}")
    rows = [[f"``{name}``", UNITS[name]] + [f"{cards[corner][name]:.5g}" for corner in CORNERS] for name in names]
    lines += list_table(f"Model parameters from the block runs, {run}", ["Parameter", "Unit"] + list(CORNERS), rows,
                        (30, 8, 12, 12, 12))
    return lines


def trim_table(spec_folder, limits, run):
    samples = next(spec["samples"] for spec in limits["spec"] if spec["name"] == "carrier_leakage")
    rows = []
    for corner in CORNERS:
        values = {name: [] for name in TRIM_FIGURES}
        for sample in range(1, samples + 1):
            figures = printed(spec_folder / "trim" / f"{corner}_sample_{sample}" / "command.log")
            for name in TRIM_FIGURES:
                if name not in figures:
                    raise DatasheetError(f"{corner} sample {sample}: the trim bench printed no {name}")
                values[name].append(figures[name])
        rows.append([corner, f"{max(values['inphase_dbc']):.1f} dBc", f"{max(values['quadrature_dbc']):.1f} dBc",
                     f"{min(values['dac_step_drift']):.2f} to {max(values['dac_step_drift']):.2f}",
                     f"{max(values['held_code_cost_db']):.2f} dB"])
    header = ["Corner", "In phase, worst", "Quadrature, worst", "DAC step over the tester's", "Cost of the held code, worst"]
    return list_table(f"Parts of the trimmed leakage, {samples} dies a corner, {run}", header, rows, (14, 12, 12, 14, 14))


def largest_source_offset(worst_dbc, termination_ohm, limit_dbc=-30.0, available_dbm=-20.0):
    """Largest DC offset at the IF pins that keeps a trimmed die within the leakage limit.

    An offset Vdc at the pins gives an LO tone of 2 Vdc / Vif against the sideband, where Vif is
    the IF amplitude between the pins, and it adds in phase to the trimmed residual at worst.
    Returns the offset and Vif, both in volts.
    """
    if termination_ohm <= 0:
        raise DatasheetError("the IF termination must be positive")
    pins = 2 * stimulus.if_amplitude(available_dbm) * termination_ohm / (termination_ohm + 50.0)
    room = 10 ** (limit_dbc / 20) - 10 ** (worst_dbc / 20)
    if room <= 0:
        raise DatasheetError(f"the trimmed residual of {worst_dbc:.2f} dBc leaves no room for a source offset")
    return room * pins / 2, pins


def offset_table(spec_folder, limits, run):
    """Largest offset of a DC-coupled IF source at each corner, from the run's trim and model cards."""
    samples = next(spec["samples"] for spec in limits["spec"] if spec["name"] == "carrier_leakage")
    rows = []
    for corner in CORNERS:
        worst = max(printed(spec_folder / "trim" / f"{corner}_sample_{sample}" / "command.log")["leakage_dbc"]
                    for sample in range(1, samples + 1))
        termination = read_card(spec_folder / "model" / corner / "model_card.spice")["if_input_resistance"]
        offset, pins = largest_source_offset(worst, termination)
        rows.append([corner, f"{worst:.2f} dBc", f"{termination:.1f} ohm", f"{pins * 1e3:.1f} mV",
                     f"{offset * 1e3:.2f} mV", f"{2 * offset * 1e3:.2f} mV"])
    header = ["Corner", "Trimmed leakage, worst", "IF termination a pin", "IF between the pins, peak",
              "Offset at the pins for -30 dBc", "Offset in the source"]
    return list_table(f"Largest offset of a DC-coupled IF source, {run}", header, rows, (14, 14, 12, 12, 14, 12))


def faults_table(reports, run):
    rows = []
    for configuration, report in reports.items():
        checks = report.get("checks", {})
        if "faults" not in checks:
            raise DatasheetError(f"the sign-off report of {configuration} has no faults check")
        rows += [[f"``{item['name']}``", configuration, item["status"], item["text"]]
                 for item in checks["faults"].get("items", [])]
    lines = list_table(f"Planted faults, {run}", ["Fault", "Configuration", "Status", "Result"], rows, (20, 14, 8, 58))
    for configuration, report in reports.items():
        lines.append(f"``signoff/{configuration}.toml`` ended in SIGNOFF {report.get('verdict', '?').upper()}.")
    return lines + [""]


def fill(text, blocks):
    """Replace the body of each generated block of a document, between its begin and end markers."""
    for name, (source, lines) in blocks.items():
        begin, end = f".. begin generated {name}\n", f".. end generated {name}\n"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"the document needs one generated block {name}")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        body = [f".. Written by uplink/datasheet.py from the {source}; do not edit.", "", *lines]
        text = head + begin + "\n" + "\n".join(body) + "\n" + end + tail
    return text


def main():
    parser = argparse.ArgumentParser(description="fill the datasheet's generated tables from a run")
    parser.add_argument("run_root", type=Path, help="root of the project clone that ran make test")
    parser.add_argument("document", type=Path)
    args = parser.parse_args()
    root = args.run_root
    try:
        run = f"CI run on commit {commit(root)}"
        limits = tomllib.loads(need(root / LIMITS_FILE).read_text())
        folder = root / SIGNOFF_FOLDER
        reports = {name: json.loads(need(folder.parent / name / "report.json").read_text()) for name in CONFIGURATIONS}
        blocks = {
            "characteristics": (f"sign-off table of the {run}",
                                characteristics(limits, signoff_table(folder / "spec" / "table.md"), folder / "spec", run)),
            "model": (f"model bench folders of the {run}", model_tables(folder / "spec", run)),
            "trim": (f"trim bench folders of the {run}", trim_table(folder / "spec", limits, run)),
            "offset": (f"trim and model bench folders of the {run}", offset_table(folder / "spec", limits, run)),
            "faults": (f"sign-off reports of the {run}", faults_table(reports, run)),
        }
        text = fill(need(args.document).read_text(), blocks)
    except (DatasheetError, BenchError, OSError, KeyError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
