#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lo_balun.py   Layout of the active LO balun
# ----------------------------------------------------------------------------
import sys

from drawing import (GAP, ROW_GAP, Capacitor, Cell, Channel, Layout, generate_devices,
                     isolated_well, spread, trunk, write)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w is the finger width. A schematic device drawn as several cells is listed
# with its count, and the totals must equal circuits/lo_balun.spice.
#
#   cell           generator            w      l     nf   cells   schematic
DEVICES = {
    "split":       ("nfet_01v8",          7.5,  0.15,  4,  4),   # Xm1, Xm2 2 x 4
    "split_dummy": ("nfet_01v8",          7.5,  0.15,  2,  2),   # shorted to t1
    "limit":       ("nfet_01v8",         10.0,  0.3,   6,  4),   # Xm3, Xm4 2 x 6
    "limit_dummy": ("nfet_01v8",         10.0,  0.3,   2,  2),   # shorted to t2
    "tail":        ("nfet_01v8",          2.0,  0.5,  25,  4),   # Xmtail2 4 x 25
    "tail_split":  ("nfet_01v8",          2.0,  0.5,  30,  2),   # Xmtail1 2 x 30
    "diode":       ("nfet_01v8",          2.0,  0.5,   1,  1),   # Xmdiode
    "off":         ("nfet_01v8",          1.0,  0.15,  1,  1),   # Xmoff
    "invn":        ("nfet_01v8",          0.5,  0.15,  1,  1),   # Xmenn
    "invp":        ("pfet_01v8",          1.0,  0.15,  1,  1),   # Xmenp
    "rterm":       ("res_high_po_5p73",   5.73, 2.24,  1,  4),   # Xrterm 4 in parallel
    "rbias":       ("res_high_po_0p35",   0.35, 20.5,  1,  5),   # Xrbp, Xrsp, Xrsn, Xrgp, Xrgn
    "rshort":      ("res_high_po_0p35",   0.35, 3.3,   1,  1),   # Xrbn
    "rsplit":      ("res_high_po_1p41",   1.41, 5.8,   1,  4),   # Xr1p, Xr1n 2 each
    "rlimit":      ("res_high_po_2p85",   2.85, 5.6,   1,  4),   # Xr2p, Xr2n 2 each
    "cgnd":        ("cap_mim_m3_1",      72.0, 72.0,   1,  1),   # Xcgnd
    "cbig":        ("cap_mim_m3_1",      31.5, 31.5,   1,  3),   # Xcin, Xcop, Xcon
    "csmall":      ("cap_mim_m3_1",      22.2, 22.2,   1,  2),   # Xclp, Xcln
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The active column is centred on x = 0 and is its own mirror image with the
# two sides of each pair exchanged. Rows from the bottom: tail mirror and
# enable (two rows), splitter pair over deep n-well, limiter pair over deep
# n-well, loads and bias strips, output capacitors. The grounded gate's
# capacitor and the input network sit in a column on the left, joined to the
# active column's channels by metal3 spines.
CHANNEL_NETS = {
    "tail":    ["vss", "ib", "en", "enb", "t2", "t1", "vdd"],
    "split":   ["vdd", "gp", "gn", "an", "ap", "t2"],
    "limit":   ["vdd", "dn", "dp", "bp", "bn", "an", "ap"],
    "load":    ["vss", "vdd", "acm", ("dp", "dn")],
    "input":   ["vss", "gn", "gp", "vb_lo", "lo", "ap", "an", "bp", "bn"],
}
SPINES = [
    # net     x       channels
    ("vss",  -42.5, ["tail", "input", "load"]),
    ("gp",   -43.5, ["split", "input"]),
    ("gn",   -44.5, ["split", "input"]),
    ("ap",   -45.5, ["split", "limit", "input"]),
    ("an",   -46.5, ["split", "limit", "input"]),
    ("bp",   -47.5, ["limit", "input"]),
    ("bn",   -48.5, ["limit", "input"]),
]
TRUNKS = [
    ("vdd",   44.0, ["tail", "split", "limit", "load"]),
    ("vss",   45.0, ["tail", "load"]),
    ("t2",    20.0, ["tail", "split"]),
    ("t2",   -20.0, ["tail", "split"]),
    ("dp",   -24.0, ["limit", "load"]),
    ("dn",    24.0, ["limit", "load"]),
]
LEFT_EDGE = -50.5


def pad_jog(layout, net, pad, dx):
    """Metal1 pad up to metal2 and sideways by dx, for a stub beside the pad."""
    middle = (pad[1] + pad[3]) / 2
    x = (pad[0] + pad[2]) / 2
    layout.via("via1", x - 0.2, middle - 0.2, x + 0.2, middle + 0.2, net)
    return layout.rect("m2", min(x - 0.2, x + dx - 0.3), middle - 0.2,
                       max(x + 0.2, x + dx + 0.3), middle + 0.2, net)


def plate_stub(layout, channel, net, cap, x, plate):
    """Metal3 from a capacitor plate to the channel's bus of the net.

    The top plate comes out on a metal4 tab past the bottom plate, because a
    metal3 stub must keep 1.2 um from the bottom plate.
    """
    bus = channel.bus_y(net)
    below = bus < cap.bottom_y
    if plate == "bottom":
        edge = cap.bottom_y if below else cap.top_y
        layout.rect("m3", x - 0.25, edge + (0.3 if below else -0.3), x + 0.25, bus, net)
    else:
        edge = cap.bottom_y - 1.6 if below else cap.top_y + 1.6
        plate_edge = cap.top[1] if below else cap.top[3]
        layout.rect("m4", x - 0.3, plate_edge + (0.3 if below else -0.3), x + 0.3,
                    edge + (-0.3 if below else 0.3), net)
        layout.via("via3", x - 0.25, edge - 0.3, x + 0.25, edge + 0.3, net)
        layout.rect("m3", x - 0.25, edge, x + 0.25, bus, net)
    layout.via("via3", x - 0.25, bus - 0.3, x + 0.25, bus + 0.3, net)
    channel.reach(net, x)


def build():
    layout = Layout("lo_balun", DEVICES, "lb_")
    cell = {}
    for name, entry in DEVICES.items():
        if not entry[0].startswith("cap_"):
            cell[name] = layout.cells[name] = Cell(layout.library, name, layout.device_dir,
                                                   layout.prefix)
    channels = {}
    centroids = {}

    def open_channel(name, y):
        channels[name] = Channel(layout, y, CHANNEL_NETS[name])
        return y + channels[name].height

    def record(name, device):
        centroids.setdefault(name, []).append(device.x)

    # ---------------------------------------------------------------- tail mirror and enable
    # Two rows of tail, tail_split, tail. Each row carries vss, t2, t1 and ib
    # lines across its three cells.
    lower_y = cell["tail"].height / 2
    upper_y = lower_y + cell["tail"].height + GAP
    lines = {"vss": [], "t2": [], "t1": [], "ib": []}
    rows = []
    for row_y in (lower_y, upper_y):
        devices = spread(layout, ["tail", "tail_split", "tail"], row_y)
        rows.append(devices)
        reach = (devices[0].left, devices[-1].right)
        for device in devices:
            lines["vss"].append(device.strap("vss", "even", -0.95, -0.5, ring=True,
                                             x0=reach[0], x1=reach[1]))
            net = "t2" if device is not devices[1] else "t1"
            height = (-0.25, 0.2) if net == "t2" else (0.45, 0.9)
            lines[net].append(device.strap(net, "odd", *height, x0=reach[0], x1=reach[1]))
            lines["ib"].append(device.gate("ib", "top", x0=reach[0], x1=reach[1]))
    tail_right = rows[1][-1].right

    diode = layout.place("diode", tail_right + GAP + cell["diode"].width / 2, upper_y)
    lines["vss"].append(diode.strap("vss", "even", -0.95, -0.5, ring=True, x0=tail_right))
    diode_drain = diode.strap("ib", "odd", 0.45, 0.9)
    lines["ib"].append(diode.gate("ib", "top", x0=tail_right))
    tail_top = open_channel("tail", upper_y + cell["tail"].height / 2 + ROW_GAP)
    channels["tail"].drop("ib", [diode_drain, lines["ib"][-1]], diode.x + 0.395)
    for x in (-30.0, -11.0, 11.0, 30.0):
        channels["tail"].drop("vss", lines["vss"][:6], x)
    for x in (-16.0, 16.0):
        channels["tail"].drop("t2", lines["t2"], x)
    for x in (-6.0, 6.0):
        channels["tail"].drop("t1", lines["t1"], x)
    channels["tail"].drop("ib", lines["ib"][:6], 0.0)

    # enable inverter and mirror gate clamp at the ends of the rows
    left = rows[0][0].left
    clamp = layout.place("off", left - 2.2, lower_y)
    inverter_n = layout.place("invn", clamp.x - 3.6, lower_y)
    # The p-channel device keeps 1.5 um from the diode's p+ guard ring.
    inverter_p = layout.place("invp", diode.right + 1.5 + cell["invp"].width / 2, upper_y)
    for device, drain, gate, body in ((clamp, "ib", "enb", "vss"), (inverter_n, "enb", "en", "vss"),
                                      (inverter_p, "enb", "en", "vdd")):
        device.bridge(body)
        channels["tail"].drop(drain, device.strap(drain, "odd", -0.17, 0.17, x1=device.x + 1.6),
                              device.x + 1.35)
        channels["tail"].drop(body, device.strap(body, None, -1.2, -0.88, x0=device.x - 1.6),
                              device.x - 1.35)
        channels["tail"].drop(gate, device.gate(gate, "top"), device.x)

    # ---------------------------------------------------------------- splitter pair
    # D A B B A D, A is Xm1 (drain an, gate gp) and B is Xm2 (drain ap, gate gn).
    # At L 0.15 the gate contacts alternate between the ends of the fingers, so
    # each cell takes both rows of pads and joins them with its own stub.
    split_y = tail_top + ROW_GAP + 3.1 + cell["split"].height / 2
    names = ["split_dummy", "split", "split", "split", "split", "split_dummy"]
    devices = spread(layout, names, split_y)
    reach = (devices[0].left, devices[-1].right)
    split_lines = {"an": [], "ap": [], "t1": []}
    gates = []
    for device, role in zip(devices, "DABBAD"):
        if role == "D":
            split_lines["t1"].append(device.strap("t1", "all", -0.5, 0.5, ring=True,
                                                  x0=reach[0], x1=reach[1]))
            ring = [device.box(b) for b in device.cell.ring]
            for pads in (device.cell.top, device.cell.bottom):
                pad = device.box(pads[0])
                layout.rect("m1", ring[0][0], pad[1], ring[1][2], pad[3], "t1")
            continue
        split_lines["t1"].append(device.strap("t1", "even", -0.5, 0.5, ring=True,
                                              x0=reach[0], x1=reach[1]))
        drain = ("an", (1.7, 2.7)) if role == "A" else ("ap", (-2.7, -1.7))
        split_lines[drain[0]].append(device.strap(drain[0], "odd", *drain[1],
                                                  x0=reach[0], x1=reach[1]))
        gates.append((device, "gp" if role == "A" else "gn",
                      [device.gate("gp" if role == "A" else "gn", side) for side in ("top", "bottom")]))
        record("Xm1" if role == "A" else "Xm2", device)
    array = (reach[0], split_y - cell["split"].height / 2, reach[1],
             split_y + cell["split"].height / 2)
    split_well = (array[0] - 1.5, array[1] - 1.5, array[2] + 1.5, array[3] + 1.5)
    outer = isolated_well(layout, split_well)
    split_top = open_channel("split", outer[3] + ROW_GAP)
    for device, net, pads in gates:
        channels["split"].drop(net, pads, device.x)
    pitch = devices[1].x - devices[0].x
    for x in (devices[1].x - pitch / 2 - 0.1, devices[4].x + pitch / 2 + 0.1):
        channels["split"].drop("an", split_lines["an"], x)
    channels["split"].drop("ap", split_lines["ap"], 0.0)
    for x in (devices[0].x, (devices[1].x + devices[2].x) / 2,
              (devices[3].x + devices[4].x) / 2, devices[5].x):
        channels["tail"].drop("t1", split_lines["t1"], x)
    for side in (-1, 1):
        x = side * (split_well[2] + 0.8)
        channels["split"].drop("vdd", (x, split_well[3] + 0.55, x, split_well[3] + 1.05), x, "m1")

    # ---------------------------------------------------------------- limiter pair
    # D A B B A D, A is Xm3 (drain dn, gate bp on top) and B is Xm4 (drain dp,
    # gate bn below), with each drain strap beside its own gate line.
    limit_y = split_top + ROW_GAP + 3.1 + cell["limit"].height / 2
    names = ["limit_dummy", "limit", "limit", "limit", "limit", "limit_dummy"]
    devices = spread(layout, names, limit_y)
    reach = (devices[0].left, devices[-1].right)
    limit_lines = {"dn": [], "dp": [], "t2": [], "bp": [], "bn": []}
    for device, role in zip(devices, "DABBAD"):
        if role == "D":
            limit_lines["t2"].append(device.strap("t2", "all", -1.0, 1.0, ring=True,
                                                  x0=reach[0], x1=reach[1]))
            ring = [device.box(b) for b in device.cell.ring]
            for pads in (device.cell.top, device.cell.bottom):
                pad = device.box(pads[0])
                layout.rect("m1", ring[0][0], pad[1], ring[1][2], pad[3], "t2")
            continue
        limit_lines["t2"].append(device.strap("t2", "even", -1.0, 1.0, ring=True,
                                              x0=reach[0], x1=reach[1]))
        if role == "A":
            limit_lines["dn"].append(device.strap("dn", "odd", 2.4, 4.4, x0=reach[0], x1=reach[1]))
            limit_lines["bp"].append(device.gate("bp", "top", x0=reach[0], x1=reach[1]))
        else:
            limit_lines["dp"].append(device.strap("dp", "odd", -4.4, -2.4, x0=reach[0], x1=reach[1]))
            limit_lines["bn"].append(device.gate("bn", "bottom", x0=reach[0], x1=reach[1]))
        record("Xm3" if role == "A" else "Xm4", device)
    array = (reach[0], limit_y - cell["limit"].height / 2, reach[1],
             limit_y + cell["limit"].height / 2)
    limit_well = (array[0] - 1.5, array[1] - 1.5, array[2] + 1.5, array[3] + 1.5)
    outer = isolated_well(layout, limit_well)
    limit_top = open_channel("limit", outer[3] + ROW_GAP)
    boundary = (devices[2].x + devices[1].x) / 2
    for side in (-1, 1):
        channels["limit"].drop("bn", limit_lines["bn"], side * boundary)
        channels["limit"].drop("bp", limit_lines["bp"], side * devices[4].x)
        channels["limit"].drop("dn", limit_lines["dn"], side * (devices[4].x + devices[5].x) / 2)
        channels["split"].drop("t2", limit_lines["t2"], side * devices[3].x)
        x = side * (limit_well[2] + 0.8)
        channels["limit"].drop("vdd", (x, limit_well[3] + 0.55, x, limit_well[3] + 1.05), x, "m1")
    channels["limit"].drop("dp", limit_lines["dp"], 0.0)

    # ---------------------------------------------------------------- loads and bias strips
    # rg rs | r1 A B | r2 A B B A | r1 B A | rs rg, with every strip centred on one
    # line so that a single metal2 line ties the guard rings to vss.
    load_y = limit_top + ROW_GAP + cell["rbias"].height / 2
    names = ["rbias", "rbias", "rsplit", "rsplit", "rlimit", "rlimit", "rlimit", "rlimit",
             "rsplit", "rsplit", "rbias", "rbias"]
    roles = [("acm", "bp"), ("acm", "ap"), ("vdd", "an"), ("vdd", "ap"),
             ("vdd", "dn"), ("vdd", "dp"), ("vdd", "dp"), ("vdd", "dn"),
             ("vdd", "ap"), ("vdd", "an"), ("acm", "an"), ("acm", "bn")]
    schematic = {("acm", "bp"): "Xrgp", ("acm", "ap"): "Xrsp", ("acm", "an"): "Xrsn",
                 ("acm", "bn"): "Xrgn", ("vdd", "an"): "Xr1p", ("vdd", "ap"): "Xr1n",
                 ("vdd", "dn"): "Xr2p", ("vdd", "dp"): "Xr2n"}
    strips = spread(layout, names, load_y, gap=0.6)
    reach = (strips[0].left, strips[-1].right)
    load_top = open_channel("load", strips[0].top + ROW_GAP)
    for strip, (top, bottom) in zip(strips, roles):
        ring = strip.strap("vss", None, -0.4, 0.4, x0=reach[0], x1=reach[1])
        record(schematic[(top, bottom)], strip)
        channels["load"].drop(top, strip.terminal("top"), strip.x, "m1")
        # rlimit stubs step 0.9 um inward, clear of the limiter's bp stubs
        inward = 0.9 * (-1 if strip.x > 0 else 1) if strip.cell is cell["rlimit"] else 0.0
        channels["limit"].drop(bottom, strip.terminal("bottom"), strip.x + inward, "m1")
    for left, right in ((1, 2), (9, 10)):
        channels["load"].drop("vss", ring, (strips[left].right + strips[right].left) / 2)

    # ---------------------------------------------------------------- output capacitors
    # Xcop on the left and Xcon mirrored on the right, bottom plates inward
    cap_y = load_top + ROW_GAP + 1.0 + 31.9 / 2
    half = 33.36 / 2 + 1.0
    for side, top, bottom in ((-1, "lop", "dp"), (1, "lon", "dn")):
        cap = Capacitor(layout, "cbig", side * half, cap_y, top, bottom, mirror=side > 0)
        plate_stub(layout, channels["load"], bottom, cap, side * 2.0, "bottom")
        edge = cap.top[0] if side < 0 else cap.top[2]
        layout.rect("m4", edge + side * 2.0, cap_y - 1.0, edge - side * 1.0, cap_y + 1.0, top)
        layout.label(top, "m4", edge + side * 1.2, cap_y)

    # ---------------------------------------------------------------- input column
    # Xcgnd below the input channel, Xcin, Xclp and Xcln above it. The bias
    # strips and the termination stand at the right end of the lower row.
    right = LEFT_EDGE
    lower_top = limit_top + ROW_GAP + 2.0
    rterm_x = right - cell["rterm"].width / 2
    terms = [layout.place("rterm", rterm_x, lower_top - ROW_GAP - cell["rterm"].height * (index + 0.5)
                          - index * 0.6) for index in range(4)]
    bias_x = rterm_x - cell["rterm"].width / 2 - 1.0 - cell["rbias"].width / 2
    short_x = bias_x - cell["rbias"].width - 1.0
    gate_bias = layout.place("rbias", bias_x, lower_top - ROW_GAP - cell["rbias"].height / 2)
    ground_bias = layout.place("rshort", short_x, lower_top - ROW_GAP - cell["rshort"].height / 2)
    ground = Capacitor(layout, "cgnd", short_x - cell["rshort"].width / 2 - 2.0 - 73.86 / 2,
                       lower_top - ROW_GAP - 2.5 - 72.4 / 2, "gn", "vss", mirror=True)
    input_top = open_channel("input", lower_top)
    channel = channels["input"]
    plate_stub(layout, channel, "gn", ground, ground.top[2] - 4.0, "top")
    plate_stub(layout, channel, "vss", ground, ground.top[2] - 8.0, "bottom")
    for strip in terms:
        channel.drop("lo", strip.terminal("top"), strip.x - 1.5, "m1")
        channel.drop("vss", strip.terminal("bottom"), strip.x + 1.5, "m1")
        channel.drop("vss", strip.strap("vss", None, -0.5, 0.5), strip.x + 2.8)
    channel.drop("vb_lo", gate_bias.terminal("top"), gate_bias.x, "m1")
    channel.drop("gp", pad_jog(layout, "gp", gate_bias.terminal("bottom"), 1.0),
                 gate_bias.x + 1.0, "m2")
    channel.drop("vb_lo", ground_bias.terminal("top"), ground_bias.x, "m1")
    channel.drop("gn", pad_jog(layout, "gn", ground_bias.terminal("bottom"), -1.0),
                 ground_bias.x - 1.0, "m2")
    for strip in (gate_bias, ground_bias):
        ring = strip.strap("vss", None, -0.5, 0.5)
        channel.drop("vss", ring, strip.x - 1.0 if strip is gate_bias else strip.x + 1.0)

    cap_y = input_top + ROW_GAP + 2.5 + 31.9 / 2
    x = right - 1.0 - 33.36 / 2
    coupling = Capacitor(layout, "cbig", x, cap_y, "gp", "lo")
    plate_stub(layout, channel, "gp", coupling, coupling.left + 4.0, "top")
    plate_stub(layout, channel, "lo", coupling, coupling.right - 6.0, "bottom")
    x = coupling.left - 2.0 - 24.06 / 2
    small_y = input_top + ROW_GAP + 2.5 + 22.6 / 2
    limiter_n = Capacitor(layout, "csmall", x, small_y, "bn", "an")
    plate_stub(layout, channel, "bn", limiter_n, limiter_n.left + 4.0, "top")
    plate_stub(layout, channel, "an", limiter_n, limiter_n.right - 4.0, "bottom")
    x = limiter_n.left - 2.0 - 24.06 / 2
    limiter_p = Capacitor(layout, "csmall", x, small_y, "bp", "ap")
    plate_stub(layout, channel, "bp", limiter_p, limiter_p.left + 4.0, "top")
    plate_stub(layout, channel, "ap", limiter_p, limiter_p.right - 4.0, "bottom")

    # ---------------------------------------------------------------- spines, trunks, buses and ports
    for net, x, names in SPINES + TRUNKS:
        trunk(layout, net, x, [channels[name] for name in names])
    for channel in channels.values():
        channel.draw()
    ports = {"vdd": "load", "vss": "input", "en": "tail", "ib": "tail", "lo": "input",
             "vb_lo": "input"}
    for net, name in ports.items():
        low, high = channels[name].span[(net, channels[name].level(net))]
        layout.label(net, "m4", (low + high) / 2, channels[name].bus_y(net))

    for name, xs in sorted(centroids.items()):
        print(f"centroid {name}: x = {sum(xs) / len(xs):+.3f} um over {len(xs)} cells")
    wells = [("t1", split_well), ("t2", limit_well)]
    return layout, wells


def main():
    generate_devices("lo_balun", DEVICES)
    layout, wells = build()
    for net, box in wells:
        layout.well(net, box)
    write(layout)


if __name__ == "__main__":
    sys.exit(main())
