import klayout.db as db

# capacitor tiles, top row first: C the miller capacitor, D the mirror's capacitor to vdd, F the output filter,
# B the sink gate's filter; each group joined to its neighbours, with its exits at the left or below
TILES = """
D D D . B B B B
D D F F F F F F
D D F F F F F F
C C F F F F F F
C C F F F F F F
C C F F F F F F
C C F F F F F F
"""
PLATES = {"C": ("d1", "o"), "D": ("d2", "vdd"), "F": ("vcan", "vss"), "B": ("vbf", "vss")}
TILE, TILE_PITCH = 26.0, 30.0

# device rows, bottom to top: (model, w, l, fingers, gate, drain, source) for each letter of the row's pattern;
# D is a dummy tied off to the row's supply
ROWS = [
    ("nmos", "X T D", {"X": ("3u", "10u", 3, "nb", "nb", "vss"), "T": ("10u", "10u", 10, "nb", "tail", "vss")}),
    # the sink gate's mirror in two halves a side, crossed over two rows
    ("nmos", "D R M D", {"R": ("25u", "2u", 25, "iref", "iref", "vss"), "M": ("25u", "2u", 25, "vbf", "o", "vss")}),
    ("nmos", "D M R B D", {"R": ("25u", "2u", 25, "iref", "iref", "vss"), "M": ("25u", "2u", 25, "vbf", "o", "vss"),
                           "B": ("1u", "2u", 1, "iref", "pb", "vss")}),
    ("pmos", "D P C D", {"P": ("25u", "4u", 25, "pb", "pb", "vdd"), "C": ("1u", "4u", 1, "pb", "nb", "vdd")}),
    ("pmos", "D P D", {"P": ("25u", "4u", 25, "pb", "pb", "vdd")}),
    ("pmos", "D S D", {"S": ("200u", "0.5u", 20, "d1", "o", "vdd")}),
    # the mirror's two stacks of four interleaved about the middle, each level of one stack beside the other's
    ("pmos", "D A1 B1 B2 A2 A3 B3 B4 A4 D", {
        "A1": ("2.5u", "10u", 1, "d2", "d1", "s3a"), "A2": ("2.5u", "10u", 1, "d2", "s3a", "s3b"),
        "A3": ("2.5u", "10u", 1, "d2", "s3b", "s3c"), "A4": ("2.5u", "10u", 1, "d2", "s3c", "vdd"),
        "B1": ("2.5u", "10u", 1, "d2", "d2", "s4a"), "B2": ("2.5u", "10u", 1, "d2", "s4a", "s4b"),
        "B3": ("2.5u", "10u", 1, "d2", "s4b", "s4c"), "B4": ("2.5u", "10u", 1, "d2", "s4c", "vdd")}),
]
DUMMY = {"nmos": ("vss", "vss", "vss"), "pmos": ("vdd", "vdd", "vdd")}

# sense dividers: the two sides' units interleaved in pairs about the middle, the low-pass units at the ends,
# dummies outside; then the output filter's and the sink gate filter's resistors
RESISTORS = "D L P N N P P N N P P N N P P N N P P N L D . F G"
CHAINS = {"P": "senp p1 p2 p3 mp p5 p6 p7 p8 vss", "N": "senn n1 n2 n3 mn n5 n6 n7 n8 vss"}
SINGLES = {"L": [("mp", "inp"), ("mn", "inn")], "D": [("vss", "vss"), ("vss", "vss")], "F": [("o", "vcan")],
           "G": [("iref", "vbf")]}
SIZES = {"F": ("2u", "30u"), "G": ("0.5u", "100u")}
UNIT = ("2u", "106u")
SMALL = 16.0

# vertical metal3 lines on the left that every block reaches on its own level
SPINES = "vss vdd vcan o d1 d2 vbf iref pb nb tail inp inn"
PORTS = "vss vdd vcan iref d1 d2 tail inp inn"
SPINE_PITCH, SPINE_WIDTH = 1.6, 0.8

TRACK, TRACK_PITCH = 0.4, 0.8
GAP = 0.8
ROW_SPACE = 4.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0)}
STACKS = {"poly": ("GatPoly", "Metal1"), "m12": ("Metal1", "Metal2"), "m23": ("Metal2", "Metal3"),
          "m35": ("Metal3", "Metal5"), "m3t": ("Metal3", "TopMetal1"), "m2t": ("Metal2", "TopMetal1"),
          "m25": ("Metal2", "Metal5"), "m24": ("Metal2", "Metal4"), "m34": ("Metal3", "Metal4")}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("offset_amplifier")
variants = {}
ends = {}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, purpose=0):
    number = LAYERS[name][0]
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(number, purpose)).insert(box)
    return box


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def put(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))


def boxes(cell, name, x, y):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu).moved(x, y) for p in region.each()), key=lambda b: (b.left, b.bottom))


def via(kind, x, y, columns=1, rows=1):
    bottom, upper = STACKS[kind]
    put(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def reach(net, y, x):
    """Note that net has a horizontal piece at y ending at x, for its spine."""
    ends.setdefault(net, []).append((y, x))


def assign(wires):
    """Levels for horizontal wires (net, left, right): the lowest level that no earlier wire overlaps."""
    levels = []
    for net, left, right in sorted(wires, key=lambda w: (w[1], w[0])):
        for level in levels:
            if all(right + 1.0 < a or left - 1.0 > b for _, a, b in level):
                level.append((net, left, right))
                break
        else:
            levels.append([(net, left, right)])
    return [(net, left, right, index) for index, level in enumerate(levels) for net, left, right in level]


# capacitor tiles
def tiles():
    rows = [line.split() for line in TILES.strip().splitlines()]
    cell = pcell("cmim", w=f"{TILE}u", l=f"{TILE}u")
    grid_of = {}
    for r, line in enumerate(rows):
        for c, letter in enumerate(line):
            if letter != ".":
                x, y = c * TILE_PITCH, (len(rows) - 1 - r) * TILE_PITCH
                put(cell, x, y)
                grid_of[(r, c)] = (letter, x, y)
    # neighbours of one group share both plates: a bar on metal5 and one on topmetal1 across each gap
    for (r, c), (letter, x, y) in grid_of.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = grid_of.get((r + dr, c + dc))
            if other and other[0] == letter or (other and PLATES[other[0]][1] == PLATES[letter][1] and dr):
                ox, oy = other[1], other[2]
                if dc:
                    rect("metal5", x + TILE, y + 4, ox, y + TILE - 4)
                else:
                    rect("metal5", x + 4, oy + TILE, x + TILE - 4, y)
                if other[0] == letter:
                    if dc:
                        rect("topmetal1", x + TILE - 1, y + 8, ox + 1, y + TILE - 8)
                    else:
                        rect("topmetal1", x + 8, oy + TILE - 1, x + TILE - 8, y + 1)
    height = len(rows) * TILE_PITCH
    # exits: the left column's groups straight to the spines, the filter's plates below the array, the sink
    # gate filter's top plate above it
    for (r, c), (letter, x, y) in grid_of.items():
        top_net, bottom_net = PLATES[letter]
        if c == 0 and (r == 1 or r == 3):
            rect("topmetal1", -0.1, y + 17, x + 1, y + 21)
            reach(top_net, ("topmetal1", y + 19, 4.0), 0.0)
            rect("metal5", -0.1, y + 3, x, y + 7)
            reach(bottom_net, ("metal5", y + 5, 4.0), 0.0)
        if letter == "F" and r == len(rows) - 1:
            rect("metal5", x + 8, -6, x + TILE - 8, y)
            rect("topmetal1", x + 10, -14, x + TILE - 10, y + 1)
        if letter == "B" and r == 0:
            rect("topmetal1", x + 10, y + TILE - 1, x + TILE - 10, height + 6)
    right = max(x for _, x, _ in grid_of.values()) + TILE
    rect("metal5", -0.1, -8, right - 8, -4)
    reach("vss", ("metal5", -6, 4.0), 0.0)
    rect("topmetal1", -0.1, -16, right - 10, -12)
    reach("vcan", ("topmetal1", -14, 4.0), 0.0)
    rect("topmetal1", -0.1, height + 4, right - 10, height + 8)
    reach("vbf", ("topmetal1", height + 6, 4.0), 0.0)
    return height + 10


# device rows
def dummy(devices, kind):
    """One finger of the row's first device, tied off."""
    w, l, fingers = next(iter(devices.values()))[:3]
    return (f"{float(w[:-1]) / fingers:g}u", l, 1) + DUMMY[kind]


def device_row(kind, pattern, devices, base):
    """A row whose lowest track sits above base; returns the top of its gate tracks and its width."""
    model = f"sg13_lv_{kind}"
    found = [devices.get(letter) or dummy(devices, kind) for letter in pattern.split()]
    y0 = base + 2.0 + TRACK_PITCH * len({net for device in found for net in device[4:]})
    x, placed = 0.0, []
    for letter in pattern.split():
        w, l, fingers, gate, drain, source = devices.get(letter) or dummy(devices, kind)
        cell = pcell(kind, model=model, w=w, l=l, ng=str(fingers))
        activ = boxes(cell, "activ", 0, 0)[0]
        put(cell, x - activ.left, y0)
        strips = [b for b in boxes(cell, "metal1", x - activ.left, y0) if b.height() > 0.2]
        gates = boxes(cell, "poly", x - activ.left, y0)
        nets = [source if i % 2 == 0 else drain for i in range(len(strips))]
        placed.append((gate, gates, list(zip(nets, strips))))
        x += activ.width() + GAP
    height = max(s.top for _, _, pairs in placed for _, s in pairs) - y0
    supply = DUMMY[kind][0]

    # strips down to their tracks, the supply's lowest, over the row's tap
    order = [supply] + [n for _, _, pairs in placed for n, _ in pairs if n != supply]
    nets = list(dict.fromkeys(order))
    level = {net: y0 - 1.0 - TRACK_PITCH * (len(nets) - 1 - i) for i, net in enumerate(nets)}
    level[supply] = y0 - 1.0 - TRACK_PITCH * len(nets)
    spans = {}
    for _, _, pairs in placed:
        for net, strip in pairs:
            cx = (strip.left + strip.right) / 2
            rect("metal1", strip.left, level[net], strip.right, strip.bottom + 0.1)
            via("m12", cx, level[net])
            spans.setdefault(net, [cx, cx])
            spans[net][1] = max(spans[net][1], cx)
    # gates joined by a poly bar over their fingers, a contact at each end, up to the gate tracks
    gate_nets = list(dict.fromkeys(g for g, _, _ in placed))
    above = {net: y0 + height + 1.2 + TRACK_PITCH * i for i, net in enumerate(gate_nets)}
    for gate, fingers, _ in placed:
        edge = fingers[0].top
        rect("poly", fingers[0].left, edge - 0.05, fingers[-1].right, edge + 0.35)
        for finger in (fingers[0], fingers[-1]):
            cx = (finger.left + finger.right) / 2
            via("poly", cx, edge + 0.2)
            rect("metal1", cx - 0.13, edge + 0.12, cx + 0.13, above[gate])
            via("m12", cx, above[gate])
            spans.setdefault(("gate", gate), [cx, cx])
            spans[("gate", gate)][1] = max(spans[("gate", gate)][1], cx)
    spans[supply] = [spans.get(supply, [0.0])[0], x - GAP]
    for key, (left, right) in spans.items():
        net, y = (key[1], above[key[1]]) if isinstance(key, tuple) else (key, level[key])
        start = 0.0 if net in SPINES.split() else left
        rect("metal2", start - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
        if net in SPINES.split():
            reach(net, ("metal2", y, TRACK), 0.0)

    # the row's tap under its supply track, and the well of a pmos row around both
    bottom = level[supply]
    width = x - GAP
    tap = pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{width:.2f}u", l="1u")
    tap_y = bottom - 0.5
    put(tap, 0, tap_y)
    if kind == "pmos":
        rect("nwell", -0.6, tap_y - 0.6, width + 0.6, y0 + height + 0.6)
    return y0 + height + 1.2 + TRACK_PITCH * len(gate_nets), width


# resistors
def resistor_array(x0, y0):
    """The resistor row from (x0, y0); its nets reach the spines on metal4, over the device rows."""
    letters = RESISTORS.split()
    heads, pitch = [], 3.2
    singles = {k: list(v) for k, v in SINGLES.items()}
    chains = {k: v.split() for k, v in CHAINS.items()}
    count = {k: 0 for k in CHAINS}
    cells = {}
    for i, letter in enumerate(letters):
        if letter == ".":
            continue
        w, l = SIZES.get(letter, UNIT)
        cell = pcell("rppd", w=w, l=l)
        x = x0 + i * pitch
        put(cell, x, y0)
        low, high = boxes(cell, "metal1", x, y0)[0], boxes(cell, "metal1", x, y0)[-1]
        if letter in chains:
            j = count[letter]
            count[letter] += 1
            first, second = chains[letter][j], chains[letter][j + 1]
            bottom_net, top_net = (first, second) if j % 2 == 0 else (second, first)
        else:
            bottom_net, top_net = singles[letter].pop(0)
        heads.append((bottom_net, low, "bottom"))
        heads.append((top_net, high, "top"))
        cells[letter] = cells.get(letter, []) + [x]
    length = float(UNIT[1][:-1])
    edges = {"bottom": y0 - 1.2, "top": y0 + length + 1.2}
    wires = {}
    for net, head, side in heads:
        cx = (head.left + head.right) / 2
        key = (net, side)
        wires.setdefault(key, [cx, cx, []])
        wires[key][0], wires[key][1] = min(wires[key][0], cx), max(wires[key][1], cx)
        wires[key][2].append((cx, head))
    spans = []
    for (net, side), (left, right, members) in wires.items():
        if net in SPINES.split():
            left = x0 - 2.0
        spans.append(((net, side), left, right))
    placed = {}
    for side in ("bottom", "top"):
        for (key, left, right, index) in assign([(k, a, b) for k, a, b in spans if k[1] == side]):
            sign = -1 if side == "bottom" else 1
            y = edges[side] + sign * TRACK_PITCH * index
            placed[key] = y
            rect("metal2", left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
            for cx, head in wires[key][2]:
                mid = (head.bottom + head.top) / 2
                rect("metal1", cx - 0.2, min(mid, y), cx + 0.2, max(mid, y))
                via("m12", cx, y)
            if key[0] in SPINES.split():
                via("m24", x0 - 2.0, y)
                rect("metal3", x0 - 2.21, y - 0.21, x0 - 1.79, y + 0.21)
                rect("metal4", -0.2, y - TRACK / 2, x0 - 1.8, y + TRACK / 2)
                reach(key[0], ("metal4", y, TRACK), 0.0)
    # the low-pass capacitors above the top tracks, beside their own resistors
    top_y = max(v for k, v in placed.items() if k[1] == "top") + 2.0
    cap = pcell("cmim", w=f"{SMALL}u", l=f"{SMALL}u")
    for net, x in (("inp", cells["L"][0]), ("inn", cells["L"][1])):
        cx = x + 1.0
        left = cx - SMALL / 2 if net == "inp" else cx - SMALL / 2
        put(cap, left, top_y + 2.0)
        y = placed[(net, "top")]
        via("m2t", cx, y, 2, 2)
        rect("topmetal1", cx - 1.0, y, cx + 1.0, top_y + 4.0)
        # the bottom plate down to the vss track on the array's inner side
        vss, inner = placed[("vss", "top")], cx + 5.0 if net == "inp" else cx - 5.0
        via("m25", inner, vss, 2, 2)
        rect("metal5", inner - 0.4, vss, inner + 0.4, top_y + 2.0)
    labels = {}
    for net in ("senp", "senn"):
        y = placed[(net, "bottom")]
        left, right, _ = wires[(net, "bottom")]
        labels[net] = db.DBox(left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
    return top_y + SMALL + 4, labels


# spines and labels
def spines():
    names = SPINES.split()
    found = {}
    for i, net in enumerate(names):
        x = -2.0 - SPINE_PITCH * (len(names) - i)
        levels = [y for (_, y, _), _ in ends.get(net, [])]
        found[net] = rect("metal3", x - SPINE_WIDTH / 2, min(levels) - 2.5, x + SPINE_WIDTH / 2, max(levels) + 4.5)
        for (layer, y, width), _ in ends.get(net, []):
            kind = {"metal2": "m23", "metal4": "m34", "metal5": "m35", "topmetal1": "m3t"}[layer]
            if layer in ("metal2", "metal4"):
                rect(layer, x - 0.2, y - width / 2, 0.0, y + width / 2)
                via(kind, x, y)
            else:
                via(kind, x, y, 2, 2)
                rect(layer, x - 0.4, y - width / 2, 0.0, y + width / 2)
    return found


def label(layer, net, box):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


y = base = tiles() + 2.0
widest = 0.0
for kind, pattern, devices in ROWS:
    y, width = device_row(kind, pattern, devices, y + ROW_SPACE)
    widest = max(widest, width)
# the resistor row beside the device rows, clear of their tracks
top_y, sense = resistor_array(widest + 8.0, base + 10.0)
lines = spines()
for net in PORTS.split():
    box = lines[net]
    label("metal3", net, db.DBox(box.left, box.top - 4, box.right, box.top))
for net, box in sense.items():
    label("metal2", net, box)

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
