import klayout.db as db

INPUT_ROW = "D M R M M R M M R M D"
BLEED_ROW = "D M R M M R M D"
RESISTOR_ROW = "D RL RF RS ML MF MS RL RF RS D"

# width, length and count of the segments of each resistor kind; with 4.5 ohm um / w at both heads
# of every segment, each resistor keeps its value at tt
SEGMENTS = {"L": ("1u", "27.765u", 4), "F": ("0.5u", "28.385u", 6), "S": ("0.5u", "23.5u", 6)}
ENDS = {"ML": [("vdd", "out")], "MF": [("out", "in")], "MS": [("in", "fs")],
        "RL": [("vdd", "rd1"), ("rd1", "rout")],
        "RF": [("rf1", "rin"), ("rout", "rf1")],
        "RS": [("rin", "rf2"), ("rf2", "fsr")]}
SPACING = 0.4

# rails as (offset, thickness): tracks below the resistor pads, rails above each row's active edge;
# the thick ones carry load or supply current within the metal limits at 105 C; the replica's
# midpoints cross the array in series with its loads, so their tracks are wide with six cuts an end
TRACKS = {"rd1": (-1.0, 0.7), "rf1": (-2.0, 0.7), "rf2": (-3.0, 0.7), "vdd": (-4.0, 0.7)}
CUTS = {"rd1": 3, "rf1": 3, "rf2": 3, "vdd": 2}
INPUT_RAILS = {"vss": (0.6, 0.7), "fsr": (0.6, 0.7), "rout": (2.0, 0.7), "out": (3.3, 0.7)}
BLEED_RAILS = {"vdd": (0.8, 1.0), "rout": (2.5, 0.7), "out": (4.3, 0.7)}
DROPS = {"out": 0.8, "vdd": 0.8, "rd1": 0.5, "rout": 0.5}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "res": (24, 0), "nwell": (31, 0),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "extblock": (111, 0)}
STACKS = {"poly": ("GatPoly", "Metal1"), "m12": ("Metal1", "Metal2"), "m13": ("Metal1", "Metal3"),
          "m23": ("Metal2", "Metal3"), "m24": ("Metal2", "Metal4"), "m25": ("Metal2", "Metal5"),
          "m35": ("Metal3", "Metal5")}

# the input leaves on metal4 toward the photodiode at the left edge, between two vss tracks
EXIT = {"in": 0.3, "gap": 1.0, "shield": 0.5}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("tia_core")
variants, rails, placed = {}, {}, set()


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, purpose=None):
    number, datatype = LAYERS[name]
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(number, datatype if purpose is None else purpose)).insert(box)
    return box


def centre(box):
    return (box.left + box.right) / 2


def middle(box):
    return (box.bottom + box.top) / 2


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


class Device:
    """A PCell placed in the top cell, with its shapes in the top cell's um."""

    def __init__(self, cell, x=0.0, y=0.0, insert=True):
        x, y = grid(x), grid(y)
        if insert:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
            found = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
            return sorted(found, key=lambda box: (box.left, box.bottom))

        self.strips, self.gates, self.activ = boxes("metal1"), boxes("poly"), (boxes("activ") or [None])[0]
        self.body, self.block = (boxes("res") or [None])[0], (boxes("extblock") or [None])[0]

    def pitch(self):
        return self.strips[-1].left - self.strips[0].left


def via(kind, x, y, columns=1, rows=1):
    key = (kind, grid(x), grid(y))
    if key in placed:
        return
    placed.add(key)
    bottom, upper = STACKS[kind]
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))
    # the metals that a stack passes through keep their minimum area
    for level in range(int(bottom[-1]) + 1 if bottom.startswith("Metal") else 9, int(upper[-1])):
        rect(f"metal{level}", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def extend(net, x, y, height, reach=0.0):
    key = next((key for key in rails if key[:2] == (net, grid(y))), (net, grid(y), height))
    span = rails.setdefault(key, [x - reach, x + reach])
    span[0], span[1] = min(span[0], x - reach), max(span[1], x + reach)


def tap(net, x, y, height, kind="m12", columns=1):
    via(kind, x, y, columns, rows=1 if height < 0.5 else 2)
    extend(net, x, y, height, reach=max(0.0, 0.205 * columns - 0.31))


def draw_rails():
    for (net, y, height), (left, right) in rails.items():
        rect("metal2", left - 0.25, y - height / 2, right + 0.25, y + height / 2)


def label(name, layer, box):
    number = LAYERS[layer][0]
    rect(layer, box.left, box.bottom, box.right, box.top, purpose=2)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(centre(box), middle(box))))


def join_gates(device, side, xs):
    """Poly bar across the fingers on one side, contacts at xs; returns the contacts' y."""
    first, last = device.gates[0], device.gates[-1]
    sign = 1 if side == "top" else -1
    edge = first.top if side == "top" else first.bottom
    rect("poly", first.left, edge - sign * 0.05, last.right, edge + sign * 0.35)
    for x in xs:
        via("poly", x, edge + sign * 0.2)
    return edge + sign * 0.2


def tie_dummy(device, side, outer):
    x = centre(device.strips[1])
    y = join_gates(device, side, [x])
    rect("metal1", min(outer.left, x - 0.13), y - 0.15, max(outer.right, x + 0.13), y + 0.15)
    rect("metal1", outer.left, outer.top if side == "top" else outer.bottom, outer.right, y)


def row(cells, x, y):
    devices = []
    for cell in cells:
        devices.append(Device(cell, x, y))
        x += devices[-1].pitch()
    return devices


def row_width(cells):
    shapes = [Device(cell, insert=False) for cell in cells]
    return sum(shape.pitch() for shape in shapes[:-1]) + shapes[-1].activ.width()


# resistor array

def place_resistors(y):
    tokens, x, units = RESISTOR_ROW.split(), 0.0, []
    for index, token in enumerate(tokens):
        kind = (tokens[1] if index == 0 else tokens[-2])[1] if token == "D" else token[1]
        width, length, count = SEGMENTS[kind]
        stripes = []
        for _ in range(1 if token == "D" else count):
            stripes.append(Device(pcell("rsil", w=width, l=length), x, y))
            x += stripes[-1].body.width() + SPACING
        units.append((token, stripes))
    blocks = [stripe.block for _, stripes in units for stripe in stripes]
    rect("extblock", blocks[0].left, min(box.bottom for box in blocks), blocks[-1].right, max(box.top for box in blocks))
    return units


def join_segments(units):
    """Serpentine joins, grown away from the bodies to carry the load current."""
    for token, stripes in units:
        for k in range(len(stripes) - 1):
            pad = 1 if k % 2 == 0 else 0
            one, other = stripes[k].strips[pad], stripes[k + 1].strips[pad]
            rect("metal1", one.left, one.bottom - 0.4 * (1 - pad), other.right, one.top + 0.4 * pad)


def resistor_ends(units):
    """End pads of every unit with their nets, left to right; neighbours on one net are bridged."""
    ends, seen = [], {}
    for token, stripes in units:
        if token == "D":
            ends.append(("vss", stripes[0].strips[0]))
            continue
        left, right = ENDS[token][seen.get(token, 0)]
        seen[token] = seen.get(token, 0) + 1
        ends += [(left, stripes[0].strips[0]), (right, stripes[-1].strips[0])]
    merged = [ends[0]]
    for net, pad in ends[1:]:
        if net == merged[-1][0]:
            merged[-1] = (net, rect("metal1", merged[-1][1].left, pad.bottom, pad.right, pad.top))
        else:
            merged.append((net, pad))
    return merged


def channel(ends, bottom):
    """Tracks under the array for vdd and the replica's inner nodes; returns the other ends."""
    drops = {}
    for net, pad in ends:
        x, width = centre(pad), DROPS.get(net, 0.3)
        if net in TRACKS:
            offset, height = TRACKS[net]
            y = bottom + offset
            rect("metal1", x - width / 2, pad.top, x + width / 2, y)
            tap(net, x, y, height, columns=CUTS[net])
        elif net != "vss":
            drops[net] = (x, pad.top, width)
    return drops


def drop(drops, net, y):
    x, start, width = drops[net]
    rect("metal1", x - width / 2, start, x + width / 2, y)
    return x


def turn_down(drops, net, turn, rail):
    """Metal1 down to the turn, then metal2 to the net's rail."""
    x, width = drop(drops, net, turn), drops[net][2]
    via("m12", x, turn, columns=2 if width > 0.5 else 1)
    rect("metal2", x - width / 2, turn + 0.1, x + width / 2, rail)
    extend(net, x, rail, 0.7)
    return x


# input array, sinks and rate switches

def join_inputs(units, y):
    """M gates up to the in bar, R gates down to the rin bar, dummies to vss; sources on stacked vias."""
    contacts = {"M": [], "R": []}
    for index, (token, device) in enumerate(units):
        drain = {"M": "out", "R": "rout", "D": "vss"}[token]
        for k, strip in enumerate(device.strips):
            net = drain if k == 1 else "vss"
            offset, height = INPUT_RAILS[net]
            tap(net, centre(strip), y + offset, height, kind="m13" if net == "vss" else "m12")
        if token == "D":
            tie_dummy(device, "top", device.strips[0] if index == 0 else device.strips[-1])
        else:
            x = centre(device.strips[1])
            contacts[token].append((x, join_gates(device, "top" if token == "M" else "bottom", [x])))
    bars = {}
    for token, net in (("M", "in"), ("R", "rin")):
        (left, level), (right, _) = contacts[token][0], contacts[token][-1]
        bars[net] = rect("metal1", left - 0.15, level - 0.15, right + 0.15, level + 0.15)
    return bars


def place_sinks(rin_x, y, right):
    standing = pcell("nmos", w="4.4u", l="1u", ng=2)
    mbs = Device(standing, rin_x - centre(Device(standing, insert=False).strips[1]), y)
    ms = Device(pcell("nmos", w="8u", l="1u", ng=2), mbs.activ.right + 0.7, y)
    assert ms.activ.right + 1.0 < right, "the sinks run into the input array"
    tie = Device(pcell("ptap1", w="1u", l="4u"), mbs.activ.left - 1.5, y)
    offset, height = INPUT_RAILS["vss"]
    for strip in mbs.strips[::2] + ms.strips[::2]:
        tap("vss", centre(strip), y + offset, height)
    tap("vss", centre(tie.activ), y + offset, height)
    stubs = {}
    for net, device in (("vbs", mbs), ("vcan", ms)):
        x = centre(device.gates[0])
        level = join_gates(device, "top", [x])
        stubs[net] = rect("metal1", x - 0.13, level - 0.08, x + 0.13, level + 0.6)
    return mbs, ms, tie, stubs


def place_switches(x, y):
    tgn = Device(pcell("nmos", w="8u", l="0.13u", ng=2), x, y)
    tgp = Device(pcell("pmos", w="32u", l="0.13u", ng=8), tgn.activ.right + 0.92, y)
    well = Device(pcell("ntap1", w="1u", l="4u"), tgp.activ.right + 0.5, y)
    tgpr = Device(pcell("pmos", w="16u", l="0.13u", ng=4), well.activ.right + 0.5, y)
    tgnr = Device(pcell("nmos", w="4u", l="0.13u", ng=1), tgpr.activ.right + 0.92, y)
    rect("nwell", tgp.activ.left - 0.31, y - 0.31, tgpr.activ.right + 0.31, tgp.activ.top + 0.31)
    for strip in tgp.strips[1::2] + [tgn.strips[1]]:
        tap("out", centre(strip), y + INPUT_RAILS["out"][0], 0.7)
    for strip in tgpr.strips + tgnr.strips:
        net = "fsr" if strip in tgpr.strips[::2] or strip is tgnr.strips[0] else "rout"
        tap(net, centre(strip), y + INPUT_RAILS[net][0], 0.7)
    return tgn, tgp, well, tgpr, tgnr


def join_switches(tgn, tgp, tgpr, tgnr, fs_y):
    """fs strips up to a metal1 bar, rate on metal2 under the row, rateb on a metal1 bar."""
    for strip in tgn.strips[::2] + tgp.strips[::2]:
        rect("metal1", strip.left, strip.top, strip.right, fs_y)
    rect("metal1", tgn.strips[0].left, fs_y - 0.15, tgp.strips[-1].right, fs_y + 0.15)
    rate_y = tgn.activ.bottom - 1.15
    for device, x in ((tgn, centre(tgn.strips[1])), (tgnr, centre(tgnr.gates[0]))):
        level = join_gates(device, "bottom", [x])
        rect("metal1", x - 0.15, level + 0.08, x + 0.15, rate_y)
        tap("rate", x, rate_y, 0.3)
    xs = [centre(strip) for strip in tgp.strips[1::2] + tgpr.strips[1::2]]
    level = join_gates(tgp, "bottom", xs[:len(tgp.strips) // 2])
    join_gates(tgpr, "bottom", xs[len(tgp.strips) // 2:])
    return rate_y, rect("metal1", xs[0] - 0.15, level - 0.15, xs[-1] + 0.15, level + 0.15)


# bleed rows

def place_bleed(x, y, side):
    unit, dummy = pcell("pmos", w="40u", l="0.5u", ng=8), pcell("pmos", w="10u", l="0.5u", ng=2)
    tokens = BLEED_ROW.split()
    devices = row([dummy if token == "D" else unit for token in tokens], x, y)
    contacts = []
    for index, (token, device) in enumerate(zip(tokens, devices)):
        drain = {"M": "out", "R": "rout", "D": "vdd"}[token]
        for k, strip in enumerate(device.strips):
            net = drain if k % 2 else "vdd"
            tap(net, centre(strip), y + BLEED_RAILS[net][0], BLEED_RAILS[net][1])
        if token == "D":
            tie_dummy(device, side, device.strips[0] if index == 0 else device.strips[-1])
        else:
            xs = [centre(strip) for strip in device.strips[1::2]]
            contacts += [(x, join_gates(device, side, xs)) for x in xs]
    return devices, contacts


def strap(net, x, width, stops, layer="metal3"):
    """A vertical strap with a via stack at each (y, kind, columns) stop."""
    for y, kind, columns in stops:
        via(kind, x, y, columns, rows=2)
        if kind == "m13":
            rect("metal2", x - 0.35 * columns, y - 0.35, x + 0.35 * columns, y + 0.35)
        else:
            extend(net, x, y, 0.7)
    ys = [y for y, _, _ in stops]
    return rect(layer, x - width / 2, min(ys) - 0.4, x + width / 2, max(ys) + 0.4)


def guard_ring(box, margin=1.2):
    left, bottom, right, top_edge = box.left - margin, box.bottom - margin, box.right + margin, box.top + margin
    size = lambda value: f"{grid(value):.3f}u"
    lower = Device(pcell("ptap1", w=size(right - left), l="0.6u"), left, bottom)
    upper = Device(pcell("ptap1", w=size(right - left), l="0.6u"), left, top_edge - 0.6)
    sides = [Device(pcell("ptap1", w="0.6u", l=size(top_edge - bottom - 1.8)), x, bottom + 0.9)
             for x in (left, right - 0.6)]
    for side in sides:
        rect("psd", side.activ.left - 0.03, lower.activ.top, side.activ.right + 0.03, side.activ.bottom)
        rect("psd", side.activ.left - 0.03, side.activ.top, side.activ.right + 0.03, upper.activ.bottom)
        strip = side.strips[0]
        rect("metal1", strip.left, lower.strips[0].top - 0.1, strip.right, strip.bottom)
        rect("metal1", strip.left, strip.top, strip.right, upper.strips[0].bottom + 0.1)
    bars = {"bottom": lower, "top": upper, "left": sides[0], "right": sides[1]}
    return db.DBox(left, bottom, right, top_edge), bars


def strap_ring(ring, bars):
    """Metal2 along the middle of each bar, with a row of cuts down the bar's metal1."""
    inner = ring.enlarged(-0.3, -0.3)
    for x1, y1, x2, y2 in ((inner.left, inner.bottom, inner.right, inner.bottom), (inner.left, inner.top, inner.right, inner.top),
                           (inner.left, inner.bottom, inner.left, inner.top), (inner.right, inner.bottom, inner.right, inner.top)):
        rect("metal2", x1 - 0.25, y1 - 0.25, x2 + 0.25, y2 + 0.25)
    for bar in bars.values():
        strip = bar.strips[0]
        length, along = max(strip.width(), strip.height()), strip.width() > strip.height()
        count = int((length - 0.3) / 0.41)
        via("m12", centre(strip), middle(strip), columns=count if along else 1, rows=1 if along else count)


def tie_to_ring(bars, units, y):
    """Dummy stripes to the ring, and the ring to the vss rail."""
    for (_, stripes), side in ((units[0], bars["left"]), (units[-1], bars["right"])):
        strip = side.strips[0]
        for pad in stripes[0].strips:
            rect("metal1", min(pad.left, strip.left), pad.bottom, max(pad.right, strip.right), pad.top)
    x = centre(bars["left"].strips[0])
    (left, _), = [span for (net, at, _), span in rails.items() if net == "vss" and at == grid(y)]
    rect("metal2", x - 0.2, y - 0.35, left, y + 0.35)


def vss_spine(plate, ring):
    """vss from the plate to the ring: metal4 to the top and bottom bars, metal5 to the right one."""
    x, y = plate.left + 0.5, middle(plate)
    via("m35", x, y, columns=2, rows=2)
    for at in (ring.bottom + 0.3, ring.top - 0.3):
        via("m24", x, at, columns=2)
    rect("metal5", x - 0.5, y - 0.4, ring.right - 0.05, y + 0.4)
    via("m25", ring.right - 0.3, y, rows=2)
    return rect("metal4", x - 0.5, ring.bottom + 0.05, x + 0.5, ring.top - 0.05)


def input_exit(start, y, ring, spine):
    """in from its metal2 rail to metal4, out to the left edge between vss tracks that run from the edge to the spine."""
    via("m24", start, y)
    offset = (EXIT["in"] + EXIT["shield"]) / 2 + EXIT["gap"]
    for at in (y - offset, y + offset):
        rect("metal4", ring.left, at - EXIT["shield"] / 2, spine.right, at + EXIT["shield"] / 2)
        via("m24", ring.left + 0.3, at)
    return rect("metal4", ring.left, y - EXIT["in"] / 2, start + 0.2, y + EXIT["in"] / 2)


def tap_strip(extent, bleed, plate):
    """A substrate tap along the input row, under it, with cuts up to the vss plate."""
    ties = bleed[3]
    y = extent.bottom - 1.45
    assert y - 0.31 >= ties[1].activ.top + 0.24, "the tap strip runs into the bleed well"
    strip = Device(pcell("ptap1", w=f"{grid(extent.width()):.3f}u", l="0.5u"), extent.left, y).strips[0]
    count = int((plate.width() - 1.0) / 3.0)
    for k in range(count + 1):
        x = plate.left + 0.9 + k * (plate.width() - 1.8) / count
        via("m13", x, middle(strip), columns=2)
        rect("metal2", x - 0.7, middle(strip) - 0.35, x + 0.7, middle(strip) + 0.35)


def resistor_array(y):
    units = place_resistors(y)
    join_segments(units)
    ends = resistor_ends(units)
    return units, channel(ends, units[0][1][0].strips[0].bottom)


def device_row(drops, y, turn):
    """Input array under the out and in ends, sinks under rin, rate switches to the right."""
    unit, tokens = pcell("nmos", w="8u", l="0.13u", ng=2), INPUT_ROW.split()
    start = (drops["out"][0] + drops["in"][0] - row_width([unit] * len(tokens))) / 2
    inputs = list(zip(tokens, row([unit] * len(tokens), start, y)))
    bars = join_inputs(inputs, y)
    array = db.DBox(inputs[0][1].activ.left, y, inputs[-1][1].activ.right, inputs[0][1].activ.top)
    in_y = middle(bars["in"])

    mbs, ms, tie, ports = place_sinks(drops["rin"][0], y, array.left)
    rect("metal1", ms.strips[1].left, ms.strips[1].top, ms.strips[1].right, in_y)
    tap("in", centre(ms.strips[1]), in_y, 0.3)
    tap("in", bars["in"].left + 0.15, in_y, 0.3)
    rin = bars["rin"]
    rect("metal1", mbs.strips[1].left, rin.bottom, rin.right, rin.top)
    rect("metal1", mbs.strips[1].left, rin.top, mbs.strips[1].right, mbs.strips[1].bottom)

    tgn, tgp, well, tgpr, tgnr = place_switches(array.right + 1.0, y)
    rate_y, ports["rateb"] = join_switches(tgn, tgp, tgpr, tgnr, in_y)

    out_x = turn_down(drops, "out", turn, y + INPUT_RAILS["out"][0])
    assert out_x - 0.4 > bars["in"].left + 0.6, "the out drop crosses the in link"
    rout_x = turn_down(drops, "rout", turn, y + INPUT_RAILS["rout"][0])
    assert rout_x - 0.25 > tgp.strips[-2].right + 0.5, "the rout drop runs into the out rail"
    turn_down(drops, "fsr", turn, y + INPUT_RAILS["fsr"][0])
    drop(drops, "in", in_y)
    drop(drops, "fs", in_y)
    drop(drops, "rin", mbs.strips[1].top)
    ports.update(bars)
    extent = db.DBox(tie.activ.left, y, array.right, array.top)
    return array, extent, well, tgp, rate_y, ports


def bleed_rows(left, right, top_edge):
    """Two rows in one well, centred under the resistor array, with a well tap along each."""
    unit, dummy = pcell("pmos", w="40u", l="0.5u", ng=8), pcell("pmos", w="10u", l="0.5u", ng=2)
    width = row_width([dummy if token == "D" else unit for token in BLEED_ROW.split()])
    height = Device(unit, insert=False).activ.height()
    x = (left + right - width) / 2
    upper_y = top_edge - 0.6 - 1.0 - height
    lower_y = upper_y - height - 1.6
    contacts = place_bleed(x, lower_y, "top")[1] + place_bleed(x, upper_y, "bottom")[1]
    xs, ys = [at for at, _ in contacts], [at for _, at in contacts]
    vbl = rect("metal1", min(xs) - 0.15, min(ys) - 0.15, max(xs) + 0.15, max(ys) + 0.15)
    ties = [Device(pcell("ntap1", w=f"{grid(width + 3.5):.3f}u", l="1u"), x - 2.5, y)
            for y in (lower_y - 1.6, upper_y + height + 0.6)]
    rect("nwell", ties[0].activ.left - 0.24, ties[0].activ.bottom - 0.24, ties[1].activ.right + 0.24, ties[1].activ.top + 0.24)
    return x, lower_y, upper_y, ties, vbl


def supplies(array, well, tgp, bleed, vdd_y, y):
    """vdd enters on the wide strap at the left and vss on the plate over the input array."""
    x, lower_y, upper_y, ties, _ = bleed
    ties_y = [middle(tie.activ) for tie in ties]
    rows = lambda net, kind="m23", columns=2: [(at + BLEED_RAILS[net][0], kind, columns) for at in (lower_y, upper_y)]
    vdd = strap("vdd", x - 1.75, 2.4, [(vdd_y, "m23", 2)] + rows("vdd") + [(at, "m13", 2) for at in ties_y])
    strap("vdd", centre(well.activ), 0.7, [(y + 1.0, "m13", 1)] + rows("vdd", columns=1) + [(at, "m13", 1) for at in ties_y])
    strap("rout", centre(tgp.strips[7]), 0.7, [(y + INPUT_RAILS["rout"][0], "m23", 2)] + rows("rout", columns=1))
    strap("out", centre(array), 1.4, [(y + INPUT_RAILS["out"][0], "m24", 3)] + rows("out", "m24"), "metal4")
    vss = rect("metal3", array.left - 0.3, y - 1.7, array.right + 0.3, y + 1.6)
    return vdd, vss


def labels(ports, rate_y, y):
    for net, box in ports.items():
        layer = {"vdd": "metal3", "vss": "metal3", "in": "metal4"}.get(net, "metal1")
        label(net, layer, db.DBox(box.left, box.bottom, box.left + 0.26, box.bottom + 0.26))
    for net, at in (("out", y + INPUT_RAILS["out"][0]), ("rout", y + INPUT_RAILS["rout"][0]), ("rate", rate_y)):
        (start, _), = [span for (name, level, _), span in rails.items() if name == net and level == grid(at)]
        label(net, "metal2", db.DBox(start - 0.25, at - 0.1, start + 0.15, at + 0.1))


def main():
    device_y = 0.0
    array_y = device_y + 9.6
    units, drops = resistor_array(array_y)
    array, extent, well, tgp, rate_y, ports = device_row(drops, device_y, array_y - 4.4)
    # the upper tap's buried layer keeps 1.5 um from the switch well's tap
    bleed = bleed_rows(units[0][1][0].body.left, units[-1][1][-1].body.right, device_y - 2.14)
    ports["vbl"] = bleed[-1]
    vdd_y = units[0][1][0].strips[0].bottom + TRACKS["vdd"][0]
    ports["vdd"], ports["vss"] = supplies(array, well, tgp, bleed, vdd_y, device_y)
    tap_strip(extent, bleed, ports["vss"])
    draw_rails()
    ring, bars = guard_ring(top.dbbox())
    strap_ring(ring, bars)
    tie_to_ring(bars, units, device_y + INPUT_RAILS["vss"][0])
    spine = vss_spine(ports["vss"], ring)
    (start, _), = [span for (net, _, _), span in rails.items() if net == "in"]
    ports["in"] = input_exit(start + 0.6, middle(ports["in"]), ring, spine)
    labels(ports, rate_y, device_y)


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
