import klayout.db as db

# the core's pmos (P = xmp1, Q = xmp2) and the four output mirrors share the gate vp: two mirrored rows of
# one diffusion each, every letter two fingers about its drain; each row is symmetric about its middle and
# the second reverses the outputs' order, so a gradient in x or y moves the four outputs alike
MIRROR_ROWS = ("D 1 2 3 4 P Q 4 3 2 1 D", "D 4 3 2 1 Q P 1 2 3 4 D")
DRAINS = {"P": "vn", "Q": "vp", "1": "iref_tia", "2": "iref_ctle", "3": "iref_ota", "4": "iref_la"}
# the core's 1:4 pair, A = xmn1 and B one of the four units of xmn2, with dummies
CORE_ROW = "D B B A B B D"
# gate, left strip and right strip of each letter; the right half of the row is the left half mirrored
CORE_NETS = {"A": ("vn", "vss", "vn"), "B": ("vn", "vs", "vp"), "D": ("vss", "vss", "vss")}
# start-up devices beside the core, left to right, with the same fields
STARTUP = (("xms3", {"w": "1u", "l": "1u"}, ("xs", "vn", "vp")), ("xms2", {"w": "2u", "l": "1u"}, ("vn", "vss", "xs")))

FINGER = {"w": "10u", "l": "2u"}
UNIT = {"w": "4u", "l": "2u", "ng": "1"}
RESISTOR = {"w": "2u", "l": "42u", "b": "0"}
PULLUP = {"w": "0.5u", "l": "10u", "ng": "1"}

# metal2 tracks over each row, as offsets from its middle
MIRROR_TRACKS = {"iref_tia": -3.5, "iref_ctle": -2.1, "vn": -0.7, "vp": 0.7, "iref_ota": 2.1, "iref_la": 3.5}
CORE_TRACKS = {"vss": 0.4, "vs": 1.2, "vn": 2.0, "vp": 2.8, "xs": 3.6}
TRACK = 0.3
WIDE = 0.4
SPINE = 0.4
GAP = 0.6
CHANNEL = 1.6
TAP = 1.0
CLEARANCE = 0.8
RING = 0.8

LAYERS = {"activ": (1, 0), "poly": (5, 0), "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0),
          "nwell": (31, 0), "polyres": (128, 0)}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")
variants = {}
tracks = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def put(cell, trans):
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes(instance, name):
    region = db.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(instance.dcplx_trans) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def draw(name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def via(bottom, upper, x, y, columns=1):
    put(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=1), db.DTrans(x, y))
    if bottom == "Metal1" and upper == "Metal3":
        draw("metal2", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def head(gate, side, columns):
    """A poly contact past one end of a gate; returns its y."""
    sign = 1 if side == "top" else -1
    edge = gate.top if side == "top" else gate.bottom
    y = edge + sign * 0.45
    via("GatPoly", "Metal1", gate.center().x, y, columns)
    draw("poly", gate.left, edge - sign * 0.05, gate.right, y + sign * 0.15)
    return y


def connect(net, x, strip):
    """A strip to its net's track: a cut where the track crosses it, else the strip grown to the track."""
    y = tracks[net][0]
    if not strip.bottom + 0.15 < y < strip.top - 0.15:
        draw("metal1", strip.left, strip.center().y, strip.right, y + (0.105 if y > strip.top else -0.105))
    via("Metal1", "Metal2", x, y)
    tracks[net][1].append(x)


# place
def mirror_rows(y):
    """Two rows mirrored about the gate channel between them; returns each row's (instance, strip nets, gate nets)."""
    rows = []
    for index, pattern in enumerate(MIRROR_ROWS):
        strips, gates = ["vdd"], []
        for letter in pattern.split():
            if letter == "D":
                strips, gates = strips + ["vdd"], gates + ["vdd"]
            else:
                strips, gates = strips + [DRAINS[letter], "vdd"], gates + ["vp", "vp"]
        w = float(FINGER["w"][:-1]) * len(gates)
        cell = pcell("pmos", model="sg13_lv_pmos", w=f"{w:g}u", l=FINGER["l"], ng=str(len(gates)))
        height = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).height()
        trans = db.DTrans(0, y) if index == 0 else db.DTrans(db.DTrans.M0, 0, y + 2 * height + CHANNEL)
        rows.append((put(cell, trans), strips, gates))
    return rows


def core_row(middle, y):
    unit = pcell("nmos", model="sg13_lv_nmos", **UNIT)
    pitch = unit.dbbox_per_layer(layout.layer(*LAYERS["activ"])).width() + GAP
    letters = CORE_ROW.split()
    start = middle - (len(letters) * pitch - GAP) / 2
    row = []
    for index, letter in enumerate(letters):
        device = put(unit, db.DTrans(start + index * pitch, y))
        gate, left, right = CORE_NETS[letter]
        if 2 * index >= len(letters):
            left, right = right, left
        row.append((device, gate, (left, right)))
    x = start + len(letters) * pitch + GAP
    for name, size, nets in STARTUP:
        device = put(pcell("nmos", model="sg13_lv_nmos", ng="1", **size), db.DTrans(x, y))
        row.append((device, nets[0], nets[1:]))
        x = shapes(device, "activ")[0].right + 2 * GAP
    return row


# join gates
def join_mirror_gates(rows):
    """A poly bar over the channel joins every vp finger of both rows; dummies are tied to vdd past the row."""
    (lower, _, gates), (upper, _, _) = rows
    fingers = shapes(lower, "poly")
    active = [i for i, net in enumerate(gates) if net == "vp"]
    bottom, ceiling = shapes(lower, "activ")[0].top, shapes(upper, "activ")[0].bottom
    draw("poly", fingers[active[0]].left, bottom + 0.1, fingers[active[-1]].right, ceiling - 0.1)
    middle = (bottom + ceiling) / 2
    for i in active:
        via("GatPoly", "Metal1", fingers[i].center().x, middle, 2)
    xs = [fingers[i].center().x for i in active]
    return draw("metal1", xs[0] - 0.3, middle - 0.2, xs[-1] + 0.3, middle + 0.2)


def tie_mirror_dummies(row, side, rail):
    instance, strips, gates = row
    boxes, fingers = shapes(instance, "metal1"), shapes(instance, "poly")
    for i, net in enumerate(gates):
        if net == "vdd":
            y = head(fingers[i], side, 2)
            draw("metal1", boxes[i].left, y, boxes[i + 1].right, rail)


def join_core_gates(row, level):
    """vn gates up to a strap over the row, dummies to their own strips, xms3's gate to the xs track."""
    for device, net, _ in row:
        gate = shapes(device, "poly")[0]
        strip = shapes(device, "metal1")[0]
        y = head(gate, "top", 2 if gate.width() > 1.5 else 1)
        if net == "vss":
            draw("metal1", strip.left, strip.top, gate.center().x, y + 0.08)
        elif net == "vn":
            draw("metal1", gate.center().x - 0.15, y, gate.center().x + 0.15, level + 0.105)
            via("Metal1", "Metal2", gate.center().x, level)
            tracks.setdefault("vn gate", (level, []))[1].append(gate.center().x)
        else:
            connect(net, gate.center().x, db.DBox(gate.center().x - 0.15, y, gate.center().x + 0.15, y + 0.08))


# straps
def mirror_straps(row, name, rail):
    instance, strips, _ = row
    boxes = shapes(instance, "metal1")
    middle = shapes(instance, "activ")[0].center().y
    for net, offset in MIRROR_TRACKS.items():
        tracks[f"{net} {name}"] = (middle + offset, [])
    for net, box in zip(strips, boxes):
        if net == "vdd":
            draw("metal1", box.left, box.center().y, box.right, rail)
        else:
            tracks[f"{net} {name}"][1].append(box.center().x)
            via("Metal1", "Metal2", box.center().x, middle + MIRROR_TRACKS[net])


def core_straps(row, y):
    for net, offset in CORE_TRACKS.items():
        tracks[net] = (y + offset, [])
    for device, _, nets in row:
        for net, box in zip(nets, shapes(device, "metal1")):
            connect(net, box.center().x, box)


def draw_tracks():
    for net, (y, xs) in tracks.items():
        width = WIDE if net.startswith(("vn", "vp", "iref")) else TRACK
        draw("metal2", min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)


def spine(x, names, ends=()):
    """A metal3 line at x with a cut to each track in names, and a stack down to metal1 at each y in ends."""
    ys = [tracks[name][0] for name in names]
    for name in names:
        via("Metal2", "Metal3", x, tracks[name][0])
        tracks[name][1].append(x)
    for y in ends:
        via("Metal1", "Metal3", x, y)
        ys.append(y)
    return draw("metal3", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)


# wells and taps
def well_taps(rows):
    """An ntap bar under the lower row and over the upper one, with metal1 sides; returns the bars' metal1 and well."""
    array = shapes(rows[0][0], "activ")[0] + shapes(rows[1][0], "activ")[0]
    bar = pcell("ntap1", w=f"{array.width() + 2 * TAP:.3f}u", l=f"{TAP:.3f}u")
    lower = put(bar, db.DTrans(array.left - TAP, array.bottom - 2 * TAP))
    upper = put(bar, db.DTrans(array.left - TAP, array.top + TAP))
    rails = [shapes(lower, "metal1")[0], shapes(upper, "metal1")[0]]
    for x in (array.left - TAP, array.right + TAP - 0.6):
        draw("metal1", x + 0.1, rails[0].bottom, x + 0.5, rails[1].top)
    return rails, shapes(lower, "nwell")[0] + shapes(upper, "nwell")[0]


def pullup(x, rail):
    """xms1 over the upper tap bar: source to the bar, drain to a cut for the xs spine, gate up to the ring."""
    device = put(pcell("pmos", model="sg13_lv_pmos", **PULLUP), db.DTrans(0, 0))
    source, drain = shapes(device, "metal1")
    device.transform(db.DTrans(x - drain.center().x, rail.top + 1.2))
    source, drain = shapes(device, "metal1")
    draw("metal1", source.left, source.top, source.right, rail.center().y)
    gate = shapes(device, "poly")[0]
    return gate, head(gate, "top", 4), drain.center().y


def resistor(left, y):
    """xr1 lying along the bottom: its left end to vs, its right end to the ring."""
    cell = pcell("rppd", **RESISTOR)
    device = put(cell, db.DTrans(db.DTrans.R90, 0, 0))
    body = shapes(device, "polyres")[0]
    device.transform(db.DTrans(left - body.left, y - body.top))
    ends = shapes(device, "metal1")
    x = ends[0].center().x
    draw("metal1", x - 0.15, ends[0].center().y, x + 0.15, tracks["vs"][0] + 0.105)
    via("Metal1", "Metal2", x, tracks["vs"][0])
    tracks["vs"][1].append(x)
    return ends[1]


def guard_ring():
    inner = top.dbbox().enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(RING, RING)
    side = inner.height() - 2 * CLEARANCE
    across = pcell("ptap1", w=f"{outer.width():.3f}u", l=f"{RING:.3f}u")
    upright = pcell("ptap1", w=f"{RING:.3f}u", l=f"{side:.3f}u")
    bars = [put(across, db.DTrans(outer.left, outer.bottom)), put(across, db.DTrans(outer.left, inner.top)),
            put(upright, db.DTrans(outer.left, inner.bottom + CLEARANCE)),
            put(upright, db.DTrans(inner.right, inner.bottom + CLEARANCE))]
    bottom, upper, left, right = [shapes(bar, "metal1")[0] for bar in bars]
    frame = db.Region((bottom + upper).to_itype(layout.dbu))
    frame -= db.Region(db.DBox(left.right, bottom.top, right.left, upper.bottom).to_itype(layout.dbu))
    top.shapes(layout.layer(*LAYERS["metal1"])).insert(frame)
    return bottom, upper, left


# labels
def label(name, layer, box):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def main():
    rows = mirror_rows(0.0)
    rails, well = well_taps(rows)
    array = shapes(rows[0][0], "activ")[0] + shapes(rows[1][0], "activ")[0]
    channel = join_mirror_gates(rows)
    tie_mirror_dummies(rows[0], "bottom", rails[0].center().y)
    tie_mirror_dummies(rows[1], "top", rails[1].center().y)
    mirror_straps(rows[0], "lower", rails[0].center().y)
    mirror_straps(rows[1], "upper", rails[1].center().y)

    core_y = rails[0].bottom - 6.5
    core = core_row(array.center().x, core_y)
    core_straps(core, core_y)
    join_core_gates(core, core_y + 5.6)
    low = min(shapes(device, "activ")[0].left for device, _, _ in core)
    end = resistor(low - 1.6, core_y - 1.2)

    middle = array.center().x
    spine(middle - 0.8, ["vn lower", "vn upper", "vn", "vn gate"])
    spine(middle + 0.8, ["vp lower", "vp upper", "vp"], [channel.center().y])
    xs = max(tracks["xs"][1])
    gate, level, drain = pullup(xs, rails[1])
    spine(xs, ["xs"], [drain])
    outputs = {}
    for k, net in enumerate(("iref_tia", "iref_ctle", "iref_ota", "iref_la")):
        outputs[net] = spine(array.right + TAP + 1.0 + k * 1.0, [f"{net} lower", f"{net} upper"])
    draw_tracks()

    draw("nwell", well.left, well.bottom, well.right, gate.top + 0.31)
    bottom, upper, left = guard_ring()
    draw("metal1", gate.center().x - 0.3, level, gate.center().x + 0.3, upper.center().y)
    draw("metal1", end.left, end.center().y, end.right, bottom.center().y)
    y = tracks["vss"][0]
    draw("metal2", left.center().x, y - TRACK / 2, min(tracks["vss"][1]), y + TRACK / 2)
    via("Metal1", "Metal2", left.center().x, y)

    for net, box in outputs.items():
        label(net, "metal3", db.DBox(box.left, box.top - 0.4, box.right, box.top))
    label("vdd", "metal1", db.DBox(rails[0].left, rails[0].bottom, rails[0].left + 1.0, rails[0].top))
    label("vss", "metal1", db.DBox(bottom.left, bottom.bottom, bottom.left + 1.0, bottom.top))


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
