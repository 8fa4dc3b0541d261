import klayout.db as db

# rows from the bottom up, each centred on the axis x = 0, with (kind, gate net, strip nets left to right) for each
# letter; a unit right of the axis takes its strip nets mirrored, so each pair's halves, its tails and its switches
# are mirror images with one centroid on the axis; D is a dummy, T a well tap
ROWS = [
    ("mos", "D A B B A A B B A A B B A D", {"A": ("pair1", "inp", "s1p o1n s1p"), "B": ("pair1", "inn", "s1n o1p s1n")},
     "inn inp", "o1n s1p s1n o1p"),
    ("tail", "D A B B A A B R B A A B B A D", {"A": ("tail", "iref", "vss s1p vss s1p vss"),
                                               "B": ("tail", "iref", "vss s1n vss s1n vss"),
                                               "R": ("tail", "iref", "vss iref vss iref vss")}, "", "s1p s1n"),
    ("mos", "D Kp Sp I Sn Kn D", {"Kp": ("keeper", "rate", "s1p x1p"), "Sp": ("switch", "rateb", "s1n x1p s1n"),
                                  "I": ("inverter", "rate", "vss rateb"), "Sn": ("switch", "rateb", "s1p x1n s1p"),
                                  "Kn": ("keeper", "rate", "s1n x1n")}, "rate rateb", "rateb vss x1p x1n s1p s1n"),
    ("res", "R", {"R": ("rs1", "s1p s1n")}),
    ("res", "D Rp Rn D", {"Rp": ("rl1", "o1p vdd"), "Rn": ("rl1", "o1n vdd")}),
    ("mos", "D A B A B A B D", {"A": ("pair2", "o1p", "s2p o2n s2p"), "B": ("pair2", "o1n", "s2n o2p s2n")},
     "o1p o1n", "o2n s2p s2n o2p"),
    ("tail", "D A B B A A B B A A B B A D", {"A": ("tail", "iref", "vss s2p vss s2p vss"),
                                             "B": ("tail", "iref", "vss s2n vss s2n vss")}, "", "s2p s2n"),
    ("res", "R", {"R": ("rs2", "s2p s2n")}),
    ("res", "D Rp Rn D", {"Rp": ("rl2", "o2p vdd"), "Rn": ("rl2", "o2n vdd")}),
    ("mos", "D A B A B A B D", {"A": ("pair3", "o2p", "s3p outn s3p"), "B": ("pair3", "o2n", "s3n outp s3n")},
     "o2p o2n", "outn s3p s3n outp"),
    ("tail", "D A B B A A B B A A B D", {"A": ("tail", "iref", "vss s3p vss s3p vss"),
                                         "B": ("tail", "iref", "vss s3n vss s3n vss")}, "", "s3p s3n"),
    ("tail", "D B A A B B A A B B A D", {"A": ("tail", "iref", "vss s3p vss s3p vss"),
                                         "B": ("tail", "iref", "vss s3n vss s3n vss")}, "", "s3p s3n"),
    ("res", "R", {"R": ("rs3", "s3p s3n")}),
    ("mos", "T D Kp Sp I Sn Kn D T", {"Kp": ("pkeeper", "rateb", "outp y3p"), "Sp": ("pswitch", "rate", "vdd y3p vdd y3p vdd"),
                                      "I": ("pinverter", "rate", "vdd rateb"), "Sn": ("pswitch", "rate", "vdd y3n vdd y3n vdd"),
                                      "Kn": ("pkeeper", "rateb", "outn y3n"), "T": ("ntap", None, "vdd")},
     "rate rateb", "outp y3p rateb vdd y3n outn"),
    ("res", "D Rp Rn D", {"Rp": ("rl3", "outp vdd"), "Rn": ("rl3", "outn vdd")}),
]

# each stage's capacitors, left to right, over the rows from the one named, as (kind, top plate, bottom plate)
CAPS = [
    (1, [("cx1", "s1p", "x1p"), ("cs1", "s1p", "s1n"), ("cx1", "s1n", "x1n")]),
    (6, [("cs2", "s2p", "s2n")]),
    (10, [("cl3", "outp", "y3p"), ("cs3", "s3p", "s3n"), ("cl3", "outn", "y3n")]),
]

UNITS = {
    "pair1": ("nmos", 10, "0.3u", 2), "pair2": ("nmos", 6, "0.13u", 2), "pair3": ("nmos", 10, "0.13u", 2),
    "tail": ("nmos", 20, "0.5u", 4), "keeper": ("nmos", 1, "0.13u", 1), "switch": ("nmos", 16, "0.13u", 2),
    "inverter": ("nmos", 0.5, "0.13u", 1), "pkeeper": ("pmos", 1, "0.13u", 1), "pswitch": ("pmos", 16, "0.13u", 4),
    "pinverter": ("pmos", 1, "0.13u", 1),
}
# a dummy is two fingers of its row's widest device
DUMMIES = {"keeper": "switch", "pkeeper": "pswitch"}
RESISTORS = {"rs1": ("rsil", "0.5u", "27u"), "rs2": ("rppd", "2u", "1.8u"), "rs3": ("rppd", "2u", "4.2u"),
             "rl1": ("rppd", "1u", "2.55u"), "rl2": ("rppd", "1u", "2.4u"), "rl3": ("rppd", "2u", "3u")}
CAPACITORS = {"cs1": 17.2, "cx1": 13.3, "cs2": 27.0, "cs3": 17.5, "cl3": 10.0}

# metal3 tracks up the cell: p nets left of the axis, n nets mirrored right of it; each stage output runs between
# quiet tracks
TRACKS = {"s1p": -1.5, "s2p": -1.5, "s3p": -1.5, "x1p": -3.0, "y3p": -3.0, "o2p": -6.0, "o1p": -9.0, "outp": -9.0}
TRACKS.update({net[:-1] + "n": -x for net, x in TRACKS.items()})
TRACKS.update({"iref": 0.0, "rate": -4.5, "rateb": 4.5, "vss": (-7.5, 7.5), "vdd": (-10.5, 10.5)})
PORTS = "vdd vss rate inp inn outp outn iref"

GAP = 0.6
SPREAD = 0.7
GATE_SPREAD = 1.4
CAP_GAP = 2.0
RING = 0.8
MARGIN = 1.5
INPUT_CLEARANCE = 3.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0), "topmetal1": (126, 0)}
STACKS = {"poly": ("GatPoly", "Metal1"), "m12": ("Metal1", "Metal2"), "m23": ("Metal2", "Metal3"),
          "m13": ("Metal1", "Metal3"), "m34": ("Metal3", "Metal4"), "m45": ("Metal4", "Metal5"),
          "m4t": ("Metal4", "TopMetal1")}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ctle")
variants, spans, arms, ports = {}, {}, [], {}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, purpose=0):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(LAYERS[name][0], purpose)).insert(box)
    return box


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


class Device:
    """A PCell placed in the top cell, with its merged shapes in the top cell's um."""

    def __init__(self, cell, x=0.0, y=0.0, turn=0, insert=True):
        trans = db.DCplxTrans(1, turn, False, grid(x), grid(y))
        if insert:
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
            found = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
            return sorted(found, key=lambda box: (box.left, box.bottom))

        self.strips, self.gates, self.activ = boxes("metal1"), boxes("poly"), (boxes("activ") or [None])[0]
        self.plate = (boxes("topmetal1") or [None])[0]
        self.extent = cell.dbbox().transformed(trans)


def centre(box):
    return (box.left + box.right) / 2


def middle(box):
    return (box.bottom + box.top) / 2


def via(kind, x, y, columns=1, rows=1):
    bottom, upper = STACKS[kind]
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))
    # a metal that a stack passes through keeps its minimum area
    if kind == "m13":
        rect("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tracks(net):
    return TRACKS[net] if isinstance(TRACKS[net], tuple) else (TRACKS[net],)


def track(net, near=0.0):
    """The net's track nearest to near."""
    return min(tracks(net), key=lambda x: (abs(x - near), x))


def reach(net, y, kind="m23", near=0.0):
    """A via at y onto the net's nearest track, which then runs past y."""
    x = track(net, near)
    via(kind, x, y)
    low, high = spans.get((net, x), (y, y))
    spans[(net, x)] = (min(low, y), max(high, y))


def strap(net, y, left, right, width=0.3):
    """A metal2 strap from left to right, stretched over the net's tracks if it has any."""
    if net in TRACKS:
        for x in tracks(net):
            left, right = min(left, x), max(right, x)
            reach(net, y, near=x)
    return rect("metal2", left - 0.15, y - width / 2, right + 0.15, y + width / 2)


def join_gates(device, side):
    """Poly bar across the unit's fingers on one side, with a contact at its middle."""
    first, last = device.gates[0], device.gates[-1]
    sign = 1 if side == "top" else -1
    edge = first.top if side == "top" else first.bottom
    rect("poly", first.left, edge - sign * 0.05, last.right, edge + sign * 0.35)
    x, y = grid((first.left + last.right) / 2), edge + sign * 0.2
    via("poly", x, y)
    return x, y


def tie_dummy(device, side):
    """Gate to the strips on one side."""
    x, y = join_gates(device, side)
    strips = device.strips
    rect("metal1", strips[0].left, y - 0.15, strips[-1].right, y + 0.15)
    for strip in strips:
        rect("metal1", strip.left, strip.top if side == "top" else strip.bottom, strip.right, y)


# place

def unit_cell(kind, dummy=False):
    model, width, length, fingers = UNITS[DUMMIES.get(kind, kind) if dummy else kind]
    if dummy:
        width, fingers = width * 2 / fingers, 2
    return pcell(model, model=f"sg13_lv_{model}", w=f"{width:g}u", l=length, ng=fingers)


def place_row(pattern, units, y, abut=False):
    """Units left to right, centred on the axis; returns (token, device, strip nets) for each."""
    tokens = pattern.split()
    cells = []
    for index, token in enumerate(tokens):
        if token == "T":
            cells.append(pcell("ntap1", w="1u", l="4u"))
            continue
        # a dummy takes the kind of its nearest unit
        near = [t for t in (tokens[index:] if 2 * index < len(tokens) else tokens[index::-1]) if t in units and t != "T"]
        cells.append(unit_cell(units[near[0]][0], token == "D"))
    shapes = [Device(cell, insert=False) for cell in cells]
    lefts, x = [], 0.0
    for shape in shapes:
        lefts.append(x)
        x += shape.strips[-1].left - shape.strips[0].left if abut else shape.activ.width() + GAP
    shift = -(lefts[-1] + shapes[-1].activ.width()) / 2
    row = []
    for index, (token, cell, shape, left) in enumerate(zip(tokens, cells, shapes, lefts)):
        device = Device(cell, left + shift - shape.activ.left, y)
        nets = units[token][2].split() if token in units else ["vss"] * len(device.strips)
        row.append((token, device, nets if 2 * index < len(tokens) else nets[::-1]))
    return row


# transistor rows

def mos_row(pattern, units, gate_nets, over_nets, y):
    """Gates joined below the row onto metal2 straps, strips onto metal2 straps over the row; returns the top."""
    gate_nets, over_nets = gate_nets.split(), over_nets.split()
    y_row = y + 1.3 + GATE_SPREAD * len(gate_nets)
    row = place_row(pattern, units, y_row)
    gates = join_row_gates(row, units, gate_nets, y_row)
    for net in ("inp", "inn"):
        if net in gates:
            ports[net] = gates[net]
    join_strips(row, over_nets, y_row)
    if "T" in pattern:
        well(row, y_row)
    return max(device.activ.top for _, device, _ in row) + 1.0


def join_row_gates(row, units, gate_nets, y_row):
    contacts = {}
    for index, (token, device, _) in enumerate(row):
        if token == "D":
            tie_dummy(device, "top")
            # to the ring, or in a well to the tap beside
            left = 2 * index < len(row)
            outer = device.strips[0] if left else device.strips[-1]
            beside = index - 1 if left else index + 1
            arms.append((middle(outer) - 0.15, middle(outer) + 0.15, centre(outer), row[beside] if 0 <= beside < len(row) else None))
        elif token != "T":
            contacts.setdefault(units[token][1], []).append(join_gates(device, "bottom"))
    xs = [x for points in contacts.values() for x, _ in points]
    straps = {}
    for level, net in enumerate(gate_nets):
        strap_y = y_row - 1.0 - GATE_SPREAD * level
        for x, contact_y in contacts[net]:
            rect("metal1", x - 0.13, strap_y, x + 0.13, contact_y)
            via("m12", x, strap_y)
        straps[net] = strap(net, strap_y, min(xs), max(xs), 0.2 if net in ("inp", "inn") else 0.3)
    return straps


def join_strips(row, over_nets, y_row):
    """Each net on its own level over the row, bottom up; short strips reach up on metal1."""
    strips = [(net, strip) for token, device, nets in row if token != "D" for net, strip in zip(nets, device.strips)]
    height = max(strip.height() for _, strip in strips)
    # the lowest level keeps 1 um from the gate end where the straps can stay 0.8 um apart
    first = 1.0 if (height - 1.5) / max(1, len(over_nets) - 1) >= 0.8 else 0.5
    step = min(1.4, (height - 0.5 - first) / max(1, len(over_nets) - 1))
    for index, net in enumerate(over_nets):
        level = y_row + first + step * index
        xs = []
        for strip_net, strip in strips:
            if strip_net == net:
                if strip.top < level + 0.2:
                    rect("metal1", strip.left, strip.top, strip.right, level + 0.2)
                via("m12", centre(strip), level)
                xs.append(centre(strip))
        strap(net, level, min(xs), max(xs))


def well(row, y_row):
    """One well over the row and one p implant over its transistors."""
    taps = [device.activ for token, device, _ in row if token == "T"]
    pmos = [device.activ for token, device, _ in row if token != "T"]
    height = max(device.activ.top for _, device, _ in row)
    rect("nwell", taps[0].left - 0.24, y_row - 0.31, taps[-1].right + 0.24, height + 0.31)
    rect("psd", pmos[0].left - 0.18, y_row - 0.3, pmos[-1].right + 0.18, height + 0.3)


def tail_row(pattern, units, over_nets, y):
    """Abutted units over a substrate tap that takes their sources; one gate bar over them; returns the top."""
    y_row = y + 1.7
    row = place_row(pattern, units, y_row, abut=True)
    left, right = row[0][1].activ.left, row[-1][1].activ.right
    tap = Device(pcell("ptap1", w=f"{grid(right - left + 0.6):.3f}u", l="0.6u"), left - 0.3, y + 0.3).strips[0]
    arms.append((tap.bottom, tap.top, tap.left, None))
    arms.append((tap.bottom, tap.top, tap.right, None))
    for x in tracks("vss"):
        reach("vss", middle(tap), "m13", x)
    for token, device, nets in row:
        for net, strip in zip(nets, device.strips):
            if net == "vss":
                rect("metal1", strip.left, tap.top - 0.1, strip.right, strip.bottom)
        if token == "D":
            tie_dummy(device, "bottom")
    units_on_bar = [device for token, device, _ in row if token != "D"]
    first, last = units_on_bar[0].gates[0], units_on_bar[-1].gates[-1]
    rect("poly", first.left, first.top - 0.05, last.right, first.top + 0.35)
    bar_y = first.top + 0.2
    for device in units_on_bar:
        via("poly", centre(device.strips[2]), bar_y)
    bar = rect("metal1", centre(units_on_bar[0].strips[2]) - 0.15, bar_y - 0.15,
               centre(units_on_bar[-1].strips[2]) + 0.15, bar_y + 0.15)
    for token, device, nets in row:
        for net, strip in zip(nets, device.strips):
            if net == "iref":
                rect("metal1", strip.left, strip.top, strip.right, bar.top)
    reach("iref", bar_y, "m13")
    join_strips(row, over_nets.split(), y_row)
    return bar.top + 1.0


# resistors

def resistor_row(pattern, units, y):
    """One resistor across the axis, or loads side by side; its heads join the nets' tracks; returns the top."""
    tokens = pattern.split()
    kinds = [units[token][0] if token in units else None for token in tokens]
    if len(tokens) == 1:
        model, width, length = RESISTORS[kinds[0]]
        shape = Device(pcell(model, w=width, l=length), insert=False, turn=90)
        device = Device(pcell(model, w=width, l=length), -centre(shape.extent), y - shape.extent.bottom, turn=90)
        for net, pad in zip(units[tokens[0]][1].split(), device.strips):
            via("m12", centre(pad), middle(pad))
            strap(net, middle(pad), centre(pad), centre(pad))
        return device.extent.top + 0.6
    kind = next(k for k in kinds if k)
    model, width, length = RESISTORS[kind]
    cell = pcell(model, w=width, l=length)
    shape = Device(cell, insert=False)
    pitch = shape.extent.width() + 0.8
    start = -(pitch * (len(tokens) - 1)) / 2 - centre(shape.extent)
    for index, token in enumerate(tokens):
        device = Device(cell, start + index * pitch, y - shape.extent.bottom)
        if token == "D":
            for pad in device.strips:
                arms.append((middle(pad) - 0.15, middle(pad) + 0.15, centre(pad), None))
            continue
        for net, pad in zip(units[token][1].split(), device.strips):
            via("m12", centre(pad), middle(pad))
            strap(net, middle(pad), centre(pad), centre(pad))
    return y + shape.extent.height() + 0.6


# capacitors

def capacitors(caps, y):
    """MIM capacitors side by side over the rows; their plates come down to metal4 links onto the tracks."""
    sides = [CAPACITORS[kind] for kind, _, _ in caps]
    x = -(sum(sides) + CAP_GAP * (len(caps) - 1)) / 2
    heads = []
    stack_y = y - 1.6
    for (kind, plus, minus), side in zip(caps, sides):
        plate = Device(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y).plate
        # the top plate's tab is flush with the plate's inner edge, the bottom plate's clear of it
        if x + side / 2 < -1:
            at_plus, at_minus = plate.right - 0.82, plate.right - 3.2
        elif x + side / 2 > 1:
            at_plus, at_minus = plate.left + 0.82, plate.left + 3.2
        else:
            at_plus, at_minus = plate.left + 0.82, plate.right - 0.82
        rect("topmetal1", at_plus - 0.82, stack_y, at_plus + 0.82, y + 1.0)
        via("m4t", at_plus, stack_y)
        rect("metal5", at_minus - 0.31, stack_y - 0.31, at_minus + 0.31, y - 0.3)
        via("m45", at_minus, stack_y)
        heads += [(plus, grid(at_plus)), (minus, grid(at_minus))]
        x += side + CAP_GAP
    # on each side the nets nearest the axis link highest, so no link crosses another's drop
    for sign in (-1, 1):
        side_heads = sorted([(abs(at), net, at) for net, at in heads if at * sign > 0])
        order = []
        for _, net, _ in side_heads:
            if net not in order:
                order.append(net)
        for level, net in enumerate(order):
            link_y = stack_y - 1.0 - SPREAD * level
            ats = [at for _, head_net, at in side_heads if head_net == net]
            for at in ats:
                rect("metal4", at - 0.15, link_y - 0.15, at + 0.15, stack_y)
            far = max(ats, key=abs)
            x = track(net, far)
            rect("metal4", min(far, x) - 0.15, link_y - 0.15, max(far, x) + 0.15, link_y + 0.15)
            reach(net, link_y, "m34", x)
    return y + max(sides)


# tracks, ring and labels

def draw_tracks():
    for (net, x), (low, high) in sorted(spans.items()):
        box = rect("metal3", x - 0.15, low - 0.3, x + 0.15, high + 0.3)
        if net in PORTS.split():
            ports[net] = db.DBox(box.left, box.top - 0.3, box.right, box.top)


def guard_ring(box):
    # the input straps along the bottom keep clear of the ring
    left, right = box.left - MARGIN - RING, box.right + MARGIN + RING
    bottom, top_edge = box.bottom - INPUT_CLEARANCE - RING, box.top + MARGIN + RING
    size = lambda value: f"{grid(value):.3f}u"
    lower = Device(pcell("ptap1", w=size(right - left), l=f"{RING}u"), left, bottom)
    upper = Device(pcell("ptap1", w=size(right - left), l=f"{RING}u"), left, top_edge - RING)
    sides = [Device(pcell("ptap1", w=f"{RING}u", l=size(top_edge - bottom - 2 * RING - 0.6)), at, bottom + RING + 0.3)
             for at in (left, right - RING)]
    for side in sides:
        rect("psd", side.activ.left - 0.03, lower.activ.top, side.activ.right + 0.03, side.activ.bottom)
        rect("psd", side.activ.left - 0.03, side.activ.top, side.activ.right + 0.03, upper.activ.bottom)
        strip = side.strips[0]
        rect("metal1", strip.left, lower.strips[0].top - 0.1, strip.right, upper.strips[0].bottom + 0.1)
    return sides[0].strips[0], sides[1].strips[0]


def draw_arms(left_bar, right_bar):
    """Dummies and taps to the ring on metal1, or a well's dummies to the tap beside them."""
    for low, high, x, beside in arms:
        if beside is not None and beside[0] == "T":
            end = centre(beside[1].strips[0])
        else:
            end = left_bar.right - 0.1 if x < 0 else right_bar.left + 0.1
        rect("metal1", x, low, end, high)


def label(net, box):
    layer = "metal2" if net in ("inp", "inn") else "metal3"
    pin = db.DBox(box.left, box.bottom, box.left + min(0.3, box.width()), box.top)
    rect(layer, pin.left, pin.bottom, pin.right, pin.top, purpose=2)
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(net, db.DTrans(centre(pin), middle(pin))))


def main():
    y, bottoms = 0.0, []
    for kind, pattern, units, *nets in ROWS:
        bottoms.append(y)
        if kind == "mos":
            y = mos_row(pattern, units, nets[0], nets[1], y)
        elif kind == "tail":
            y = tail_row(pattern, units, nets[1], y)
        else:
            y = resistor_row(pattern, units, y)
    above = -1e9
    for index, caps in CAPS:
        above = capacitors(caps, max(bottoms[index], above + 4.5))
    draw_tracks()
    draw_arms(*guard_ring(top.dbbox()))
    for net in PORTS.split():
        label(net, ports[net])


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
