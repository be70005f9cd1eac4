#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gilbert_core.py   Layout of the Gilbert mixer core
# ----------------------------------------------------------------------------
import sys

import gdstk

from drawing import (GAP, LAYER, ROW_GAP, Channel, Layout, centroids, contact_ring,
                     generate_devices, grow, spread, trunk, write)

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
    "trep":     ("nfet_01v8",          8.0,  1.0,   4,  1),   # Xtrep
    "tail":     ("nfet_01v8",          7.0,  0.5,  50,  4),   # Xtail 200 x 7
    "tref":     ("nfet_01v8",          7.0,  0.5,   8,  1),   # Xtref 8 x 7
    "tdummy":   ("nfet_01v8",          7.0,  0.5,   2,  2),   # shorted to vss
    "ten":      ("nfet_01v8",          4.0,  0.15,  1,  1),   # Xten
    "toff":     ("nfet_01v8",          1.0,  0.15,  1,  1),   # Xtoff
    "invn":     ("nfet_01v8",          0.5,  0.15,  1,  1),   # Xinvn
    "invp":     ("pfet_01v8",          1.0,  0.15,  1,  1),   # Xinvp
    "boff":     ("pfet_01v8",          1.0,  0.15,  1,  1),   # Xboff
    "bref":     ("pfet_01v8",          4.0,  1.0,   1,  1),   # Xbref
    "bleed":    ("pfet_01v8",          4.0,  1.0,  25,  2),   # Xbp, Xbn 25 x 4
    "quad":     ("nfet_01v8",         7.875, 0.3,   4,  8),   # Xq1 to Xq4, two halves each
    "rterm":    ("res_high_po_5p73",   5.73, 2.24,  1,  8),   # Xrtp, Xrtn 4 each
    "rbias":    ("res_high_po_0p35",   0.35, 20.5,  1,  2),   # Xrqp, Xrqn
    "rload":    ("res_high_po_1p41",   1.41, 4.43,  1,  4),   # Xrlp, Xrln 2 each
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: IF termination and enable logic, tail mirror (two
# rows), IF pair and replica over deep n-well, switching quad with its gate
# bias, loads, bleed mirror. Each channel between rows holds metal4 buses.
# Mirror nets share one level, left and right of the centre line, so that
# both cross the same wires. Where the quad array needs both of a pair across
# its whole width (dacp and dacn, outp and outn, and the crossed LO lines),
# the pair takes two adjacent levels.
CHANNEL_NETS = {
    "bottom": ["vss", "vcm_if", "ifp", "ifn", "en", "enb", "ib", "nrep"],
    "tail":   ["tail", "nref", "nrep", "vcm_if", "ifp", "ifn"],
    "quad":   ["vdd", "vss", "lop", "lon", "vss", "dacp", "dacn", "vss"],
    "load":   ["vss", "dacp", "dacn", "vss", ("lop", "lon"), "vb_quad", "outp", "outn"],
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


BLEED_VDD = (-25.0, -7.2, -2.4, 2.4, 7.2, 25.0)   # vdd stubs of the bleed row


def build():
    layout = Layout("gilbert_core", DEVICES, "gc_")
    cell = layout.load()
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
    # Two rows of 2 x 50 fingers. The 8-finger reference sits in the middle of the
    # upper row between two dummies, so its fingers see the tail's own neighbours.
    middle = cell["tref"].width / 2 + GAP + cell["tdummy"].width
    half = middle + GAP + cell["tail"].width / 2
    span = (-half - cell["tail"].width / 2, half + cell["tail"].width / 2)
    lower_y = bottom + ROW_GAP + cell["tail"].height / 2
    upper_y = lower_y + cell["tail"].height + GAP
    dummy = cell["tref"].width / 2 + GAP + cell["tdummy"].width / 2
    straps = {"vss": [], "tail": [], "ib": []}
    for row_y, names, xs in ((lower_y, ["tail", "tail"], [-half, half]),
                             (upper_y, ["tail", "tdummy", "tref", "tdummy", "tail"],
                              [-half, -dummy, 0.0, dummy, half])):
        for name, x in zip(names, xs):
            device = layout.place(name, x, row_y)
            if name == "tdummy":
                device.strap("vss", "all", -3.3, -2.2, ring=True)
                pads = [device.box(b) for b in device.cell.top]
                ring = [device.box(b) for b in device.cell.ring]
                layout.rect("m1", ring[0][0], pads[0][1], ring[1][2], pads[0][3], "vss")
                continue
            vss = device.strap("vss", "even", -3.3, -2.2, ring=True, x0=span[0], x1=span[1])
            gate = device.gate("ib", "top", x0=span[0], x1=span[1])
            if name == "tail":
                tail = device.strap("tail", "odd", -1.7, -0.6, x0=span[0], x1=span[1])
            else:
                reference = device.strap("nref", "odd", 0.0, 1.1)
                matched = {"Xtref": [device]}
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
    pair = {"Xifp": [], "Xifn": []}
    for row_y, roles in ((upper_y, "DABBAD"), (lower_y, "DBAABD")):
        devices = spread(layout, names, row_y)
        reach = (devices[0].left, devices[-1].right)
        for device, role in zip(devices, roles):
            if role in "AB":
                pair["Xifp" if role == "A" else "Xifn"].append(device)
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
    layout.well("tail", well)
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
    # Each quad device is split into halves in a 2 x 4 array, the second half
    # of each placed point-symmetric to the first, so all four devices share the
    # array centre. The upper row takes lop on the left and lon on the right and
    # the lower row the reverse, so the LO lines cross in the quad channel,
    # where each has a full-width bus. The array is its own mirror image with
    # lop and lon, and dacp and dacn, exchanged, so each LO line couples alike
    # to each output. Upper halves are wired up to the load channel, lower
    # halves down to the quad channel. The two halves in a column share a drain
    # net, so each lower drain goes up on its column's upper drain stub, and the
    # outputs need no bus below the array.
    #             drain  gate  source
    QUAD = {"q1": ("outp", "lop", "dacp"), "q2": ("outn", "lon", "dacp"),
            "q3": ("outp", "lon", "dacn"), "q4": ("outn", "lop", "dacn")}
    ROWS = (("upper", ["q1", "q4", "q2", "q3"]), ("lower", ["q3", "q2", "q4", "q1"]))
    pitch = cell["quad"].width + GAP
    columns = [(index - 1.5) * pitch for index in range(4)]
    lower_y = quad_channel + ROW_GAP + cell["quad"].height / 2
    upper_y = lower_y + cell["quad"].height + GAP
    halves = {name: [] for name in QUAD}
    wiring = []
    drains = {}
    for row, names in ROWS:
        flip = 1 if row == "upper" else -1
        row_y = upper_y if row == "upper" else lower_y
        for x, name in zip(columns, names):
            device = layout.place("quad", x, row_y)
            halves[name].append(device)
            drain, gate, source = QUAD[name]
            side = -1 if x < 0 else 1
            reach = dict(x0=x - 1.45, x1=x + 1.45)
            pins = [(drain, device.strap(drain, "odd", *sorted((flip * 2.2, flip * 3.2)), **reach), 1.2),
                    (source, device.strap(source, "even", -0.5, 0.5, **reach), 0.4),
                    (gate, device.gate(gate, "top" if row == "upper" else "bottom"), -0.4),
                    ("vss", device.strap("vss", None, *sorted((-flip * 4.4, -flip * 3.4)), **reach), -1.2)]
            for net, pin, offset in pins:
                if net == drain:
                    drains.setdefault(x, []).append(pin)
                else:
                    wiring.append((row, net, pin, x + side * offset))
    for row, net, pin, x in wiring:
        if row == "lower":
            channels["quad"].drop(net, pin, x)
    load_channel_y = upper_y + cell["quad"].height / 2
    middle = (lower_y + upper_y) / 2
    bias = {}
    for side, net in ((-1, "lop"), (1, "lon")):
        resistor = layout.place("rbias", side * 10.0, middle)
        bias[net] = resistor
        channels["quad"].drop(net, resistor.terminal("bottom"), side * 10.0, "m1")
        ring = resistor.strap("vss", None, -1.0, 1.0, **({"x0": -11.6} if side < 0 else {"x1": 11.6}))
        channels["quad"].drop("vss", ring, side * 11.3)
    load_channel_y = max(load_channel_y, bias["lop"].top)
    load_top = open_channel("load", load_channel_y + ROW_GAP)
    for row, net, pin, x in wiring:
        if row == "upper":
            channels["load"].drop(net, pin, x)
    output_stubs = {}
    for (x, pins), name in zip(sorted(drains.items()), ROWS[0][1]):
        stub = x + (-1.2 if x < 0 else 1.2)
        output_stubs[stub] = QUAD[name][0]
        channels["load"].drop(QUAD[name][0], pins, stub)
    for side, net in ((-1, "lop"), (1, "lon")):
        channels["load"].drop("vb_quad", bias[net].terminal("top"), side * 10.0, "m1")
    matched.update(pair, **{f"X{name}": devices for name, devices in halves.items()})

    # ---------------------------------------------------------------- loads
    # Each load is two parallel strips, placed A B B A about the centre line.
    # Every strip is whole, so the drawn resistance is the schematic's with its
    # end contacts; half-length strips in series read 22 % high and pass LVS.
    y = load_top + ROW_GAP + cell["rload"].height / 2
    # Each strip sits over its column's drain stub of the quad, so both share one
    # metal3 stub into the load channel, and comes up to vdd clear of the bleed
    # row's vdd stubs.
    strips = [(layout.place("rload", x, y), net) for x, net in sorted(output_stubs.items())]
    for strip, _ in strips:
        ring = strip.strap("vss", None, -0.4, 0.4, x0=-11.5, x1=11.5)
    for x in (-11.2, 11.2):
        channels["load"].drop("vss", ring, x)
    bleed_y = open_channel("bleed", strips[0][0].top + ROW_GAP)
    for strip, net in strips:
        clash = min(BLEED_VDD, key=lambda x: abs(x - strip.x))
        offset = 0.0 if abs(clash - strip.x) >= 0.85 else (0.45 if strip.x > clash else -0.45)
        channels["bleed"].drop("vdd", strip.terminal("top"), strip.x + offset, "m1")
        channels["load"].drop(net, strip.terminal("bottom"), strip.x, "m1")
    matched.update({"Xrlp": [strips[0][0], strips[3][0]], "Xrln": [strips[1][0], strips[2][0]]})

    # ---------------------------------------------------------------- bleed mirror
    y = bleed_y + ROW_GAP + cell["bleed"].height / 2
    inverter, bleed_p, reference, bleed_n, off = spread(
        layout, ["invp", "bleed", "bref", "bleed", "boff"], y)
    matched.update({"Xbp": [bleed_p], "Xbn": [bleed_n]})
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
    for x in BLEED_VDD:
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
    centroids(matched)
    return layout


def main():
    generate_devices("gilbert_core", DEVICES)
    write(build())


if __name__ == "__main__":
    sys.exit(main())
