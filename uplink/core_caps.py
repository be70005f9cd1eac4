# ----------------------------------------------------------------------------
# core_caps.py   Matched-pair capacitance of the extracted Gilbert core
# ----------------------------------------------------------------------------
import argparse
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = (("dacp", "dacn"), ("lop", "lon"))
GROUND = "vss"
LIMIT_FF = 0.5


def capacitors(path):
    """Summed capacitance in fF between each pair of nets of a flat netlist."""
    table = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        try:
            farads = float(fields[3])
        except ValueError:
            continue
        table[frozenset(fields[1:3])] += farads * 1e15
    return table


def main():
    parser = argparse.ArgumentParser(description="capacitance of the core's matched pairs")
    parser.add_argument("netlist", help="build/extracted/gilbert_core.spice")
    args = parser.parse_args()
    table = capacitors(args.netlist)

    def total(net):
        return sum(value for nets, value in table.items() if net in nets and len(nets) == 2)

    status = 0
    print(f"{'pair':<10} {'ground fF':>19} {'total fF':>19} {'mutual fF':>10} {'ground diff':>12}")
    for first, second in PAIRS:
        ground = [table[frozenset((net, GROUND))] for net in (first, second)]
        whole = [total(net) for net in (first, second)]
        difference = abs(ground[0] - ground[1])
        print(f"{first + '/' + second:<10} {ground[0]:9.2f} {ground[1]:9.2f} {whole[0]:9.2f} {whole[1]:9.2f} "
              f"{table[frozenset((first, second))]:10.2f} {difference:12.2f}")
        if difference > LIMIT_FF:
            print(f"core_caps: {first} and {second} differ by {difference:.2f} fF to ground, "
                  f"more than {LIMIT_FF} fF", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
