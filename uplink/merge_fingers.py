# ----------------------------------------------------------------------------
# merge_fingers.py   Parallel MOSFET fingers of an extracted netlist merged
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from uplink import wells

SUMMED = ("w", "ad", "as", "pd", "ps")
MOSFET_PREFIX = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parameters(words, number):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"line {number}: {word!r} is not name=value")
        values[name.lower()] = value
    return values


SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def number(text, line):
    """A SPICE number, with its scale suffix."""
    lowered = text.lower()
    for suffix, factor in SCALE:
        if lowered.endswith(suffix):
            mantissa, scale = lowered[:-len(suffix)], factor
            break
    else:
        mantissa, scale = lowered, 1.0
    try:
        return float(mantissa) * scale
    except ValueError:
        raise NetlistError(f"line {line}: {text!r} is not a number") from None


def merge(text):
    """Each set of MOSFET fingers that share model, nets and length becomes one device.

    Width, junction areas and perimeters add up and nf counts the fingers, so the kit's
    model sees the total width, as a schematic device with nf does. Drain and source
    may come out of the extraction either way round, so they are matched as a pair and
    each finger's junctions are added to the net that they lie on.
    """
    output = []
    groups = {}
    for line_number, line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith(MOSFET_PREFIX):
            output.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        values = parameters(words[6:], line_number)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"line {line_number}: {name} has no w or l")
        for key in ("m", "mult"):
            if key in values and number(values[key], line_number) != 1:
                raise NetlistError(f"line {line_number}: {name} carries {key}={values[key]}")
        fingers = int(number(values.get("nf", "1"), line_number))
        other = tuple(sorted((key, value) for key, value in values.items()
                             if key not in SUMMED + ("nf", "m", "mult")))
        key = (model, gate, body, frozenset((drain, source)), other)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "other": other, "model": model,
                           "gate": gate, "body": body, "place": len(output)}
            output.append(None)
        group = groups[key]
        group["fingers"] += fingers
        # A finger written source first gives its drain junction to the group's source net.
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["drain"] else {}
        for item in SUMMED:
            if item in values:
                group["sums"][swap.get(item, item)] += number(values[item], line_number)

    for group in groups.values():
        sums = " ".join(f"{item}={group['sums'][item]:.6g}" for item in SUMMED)
        other = " ".join(f"{key}={value}" for key, value in group["other"])
        output[group["place"]] = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                                  f"{group['body']} {group['model']} {sums} nf={group['fingers']} {other}").rstrip()
    return "\n".join(output) + "\n", len(groups)


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOSFET fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--wells", help="isolated p-wells of the layout, one line a well: net, area, edge")
    args = parser.parse_args()
    try:
        text = Path(args.netlist).read_text()
        merged, devices = merge(text)
        added = []
        if args.wells:
            merged, added = wells.add_wells(merged, wells.read_wells(args.wells))
    except (OSError, NetlistError, wells.WellError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    if devices == 0:
        print(f"merge_fingers: {args.netlist} holds no MOSFET", file=sys.stderr)
        return 2
    Path(args.output).write_text(f"* merged from {args.netlist} by uplink/merge_fingers.py\n" + merged)
    print(f"merge_fingers: {devices} devices written to {args.output}")
    for line in added:
        print(f"merge_fingers: p-well estimate {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
