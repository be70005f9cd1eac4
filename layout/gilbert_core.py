#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gilbert_core.py   Layout of the Gilbert mixer core
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "gds")
DEVICE_DIR = os.path.join(BUILD, "devices")

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w is the finger width. A schematic device drawn as several cells is listed
# with its count, and the totals must equal circuits/gilbert_core.spice.
#
#   cell       generator            w      l     nf   cells   schematic
DEVICES = {
    "if_unit":  ("nfet_01v8",         10.0,  1.0,  10,  8),   # Xifp, Xifn 4 x 100
    "if_dummy": ("nfet_01v8",         10.0,  1.0,   2,  4),   # shorted to tail
    "trep":     ("nfet_01v8",          8.0,  1.0,   1,  1),   # Xtrep
    "tail":     ("nfet_01v8",          7.0,  0.5,  50,  4),   # Xtail 200 x 7
    "tref":     ("nfet_01v8",          7.0,  0.5,   2,  1),   # Xtref 2 x 7
    "ten":      ("nfet_01v8",          4.0,  0.15,  1,  1),   # Xten
    "toff":     ("nfet_01v8",          1.0,  0.15,  1,  1),   # Xtoff
    "invn":     ("nfet_01v8",          0.5,  0.15,  1,  1),   # Xinvn
    "invp":     ("pfet_01v8",          1.0,  0.15,  1,  1),   # Xinvp
    "boff":     ("pfet_01v8",          1.0,  0.15,  1,  1),   # Xboff
    "bref":     ("pfet_01v8",          4.0,  1.0,   1,  1),   # Xbref
    "bleed":    ("pfet_01v8",          4.0,  1.0,  25,  2),   # Xbp, Xbn 25 x 4
    "quad":     ("nfet_01v8",         10.5,  0.3,   6,  4),   # Xq1 to Xq4
    "rterm":    ("res_high_po_5p73",   5.73, 2.24,  1,  8),   # Xrtp, Xrtn 4 each
    "rbias":    ("res_high_po_0p35",   0.35, 20.5,  1,  2),   # Xrqp, Xrqn
    "rload":    ("res_high_po_2p85",   2.85, 2.22,  1,  4),   # Xrlp, Xrln 2 in series
}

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


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Kit devices from Magic
# ----------------------------------------------------------------------------
def generate_devices():
    os.makedirs(DEVICE_DIR, exist_ok=True)
    listing = os.path.join(BUILD, "devices.list")
    with open(listing, "w") as handle:
        for cell, (generator, width, length, fingers, _) in DEVICES.items():
            handle.write(f"{cell} {generator} w {width} l {length} nf {fingers} "
                         "viagl 100 viagr 100\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/magic/sky130A.magicrc")
    environment = dict(os.environ, DEVICE_LIST=listing, DEVICE_DIR=DEVICE_DIR)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                    os.path.join(ROOT, "layout", "devices.tcl")],
                   env=environment, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL, check=True)


class Cell:
    """A generated device with its metal1 terminals sorted out."""

    def __init__(self, library, name):
        source = gdstk.read_gds(os.path.join(DEVICE_DIR, name + ".gds"))
        self.cell = source.top_level()[0]
        self.cell.name = "gc_" + name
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
    def __init__(self):
        self.library = gdstk.Library("gilbert_core", unit=1e-6, precision=5e-9)
        self.top = gdstk.Cell("gilbert_core")
        self.library.add(self.top)
        self.shapes = {name: [] for name in SPACE}
        self.cells = {}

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
            self.cells[name] = Cell(self.library, name)
        cell = self.cells[name]
        self.top.add(gdstk.Reference(cell.cell, (snap(x), snap(y))))
        device = Device(self, cell, snap(x), snap(y))
        if DEVICES[name][0].endswith("fet_01v8"):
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

    def drop(self, net, pins, x, layer="m2", through=()):
        """Metal3 stub from pins at x to this channel's nearest bus of the net.

        through lists further heights the stub must pass, so that it can
        match the length of its mirror net's stub.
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
        half = STUB / 2
        heights = middles + [bus] + list(through)
        self.layout.rect("m3", x - half, min(heights) - 0.25, x + half, max(heights) + 0.25, net)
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


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: IF termination and enable logic, tail mirror (two
# rows), IF pair and replica over deep n-well, switching quad with its gate
# bias, loads, bleed mirror. Each channel between rows holds metal4 buses.
# Mirror nets share one level, left and right of the centre line, so that
# both cross the same wires. In the quad channel dacp and dacn must overlap,
# so they get two levels with vss on either side of the pair.
CHANNEL_NETS = {
    "bottom": ["vss", "vcm_if", "ifp", "ifn", "en", "enb", "ib", "nrep"],
    "tail":   ["tail", "nref", "nrep", "vcm_if", "ifp", "ifn"],
    "quad":   ["vdd", ("lop", "lon"), "vss", "dacp", "dacn", "vss"],
    "load":   [("dacp", "dacn"), "vss", ("lop", "lon"), "vb_quad", "outp", "outn"],
    "bleed":  ["vdd", ("dacp", "dacn"), "ib_bleed", "en", "enb"],
}
TRUNKS = [
    # net        x       channels
    ("vss",    -46.5, ["bottom", "quad", "load"]),
    ("vss",     46.5, ["bottom", "quad", "load"]),
    ("vdd",    -47.5, ["quad", "bleed"]),
    ("vdd",     47.5, ["quad", "bleed"]),
    ("ifp",    -48.5, ["bottom", "tail"]),
    ("ifn",     48.5, ["bottom", "tail"]),
    ("vcm_if", -49.5, ["bottom", "tail"]),
    ("nrep",    49.5, ["bottom", "tail"]),
    ("en",     -50.5, ["bottom", "bleed"]),
    ("enb",     50.5, ["bottom", "bleed"]),
    ("dacp",   -14.0, ["quad", "load", "bleed"]),
    ("dacn",    14.0, ["quad", "load", "bleed"]),
    ("lop",    -12.5, ["quad", "load"]),
    ("lon",     12.5, ["quad", "load"]),
]
GAP = 0.4           # between guard rings
ROW_GAP = 0.8       # between a row and a channel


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


def build():
    layout = Layout()
    for name in DEVICES:
        layout.cells[name] = Cell(layout.library, name)
    cell = layout.cells
    channels = {}

    def open_channel(name, y):
        channels[name] = Channel(layout, y, CHANNEL_NETS[name])
        return y + channels[name].height

    # ---------------------------------------------------------------- IF termination
    # Four strips a side, P N P N | N P N P from the left
    y = cell["rterm"].height / 2
    pitch = cell["rterm"].width + GAP
    bottom = open_channel("bottom", cell["rterm"].height + ROW_GAP)
    for side in (-1, 1):
        group = [side * (8.0 + cell["rterm"].width / 2 + index * pitch) for index in range(4)]
        reach = (min(group) - 3.7, max(group) + 3.7)
        for x, net in zip(group, ["ifn", "ifp", "ifn", "ifp"]):
            strip = layout.place("rterm", x, y)
            channels["bottom"].drop(net, strip.terminal("top"), x - 1.6, "m1")
            channels["bottom"].drop("vcm_if", strip.terminal("bottom"), x + 1.6, "m1")
            ring = strip.strap("vss", None, -0.5, 0.5, x0=reach[0], x1=reach[1])
        channels["bottom"].drop("vss", ring, group[0])

    # ---------------------------------------------------------------- enable switch and inverter
    switch = layout.place("ten", -4.0, y)
    channels["bottom"].drop("nrep", switch.strap("nrep", "even", -1.8, -0.9, x0=-6.3), -6.0)
    channels["bottom"].drop("ib", switch.strap("ib", "odd", -0.5, 0.4, x0=-5.4), -5.1)
    channels["bottom"].drop("vss", switch.strap("vss", None, 0.8, 1.7, x1=-2.4), -2.7)
    channels["bottom"].drop("en", switch.gate("en", "top"), -4.0)

    clamp = layout.place("toff", 0.0, y)
    clamp.bridge("vss")
    channels["bottom"].drop("ib", clamp.strap("ib", "odd", -0.17, 0.17, x1=1.6), 1.35)
    channels["bottom"].drop("vss", clamp.strap("vss", None, -1.2, -0.88, x0=-1.6), -1.35)
    channels["bottom"].drop("enb", clamp.gate("enb", "top"), 0.0)

    inverter = layout.place("invn", 4.0, y)
    inverter.bridge("vss")
    channels["bottom"].drop("enb", inverter.strap("enb", "odd", -0.17, 0.17, x1=5.6), 5.35)
    channels["bottom"].drop("vss", inverter.strap("vss", None, -0.98, -0.66, x0=2.4), 2.65)
    channels["bottom"].drop("en", inverter.gate("en", "top"), 4.0)

    # ---------------------------------------------------------------- tail mirror
    # Two rows of 2 x 50 fingers, the 2-finger reference in the middle of the upper row
    half = cell["tref"].width / 2 + GAP + cell["tail"].width / 2
    span = (-half - cell["tail"].width / 2, half + cell["tail"].width / 2)
    lower_y = bottom + ROW_GAP + cell["tail"].height / 2
    upper_y = lower_y + cell["tail"].height + GAP
    straps = {"vss": [], "tail": [], "ib": []}
    for row_y, names in ((lower_y, ["tail", "tail"]), (upper_y, ["tail", "tref", "tail"])):
        xs = [-half, half] if len(names) == 2 else [-half, 0.0, half]
        for name, x in zip(names, xs):
            device = layout.place(name, x, row_y)
            vss = device.strap("vss", "even", -3.3, -2.2, ring=True, x0=span[0], x1=span[1])
            gate = device.gate("ib", "top", x0=span[0], x1=span[1])
            if name == "tail":
                tail = device.strap("tail", "odd", -1.7, -0.6, x0=span[0], x1=span[1])
            else:
                reference = device.strap("nref", "odd", 0.0, 1.1)
        straps["vss"].append(vss)
        straps["tail"].append(tail)
        straps["ib"].append(gate)
    tail_channel = open_channel("tail", upper_y + cell["tail"].height / 2 + ROW_GAP)
    for x in (-37.5, -7.0, 7.0, 37.5):
        channels["bottom"].drop("vss", straps["vss"], x)
    for x in (-23.0, 23.0):
        channels["bottom"].drop("ib", straps["ib"], x)
    for x in (-30.0, -10.0, 10.0, 30.0):
        channels["tail"].drop("tail", straps["tail"], x)
    channels["tail"].drop("nref", reference, 0.0)

    # ---------------------------------------------------------------- IF pair over deep n-well
    # Common centroid, A B B A over B A A B with a dummy at each end of a row.
    # Each drain strap lies next to its own gate line, dacp at the top and dacn
    # at the bottom, so the two drains see the same coupling to the IF inputs.
    names = ["if_dummy", "if_unit", "if_unit", "if_unit", "if_unit", "if_dummy"]
    lower_y = tail_channel + ROW_GAP + 1.6 + 1.5 + cell["if_unit"].height / 2
    upper_y = lower_y + cell["if_unit"].height + 1.0
    lines = {"dacp": [], "dacn": [], "tail": [], "ifp": [], "ifn": []}
    for row_y, roles in ((upper_y, "DABBAD"), (lower_y, "DBAABD")):
        devices = spread(layout, names, row_y)
        reach = (devices[0].left, devices[-1].right)
        for device, role in zip(devices, roles):
            if role == "D":
                lines["tail"].append(device.strap("tail", "all", -1.1, 1.1, ring=True,
                                                  x0=reach[0], x1=reach[1]))
                pads = [device.box(b) for b in device.cell.top]
                ring = [device.box(b) for b in device.cell.ring]
                layout.rect("m1", ring[0][0], pads[0][1], ring[1][2], pads[0][3], "tail")
                continue
            lines["tail"].append(device.strap("tail", "even", -1.1, 1.1, ring=True,
                                              x0=reach[0], x1=reach[1]))
            if role == "A":
                lines["dacp"].append(device.strap("dacp", "odd", 2.4, 4.6, x0=reach[0], x1=reach[1]))
                lines["ifp"].append(device.gate("ifp", "top", x0=reach[0], x1=reach[1]))
            else:
                lines["dacn"].append(device.strap("dacn", "odd", -4.6, -2.4, x0=reach[0], x1=reach[1]))
                lines["ifn"].append(device.gate("ifn", "bottom", x0=reach[0], x1=reach[1]))
    array = (reach[0], lower_y - cell["if_unit"].height / 2, reach[1],
             upper_y + cell["if_unit"].height / 2)

    # replica of one IF device, drain nrep, gate vcm_if, source nref, body tail
    x = array[2] + GAP + cell["trep"].width / 2 + 0.6
    replica = layout.place("trep", x, (lower_y + upper_y) / 2)
    end = x + 5.0
    channels["tail"].drop("tail", replica.strap("tail", None, -3.8, -3.0, x1=end), x + 1.9)
    channels["tail"].drop("nref", replica.strap("nref", "even", -2.4, -1.6, x1=end), x + 2.8)
    channels["tail"].drop("nrep", replica.strap("nrep", "odd", -0.8, 0.0, x1=end), x + 3.7)
    channels["tail"].drop("vcm_if", replica.gate("vcm_if", "top", x1=end), x + 4.6)

    # deep n-well and its vdd ring
    well = grow((array[0], array[1], end + 0.3, array[3]), 1.5)
    outer = grow(well, 1.6)
    layout.top.add(gdstk.rectangle(grow(well, 1.2)[:2], grow(well, 1.2)[2:], *LAYER["dnwell"]))
    for box in ((outer[0], outer[1], outer[2], well[1]), (outer[0], well[3], outer[2], outer[3]),
                (outer[0], well[1], well[0], well[3]), (well[2], well[1], outer[2], well[3])):
        layout.top.add(gdstk.rectangle(box[:2], box[2:], *LAYER["nwell"]))
    contact_ring(layout, "vdd", grow(well, 1.05), grow(well, 0.55))

    quad_channel = open_channel("quad", outer[3] + ROW_GAP)
    channels["quad"].drop("vdd", (0, well[3] + 0.55, 0, well[3] + 1.05), 0.0, "m1")
    # Every stub in the array runs from the lowest ifn line to the highest
    # ifp line, so dacp and dacn cross the same wires. The IF stubs are
    # point-symmetric about the array centre, ifp at one x and ifn at -x.
    lowest = min((line[1] + line[3]) / 2 for line in lines["ifn"])
    highest = max((line[1] + line[3]) / 2 for line in lines["ifp"])
    channels["quad"].drop("dacp", lines["dacp"], -14.0, through=[lowest])
    channels["quad"].drop("dacn", lines["dacn"], 14.0, through=[lowest])
    for x in (-16.0, -3.0, 3.0, 16.0):
        channels["tail"].drop("tail", lines["tail"], x, through=[highest])
    for x in (-12.0, 8.13):
        channels["tail"].drop("ifp", lines["ifp"], x)
        channels["tail"].drop("ifn", lines["ifn"], -x, through=[highest])

    # ---------------------------------------------------------------- switching quad
    # q1 and q2 (dacp) on one diagonal, q3 and q4 (dacn) on the other, so each
    # pair has its centroid in the middle. Rows share a drain net, columns an LO
    # line, and the layout is its own mirror image with lop and lon exchanged.
    # Upper sources go up to the load channel and lower ones down, and outp and
    # outn take one full-height stub each, either side of the centre, so the
    # array is also its own image turned half a turn.
    lower_y = quad_channel + ROW_GAP + cell["quad"].height / 2
    upper_y = lower_y + cell["quad"].height + GAP
    column = 4.0
    q1 = layout.place("quad", -column, upper_y)
    q3 = layout.place("quad", column, upper_y)
    q4 = layout.place("quad", -column, lower_y)
    q2 = layout.place("quad", column, lower_y)
    reach = (q1.left, q3.right)
    outp = [device.strap("outp", "odd", 2.6, 4.8, x0=reach[0], x1=reach[1]) for device in (q1, q3)][0]
    outn = [device.strap("outn", "odd", -4.8, -2.6, x0=reach[0], x1=reach[1]) for device in (q4, q2)][0]
    q1_source = q1.strap("dacp", "even", -1.2, 1.2)
    q3_source = q3.strap("dacn", "even", -1.2, 1.2)
    channels["quad"].drop("dacn", q4.strap("dacn", "even", -1.2, 1.2), -column - 1.0)
    channels["quad"].drop("dacp", q2.strap("dacp", "even", -1.2, 1.2), column + 1.0)
    channels["quad"].drop("vss", [q1.strap("vss", None, -4.8, -3.4), q4.strap("vss", None, 3.4, 4.8)],
                          -column - 2.1)
    channels["quad"].drop("vss", [q3.strap("vss", None, -4.8, -3.4), q2.strap("vss", None, 3.4, 4.8)],
                          column + 2.1)
    channels["quad"].drop("lop", q4.gate("lop", "bottom"), -column)
    channels["quad"].drop("lon", q2.gate("lon", "bottom"), column)
    load_channel_y = upper_y + cell["quad"].height / 2
    middle = (lower_y + upper_y) / 2
    bias = {}
    for side, net in ((-1, "lop"), (1, "lon")):
        resistor = layout.place("rbias", side * 10.0, middle)
        bias[net] = resistor
        channels["quad"].drop(net, resistor.terminal("bottom"), side * 10.0, "m1")
        ring = resistor.strap("vss", None, -1.0, 1.0, **({"x1": -7.9} if side < 0 else {"x0": 7.9}))
        channels["quad"].drop("vss", ring, side * 8.2)
    load_channel_y = max(load_channel_y, bias["lop"].top)
    load_top = open_channel("load", load_channel_y + ROW_GAP)
    channels["load"].drop("dacp", q1_source, -column - 1.0)
    channels["load"].drop("dacn", q3_source, column + 1.0)
    channels["load"].drop("lop", q1.gate("lop", "top"), -column)
    channels["load"].drop("lon", q3.gate("lon", "top"), column)
    channels["load"].drop("outp", outp, -0.45, through=[(outn[1] + outn[3]) / 2])
    channels["load"].drop("outn", outn, 0.45)
    for side, net in ((-1, "lop"), (1, "lon")):
        channels["load"].drop("vb_quad", bias[net].terminal("top"), side * 10.0, "m1")

    # ---------------------------------------------------------------- loads
    # Each load is two strips in series, interleaved A B A B
    y = load_top + ROW_GAP + cell["rload"].height / 2
    strips = [layout.place("rload", x, y) for x in (-7.2, -2.4, 2.4, 7.2)]
    for strip in strips:
        ring = strip.strap("vss", None, -0.4, 0.4, x0=-11.5, x1=11.5)
    for x in (-11.2, 11.2):
        channels["load"].drop("vss", ring, x)
    for (first, second), level, net in (((0, 2), (-3.05, -2.2), "load_p"),
                                        ((1, 3), (-1.95, -1.165), "load_n")):
        for index in (first, second):
            pad = strips[index].terminal("bottom")
            layout.via("via1", pad[0] + 0.1, y + level[0], pad[2] - 0.1, y + level[1], net)
        layout.rect("m2", strips[first].x - 1.3, y + level[0], strips[second].x + 1.3, y + level[1], net)
    bleed_y = open_channel("bleed", strips[0].top + ROW_GAP)
    channels["bleed"].drop("vdd", strips[0].terminal("top"), -7.2, "m1")
    channels["bleed"].drop("vdd", strips[1].terminal("top"), -2.4, "m1")
    channels["load"].drop("outp", strips[2].terminal("top"), 2.4, "m1")
    channels["load"].drop("outn", strips[3].terminal("top"), 7.2, "m1")

    # ---------------------------------------------------------------- bleed mirror
    y = bleed_y + ROW_GAP + cell["bleed"].height / 2
    inverter, bleed_p, reference, bleed_n, off = spread(
        layout, ["invp", "bleed", "bref", "bleed", "boff"], y)
    reach = (inverter.left, off.right)
    layout.top.add(gdstk.rectangle((reach[0], bleed_p.bottom), (reach[1], bleed_p.top),
                                   *LAYER["nwell"]))
    # With 25 fingers the two parities are mirror images, so bleed_n takes the
    # other one and the row is symmetric about the centre.
    for device, parity in ((bleed_p, "even"), (reference, "even"), (bleed_n, "odd")):
        vdd = device.strap("vdd", parity, -1.25, -0.93, ring=True, x0=reach[0], x1=reach[1])
        gate = device.gate("ib_bleed", "top", x0=bleed_p.left, x1=bleed_n.right)
    for device in (inverter, off):
        device.bridge("vdd")
        device.strap("vdd", None, -1.25, -0.93, x0=reach[0], x1=reach[1])
    for x in (-25.0, -7.2, -2.4, 2.4, 7.2, 25.0):
        channels["bleed"].drop("vdd", vdd, x)
    channels["bleed"].drop("dacp", bleed_p.strap("dacp", "odd", -0.17, 0.8), -14.0)
    channels["bleed"].drop("dacn", bleed_n.strap("dacn", "even", -0.17, 0.8), 14.0)
    drain = reference.strap("ib_bleed", "odd", -0.17, 0.8)
    channels["bleed"].drop("ib_bleed", [drain, gate], (drain[0] + drain[2]) / 2)
    channels["bleed"].drop("en", inverter.gate("en", "top", x0=reach[0] - 1.2), reach[0] - 0.9)
    channels["bleed"].drop("enb", inverter.strap("enb", "odd", -0.17, 0.17), inverter.x + 0.22)
    channels["bleed"].drop("en", off.gate("en", "top", x1=reach[1] + 1.2), reach[1] + 0.9)
    channels["bleed"].drop("ib_bleed", off.strap("ib_bleed", "odd", -0.17, 0.17), off.x + 0.22)
    # carried on to the mirror of the clamp's drop, so both bleed drains cross it
    channels["bleed"].reach("ib_bleed", -off.x - 0.22)

    # ---------------------------------------------------------------- trunks, buses and ports
    for net, x, names in TRUNKS:
        trunk(layout, net, x, [channels[name] for name in names])
    for channel in channels.values():
        channel.draw()
    ports = {"vdd": "bleed", "vss": "bottom", "en": "bottom", "lop": "quad", "lon": "quad",
             "ifp": "bottom", "ifn": "bottom", "vcm_if": "bottom", "vb_quad": "load",
             "ib": "bottom", "ib_bleed": "bleed", "dacp": "quad", "dacn": "quad",
             "outp": "load", "outn": "load"}
    for net, name in ports.items():
        low, high = channels[name].span[(net, channels[name].level(net))]
        layout.label(net, "m4", (low + high) / 2, channels[name].bus_y(net))
    return layout


def main():
    os.makedirs(BUILD, exist_ok=True)
    generate_devices()
    layout = build()
    output = os.path.join(BUILD, "gilbert_core.gds")
    layout.library.write_gds(output)
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"{output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
