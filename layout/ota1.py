import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import BUS, GAP, LAYERS, METALS, PITCH, Block, ly, snap, stack, start, wire  # noqa: E402

# devices as in circuits/ota1.spice, w and l in um
# mos: model, drain, gate, source, w, l, ng
MOS = {
    "xcip": ("n", "INP", "CS", "gatep", 10, 0.13, 2),
    "xcin": ("n", "INN", "CS", "gaten", 10, 0.13, 2),
    "xcxp": ("n", "INP", "CX", "gaten", 10, 0.13, 2),
    "xcxn": ("n", "INN", "CX", "gatep", 10, 0.13, 2),
    "xm1p": ("n", "XP", "gatep", "VSS", 25, 4, 4),
    "xm1n": ("n", "XN", "gaten", "VSS", 25, 4, 4),
    "xm2p": ("n", "CMG", "INP", "VSS", 12.5, 4, 2),
    "xm2n": ("n", "CMG", "INN", "VSS", 12.5, 4, 2),
    "xm3": ("p", "CMG", "CMG", "VDD", 15, 1.5, 1),
    "xm4p": ("p", "XP", "CMG", "VDD", 19.5, 1.5, 1),
    "xm4n": ("p", "XN", "CMG", "VDD", 19.5, 1.5, 1),
    "xcsnp": ("n", "XP", "CS", "drivep", 2, 0.3, 1),
    "xcspp": ("p", "XP", "CSB", "drivep", 1, 0.13, 1),
    "xcsnn": ("n", "XN", "CS", "driven", 2, 0.3, 1),
    "xcspn": ("p", "XN", "CSB", "driven", 1, 0.13, 1),
    "xcxnp": ("n", "XP", "CX", "driven", 2, 0.3, 1),
    "xcxpp": ("p", "XP", "CXB", "driven", 1, 0.13, 1),
    "xcxnn": ("n", "XN", "CX", "drivep", 2, 0.3, 1),
    "xcxpn": ("p", "XN", "CXB", "drivep", 1, 0.13, 1),
    "xm5p": ("p", "OUTP", "drivep", "VDD", 30, 0.9, 3),
    "xm5n": ("p", "OUTN", "driven", "VDD", 30, 0.9, 3),
    "xm6p": ("n", "OUTP", "IBC", "cp", 20, 1, 8),
    "xm6n": ("n", "OUTN", "IBC", "cn", 20, 1, 8),
    "xm7p": ("n", "cp", "IB", "VSS", 20, 2, 8),
    "xm7n": ("n", "cn", "IB", "VSS", 20, 2, 8),
    "xm8": ("n", "IB", "IB", "VSS", 2.5, 2, 1),
    "xm9": ("n", "IBC", "IBC", "VSS", 0.5, 2, 1),
    "xm10": ("n", "sense", "sense", "VSS", 2, 4, 1),
    "xm11": ("n", "ref", "ref", "VSS", 2, 4, 1),
    "xm12": ("n", "CMG", "sense", "VSS", 8, 4, 1),
    "xm13": ("n", "flip", "ref", "VSS", 8, 4, 1),
    "xm14": ("p", "flip", "flip", "VDD", 4, 2, 1),
    "xm15": ("p", "CMG", "flip", "VDD", 4, 2, 1),
    "xm20": ("p", "load", "average", "tail", 4, 4, 1),
    "xm21": ("p", "hold", "midpoint", "tail", 4, 4, 1),
    "xm22": ("p", "tail", "flip", "VDD", 0.3, 8, 1),
    "xm23": ("n", "load", "load", "VSS", 1, 20, 1),
    "xm24": ("n", "hold", "load", "VSS", 1, 20, 1),
    "xm25": ("n", "CMG", "hold", "VSS", 0.5, 4, 1),
    "xm26": ("p", "CMG", "flip", "VDD", 1, 4, 1),
}
# rppd: ends, w, l
RES = {
    "xrzp": ("drivep", "zp", 1, 22),
    "xrzn": ("driven", "zn", 1, 22),
    "xr1p": ("OUTP", "average", 0.5, 1000),
    "xr1n": ("OUTN", "average", 0.5, 1000),
    "xr3": ("average", "sense", 0.5, 500),
    "xr2p": ("VCM", "midpoint", 0.5, 1000),
    "xr2n": ("VCM", "midpoint", 0.5, 1000),
    "xr4": ("midpoint", "ref", 0.5, 500),
}
# cap_cmim: top plate, bottom plate, w, l
CAP = {
    "xccp": ("zp", "OUTP", 36.4, 36.4),
    "xccn": ("zn", "OUTN", 36.4, 36.4),
    "xcsp": ("OUTP", "sense", 14.14, 14.14),
    "xcsn": ("OUTN", "sense", 14.14, 14.14),
    "xci": ("hold", "VSS", 20, 20),
}
PORTS = "VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC CS CSB CX CXB".split()

# trunk order, so that each pair has a quiet net between its halves
TRUNKS = "VSS XP CMG XN VDD drivep hold driven OUTP sense OUTN IB cp IBC cn ref flip average midpoint load tail CS CX".split()

# longest straight resistor segment, um
SEGMENT = 125


top = start("ota1")

uses = {}
for model, *nets, w, l, ng in MOS.values():
    for net in nets:
        uses[net] = uses.get(net, 0) + 1
for a, b, w, l in list(RES.values()) + list(CAP.values()):
    for net in (a, b):
        uses[net] = uses.get(net, 0) + 1


def mos_row(block, units, y0, up, down, centres=None):
    # left to right from x = 0, or each unit centred on its own x
    x, left, top = 0.0, None, y0
    for i, (name, count, mirror, dummy) in enumerate(units):
        model, drain, gate, source, w, l, ng = MOS[name]
        if dummy:
            drain = gate = source = block.tap_net
        finger = w / ng
        step = l + 0.38
        if centres:
            x = centres[i] - 0.15 - count * step / 2
        left = x if left is None else min(left, x)
        block.cells.append(("nmos" if model == "n" else "pmos", x, y0,
                            dict(w=finger * count, l=float(l), ng=str(count))))
        nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
        if mirror:
            nets.reverse()
        for k, net in enumerate(nets):
            block.pin(x + 0.15 + k * step, y0 + finger / 2, up, net, "m1")

        # gate strip at least 0.3 um wide, so that short gates still enclose their contacts
        gates = [x + 0.34 + k * step + l / 2 for k in range(count)]
        reach = max(l / 2, 0.15)
        block.shapes.append(("poly", gates[0] - reach, y0 - 0.58, gates[-1] + reach, y0 - 0.18))
        for gx in gates:
            block.shapes.append(("cont", gx - 0.08, y0 - 0.46, gx + 0.08, y0 - 0.30))
        block.shapes.append(("m1", gates[0] - 0.13, y0 - 0.50, gates[-1] + 0.13, y0 - 0.26))
        block.pin(gates[0], y0 - 0.38, down, gate, "m1")
        top = max(top, y0 + finger)
        x += count * step + 0.30 + GAP
    return left, x - GAP, top


def mos_block(units, tap_net, ties=("bottom",), dummies=True):
    kind = MOS[units[0][0]][0]
    block = Block("m2", kind, tap_net, ties)
    if dummies:
        units = [(units[0][0], 1, False, True)] + units + [(units[-1][0], 1, False, True)]
    _, block.right, block.top = mos_row(block, units, 0.0, "top", "bottom")
    block.bottom = -0.58
    return block


def add_under(block, units, matched):
    # a second row below the first, sharing the first row's gate tracks, with its own tie row
    block.pins = [pin[:2] + ("middle",) + pin[3:] if pin[2] == "bottom" else pin for pin in block.pins]
    block.inner["middle"] = (block.bottom, -1)
    block.matched += matched
    units = [(units[0][0], 1, False, True)] + units + [(units[-1][0], 1, False, True)]

    # units sit midway between the upper row's gate risers, mirrored about its axis
    risers = sorted(pin[0] for pin in block.pins if pin[2] == "middle")
    axis = block.right / 2
    gaps = sorted(g for g in ((a + b) / 2 for a, b in zip(risers, risers[1:])) if g > axis + 0.01)
    half = len(units) // 2
    if len(gaps) < half:
        raise SystemExit(f"{len(units)} units do not fit under a row with {len(gaps)} gaps on either side")
    centres = [2 * axis - g for g in gaps[:half][::-1]] + [axis] * (len(units) % 2) + gaps[:half]

    nets = {pin[3] for pin in block.pins if pin[2] == "middle"}
    for name, count, mirror, dummy in units:
        model, drain, gate, source, w, l, ng = MOS[name]
        nets |= {block.tap_net} if dummy else {drain, source}
    finger = max(MOS[name][4] / MOS[name][6] for name, *rest in units)
    y0 = block.bottom - 0.9 - (len(nets) - 1) * PITCH - 0.9 - finger
    first = len(block.pins)
    left, right, _ = mos_row(block, units, y0, "middle", "bottom", centres)

    new = [pin[0] for pin in block.pins[first:] if pin[2] == "middle"]
    room = min(abs(a - b) for a in new for b in risers)
    if room < 0.6:
        raise SystemExit(f"lower row risers come {room:.2f} um from the upper row's")
    block.bottom = y0 - 0.58
    block.tap_sides += ("bottom",)
    block.spans["bottom"] = (left - 0.5, right + 0.5)


def interleaved(names):
    # one finger per unit, half of each device on either side of the middle, mirrored
    half, counts = [], {name: MOS[name][-1] for name in names}
    while any(count >= 2 for count in counts.values()):
        for name in names:
            if counts[name] >= 2:
                half.append(name)
                counts[name] -= 2
    middle = [name for name in names if counts[name]]
    return [(name, 1, False, False) for name in half + middle + half[::-1]]


def pairs(*names):
    return [(name, MOS[name][-1], i % 2 == 1, False) for i, name in enumerate(names)]


def mirrored(left, right):
    # right[i] is the partner of left[i], drawn as its mirror image
    return ([(name, MOS[name][-1], False, False) for name in left]
            + [(name, MOS[name][-1], True, False) for name in reversed(right)])


def passive_block(names, side):
    block = Block("m4")
    sign = 1 if side == "top" else -1
    resistors = [name for name in names if name in RES]
    chained = set()
    for first, second in zip(resistors, resistors[1:]):
        chained |= set(RES[first][:2]) & set(RES[second][:2])

    def needs_pin(net):
        return net in PORTS or uses[net] > 2 or net not in chained

    # all pins on one side, so resistors run in an even number of segments
    x, free = 0.0, None
    for name in names:
        if name in CAP:
            plate, bottom, w, l = CAP[name]
            low = -l if side == "top" else 0.0
            block.cells.append(("cmim", x + 0.6, low, dict(w=float(w), l=float(l))))
            block.pin(x + 0.6 + w * 0.3, low + l / 2, side, plate, "tm1", 1.64)
            block.pin(x + 0.6 + w * 0.7, low + l / 2, side, bottom, "m5", 1.0)
            block.top, block.bottom = max(block.top, low + l + 0.6), min(block.bottom, low - 0.6)
            x += w + 3.2
            free = None
            continue
        a, b, w, l = RES[name]
        count = 2 * math.ceil(l / SEGMENT / 2 - 1e-9)
        length = l / count
        if free and free[0] == b:
            a, b = b, a
        joined = bool(free) and free[0] == a
        low = -length if side == "top" else 0.0
        near, far = sign * 0.28, -sign * (length + 0.28)
        for k in range(count):
            center = x + w / 2
            block.cells.append(("rppd", x, low, dict(w=float(w), l=float(length), b="0")))
            if k > 0 or joined:
                entry = near if k % 2 == 0 else far
                block.shapes.append(("m1", free[1] - 0.15, entry - 0.15, center + 0.15, entry + 0.15))
            if k == 0 and needs_pin(a):
                block.pin(center, near, side, a, "m1")
            if k == count - 1 and needs_pin(b):
                block.pin(center, near, side, b, "m1")
            free = (b, center)
            x += w + 1.4
        block.top, block.bottom = max(block.top, low + length + 0.43), min(block.bottom, low - 0.43)
    block.right = x
    return block


# floorplan: transistor rows left of the trunks, resistors right of them, capacitors above both
# the input chopper sits under the quad and shares its gate tracks
# the output chopper's pmos sits between xm5p and xm5n, its nmos in the top row
quad = mos_block(interleaved(["xm1p", "xm1n", "xm2p", "xm2n"]), "VSS", ties=("top",))
add_under(quad, mirrored(["xcip", "xcxn"], ["xcin", "xcxp"]), [("gatep", "gaten"), ("INP", "INN")])
LEFT = [
    mos_block(pairs("xm8", "xm9", "xm10", "xm12", "xm13", "xm11"), "VSS", dummies=False),
    mos_block(pairs("xm7p", "xm7n"), "VSS"),
    mos_block(pairs("xm6p", "xm6n"), "VSS"),
    quad,
    mos_block(interleaved(["xm4p", "xm3", "xm4n"]), "VDD", ties=("bottom", "top")),
    mos_block(pairs("xm14", "xm15", "xm20", "xm21", "xm22", "xm26")
              + mirrored(["xm5p", "xcspp", "xcxpn"], ["xm5n", "xcspn", "xcxpp"]), "VDD"),
    mos_block(pairs("xm23", "xm24", "xm25") + mirrored(["xcsnp", "xcxnn"], ["xcsnn", "xcxnp"]), "VSS", dummies=False),
]
RIGHT = [passive_block(["xr1p", "xr1n", "xr3", "xr4", "xr2p", "xr2n"], "top")]
ABOVE = passive_block(["xccp", "xrzp", "xcsp", "xci", "xcsn", "xrzn", "xccn"], "bottom")

# trunks between the columns for nets that leave a block
seen = {}
for block in LEFT + RIGHT + [ABOVE]:
    for side, net in block.tracks():
        seen[net] = seen.get(net, 0) + 1
rank = {net: i for i, net in enumerate(TRUNKS)}
trunks = sorted((net for net in seen if seen[net] > 1), key=lambda net: rank.get(net, len(TRUNKS)))
channel = max(block.right for block in LEFT) + 2.0
trunk_x = {net: channel + i * PITCH for i, net in enumerate(trunks)}
right_x = channel + len(trunks) * PITCH + 2.0

buses = []
# left blocks flush against the channel, right blocks from it
height = 0.0
for column, edge in ((LEFT, channel - 2.0), (RIGHT, right_x)):
    y = 0.0
    for block in column:
        lo, hi = block.extent()
        buses += block.place(edge - block.right if column is LEFT else edge, y - lo)
        y += hi - lo + GAP
    height = max(height, y)
lo, hi = ABOVE.extent()
buses += ABOVE.place((right_x + max(block.right for block in RIGHT) - ABOVE.right) / 2, height - lo)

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

# port labels, and the pair's gates, which ota1_noise probes
for net in PORTS + ["gatep", "gaten"]:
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
ly.write("build/gds/ota1.gds")
bbox = top.dbbox()
print(f"ota1 {bbox.width():.1f} x {bbox.height():.1f} um")
