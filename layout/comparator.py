import os
import pya

# devices as in circuits/comparator.spice, w and l in um
# model, drain, gate, source, w, l
MOS = {
    "xtail": ("n", "tail", "CLK", "VSS", 1, 0.13),
    "xinp": ("n", "nodep", "INP", "tail", 1, 0.3),
    "xcross_np": ("n", "outn", "outp", "nodep", 0.6, 0.13),
    "xcross_pp": ("p", "outn", "outp", "VDD", 0.6, 0.13),
    "xreset_op": ("p", "outp", "CLK", "VDD", 0.4, 0.13),
    "xreset_np": ("p", "nodep", "CLK", "VDD", 0.4, 0.13),
    "xsensep_n": ("n", "sensep", "outp", "VSS", 0.6, 0.13),
    "xsensep_p": ("p", "sensep", "outp", "VDD", 0.3, 0.13),
    "xsetp_n": ("n", "setp", "sensep", "VSS", 0.3, 0.13),
    "xsetp_p": ("p", "setp", "sensep", "VDD", 0.6, 0.13),
    "xholdb_na": ("n", "holdb", "setp", "holdb_s", 0.6, 0.13),
    "xholdb_nb": ("n", "holdb_s", "hold", "VSS", 0.6, 0.13),
    "xholdb_pa": ("p", "holdb", "setp", "VDD", 0.4, 0.13),
    "xholdb_pb": ("p", "holdb", "hold", "VDD", 0.4, 0.13),
    "xy_n": ("n", "Y", "holdb", "VSS", 0.5, 0.13),
    "xy_p": ("p", "Y", "holdb", "VDD", 1, 0.13),
    "xbs_n": ("n", "BS", "holdb", "VSS", 0.5, 0.13),
    "xbs_p": ("p", "BS", "holdb", "VDD", 1, 0.13),
}

# one half is drawn and placed twice, the second copy turned by 180 degrees
# about the centre of the input row. a mirrored copy would have to cross outp
# and outn over the axis at one point, while a turned one gives every net the
# same extracted capacitance as its partner, which decisions on 10 uV need. the
# turned copy holds the partners (xinn for xinp and so on), with xdummy_n and
# xdummy_p in place of xbs_n and xbs_p. xtail is drawn as two 1 um halves,
# which lvs merges.
PARTNER = {"INP": "INN", "nodep": "noden", "outp": "outn", "sensep": "sensen", "setp": "setn",
           "holdb": "hold", "holdb_s": "hold_s", "Y": "YB"}
PARTNER.update({b: a for a, b in PARTNER.items()})
SHARED = {"VDD", "VSS", "CLK", "tail"}
PORTS = "VDD VSS INP INN CLK Y YB BS".split()

# trunk positions left of the axis, um
# bs stays 8 um beyond the input row. the extractor couples over 8 um and drops
# couplings under 1 aF, so nearer in, bs and its copy tied to vss would give
# the latch nodes unequal loads.
TRUNKS = {"CLK": -0.8, "tail": -1.6, "outp": -2.4, "VSS": -3.2, "outn": -4.0, "sensep": -4.8,
          "setp": -5.6, "VDD": -7.2, "hold": -11.6, "holdb": -12.4, "Y": -13.2, "BS": -19.2}

# metal4 crossings, in pitches from the turning point; the set-reset latch
# crosses at the top, away from the latch nodes
CROSSINGS = {"CLK": 0, "tail": 1, "VSS": 2, "outp": 3, "VDD": 4, "hold": None}

AXIS = 0.3
COLUMN = 1.5
PITCH = 0.8
BUS = 0.3
RISER = 0.29
MARGIN = {"tie": 1.0, "row": 0.9}

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("comparator")
half = ly.create_cell("comparator_half")
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
UPPER = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4")}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, cell=half, turn=False):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    if turn:
        x1, y1, x2, y2 = -x1, -y1, -x2, -y2
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width, **where):
    h = width / 2
    box(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h, **where)


def landing(x, y, low, **where):
    # pieces keep the width of their wire, so that close landings leave no notch
    cut, upper = UPPER[low]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, **where)
    for layer in (low, upper) if low != "m1" else (upper,):
        if layer == "m3":
            box(layer, x - BUS / 2, y - 0.19, x + BUS / 2, y + 0.19, **where)
        else:
            box(layer, x - 0.19, y - BUS / 2, x + 0.19, y + BUS / 2, **where)


def pcell(name, x, y, flip=False, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: f"{v:.4g}u" if isinstance(v, float) else v
                                             for k, v in params.items()})
    half.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, flip, x, y)))


def edge(column):
    return -(AXIS + column * COLUMN)


def centre(column):
    return edge(column + 0.5)


# single-finger devices on the column grid, gates below unless flipped
# unit: column, name, drain nearer the axis
class Row:
    def __init__(self, units, flip, centred=False):
        self.flip = flip
        self.cells, self.shapes, self.pins = [], [], []
        self.low = self.high = 0.0
        self.columns = {"n": [], "p": []}
        for column, name, swap in units:
            model, drain, gate, source, w, l = MOS[name]
            self.columns[model].append(column)
            middle = centre(column)
            step = l + 0.38
            x = snap(middle - 0.15 - step / 2)
            base = -w / 2 if centred else 0.0
            self.cells.append(("nmos" if model == "n" else "pmos", x, base, dict(w=float(w), l=float(l), ng="1")))
            inner, outer = (drain, source) if swap else (source, drain)
            self.pins.append((x + 0.15, base + w / 2, "sd", outer, model))
            self.pins.append((x + 0.15 + step, base + w / 2, "sd", inner, model))

            # gate strip at least 0.3 um wide, so that short gates still enclose their contact
            reach = max(l / 2, 0.15)
            self.shapes.append(("poly", middle - reach, base - 0.58, middle + reach, base - 0.18))
            self.shapes.append(("cont", middle - 0.08, base - 0.46, middle + 0.08, base - 0.30))
            self.shapes.append(("m1", middle - 0.13, base - 0.50, middle + 0.13, base - 0.26))
            self.pins.append((middle, base - 0.38, "gate", gate, model))
            self.low = min(self.low, base - 0.58)
            self.high = max(self.high, base + w)

    def facing(self, up):
        kind = "gate" if up == self.flip else "sd"
        return [pin for pin in self.pins if pin[2] == kind]

    def span(self):
        return self.high - self.low

    def place(self, lo):
        self.origin = lo + self.high if self.flip else lo - self.low

    def to_global(self, y):
        return self.origin - y if self.flip else self.origin + y

    def draw(self):
        for name, x, base, params in self.cells:
            pcell(name, x, self.to_global(base), self.flip, **params)
        for layer, x1, y1, x2, y2 in self.shapes:
            box(layer, x1, self.to_global(y1), x2, self.to_global(y2))


# tie row segments: net, first column, last column
class Tie:
    def __init__(self, *segments):
        self.segments = [(net, edge(last + 1), edge(first)) for net, first, last in segments]

    def net_at(self, x):
        for net, left, right in self.segments:
            if left + 0.3 <= x <= right - 0.3:
                return net
        return None


# floorplan, bottom to top; the input row faces its partner row across the axis
LOGIC_N = Row([(0, "xsensep_n", True), (1, "xsetp_n", True), (2, "xholdb_na", True),
               (3, "xholdb_nb", True), (4, "xy_n", True), (5, "xbs_n", True)], flip=True)
INPUT = Row([(0, "xtail", False), (1, "xinp", False), (2, "xcross_np", False),
             (4, "xcross_pp", True), (5, "xreset_op", False), (6, "xreset_np", False)], flip=True, centred=True)
LOGIC_P = Row([(0, "xsensep_p", True), (1, "xsetp_p", True), (2, "xholdb_pa", True),
               (3, "xholdb_pb", True), (4, "xy_p", True), (5, "xbs_p", True)], flip=False)
# the bottom tie runs out under the bs trunk, where the copy of bs is tied down
STACK = [
    Tie(("VSS", 0, 12)),
    LOGIC_N,
    Tie(("VSS", 0, 2), ("VDD", 4, 6)),
    INPUT,
    LOGIC_P,
    Tie(("VDD", 0, 5)),
]
TAP = {"n": "VSS", "p": "VDD"}

# channels between neighbours
# pin: x, local y, row, net, direct to a tie
channels = []
for below, above in zip(STACK, STACK[1:]):
    pins = []
    for row, up, tie in ((below, True, above), (above, False, below)):
        if isinstance(row, Row):
            for x, y, kind, net, model in row.facing(up):
                direct = isinstance(tie, Tie) and net == TAP[model]
                if direct and tie.net_at(x) != net:
                    raise SystemExit(f"{net} at x = {x:.2f} has no tie of its own")
                pins.append((x, y, row, net, direct))
    channels.append(pins)

# nets whose coupling to the latch nodes would carry one decision into the next
MEMORY = {"hold", "holdb", "hold_s", "holdb_s", "Y", "YB", "BS"}
QUIET = {"outp", "outn", "nodep", "noden", "tail", "INP", "INN", "sensep", "sensen"}


def kind(net):
    return "memory" if net in MEMORY else "quiet" if net in QUIET else "other"


# tracks, shared by nets with disjoint spans. in a gate channel the lower row's
# nets come first, so that risers from above and below never overlap.
tracks = []
for k, pins in enumerate(channels):
    spans, sides = {}, {}
    for x, y, row, net, direct in pins:
        if direct:
            continue
        xs = spans.setdefault(net, [TRUNKS[net]] if net in TRUNKS else [])
        xs.append(x)
        sides.setdefault(net, set()).add(row)
    lower = min((pin[2] for pin in pins), key=STACK.index)
    group = {net: 1 if len(sides[net]) == 2 else 0 if lower in sides[net] else 2 for net in spans}
    used = []
    for rank in range(3):
        base = len(used)
        for net in sorted((net for net in spans if group[net] == rank),
                          key=lambda net: (round(min(spans[net]) - max(spans[net]), 3), min(spans[net]))):
            lo, hi = min(spans[net]) - 0.2, max(spans[net]) + 0.2

            # memory nets keep 2 um from quiet ones along a track and 1 um across
            def fits(track):
                for near in (track - 1, track, track + 1):
                    for a, b, other in used[near] if 0 <= near < len(used) else []:
                        clash = {kind(net), kind(other)} == {"quiet", "memory"}
                        if near != track and not clash:
                            continue
                        gap = (2.0 if clash else 0.4) if near == track else 1.0
                        if not (lo > b + gap or hi < a - gap):
                            return False
                return True

            track = next((track for track in range(base, len(used)) if fits(track)), None)
            if track is None:
                if not fits(len(used)):
                    used.append([])
                track = len(used)
                used.append([])
            used[track].append((lo, hi, net))
    index = {net: track for track, taken in enumerate(used) for lo, hi, net in taken}
    count = len(used)
    if isinstance(STACK[k], Tie):
        index = {net: count - 1 - track for net, track in index.items()}
    tracks.append([index, count, spans])

# heights, with the input row centred on y = 0
y = 0.0
ties = {}
for k, item in enumerate(STACK):
    if isinstance(item, Row):
        item.place(y)
        y += item.span()
    else:
        ties[k] = y
    if k < len(channels):
        index, count, spans = tracks[k]
        first = y + MARGIN["tie" if isinstance(item, Tie) else "row"]
        after = MARGIN["tie" if isinstance(STACK[k + 1], Tie) else "row"]
        tracks[k][1] = [first + i * PITCH for i in range(count)]
        y = first + max(count - 1, 0) * PITCH + after
shift = -INPUT.origin
for item in STACK:
    if isinstance(item, Row):
        item.origin += shift
ties = {k: at + shift for k, at in ties.items()}
for entry in tracks:
    entry[1] = [at + shift for at in entry[1]]

# metal4 crossings; the turned copy draws the partner's segment
present = {net for pins in channels for x, y, row, net, direct in pins if not direct} | \
          {net for tie in STACK if isinstance(tie, Tie) for net, left, right in tie.segments}
crossings = [(net, net if net in SHARED else PARTNER[net]) for net in CROSSINGS]
for net in present:
    if (net in SHARED or PARTNER.get(net) in present) and not any(net in pair for pair in crossings):
        raise SystemExit(f"{net} meets its partner across the axis but has no crossing")
heights = {net: PITCH * at if at is not None else snap(max(ties.values()) - 1.0)
           for net, at in CROSSINGS.items()}

# risers, buses and trunk landings; bs is drawn apart, as its copy differs
ends = {}
labels = {}
outside = []
for k, pins in enumerate(channels):
    index, ys, spans = tracks[k]
    risers = []
    for x, y, row, net, direct in pins:
        start = row.to_global(y)
        tie = ties.get(k, ties.get(k + 1))
        end = tie if direct else ys[index[net]]
        if net == "BS":
            outside.append((x, start, end, tie, row))
            risers.append((x, min(start, tie), max(start, tie), net))
            continue
        risers.append((x, min(start, end), max(start, end), net))
        wire("m1", x, start, x, end, RISER)
        if not direct:
            landing(x, end, "m1")
    for one in risers:
        for other in risers:
            if one[3] < other[3] and abs(one[0] - other[0]) < 0.5 and one[1] < other[2] + 0.3 and other[1] < one[2] + 0.3:
                raise SystemExit(f"risers of {one[3]} and {other[3]} meet at x = {one[0]:.2f}")
    for net, xs in spans.items():
        at = ys[index[net]]
        if net == "BS":
            ends.setdefault(net, []).append(at)
            continue
        # a lone landing is stretched to the least metal2 area
        left, right = min(xs), max(xs)
        if right - left < 0.4:
            left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
        wire("m2", left, at, right, at, BUS)
        if net in TRUNKS:
            landing(TRUNKS[net], at, "m2")
            ends.setdefault(net, []).append(at)
        labels.setdefault(net, ("m2", (left + right) / 2, at))

# devices, ties and n-wells
for item in STACK:
    if isinstance(item, Row):
        item.draw()
for k, at in ties.items():
    for net, left, right in STACK[k].segments:
        pcell("ptap1" if net == "VSS" else "ntap1", left, at - 0.5, w=right - left, l=1.0)
        box("m2", left + 0.23, at - 0.42, right - 0.23, at + 0.42)
        for step in range(int(right - left - 1.0) + 1):
            box("via1", left + 0.405 + step, at - 0.095, left + 0.595 + step, at + 0.095)
        if net in TRUNKS:
            if not left < TRUNKS[net] < right:
                raise SystemExit(f"the {net} trunk misses its tie")
            landing(TRUNKS[net], at, "m2")
            ends.setdefault(net, []).append(at)
        labels.setdefault(net, ("m2", left + 1.0, at))

# n-wells, joined halfway into the input row's gate channel
middle = sum(tracks[STACK.index(INPUT)][1]) / len(tracks[STACK.index(INPUT)][1])
box("nwell", edge(max(LOGIC_P.columns["p"]) + 1) - 0.6, middle, -AXIS, ties[STACK.index(LOGIC_P) + 1] + 0.9)
box("nwell", edge(max(INPUT.columns["p"]) + 1) - 0.6, ties[STACK.index(INPUT) - 1] - 0.9,
    edge(min(INPUT.columns["p"])) + 0.3, middle)

# trunks and crossings
for net, other in crossings:
    at = heights[net]
    ends[net].append(at)
    ends[other].append(-at)
for net, ys in ends.items():
    if net != "BS":
        wire("m3", TRUNKS[net], min(ys), TRUNKS[net], max(ys), BUS)
    labels[net] = ("m3", TRUNKS[net], (min(ys) + max(ys)) / 2)
for net, other in crossings:
    at = heights[net]
    wire("m4", TRUNKS[net], at, -TRUNKS[other], at, BUS)
    landing(TRUNKS[net], at, "m3")
    landing(TRUNKS[other], -at, "m3")

# bs, and its copy in the turned half. the copy is tied to vss at the far end
# of its trunk and takes the nmos dummy's drain; the pmos dummy's drain passes
# under it to its own tie. the latch then sees the same metal on either side.
bottom = min(ties.values())
ends["BS"].append(bottom)
for turn in (False, True):
    for x, start, end, tie, row in outside:
        wire("m2", x, end, TRUNKS["BS"], end, BUS, cell=top, turn=turn)
        landing(TRUNKS["BS"], end, "m2", cell=top, turn=turn)
        if turn and row is LOGIC_P:
            wire("m1", x, start, x, tie, RISER, cell=top, turn=True)
            box("m2", x - 0.19, end - BUS / 2, x + 0.19, end + BUS / 2, cell=top, turn=True)
        else:
            wire("m1", x, start, x, end, RISER, cell=top, turn=turn)
            landing(x, end, "m1", cell=top, turn=turn)
    wire("m3", TRUNKS["BS"], min(ends["BS"]), TRUNKS["BS"], max(ends["BS"]), BUS, cell=top, turn=turn)
landing(TRUNKS["BS"], bottom, "m2", cell=top, turn=True)

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, False, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(2, False, 0, 0)))

# port labels, the partners' on the turned half
for net in PORTS:
    if net in labels:
        layer, x, y = labels[net]
    else:
        layer, x, y = labels[PARTNER[net]]
        x, y = -x, -y
    x, y = snap(x), snap(y)
    pin_layer = ly.layer(LAYERS[layer][0], 2)
    top.shapes(pin_layer).insert(pya.DBox(x - BUS / 2, y - BUS / 2, x + BUS / 2, y + BUS / 2))
    top.shapes(pin_layer).insert(pya.DText(net, x, y))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/comparator.gds")
bbox = top.dbbox()
print(f"comparator {bbox.width():.1f} x {bbox.height():.1f} um")
