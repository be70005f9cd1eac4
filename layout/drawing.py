# ----------------------------------------------------------------------------
# drawing.py   Kit device placement and wiring shared by block layouts
# ----------------------------------------------------------------------------
import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut size, cut space, lower enclosure, upper enclosure
VIA = {
    "via1": (0.15, 0.17, 0.085, 0.085, "m1", "m2"),
    "via2": (0.20, 0.20, 0.085, 0.085, "m2", "m3"),
    "via3": (0.20, 0.20, 0.09, 0.09, "m3", "m4"),
}
SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}
STUB = 0.5          # metal3 stub width
BUS = 0.6           # metal4 bus width
BUS_PITCH = 1.3
GAP = 0.4           # between guard rings
ROW_GAP = 0.8       # between a row and a channel


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Kit devices from Magic
# ----------------------------------------------------------------------------
def generate_devices(block, devices):
    """Draw each kit device of one block with Magic, into its own folder."""
    device_dir = os.path.join(BUILD, block + "_devices")
    os.makedirs(device_dir, exist_ok=True)
    listing = os.path.join(BUILD, block + "_devices.list")
    with open(listing, "w") as handle:
        for cell, (generator, width, length, fingers, _) in devices.items():
            handle.write(f"{cell} {generator} w {width} l {length} nf {fingers} "
                         "viagl 100 viagr 100\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/magic/sky130A.magicrc")
    environment = dict(os.environ, DEVICE_LIST=listing, DEVICE_DIR=device_dir)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                    os.path.join(ROOT, "layout", "devices.tcl")],
                   env=environment, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL, check=True)


class Cell:
    """A generated device with its metal1 terminals sorted out."""

    def __init__(self, library, name, device_dir, prefix):
        source = gdstk.read_gds(os.path.join(device_dir, name + ".gds"))
        self.cell = source.top_level()[0]
        self.cell.name = prefix + name
        library.add(self.cell)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        metal = [p.bounding_box() for p in self.cell.get_polygons()
                 if (p.layer, p.datatype) == LAYER["m1"]]
        height = self.y1 - self.y0
        tall = [b for b in metal if b[1][1] - b[0][1] > 0.75 * height]
        self.ring = [min(tall, key=lambda b: b[0][0]), max(tall, key=lambda b: b[0][0])]
        rest = [b for b in metal if b not in self.ring]
        self.stripes = sorted([b for b in rest if b[0][1] < 0 < b[1][1]],
                              key=lambda b: b[0][0])
        self.top = sorted([b for b in rest if b[0][1] > 0], key=lambda b: b[0][0])
        self.bottom = sorted([b for b in rest if b[1][1] < 0], key=lambda b: b[0][0])
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0


# ----------------------------------------------------------------------------
# Drawing with net bookkeeping
# ----------------------------------------------------------------------------
class Layout:
    """One block's top cell. Each device cell is named with the block's prefix."""

    def __init__(self, block, devices, prefix):
        self.block, self.devices, self.prefix = block, devices, prefix
        self.device_dir = os.path.join(BUILD, block + "_devices")
        self.library = gdstk.Library(block, unit=1e-6, precision=5e-9)
        self.top = gdstk.Cell(block)
        self.library.add(self.top)
        self.shapes = {name: [] for name in SPACE}
        self.cells = {}
        self.wells = []

    def well(self, net, box):
        """Record an isolated p-well over deep n-well, for its junction estimate."""
        width, height = box[2] - box[0], box[3] - box[1]
        self.wells.append((net, width * height, 2 * (width + height)))

    def load(self):
        """Read every generated device cell of the block."""
        for name in self.devices:
            self.cells[name] = Cell(self.library, name, self.device_dir, self.prefix)
        return self.cells

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        if layer in self.shapes and net is not None:
            gap = SPACE[layer] - 1e-6
            for other, (a0, b0, a1, b1) in self.shapes[layer]:
                if other != net and x0 < a1 + gap and a0 < x1 + gap \
                        and y0 < b1 + gap and b0 < y1 + gap:
                    raise RuntimeError(f"{layer} {net} at ({x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}) "
                                       f"meets {other} at ({a0:.3f} {b0:.3f} {a1:.3f} {b1:.3f})")
            self.shapes[layer].append((net, (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def via(self, kind, x0, y0, x1, y1, net=None):
        """Fill a rectangle with cuts, both metals covering it."""
        size, space, low, high, lower, upper = VIA[kind]
        enclosure = max(low, high)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * enclosure + space) / (size + space)))
        rows = max(1, int((y1 - y0 - 2 * enclosure + space) / (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                cx = snap(left + column * (size + space))
                cy = snap(bottom + row * (size + space))
                self.top.add(gdstk.rectangle((cx, cy), (cx + size, cy + size), *LAYER[kind]))
        self.rect(lower, x0, y0, x1, y1, net)
        self.rect(upper, x0, y0, x1, y1, net)

    def place(self, name, x, y):
        if name not in self.cells:
            self.cells[name] = Cell(self.library, name, self.device_dir, self.prefix)
        cell = self.cells[name]
        self.top.add(gdstk.Reference(cell.cell, (snap(x), snap(y))))
        device = Device(self, cell, snap(x), snap(y))
        if self.devices[name][0].endswith("fet_01v8"):
            device.join_pads()
        return device

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0],
                                 texttype=LABEL[layer][1]))
        self.top.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1),
                                     (snap(x) + 0.1, snap(y) + 0.1), *PIN[layer]))


class Device:
    """One placed device. Terminals come out as metal2 rectangles."""

    def __init__(self, layout, cell, x, y):
        self.layout, self.cell, self.x, self.y = layout, cell, x, y

    def box(self, b):
        return (b[0][0] + self.x, b[0][1] + self.y, b[1][0] + self.x, b[1][1] + self.y)

    @property
    def left(self):
        return self.x + self.cell.x0

    @property
    def right(self):
        return self.x + self.cell.x1

    @property
    def bottom(self):
        return self.y + self.cell.y0

    @property
    def top(self):
        return self.y + self.cell.y1

    def join_pads(self):
        """Metal1 along each row of gate contacts; a lone contact is under the area rule."""
        for pads in (self.cell.top, self.cell.bottom):
            boxes = [self.box(b) for b in pads]
            left, right = min(b[0] for b in boxes), max(b[2] for b in boxes)
            if right - left < 0.38:
                middle = (left + right) / 2
                left, right = middle - 0.19, middle + 0.19
            self.layout.rect("m1", left, boxes[0][1], right, boxes[0][3])

    def gate(self, net, side="top", x0=None, x1=None):
        """Strap the gate contacts of one side and bring them up to metal2."""
        pads = [self.box(b) for b in (self.cell.top if side == "top" else self.cell.bottom)]
        left = min(p[0] for p in pads)
        right = max(p[2] for p in pads)
        if right - left < 0.34:
            middle = (left + right) / 2
            left, right = middle - 0.17, middle + 0.17
        if side == "top":
            low, high = pads[0][1], pads[0][1] + 0.34
        else:
            low, high = pads[0][3] - 0.34, pads[0][3]
        self.layout.rect("m1", left, low, right, high, net)
        self.layout.via("via1", left, low, right, high, net)
        if x0 is not None or x1 is not None:
            self.layout.rect("m2", min(left, x0 if x0 is not None else left), low,
                             max(right, x1 if x1 is not None else right), high, net)
        return (left, low, right, high)

    def strap(self, net, parity, low, high, ring=False, x0=None, x1=None):
        """Metal2 across the device at low..high (relative), cut to the chosen stripes."""
        y0, y1 = self.y + low, self.y + high
        picked = [self.box(b) for index, b in enumerate(self.cell.stripes)
                  if parity == "all" or index % 2 == (0 if parity == "even" else 1)]
        if ring:
            picked += [self.box(b) for b in self.cell.ring]
        if parity is None:
            picked = [self.box(b) for b in self.cell.ring]
        for stripe in picked:
            middle = (stripe[0] + stripe[2]) / 2
            self.layout.via("via1", middle - 0.13, y0, middle + 0.13, y1, net)
        left = min(p[0] for p in picked) - 0.02 if x0 is None else min(x0, min(p[0] for p in picked) - 0.02)
        right = max(p[2] for p in picked) + 0.02 if x1 is None else max(x1, max(p[2] for p in picked) + 0.02)
        return self.layout.rect("m2", left, y0, right, y1, net)

    def bridge(self, net, side="left"):
        """Metal1 from the outer stripe to the guard ring, for a source on the body."""
        ring = self.box(self.cell.ring[0 if side == "left" else 1])
        stripe = self.box(self.cell.stripes[0 if side == "left" else -1])
        low, high = max(ring[1], stripe[1]), min(ring[3], stripe[3])
        self.layout.rect("m1", min(ring[0], stripe[0]), low, max(ring[2], stripe[2]), high, net)

    def fingers(self):
        """Centre of each gate finger, midway between its two contact stripes.

        A device without fingers (a resistor strip) counts once, at its centre.
        """
        stripes = [self.box(b) for b in self.cell.stripes]
        if len(stripes) < 2:
            return [(self.x, self.y)]
        return [((left[2] + right[0]) / 2, (left[1] + left[3]) / 2)
                for left, right in zip(stripes, stripes[1:])]

    def terminal(self, side):
        """A resistor end, as a metal1 pad."""
        return self.box(self.cell.top[0] if side == "top" else self.cell.bottom[0])


# ----------------------------------------------------------------------------
# Channels of metal4 buses, metal3 stubs and trunks
# ----------------------------------------------------------------------------
class Channel:
    def __init__(self, layout, y, nets):
        self.layout, self.y, self.nets = layout, y, nets
        self.height = BUS_PITCH * len(nets) + 0.6
        self.span = {}

    def levels(self, net):
        return [index for index, entry in enumerate(self.nets)
                if net == entry or (isinstance(entry, tuple) and net in entry)]

    def level(self, net, near=None):
        """The net's level, the one nearest to height near if it has several."""
        levels = self.levels(net)
        if near is None:
            return levels[0]
        return min(levels, key=lambda level: abs(self.y + 0.6 + BUS_PITCH * level - near))

    def bus_y(self, net, near=None):
        return self.y + 0.6 + BUS_PITCH * self.level(net, near)

    def reach(self, net, x, level=None):
        key = (net, self.level(net) if level is None else level)
        low, high = self.span.get(key, (x, x))
        self.span[key] = (min(low, x), max(high, x))

    def stub(self, net, pins, x, layer="m2", through=()):
        """Metal3 stub from pins at x to the height of this channel's nearest bus of the net.

        through lists further heights the stub must pass, so that it can
        match the length of its mirror net's stub. Returns the bus's level and height.
        """
        if isinstance(pins[0], (int, float)):
            pins = [pins]
        middles = [(pin[1] + pin[3]) / 2 for pin in pins]
        for middle in middles:
            if layer == "m1":
                self.layout.via("via1", x - 0.2, middle - 0.2, x + 0.2, middle + 0.2, net)
            self.layout.via("via2", x - 0.22, middle - 0.22, x + 0.22, middle + 0.22, net)
        level = self.level(net, sum(middles) / len(middles))
        bus = self.y + 0.6 + BUS_PITCH * level
        heights = middles + [bus] + list(through)
        self.layout.rect("m3", x - STUB / 2, min(heights) - 0.25, x + STUB / 2, max(heights) + 0.25, net)
        return level, bus

    def drop(self, net, pins, x, layer="m2", through=()):
        """Metal3 stub from pins at x, landed on this channel's nearest bus of the net."""
        level, bus = self.stub(net, pins, x, layer, through)
        self.layout.via("via3", x - 0.25, bus - BUS / 2, x + 0.25, bus + BUS / 2, net)
        self.reach(net, x, level)

    def draw(self):
        for (net, level), (low, high) in self.span.items():
            bus = self.y + 0.6 + BUS_PITCH * level
            self.layout.rect("m4", low - 0.3, bus - BUS / 2, high + 0.3, bus + BUS / 2, net)


def trunk(layout, net, x, channels):
    """Metal3 trunk at x joining every bus of one net in several channels."""
    levels = []
    for channel in channels:
        for level in channel.levels(net):
            bus = channel.y + 0.6 + BUS_PITCH * level
            layout.via("via3", x - 0.25, bus - BUS / 2, x + 0.25, bus + BUS / 2, net)
            channel.reach(net, x, level)
            levels.append(bus)
    layout.rect("m3", x - STUB / 2, min(levels) - 0.3, x + STUB / 2, max(levels) + 0.3, net)


def contact_ring(layout, net, outer, inner):
    """N+ tap ring on vdd between two boxes, with metal1 over it."""
    def side(x0, y0, x1, y1, along_x):
        layout.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER["tap"]))
        layout.top.add(gdstk.rectangle((x0 - 0.125, y0 - 0.125), (x1 + 0.125, y1 + 0.125),
                                       *LAYER["nsdm"]))
        layout.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER["li"]))
        layout.rect("m1", x0, y0, x1, y1, net)
        length = (x1 - x0) if along_x else (y1 - y0)
        count = int((length - 0.6) / 0.5)
        for index in range(count):
            offset = 0.3 + index * 0.5 + (length - 0.6 - (count - 1) * 0.5 - 0.17) / 2
            if along_x:
                cx, cy = x0 + offset, (y0 + y1) / 2 - 0.085
            else:
                cx, cy = (x0 + x1) / 2 - 0.085, y0 + offset
            for layer in ("licon", "mcon"):
                layout.top.add(gdstk.rectangle((snap(cx), snap(cy)),
                                               (snap(cx) + 0.17, snap(cy) + 0.17), *LAYER[layer]))
    (a0, b0, a1, b1), (c0, d0, c1, d1) = outer, inner
    side(a0, b0, a1, d0, True)
    side(a0, d1, a1, b1, True)
    side(a0, d0, c0, d1, False)
    side(c1, d0, a1, d1, False)



def spread(layout, names, y, gap=GAP):
    """Place cells left to right, centred on x = 0."""
    cells = [layout.cells[name] for name in names]
    width = sum(cell.width for cell in cells) + gap * (len(cells) - 1)
    x = -width / 2
    placed = []
    for name, cell in zip(names, cells):
        placed.append(layout.place(name, x - cell.x0, y))
        x += cell.width + gap
    return placed


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def centroids(matched):
    """Print the centroid of each matched device from the fingers of its drawn cells."""
    for name, devices in matched.items():
        points = [point for device in devices for point in device.fingers()]
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        print(f"{name:8s} {len(devices):3d} cells, centroid ({x:8.3f}, {y:8.3f}) um")


def write(layout):
    """Write the block's GDS and its list of isolated p-wells into build/gds."""
    os.makedirs(BUILD, exist_ok=True)
    output = os.path.join(BUILD, layout.block + ".gds")
    layout.library.write_gds(output)
    with open(os.path.join(BUILD, layout.block + "_wells.txt"), "w") as handle:
        handle.write("# net area_um2 edge_um, written by layout/" + layout.block + ".py\n")
        for net, area, edge in layout.wells:
            handle.write(f"{net} {area:.2f} {edge:.2f}\n")
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"{output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return output


# ----------------------------------------------------------------------------
# Cells without metal1 terminals
# ----------------------------------------------------------------------------
class Plate:
    """A generated device with no metal1 terminals, such as a MIM capacitor."""

    def __init__(self, library, name, device_dir, prefix):
        source = gdstk.read_gds(os.path.join(device_dir, name + ".gds"))
        self.cell = source.top_level()[0]
        self.cell.name = prefix + name
        library.add(self.cell)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width = self.x1 - self.x0
        self.height = self.y1 - self.y0


def load_cells(layout):
    """Read every generated cell of a block, capacitors as plain cells."""
    for name, (generator, *_) in layout.devices.items():
        kind = Plate if generator.startswith("cap_") else Cell
        layout.cells[name] = kind(layout.library, name, layout.device_dir, layout.prefix)
    return layout.cells


# ----------------------------------------------------------------------------
# MIM capacitors and isolated wells
# ----------------------------------------------------------------------------
class Capacitor:
    """A placed MIM capacitor with its metal4 top plate, metal3 bottom plate
    and the metal4 strip that contacts the bottom plate along one edge.

    mirror flips the cell left to right, so the strip lies on the left.
    """

    def __init__(self, layout, name, x, y, top, bottom, mirror=False):
        cells = layout.__dict__.setdefault("plates", {})
        if name not in cells:
            source = gdstk.read_gds(os.path.join(layout.device_dir, name + ".gds"))
            cell = source.top_level()[0]
            cell.name = layout.prefix + name
            layout.library.add(cell)
            cells[name] = cell
        cell = cells[name]
        boxes = {}
        for polygon in cell.get_polygons():
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        metal4 = sorted(boxes[LAYER["m4"]], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        x, y = snap(x), snap(y)
        sign = -1 if mirror else 1

        def place(b):
            xs = sorted((x + sign * b[0][0], x + sign * b[1][0]))
            return (xs[0], y + b[0][1], xs[1], y + b[1][1])

        self.top, self.strip = place(metal4[-1]), place(metal4[0])
        self.bottom = place(boxes[LAYER["m3"]][0])
        self.capm = place(boxes[(89, 44)][0])
        if mirror:
            layout.top.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
        else:
            layout.top.add(gdstk.Reference(cell, (x, y)))
        layout.shapes["m4"] += [(top, self.top), (bottom, self.strip)]
        layout.shapes["m3"].append((bottom, self.bottom))
        self.left, self.bottom_y, self.right, self.top_y = self.bottom


def isolated_well(layout, well):
    """Deep n-well under a p-well box, with the n-well ring and its vdd taps."""
    outer = grow(well, 1.6)
    deep = grow(well, 1.2)
    layout.top.add(gdstk.rectangle(deep[:2], deep[2:], *LAYER["dnwell"]))
    for box in ((outer[0], outer[1], outer[2], well[1]), (outer[0], well[3], outer[2], outer[3]),
                (outer[0], well[1], well[0], well[3]), (well[2], well[1], outer[2], well[3])):
        layout.top.add(gdstk.rectangle(box[:2], box[2:], *LAYER["nwell"]))
    contact_ring(layout, "vdd", grow(well, 1.05), grow(well, 0.55))
    return outer

