import pya

GAP = 1.0
PITCH = 1.2
BUS = 0.3
RISER = 0.29

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

ly = pya.Layout()
ly.technology_name = "sg13g2"
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
top = None


def start(name):
    global top
    top = ly.create_cell(name)
    return top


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


def stack(x, y, low, high, pad=True, bus=None):
    # on a bus the landing keeps the bus height, so that close landings leave no notch
    for i in range(METALS.index(low), METALS.index(high)):
        big = CUTS[i] == "topvia1"
        square(CUTS[i], x, y, 0.42 if big else 0.19)
        if pad or METALS[i] != low:
            square(METALS[i], x, y, 0.62 if big else 0.38)
        if METALS[i + 1] == bus and not big:
            box(bus, x - 0.19, y - BUS / 2, x + 0.19, y + BUS / 2)
        else:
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
        self.inner = {}
        self.spans = {}
        self.matched = []

    def pin(self, x, y, side, net, layer, width=RISER):
        self.pins.append((x, y, side, net, layer, width))

    def channels(self):
        edges = [("top", self.top, 1), ("bottom", self.bottom, -1)]
        return edges + [(side, y, sign) for side, (y, sign) in self.inner.items()]

    def tracks(self):
        order = {side: [] for side, edge, sign in self.channels()}
        for x, y, side, net, layer, width in self.pins:
            if net not in order[side] and not (side in self.tap_sides and net == self.tap_net):
                order[side].append(net)
        tracks = {}
        for side, edge, sign in self.channels():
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
            # a metal1 riser already encloses its via, and a pad would crowd risers 0.51 um apart
            pad = not (layer == "m1" and width >= RISER)
            stack(x0 + x, ty, *sorted((layer, self.bus_layer), key=METALS.index), pad=pad, bus=self.bus_layer)
            buses[(side, net)].append(x0 + x)

        # matched nets get buses of one length
        for first, second in self.matched:
            for side, edge, sign in self.channels():
                one, other = buses.get((side, first)), buses.get((side, second))
                if one and other:
                    ends = [min(one + other), max(one + other)]
                    one += ends
                    other += ends

        # tie rows, with the bus on top of their metal1
        for side in self.tap_sides:
            ty = y0 + tracks[(side, self.tap_net)]
            left, right = self.spans.get(side, (0.0, self.right))
            left, right = x0 + left, x0 + right
            pcell("ptap1" if self.kind == "n" else "ntap1", left, ty - 0.5, w=right - left, l=1.0)
            box("m2", left + 0.23, ty - 0.42, right - 0.23, ty + 0.42)
            for k in range(int(right - left - 1.0) + 1):
                square("via1", left + 0.5 + k, ty, 0.19)
            buses[(side, self.tap_net)] += [left + 0.5, right - 0.5]
        if self.kind == "p":
            lo, hi = self.extent()
            box("nwell", x0 - 0.6, y0 + lo - GAP / 2, x0 + self.right + 0.6, y0 + hi + GAP / 2)
        return [(net, y0 + tracks[(side, net)], xs, self.bus_layer) for (side, net), xs in buses.items() if xs]
