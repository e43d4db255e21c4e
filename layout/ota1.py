import math
import os
import pya

# devices as in circuits/ota1.spice, w and l in um
# mos: model, drain, gate, source, w, l, ng
MOS = {
    "xm1p": ("n", "XP", "INP", "VSS", 25, 4, 4),
    "xm1n": ("n", "XN", "INN", "VSS", 25, 4, 4),
    "xm2p": ("n", "CMG", "INP", "VSS", 12.5, 4, 2),
    "xm2n": ("n", "CMG", "INN", "VSS", 12.5, 4, 2),
    "xm3": ("p", "CMG", "CMG", "VDD", 15, 1.5, 1),
    "xm4p": ("p", "XP", "CMG", "VDD", 19.5, 1.5, 1),
    "xm4n": ("p", "XN", "CMG", "VDD", 19.5, 1.5, 1),
    "xm5p": ("p", "OUTP", "XP", "VDD", 30, 1, 3),
    "xm5n": ("p", "OUTN", "XN", "VDD", 30, 1, 3),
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
    "xrzp": ("XP", "zp", 1, 22),
    "xrzn": ("XN", "zn", 1, 22),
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
PORTS = "VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC".split()

# trunk order, so that each pair has a quiet net between its halves
TRUNKS = "VSS XP CMG XN VDD OUTP sense OUTN IB cp IBC cn ref flip average midpoint hold load tail".split()

# longest straight resistor segment, um
SEGMENT = 125

GAP = 1.0
PITCH = 1.2
BUS = 0.3
RISER = 0.29

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("ota1")
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

uses = {}
for model, *nets, w, l, ng in MOS.values():
    for net in nets:
        uses[net] = uses.get(net, 0) + 1
for a, b, w, l in list(RES.values()) + list(CAP.values()):
    for net in (a, b):
        uses[net] = uses.get(net, 0) + 1


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width):
    h = width / 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    for i in range(METALS.index(low), METALS.index(high)):
        big = CUTS[i] == "topvia1"
        square(CUTS[i], x, y, 0.42 if big else 0.19)
        square(METALS[i], x, y, 0.62 if big else 0.38)
        square(METALS[i + 1], x, y, 1.64 if big else 0.38)


def um(value):
    return f"{value:.4g}u"


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: um(v) if isinstance(v, float) else v
                                             for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# a block holds devices in local coordinates, with buses above and below
class Block:
    def __init__(self, bus_layer, kind=None, tap_net=None, tap_sides=()):
        self.bus_layer = bus_layer
        self.kind, self.tap_net, self.tap_sides = kind, tap_net, tap_sides
        self.cells, self.shapes, self.pins = [], [], []
        self.top = self.bottom = self.right = 0.0

    def pin(self, x, y, side, net, layer, width=RISER):
        self.pins.append((x, y, side, net, layer, width))

    def tracks(self):
        order = {"top": [], "bottom": []}
        for x, y, side, net, layer, width in self.pins:
            if net not in order[side] and not (side in self.tap_sides and net == self.tap_net):
                order[side].append(net)
        tracks = {}
        for side, sign, edge in (("top", 1, self.top), ("bottom", -1, self.bottom)):
            for i, net in enumerate(order[side]):
                tracks[(side, net)] = edge + sign * (0.9 + i * PITCH)
            if side in self.tap_sides:
                tracks[(side, self.tap_net)] = edge + sign * (1.1 + len(order[side]) * PITCH)
        return tracks

    def extent(self):
        # 1.4 um beyond a tie row keeps the nBuLay of neighbouring n-well ties 1.5 um apart
        ys = list(self.tracks().values())
        lo = min(ys + [self.bottom]) - (1.4 if "bottom" in self.tap_sides else 0.9)
        hi = max(ys + [self.top]) + (1.4 if "top" in self.tap_sides else 0.9)
        return lo, hi

    def place(self, x0, y0):
        for name, x, y, params in self.cells:
            pcell(name, x0 + x, y0 + y, **params)
        for layer, x1, y1, x2, y2 in self.shapes:
            box(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        tracks = self.tracks()
        buses = {key: [] for key in tracks}
        for x, y, side, net, layer, width in self.pins:
            ty = y0 + tracks[(side, net)]
            wire(layer, x0 + x, y0 + y, x0 + x, ty, width)
            if side in self.tap_sides and net == self.tap_net:
                continue
            stack(x0 + x, ty, *sorted((layer, self.bus_layer), key=METALS.index))
            buses[(side, net)].append(x0 + x)

        # tie rows, with the bus on top of their metal1
        for side in self.tap_sides:
            ty = y0 + tracks[(side, self.tap_net)]
            pcell("ptap1" if self.kind == "n" else "ntap1", x0, ty - 0.5, w=self.right, l=1.0)
            box("m2", x0 + 0.23, ty - 0.42, x0 + self.right - 0.23, ty + 0.42)
            for k in range(int(self.right - 1.0) + 1):
                square("via1", x0 + 0.5 + k, ty, 0.19)
            buses[(side, self.tap_net)] += [x0 + 0.5, x0 + self.right - 0.5]
        if self.kind == "p":
            lo, hi = self.extent()
            box("nwell", x0 - 0.6, y0 + lo - GAP / 2, x0 + self.right + 0.6, y0 + hi + GAP / 2)
        return [(net, y0 + tracks[(side, net)], xs, self.bus_layer) for (side, net), xs in buses.items() if xs]


def mos_block(units, tap_net, ties=("bottom",), dummies=True):
    kind = MOS[units[0][0]][0]
    block = Block("m2", kind, tap_net, ties)
    if dummies:
        units = [(units[0][0], 1, False, True)] + units + [(units[-1][0], 1, False, True)]
    x = 0.0
    for name, count, mirror, dummy in units:
        model, drain, gate, source, w, l, ng = MOS[name]
        if dummy:
            drain = gate = source = tap_net
        finger = w / ng
        step = l + 0.38
        block.cells.append(("nmos" if kind == "n" else "pmos", x, 0,
                            dict(w=finger * count, l=float(l), ng=str(count))))
        nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
        if mirror:
            nets.reverse()
        for k, net in enumerate(nets):
            block.pin(x + 0.15 + k * step, finger / 2, "top", net, "m1")
        gates = [x + 0.34 + k * step + l / 2 for k in range(count)]
        block.shapes.append(("poly", x + 0.34, -0.58, gates[-1] + l / 2, -0.18))
        for gx in gates:
            block.shapes.append(("cont", gx - 0.08, -0.46, gx + 0.08, -0.30))
        block.shapes.append(("m1", gates[0] - 0.13, -0.50, gates[-1] + 0.13, -0.26))
        block.pin(gates[0], -0.38, "bottom", gate, "m1")
        block.top = max(block.top, finger)
        x += count * step + 0.30 + GAP
    block.right = x - GAP
    block.bottom = -0.58
    return block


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
LEFT = [
    mos_block(pairs("xm8", "xm9", "xm10", "xm12", "xm13", "xm11"), "VSS", dummies=False),
    mos_block(pairs("xm7p", "xm7n"), "VSS"),
    mos_block(pairs("xm6p", "xm6n"), "VSS"),
    mos_block(interleaved(["xm1p", "xm1n", "xm2p", "xm2n"]), "VSS"),
    mos_block(interleaved(["xm4p", "xm3", "xm4n"]), "VDD", ties=("bottom", "top")),
    mos_block(pairs("xm5p", "xm5n", "xm14", "xm15", "xm20", "xm21", "xm22", "xm26"), "VDD"),
    mos_block(pairs("xm23", "xm24", "xm25"), "VSS", dummies=False),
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
ly.write("build/gds/ota1.gds")
bbox = top.dbbox()
print(f"ota1 {bbox.width():.1f} x {bbox.height():.1f} um")
