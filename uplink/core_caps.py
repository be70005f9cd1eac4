# ----------------------------------------------------------------------------
# core_caps.py   Matched-pair capacitance of the extracted Gilbert core
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = (("dacp", "dacn"), ("lop", "lon"))
OUTPUTS = ("outp", "outn")
MIRROR = {"dacp": "dacn", "lop": "lon", "ifp": "ifn", "outp": "outn"}
MIRROR.update({second: first for first, second in list(MIRROR.items())})
LIMIT_FF = 0.5

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(path):
    """Summed capacitance in fF between each pair of nets of a flat netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    table = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        try:
            if len(fields) < 4 or fields[1] == fields[2]:
                raise ValueError(line)
            value = farads(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot read capacitor: {line.strip()}") from None
        table[frozenset(fields[1:3])] += value * 1e15
    return table


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def mirror(net):
    return MIRROR.get(net, net)


def neighbours(table, net):
    return {other for nets in table for other in nets if net in nets and other != net}


def compare(table, first, second):
    """Rows of (net, first fF, second fF): each coupling of first against the
    mirrored coupling of second, then the mutual and the totals."""
    for net in (first, second):
        if not neighbours(table, net):
            raise NetlistError(f"net {net} is not in the netlist")
    others = (neighbours(table, first) | {mirror(net) for net in neighbours(table, second)}) - {first, second}
    rows = [(other, table.get(frozenset((first, other)), 0.0),
             table.get(frozenset((second, mirror(other))), 0.0)) for other in sorted(others)]
    mutual = table.get(frozenset((first, second)), 0.0)
    rows.append((f"{first}/{second}", mutual, mutual))
    totals = [sum(value for nets, value in table.items() if net in nets) for net in (first, second)]
    rows.append(("total", *totals))
    return rows


def lo_to_output(table, output):
    """Coupling of lop and of lon to one output, whose difference is LO leakage there."""
    if not neighbours(table, output):
        raise NetlistError(f"net {output} is not in the netlist")
    return (table.get(frozenset((output, "lop")), 0.0), table.get(frozenset((output, "lon")), 0.0))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the core's matched pairs")
    parser.add_argument("netlist", help="build/extracted/gilbert_core.spice")
    args = parser.parse_args(argv)
    try:
        table = capacitors(args.netlist)
        results = {pair: compare(table, *pair) for pair in PAIRS}
        outputs = {output: lo_to_output(table, output) for output in OUTPUTS}
    except NetlistError as error:
        print(f"core_caps: {error}", file=sys.stderr)
        return 2

    status = 0
    for (first, second), rows in results.items():
        width = max(12, *(len(net) for net, _, _ in rows))
        print(f"{first + ' to':<{width}} {'fF':>8}   {second + ' to':<{width}} {'fF':>8} {'diff':>7}")
        for net, one, other in rows:
            difference = one - other
            mirrored = net if net in ("total", f"{first}/{second}") else mirror(net)
            flag = "  over" if abs(difference) > LIMIT_FF else ""
            print(f"{net:<{width}} {one:8.2f}   {mirrored:<{width}} {other:8.2f} {difference:+7.2f}{flag}")
            if abs(difference) > LIMIT_FF:
                print(f"core_caps: {first} to {net} and {second} to {mirrored} differ by "
                      f"{abs(difference):.2f} fF, more than {LIMIT_FF} fF", file=sys.stderr)
                status = 1
        print()
    print(f"{'output':<12} {'lop fF':>8} {'lon fF':>8} {'diff':>7}")
    for output, (from_lop, from_lon) in outputs.items():
        difference = from_lop - from_lon
        flag = "  over" if abs(difference) > LIMIT_FF else ""
        print(f"{output:<12} {from_lop:8.3f} {from_lon:8.3f} {difference:+7.3f}{flag}")
        if abs(difference) > LIMIT_FF:
            print(f"core_caps: lop and lon couple to {output} {abs(difference):.3f} fF apart, "
                  f"more than {LIMIT_FF} fF", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
