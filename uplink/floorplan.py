# ----------------------------------------------------------------------------
# floorplan.py   Macro floorplan, its area and the wires between blocks
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from uplink import area

GAP = 6.0                  # routing channel between blocks and at the macro's edge
WIRE_FF_UM = 0.08          # metal4 of 0.6 um: 8.42 aF/um2 and 36.68 aF/um of edge
BEGIN = "* begin generated wires\n"
END = "* end generated wires\n"

# Mirror pairs carry the longer of their two lengths, since the top-level route
# must match them.
MIRRORS = (("lop", "lon"), ("dacp", "dacn"), ("core_outp", "core_outn"), ("outp", "outn"),
           ("ib_outp", "ib_outn"))

# net: (block, port), (block, port); a block of "edge" is the macro's own pin
NETS = {
    "lo":        (("edge", "lo"), ("balun", "lo")),
    "vb_lo":     (("bias", "vb_lo"), ("balun", "vb_lo")),
    "ib_balun":  (("bias", "ib_balun"), ("balun", "ib")),
    "lop":       (("balun", "lop"), ("core", "lop")),
    "lon":       (("balun", "lon"), ("core", "lon")),
    "dacp":      (("dac", "dacp"), ("core", "dacp")),
    "dacn":      (("dac", "dacn"), ("core", "dacn")),
    "core_outp": (("core", "outp"), ("outp", "in")),
    "core_outn": (("core", "outn"), ("outn", "in")),
    "outp":      (("outp", "out"), ("edge", "outp")),
    "outn":      (("outn", "out"), ("edge", "outn")),
    "ib_core":   (("bias", "ib_core"), ("core", "ib")),
    "ib_bleed":  (("bias", "ib_bleed"), ("core", "ib_bleed")),
    "ib_dac":    (("bias", "ib_dac"), ("dac", "ib")),
    "ib_outp":   (("bias", "ib_outp"), ("outp", "ib")),
    "ib_outn":   (("bias", "ib_outn"), ("outn", "ib")),
    "vptat":     (("bias", "vptat"), ("dac", "vptat")),
    "vcm_if":    (("bias", "vcm_if"), ("core", "vcm_if")),
    "vb_quad":   (("bias", "vb_quad"), ("core", "vb_quad")),
}


class FloorplanError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
class Block:
    """A block's outline and port positions in its own coordinates, flipped left to right if asked."""

    def __init__(self, name, box, ports, drawn, flip=False):
        self.name, self.drawn, self.flip = name, drawn, flip
        (x0, y0), (x1, y1) = box
        self.width, self.height = x1 - x0, y1 - y0
        self.origin = (x0, y0)
        self.ports = ports
        self.x = self.y = 0.0

    def place(self, x, y):
        """Put the outline's lower left corner at x, y of the macro."""
        self.x, self.y = x, y

    def port(self, name):
        if name not in self.ports:
            raise FloorplanError(f"{self.name} has no port {name}")
        px, py = self.ports[name]
        px, py = px - self.origin[0], py - self.origin[1]
        if self.flip:
            px = self.width - px
        return (self.x + px, self.y + py)

    @property
    def box(self):
        return (self.x, self.y, self.x + self.width, self.y + self.height)


def drawn(cell, path, flip=False):
    import gdstk

    if not Path(path).is_file():
        raise FloorplanError(f"{path}: no such layout; make gds draws it")
    cells = {item.name: item for item in gdstk.read_gds(str(path)).cells}
    if cell not in cells:
        raise FloorplanError(f"{path} has no cell {cell}")
    top = cells[cell]
    ports = {label.text: tuple(label.origin) for label in top.labels}
    return Block(cell, top.bounding_box(), ports, True, flip)


def estimated(cell, packing, ports):
    """A block not drawn yet: a square of its estimated area, every port at its top edge centre."""
    parts = area.devices(Path(f"circuits/{cell}.spice").read_text())
    size = sum(value * (area.MIM_OVERHEAD if kind == "mim" else packing) for kind, value in parts)
    side = math.sqrt(size)
    return Block(cell, ((0.0, 0.0), (side, side)), {port: (side / 2, side) for port in ports}, False)


def block(cell, packing, ports, flip=False):
    path = Path("build/gds") / f"{cell}.gds"
    if Path(f"layout/{cell}.py").is_file():
        return drawn(cell, path, flip)
    return estimated(cell, packing, ports)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def floorplan():
    """Core in the middle, output stages above it as mirror images, balun to its left at the LO
    lines, DAC to its right at the DAC lines, bias above the balun beside the output stages."""
    core = drawn("gilbert_core", "build/gds/gilbert_core.gds")
    packing = area.drawn_area("build/gds/gilbert_core.gds") / sum(
        value for _, value in area.devices(Path("circuits/gilbert_core.spice").read_text()))
    bias_ports = sorted({port for (one, two) in NETS.values() for owner, port in (one, two) if owner == "bias"})
    blocks = {
        "core": core,
        "balun": block("lo_balun", packing, ["lo", "vb_lo", "ib", "lop", "lon"]),
        "dac": block("offset_dac", packing, ["dacp", "dacn", "ib", "vptat"]),
        "outp": block("output_stage", packing, ["in", "out", "ib"]),
        "outn": block("output_stage", packing, ["in", "out", "ib"], flip=True),
        "bias": block("bias_gm", packing, bias_ports),
    }
    core.place(0.0, 0.0)
    cx0, cy0, cx1, cy1 = core.box
    lo_y = (core.port("lop")[1] + core.port("lon")[1]) / 2
    dac_y = (core.port("dacp")[1] + core.port("dacn")[1]) / 2
    middle = (cx0 + cx1) / 2

    balun, dac, bias = blocks["balun"], blocks["dac"], blocks["bias"]
    balun.place(cx0 - GAP - balun.width, lo_y - balun.height / 2)
    dac.place(cx1 + GAP, dac_y - dac.height / 2)
    blocks["outp"].place(middle - GAP / 2 - blocks["outp"].width, cy1 + GAP)
    blocks["outn"].place(middle + GAP / 2, cy1 + GAP)
    bias.place(balun.x, max(balun.y + balun.height, cy1) + GAP)

    # macro outline with its edge channel
    boxes = [item.box for item in blocks.values()]
    outline = (min(b[0] for b in boxes) - GAP, min(b[1] for b in boxes) - GAP,
               max(b[2] for b in boxes) + GAP, max(b[3] for b in boxes) + GAP)
    edge = {"lo": (outline[0], balun.port("lo")[1]),
            "outp": (blocks["outp"].port("out")[0], outline[3]),
            "outn": (blocks["outn"].port("out")[0], outline[3])}
    return blocks, outline, edge


def lengths(blocks, edge):
    """Manhattan length of every net between blocks, mirror pairs set to the longer."""
    def point(owner, port):
        return edge[port] if owner == "edge" else blocks[owner].port(port)

    found = {}
    for net, (one, two) in NETS.items():
        (x0, y0), (x1, y1) = point(*one), point(*two)
        found[net] = abs(x1 - x0) + abs(y1 - y0)
    for first, second in MIRRORS:
        found[first] = found[second] = max(found[first], found[second])
    return found


def wire_lines(found):
    lines = []
    for net, length in found.items():
        lines.append(f"Cwire_{net:<9} {net:<9} vss {length * WIRE_FF_UM:.1f}f ; {length:.0f} um")
    return lines


def fill(text, lines):
    """The top level with its generated wire block replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise FloorplanError("the top level needs one generated wire block")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = ["* Written by uplink/floorplan.py (make floorplan) from the drawn blocks; do not edit.", *lines]
    return head + BEGIN + "\n".join(body) + "\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description="floorplan of the macro and its wires between blocks")
    parser.add_argument("--write", type=Path, help="top-level netlist whose wire block is rewritten")
    args = parser.parse_args()
    try:
        blocks, outline, edge = floorplan()
        found = lengths(blocks, edge)
        if args.write:
            args.write.write_text(fill(args.write.read_text(), wire_lines(found)))
    except (FloorplanError, area.AreaError, OSError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1

    print(f"{'block':<8}{'cell':<14}{'x':>8}{'y':>8}{'width':>8}{'height':>8}  view")
    for name, item in blocks.items():
        view = "drawn" if item.drawn else "estimate"
        print(f"{name:<8}{item.name:<14}{item.x:8.1f}{item.y:8.1f}{item.width:8.1f}{item.height:8.1f}  {view}")
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    print(f"macro_width_um = {width:.1f}")
    print(f"macro_height_um = {height:.1f}")
    print(f"macro_area_um2 = {width * height:.0f}")
    for line in wire_lines(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
