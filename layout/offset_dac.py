#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_dac.py   Layout of the offset trim DAC
# ----------------------------------------------------------------------------
import math
import sys

import gdstk

from drawing import (GAP, LAYER, ROW_GAP, Channel, Layout, contact_ring,
                     generate_devices, grow, trunk, write)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w is the finger width. A schematic device drawn as several cells or fingers is
# listed with its count, and the totals must equal circuits/offset_dac.spice.
#
#   cell          generator            w      l     nf   cells   schematic
DEVICES = {
    "unit":       ("nfet_01v8",          2.0,  2.0,  35,  2),   # Xc0 to Xc5, Xcf, Xuref
    "unit_dummy": ("nfet_01v8",          2.0,  2.0,   2,  4),   # shorted to vss
    "switch16":   ("nfet_01v8",          1.0,  0.15, 16,  2),   # Xs5p, Xs5n
    "switch8":    ("nfet_01v8",          1.0,  0.15,  8,  2),   # Xs4p, Xs4n
    "switch4":    ("nfet_01v8",          1.0,  0.15,  4,  2),   # Xs3p, Xs3n
    "switch2":    ("nfet_01v8",          1.0,  0.15,  2,  2),   # Xs2p, Xs2n
    "nsmall":     ("nfet_01v8",          1.0,  0.15,  1, 17),   # Xs1, Xs0, Xsf, Xi*n, clamps
    "psmall":     ("pfet_01v8",          1.0,  0.15,  1,  8),   # Xi*p, Xpoff, Xloff
    "cascode":    ("nfet_01v8",         10.0,  0.5,   2,  2),   # Xkp, Xkn
    "enable":     ("nfet_01v8",          4.0,  0.15,  1,  1),   # Xben
    "n4":         ("nfet_01v8",          4.0,  1.0,   1,  2),   # Xbref, Xpleg
    "n2":         ("nfet_01v8",          2.0,  1.0,   1,  1),   # Xpcs
    "cref":       ("nfet_01v8",          1.0,  2.0,   1,  1),   # Xcref
    "p4":         ("pfet_01v8",          4.0,  1.0,   1,  4),   # Xfsp, Xfsn, Xksrc, Xcsrc
    "p4x2":       ("pfet_01v8",          4.0,  1.0,   2,  2),   # Xpref, Xcv
    "diode":      ("nfet_01v8",         10.0,  1.0,   8,  1),   # Xcd
    "follower":   ("pfet_01v8",         10.0,  1.0,  10,  2),   # Xfp, Xfn
    "replica":    ("nfet_01v8",          4.4,  1.0,   1,  4),   # Xr1, Xr2 2 x 4.4
    "tail":       ("nfet_01v8",          5.4,  1.0,   2,  1),   # Xrt
    "kcas":       ("nfet_01v8",          8.8,  0.5,   2,  2),   # Xk1, Xk2
    "kdiode":     ("nfet_01v8",          8.8,  0.5,   1,  1),   # Xkd
    "mirror":     ("pfet_01v8_lvt",     10.0,  1.0,   8,  4),   # Xl1, Xl2, Xlc1, Xlc2
    "pcas":       ("pfet_01v8_lvt",      2.0,  1.0,   1,  1),   # Xpc
    "rdiv":       ("res_high_po_0p35",   0.35, 12.3,  1,  8),   # Xrc1 to Xrc8
    "rfoot":      ("res_high_po_0p35",   0.35, 6.95,  1,  1),   # Xrd
    "rdrop":      ("res_high_po_0p35",   0.35, 10.2,  1,  3),   # Xrh1 to Xrh3
}

# ----------------------------------------------------------------------------
# Current cell array
# ----------------------------------------------------------------------------
# Each drain stripe of a unit row serves two fingers, the last one a single
# finger. The lower row sits one stripe to the right, so its drains fall
# between the upper row's and every pair of stripes U[m], L[16 - m] has its
# centroid on the array's centre line. The MSB takes every other pair.
UPPER = ["x2", "s5", "s4", "s5", "s3", "s5", "s4", "s5", "s1",
         "s5", "s4", "s5", "s3", "s5", "s4", "s5", "s2", "s0"]
LOWER = [UPPER[16 - m] if m != 8 else "x2" for m in range(17)] + ["sf"]

# ----------------------------------------------------------------------------
# Rows of devices and their terminals
# ----------------------------------------------------------------------------
# Terminals: d and s are the odd and even stripes, gt and gb the gate contacts
# on top and below, ring the guard ring. Each goes up or down to the channel
# next to its row.
SWITCHES = [
    ("Xs5p", "switch16", {"d": ("busp", "up"), "gt": ("c5b", "up"), "s": ("s5", "down"), "ring": ("vss", "down")}),
    ("Xs4p", "switch8",  {"d": ("busp", "up"), "gt": ("code4", "up"), "s": ("s4", "down"), "ring": ("vss", "down")}),
    ("Xs3p", "switch4",  {"d": ("busp", "up"), "gt": ("code3", "up"), "s": ("s3", "down"), "ring": ("vss", "down")}),
    ("Xs2p", "switch2",  {"d": ("busp", "up"), "gt": ("code2", "up"), "s": ("s2", "down"), "ring": ("vss", "down")}),
    ("Xs1p", "nsmall",   {"d": ("busp", "up"), "gt": ("code1", "up"), "s": ("s1", "down"), "ring": ("vss", "down")}),
    ("Xs0p", "nsmall",   {"d": ("busp", "up"), "gt": ("code0", "up"), "s": ("s0", "down"), "ring": ("vss", "down")}),
    ("Xsf",  "nsmall",   {"d": ("busn", "up"), "gt": ("vdd", "up"), "s": ("sf", "down"), "ring": ("vss", "down")}),
    ("Xs0n", "nsmall",   {"d": ("busn", "up"), "gt": ("c0b", "up"), "s": ("s0", "down"), "ring": ("vss", "down")}),
    ("Xs1n", "nsmall",   {"d": ("busn", "up"), "gt": ("c1b", "up"), "s": ("s1", "down"), "ring": ("vss", "down")}),
    ("Xs2n", "switch2",  {"d": ("busn", "up"), "gt": ("c2b", "up"), "s": ("s2", "down"), "ring": ("vss", "down")}),
    ("Xs3n", "switch4",  {"d": ("busn", "up"), "gt": ("c3b", "up"), "s": ("s3", "down"), "ring": ("vss", "down")}),
    ("Xs4n", "switch8",  {"d": ("busn", "up"), "gt": ("c4b", "up"), "s": ("s4", "down"), "ring": ("vss", "down")}),
    ("Xs5n", "switch16", {"d": ("busn", "up"), "gt": ("code5", "up"), "s": ("s5", "down"), "ring": ("vss", "down")}),
]

NMOS = [
    ("Xi5n", "nsmall",  {"d": ("c5b", "down"), "gt": ("code5", "up"), "s": ("vss", "down")}),
    ("Xi4n", "nsmall",  {"d": ("c4b", "down"), "gt": ("code4", "up"), "s": ("vss", "down")}),
    ("Xi3n", "nsmall",  {"d": ("c3b", "down"), "gt": ("code3", "up"), "s": ("vss", "down")}),
    ("Xkp",  "cascode", {"d": ("dacp", "up"), "gt": ("vcas", "up"), "s": ("busp", "down"), "ring": ("vss", "down")}),
    ("Xkn",  "cascode", {"d": ("dacn", "up"), "gt": ("vcas", "up"), "s": ("busn", "down"), "ring": ("vss", "down")}),
    ("Xi2n", "nsmall",  {"d": ("c2b", "down"), "gt": ("code2", "up"), "s": ("vss", "down")}),
    ("Xi1n", "nsmall",  {"d": ("c1b", "down"), "gt": ("code1", "up"), "s": ("vss", "down")}),
    ("Xi0n", "nsmall",  {"d": ("c0b", "down"), "gt": ("code0", "up"), "s": ("vss", "down")}),
    ("Xcref", "cref",   {"d": ("vcas", "up"), "gt": ("vcas", "up"), "s": ("vss", "down")}),
    ("Xuoff", "nsmall", {"d": ("x2", "down"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xben", "enable",  {"d": ("ib", "up"), "gt": ("en", "up"), "s": ("nbias", "up"), "ring": ("vss", "down")}),
    ("Xbref", "n4",     {"d": ("nbias", "up"), "gt": ("ib", "up"), "s": ("vss", "down")}),
    ("Xboff", "nsmall", {"d": ("ib", "up"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xpleg", "n4",     {"d": ("pbias", "up"), "gt": ("ib", "up"), "s": ("vss", "down")}),
    ("Xpcs", "n2",      {"d": ("vpc", "up"), "gt": ("ib", "up"), "s": ("vss", "down")}),
    ("Xcd",  "diode",   {"d": ("vc", "up"), "gt": ("vc", "up"), "s": ("vss", "down")}),
    ("Xrt",  "tail",    {"d": ("rtail", "up"), "gt": ("ib", "up"), "s": ("vss", "down")}),
    ("Xtoff", "nsmall", {"d": ("rtail", "up"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xgoffp", "nsmall", {"d": ("gp", "up"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xgoffn", "nsmall", {"d": ("gn", "up"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xkoff", "nsmall", {"d": ("vcr", "up"), "gt": ("enb", "up"), "s": ("vss", "down")}),
    ("Xkd",  "kdiode",  {"d": ("vcr", "up"), "gt": ("vcr", "up"), "s": ("kbot", "up"), "ring": ("vss", "down")}),
    ("Xk1",  "kcas",    {"d": ("x1", "up"), "gt": ("vcr", "up"), "s": ("d1", "up"), "ring": ("vss", "down")}),
    ("Xk2",  "kcas",    {"d": ("x2", "up"), "gt": ("vcr", "up"), "s": ("d2", "up"), "ring": ("vss", "down")}),
]

PMOS = [
    ("Xi5p", "psmall",  {"d": ("c5b", "down"), "gb": ("code5", "down"), "s": ("vdd", "up")}),
    ("Xi4p", "psmall",  {"d": ("c4b", "down"), "gb": ("code4", "down"), "s": ("vdd", "up")}),
    ("Xi3p", "psmall",  {"d": ("c3b", "down"), "gb": ("code3", "down"), "s": ("vdd", "up")}),
    ("Xi2p", "psmall",  {"d": ("c2b", "down"), "gb": ("code2", "down"), "s": ("vdd", "up")}),
    ("Xi1p", "psmall",  {"d": ("c1b", "down"), "gb": ("code1", "down"), "s": ("vdd", "up")}),
    ("Xi0p", "psmall",  {"d": ("c0b", "down"), "gb": ("code0", "down"), "s": ("vdd", "up")}),
    ("Xcsrc", "p4",     {"d": ("vcas", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xpref", "p4x2",   {"d": ("pbias", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xpoff", "psmall", {"d": ("pbias", "down"), "gb": ("en", "down"), "s": ("vdd", "up")}),
    ("Xcv",  "p4x2",    {"d": ("vc", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xfsp", "p4",      {"d": ("gp", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xfsn", "p4",      {"d": ("gn", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xksrc", "p4",     {"d": ("vcr", "down"), "gb": ("pbias", "down"), "s": ("vdd", "up")}),
    ("Xpc",  "pcas",    {"d": ("vpc", "down"), "gb": ("vpc", "down"), "s": ("vdd", "up")}),
    ("Xloff", "psmall", {"d": ("x1", "down"), "gb": ("en", "down"), "s": ("vdd", "up")}),
    ("Xl1",  "mirror",  {"d": ("m1", "down"), "gb": ("x1", "down"), "s": ("vdd", "up")}),
    ("Xlc1", "mirror",  {"d": ("x1", "down"), "gb": ("vpc", "down"), "s": ("m1", "up"), "ring": ("vdd", "up")}),
    ("Xlc2", "mirror",  {"d": ("x2", "down"), "gb": ("vpc", "down"), "s": ("m2", "up"), "ring": ("vdd", "up")}),
    ("Xl2",  "mirror",  {"d": ("m2", "down"), "gb": ("x1", "down"), "s": ("vdd", "up")}),
]

# Followers, each in its own n-well on its source
FOLLOWERS = [
    ("Xfp", "follower", {"d": ("vss", "down"), "gb": ("vd", "down"), "s": ("gp", "down")}),
    ("Xfn", "follower", {"d": ("vss", "down"), "gb": ("vss", "down"), "s": ("gn", "down")}),
]

RESISTORS = [("Xrc%d" % (index + 1), "rdiv") for index in range(8)] + [("Xrd", "rfoot")] + \
            [("Xrh%d" % (index + 1), "rdrop") for index in range(3)]
RESISTOR_NETS = {
    "Xrc1": ("vc", "rc1"), "Xrc2": ("rc1", "rc2"), "Xrc3": ("rc2", "rc3"), "Xrc4": ("rc3", "rc4"),
    "Xrc5": ("rc4", "rc5"), "Xrc6": ("rc5", "rc6"), "Xrc7": ("rc6", "rc7"), "Xrc8": ("rc7", "vd"),
    "Xrd": ("vd", "vss"), "Xrh1": ("kbot", "kmid1"), "Xrh2": ("kmid1", "kmid2"), "Xrh3": ("kmid2", "rtail"),
}

PITCH = 0.9         # between stubs of one device, up and down alternate
PORTS = ["vdd", "vss", "en", "enb", "ib", "vptat", "code5", "code4", "code3", "code2",
         "code1", "code0", "dacp", "dacn"]


# ----------------------------------------------------------------------------
# Terminals and stubs
# ----------------------------------------------------------------------------
# Each device keeps its left edge for the gate join (metal2 outside the cell)
# and its left ring bar for the body stub. The other stubs follow to the right
# on a 0.9 um pitch. In each channel the nets from the row below take the lower
# levels and those from the row above the upper ones, so stubs from the two
# rows never overlap.
def needs_join(cell):
    return bool(cell.top) and bool(cell.bottom) and len(cell.stripes) > 2


def plan(cell, terms):
    """Width of a device's slot and the relative x of each of its stubs."""
    ups = [key for key in ("gt", "d", "s", "gb") if key in terms and terms[key][1] == "up"]
    downs = [key for key in ("gt", "d", "s", "gb") if key in terms and terms[key][1] == "down"]
    ring_x = (cell.ring[0][0][0] + cell.ring[0][1][0]) / 2
    start = ring_x + 0.9
    place = {}
    for index, key in enumerate(ups + downs):
        place[key] = start + index * PITCH
    if "ring" in terms:
        place["ring"] = ring_x
    right = max([cell.x1] + [x + 0.45 for x in place.values()])
    left = cell.x0 - (0.6 if needs_join(cell) else 0.0)
    return left, right, place


def bands(cell):
    """Upper and lower metal2 bands over the stripes, relative to the centre."""
    half = (cell.stripes[0][1][1] - cell.stripes[0][0][1]) / 2
    inner = 0.07 if half < 1.0 else 0.15
    outer = min(half - 0.05, inner + 1.0)
    return (inner, outer), (-outer, -inner)


def wire(layout, device, terms, place, below, above):
    """Strap each terminal of a device and take it to its channel."""
    upper, lower = bands(device.cell)
    if "s" in terms and "d" in terms and terms["s"][1] == "up" and terms["d"][1] == "down":
        band = {"s": upper, "d": lower}
    else:
        band = {"d": upper, "s": lower}
    pins = {}
    for key, (net, direction) in terms.items():
        x = device.x + place[key]
        if key in ("d", "s"):
            parity = "odd" if key == "d" else "even"
            body = key == "s" and "ring" not in terms
            low, high = band[key]
            pin = device.strap(net, parity, low, high, ring=body, x0=x - 0.25, x1=x + 0.25)
            # The via2 pad is centred 0.22 um inside the band's outer edge so that
            # the two pads of a 1 um finger keep their spacing.
            outer = device.y + (high if high > 0 else low)
            middle = outer - 0.22 if high > 0 else outer + 0.22
            if high > 0:
                middle = max(middle, device.y + low + 0.22)
            else:
                middle = min(middle, device.y + high - 0.22)
            pin = (pin[0], middle - 0.01, pin[2], middle + 0.01)
        elif key in ("gt", "gb"):
            pin = device.gate(net, "top" if key == "gt" else "bottom", x0=x - 0.25, x1=x + 0.25)
        else:
            bar = device.box(device.cell.ring[0])
            middle = (bar[0] + bar[2]) / 2
            pin = (middle - 0.13, device.y - 0.2, middle + 0.13, device.y + 0.2)
            layout.via("via1", *pin, net)
        pins[key] = pin
        (above if direction == "up" else below).drop(net, pin, x)
    gates = [key for key in ("gt", "gb") if key in terms]
    if gates and needs_join(device.cell):
        net = terms[gates[0]][0]
        x = device.left - 0.4
        top = device.gate(net, "top", x0=x - 0.15)
        bottom = device.gate(net, "bottom", x0=x - 0.15)
        layout.rect("m2", x - 0.15, bottom[1], x + 0.15, top[3], net)
    return pins


def row(layout, entries, y, below, above, x0=None, gap=GAP):
    """Place one row of devices left to right, centred on x = 0 unless x0 is given."""
    plans = [plan(layout.cells[cell], terms) for _, cell, terms in entries]
    width = sum(right - left for left, right, _ in plans) + gap * (len(entries) - 1)
    x = -width / 2 if x0 is None else x0
    placed = {}
    for (name, cell, terms), (left, right, place) in zip(entries, plans):
        device = layout.place(cell, x - left, y)
        wire(layout, device, terms, place, below, above)
        placed[name] = device
        x += right - left + gap
    return placed


def pad(layout, device, index, net, low, high):
    """Metal2 pad on one stripe of a device, low..high relative to its centre."""
    stripe = device.box(device.cell.stripes[index])
    middle = (stripe[0] + stripe[2]) / 2
    box = (middle - 0.13, device.y + low, middle + 0.13, device.y + high)
    layout.via("via1", *box, net)
    return box, middle


def levels(*groups):
    nets = []
    for group in groups:
        for net in group:
            if net not in nets:
                nets.append(net)
    return nets


def channel_nets(entries, direction):
    return [net for _, _, terms in entries for net, way in terms.values() if way == direction]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: the current cell array in two rows, the steering
# switches with bit 5 at both ends and the fixed unit in the middle, the NMOS
# row (inverters, output cascodes, bias, replica loads), the PMOS row and last
# the followers, the resistors and the replica pair over deep n-well. Every
# net that reaches more than one channel gets a metal3 trunk at the side.
def build():
    layout = Layout("offset_dac", DEVICES, "od_")
    cell = layout.load()
    channels = []

    centroids = {}

    # ---------------------------------------------------------------- current cell array
    unit = cell["unit"]
    pitch = unit.stripes[1][0][0] - unit.stripes[0][0][0]
    lower_y = unit.height / 2
    upper_y = lower_y + unit.height + GAP
    shift = {"lower": pitch, "upper": 0.0}
    array_nets = ["vss", "x2", "sf", "s0", "s1", "s2", "s3", "s4", "s5"]
    array_top = upper_y + unit.height / 2
    cells_channel = Channel(layout, array_top + ROW_GAP,
                            array_nets + levels(channel_nets(SWITCHES, "down")))
    channels.append(cells_channel)
    dummy = cell["unit_dummy"]
    for name, y, nets in (("lower", lower_y, LOWER), ("upper", upper_y, UPPER)):
        x = shift[name]
        device = layout.place("unit", x, y)
        left = layout.place("unit_dummy", x + unit.x0 - GAP - dummy.x1, y)
        right = layout.place("unit_dummy", x + unit.x1 + GAP - dummy.x0, y)
        reach = (left.left, right.right)
        source = device.strap("vss", "even", -0.95, -0.15, ring=True, x0=reach[0], x1=reach[1])
        for side in (left, right):
            side.strap("vss", "all", -0.95, -0.15, ring=True)
            pads = [side.box(b) for b in side.cell.top]
            ring = [side.box(b) for b in side.cell.ring]
            layout.rect("m1", ring[0][0], pads[0][1], ring[1][2], pads[0][3], "vss")
        gate = device.gate("x2", "top")
        for index, net in enumerate(nets):
            box, middle = pad(layout, device, 2 * index + 1, net, 0.15, 0.95)
            cells_channel.drop(net, box, middle)
            fingers = 1 if index == len(nets) - 1 else 2
            offset = -pitch / 2 if fingers == 1 else 0.0
            centroids.setdefault(net, []).append((middle + offset, y, fingers))
        between = [device.box(b) for b in device.cell.stripes]
        for index in (4, 16, 28):
            middle = (between[index][0] + between[index][2]) / 2 + pitch / 2
            cells_channel.drop("vss", source, middle)
        for index in (10, 22):
            middle = (between[index][0] + between[index][2]) / 2 + pitch / 2
            cells_channel.drop("x2", gate, middle)
    y = cells_channel.y + cells_channel.height

    # ---------------------------------------------------------------- switches
    tallest = max(cell[c].height for _, c, _ in SWITCHES)
    switch_y = y + ROW_GAP + tallest / 2
    switch_top = switch_y + tallest / 2
    nmos_down = channel_nets(NMOS, "down")
    switch_channel = Channel(layout, switch_top + ROW_GAP,
                             levels(channel_nets(SWITCHES, "up")) + levels(nmos_down))
    channels.append(switch_channel)
    row(layout, SWITCHES, switch_y, cells_channel, switch_channel)
    y = switch_channel.y + switch_channel.height

    # ---------------------------------------------------------------- NMOS row
    tallest = max(cell[c].height for _, c, _ in NMOS)
    nmos_y = y + ROW_GAP + tallest / 2
    pmos_down = channel_nets(PMOS, "down")
    middle_channel = Channel(layout, nmos_y + tallest / 2 + ROW_GAP,
                             levels(["dacp", "dacn"], channel_nets(NMOS, "up")) + levels(pmos_down))
    channels.append(middle_channel)
    row(layout, NMOS, nmos_y, switch_channel, middle_channel)
    y = middle_channel.y + middle_channel.height

    # ---------------------------------------------------------------- PMOS row
    tallest = max(cell[c].height for _, c, _ in PMOS)
    pmos_y = y + ROW_GAP + tallest / 2
    top_down = channel_nets(FOLLOWERS, "down") + ["vss", "vdd", "vd", "vc", "kbot", "rtail", "d1", "d2", "gp", "gn"]
    upper_channel = Channel(layout, pmos_y + tallest / 2 + ROW_GAP,
                            levels(channel_nets(PMOS, "up")) + levels(top_down, ["vptat"]))
    channels.append(upper_channel)
    placed = row(layout, PMOS, pmos_y, middle_channel, upper_channel)
    extent = (min(d.left for d in placed.values()) - 0.6, max(d.right for d in placed.values()) + 0.6)
    heights = (min(d.bottom for d in placed.values()), max(d.top for d in placed.values()))
    layout.top.add(gdstk.rectangle((extent[0], heights[0]), (extent[1], heights[1]), *LAYER["nwell"]))
    y = upper_channel.y + upper_channel.height

    # ---------------------------------------------------------------- followers
    top_y = y + ROW_GAP + cell["rdiv"].height / 2
    followers = row(layout, FOLLOWERS, top_y, upper_channel, None, x0=-60.0, gap=2.0)
    start = max(device.right for device in followers.values()) + 2.0

    # ---------------------------------------------------------------- divider and drop resistors
    # Series strips alternate their joined ends, top then bottom.
    strips = {}
    x = start - cell["rdiv"].x0
    step = cell["rdiv"].width + GAP
    for name, kind in RESISTORS:
        strips[name] = layout.place(kind, x, top_y)
        x += step
    reach = (strips["Xrc1"].left, strips["Xrh3"].right)
    ring = None
    for name, strip in strips.items():
        ring = strip.strap("vss", None, -0.4, 0.4, x0=reach[0] - 1.0, x1=reach[1])
    upper_channel.drop("vss", ring, reach[0] - 0.75)
    for chain in (["Xrc%d" % (index + 1) for index in range(8)] + ["Xrd"], ["Xrh1", "Xrh2", "Xrh3"]):
        for index, name in enumerate(chain):
            first, second = RESISTOR_NETS[name]
            strip = strips[name]
            lower_net, upper_net = (first, second) if index % 2 == 0 else (second, first)
            for side, net in (("bottom", lower_net), ("top", upper_net)):
                terminal = strip.terminal(side)
                # On a 0.01 um grid, so that the cuts stay on the 5 nm grid
                box = (terminal[0], math.ceil((terminal[1] + 0.1) * 100) / 100,
                       terminal[2], math.floor((terminal[3] - 0.1) * 100) / 100)
                layout.via("via1", box[0] - 0.05, box[1], box[2] + 0.05, box[3], net)
                neighbours = [other for other in chain[max(0, index - 1):index + 2] if other != name]
                shared = [other for other in neighbours if net in RESISTOR_NETS[other]]
                if shared:
                    other = strips[shared[0]]
                    join = other.terminal(side)
                    layout.rect("m2", min(box[0], join[0]) - 0.05, box[1], max(box[2], join[2]) + 0.05,
                                box[3], net)
                    layout.rect("m2", join[0] - 0.05, min(box[1], join[1] + 0.1),
                                join[2] + 0.05, max(box[3], join[3] - 0.1), net)
                if not shared or (net == "vd" and name == "Xrc8"):
                    upper_channel.drop(net, (box[0] - 0.05, box[1], box[2] + 0.05, box[3]), strip.x)
    x = strips["Xrh3"].right + 6.0

    # ---------------------------------------------------------------- replica pair over deep n-well
    # A B B A, each device in two halves
    entries = [("Xr%d" % (1 if net == "gp" else 2), "replica",
                {"d": ("d1" if net == "gp" else "d2", "down"), "gb": (net, "down"), "s": ("rtail", "down")})
               for net in ("gp", "gn", "gn", "gp")]
    halves = list(row(layout, entries[:1], top_y, upper_channel, None, x0=x).values())
    for entry in entries[1:]:
        halves += list(row(layout, [entry], top_y, upper_channel, None, x0=halves[-1].right + GAP + 0.2).values())
    for device, net in zip(halves, ("Xr1", "Xr2", "Xr2", "Xr1")):
        centroids.setdefault(net, []).append((device.x, device.y, 1))
    box = (halves[0].left, halves[0].bottom, halves[-1].right, halves[-1].top)
    well = grow(box, 1.5)
    outer = grow(well, 1.6)
    layout.top.add(gdstk.rectangle(grow(well, 1.2)[:2], grow(well, 1.2)[2:], *LAYER["dnwell"]))
    for part in ((outer[0], outer[1], outer[2], well[1]), (outer[0], well[3], outer[2], outer[3]),
                 (outer[0], well[1], well[0], well[3]), (well[2], well[1], outer[2], well[3])):
        layout.top.add(gdstk.rectangle(part[:2], part[2:], *LAYER["nwell"]))
    contact_ring(layout, "vdd", grow(well, 1.05), grow(well, 0.55))
    upper_channel.drop("vdd", (well[0] - 1.05, well[1] - 1.05, well[0] - 0.55, well[1] - 0.55),
                       well[0] - 0.8, "m1")
    layout.well("rtail", well)

    # ---------------------------------------------------------------- trunks, buses and ports
    spans = [low for channel in channels for (low, _) in channel.span.values()]
    left_edge = min(spans + [-45.0]) - 2.0
    shared = []
    for channel in channels:
        for net, _ in channel.span:
            count = sum(1 for c in channels for key in c.span if key[0] == net)
            if count > 1 and net not in shared:
                shared.append(net)
    for index, net in enumerate(shared):
        present = [c for c in channels if any(key[0] == net for key in c.span)]
        trunk(layout, net, left_edge - index * 1.0, present)
    upper_channel.reach("vptat", extent[1] - 2.0)
    upper_channel.reach("vptat", extent[1] - 6.0)
    for channel in channels:
        channel.draw()
    for net in PORTS:
        for channel in channels:
            keys = [key for key in channel.span if key[0] == net]
            if keys:
                low, high = channel.span[keys[0]]
                layout.label(net, "m4", (low + high) / 2, channel.y + 0.6 + 1.3 * keys[0][1])
                break
    return layout, centroids


def main():
    generate_devices("offset_dac", DEVICES)
    layout, centroids = build()
    # centroid of each matched device from its drawn fingers, against the array's centre
    middle = {}
    for group in (["x2", "s0", "s1", "s2", "s3", "s4", "s5", "sf"], ["Xr1", "Xr2"]):
        points = [point for name in group for point in centroids[name]]
        total = sum(weight for _, _, weight in points)
        middle = (sum(x * weight for x, _, weight in points) / total,
                  sum(y * weight for _, y, weight in points) / total)
        for name in group:
            weight = sum(w for _, _, w in centroids[name])
            x = sum(px * w for px, _, w in centroids[name]) / weight - middle[0]
            y = sum(py * w for _, py, w in centroids[name]) / weight - middle[1]
            print(f"centroid {name}: {weight} fingers at ({x:+.2f}, {y:+.2f}) um")
    write(layout)


if __name__ == "__main__":
    sys.exit(main())
