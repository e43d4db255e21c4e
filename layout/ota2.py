import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import BUS, GAP, LAYERS, METALS, PITCH, Block, ly, snap, stack, start, wire  # noqa: E402

# devices as in circuits/ota2.spice, w and l in um
# mos: model, drain, gate, source, w, l, ng
# the input pair is drawn as two 1 um fingers each, for its common centroid, and LVS merges
# them back into the schematic's single 2 um devices
MOS = {
    "xbd1": ("n", "IB", "IB", "VSS", 2, 2, 1),
    "xbd2": ("n", "IB", "IB", "VSS", 2, 2, 1),
    "xt1": ("n", "tail", "IB", "VSS", 2, 2, 1),
    "xt2": ("n", "tail", "IB", "VSS", 2, 2, 1),
    "xi1": ("n", "o1p", "INP", "tail", 2, 1, 2),
    "xi2": ("n", "o1n", "INN", "tail", 2, 1, 2),
    "xl1": ("p", "o1p", "vcf", "VDD", 2, 2, 1),
    "xl2": ("p", "o1n", "vcf", "VDD", 2, 2, 1),
    "xo1": ("p", "OUTP", "o1p", "VDD", 8, 0.5, 1),
    "xo2": ("p", "OUTN", "o1n", "VDD", 8, 0.5, 1),
    "xs1": ("n", "OUTP", "IB", "VSS", 10, 2, 5),
    "xs2": ("n", "OUTN", "IB", "VSS", 10, 2, 5),
    "xct1": ("n", "ta", "IB", "VSS", 2, 2, 1),
    "xct2": ("n", "tb", "IB", "VSS", 2, 2, 1),
    "xc1": ("n", "vcf", "OUTP", "ta", 3, 5, 1),
    "xc2": ("n", "vcx", "VCM", "ta", 3, 5, 1),
    "xc3": ("n", "vcf", "OUTN", "tb", 3, 5, 1),
    "xc4": ("n", "vcx", "VCM", "tb", 3, 5, 1),
    "xcd": ("p", "vcf", "vcf", "VDD", 2, 2, 1),
    "xcx": ("p", "vcx", "vcx", "VDD", 2, 2, 1),
}
# rppd: ends, w, l
RES = {
    "xrz1": ("OUTP", "zp", 1, 38),
    "xrz2": ("OUTN", "zn", 1, 38),
}
# cap_cmim: top plate, bottom plate, w, l
CAP = {
    "xcc1": ("zp", "o1p", 16, 16),
    "xcc2": ("zn", "o1n", 16, 16),
}
PORTS = "VDD VSS INP INN OUTP OUTN VCM IB".split()

# trunk order, so that each pair has a quiet net between its halves
TRUNKS = "VSS o1p IB o1n OUTP tail OUTN vcf ta vcx tb VDD".split()

# longest straight resistor segment, um
SEGMENT = 125


top = start("ota2")


def mos_row(block, units):
    # one pcell per unit, left to right from x = 0, sources and drains up and gates down
    x, top = 0.0, 0.0
    for name, count, mirror, dummy in units:
        model, drain, gate, source, w, l, ng = MOS[name]
        if dummy:
            drain = gate = source = block.tap_net
        finger = w / ng
        step = l + 0.38
        block.cells.append(("nmos" if model == "n" else "pmos", x, 0.0,
                            dict(w=finger * count, l=float(l), ng=str(count))))
        nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
        if mirror:
            nets.reverse()
        for k, net in enumerate(nets):
            block.pin(x + 0.15 + k * step, finger / 2, "top", net, "m1")

        # gate strip at least 0.3 um wide, so that short gates still enclose their contacts
        gates = [x + 0.34 + k * step + l / 2 for k in range(count)]
        reach = max(l / 2, 0.15)
        block.shapes.append(("poly", gates[0] - reach, -0.58, gates[-1] + reach, -0.18))
        for gx in gates:
            block.shapes.append(("cont", gx - 0.08, -0.46, gx + 0.08, -0.30))
        block.shapes.append(("m1", gates[0] - 0.13, -0.50, gates[-1] + 0.13, -0.26))
        block.pin(gates[0], -0.38, "bottom", gate, "m1")
        top = max(top, finger)
        x += count * step + 0.30 + GAP
    return x - GAP, top


def mos_block(units, tap_net):
    kind = MOS[units[0][0]][0]
    block = Block("m2", kind, tap_net, ("bottom",))
    units = [(units[0][0], 1, False, True)] + units + [(units[-1][0], 1, False, True)]
    block.right, block.top = mos_row(block, units)
    block.bottom = -0.58
    return block


def fingers(*names):
    # one finger per unit, the right half drawn as the mirror image of the left
    return [(name, 1, 2 * i >= len(names), False) for i, name in enumerate(names)]


def passive_block(names):
    # all pins drop to buses below, so resistors run in an even number of segments
    block = Block("m4")
    x, free = 0.0, None
    for name in names:
        if name in CAP:
            plate, bottom, w, l = CAP[name]
            block.cells.append(("cmim", x + 0.6, 0.0, dict(w=float(w), l=float(l))))
            block.pin(x + 0.6 + w * 0.3, l / 2, "bottom", plate, "tm1", 1.64)
            block.pin(x + 0.6 + w * 0.7, l / 2, "bottom", bottom, "m5", 1.0)
            block.top, block.bottom = max(block.top, l + 0.6), min(block.bottom, -0.6)
            x += w + 3.2
            free = None
            continue
        a, b, w, l = RES[name]
        count = 2 * math.ceil(l / SEGMENT / 2 - 1e-9)
        length = l / count
        for k in range(count):
            center = x + w / 2
            block.cells.append(("rppd", x, 0.0, dict(w=float(w), l=float(length), b="0")))
            if k > 0:
                entry = -0.28 if k % 2 == 0 else length + 0.28
                block.shapes.append(("m1", free - 0.15, entry - 0.15, center + 0.15, entry + 0.15))
            if k == 0:
                block.pin(center, -0.28, "bottom", a, "m1")
            if k == count - 1:
                block.pin(center, -0.28, "bottom", b, "m1")
            free = center
            x += w + 1.4
        block.top = max(block.top, length + 0.43)
        block.bottom = min(block.bottom, -0.43)
    block.right = x
    return block


# floorplan: transistor rows left of the trunks, from the bias row up to the loads, capacitors above
# the input pair sits in common centroid, the sinks interleaved, every other pair mirrored about its row's axis
LEFT = [
    mos_block(fingers("xct1", "xt1", "xbd1", "xbd2", "xt2", "xct2"), "VSS"),
    mos_block(fingers("xs1", "xs2", "xs1", "xs2", "xs1", "xs2", "xs2", "xs1", "xs2", "xs1"), "VSS"),
    mos_block(fingers("xc1", "xc2", "xc4", "xc3"), "VSS"),
    mos_block(fingers("xi1", "xi2", "xi2", "xi1"), "VSS"),
    mos_block(fingers("xo1", "xl1", "xcd", "xcx", "xl2", "xo2"), "VDD"),
]
ABOVE = passive_block(["xcc1", "xrz1", "xrz2", "xcc2"])

# trunks right of the rows for nets that leave a block
seen = {}
for block in LEFT + [ABOVE]:
    for side, net in block.tracks():
        seen[net] = seen.get(net, 0) + 1
rank = {net: i for i, net in enumerate(TRUNKS)}
trunks = sorted((net for net in seen if seen[net] > 1), key=lambda net: rank.get(net, len(TRUNKS)))
channel = max(block.right for block in LEFT) + 2.0
trunk_x = {net: channel + i * PITCH for i, net in enumerate(trunks)}

buses = []
y = 0.0
for block in LEFT:
    lo, hi = block.extent()
    buses += block.place(channel - 2.0 - block.right, y - lo)
    y += hi - lo + GAP
lo, hi = ABOVE.extent()
buses += ABOVE.place(channel + len(trunks) * PITCH - ABOVE.right, y - lo)

ends = {}
for net, y, xs, layer in buses:
    xs = xs + [trunk_x[net]] if net in trunk_x else xs
    wire(layer, min(xs), y, max(xs), y, BUS)
    if net in trunk_x:
        stack(trunk_x[net], y, *sorted(("m3", layer), key=METALS.index))
        ends.setdefault(net, []).append(y)
    else:
        ends[net] = [(y, layer, min(xs), max(xs))]
for net, ys in ends.items():
    if net in trunk_x:
        wire("m3", trunk_x[net], min(ys), trunk_x[net], max(ys), BUS)

# port labels
for net in PORTS:
    if net in trunk_x:
        x, y, layer = trunk_x[net], sum(ends[net]) / len(ends[net]), "m3"
    else:
        y, layer, x1, x2 = ends[net][0]
        x = (x1 + x2) / 2
    x, y = snap(x), snap(y)
    pin_layer = ly.layer(LAYERS[layer][0], 2)
    top.shapes(pin_layer).insert(pya.DBox(x - BUS / 2, y - BUS / 2, x + BUS / 2, y + BUS / 2))
    top.shapes(pin_layer).insert(pya.DText(net, x, y))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ota2.gds")
bbox = top.dbbox()
print(f"ota2 {bbox.width():.1f} x {bbox.height():.1f} um")
