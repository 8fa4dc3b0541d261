import klayout.db as db

PATTERN = "D A B B A D"

# gate, left strip and right strip of each letter
NETS = {
    "A": ("inp", "tail", "d1"),
    "B": ("inn", "tail", "d2"),
    "D": ("vss", "vss", "vss"),
}
ABOVE = ("inp", "inn")
BELOW = ("tail", "d1", "d2")

FINGER = {"model": "sg13_lv_nmos", "w": "4u", "l": "10u", "ng": "1"}
GAP = 0.6
TRACK = 0.3
PITCH = 0.7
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


# place
def place():
    finger = pcell("nmos", **FINGER)
    pitch = finger.dbbox_per_layer(layout.layer(*ACTIVE)).width() + GAP
    row = []
    for index, letter in enumerate(PATTERN.split()):
        device = put(finger, index * pitch, 0)
        left, right = shapes(device, METAL1_PIN)
        row.append((letter, shapes(device, POLY_PIN)[0], left, right))
    return row


# join gates
def join_gates(row):
    drops = []
    for letter, gate, left, right in row:
        contact = pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=8, vn_rows=1)
        poly = contact.dbbox_per_layer(layout.layer(*POLY))
        # one head height past the gate end keeps the contacts clear of the active
        head = put(contact, gate.center().x, gate.top + poly.height() - poly.bottom)
        draw(POLY, db.DBox(gate.left, gate.top, gate.right, shapes(head, POLY)[0].top))
        drops.append((NETS[letter][0], gate.center().x, shapes(head, METAL1)[0].center().y, STUB))
    return drops


# join sources and drains
def join_strips(row):
    drops = []
    for letter, gate, left, right in row:
        for net, strip in zip(NETS[letter][1:], (left, right)):
            drops.append((net, strip.center().x, strip.bottom, strip.width()))
    return drops


# straps
def straps(drops, nets, edge, step):
    tracks = {}
    for net, x, start, width in drops:
        if net not in nets:
            continue
        level = edge + step * (1 + nets.index(net))
        stub(x, start, level, width)
        pad = shapes(put(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), x, level), METAL2)[0]
        tracks[net] = tracks.get(net, db.DBox()) + db.DBox(pad.left, level - TRACK / 2, pad.right, level + TRACK / 2)
    for box in tracks.values():
        draw(METAL2, box)
    return tracks


# guard ring
def guard_ring(gates, strips):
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

    for net, x, start, width in gates:
        if net == "vss":
            stub(x, start, upper.bottom, width)
    for net, x, start, width in strips:
        if net == "vss":
            stub(x, start, bottom.top, width)
    return bottom


# labels
def label(pin, text, net, box):
    draw(pin, box)
    top.shapes(layout.layer(*text)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


row = place()
gates = join_gates(row)
strips = join_strips(row)
active = top.dbbox_per_layer(layout.layer(*ACTIVE))
tracks = straps(gates, ABOVE, top.dbbox().top, PITCH)
tracks.update(straps(strips, BELOW, active.bottom, -PITCH))
ground = guard_ring(gates, strips)

for net, box in tracks.items():
    label(METAL2_PIN, METAL2_TEXT, net, box)
label(METAL1_PIN, METAL1_TEXT, "vss", ground)

layout.write(out)
