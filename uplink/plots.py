# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from the result folders of a run
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import PolyCollection
from matplotlib.figure import Figure
from matplotlib.patches import Patch

from uplink import post, spectrum

SPEC_FOLDER = Path("build/signoff/upconverter/spec")
DRAWN_BLOCKS = ("bias_gm", "gilbert_core", "lo_balun", "offset_dac", "output_stage")
LIMITS_FILE = Path("signoff/upconverter.limits.toml")

F_RF          = (824e6, 836e6, 849e6)
WAKE_STEP     = 5e-9
LEVEL_COLUMNS = ("if_available_dbm", "output_dbm")
VALUE_COLUMNS = ("row", "where", "value")

FIGURE_SIZE = (8.0, 5.0)
DPI         = 100
COLOURS     = ("tab:blue", "tab:orange", "tab:green")
MARKERS     = ("o", "s", "^")
LINES       = ("-", "--", "-.")
LIMIT_STYLE = {"color": "tab:red", "linewidth": 1.2}

# name, GDS layer, datatype, colour, drawn bottom to top
LAYERS = (
    ("dnwell", 64, 18, "#c8c8c8"),
    ("nwell",  64, 20, "#e8d8a0"),
    ("diff",   65, 20, "#3cb043"),
    ("tap",    65, 44, "#1e6f28"),
    ("poly",   66, 20, "#d62728"),
    ("li1",    67, 20, "#9467bd"),
    ("mcon",   67, 44, "#3b1f5c"),
    ("met1",   68, 20, "#1f77b4"),
    ("via",    68, 44, "#0b2f4f"),
    ("met2",   69, 20, "#e377c2"),
    ("via2",   69, 44, "#7a1f5c"),
    ("met3",   70, 20, "#17becf"),
)


class PlotError(RuntimeError):
    """An input of the plots that is missing, incomplete or garbled."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def need_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def run_commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"git: {error}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"{root}: no commit to name the run by ({result.stderr.strip()})")
    return result.stdout.strip()


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{place}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{place}: not a finite number: {text!r}")
    return value


def read_table(path, columns):
    """Rows of a CSV file as (line number, fields by column), every named column present."""
    with need_file(path).open(newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        missing = [name for name in columns if name not in header]
        if missing:
            raise PlotError(f"{path}:1: no column {', '.join(missing)} in the header")
        rows = []
        for fields in reader:
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{reader.line_num}: {len(fields)} fields where the header names {len(header)}")
            rows.append((reader.line_num, dict(zip(header, (field.strip() for field in fields)))))
    return rows


def read_limits(path):
    try:
        config = tomllib.loads(need_file(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    if len(corners) != len(COLOURS):
        raise PlotError(f"{path}: {len(corners)} corners where the plots draw {len(COLOURS)}")
    rows = {spec["name"]: spec for spec in config.get("spec", [])}

    def bound(name, key):
        if key not in rows.get(name, {}):
            raise PlotError(f"{path}: no {key} limit for {name}")
        return float(rows[name][key])

    if "samples" not in rows.get("carrier_leakage", {}):
        raise PlotError(f"{path}: no sample count for carrier_leakage")
    return {
        "corners":   corners,
        "samples":   int(rows["carrier_leakage"]["samples"]),
        "gain":      bound("conversion_gain", "min"),
        "leakage":   bound("carrier_leakage", "max"),
        "stretch":   bound("carrier_leakage_stretch", "max"),
        "p1db":      bound("output_p1db", "min"),
        "wake":      bound("wake_time", "max"),
    }


def figures_of(rows, path, name, pattern):
    """Values of one row of values.csv keyed by the groups of its where column."""
    found = {}
    for line, fields in rows:
        if fields["row"] != name:
            continue
        match = re.fullmatch(pattern, fields["where"])
        if not match:
            raise PlotError(f"{path}:{line}: cannot read where {fields['where']!r} of {name}")
        key = match.groups()
        if key in found:
            raise PlotError(f"{path}:{line}: {name} at {fields['where']} is given twice")
        found[key] = number(fields["value"], f"{path}:{line}")
    return found


def read_gain(rows, path, corners):
    raw = figures_of(rows, path, "conversion_gain", r"(\S+) f_rf=(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)")
    found = {(corner, round(float(text))): value for (corner, text), value in raw.items()}
    gain = {}
    for corner in corners:
        for frequency in F_RF:
            key = (corner, round(frequency))
            if key not in found:
                raise PlotError(f"{path}: no conversion_gain at {corner} f_rf={frequency:.1f}")
        gain[corner] = np.array([found[(corner, round(frequency))] for frequency in F_RF])
    return gain


def read_leakage(rows, path, corners, samples):
    leakage = {}
    for name in ("carrier_leakage_untrimmed", "carrier_leakage"):
        found = figures_of(rows, path, name, r"(\S+) sample (\d+)")
        for corner in corners:
            keys = [(corner, str(sample)) for sample in range(1, samples + 1)]
            missing = [key[1] for key in keys if key not in found]
            if missing:
                raise PlotError(f"{path}: no {name} at {corner} for sample {', '.join(missing)}")
            leakage[name, corner] = np.array([found[key] for key in keys])
    return leakage


def read_levels(path, least):
    rows = read_table(path, LEVEL_COLUMNS)
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} levels where at least {least} are needed")
    points = np.array([[number(fields[column], f"{path}:{line}") for column in LEVEL_COLUMNS]
                       for line, fields in rows])
    return points[np.argsort(points[:, 0])]


def read_wake(path):
    """Output RMS over one IF period, sliding, in dB against the settled level of the wake bench."""
    columns = spectrum.read_waveform(path)
    if "vout" not in columns:
        raise PlotError(f"{path}: no vout column")
    time, vout = columns["time"], columns["vout"]
    if time[-1] - time[0] < post.SETTLED_WINDOW + post.WAKE_SLOT:
        raise PlotError(f"{path}: {time[-1] - time[0]:.3g} s is too short for the settled window")
    settled = spectrum.rms(time, vout, time[-1] - post.SETTLED_WINDOW, time[-1])
    if settled <= 0:
        raise PlotError(f"{path}: the output never carried a signal")
    starts = np.arange(time[0], time[-1] - post.WAKE_SLOT, WAKE_STEP)
    levels = np.array([spectrum.rms(time, vout, start, start + post.WAKE_SLOT) for start in starts])
    relative = 20 * np.log10(np.maximum(levels / settled, 1e-3))
    return starts + post.WAKE_SLOT / 2, relative


def read_layout(path, top_cell):
    try:
        library = gdstk.read_gds(str(need_file(path)))
    except (OSError, RuntimeError) as error:
        raise PlotError(f"{path}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if top_cell not in cells:
        raise PlotError(f"{path}: no cell {top_cell}")
    cell = cells[top_cell]
    scale = library.unit / 1e-6
    shapes = {}
    for name, layer, datatype, _ in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            shapes[name] = [polygon.points * scale for polygon in polygons]
    if not shapes:
        raise PlotError(f"{path}: {top_cell} has no shapes on the drawn layers")
    box = cell.bounding_box()
    return shapes, np.array(box) * scale


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure(size=FIGURE_SIZE):
    figure = Figure(figsize=size, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.add_subplot()


def save(figure, path, footer):
    figure.text(0.985, 0.01, footer, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "uplink/plots.py", "Source": footer})


def plot_gain(path, gain, limits, footer):
    figure, axes = new_figure()
    megahertz = np.array(F_RF) / 1e6
    for corner, colour, marker, line in zip(limits["corners"], COLOURS, MARKERS, LINES):
        axes.plot(megahertz, gain[corner], marker=marker, linestyle=line, color=colour, label=corner)
    axes.axhline(limits["gain"], **LIMIT_STYLE, label=f"limit, at least {limits['gain']:g} dB")
    axes.set_xticks(megahertz)
    axes.set_ylim(min(0, min(values.min() for values in gain.values()) - 1),
                  max(values.max() for values in gain.values()) + 2)
    axes.set_xlabel("RF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, upper sideband")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path, footer)


def plot_leakage(path, leakage, limits, footer):
    figure, axes = new_figure()
    offset = 0.18
    for index, (corner, colour) in enumerate(zip(limits["corners"], COLOURS)):
        before = leakage["carrier_leakage_untrimmed", corner]
        after = leakage["carrier_leakage", corner]

        # each die's pair joined, spread a little so the points stay apart
        spread = np.linspace(-0.06, 0.06, len(before))
        for shift, untrimmed, trimmed in zip(spread, before, after):
            axes.plot([index - offset + shift, index + offset + shift], [untrimmed, trimmed],
                      color="0.75", linewidth=0.6, zorder=1)
        axes.scatter(index - offset + spread, before, s=18, facecolors="none", edgecolors=colour, zorder=2,
                     label="before trim" if index == 0 else None)
        axes.scatter(index + offset + spread, after, s=18, color=colour, zorder=2,
                     label="after trim" if index == 0 else None)

    axes.axhline(limits["leakage"], **LIMIT_STYLE, label=f"limit, at most {limits['leakage']:g} dBc")
    axes.axhline(limits["stretch"], **LIMIT_STYLE, linestyle="--",
                 label=f"stretch goal, {limits['stretch']:g} dBc")
    axes.set_xticks(range(len(limits["corners"])), limits["corners"])
    axes.set_xlim(-0.6, len(limits["corners"]) - 0.4)
    every = np.concatenate(list(leakage.values()))
    axes.set_ylim(every.min() - 3, max(every.max(), limits["leakage"]) + 3)
    axes.set_ylabel("LO leakage over the upper sideband (dBc)")
    axes.set_title(f"Carrier leakage before and after trim, {limits['samples']} mismatch samples at each corner")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path, footer)


def plot_compression(path, levels, limits, footer):
    figure, axes = new_figure()
    for corner, colour, marker, line in zip(limits["corners"], COLOURS, MARKERS, LINES):
        sweep, points = levels[corner]
        axes.plot(sweep[:, 0], sweep[:, 1], linestyle=line, color=colour, label=f"{corner} model")
        axes.plot(points[:, 0], points[:, 1], marker=marker, linestyle="none", color=colour,
                  markerfacecolor="none", label=f"{corner} transistors")
    axes.axhline(limits["p1db"], **LIMIT_STYLE, linestyle="--",
                 label=f"least output 1 dB compression, {limits['p1db']:g} dBm")
    axes.set_xlabel("available IF power (dBm)")
    axes.set_ylabel("upper-sideband output (dBm into 100 ohm differential)")
    axes.set_title("Output compression, upper sideband")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path, footer)


def plot_wake(path, wake, limits, footer):
    figure, axes = new_figure()
    axes.axhspan(-1, 1, color="0.88", label="within 1 dB of settled")
    for corner, colour, line in zip(limits["corners"], COLOURS, LINES):
        time, relative = wake[corner]
        axes.plot(time * 1e6, relative, linestyle=line, color=colour, linewidth=1.2, label=corner)
    edge = post.WAKE_EDGE * 1e6
    axes.axvline(edge, color="0.3", linestyle=":", linewidth=1.0, label="enable rises")
    axes.axvline(edge + limits["wake"], **LIMIT_STYLE, linestyle="--",
                 label=f"limit, {limits['wake']:g} us after enable")
    axes.set_xlim(0, None)
    axes.set_ylim(-20, 4)
    axes.set_xlabel("time (us)")
    axes.set_ylabel(f"output RMS over {post.WAKE_SLOT * 1e9:.0f} ns, against settled (dB)")
    axes.set_title("Wake from enable, bias starting from zero")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    save(figure, path, footer)


def plot_layout(path, name, layout, footer):
    shapes, box = layout
    figure, axes = new_figure((5.6, 6.0))
    handles = []
    for layer, _, _, colour in LAYERS:
        if layer not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=0.55))
        handles.append(Patch(facecolor=colour, alpha=0.55, label=layer))
    (left, bottom), (right, top) = box
    width, height = right - left, top - bottom
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {width:.1f} x {height:.1f} um, {width * height:.0f} um²")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=8)
    save(figure, path, footer)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the result folders of a CI run")
    parser.add_argument("run_root", help="project clone after make test")
    parser.add_argument("out_dir", help="folder for the PNG files")
    args = parser.parse_args()
    root = Path(args.run_root)
    out = Path(args.out_dir)
    spec = root / SPEC_FOLDER

    # every input is read before any plot is written
    try:
        commit = run_commit(root)
        limits = read_limits(root / LIMITS_FILE)
        corners = limits["corners"]
        values_path = spec / "values.csv"
        rows = read_table(values_path, VALUE_COLUMNS)
        gain = read_gain(rows, values_path, corners)
        leakage = read_leakage(rows, values_path, corners, limits["samples"])
        levels = {corner: (read_levels(spec / "model" / corner / "model_sweep.csv", 2),
                           read_levels(spec / "model" / corner / "transistor_points.csv", 1))
                  for corner in corners}
        wake = {corner: read_wake(spec / "wake" / corner / "wake.txt") for corner in corners}
        layouts = {block: read_layout(root / "build" / "gds" / f"{block}.gds", block) for block in DRAWN_BLOCKS}
    except (PlotError, spectrum.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    transistors = f"CI run on commit {commit}, every block extracted"
    out.mkdir(parents=True, exist_ok=True)
    plot_gain(out / "conversion_gain.png", gain, limits, transistors)
    plot_leakage(out / "carrier_leakage.png", leakage, limits, transistors)
    plot_compression(out / "output_compression.png", levels, limits,
                     f"model (Verilog-A) and transistor runs, CI run on commit {commit}")
    plot_wake(out / "wake.png", wake, limits, transistors)
    for block, layout in layouts.items():
        plot_layout(out / f"{block}_layout.png", block, layout, f"drawn layout, commit {commit}")
    for name in ("conversion_gain", "carrier_leakage", "output_compression", "wake", *(f"{block}_layout" for block in DRAWN_BLOCKS)):
        print(out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
