import klayout.db as db

# device rows, bottom to top: (kind, well net, pattern, devices), each token of the pattern one PCell with
# (w, l, fingers, gate, drain, source); D is a dummy finger of its neighbour's size with every terminal on the well
MAIN_CORE = ("nmos", "vss", "D B B B B A B B B B D xmc1 xmc2 xsm2 xsm3 xsm4 xem2 xinvn", {
    "A": ("20u", "1u", 4, "vnm", "vnm", "vss"), "B": ("20u", "1u", 4, "vnm", "d2m", "vsm"),
    "xmc1": ("1u", "2u", 1, "x1m", "x1m", "vnm"), "xmc2": ("8u", "1u", 1, "x1m", "vpm", "d2m"),
    "xsm2": ("2u", "1u", 1, "x1m", "xsm", "vss"), "xsm3": ("1u", "1u", 1, "xsm", "vpm", "vnm"),
    "xsm4": ("0.5u", "0.13u", 1, "apdb", "xsm", "vss"), "xem2": ("1u", "0.13u", 1, "apdb", "vnm", "vss"),
    "xinvn": ("0.5u", "0.13u", 1, "apd", "apdb", "vss")})
TRIM_CORE = ("nmos", "vss", "D B B A B B D xtc1 xtc2 xst2 xst3 xst4 xet2", {
    "A": ("20u", "1u", 4, "vnt", "vnt", "vss"), "B": ("20u", "1u", 4, "vnt", "d2t", "vst"),
    "xtc1": ("1u", "2u", 1, "x1t", "x1t", "vnt"), "xtc2": ("8u", "1u", 1, "x1t", "vpt", "d2t"),
    "xst2": ("2u", "1u", 1, "x1t", "xst", "vss"), "xst3": ("1u", "1u", 1, "xst", "vpt", "vnt"),
    "xst4": ("0.5u", "0.13u", 1, "apdb", "xst", "vss"), "xet2": ("1u", "0.13u", 1, "apdb", "vnt", "vss")})
# S T = xsbn xsbo and O U = xod xout, each pair side by side; N M = the limit ota's loads xlna xlnb
OUTPUT = ("nmos", "vss", "D S T O U D xoen xeo xts0 xts1 xts2 xts3 xts4 xlsen xlsw xlvx xlst D N M D xlno xlnc", {
    "S": ("4u", "4u", 1, "sb", "sb", "vss"), "T": ("4u", "4u", 1, "sb", "d", "vss"),
    "O": ("4u", "4u", 1, "d", "d", "vss"), "U": ("4u", "4u", 1, "d", "od", "vss"),
    "xoen": ("2u", "2u", 1, "apd", "apdctl", "od"), "xeo": ("1u", "0.13u", 1, "apdb", "d", "vss"),
    **{f"xts{k}": ("1u", "0.13u", 1, f"trim{k}", f"tb{k}", "d") for k in range(5)},
    "xlsen": ("0.5u", "1u", 1, "vcan", "ls", "vss"), "xlsw": ("1u", "0.13u", 1, "apd", "lp", "ls"),
    "xlvx": ("0.5u", "0.13u", 1, "apdb", "vx", "vss"), "xlst": ("1u", "2u", 1, "vx", "d", "sst"),
    "N": ("1u", "4u", 1, "na", "na", "vss"), "M": ("1u", "4u", 1, "nb", "nb", "vss"),
    "xlno": ("0.33u", "4u", 1, "na", "vx", "vss"), "xlnc": ("1u", "4u", 1, "nb", "pc", "vss")})
# O = one of the two units of xmo either side of the main core's pair P Q = xmp1 xmp2; C E = xlpc xlpo
MIRRORS = ("pmos", "vdd", "D O P Q O D xsm1 xst1 xlt xllp xllo D C E D xinvp xem1 xet1", {
    "O": ("4.4u", "4u", 1, "vpm", "d", "vdd"), "P": ("4u", "4u", 1, "vpm", "x1m", "vdd"),
    "Q": ("4u", "4u", 1, "vpm", "vpm", "vdd"),
    "xsm1": ("0.5u", "10u", 1, "apdb", "xsm", "vdd"), "xst1": ("0.5u", "10u", 1, "apdb", "xst", "vdd"),
    "xlt": ("0.25u", "24u", 1, "vpt", "tail", "vdd"), "xllp": ("8u", "2u", 1, "lp", "lp", "vdd"),
    "xllo": ("1u", "2u", 1, "lp", "v1", "vdd"),
    "C": ("1u", "4u", 1, "pc", "pc", "vdd"), "E": ("0.33u", "4u", 1, "pc", "vx", "vdd"),
    "xinvp": ("1u", "0.13u", 1, "apd", "apdb", "vdd"), "xem1": ("1u", "0.13u", 1, "apd", "vpm", "vdd"),
    "xet1": ("1u", "0.13u", 1, "apd", "vpt", "vdd")})
# the limit ota's input pair xla xlb in a well of its own on the tail
PAIR = ("pmos", "tail", "D A B D", {"A": ("4u", "4u", 1, "v1", "na", "tail"), "B": ("4u", "4u", 1, "v2", "nb", "tail")})
# the trim core's units in one row, mirrored about the lsb: P Q = xtp1 xtp2, 0 to 4 = xtb0 to xtb4, S = xsbp,
# R = xlref, one unit each
UNITS = ("pmos", "vdd", """D
P Q R 4 P Q 3 R P Q S 4 P Q R 2 P Q 4 R P Q 3 P Q R 4 P Q 1 R S P Q 4 R P Q 3 P Q R 4 P Q 2 R P Q 4 S P Q R 3 P Q 4 R P Q
S 0
Q P R 4 Q P 3 R Q P S 4 Q P R 2 Q P 4 R Q P 3 Q P R 4 Q P S R 1 Q P 4 R Q P 3 Q P R 4 Q P 2 R Q P 4 S Q P R 3 Q P 4 R Q P
D""", {
    "P": ("1u", "4u", 1, "vpt", "x1t", "vdd"), "Q": ("1u", "4u", 1, "vpt", "vpt", "vdd"),
    **{str(k): ("1.3u", "4u", 1, "vpt", f"tb{k}", "vdd") for k in range(5)},
    "S": ("1u", "4u", 1, "vpt", "sb", "vdd"), "R": ("1u", "4u", 1, "vpt", "v2", "vdd")})
ROWS = [MAIN_CORE, TRIM_CORE, OUTPUT, MIRRORS, PAIR, UNITS]

# resistor lines, bottom to top: (kind, w, l, left net, right net); the trim core's rsil as its eight segments,
# the main core's pair, the sense resistors xlr1 (A) and xlr2 (B) in halves as A B B A, and xlrs in halves; two
# lines with one net on one side are joined there
LINES = [("rsil", "0.5u", "208u", "vst", "rt1"), ("rsil", "0.5u", "208u", "rt2", "rt1"),
         ("rsil", "0.5u", "208u", "rt2", "rt3"), ("rsil", "0.5u", "208u", "rt4", "rt3"),
         ("rsil", "0.5u", "208u", "rt4", "rt5"), ("rsil", "0.5u", "208u", "rt6", "rt5"),
         ("rsil", "0.5u", "208u", "rt6", "rt7"), ("rsil", "0.5u", "208u", "vss", "rt7"),
         ("rppd", "2u", "143u", "vsm", "rm1"), ("rppd", "2u", "143u", "vss", "rm1"),
         ("rppd", "2u", "255u", "v1", "ja"), ("rppd", "2u", "255u", "v2", "jb"),
         ("rppd", "2u", "255u", "vss", "jb"), ("rppd", "2u", "255u", "vss", "ja"),
         ("rppd", "2u", "115.5u", "sst", "js"), ("rppd", "2u", "115.5u", "vss", "js")]
LINE_SPACE = 1.0

# the integrator xlc as six tiles in a row, top plates on vx, bottom plates on vss
TILES, TILE, TILE_PITCH = 6, 66.54, 70.54

PORTS = "vdd vss apd trim0 trim1 trim2 trim3 trim4 vcan apdctl"
SPINE_PITCH, SPINE_WIDTH = 1.6, 0.8
TRACK, TRACK_PITCH = 0.4, 0.8
GAP = 0.8
ROW_SPACE = 4.0
CLEARANCE, RING = 1.0, 0.8

LAYERS = {"activ": (1, 0), "poly": (5, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0), "polyres": (128, 0)}
STACKS = {"poly": ("GatPoly", "Metal1"), "m12": ("Metal1", "Metal2"), "m23": ("Metal2", "Metal3"),
          "m24": ("Metal2", "Metal4"), "m34": ("Metal3", "Metal4"), "m35": ("Metal3", "Metal5"),
          "m3t": ("Metal3", "TopMetal1")}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("apd_bias")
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


def put(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, grid(x), grid(y))))


def boxes(cell, name, x, y, rotation=0):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    turn = db.DTrans(rotation, False, 0, 0)
    found = (p.bbox().to_dtype(layout.dbu).transformed(turn).moved(x, y) for p in region.each())
    return sorted(found, key=lambda b: (b.left, b.bottom))


def via(kind, x, y, columns=1, rows=1):
    bottom, upper = STACKS[kind]
    put(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def reach(net, piece):
    """Note that net has a horizontal piece (layer, y, width) from x = 0, for its spine."""
    ends.setdefault(net, []).append(piece)


# place and join: one row of devices
def dummy(tokens, index, devices, well):
    """One finger of the nearest device's size, every terminal on the well's net."""
    neighbour = next(t for t in tokens[index + 1:] + tokens[index::-1] if t != "D")
    w, l, fingers = devices[neighbour][:3]
    return (f"{float(w[:-1]) / fingers:g}u", l, 1, well, well, well)


def place(kind, well, pattern, devices, y0):
    """The row's PCells from x = 0 with their active's bottom at y0; returns each one's (gate net, fingers,
    (net, strip) pairs) and the row's right edge."""
    tokens = pattern.split()
    x, placed = 0.0, []
    for i, token in enumerate(tokens):
        w, l, fingers, gate, drain, source = devices.get(token) or dummy(tokens, i, devices, well)
        cell = pcell(kind, model=f"sg13_lv_{kind}", w=w, l=l, ng=str(fingers))
        left = x - boxes(cell, "activ", 0, 0)[0].left
        put(cell, left, y0)
        strips = [b for b in boxes(cell, "metal1", left, y0) if b.height() > 0.2]
        nets = [source if k % 2 == 0 else drain for k in range(len(strips))]
        placed.append((gate, boxes(cell, "poly", left, y0), list(zip(nets, strips))))
        x = boxes(cell, "activ", left, y0)[0].right + GAP
    return placed, x - GAP


def join_strips(placed, well, y0):
    """Each strip down to its net's track under the row, the well's lowest; returns {net: (y, last x)}."""
    nets = list(dict.fromkeys([well] + [n for _, _, pairs in placed for n, _ in pairs if n != well]))
    level = {net: y0 - 1.0 - TRACK_PITCH * (len(nets) - 1 - i) for i, net in enumerate(nets)}
    level[well] = y0 - 1.0 - TRACK_PITCH * len(nets)
    tracks = {}
    for _, _, pairs in placed:
        for net, strip in pairs:
            cx = strip.center().x
            rect("metal1", strip.left, level[net], strip.right, strip.bottom + 0.1)
            via("m12", cx, level[net])
            tracks[net] = (level[net], max(tracks.get(net, (0, 0.0))[1], cx))
    return tracks


def join_gates(placed, ceiling):
    """A poly bar over each device's fingers, a contact at each end, up to its net's track over the row;
    returns {net: (y, last x)}."""
    nets = list(dict.fromkeys(g for g, _, _ in placed))
    level = {net: ceiling + 1.2 + TRACK_PITCH * i for i, net in enumerate(nets)}
    tracks = {}
    for gate, fingers, _ in placed:
        edge = fingers[0].top
        rect("poly", fingers[0].left, edge - 0.05, fingers[-1].right, edge + 0.35)
        for finger in (fingers[0], fingers[-1]):
            cx = finger.center().x
            via("poly", cx, edge + 0.2)
            rect("metal1", cx - 0.13, edge + 0.12, cx + 0.13, level[gate])
            via("m12", cx, level[gate])
            tracks[gate] = (level[gate], max(tracks.get(gate, (0, 0.0))[1], cx))
    return tracks


def straps(tracks):
    """Every track from the spines' edge at x = 0 to its last cut."""
    for net, (y, last) in tracks.items():
        rect("metal2", -0.2, y - TRACK / 2, last + 0.2, y + TRACK / 2)
        reach(net, ("metal2", y, TRACK))


def tap(kind, width, y, ceiling):
    """The row's tap under its well's track, and the well of a pmos row around both."""
    put(pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{width:.2f}u", l="1u"), 0, y - 0.5)
    if kind == "pmos":
        rect("nwell", -0.6, y - 1.1, width + 0.6, ceiling + 0.6)


def device_row(kind, well, pattern, devices, base):
    """One row whose lowest track sits above base; returns the top of its gate tracks."""
    tokens = pattern.split()
    found = [devices.get(t) or dummy(tokens, i, devices, well) for i, t in enumerate(tokens)]
    y0 = base + 2.0 + TRACK_PITCH * len({net for device in found for net in device[4:]} | {well})
    placed, width = place(kind, well, pattern, devices, y0)
    ceiling = max(strip.top for _, _, pairs in placed for _, strip in pairs)
    below = join_strips(placed, well, y0)
    below[well] = (below[well][0], width)
    over = join_gates(placed, ceiling)
    straps(below)
    straps(over)
    tap(kind, width, below[well][0], ceiling)
    return max(y for y, _ in over.values()), width


# resistors
def resistor_lines(x0, y0):
    """The lines of LINES from (x0, y0), lying along x; returns the top of the bank."""
    heads, y, kind_before = [], y0, LINES[0][0]
    for line, (kind, w, l, left_net, right_net) in enumerate(LINES):
        if kind != kind_before:
            y += LINE_SPACE
        kind_before = kind
        cell = pcell(kind, w=w, l=l, b="0") if kind == "rppd" else pcell(kind, w=w, l=l)
        body = boxes(cell, "polyres", 0, 0, 1)[0]
        x, base = x0 + 0.5 - body.left, y - body.bottom
        put(cell, x, base, 1)
        low, high = boxes(cell, "metal1", x, base, 1)
        heads.append((left_net, "left", low, line))
        heads.append((right_net, "right", high, line))
        y += body.height() + LINE_SPACE
    right = max(head.right for _, side, head, _ in heads if side == "right")
    joints = {}
    for net, side, head, line in heads:
        joints.setdefault((net, side), []).append((line, head))
    outer = {net for _, _, _, devices in ROWS for device in devices.values() for net in device[3:]}
    for (net, side), members in joints.items():
        if net in outer:
            for _, head in members:
                # up to metal4, which crosses the device rows to the spines
                cx, cy = head.center().x, head.center().y
                via("m12", cx, cy)
                via("m24", cx, cy)
                rect("metal2", cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
                rect("metal3", cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
                rect("metal4", -0.2, cy - TRACK / 2, cx + 0.2, cy + TRACK / 2)
                reach(net, ("metal4", cy, TRACK))
            continue
        (a, first), (b, second) = members
        if abs(a - b) == 1:
            rect("metal1", first.left, first.center().y, first.right, second.center().y)
        else:
            # a jumper on metal2 past the lines between
            x = right + 1.0 if side == "right" else first.left - 1.0
            for head in (first, second):
                rect("metal1", head.center().x, head.bottom, x, head.top)
                via("m12", x, head.center().y)
            rect("metal2", x - 0.2, first.center().y, x + 0.2, second.center().y)
    return y


# capacitor tiles
def tiles(x0, y0):
    """TILES tiles from (x0, y0), each plate joined to its neighbour's; exits below them to the spines, over
    the device rows; returns the tiles' top."""
    cell = pcell("cmim", w=f"{TILE}u", l=f"{TILE}u")
    for k in range(TILES):
        x = x0 + k * TILE_PITCH
        put(cell, x, y0)
        if k + 1 < TILES:
            rect("metal5", x + TILE, y0 + 4, x + TILE_PITCH, y0 + TILE - 4)
            rect("topmetal1", x + TILE - 1, y0 + 8, x + TILE_PITCH + 1, y0 + TILE - 8)
    # the bottom plates' bar and the top plates' bar under the tiles, from the spines' edge
    right = x0 + (TILES - 1) * TILE_PITCH + TILE
    for k in range(TILES):
        x = x0 + k * TILE_PITCH
        if k % 2 == 0:
            rect("metal5", x + 8, y0 - 6, x + TILE - 8, y0)
        else:
            rect("topmetal1", x + 10, y0 - 14, x + TILE - 10, y0 + 1)
    rect("metal5", -0.1, y0 - 8, right - 8, y0 - 4)
    reach("vss", ("metal5", y0 - 6, 4.0))
    rect("topmetal1", -0.1, y0 - 16, right - 10, y0 - 12)
    reach("vx", ("topmetal1", y0 - 14, 4.0))
    return y0 + TILE + 0.6


# spines and labels
def spines():
    """A metal3 line at the left for every net that leaves its row, each piece cut to it at its level."""
    names = list(ends)
    found = {}
    for i, net in enumerate(names):
        x = -2.0 - SPINE_PITCH * (len(names) - i)
        levels = [y for _, y, _ in ends[net]]
        found[net] = rect("metal3", x - SPINE_WIDTH / 2, min(levels) - 2.5, x + SPINE_WIDTH / 2, max(levels) + 4.5)
        for layer, y, width in ends[net]:
            if layer in ("metal2", "metal4"):
                rect(layer, x - 0.2, y - width / 2, 0.0, y + width / 2)
                via({"metal2": "m23", "metal4": "m34"}[layer], x, y)
            else:
                via({"metal5": "m35", "topmetal1": "m3t"}[layer], x, y, 2, 2)
                rect(layer, x - 0.4, y - width / 2, 0.0, y + width / 2)
    return found


# guard ring
def guard_ring(spine):
    """A substrate ring around the cell, its bottom bar cut up to the vss spine."""
    inner = top.dbbox().enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(RING, RING)
    across = pcell("ptap1", w=f"{outer.width():.2f}u", l=f"{RING:.2f}u")
    upright = pcell("ptap1", w=f"{RING:.2f}u", l=f"{inner.height() - 2 * CLEARANCE:.2f}u")
    put(across, outer.left, outer.bottom)
    put(across, outer.left, inner.top)
    put(upright, outer.left, inner.bottom + CLEARANCE)
    put(upright, inner.right, inner.bottom + CLEARANCE)
    # metal closes the corners between the side bars and the top and bottom bars
    rect("metal1", outer.left, outer.bottom, outer.left + RING, outer.top)
    rect("metal1", inner.right, outer.bottom, outer.right, outer.top)
    x, y = spine.center().x, outer.bottom + RING / 2
    rect("metal3", spine.left, y, spine.right, spine.bottom)
    via("m12", x, y)
    via("m23", x, y)
    rect("metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def label(layer, net, box):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


def main():
    """The short rows up the left, the tiles and the resistors beside them, the trim units' row over all."""
    y, right = 0.0, 0.0
    for kind, well, pattern, devices in ROWS[:-1]:
        y, width = device_row(kind, well, pattern, devices, y + ROW_SPACE)
        right = max(right, width)
    tiles_top = tiles(right + 6.0, ROW_SPACE + 16.0)
    bank_top = resistor_lines(right + 6.0, tiles_top + 4.0)
    kind, well, pattern, devices = ROWS[-1]
    device_row(kind, well, pattern, devices, max(y, bank_top) + ROW_SPACE)
    lines = spines()
    guard_ring(lines["vss"])
    for net in PORTS.split():
        box = lines[net]
        label("metal3", net, db.DBox(box.left, box.top - 4, box.right, box.top))


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
