import klayout.db as db

# sizes: total width (um), length (um), fingers
SIZES = {
    "XMNC": (2.0, 0.13, 1), "XMPC": (2.5, 0.13, 2),
    "XMPT": (16.0, 0.13, 4),
    "XMPI": (8.0, 0.2, 4), "XMPR": (8.0, 0.2, 4),
    "XMPLI": (6.0, 0.13, 4), "XMPLR": (6.0, 0.13, 4),
    "XMNLI": (2.4, 0.13, 4), "XMNLR": (2.4, 0.13, 4),
    "XMNXI": (1.0, 0.13, 1), "XMNXR": (1.0, 0.13, 1),
    "XMNOI": (1.5, 0.13, 1), "XMNOR": (1.5, 0.13, 1),
    "XMNS": (0.3, 0.13, 1), "XMPS": (0.6, 0.13, 1),
    "XMNAI": (0.3, 0.13, 1), "XMPAI": (0.5, 0.13, 1),
    "XMNAR": (0.3, 0.13, 1), "XMPAR": (0.5, 0.13, 1),
    "XMPSA": (0.5, 0.13, 1), "XMPSB": (0.5, 0.13, 1), "XMNSA": (1.5, 0.13, 1), "XMNSB": (1.5, 0.13, 1),
    "XMPRA": (0.5, 0.13, 1), "XMPRB": (0.5, 0.13, 1), "XMNRA": (1.5, 0.13, 1), "XMNRB": (1.5, 0.13, 1),
    "XMPQA": (2.0, 0.13, 1), "XMPQB": (1.0, 0.13, 1), "XMNQA": (1.5, 0.13, 1), "XMNQB": (1.5, 0.13, 1),
    "XMPBA": (2.0, 0.13, 1), "XMPBB": (1.0, 0.13, 1), "XMNBA": (1.5, 0.13, 1), "XMNBB": (1.5, 0.13, 1),
}

# trim unit of weight 1: width, length; unit k is 2^k times as wide, in fingers of at most 1.2 um
TRIM = {"C": (0.15, 0.35), "B": (0.15, 0.13), "S": (0.15, 0.13)}

# kind, drain, gate, source
DEVICES = {
    "XMNC": ("n", "ckn", "ck", "vss"), "XMPC": ("p", "ckn", "ck", "vdd"),
    "XMPT": ("p", "tail", "ckn", "vdd"),
    "XMPI": ("p", "xi", "in", "tail"), "XMPR": ("p", "xr", "ref", "tail"),
    "XMPLI": ("p", "outi", "outr", "xi"), "XMPLR": ("p", "outr", "outi", "xr"),
    "XMNLI": ("n", "outi", "outr", "vss"), "XMNLR": ("n", "outr", "outi", "vss"),
    "XMNXI": ("n", "xi", "ckn", "vss"), "XMNXR": ("n", "xr", "ckn", "vss"),
    "XMNOI": ("n", "outi", "ckn", "vss"), "XMNOR": ("n", "outr", "ckn", "vss"),
    "XMNS": ("n", "t5n", "t5", "vss"), "XMPS": ("p", "t5n", "t5", "vdd"),
    "XMNAI": ("n", "ai", "outi", "vss"), "XMPAI": ("p", "ai", "outi", "vdd"),
    "XMNAR": ("n", "ar", "outr", "vss"), "XMPAR": ("p", "ar", "outr", "vdd"),
}
for gate, (a, b, output, mid) in {"S": ("outr", "ai", "set_n", "ns"), "R": ("outi", "ar", "reset_n", "nr"),
                               "Q": ("set_n", "qb", "q", "nq"), "B": ("reset_n", "q", "qb", "nqb")}.items():
    DEVICES.update({f"XMP{gate}A": ("p", output, a, "vdd"), f"XMP{gate}B": ("p", output, b, "vdd"),
                    f"XMN{gate}A": ("n", output, a, mid), f"XMN{gate}B": ("n", mid, b, "vss")})
for k in range(5):
    for side, node, cap, mid, sign in (("I", "xi", "ci", "mi", "t5n"), ("R", "xr", "cr", "mr", "t5")):
        DEVICES[f"XMC{side}{k}"] = ("n", f"{cap}_{k}", node, f"{cap}_{k}")
        DEVICES[f"XMB{side}{k}"] = ("n", f"{cap}_{k}", f"t{k}", f"{mid}_{k}")
        DEVICES[f"XMS{side}{k}"] = ("n", f"{mid}_{k}", sign, "vss")
        DEVICES[f"XMPB{side}{k}"] = ("p", f"{cap}_{k}", f"t{k}", "vdd")
        DEVICES[f"XMPS{side}{k}"] = ("p", f"{cap}_{k}", sign, "vdd")
        for unit in "CBS":
            w, l = TRIM[unit]
            SIZES[f"XM{unit}{side}{k}"] = (round(w * 2 ** k, 3), l, max(1, 2 ** k // 8))
        SIZES[f"XMPB{side}{k}"] = SIZES[f"XMPS{side}{k}"] = (0.15, 0.13, 1)

PITCH = 0.5
GAP = 0.3
# outi and outr run at the axis between the latch halves, xi and xr over the latch, away from them
TRUNKS = {"outi": -0.44, "outr": 0.44, "xi": -1.7, "xr": 1.7}
SPINE = 2.72
LATCH_GAP = 1.0
SUPPLY = {"n": "vss", "p": "vdd"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slicer")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25),
          "m1.pin": (8, 2), "m2.pin": (10, 2), "m3.pin": (30, 2)}
LAYERS = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# kit device cells
cells = {}


def device_cell(kind, w, l, ng):
    key = (kind, round(w, 3), round(l, 3), ng)
    if key not in cells:
        cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                  {"model": f"sg13_lv_{kind}mos", "w": f"{key[1]:g}u", "l": f"{key[2]:g}u", "ng": ng})
        shapes = {}
        for name in ("activ", "m1", "poly"):
            region = db.Region(cell.begin_shapes_rec(LAYERS[name])).merged()
            shapes[name] = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)
        strips, gates = shapes["m1"], shapes["poly"]
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind}mos w={w} l={l} ng={ng}: the kit cell has {len(strips)} contacted strips for {ng} fingers")
        body = db.DBox()
        for each in shapes["activ"]:
            body += each
        cells[key] = (cell, body, strips, gates)
    return cells[key]


class Piece:
    def __init__(self, name, part="", parts=1):
        self.device = name
        self.name = name + part
        self.kind, self.drain, self.gate, self.source = DEVICES[name]
        w, self.l, ng = SIZES[name]
        if parts == 2 and ng % 2 == 0:
            w, ng = w / 2, ng // 2
        elif parts == 2:
            w = w / 2
        self.w, self.ng = round(w, 3), ng
        self.cell, self.body, self.strips, self.gates = device_cell(self.kind, self.w, self.l, self.ng)
        self.width = self.body.width()


def pair(first, second, turned=""):
    # halves in the order first, second, second, first; turned picks which strips face each other
    return [(Piece(first, ".a", 2), turned == first), (Piece(second, ".a", 2), turned == second),
            (Piece(second, ".b", 2), turned != second), (Piece(first, ".b", 2), turned != first)]


class Half:
    # one row of pieces; local y runs from the devices' edge toward the supply band
    def __init__(self, name, kind, flipped, sd_lanes, gate_lanes):
        self.name, self.kind, self.flipped = name, kind, flipped
        self.sd_lanes, self.gate_lanes = sd_lanes, gate_lanes
        self.placed = []
        self.base = None

    def add(self, piece, center, mirrored=False):
        piece.center, piece.mirrored, piece.half = snap(center), mirrored, self
        self.placed.append(piece)
        return piece

    def y(self, local):
        return self.base - local if self.flipped else self.base + local

    def local(self, y):
        return self.base - y if self.flipped else y - self.base

    def x(self, piece, local):
        return piece.center + piece.width / 2 - local if piece.mirrored else piece.center - piece.width / 2 + local

    @property
    def top(self):
        return max(piece.body.top for piece in self.placed)

    @property
    def poly_top(self):
        return max(gate.top for piece in self.placed for gate in piece.gates)

    @property
    def left(self):
        return min(piece.center - piece.width / 2 for piece in self.placed)

    @property
    def right(self):
        return max(piece.center + piece.width / 2 for piece in self.placed)

    def band_edge(self):
        lanes = len(self.sd_lanes)
        return snap(max(0.15 + PITCH * (lanes - 1) + 0.325, self.top + 0.35))

    def gate_extent(self):
        return 0.35 + PITCH * (len(self.gate_lanes) - 1) + 0.3


def centered(pieces, spine=0.0):
    widths = [piece.width for piece, _ in pieces]
    half = len(pieces) // 2
    if spine and len(pieces) % 2 == 0:
        right = columns_from(spine / 2, widths[half:], 1)
        return [-x for x in right[::-1]] + right
    total = sum(widths) + GAP * (len(pieces) - 1)
    x, centers = -total / 2, []
    for width in widths:
        centers.append(x + width / 2)
        x += width + GAP
    return centers


def columns_from(start, widths, direction):
    centers, x = [], start
    for width in widths:
        centers.append(x + direction * width / 2)
        x += direction * (width + GAP)
    return centers


# input pair with the tail between its halves
U1 = Half("U1", "p", True, [["tail"], ["vdd"], ["xi"], ["vdd"], ["xr"]], [["in"], ["ckn"], ["ref"]])
row = [(Piece("XMPI", ".a", 2), False), (Piece("XMPR", ".a", 2), False), (Piece("XMPT"), False),
       (Piece("XMPR", ".b", 2), True), (Piece("XMPI", ".b", 2), True)]
for (piece, mirrored), center in zip(row, centered(row)):
    U1.add(piece, center, mirrored)

# latch and logic, pmos over nmos in mirrored columns
# ar runs beside outi and ai beside outr, so each follows the output beside it once the latch tips.
# q and qb are kept two lanes away, because beside the outputs they turned the first decision after
# power-up while the set-reset latch was still settling.
L1 = Half("L1", "p", False, [["vdd"], ["outi", "t5n", "qb", "ar", "reset_n", "set_n", "ai", "q", "ckn"], ["xi"], ["vdd"], ["xr"], ["outr"]],
          [["qb"], ["ar"], ["outi", "set_n"], ["t5"], ["outr", "reset_n"], ["ai"], ["q"], ["ckn"], ["vss"]])
U2 = Half("U2", "n", True, [["vss"], ["outi", "t5n", "qb", "ar", "reset_n", "set_n", "ai", "q", "ckn"], ["vss"],
                           ["outr", "nqb", "nr", "ns", "nq"]], None)
# the integration nodes face each other in the pmos pair, the outputs in the nmos pair
latch_p, latch_n = pair("XMPLI", "XMPLR", "XMPLI"), pair("XMNLI", "XMNLR", "XMNLR")
LOGIC = [("AI", "AR"), ("RA", "SA"), ("RB", "SB"), ("BA", "QA"), ("BB", "QB"), ("S", "C")]
columns = {}
for (p, mirrored), (n, _), center in zip(latch_p, latch_n, centered(latch_p, SPINE)):
    L1.add(p, center, mirrored)
    U2.add(n, center, mirrored)
latch_edge = max(piece.center + piece.width / 2 for piece in L1.placed)
pieces = [[(Piece("XMP" + tag), Piece("XMN" + tag)) for tag in pair_tags] for pair_tags in LOGIC]
widths = [max(piece.width for both in column for piece in both) for column in pieces]
# output resets beside the latch nmos, so outi and outr end at the latch rows,
# and the logic beyond them with the gates on outi and outr nearest
resets = {}
for direction, name in ((-1, "XMNOI"), (1, "XMNOR")):
    piece = Piece(name)
    resets[name] = (piece, direction * (latch_edge + GAP + piece.width / 2), direction > 0)
reset_width = max(piece.width for piece, _, _ in resets.values()) + GAP
for direction, side in ((-1, 0), (1, 1)):
    for index, center in enumerate(columns_from(direction * (latch_edge + reset_width + LATCH_GAP), widths, direction)):
        p, n = pieces[index][side]
        columns[LOGIC[index][side]] = (L1.add(p, center, direction > 0), U2.add(n, center, direction > 0))
# last in the row, as they have no pmos partner and reach their gate lane on their own
for piece, center, mirrored in resets.values():
    U2.add(piece, center, mirrored)

# integration node resets, interleaved about the axis
L2 = Half("L2", "n", False, [["vss"], ["xi"], ["vss"], ["xr"]], [["ckn"]])
row = pair("XMNXI", "XMNXR")[:2]
row = row + [(Piece(piece.device, ".b", 2), not mirrored) for piece, mirrored in row[::-1]]
for (piece, mirrored), center in zip(row, centered(row, SPINE)):
    L2.add(piece, center, mirrored)

# trim arrays, the ref side a mirror image of the in side
AXIS_GAP = SPINE / 2 + 0.05
# each column leaves room beside it for the trunk of its channel node
TRUNK_ROOM = 0.4
C1 = Half("C1", "n", True, None, [["xi", "xr"]])
B1 = Half("B1", "n", False, None, [["t0"], ["t1"], ["t2"], ["t3"]])
S1 = Half("S1", "n", True, [["mi_0", "mi_1", "mi_2", "mi_3", "mr_0", "mr_1", "mr_2", "mr_3"]], [["t5n"], ["t5"]])
S4 = Half("S4", "n", False, [["mi_4", "mr_4"]], [["t5n"], ["t5"]])
B4 = Half("B4", "n", False, None, [["t4"]])
C4 = Half("C4", "n", True, None, [["xi", "xr"]])
CAPS = [f"ci_{k}" for k in range(5)] + [f"cr_{k}" for k in range(5)]
PA = Half("PA", "p", True, [CAPS], [[f"t{k}"] for k in range(5)])
PB = Half("PB", "p", False, [CAPS], [["t5n"], ["t5"]])
# rows of each kind of device, for units 0 to 3 and for unit 4
ROWS = {"C": (C1, C4), "B": (B1, B4), "S": (S1, S4), "PB": (PA, PA), "PS": (PB, PB)}
# the largest unit nearest the axis, as it has rows of its own
ORDER = [4, 0, 1, 2, 3]
trim = {}
cap_trunks = {}
for side, direction in (("I", -1), ("R", 1)):
    sets = [[Piece(f"XM{unit}{side}{k}") for unit in ROWS] for k in ORDER]
    widths = [max(piece.width for piece in pieces) + TRUNK_ROOM for pieces in sets]
    for k, width, pieces, center in zip(ORDER, widths, sets, columns_from(direction * AXIS_GAP, widths, direction)):
        center -= direction * TRUNK_ROOM / 2
        cap_trunks[side, k] = center + direction * (width + GAP) / 2
        for unit, piece in zip(ROWS, pieces):
            trim[piece.name] = ROWS[unit][k == 4].add(piece, center, direction > 0)

# the joined lanes between the trim rows that face each other
JOINED_SD = {("C1", "B1"): [[f"ci_{k}" for k in range(4)] + [f"cr_{k}" for k in range(4)],
                            [f"mi_{k}" for k in range(4)] + [f"mr_{k}" for k in range(4)]],
             ("C4", "B4"): [["ci_4", "cr_4"], ["mi_4", "mr_4"]]}
# both gate lanes of the trim capacitors right below the resets, so xi and xr stay short
STACK = [(U1, L1, "ntap"), (U2, L2, "ptap"), (C4, B4, None), (C1, B1, None), (S1, S4, "ptap"), (PA, PB, "ntap")]
halves = [half for upper, lower, _ in STACK for half in (upper, lower)]
banded = {half.name: bool(band) for upper, lower, band in STACK for half in (upper, lower)}

# wires of the in and ref sides are drawn as mirror images, and one-sided wires beside them reach
# both sides, because 1.4 fF more on xi than on xr came from a clock lane running to one side only
BALANCED = [("xi", "xr"), ("outi", "outr"), ("in", "ref")]
MATCHED = {net for nets in BALANCED for net in nets}
BOTH_SIDES = {("U1.g", "ckn"), ("L1.g", "ckn"), ("L2.g", "ckn"), ("S1.g", "t5n"), ("S1.g", "t5"), ("S4.g", "t5n"), ("S4.g", "t5"),
              ("PB.g", "t5n"), ("PB.g", "t5")}


class Lane:
    def __init__(self, zone, y, nets, half=None):
        self.zone, self.y, self.nets, self.half = zone, snap(y), nets, half
        self.points = {net: [] for net in nets}
        self.vias = []

    def touch(self, net, x):
        self.points[net].append(x)


lanes = {}
bands = {}

# vertical placement, from the top down
cursor = 0.0
previous = None
for upper, lower, band in STACK:
    if upper is U2:
        # the latch gates meet between L1 and U2, with the lanes of both rows between them
        count = len(previous.gate_lanes)
        upper.base = previous.base - 0.35 - PITCH * (count + 1) - 0.35
        lanes[previous.name + ".g"] = [Lane(previous.name + ".g", previous.base - 0.35 - PITCH * (j + 1), nets, previous)
                                       for j, nets in enumerate(previous.gate_lanes)]
    else:
        if previous is not None:
            cursor = previous.base - previous.gate_extent()
        upper.base = cursor - upper.gate_extent()
    if band:
        middle = upper.base - upper.band_edge() - 0.18
        lower.base = middle - lower.band_edge() - 0.18
        bands[upper.name] = (band, middle, min(upper.left, lower.left), max(upper.right, lower.right))
        for half in (upper, lower):
            count = len(half.sd_lanes)
            lanes[half.name + ".sd"] = [Lane(half.name + ".sd", half.y(half.band_edge() - 0.325 - PITCH * (count - 1 - j)), nets, half)
                                        for j, nets in enumerate(half.sd_lanes)]
    else:
        joined = JOINED_SD[upper.name, lower.name]
        # the lanes sit below the upper row, as the lower row's strips would cross the upper row's otherwise
        first = snap(upper.top + 0.33)
        span = max(first + PITCH * (len(joined) - 1) + 0.33 + lower.top, upper.poly_top + lower.poly_top + 0.18)
        lower.base = upper.base - snap(span)
        shared = [Lane(upper.name + ".sd", upper.base - first - PITCH * j, nets) for j, nets in enumerate(joined)]
        lanes[upper.name + ".sd"] = lanes[lower.name + ".sd"] = shared
    for half in (upper, lower):
        if half.gate_lanes is not None and half is not L1:
            lanes[half.name + ".g"] = [Lane(half.name + ".g", half.y(-0.35 - PITCH * j), nets) for j, nets in enumerate(half.gate_lanes)]
    previous = lower
lanes["U2.g"] = lanes["L1.g"]


def lane_of(zone, net):
    found = [lane for lane in lanes[zone] if net in lane.nets]
    if len(found) != 1:
        raise RuntimeError(f"{net} has {len(found)} lanes in {zone}")
    return found[0]


def via1(x, y):
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square("via1", x, y, 0.19)


def land(lane, net, x):
    # a strip close to other vias of its net on the lane is bridged to them on metal1
    if any(abs(other - x) < 0.41 and name != net for other, name in lane.vias):
        raise RuntimeError(f"{net} lands too close to another net in {lane.zone}")
    near = [other for other, name in lane.vias if abs(other - x) < 0.52 and name == net]
    if near:
        box("m1", min(near + [x]) - 0.105, lane.y - 0.145, max(near + [x]) + 0.105, lane.y + 0.145)
    else:
        via1(x, lane.y)
        lane.vias.append((x, net))
    lane.touch(net, x)


def via2(x, y):
    square("via2", x, y, 0.19)


# devices, gates and drains
for half in halves:
    for piece in half.placed:
        rotation, mirror = {(False, False): (0, False), (True, False): (2, True),
                            (False, True): (0, True), (True, True): (2, False)}[piece.mirrored, half.flipped]
        origin = piece.center + piece.width / 2 if piece.mirrored else piece.center - piece.width / 2
        top.insert(db.DCellInstArray(piece.cell.cell_index(), db.DTrans(rotation, mirror, snap(origin), snap(half.base))))

        # poly bar and contact below the fingers
        gx = [half.x(piece, g.left) for g in piece.gates] + [half.x(piece, g.right) for g in piece.gates]
        for g in piece.gates:
            if g.bottom > -0.2:
                box("poly", half.x(piece, g.left), half.y(g.bottom), half.x(piece, g.right), half.y(-0.2))
        left_edge, right_edge = min(gx), max(gx)
        if right_edge - left_edge < 0.3:
            left_edge, right_edge = piece.center - 0.15, piece.center + 0.15
        box("poly", left_edge, half.y(-0.2), right_edge, half.y(-0.5))
        square("cont", piece.center, half.y(-0.35), 0.16)
        square("m1", piece.center, half.y(-0.35), 0.31)
        piece.pad = (piece.center, half.y(-0.35))
        if half not in (L1, U2):
            lane = lane_of(half.name + ".g", piece.gate)
            box("m1", piece.center - 0.105, half.y(-0.35), piece.center + 0.105, lane.y)
            land(lane, piece.gate, piece.center)

        # source and drain strips up to their lanes or the band
        for index, strip in enumerate(piece.strips):
            net = piece.source if index % 2 == 0 else piece.drain
            x = half.x(piece, (strip.left + strip.right) / 2)
            if banded[half.name] and net == SUPPLY[half.kind]:
                end = half.band_edge() + 0.1
                box("m1", x - 0.08, half.y(strip.bottom), x + 0.08, half.y(end))
                for lane in lanes[half.name + ".sd"]:
                    if net in lane.nets:
                        land(lane, net, x)
                continue
            lane = lane_of(half.name + ".sd", net)
            reach = half.local(lane.y)
            if net in MATCHED and banded[half.name]:
                # run every matched strip past all the matched lanes, so each crosses the same wires
                reach = max(half.local(other.y) for other in lanes[half.name + ".sd"] if MATCHED & set(other.nets))
            end = max(strip.top, reach + 0.145)
            box("m1", x - 0.08, half.y(strip.bottom), x + 0.08, half.y(end))
            land(lane, net, x)
            if end - strip.bottom < 0.6:
                # a short strip needs a wider landing for the metal1 area rule
                box("m1", x - 0.165, lane.y - 0.145, x + 0.165, lane.y + 0.145)

# gates that meet between the latch rows
# output resets
for n in U2.placed[len(L1.placed):]:
    lane = lane_of("L1.g", n.gate)
    box("m1", n.center - 0.105, n.pad[1], n.center + 0.105, lane.y)
    land(lane, n.gate, n.center)
for p, n in zip(L1.placed, U2.placed):
    if abs(p.center - n.center) > 1e-6 or p.gate != n.gate:
        raise RuntimeError(f"{p.name} and {n.name} do not share a gate column")
    box("m1", p.center - 0.105, p.pad[1], p.center + 0.105, n.pad[1])
    for lane in [lane for lane in lanes["L1.g"] if p.gate in lane.nets]:
        land(lane, p.gate, p.center)

# supply bands, with a metal2 strip over each that the lanes beside it see
for owner, (kind, middle, x1, x2) in bands.items():
    x1, x2 = x1 - 0.1, x2 + 0.1
    box("activ", x1, middle - 0.18, x2, middle + 0.18)
    count = int((x2 - x1 - 0.2) // 0.34)
    # on the grid, so no rounded pair of contacts closes below their spacing
    start = snap((x1 + x2) / 2 - (count - 1) * 0.34 / 2)
    for j in range(count):
        square("cont", start + j * 0.34, middle, 0.16)
    if kind == "ptap":
        box("psd", x1 - 0.03, middle - 0.21, x2 + 0.03, middle + 0.21)
    box("m1", x1, middle - 0.18, x2, middle + 0.18)
    box("m2", x1, middle - 0.1, x2, middle + 0.1)
    count = int((x2 - x1) // 2.0)
    for j in range(count + 1):
        square("via1", x1 + 0.2 + j * (x2 - x1 - 0.4) / count, middle, 0.19)

# wells and implants of the pmos rows
for upper, lower, kind in STACK:
    if kind != "ntap":
        continue
    owner = bands[upper.name]
    x1, x2 = owner[2] - 0.1 - 0.31, owner[3] + 0.1 + 0.31
    box("nwell", x1, upper.base + 0.31, x2, lower.base - 0.31)
    for half in (upper, lower):
        box("psd", half.left - 0.18, half.y(-0.3), half.right + 0.18, half.y(half.top + 0.3))


# trunks on metal3
trunks = []


def trunk(net, x, zones, extent=()):
    x = snap(x)
    ys = list(extent)
    for zone in zones:
        if zone.endswith(".band"):
            y = bands[zone[:-5]][1]
        else:
            lane = lane_of(zone, net)
            lane.touch(net, x)
            y = lane.y
        via2(x, y)
        ys.append(y)
    y1, y2 = min(ys) - 0.145, max(ys) + 0.145
    for other, ox, oy1, oy2 in trunks:
        if other != net and abs(ox - x) < 0.41 and oy1 < y2 + 0.21 and y1 < oy2 + 0.21:
            raise RuntimeError(f"trunks {net} and {other} collide at x={x:.3f}")
    trunks.append((net, x, y1, y2))
    box("m3", x - 0.1, y1, x + 0.1, y2)
    return min(ys), max(ys)


def trunk_pair(a, b, zones):
    # both drawn to the same length, and the lower end returned for the vss trunk between them
    ys = [lane_of(zone, net).y for zone in zones for net in (a, b)]
    for net in (a, b):
        trunk(net, TRUNKS[net], zones, (min(ys), max(ys)))
    return [min(ys)]


def strip_x(piece, net):
    half = piece.half
    for index, strip in enumerate(piece.strips):
        if (piece.source if index % 2 == 0 else piece.drain) == net:
            return half.x(piece, (strip.left + strip.right) / 2)
    raise RuntimeError(f"{piece.name} has no strip on {net}")


logic = ("L1.sd", "L1.g", "U2.sd")
trunk("ckn", strip_x(columns["C"][1], "ckn"), ["U1.g", "L1.sd", "L1.g", "U2.sd", "L2.g"])
trunk("t5n", strip_x(columns["S"][1], "t5n"), ["L1.sd", "U2.sd", "S1.g", "S4.g", "PB.g"])
trunk("t5", columns["S"][1].center - 0.25, ["L1.g", "S1.g", "S4.g", "PB.g"])
for tag, net in (("AR", "ar"), ("RA", "reset_n"), ("BA", "qb"), ("AI", "ai"), ("SA", "set_n"), ("QA", "q")):
    trunk(net, strip_x(columns[tag][1], net), logic)
outputs = trunk_pair("outi", "outr", ["L1.sd", "L1.g", "U2.sd"])
trunk("vss", 0.0, ["U2.band", "L1.g", "S1.band"], outputs)
trunk_pair("xi", "xr", ["U1.sd", "L1.sd", "L2.sd", "C1.g", "C4.g"])
for side, direction in (("i", -1), ("r", 1)):
    for k in range(5):
        switch = trim[f"XMB{side.upper()}{k}"]
        zones = ["C1.sd", "S1.sd"] if k < 4 else ["S4.sd", "B4.sd"]
        trunk(f"m{side}_{k}", switch.center, zones)
        trunk(f"c{side}_{k}", cap_trunks[side.upper(), k], ["C1.sd" if k < 4 else "B4.sd", "PA.sd", "PB.sd"])
edge = max(cap_trunks.values())
for k in range(4):
    trunk(f"t{k}", edge + 0.5 + 0.5 * k, ["B1.g", "PA.g"])
# t4 drops beside the axis, as a lane out to the edge would run along xr only
trunk("t4", 0.55, ["B4.g", "PA.g"])

# vdd of the pull-up rows, from the input pair's band along the left edge
rail = min(other[1] for other in trunks) - 0.55
for owner in ("U1", "PA"):
    box("m2", rail - 0.145, bands[owner][1] - 0.1, bands[owner][2], bands[owner][1] + 0.1)
trunk("vdd", rail, ["U1.band", "PA.band"])

# lanes on metal2
for zone_lanes in {id(v): v for v in lanes.values()}.values():
    reach = {}
    for lane in zone_lanes:
        for net, xs in lane.points.items():
            if not xs:
                raise RuntimeError(f"{net} has an unused lane in {lane.zone}")
            span = [min(xs) - 0.145, max(xs) + 0.145]
            if lane.half and net in SUPPLY.values():
                span = [lane.half.left, lane.half.right]
            if (lane.zone, net) in BOTH_SIDES:
                span = [min(span[0], -span[1]), max(span[1], -span[0])]
            reach[lane, net] = span
    for a, b in BALANCED:
        for lane_a in zone_lanes:
            for lane_b in zone_lanes:
                if (lane_a, a) in reach and (lane_b, b) in reach:
                    span_a, span_b = reach[lane_a, a], reach[lane_b, b]
                    left, right = min(span_a[0], -span_b[1]), max(span_a[1], -span_b[0])
                    reach[lane_a, a], reach[lane_b, b] = [left, right], [-right, -left]
    for lane in zone_lanes:
        spans = []
        for net in lane.nets:
            x1, x2 = reach[lane, net]
            if x2 - x1 < 0.74:
                x1, x2 = (x1 + x2) / 2 - 0.37, (x1 + x2) / 2 + 0.37
            spans.append((x1, x2, net))
        spans.sort()
        for (a1, a2, net_a), (b1, b2, net_b) in zip(spans, spans[1:]):
            if b1 < a2 + 0.21:
                raise RuntimeError(f"{net_a} and {net_b} collide in a lane of {lane.zone}")
        for x1, x2, net in spans:
            box("m2", x1, lane.y - 0.1, x2, lane.y + 0.1)
        lane.spans = {net: (x1, x2) for x1, x2, net in spans}


# port labels
def label(net, layer, x, y):
    top.shapes(LAYERS[layer + ".text"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
    square(layer + ".pin", x, y, 0.16)


for net, zone in (("in", "U1.g"), ("ref", "U1.g"), ("t0", "B1.g"), ("t1", "B1.g"), ("t2", "B1.g"), ("t3", "B1.g"),
                  ("t4", "B4.g"), ("t5", "S4.g"), ("q", "L1.g"), ("qb", "L1.g")):
    lane = lane_of(zone, net)
    x1, x2 = lane.spans[net]
    label(net, "m2", x2 - 0.2, lane.y)
label("ck", "m1", columns["C"][0].center, (columns["C"][0].pad[1] + columns["C"][1].pad[1]) / 2)
for owner, net in (("U1", "vdd"), ("U2", "vss")):
    kind, middle, x1, x2 = bands[owner]
    label(net, "m2", x1 + 0.2, middle)

layout.write(out)
