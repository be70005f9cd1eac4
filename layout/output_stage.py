#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output_stage.py   Layout of one output buffer side
# ----------------------------------------------------------------------------
import sys

import gdstk

from drawing import (BUS, LAYER, ROW_GAP, STUB, Channel, Layout, contact_ring,
                     generate_devices, grow, load_cells, trunk, write)

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# w is the finger width. A schematic device drawn as several cells is listed
# with its count, and the totals must equal circuits/output_stage.spice.
#
#   cell        generator            w      l     nf   cells   schematic
DEVICES = {
    "sink":      ("nfet_01v8",          0.6,  0.5,  50,  4),   # Xmsink 200 x 0.6
    "cs":        ("nfet_01v8",          0.6,  0.5,  25,  2),   # Xmcs 50 x 0.6
    "replica":   ("nfet_01v8",          0.6,  0.5,   1,  1),   # Xmrep
    "switch":    ("nfet_01v8",          4.0,  0.15,  1,  1),   # Xmrsw
    "off":       ("nfet_01v8",          1.0,  0.15,  1,  2),   # Xmoffg, Xmoffb
    "follower":  ("nfet_01v8",          7.0,  0.15, 40,  1),   # Xmsf 40 x 7
    "load_sw":   ("pfet_01v8",         10.0,  0.3,   8,  1),   # Xmlsw 8 x 10
    "rload":     ("res_high_po_5p73",   5.73, 3.3,   1,  1),   # Xrload
    "rterm":     ("res_high_po_5p73",   5.73, 0.62,  1,  4),   # Xrbt1 to Xrbt4
    "rbias":     ("res_high_po_0p35",   0.35, 3.0,   1,  1),   # Xrbias
    "cin":       ("cap_mim_m3_1",      14.0, 14.0,   1,  1),   # Xcin
    "cbyp":      ("cap_mim_m3_1",      20.0, 20.0,   1,  4),   # Xcbyp 4 x 400 um2
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: MIM capacitors with the bias resistor, common-source
# row with the replica in its centre, two rows of follower sink, then the
# follower in its isolated p-well with the load and the back-termination.
# The termination strips sit under the out bus, where the port is labelled.
CHANNEL_NETS = {
    "caps":     ["vss", "ib", "gcs", "en", "enb"],
    "mirror":   ["vss", "dcs", "rep", "ib"],
    "sink":     ["vss", "src", "ib"],
    "follower": ["vss", "src"],
    "top":      ["vdd", "dcs", "out", "enb"],
}
TRUNKS = [
    # net     x       channels
    ("vss",  -43.0, ["caps", "mirror", "sink", "follower"]),
    ("vss",   43.0, ["caps", "mirror", "sink", "follower"]),
    ("ib",   -44.0, ["caps", "mirror", "sink"]),
    ("ib",    44.0, ["caps", "mirror", "sink"]),
    ("dcs",  -45.0, ["mirror", "top"]),
    ("src",   45.0, ["sink", "follower"]),
    ("enb",   46.0, ["caps", "top"]),
]
STRAP = 0.4         # metal2 source strap above a row of short fingers


# ----------------------------------------------------------------------------
# Short fingers
# ----------------------------------------------------------------------------
# At w 0.6 a finger has no room for two metal2 straps. The gate is taken from
# the lower contact row, the sources rise in metal2 to a strap above the cell,
# and the drains are joined in metal3 across the fingers.
def low_gate(layout, device, net):
    pads = [device.box(b) for b in device.cell.bottom]
    left, right = min(p[0] for p in pads), max(p[2] for p in pads)
    if right - left < 0.34:
        middle = (left + right) / 2
        left, right = middle - 0.17, middle + 0.17
    low, high = device.y - 1.0, device.y - 0.66
    layout.rect("m1", left, low, right, pads[0][3], net)
    layout.via("via1", left, low, right, high, net)
    return (left, low, right, high)


def source_rise(layout, device, net, stripes, ring=True):
    boxes = [device.box(device.cell.stripes[index]) for index in stripes]
    if ring:
        boxes += [device.box(b) for b in device.cell.ring]
    top = device.top + 0.15
    for box in boxes:
        middle = (box[0] + box[2]) / 2
        layout.via("via1", middle - 0.13, device.y - 0.3, middle + 0.13, device.y + 0.3, net)
        layout.rect("m2", middle - 0.13, device.y - 0.3, middle + 0.13, top + STRAP, net)
    left = min(b[0] for b in boxes) - 0.02
    right = max(b[2] for b in boxes) + 0.02
    return layout.rect("m2", left, top, right, top + STRAP, net)


def drain_join(layout, device, net, stripes):
    boxes = [device.box(device.cell.stripes[index]) for index in stripes]
    for box in boxes:
        middle = (box[0] + box[2]) / 2
        layout.via("via1", middle - 0.15, device.y - 0.3, middle + 0.15, device.y + 0.3, net)
        layout.via("via2", middle - 0.15, device.y - 0.1, middle + 0.15, device.y + 0.3, net)
    left = min(b[0] + b[2] for b in boxes) / 2 - 0.25
    right = max(b[0] + b[2] for b in boxes) / 2 + 0.25
    layout.rect("m3", left, device.y - 0.1, right, device.y + 0.3, net)
    return [(b[0], device.y - 0.1, b[2], device.y + 0.3) for b in boxes]


def short_fingers(layout, device, source, drain, gate):
    count = len(device.cell.stripes)
    even = list(range(0, count, 2))
    odd = list(range(1, count, 2))
    return low_gate(layout, device, gate), source_rise(layout, device, source, even), \
        drain_join(layout, device, drain, odd)


# ----------------------------------------------------------------------------
# Metal4 plates of the MIM capacitors
# ----------------------------------------------------------------------------
def plate_rise(layout, channel, net, x, plate_top, cell_top):
    """Metal4 from a top plate past the bottom plate's edge, then metal3 to the channel.

    The via lands 1.35 um clear of the bottom plate, because the MIM rules keep
    unrelated metal3 that far from it.
    """
    via_y = cell_top + 1.6
    layout.rect("m4", x - 0.3, plate_top - 0.3, x + 0.3, via_y + 0.3, net)
    layout.via("via3", x - 0.25, via_y - 0.25, x + 0.25, via_y + 0.25, net)
    bus = channel.bus_y(net)
    layout.rect("m3", x - STUB / 2, via_y - 0.25, x + STUB / 2, bus + 0.25, net)
    layout.via("via3", x - 0.25, bus - BUS / 2, x + 0.25, bus + BUS / 2, net)
    channel.reach(net, x)


def plate_drop(layout, channel, net, x, cell_top):
    """Metal3 from a bottom plate's edge to the channel."""
    bus = channel.bus_y(net)
    layout.rect("m3", x - STUB / 2, cell_top - 0.5, x + STUB / 2, bus + 0.25, net)
    layout.via("via3", x - 0.25, bus - BUS / 2, x + 0.25, bus + BUS / 2, net)
    channel.reach(net, x)


def build():
    layout = Layout("output_stage", DEVICES, "os_")
    cell = load_cells(layout)
    channels = {}

    def open_channel(name, y):
        channels[name] = Channel(layout, y, CHANNEL_NETS[name])
        return y + channels[name].height

    # ---------------------------------------------------------------- capacitors
    # Bypass as a 2 x 2 array, top plates on ib, bottom plates on vss
    gap = 1.2
    width, height = cell["cbyp"].width, cell["cbyp"].height
    columns = [-33.3 + width / 2, -33.3 + 1.5 * width + gap]
    rows = [height / 2, 1.5 * height + gap]
    top = rows[1] + height / 2
    caps_y = open_channel("caps", top + 1.2 + ROW_GAP)
    plates = []

    # plates of each column joined across the gaps, bottom plates of both columns too
    for x in columns:
        for y in rows:
            layout.place("cbyp", x, y)
        plate = [x + cell["cbyp"].x0 + 0.395, x + cell["cbyp"].x1 - 1.855]
        plates.append(plate)
        layout.rect("m4", plate[0] + 1.0, rows[0] + height / 2 - 0.5, plate[1] - 1.0,
                    rows[1] - height / 2 + 0.5, "ib")
        layout.rect("m3", x - width / 2 + 0.5, rows[0] + height / 2 - 0.1, x + width / 2 - 0.5,
                    rows[1] - height / 2 + 0.1, "vss")
    layout.rect("m3", columns[0] + width / 2 - 0.1, rows[0] - height / 2 + 0.5,
                columns[1] - width / 2 + 0.1, rows[1] + height / 2 - 0.5, "vss")
    for plate in plates:
        for x in (plate[0] + 3.0, plate[1] - 3.0):
            plate_rise(layout, channels["caps"], "ib", x, top - 0.395, top)
        plate_drop(layout, channels["caps"], "vss", (plate[0] + plate[1]) / 2, top)

    # coupling capacitor, the in port on its top plate and gcs on its bottom plate
    cin_x = columns[1] + width / 2 + 2.0 + cell["cin"].width / 2
    cin_y = top - cell["cin"].height / 2
    layout.place("cin", cin_x, cin_y)
    cin_top = cin_y + cell["cin"].y1
    plate_drop(layout, channels["caps"], "gcs", cin_x - 3.0, cin_top)
    in_box = layout.rect("m4", cin_x - 3.0, cin_y - 3.0, cin_x + 3.0, cin_y + 3.0, "in")

    # bias resistor, ib above and gcs to the coupling capacitor's bottom plate
    rbias_x = cin_x + cell["cin"].width / 2 + 2.0 + cell["rbias"].width / 2
    rbias = layout.place("rbias", rbias_x, cin_y)
    channels["caps"].drop("ib", rbias.terminal("top"), rbias_x, "m1")
    pad = rbias.terminal("bottom")
    middle = (pad[1] + pad[3]) / 2
    layout.via("via1", rbias_x - 0.2, middle - 0.2, rbias_x + 0.2, middle + 0.2, "gcs")
    layout.via("via2", rbias_x - 0.22, middle - 0.22, rbias_x + 0.22, middle + 0.22, "gcs")
    layout.rect("m3", cin_x + cell["cin"].x1 - 0.5, middle - 0.25, rbias_x + 0.25, middle + 0.25, "gcs")
    ring = rbias.strap("vss", None, -0.5, 0.5, x1=rbias_x + 3.0)
    channels["caps"].drop("vss", ring, rbias_x + 2.5)

    # ---------------------------------------------------------------- common-source row
    # Replica in the centre between the two halves of the common-source device
    y = caps_y + ROW_GAP + cell["switch"].height / 2
    half = cell["cs"].width / 2
    cs_x = half + cell["replica"].width / 2 + 0.6
    cs_left = layout.place("cs", -cs_x, y)
    replica = layout.place("replica", 0.0, y)
    cs_right = layout.place("cs", cs_x, y)
    mirror_y = open_channel("mirror", y + cell["switch"].height / 2 + ROW_GAP)
    for device, x in ((cs_left, -cs_x), (cs_right, cs_x)):
        gate, source, drains = short_fingers(layout, device, "vss", "dcs", "gcs")
        channels["caps"].drop("gcs", gate, x)
        for drain in (drains[2], drains[-3]):
            channels["mirror"].drop("vss", source, (drain[0] + drain[2]) / 2)
        for drain in (drains[3], drains[-4]):
            channels["mirror"].drop("dcs", drain, (drain[0] + drain[2]) / 2)

    replica.bridge("vss", "left")
    channels["caps"].drop("ib", low_gate(layout, replica, "ib"), 0.0)
    rep_pin = replica.box(replica.cell.stripes[1])
    channels["mirror"].drop("rep", rep_pin, (rep_pin[0] + rep_pin[2]) / 2, "m1")
    ring = replica.box(replica.cell.ring[0])
    channels["mirror"].drop("vss", (ring[0], y + 0.5, ring[2], y + 0.9), (ring[0] + ring[2]) / 2, "m1")

    # enable switch of the replica and the two disable pull-downs
    x = cs_x + half + 1.6
    switch = layout.place("switch", x, y)
    channels["mirror"].drop("rep", switch.strap("rep", "even", -1.8, -0.9, x1=x + 3.6), x + 3.3)
    channels["mirror"].drop("ib", switch.strap("ib", "odd", -0.5, 0.4, x1=x + 2.7), x + 2.4)
    channels["mirror"].drop("vss", switch.strap("vss", None, 0.8, 1.7, x1=x + 1.8), x + 1.5)
    channels["caps"].drop("en", switch.gate("en", "bottom"), x)

    for x, net in ((-cs_x - half - 2.6, "dcs"), (cs_x + half + 10.5, "ib")):
        clamp = layout.place("off", x, y)
        clamp.bridge("vss", "left")
        drain = clamp.strap(net, "odd", -0.17, 0.17, x1=x + 1.6)
        channels["mirror"].drop(net, drain, x + 1.35)
        ring = clamp.strap("vss", None, 0.7, 1.02, x0=x - 1.6)
        channels["mirror"].drop("vss", ring, x - 1.35)
        channels["caps"].drop("enb", clamp.gate("enb", "bottom"), x)

    # ---------------------------------------------------------------- follower sink, two rows
    sink_x = cell["sink"].width / 2 + 0.2
    y = mirror_y + ROW_GAP + cell["sink"].height / 2
    lower = [layout.place("sink", side * sink_x, y) for side in (-1, 1)]
    sink_y = open_channel("sink", y + cell["sink"].height / 2 + ROW_GAP + 0.6)
    y = sink_y + ROW_GAP + cell["sink"].height / 2
    upper = [layout.place("sink", side * sink_x, y) for side in (-1, 1)]
    follower_y = open_channel("follower", y + cell["sink"].height / 2 + ROW_GAP + 0.6)
    for row, below, above in ((lower, "mirror", "sink"), (upper, "sink", "follower")):
        for device in row:
            gate, source, drains = short_fingers(layout, device, "vss", "src", "ib")
            for x in (device.x - device.cell.width / 4, device.x + device.cell.width / 4):
                channels[below].drop("ib", gate, x)
            # between two source stubs, over a drain finger
            for drain in (drains[1], drains[-2]):
                channels[above].drop("vss", source, (drain[0] + drain[2]) / 2)
            for drain in (drains[4], drains[12], drains[-5]):
                channels[above].drop("src", drain, (drain[0] + drain[2]) / 2)

    # ---------------------------------------------------------------- follower row
    # PMOS load switch and load, the follower over deep n-well, four termination strips
    follower = cell["follower"]
    outer_half = follower.height / 2 + 3.1
    y = follower_y + ROW_GAP + outer_half
    x = -37.0 + cell["load_sw"].width / 2
    switch = layout.place("load_sw", x, y)
    load_x = x + cell["load_sw"].width / 2 + 1.0 + cell["rload"].width / 2
    load = layout.place("rload", load_x, y)
    pad = load.terminal("bottom")
    switch.strap("sw", "odd", pad[1] + 0.3 - y, pad[3] - 0.3 - y, x1=pad[2])
    layout.via("via1", pad[0] + 0.1, pad[1] + 0.3, pad[2] - 0.1, pad[3] - 0.3, "sw")
    vdd_switch = switch.strap("vdd", "even", 0.6, 1.6, ring=True)
    enb_gate = switch.gate("enb", "top")

    follower_x = load_x + cell["rload"].width / 2 + 1.0 + follower.width / 2 + 3.1
    device = layout.place("follower", follower_x, y)
    sources = [device.strap("src", "even", low, high, ring=True)
               for low, high in ((-3.3, -2.1), (0.3, 1.5))]
    drains = [device.strap("vdd", "odd", low, high) for low, high in ((-1.5, -0.3), (2.1, 3.3))]
    # the fingers take their gate contacts on alternate sides
    dcs_gates = [device.gate("dcs", "top"), device.gate("dcs", "bottom")]
    well = grow((device.left, device.bottom, device.right, device.top), 1.5)
    outer = grow(well, 1.6)
    dnwell = grow(well, 1.2)
    layout.top.add(gdstk.rectangle(dnwell[:2], dnwell[2:], *LAYER["dnwell"]))
    for box in ((outer[0], outer[1], outer[2], well[1]), (outer[0], well[3], outer[2], outer[3]),
                (outer[0], well[1], well[0], well[3]), (well[2], well[1], outer[2], well[3])):
        layout.top.add(gdstk.rectangle(box[:2], box[2:], *LAYER["nwell"]))
    contact_ring(layout, "vdd", grow(well, 1.05), grow(well, 0.55))

    term_x = outer[2] + 1.0 + cell["rterm"].width / 2
    pitch = cell["rterm"].width + 0.4
    strips = [layout.place("rterm", term_x + index * pitch, y) for index in range(4)]
    reach = (strips[0].left, strips[-1].right)
    for strip in strips:
        ring = strip.strap("vss", None, -0.5, 0.5, x0=reach[0], x1=reach[1])

    open_channel("top", outer[3] + ROW_GAP)
    for strip in strips:
        channels["follower"].drop("src", strip.terminal("bottom"), strip.x + 1.6, "m1")
        channels["top"].drop("out", strip.terminal("top"), strip.x, "m1")
    channels["follower"].drop("vss", ring, strips[-1].x + 2.6)
    channels["follower"].drop("vss", load.strap("vss", None, -0.5, 0.5, x1=load_x + 3.4),
                              load_x + 3.1)
    channels["top"].drop("dcs", load.terminal("top"), load_x, "m1")
    channels["top"].drop("vdd", vdd_switch, x)
    channels["top"].drop("enb", enb_gate, x - 1.5)
    for offset in (-2.75, 3.25, 10.25):
        channels["follower"].drop("src", sources[0], follower_x + offset)
        channels["top"].drop("vdd", drains[1], follower_x + offset - 1.0)
    channels["top"].drop("dcs", dcs_gates, follower_x - 0.75)
    channels["top"].drop("vdd", (0, well[3] + 0.55, 0, well[3] + 1.05), follower_x + 12.0, "m1")

    # ---------------------------------------------------------------- trunks, buses and ports
    for net, x, names in TRUNKS:
        trunk(layout, net, x, [channels[name] for name in names])
    for channel in channels.values():
        channel.draw()
    ports = {"vdd": "top", "vss": "caps", "en": "caps", "enb": "caps", "ib": "caps", "out": "top"}
    for net, name in ports.items():
        low, high = channels[name].span[(net, channels[name].level(net))]
        layout.label(net, "m4", (low + high) / 2, channels[name].bus_y(net))
    layout.label("in", "m4", (in_box[0] + in_box[2]) / 2, (in_box[1] + in_box[3]) / 2)

    # centroids of the mirror devices
    for name, devices in (("Xmsink", lower + upper), ("Xmcs", [cs_left, cs_right]), ("Xmrep", [replica])):
        xs = [d.x for d in devices]
        ys = [d.y for d in devices]
        print(f"{name}: centroid ({sum(xs) / len(xs):.2f}, {sum(ys) / len(ys):.2f}) um")
    return layout, well


def main():
    generate_devices("output_stage", DEVICES)
    layout, well = build()

    # Magic extracts the follower's p-well junction about 2.5 times low
    layout.well("src", well)
    write(layout)


if __name__ == "__main__":
    sys.exit(main())
