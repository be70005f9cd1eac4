#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_gm.py   Layout of the constant-gm bias block
# ----------------------------------------------------------------------------
import sys

import gdstk

from drawing import (BUS, GAP, LAYER, ROW_GAP, SPACE, Capacitor, Channel, Layout,
                     centroids, generate_devices, load_cells, write)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w is the finger width. A schematic device drawn as several cells is listed
# with its count, and the totals must equal circuits/bias_gm.spice.
#
#   cell            generator            w      l     nf   cells   schematic
DEVICES = {
    "mirror":       ("pfet_01v8",          5.0,  1.0,   4, 32),   # 1:1 mirrors 2 each, Xocore 8, Xplo 4, Xaload, Xaout
    "mirror_dummy": ("pfet_01v8",          5.0,  1.0,   2,  8),   # shorted to vdd
    "pass":         ("pfet_01v8",          5.0,  0.3,  60,  2),   # Xpass 120 x 5
    "beta":         ("nfet_01v8",          5.0,  1.0,   4,  9),   # Xnunit, Xnk1 to Xnk8
    "beta_dummy":   ("nfet_01v8",          5.0,  1.0,   2,  2),   # shorted to vss
    "sink":         ("nfet_01v8",          4.0,  1.0,  24,  2),   # Xsink 24 x 2 x 4
    "pair":         ("nfet_01v8",          4.0,  1.0,   2,  6),   # Xnbias, Xobleed, Xatail, Xafb, Xain, Xnrep
    "sense":        ("nfet_01v8",          4.0,  1.0,   1,  1),   # Xssense
    "kick":         ("nfet_01v8",          1.0,  0.5,   1,  1),   # Xskick
    "nswitch":      ("nfet_01v8",          1.0,  0.15,  1,  4),   # Xinvn, Xnoff, Xnboff, Xnoffc
    "nswitch_min":  ("nfet_01v8",          0.42, 0.15,  1,  1),   # Xsoff
    "nswitch_wide": ("nfet_01v8",          2.0,  0.15,  1,  1),   # Xnqen
    "lo_diode":     ("nfet_01v8",          0.85, 0.15,  2,  1),   # Xnlo 2 x 0.85
    "quad":         ("nfet_01v8",          5.25, 0.3,   1,  1),   # Xnq
    "pswitch":      ("pfet_01v8",          1.0,  0.15,  1,  3),   # Xpoff, Xpoffa, Xpqoff
    "pswitch_wide": ("pfet_01v8",          2.0,  0.15,  1,  1),   # Xinvp
    "leak":         ("pfet_01v8",          0.42, 1.0,   1,  1),   # Xsleak
    "leak_long":    ("pfet_01v8",          0.42, 8.0,   1,  1),   # Xsleak2
    "rhalf":        ("res_high_po_1p41",   1.41, 7.8,   1,  2),   # Xrtop, Xrbot
    "rzero":        ("res_high_po_1p41",   1.41, 10.0,  1,  1),   # Xrz
    "rlo":          ("res_high_po_1p41",   1.41, 12.0,  1,  1),   # Xrlo
    "rtail":        ("res_high_po_1p41",   1.41, 52.0,  1,  2),   # Xrtail, Xrqt
    "rhead":        ("res_high_po_1p41",   1.41, 72.0,  1,  1),   # Xrqh
    "cbypass":      ("cap_mim_m3_1",      50.0, 50.0,   1,  1),   # Xccm
    "cmiller":      ("cap_mim_m3_1",      45.0, 45.0,   1,  1),   # Xcmill
    "clo":          ("cap_mim_m3_1",      30.0, 30.0,   1,  1),   # Xclo
    "cquad":        ("cap_mim_m3_1",      22.2, 22.2,   1,  1),   # Xcq
}

# ----------------------------------------------------------------------------
# Terminals of each cell
# ----------------------------------------------------------------------------
# Bands are metal2 straps in um from the cell centre, for a gate taken from the
# top; a gate taken from below turns the body band over. Each list holds the x
# of that terminal's metal3 stubs. Cells narrower than 1 um tie their source to
# the guard ring in metal1 and bring it out on the ring band.
SWITCH = {"g": [-0.9], "d": ((0.07, 0.45), [0.0]), "s": ((-0.45, -0.07), [0.9])}
PINS = {
    "mirror":       {"g": [-2.4], "d": ((0.15, 1.15), [-1.6]), "s": ((-1.15, -0.15), [-0.8])},
    "mirror_dummy": {"dummy": ((-1.15, -0.15), [0.0])},
    "pass":         {"g": [-16.0, -6.0, 4.0, 14.0], "d": ((0.15, 1.15), [-13.0, -3.0, 7.0, 16.0]),
                     "s": ((-1.15, -0.15), [-10.0, 0.0, 10.0])},
    "beta":         {"g": [-2.1], "d": ((0.15, 1.15), [-0.7]), "s": ((-1.15, -0.15), [0.7]),
                     "b": ((-2.2, -1.6), [2.1])},
    "beta_dummy":   {"dummy": ((-1.15, -0.15), [0.0])},
    "sink":         {"g": [-14.0, -4.0, 6.0], "d": ((0.15, 1.15), [-11.0, -1.0, 9.0, 14.0]),
                     "s": ((-1.15, -0.15), [-8.0, 2.0, 12.0])},
    "pair":         {"g": [-1.35], "d": ((0.15, 1.15), [-0.45]), "s": ((-1.15, -0.15), [0.45]),
                     "b": ((-1.9, -1.5), [1.35])},
    "sense":        {"g": [-0.9], "d": ((0.15, 1.15), [0.0]), "s": ((-1.15, -0.15), [0.9])},
    "kick":         SWITCH,
    "nswitch":      SWITCH,
    "pswitch":      SWITCH,
    "nswitch_wide": {"g": [-0.9], "d": ((0.15, 0.95), [0.0]), "s": ((-0.95, -0.15), [0.9])},
    "pswitch_wide": {"g": [-0.9], "d": ((0.15, 0.95), [0.0]), "s": ((-0.95, -0.15), [0.9])},
    "nswitch_min":  {"g": [-0.9], "d": ((-0.2, 0.2), [0.0]), "b": ((-0.95, -0.6), [0.9]), "bridge": ["left"]},
    "leak":         {"g": [-0.35], "d": ((-0.2, 0.2), [0.65]), "b": ((-0.99, -0.65), [-1.15]),
                     "bridge": ["left"]},
    "leak_long":    {"g": [0.0], "d": ((-0.2, 0.2), [4.15]), "s": ((-0.2, 0.2), [-4.15]),
                     "b": ((-0.99, -0.65), [-2.0])},
    "lo_diode":     {"d": ((-0.3, 0.3), [0.0]), "b": ((-1.17, -0.85), [0.9]), "bridge": ["left", "right"],
                     "diode": True},
    "quad":         {"g": [-1.35], "d": ((0.15, 1.15), [-0.45]), "s": ((-1.15, -0.15), [0.45]),
                     "b": ((-2.3, -1.7), [1.35])},
}

# A mirror row that takes its gates from below has its stubs on the other half
# of each unit, clear of the stubs that rise from the row under the channel.
PINS_DOWN = {"mirror": {"g": [2.4], "d": ((0.15, 1.15), [1.6]), "s": ((-1.15, -0.15), [0.8])}}


def pins_of(cell_name, way):
    if way_of(way, "g") == "down" and cell_name in PINS_DOWN:
        return PINS_DOWN[cell_name]
    return PINS[cell_name]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Each entry is (name, cell, nets, way). way sends every stub to the channel
# above ("up") or below ("down"), or is a dict with a way for some terminals.
def nmos(drain, gate, source, body="vss"):
    return {"d": drain, "g": gate, "s": source, "b": body}


def pmos(drain, gate, source="vdd", body="vdd"):
    return {"d": drain, "g": gate, "s": source, "b": body}


# Xnunit in the middle of the eight K units, dummies at both ends
BETA_ROW = [("dummy", "beta_dummy", {"b": "vss"}, "up")] + \
    [(f"Xnk{index}", "beta", nmos("gate_out", "ngate", "rtop"), "up") for index in (1, 2, 3, 4)] + \
    [("Xnunit", "beta", nmos("ngate", "ngate", "vss"), "up")] + \
    [(f"Xnk{index}", "beta", nmos("gate_out", "ngate", "rtop"), "up") for index in (5, 6, 7, 8)] + \
    [("dummy", "beta_dummy", {"b": "vss"}, "up")]

# start-up and loop enable below, amplifier, replicas and clamps above
MISC_ROW = [
    ("Xssense", "sense",        nmos("kick", "ngate", "vss"),          "down"),
    ("Xskick",  "kick",         nmos("gate_out", "kick", "vss"),       "down"),
    ("Xsoff",   "nswitch_min",  nmos("kick", "enb", "vss"),            "down"),
    ("Xnoff",   "nswitch",      nmos("ngate", "enb", "vss"),           "down"),
    ("Xafb",    "pair",         nmos("adiode", "vcm_sense", "atail"),  "up"),
    ("Xain",    "pair",         nmos("agate", "vref", "atail"),        "up"),
    ("Xnrep",   "pair",         nmos("vref", "vref", "rtail"),         "up"),
    ("Xnq",     "quad",         nmos("vb_quad", "vb_quad", "qsrc"),    "down"),
    ("Xnqen",   "nswitch_wide", nmos("qbot", "en", "vss"),             "down"),
    ("Xnlo",    "lo_diode",     nmos("lodiode", "lodiode", "vss"),     "up"),
    ("Xnboff",  "nswitch",      nmos("nbias", "enb", "vss"),           "up"),
    ("Xnoffc",  "nswitch",      nmos("vcm_if", "enb", "vss"),          "up"),
    ("Xinvn",   "nswitch",      nmos("enb", "en", "vss"),              "down"),
]

# the nbias mirror between the two halves of the sink
SINK_ROW = [
    ("Xsink",   "sink", nmos("vcm_if", "nbias", "vss"),   {"default": "up", "g": "down"}),
    ("Xnbias",  "pair", nmos("nbias", "nbias", "vss"),    "down"),
    ("Xatail",  "pair", nmos("atail", "nbias", "vss"),    "down"),
    ("Xobleed", "pair", nmos("ib_bleed", "nbias", "vss"), "down"),
    ("Xsink",   "sink", nmos("vcm_if", "nbias", "vss"),   {"default": "up", "g": "down"}),
]

PASS_ROW = [("Xpass", "pass", pmos("vcm_if", "agate"), "down")] * 2

# ----------------------------------------------------------------------------
# PMOS mirror array
# ----------------------------------------------------------------------------
# Four rows of eight units. The lower two rows share one channel and so do the
# upper two, and in each pair of rows every device has its units at point
# images about the pair's centre (row r, column c against row 1 - r, column
# 7 - c). Xocore and Xplo are spread over both pairs.
MIRRORS = {
    "Xpdiode": "gate_out", "Xpcopy": "ngate", "Xobalun": "ib_balun", "Xocore": "ib_core",
    "Xodac": "ib_dac", "Xooutp": "ib_outp", "Xooutn": "ib_outn", "Xpnbias": "nbias",
    "Xpref": "vref", "Xplo": "vb_lo", "Xpq": "vb_quad", "Xaload": "adiode", "Xaout": "agate",
}
LOWER = ["Xocore", "Xplo", "Xobalun", "Xpdiode", "Xpcopy", "Xodac", "Xpq", "Xocore"]
UPPER = ["Xocore", "Xaload", "Xooutp", "Xpnbias", "Xpref", "Xooutn", "Xplo", "Xocore"]
IMAGE = {"Xaload": "Xaout"}

# Small PMOS devices stand at the right end of the lower row of each pair, so
# that no stub from the row above meets theirs.
ENDS = [
    [("Xsleak2", "leak_long", pmos("kick", "ngate", "leak"), "up"), ("Xsleak", "leak", pmos("leak", "enb"), "up"),
     ("Xinvp", "pswitch_wide", pmos("enb", "en"), "up")],
    [],
    [("Xpoff", "pswitch", pmos("gate_out", "en"), "up"), ("Xpoffa", "pswitch", pmos("agate", "en"), "up"),
     ("Xpqoff", "pswitch", pmos("vb_quad", "en"), "up")],
    [],
]


def mirror_row(names, way, ends):
    entries = [("dummy", "mirror_dummy", {"b": "vdd"}, way)]
    for name in names:
        gate = "gate_in" if name == "Xpcopy" else "adiode" if name in ("Xaload", "Xaout") else "gate_out"
        entries.append((name, "mirror", pmos(MIRRORS[name], gate), way))
    return entries + [("dummy", "mirror_dummy", {"b": "vdd"}, way)] + ends


ARRAY_ROWS = [
    mirror_row(LOWER, "up", ENDS[0]),
    mirror_row([IMAGE.get(name, name) for name in reversed(LOWER)], "down", ENDS[1]),
    mirror_row(UPPER, "up", ENDS[2]),
    mirror_row([IMAGE.get(name, name) for name in reversed(UPPER)], "down", ENDS[3]),
]

# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------
# Strips stand in a column right of the rows: (name, cell, top net, bottom net).
# Xrqt and Xrqh are joined at their tops, Xrbot and Xrtop end to end.
# Short strips stand across the channel that holds both of their nets.
LONG_STRIPS = [("Xrqh", "rhead", "qmid", "qbot"), ("Xrqt", "rtail", "qmid", "qsrc"),
               ("Xrtail", "rtail", "rtail", "vss")]
SHORT_STRIPS = [("Xrbot", "rhalf", "vptat", "vss", 0, "low"), ("Xrlo", "rlo", "vb_lo", "lodiode", 0, "mid"),
                ("Xrz", "rzero", "cmill", "agate", 0, "feed"), ("Xrtop", "rhalf", "vptat", "rtop", 1, "low")]
STRIP_GAP = 0.6

# nets of the resistor ends and capacitor plates, added to a channel of their own
EXTRA_NETS = {"low": ["rtop", "vptat", "vss"], "mid": ["rtail", "lodiode", "vb_lo", "vss"],
              "feed": ["cmill", "agate", "vss"]}

# name, cell, top plate, bottom plate
CAPACITORS = [("Xccm", "cbypass", "vcm_if", "vss"), ("Xcmill", "cmiller", "vcm_if", "cmill"),
              ("Xclo", "clo", "vb_lo", "vss"), ("Xcq", "cquad", "vb_quad", "vss")]
CAP_GAP = 2.6

PORTS = ["vdd", "vss", "en", "enb", "ib_balun", "ib_core", "ib_bleed", "ib_dac", "ib_outp", "ib_outn",
         "vptat", "gate_out", "gate_in", "vcm_sense", "vcm_if", "vb_lo", "vb_quad"]
TRUNK_PITCH = 0.9


# ----------------------------------------------------------------------------
# Channels and metal clean-up
# ----------------------------------------------------------------------------
class BusChannel(Channel):
    """A channel whose stubs share a via3 where two of one net land close together.

    Stubs from the rows above and below can reach one bus a fraction of a micron
    apart, and two via3 arrays there would break the cut spacing.
    """

    def drop(self, net, pins, x, layer="m2", through=()):
        level, bus = self.stub(net, pins, x, layer, through)
        landed = self.__dict__.setdefault("landed", {}).setdefault((net, level), [])
        near = [other for other in landed if abs(other - x) < 0.9]
        if near:
            self.layout.rect("m3", min(x, near[0]) - 0.25, bus - 0.3, max(x, near[0]) + 0.25, bus + 0.3, net)
        else:
            self.layout.via("via3", x - 0.25, bus - BUS / 2, x + 0.25, bus + BUS / 2, net)
            landed.append(x)
        self.reach(net, x, level)


def fill_notches(layout):
    """Fill gaps under the spacing rule between two shapes of one net."""
    for layer in ("m2", "m3", "m4"):
        shapes = layout.shapes[layer]
        gap = SPACE[layer]
        fills = []
        for index, (net, a) in enumerate(shapes):
            for other, b in shapes[index + 1:]:
                if other != net:
                    continue
                for axis in (0, 1):
                    across = 1 - axis
                    low = max(a[across], b[across])
                    high = min(a[across + 2], b[across + 2])
                    space = max(a[axis], b[axis]) - min(a[axis + 2], b[axis + 2])
                    if 0 < space < gap and high > low:
                        start, end = min(a[axis + 2], b[axis + 2]), max(a[axis], b[axis])
                        box = [0, 0, 0, 0]
                        box[axis], box[axis + 2] = start, end
                        box[across], box[across + 2] = low, high
                        fills.append((net, box))
        for net, box in fills:
            layout.rect(layer, *box, net)


# ----------------------------------------------------------------------------
# Wiring of one device
# ----------------------------------------------------------------------------
def way_of(way, key):
    if isinstance(way, str):
        return way
    return way.get(key, way["default"])


def stub_xs(pins):
    xs = list(pins.get("g", []))
    for key in ("d", "s", "b", "dummy"):
        if key in pins:
            xs += pins[key][1]
    return xs


def slot(layout, cell_name, way):
    """Left and right edge of a device's slot in its row, stubs included."""
    cell = layout.cells[cell_name]
    xs = stub_xs(pins_of(cell_name, way))
    return min(cell.x0, min(xs) - 0.4), max(cell.x1, max(xs) + 0.4)


def pad_height(band):
    """Middle of the via2 pad of a band. A band under 0.44 um keeps the pad on its inner edge."""
    low, high = band
    if high - low >= 0.44 or low < 0 < high:
        return (low + high) / 2
    return low + 0.22 if low > 0 else high - 0.22


def wire(layout, device, cell_name, nets, way, channels):
    pins = pins_of(cell_name, way)
    below, above = channels
    target = {key: above if way_of(way, key) == "up" else below for key in ("d", "g", "s", "b")}
    x, y = device.x, device.y

    def strap(key, net, parity, band, ring):
        xs = [x + offset for offset in pins[key][1]]
        device.strap(net, parity, band[0], band[1], ring=ring, x0=min(xs) - 0.25, x1=max(xs) + 0.25)
        middle = y + pad_height(band)
        for stub in xs:
            target[key if key != "dummy" else "b"].drop(net, (stub - 0.25, middle - 0.01, stub + 0.25,
                                                              middle + 0.01), stub)

    if "dummy" in pins:
        net = nets["b"]
        rings = [device.box(b) for b in device.cell.ring]
        for pads in (device.cell.top, device.cell.bottom):
            pad = device.box(pads[0])
            layout.rect("m1", rings[0][0], pad[1], rings[1][2], pad[3], net)
        strap("dummy", net, "all", pins["dummy"][0], True)
        return

    side = "top" if way_of(way, "g") == "up" else "bottom"
    if "g" in pins:
        xs = [x + offset for offset in pins["g"]]
        gate = device.gate(nets["g"], side, x0=min(xs) - 0.25, x1=max(xs) + 0.25)
        for stub in xs:
            target["g"].drop(nets["g"], gate, stub)
    strap("d", nets["d"], "odd", pins["d"][0], False)
    for bridge in pins.get("bridge", []):
        device.bridge(nets["s"], bridge)
    if "s" in pins:
        strap("s", nets["s"], "even", pins["s"][0], nets["s"] == nets["b"])
    if "b" in pins and (nets["s"] != nets["b"] or "bridge" in pins):
        band = pins["b"][0]
        if side == "bottom":
            band = (-band[1], -band[0])
        strap("b", nets["b"], None, band, False)

    # diode of two fingers: the drain stripe meets both gate contacts in metal1
    if pins.get("diode"):
        stripe = device.box(device.cell.stripes[1])
        top = device.box(device.cell.top[0])
        bottom = device.box(device.cell.bottom[0])
        layout.rect("m1", stripe[0], stripe[3] - 0.1, stripe[2], top[3], nets["d"])
        layout.rect("m1", stripe[0], bottom[1], stripe[2], stripe[1] + 0.1, nets["d"])


def row(layout, entries, y, channels, x0=0.0):
    """Place one row of devices left to right from x0; returns the devices by name."""
    placed = []
    x = x0
    for name, cell_name, nets, way in entries:
        left, right = slot(layout, cell_name, way)
        device = layout.place(cell_name, x - left, y)
        wire(layout, device, cell_name, nets, way, channels)
        placed.append((name, device))
        x += right - left + GAP
    return placed


def row_height(layout, entries):
    return max(layout.cells[cell_name].height for _, cell_name, _, _ in entries)


def row_nets(entries, direction):
    nets = []
    for _, cell_name, terms, way in entries:
        pins = pins_of(cell_name, way)
        for key, net in terms.items():
            used = key in pins or (key == "b" and "dummy" in pins) or (key == "s" and "bridge" in pins)
            if key == "s" and "bridge" in pins:
                key = "b"
            if used and way_of(way, key) == direction and net not in nets:
                nets.append(net)
    return nets


def merged(below, above, extra=(), shared=False):
    """Channel levels, the nets of the row below under those of the row above.

    A net of both rows gets a level for each row, so that stubs from above and
    below never cross, except vss, which sits on the boundary between them.
    Rows whose stubs never share an x (the mirror pairs) may share every level.
    """
    if shared:
        levels = [net for net in below if net not in above] + [net for net in below if net in above]
        return levels + [net for net in above + list(extra) if net not in levels]
    lower = [net for net in below if net != "vss"] + (["vss"] if "vss" in below else [])
    upper = (["vss"] if "vss" in above and "vss" not in below else []) + [net for net in above if net != "vss"]
    levels = lower + upper
    return levels + [net for net in extra if net not in levels]


# ----------------------------------------------------------------------------
# Resistor strips and capacitor plates
# ----------------------------------------------------------------------------
def nearest(channels, net, y):
    """The channel whose bus of the net lies closest to height y."""
    candidates = [channel for channel in channels if channel.levels(net)]
    return min(candidates, key=lambda channel: abs(channel.bus_y(net, y) - y))


def strip_end(strip, side, net, x, channels):
    """A resistor end taken through via1 and via2 to the nearest bus of its net."""
    pad = strip.terminal(side)
    middle = (pad[1] + pad[3]) / 2
    nearest(channels, net, middle).drop(net, (x - 0.2, middle - 0.2, x + 0.2, middle + 0.2), x, "m1")


def strip_join(layout, net, first, second):
    """Metal2 between two resistor ends, over the guard rings."""
    boxes = []
    for pad in (first, second):
        middle = (pad[1] + pad[3]) / 2
        centre = (pad[0] + pad[2]) / 2
        boxes.append((centre - 0.3, middle - 0.3, centre + 0.3, middle + 0.3))
        layout.via("via1", *boxes[-1], net)
    layout.rect("m2", min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                max(b[3] for b in boxes), net)
    return boxes[0]


def ring_tie(strip, x, channels):
    ring = strip.strap("vss", None, -0.3, 0.3, x0=x - 0.25, x1=x + 0.25)
    nearest(channels, "vss", strip.y).drop("vss", ring, x)


def plate_tab(layout, net, x, edge, rise, trunk_x):
    """Metal4 up from a plate's edge to height rise, then left to the net's trunk."""
    layout.rect("m4", x - 0.3, edge - 0.3, x + 0.3, rise + 0.3, net)
    layout.rect("m4", trunk_x - 0.3, rise - 0.3, x + 0.3, rise + 0.3, net)
    return rise


def build():
    layout = Layout("bias_gm", DEVICES, "bg_")
    cell = load_cells(layout)
    layout.plates = {name: cell[name].cell for name, entry in DEVICES.items() if entry[0].startswith("cap_")}
    matched = {}

    def record(placed):
        for name, device in placed:
            if name != "dummy":
                matched.setdefault(name, []).append(device)

    # ---------------------------------------------------------------- channel contents
    names = ["low", "mid", "feed", "array_low", "array_high"]
    contents = {
        "low": merged(row_nets(BETA_ROW, "up"), row_nets(MISC_ROW, "down"), EXTRA_NETS["low"]),
        "mid": merged(row_nets(MISC_ROW, "up"), row_nets(SINK_ROW, "down"), EXTRA_NETS["mid"]),
        "feed": merged(row_nets(SINK_ROW, "up"), row_nets(PASS_ROW, "down"), EXTRA_NETS["feed"]),
        "array_low": merged(row_nets(ARRAY_ROWS[0], "up"), row_nets(ARRAY_ROWS[1], "down"), shared=True),
        "array_high": merged(row_nets(ARRAY_ROWS[2], "up"), row_nets(ARRAY_ROWS[3], "down"), shared=True),
    }
    channels = {}
    devices = []

    # ---------------------------------------------------------------- NMOS rows and the pass row
    y = 0.0
    for entries, below, above in ((BETA_ROW, None, "low"), (MISC_ROW, "low", "mid"),
                                  (SINK_ROW, "mid", "feed"), (PASS_ROW, "feed", None)):
        height = row_height(layout, entries)
        middle = y + height / 2
        if above is not None:
            channels[above] = BusChannel(layout, y + height + ROW_GAP, contents[above])
        placed = row(layout, entries, middle, (channels.get(below), channels.get(above)))
        devices += placed
        record(placed)
        y = channels[above].y + channels[above].height + ROW_GAP if above else y + height
    pass_bottom = y - row_height(layout, PASS_ROW)

    # ---------------------------------------------------------------- PMOS array
    height = cell["mirror"].height
    y += GAP
    array_bottom = y
    for pair, name in ((ARRAY_ROWS[:2], "array_low"), (ARRAY_ROWS[2:], "array_high")):
        channels[name] = BusChannel(layout, y + height + ROW_GAP, contents[name])
        lower = row(layout, pair[0], y + height / 2, (None, channels[name]))
        y = channels[name].y + channels[name].height + ROW_GAP
        upper = row(layout, pair[1], y + height / 2, (channels[name], None))
        y += height + GAP
        devices += lower + upper
        record(lower + upper)
    array_top = y - GAP
    # The pass row's n-well keeps to the pass row's width, so the resistor
    # column can stand beside it, under the wider rows of the array.
    wells = []
    for low, high in ((pass_bottom, array_bottom), (array_bottom, array_top)):
        pmos = [device for _, device in devices if low < device.y < high]
        wells.append((min(d.left for d in pmos), low, max(d.right for d in pmos), high))
        layout.top.add(gdstk.rectangle(wells[-1][:2], wells[-1][2:], *LAYER["nwell"]))
    order = [channels[name] for name in names]

    # ---------------------------------------------------------------- resistor column
    rights = [device.right for _, device in devices if device.y < pass_bottom]
    x = max(max(rights) + 1.0, wells[0][2] + 2.0)
    strips = {}
    for name, cell_name, upper_net, lower_net in LONG_STRIPS:
        strip_cell = cell[cell_name]
        x += -strip_cell.x0
        if name == "Xrqt":
            strips[name] = layout.place(cell_name, x, strips["Xrqh"].top - strip_cell.y1)
        else:
            strips[name] = layout.place(cell_name, x, -strip_cell.y0)
        x += strip_cell.x1 + STRIP_GAP
    pitch = cell["rhalf"].width + STRIP_GAP
    for name, cell_name, upper_net, lower_net, column, channel_name in SHORT_STRIPS:
        channel = channels[channel_name]
        strips[name] = layout.place(cell_name, x - cell[cell_name].x0 + column * pitch,
                                    channel.y + channel.height / 2)
    column_right = x + pitch * 2 - STRIP_GAP
    for name, strip in strips.items():
        record([(name, strip)])

    strip_join(layout, "qmid", strips["Xrqh"].terminal("top"), strips["Xrqt"].terminal("top"))
    strip_join(layout, "vptat", strips["Xrbot"].terminal("top"), strips["Xrtop"].terminal("top"))
    for name, _, upper_net, lower_net, *_ in LONG_STRIPS + SHORT_STRIPS:
        strip = strips[name]
        if upper_net != "qmid" and name != "Xrtop":
            strip_end(strip, "top", upper_net, strip.x - 0.8, order)
        strip_end(strip, "bottom", lower_net, strip.x + 0.8, order)
        ring_tie(strip, strip.x, order)

    # ---------------------------------------------------------------- trunks and capacitors
    # Every net with more than one bus, and every capacitor plate, gets a metal3
    # trunk between the column and the capacitors. Plates reach their trunk on
    # metal4 tabs that run at heights clear of the channels.
    buses = {}
    for channel in order:
        for index, net in enumerate(channel.nets):
            buses.setdefault(net, []).append((channel, index))
    plate_nets = [net for _, _, top_net, bottom_net in CAPACITORS for net in (top_net, bottom_net)]
    trunk_nets = [net for net in buses if len(buses[net]) > 1 or net in plate_nets]
    trunk_nets += [net for net in plate_nets if net not in trunk_nets]
    trunk_x = {net: column_right + 1.5 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    taps = {net: [] for net in trunk_nets}
    for net in trunk_nets:
        for channel, index in buses.get(net, []):
            taps[net].append(channel.y + 0.6 + 1.3 * index)
            channel.reach(net, trunk_x[net], index)

    # Tabs run at heights clear of every channel, so they never meet a bus.
    def clear(low, high):
        return all(high < channel.y - 0.4 or low > channel.y + channel.height + 0.4 for channel in order)

    def lowest(start, test):
        height = start
        while not test(height):
            height += 0.1
        return height

    caps_x = max(trunk_x.values()) + 2.5
    placed_caps = {}
    y = 0.0
    for name, cell_name, top_net, bottom_net in CAPACITORS[:2]:
        height = cell[cell_name].height
        y = lowest(y, lambda b: clear(b + height + 0.7, b + height + 1.3))
        placed_caps[name] = Capacitor(layout, cell_name, caps_x + cell[cell_name].width / 2, y + height / 2,
                                      top_net, bottom_net, mirror=True)
        y += height + CAP_GAP
    height = max(cell[cell_name].height for _, cell_name, _, _ in CAPACITORS[2:])
    y = lowest(y, lambda b: clear(b + height + 0.7, b + height + 3.3))
    x = caps_x
    for name, cell_name, top_net, bottom_net in CAPACITORS[2:]:
        placed_caps[name] = Capacitor(layout, cell_name, x + cell[cell_name].width / 2,
                                      y + height - cell[cell_name].height / 2, top_net, bottom_net, mirror=True)
        x += cell[cell_name].width + 2.0

    # Plates of the stacked pair leave to the left (bottom plate) and over the top
    # (top plate). Xcq stands beside Xclo, so both its plates rise over the row.
    row_top = y + height
    rises = {"Xccm": (None, placed_caps["Xccm"].top_y + 1.0),
             "Xcmill": (None, placed_caps["Xcmill"].top_y + 1.0),
             "Xclo": (None, row_top + 1.0), "Xcq": (row_top + 2.0, row_top + 3.0)}
    for name, cell_name, top_net, bottom_net in CAPACITORS:
        cap = placed_caps[name]
        strip_rise, rise = rises[name]
        if strip_rise is None:
            middle = (cap.strip[1] + cap.strip[3]) / 2
            heights = [middle + sign * 0.1 * step for step in range(400) for sign in (1, -1)]
            strip_y = next(h for h in heights if cap.strip[1] + 1.0 < h < cap.strip[3] - 1.0
                           and clear(h - 0.3, h + 0.3))
            layout.rect("m4", trunk_x[bottom_net] - 0.3, strip_y - 0.3, cap.strip[2], strip_y + 0.3,
                        bottom_net)
            taps[bottom_net].append(strip_y)
        else:
            taps[bottom_net].append(plate_tab(layout, bottom_net, (cap.strip[0] + cap.strip[2]) / 2,
                                              cap.strip[3], strip_rise, trunk_x[bottom_net]))
        taps[top_net].append(plate_tab(layout, top_net, cap.top[0] + 2.0, cap.top[3], rise, trunk_x[top_net]))

    for net in trunk_nets:
        x = trunk_x[net]
        for height in taps[net]:
            layout.via("via3", x - 0.25, height - BUS / 2, x + 0.25, height + BUS / 2, net)
        layout.rect("m3", x - 0.25, min(taps[net]) - 0.3, x + 0.25, max(taps[net]) + 0.3, net)

    # ---------------------------------------------------------------- buses and ports
    for channel in order:
        channel.draw()
    fill_notches(layout)
    for net in PORTS:
        channel, index = buses[net][0]
        low, high = channel.span[(net, index)]
        layout.label(net, "m4", (low + high) / 2, channel.y + 0.6 + 1.3 * index)
    return layout, matched


def main():
    generate_devices("bias_gm", DEVICES)
    layout, matched = build()
    groups = {name: matched[name] for name in ("Xnunit",)}
    groups["Xnk1-8"] = [device for index in range(1, 9) for device in matched[f"Xnk{index}"]]
    for name in MIRRORS:
        groups[name] = matched[name]
    centroids(groups)
    write(layout)


if __name__ == "__main__":
    sys.exit(main())
