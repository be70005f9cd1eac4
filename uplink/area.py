# ----------------------------------------------------------------------------
# area.py   Estimate of the macro's area from its netlists
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

BLOCKS = {"bias_gm": 1, "lo_balun": 1, "offset_dac": 1, "output_stage": 2}
DRAWN = "gilbert_core"
DIFFUSION_LENGTH = 0.6
MIM_OVERHEAD = 1.2


class AreaError(RuntimeError):
    pass


def devices(text):
    """(kind, drawn area in um2) of each kit device: MOS gate plus diffusion, resistor body, MIM plate."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None or "diode" in model:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            count = float(values.get("mult", values.get("m", 1)))
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise AreaError(f"no plain w and l in {line.strip()[:70]!r}") from None
        if "fet" in model:
            found.append(("mos", width * (length + DIFFUSION_LENGTH) * count))
        elif "cap_mim" in model:
            found.append(("mim", width * length * count))
        elif "res" in model:
            found.append(("res", width * length * count))
        else:
            raise AreaError(f"no area rule for {model}")
    return found


def drawn_area(path):
    import gdstk

    if not Path(path).is_file():
        raise AreaError(f"{path}: no such layout; make gds draws it")
    cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    if DRAWN not in cells:
        raise AreaError(f"{path} has no cell {DRAWN}")
    (left, bottom), (right, top) = cells[DRAWN].bounding_box()
    return (right - left) * (top - bottom)


def main():
    parser = argparse.ArgumentParser(description="estimate the macro's area from the drawn core's")
    parser.add_argument("layout", help="GDS of the drawn Gilbert core")
    args = parser.parse_args()
    try:
        drawn = drawn_area(args.layout)
        core = sum(area for _, area in devices(Path(f"circuits/{DRAWN}.spice").read_text()))

        # every device but the MIM capacitors packed as densely as in the drawn core
        packing = drawn / core
        rows = []
        for block, copies in BLOCKS.items():
            parts = devices(Path(f"circuits/{block}.spice").read_text())
            mim = sum(area for kind, area in parts if kind == "mim") * copies
            other = sum(area for kind, area in parts if kind != "mim") * copies
            rows.append((block, copies, other, mim, other * packing + mim * MIM_OVERHEAD))
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"{DRAWN}: {core:.0f} um2 of devices in {drawn:.0f} um2 drawn, packing {packing:.2f}")
    print(f"{'block':<14}{'copies':>7}{'devices':>10}{'MIM':>10}{'estimate':>10}")
    for block, copies, other, mim, estimate in rows:
        print(f"{block:<14}{copies:>7}{other:>10.0f}{mim:>10.0f}{estimate:>10.0f}")
    total = drawn + sum(row[4] for row in rows)
    print(f"macro_area_estimate_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
