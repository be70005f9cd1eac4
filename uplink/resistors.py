# ----------------------------------------------------------------------------
# resistors.py   Drawn resistors against their schematic devices
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from uplink.header import header
from uplink.merge_fingers import NetlistError, logical_lines, number, parameters

RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
TOLERANCE = 0.02


def resistors(text, cell):
    """Kit resistors of one subcircuit: (name, a, b, model, w, l, copies)."""
    found = []
    inside = False
    for line_number, line in logical_lines(text):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if RESISTOR.fullmatch(word)), None)
        if model is None:
            continue
        position = words.index(model)
        if position != 4:
            raise NetlistError(f"line {line_number}: {words[0]} is not a three-terminal kit resistor")
        values = parameters(words[5:], line_number)
        if "l" not in values:
            raise NetlistError(f"line {line_number}: {words[0]} has no l")
        width = number(values["w"], line_number) if "w" in values else None
        copies = number(values.get("m", values.get("mult", "1")), line_number)
        found.append((words[0], words[1], words[2], model, width, number(values["l"], line_number), copies))
    if not found:
        raise NetlistError(f"no kit resistor in subcircuit {cell}")
    return found


def kit_values(devices, folder):
    """Resistance of each distinct (model, w, l) from the kit's tt model, by one ngspice run."""
    distinct = sorted({(model, width, length) for _, _, _, model, width, length, _ in devices},
                      key=lambda item: (item[0], item[1] or 0, item[2]))
    lines = ["* kit resistor values", header("tt", 1.8, 27.0), "vtop top 0 1"]
    for index, (model, width, length) in enumerate(distinct):
        size = (f"w={width:g} " if width is not None else "") + f"l={length:g}"
        lines += [f"vsense{index} top r{index} 0", f"xr{index} r{index} 0 0 {model} {size}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vsense{index})" for index in range(len(distinct))]
    lines += [".endc", ".end"]
    deck = Path(folder) / "resistors.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    currents = {}
    for match in re.finditer(r"i\(vsense(\d+)\)\s*=\s*([-+0-9.eE]+)", result.stdout):
        currents[int(match.group(1))] = float(match.group(2))
    if result.returncode != 0 or len(currents) != len(distinct):
        raise NetlistError(f"ngspice did not give every resistor's current; see {deck}")
    return {item: 1.0 / currents[index] for index, item in enumerate(distinct)}


def equivalent(network, a, b):
    """Resistance between two nets of a resistor network, by its conductance matrix."""
    links = {}
    for _, x, y, _ in network:
        links.setdefault(x, set()).add(y)
        links.setdefault(y, set()).add(x)
    reached, frontier = {a}, [a]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if a not in links or b not in reached:
        raise NetlistError(f"no resistor path between {a} and {b}")

    # ground b and solve for the voltage that one ampere into a makes
    nets = sorted(reached - {b})
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for _, x, y, ohms in network:
        for near, far in ((x, y), (y, x)):
            if near in index:
                matrix[index[near], index[near]] += 1 / ohms
                if far in index:
                    matrix[index[near], index[far]] -= 1 / ohms
    drive = np.zeros(len(nets))
    drive[index[a]] = 1.0
    return float(np.linalg.solve(matrix, drive)[index[a]])


def groups(network):
    """Nets of each connected group of resistors."""
    found = []
    for _, a, b, _ in network:
        joined = [group for group in found if a in group or b in group]
        merged = {a, b}.union(*joined)
        found = [group for group in found if group not in joined] + [merged]
    return found


def network(devices, values):
    return [(name, a, b, values[(model, width, length)] / copies)
            for name, a, b, model, width, length, copies in devices]


def compare(schematic_text, extracted_text, cell, folder):
    """Each schematic resistor's terminal pair: schematic ohms, drawn ohms, relative error."""
    drawn = resistors(extracted_text, cell)
    wanted = resistors(schematic_text, cell)
    values = kit_values(drawn + wanted, folder)
    drawn_network, wanted_network = network(drawn, values), network(wanted, values)
    # A chain's inner nets get other names in the extraction, so each group of
    # schematic resistors is compared between the nets that the extraction shares.
    shared = set(extracted_text.split())
    pairs = set()
    for group in groups(wanted_network):
        anchors = sorted(net for net in group if net in shared)
        pairs.update((a, b) for index, a in enumerate(anchors) for b in anchors[index + 1:])
    rows = []
    for pair in sorted(pairs):
        target = equivalent(wanted_network, *pair)
        actual = equivalent(drawn_network, *pair)
        rows.append((pair, target, actual, actual / target - 1))
    return rows


def main():
    if len(sys.argv) != 4:
        print("usage: python3 -m uplink.resistors SCHEMATIC EXTRACTED CELL", file=sys.stderr)
        return 2
    schematic, extracted, cell = sys.argv[1:]
    status = 0
    try:
        with tempfile.TemporaryDirectory() as folder:
            rows = compare(Path(schematic).read_text(), Path(extracted).read_text(), cell, folder)
    except (OSError, NetlistError) as error:
        print(f"resistors: {error}", file=sys.stderr)
        return 2
    for (a, b), target, actual, error in rows:
        verdict = "ok" if abs(error) <= TOLERANCE else "OFF"
        status |= verdict != "ok"
        print(f"{cell} {a}-{b}: schematic {target:.1f} ohm, drawn {actual:.1f} ohm, {100 * error:+.2f} % {verdict}")
    return status


if __name__ == "__main__":
    sys.exit(main())
