import klayout.db as db

PATTERN = "D A B B A D"

# gate, left strip and right strip of each letter; the right half of the row is the left half mirrored
NETS = {
    "A": ("inp", "tail", "d1"),
    "B": ("inn", "d2", "tail"),
    "D": ("vss", "vss", "vss"),
}
# gate straps above the row, nearest first; strip straps over the row, top to bottom, d1 and d2 either side of
# the tail and shielded alike
ABOVE = "inp inn"
OVER = "vss d1 tail d2 vss"

FINGER = {"model": "sg13_lv_nmos", "w": "4u", "l": "10u", "ng": "1"}
GAP = 0.6
TRACK = 0.3
PITCH = 0.7
SPREAD = 0.8
STUB = 0.3
CLEARANCE = 0.6
RING = 0.8

ACTIVE = (1, 0)
POLY = (5, 0)
POLY_PIN = (5, 2)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ota_pair")


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def put(cell, x, y):
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def shapes(instance, layer):
    found = []
    for item in instance.cell.begin_shapes_rec(layout.layer(*layer)):
        if item.shape().is_box():
            found.append(item.shape().dbox.transformed(item.dtrans()).transformed(instance.dcplx_trans))
    return sorted(found, key=lambda box: (box.left, box.bottom))


def draw(layer, box):
    top.shapes(layout.layer(*layer)).insert(box)


def stub(x, start, end, width):
    draw(METAL1, db.DBox(x - width / 2, min(start, end), x + width / 2, max(start, end)))


def via(x, y):
    put(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), x, y)


# place
def place():
    finger = pcell("nmos", **FINGER)
    pitch = finger.dbbox_per_layer(layout.layer(*ACTIVE)).width() + GAP
    letters = PATTERN.split()
    row = []
    for index, letter in enumerate(letters):
        device = put(finger, index * pitch, 0)
        gate, left, right = NETS[letter]
        if 2 * index >= len(letters):
            left, right = right, left
        strips = shapes(device, METAL1_PIN)
        row.append((gate, shapes(device, POLY_PIN)[0], list(zip((left, right), strips))))
    return row


# join gates
def join_gates(row):
    drops = []
    for net, gate, strips in row:
        contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=8, vn_rows=1)
        poly = contact.dbbox_per_layer(layout.layer(*POLY))
        # one head height past the gate end keeps the contacts clear of the active
        head = put(contact, gate.center().x, gate.top + poly.height() - poly.bottom)
        draw(POLY, db.DBox(gate.left, gate.top, gate.right, shapes(head, POLY)[0].top))
        drops.append((net, gate.center().x, shapes(head, METAL1)[0].center().y))
    return drops


# straps: each runs the whole row
def strap(net, level, span):
    return net, db.DBox(span.left, level - TRACK / 2, span.right, level + TRACK / 2)


def gate_straps(drops, span):
    edge = top.dbbox().top
    tracks = []
    for index, net in enumerate(ABOVE.split()):
        level = edge + PITCH * (1 + index)
        for gate_net, x, start in drops:
            if gate_net == net:
                stub(x, start, level, STUB)
                via(x, level)
        tracks.append(strap(net, level, span))
    return tracks


def strip_straps(row, span):
    strips = [pair for net, gate, pairs in row for pair in pairs]
    middle = strips[0][1].center().y
    nets = OVER.split()
    tracks = []
    for index, net in enumerate(nets):
        level = middle + SPREAD * ((len(nets) - 1) / 2 - index)
        for strip_net, strip in strips:
            if strip_net == net:
                via(strip.center().x, level)
        tracks.append(strap(net, level, span))
    return tracks


# guard ring
def guard_ring(drops, row):
    inner = top.dbbox().enlarged(CLEARANCE, CLEARANCE)
    outer = inner.enlarged(RING, RING)
    # side bars stop short of the top and bottom bars, and metal closes the corners
    side = inner.height() - 2 * CLEARANCE
    across = pcell("ptap1", w=f"{outer.width():.3f}u", l=f"{RING:.3f}u")
    upright = pcell("ptap1", w=f"{RING:.3f}u", l=f"{side:.3f}u")
    bars = [
        put(across, outer.left, outer.bottom),
        put(across, outer.left, inner.top),
        put(upright, outer.left, inner.bottom + CLEARANCE),
        put(upright, inner.right, inner.bottom + CLEARANCE),
    ]
    bottom, upper, left, right = [shapes(bar, METAL1_PIN)[0] for bar in bars]
    frame = db.Region((bottom + upper).to_itype(layout.dbu))
    frame -= db.Region(db.DBox(left.right, bottom.top, right.left, upper.bottom).to_itype(layout.dbu))
    top.shapes(layout.layer(*METAL1)).insert(frame)

    for net, x, start in drops:
        if net == "vss":
            stub(x, start, upper.bottom, STUB)
    for net, gate, strips in row:
        for strip_net, strip in strips:
            if strip_net == "vss":
                stub(strip.center().x, strip.bottom, bottom.top, strip.width())
    return bottom


# labels
def label(pin, text, net, box):
    draw(pin, box)
    top.shapes(layout.layer(*text)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


row = place()
span = top.dbbox_per_layer(layout.layer(*ACTIVE))
drops = join_gates(row)
tracks = gate_straps(drops, span) + strip_straps(row, span)
for net, box in tracks:
    draw(METAL2, box)
ground = guard_ring(drops, row)

for net, box in tracks:
    if net != "vss":
        label(METAL2_PIN, METAL2_TEXT, net, box)
label(METAL1_PIN, METAL1_TEXT, "vss", ground)

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
