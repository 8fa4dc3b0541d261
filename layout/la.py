import klayout.db as db

# The three stages stand in one column about the axis x = 0, inputs at the bottom and outputs at the top, their
# tails in a band below them. The swing replica's amplifier, divider and capacitor stand right of a channel of
# vertical buses. Each row is one multi-finger PCell whose fingers take their nets from a pattern letter
# (gate, drain, source); two fingers of a letter share a drain, and D is a dummy tied to the strip beside it.
TAIL_ROWS = [
    ("D T T T T T T T T R R T T T T T T T T D", "9.5u", {"T": ("vg3", "t3", "vss"), "R": ("vgr", "pr", "vss")}, "t3 pr vss"),
    ("D T T T T T T T T T T T T T T T T T T T T D", "5u", {"T": ("iref", "t2", "vss")}, "t2 vss"),
    ("D T T T T T T T T T T T T T T T T T T T T D", "5u", {"T": ("iref", "t2", "vss")}, "t2 vss"),
    ("D T T T T T T T T T T T T T T M M M M T T T T T T T T T T T T T T D", "5u",
     {"T": ("iref", "t1", "vss"), "M": ("iref", "iref", "vss")}, "t1 iref vss"),
    ("D T T T T T T T T T T T T T T T T T T T T T T T T T T T T D", "5u", {"T": ("iref", "t1", "vss")}, "t1 vss"),
]

# each pair's halves interdigitated about the axis, in two rows where six fingers a side allow no single one
STAGES = [
    {"rows": ["D B B A A B B D", "D A A B B A A D"], "finger": "5u", "tail": "t1",
     "A": ("inp", "o1n"), "B": ("inn", "o1p"), "loads": "D P N D", "load": ("1u", "2.5u"), "P": "o1p", "N": "o1n"},
    {"rows": ["D B B A A B B D", "D A A B B A A D"], "finger": "3.333u", "tail": "t2",
     "A": ("o1p", "o2n"), "B": ("o1n", "o2p"), "loads": "D P N D", "load": ("1u", "3.5u"), "P": "o2p", "N": "o2n"},
    {"rows": ["D A A B B B B A A D"], "finger": "3u", "tail": "t3",
     "A": ("o2p", "outn"), "B": ("o2n", "outp"), "loads": "D P P R R R R N N D", "load": ("2u", "11.2u"), "P": "outp", "N": "outn"},
]
# the replica's four units in series, between the output loads that they copy
REPLICA_CHAIN = ["yr", "r1", "r2", "r3", "vss"]

# vertical lines in the column: each stage's inputs and outputs either side of the axis
SPINE = {"inner": 0.45, "outer": 1.25}
# each tail rises on both sides of the pair rows, clear of the signal lines
TAIL_METAL = {"t1": 3, "t2": 4, "t3": 5}
TAIL_X = 3.0
IREF_SPINE = -6.0

# the swing replica's amplifier, bottom to top: (kind, pattern, letters, finger, length, gates on the bottom)
REPLICA_ROWS = [
    ("nmos", "D N D", {"N": ("iref", "pb", "vss")}, "4u", "0.5u", ""),
    ("nmos", "D A B D", {"A": ("da", "da", "vss"), "B": ("da", "vg3", "vss")}, "2u", "1u", ""),
    ("pmos", "D A A B B D", {"A": ("tap", "da", "tota"), "B": ("yr", "vg3", "tota")}, "4u", "0.5u", "B"),
    ("pmos", "D P P Q Q B B T T D", {"P": ("pr", "pr", "vdd"), "Q": ("pr", "yr", "vdd"),
                                     "B": ("pb", "pb", "vdd"), "T": ("pb", "tota", "vdd")}, "4u", "0.5u", "BT"),
]
# the divider, 54 k: six units from vdd to the tap, two from the tap to vss
DIVIDER = "D A A A A A A B B D"
DIVIDER_UNITS = {"A": ("26.5u", ["vdd", "n1", "n2", "n3", "n4", "n5", "tap"]), "B": ("25u", ["tap", "m1", "vss"])}
POLE_CAP = ("36.5u", "36.5u")
# the capacitor's site, so that the rows above it stand where they do whatever its size
CAP_SITE = 38.0

# buses of the channel between the column and the replica, left to right
BUSES = "vss vdd iref vgr vg3 pr yr pb tota da tap"
CHANNEL = 16.0
BUS_PITCH = 0.9
REPLICA_X = 27.0

ROW_GAP = 1.7
# between resistor bodies, for the implant and salicide block rules
PAD_GAP = 0.9
TRACK = 0.3
RING = 0.8
MARGIN = 0.8

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
STACK = {0: "GatPoly", 1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
POLY, ACTIVE, NWELL = (5, 0), (1, 0), (31, 0)

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("la")
variants, pieces = {}, []


def grid(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def put(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))


def shapes(cell, layer, x=0.0, y=0.0):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).moved(grid(x), grid(y)) for polygon in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def draw(layer, shape):
    top.shapes(layout.layer(*layer)).insert(shape)
    return shape


def wire(net, level, shape):
    """Metal on a net; pieces of one net that cross on different levels are joined at the end."""
    pieces.append((net, level, draw(METALS[level], shape)))
    return shape


def hline(net, level, y, x1, x2, width=TRACK):
    return wire(net, level, box(x1, y - width / 2, x2, y + width / 2))


def vline(net, level, x, y1, y2, width=TRACK):
    return wire(net, level, box(x - width / 2, y1, x + width / 2, y2))


def via(bottom, upper, x, y):
    put(pcell("via_stack", b_layer=STACK[bottom], t_layer=STACK[upper], vn_columns=1, vn_rows=1), x, y)
    # the metals that a stack passes through keep their minimum area
    for level in range(max(bottom, 1) + 1, upper):
        draw(METALS[level], box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))


def bus_x(net):
    return CHANNEL + BUS_PITCH * BUSES.split().index(net)


# place

def strip_nets(letters, units):
    """Each strip's net, left to right; the first real finger starts on its source or, failing that, its drain."""
    for start in (2, 1):
        nets, left = [], None
        for letter in letters:
            if letter != "D":
                terminals = units[letter][1:]
                left = left or terminals[start - 1]
                if left not in terminals:
                    break
            nets.append(left)
            if letter != "D":
                left = terminals[terminals.index(left) - 1]
        else:
            nets.append(left)
            first = next(net for net in nets if net)
            return [net or first for net in nets]
    raise ValueError(f"no strips fit {' '.join(letters)}")


def row(kind, pattern, units, finger, length, x, y, below=""):
    """One PCell centred on x with its active from y; returns its strips as (net, box), gate bars and active."""
    letters = pattern.split()
    width = f"{grid(float(finger[:-1]) * len(letters)):.4f}".rstrip("0").rstrip(".") + "u"
    cell = pcell(kind, model=f"sg13_lv_{kind}", w=width, l=length, ng=len(letters))
    active = max(shapes(cell, ACTIVE), key=lambda b: b.area())
    x0 = grid(x - active.center().x)
    put(cell, x0, y)
    active = active.moved(x0, grid(y))
    gates = [g for g in shapes(cell, POLY, x0, y) if g.height() > active.height()]
    strips = [s for s in shapes(cell, METALS[1], x0, y) if s.height() > active.height() - 0.05]
    nets = strip_nets(letters, units)
    sides = {letter: "bottom" if letter in below else "top" for letter in units}
    return list(zip(nets, strips)), join_gates(letters, units, gates, strips, nets, sides), active


def head(gate, side):
    """A poly head past the finger's end with one contact; returns the contact's centre."""
    sign = 1 if side == "top" else -1
    edge = gate.top if side == "top" else gate.bottom
    centre, half = gate.center().x, max(gate.width() / 2, 0.15)
    draw(POLY, box(centre - half, edge - sign * 0.05, centre + half, edge + sign * 0.35))
    via(0, 1, centre, edge + sign * 0.2)
    return centre, edge + sign * 0.2


# join gates

def join_gates(letters, units, gates, strips, nets, sides):
    """Each real finger's gate to a metal1 bar on its letter's side that runs over every real finger; a dummy's
    gate on the other side, to its outer strip."""
    real = [index for index, letter in enumerate(letters) if letter != "D"]
    bars, levels = [], {}
    for index, letter in enumerate(letters):
        if letter == "D":
            neighbour = letters[index + 1] if index == 0 else letters[index - 1]
            side = "bottom" if sides[neighbour] == "top" else "top"
            x, level = head(gates[index], side)
            outer = strips[index] if index == 0 else strips[index + 1]
            draw(METALS[1], box(min(x - 0.13, outer.left), level - 0.15, max(x + 0.13, outer.right), level + 0.15))
            draw(METALS[1], box(outer.left, outer.top if side == "top" else outer.bottom, outer.right, level))
        else:
            x, level = head(gates[index], sides[letter])
            levels[(units[letter][0], sides[letter])] = level
    assert len({side for _, side in levels}) == len(levels), "two gate nets on one side"
    left, right = gates[real[0]].center().x - 0.15, gates[real[-1]].center().x + 0.15
    for (net, side), level in levels.items():
        bars.append((net, wire(net, 1, box(left, level - 0.15, right, level + 0.15))))
    return bars


# straps

def tracks(strips, active, order, width=TRACK, spread=1.0, reach=None):
    """Metal2 tracks over a row, top to bottom as in order, with a via on each strip of the track's net."""
    names = order.split()
    spread = min(spread, active.height() / (len(names) + 1))
    width = min(width, spread - 0.22)
    placed = {}
    for index, net in enumerate(names):
        level = active.center().y + spread * ((len(names) - 1) / 2 - index)
        for strip_net, strip in strips:
            if strip_net == net:
                via(1, 2, strip.center().x, level)
        left = active.left if reach is None else min(active.left, reach(net))
        placed[net] = hline(net, 2, level, left, active.right, width)
    return placed


def tail_band(y):
    """Bottom to top: the third tail with the replica's copy, the second tail, the first with the reference diode."""
    band = {"bottom": y}
    for pattern, finger, units, order in TAIL_ROWS:
        strips, bars, active = row("nmos", pattern, units, finger, "0.5u", 0.0, y + ROW_GAP, below="R")
        for net, track in tracks(strips, active, order, 0.5, 1.2).items():
            band.setdefault(net, track)
            if net in BUSES.split():
                hline(net, 2, track.center().y, track.right - 0.3, bus_x(net) + 0.3, track.height())
            if net == "vss":
                band.setdefault("vss tracks", []).append(track)
        for net, bar in bars:
            if net in ("vg3", "vgr"):
                hline(net, 2, bar.center().y, bar.right - 0.3, bus_x(net) + 0.3)
        y = active.top
    band["top"] = y
    vline("iref", 3, IREF_SPINE, band["t2"].bottom, y + 1.0)
    return band


def stage(spec, y):
    """A stage's pair rows above y; returns the first row's bottom and the last row's top."""
    tail = spec["tail"]
    units = {"A": (*spec["A"], tail), "B": (*spec["B"], tail)}
    first = y + ROW_GAP
    for pattern in spec["rows"]:
        strips, bars, active = row("nmos", pattern, units, spec["finger"], "0.13u", 0.0, y + ROW_GAP, below="B")
        placed = tracks(strips, active, f"{spec['B'][1]} {tail} {spec['A'][1]}")
        hline(tail, 2, placed[tail].center().y, -TAIL_X - 0.3, TAIL_X + 0.3)
        y = active.top
    return first, y, placed


def loads(spec, y, spine):
    """The stage's loads in one row on y, p side left of the axis; returns the vdd rail's level."""
    width, length = spec["load"]
    letters = spec["loads"].split()
    unit = pcell("rppd", w=width, l=length)
    pitch = float(width[:-1]) + PAD_GAP
    uppers, lowers, chain = [], [], 0
    for position, letter in enumerate(letters):
        x = (position - (len(letters) - 1) / 2) * pitch - float(width[:-1]) / 2
        put(unit, x, y)
        lower, upper = shapes(unit, METALS[1], x, y)
        if letter == "R":
            # series units turn at alternate ends
            ends = REPLICA_CHAIN[chain:chain + 2]
            nets = ends if chain % 2 == 0 else ends[::-1]
            chain += 1
        elif letter == "D":
            nets = ["vdd", "vdd"]
            draw(METALS[1], box(lower.center().x - 0.15, lower.top, lower.center().x + 0.15, upper.bottom))
        else:
            nets = ["vdd", spec[letter]]
        uppers.append((nets[0], upper))
        lowers.append((nets[1], lower))
    for ends in (uppers, lowers):
        for (net, pad), (other_net, other) in zip(ends, ends[1:]):
            if net == other_net and net != "vdd":
                wire(net, 1, box(pad.left, pad.bottom, other.right, pad.top))
    rail = uppers[0][1].top + 0.9
    for net, pad in uppers:
        if net == "vdd":
            draw(METALS[1], box(pad.center().x - 0.15, pad.top - 0.1, pad.center().x + 0.15, rail + 0.15))
            via(1, 2, pad.center().x, rail)
        else:
            wire(net, 1, pad)
    for net, pad in lowers:
        wire(net, 1, pad)
    for net, pad in uppers:
        if net == "yr":
            hline(net, 2, pad.center().y, pad.left, bus_x(net) + 0.3)
    # the last stage's outputs rise in the gaps beside the replica's units
    if "R" in letters:
        last = max(i for i, letter in enumerate(letters) if letter == "R")
        spine = (lowers[last][1].right + lowers[last + 1][1].left) / 2
    # the loads' lower pads reach the stage's output lines on metal2, alike on both sides
    level = lowers[0][1].center().y
    for side, net in ((-1, spec["P"]), (1, spec["N"])):
        xs = [pad.center().x for n, pad in lowers if n == net] + [side * spine]
        hline(net, 2, level, min(xs) - 0.2, max(xs) + 0.2, 0.26)
    hline("vdd", 2, rail, uppers[0][1].left, bus_x("vdd") + 0.3, 0.6)
    return rail, uppers, spine


def column(band):
    """The stages above the band, with their lines up the column; returns the replica's top pad and the column's top."""
    y, inputs, start = band["top"], ("inp", "inn"), {}
    for index, spec in enumerate(STAGES):
        first, last, placed = stage(spec, y)
        near, far = (SPINE["outer"], SPINE["inner"]) if index % 2 == 0 else (SPINE["inner"], SPINE["outer"])
        for side, net in zip((-1, 1), inputs):
            vline(net, 3, side * near, start.get(net, band["bottom"] - 2.0), last + 0.7)
        tail = spec["tail"]
        for side in (-1, 1):
            vline(tail, TAIL_METAL[tail], side * TAIL_X, band[tail].bottom, placed[tail].top + 0.2, 0.4)
        rail, uppers, out_x = loads(spec, last + ROW_GAP + 0.6, far)
        inputs = (spec["P"], spec["N"])
        for net in inputs:
            start[net] = first - 0.5
        y = rail + 0.6
    return placed, out_x, inputs, uppers, y


# the swing replica beside the column

def replica(y):
    """The amplifier's rows above y, one well round the pmos rows; returns the top."""
    well = None
    # a substrate tie beside the nmos rows
    tie = pcell("ptap1", w="10u", l="0.8u")
    put(tie, REPLICA_X + 4.0, y + 1.0)
    strip = shapes(tie, METALS[1], REPLICA_X + 4.0, y + 1.0)[0]
    wire("vss", 1, strip)
    hline("vss", 3, strip.center().y, bus_x("vss") - 0.3, strip.left + 0.5)
    y = strip.top
    for kind, pattern, units, finger, length, below in REPLICA_ROWS:
        y += ROW_GAP + (1.0 if kind == "pmos" and well is None else 0.0)
        strips, bars, active = row(kind, pattern, units, finger, length, REPLICA_X + 9.0, y, below)
        nets = sorted({net for net, _ in strips}, key=BUSES.split().index)
        for net, track in tracks(strips, active, " ".join(nets)).items():
            hline(net, 3, track.center().y, bus_x(net) - 0.3, track.left + 0.4, track.height())
        for net, bar in bars:
            hline(net, 3, bar.center().y, bus_x(net) - 0.3, bar.left + 0.4)
        if kind == "pmos":
            well = active if well is None else well + active
        y = active.top
    tie = pcell("ntap1", w=f"{grid(well.width() + 2.0):.3f}u", l="1u")
    put(tie, well.left - 1.0, y + 1.2)
    strip = shapes(tie, METALS[1], well.left - 1.0, y + 1.2)[0]
    wire("vdd", 1, strip)
    hline("vdd", 3, strip.center().y, bus_x("vdd") - 0.3, strip.left + 0.5)
    draw(NWELL, box(well.left - 1.3, well.bottom - 0.5, well.right + 1.3, strip.top + 0.45))
    return strip.top + 6.3


def divider(y):
    """The divider's units in one row, joined at alternate ends; its three nets rise to their own levels."""
    letters = DIVIDER.split()
    uppers, lowers, counts, x = [], [], {}, REPLICA_X + 1.0
    for index, letter in enumerate(letters):
        length, chain = DIVIDER_UNITS[letter if letter != "D" else ("A" if index == 0 else "B")]
        unit = pcell("rppd", w="1u", l=length)
        # tops level, so that the units join at alternate ends on one line
        at = y + float(DIVIDER_UNITS["A"][0][:-1]) - float(length[:-1])
        put(unit, x, at)
        lower, upper = shapes(unit, METALS[1], x, at)
        if letter == "D":
            nets = [chain[0] if index == 0 else chain[-1]] * 2
            draw(METALS[1], box(lower.center().x - 0.15, lower.top, lower.center().x + 0.15, upper.bottom))
        else:
            k = counts[letter] = counts.get(letter, -1) + 1
            nets = chain[k:k + 2] if k % 2 == 0 else chain[k:k + 2][::-1]
        uppers.append((nets[0], upper))
        lowers.append((nets[1], lower))
        x += 1.0 + PAD_GAP
    for ends in (uppers, lowers):
        for (net, pad), (other_net, other) in zip(ends, ends[1:]):
            if net == other_net:
                draw(METALS[1], box(pad.left, max(pad.bottom, other.bottom), other.right, min(pad.top, other.top)))
    level = max(pad.top for _, pad in uppers)
    for lift, net in ((0.8, "vdd"), (1.6, "tap"), (2.4, "vss")):
        pad = next(pad for n, pad in uppers if n == net)
        wire(net, 1, box(pad.center().x - 0.15, pad.top - 0.1, pad.center().x + 0.15, level + lift + 0.15))
        hline(net, 3, level + lift, bus_x(net) - 0.3, pad.center().x + 0.2)
    return level + 3.0


def pole_cap(y):
    """The 2 pF dominant-pole capacitor: top plate on vg3, bottom plate on vss."""
    cap = pcell("cmim", w=POLE_CAP[0], l=POLE_CAP[1])
    put(cap, REPLICA_X + 0.6, y)
    plate = shapes(cap, (126, 0), REPLICA_X + 0.6, y)[0]
    lower = shapes(cap, METALS[5], REPLICA_X + 0.6, y)[0]
    assert lower.top <= y + CAP_SITE, "the capacitor overruns its site"
    wire("vss", 5, lower)
    wire("vg3", 6, plate)
    hline("vg3", 6, plate.center().y, bus_x("vg3") - 1.0, plate.left + 1.0, 1.8)
    hline("vss", 3, lower.bottom + 1.0, bus_x("vss") - 0.3, lower.left + 2.0, 0.6)
    return y + CAP_SITE


# guard ring

def guard_ring(inner):
    outer = inner.enlarged(RING, RING)
    across = pcell("ptap1", w=f"{grid(outer.width()):.3f}u", l=f"{RING:.3f}u")
    upright = pcell("ptap1", w=f"{RING:.3f}u", l=f"{grid(inner.height() - 1.2):.3f}u")
    put(across, outer.left, outer.bottom)
    put(across, outer.left, inner.top)
    put(upright, outer.left, inner.bottom + 0.6)
    put(upright, inner.right, inner.bottom + 0.6)
    bottom = shapes(across, METALS[1], outer.left, outer.bottom)[0]
    upper = shapes(across, METALS[1], outer.left, inner.top)[0]
    left = shapes(upright, METALS[1], outer.left, inner.bottom + 0.6)[0]
    right = shapes(upright, METALS[1], inner.right, inner.bottom + 0.6)[0]
    for bar in (bottom, upper):
        wire("vss", 1, bar)
    for bar in (left, right):
        wire("vss", 1, box(bar.left, bottom.top - 0.1, bar.right, upper.bottom + 0.1))
    return outer, bottom, upper, left


# joins where one net's pieces cross

def join():
    """A via stack where two pieces of one net cross on different levels, unless they are joined already."""
    owner = list(range(len(pieces)))

    def find(i):
        while owner[i] != i:
            owner[i] = owner[owner[i]]
            i = owner[i]
        return i

    pairs = []
    for i, (net, level, piece) in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            other_net, other_level, other = pieces[j]
            if net != other_net:
                continue
            shared = piece & other
            if shared.empty() or shared.width() < 0.2 or shared.height() < 0.2:
                if level == other_level and piece.touches(other):
                    owner[find(i)] = find(j)
                continue
            if level == other_level:
                owner[find(i)] = find(j)
            else:
                pairs.append((abs(level - other_level), i, j, shared))
    for _, i, j, shared in sorted(pairs, key=lambda p: p[0]):
        if find(i) == find(j):
            continue
        (net, low, _), (_, high, _) = sorted((pieces[i], pieces[j]), key=lambda p: p[1])
        x, y = grid(shared.center().x), grid(shared.center().y)
        spot = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for other_net, level, other in pieces:
            assert other_net == net or not (low <= level <= high and other.overlaps(spot)), f"{net} crosses {other_net} at {x}, {y}"
        via(low, high, x, y)
        owner[find(i)] = find(j)


# labels

def label(net, level, shape):
    number = METALS[level][0]
    draw((number, 2), shape)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


def main():
    band = tail_band(0.0)
    placed, out_x, outputs, uppers, column_top = column(band)
    replica_top = divider(replica(pole_cap(band["bottom"])))
    top_edge = max(column_top, replica_top)
    for net in BUSES.split():
        vline(net, 4, bus_x(net), band["bottom"] - 1.0, top_edge, 0.4 if net in ("vdd", "vss") else TRACK)
    ring, bottom, upper, left = guard_ring(top.dbbox().enlarged(MARGIN, MARGIN))
    for track in band["vss tracks"]:
        hline("vss", 2, track.center().y, left.left + 0.1, track.left + 0.3, track.height())
    # the last replica unit ends on vss, straight up to the ring
    pad = next(pad for net, pad in uppers if net == "vss")
    wire("vss", 1, box(pad.center().x - 0.2, pad.top - 0.1, pad.center().x + 0.2, upper.bottom + 0.1))
    # the outputs leave the top edge and the inputs the bottom, alike on both sides
    for side, net in zip((-1, 1), outputs):
        track = placed[net]
        hline(net, 2, track.center().y, side * out_x - 0.3, side * out_x + 0.3, track.height())
        hline(net, 2, track.center().y, track.left if side < 0 else track.right, side * out_x, track.height())
        vline(net, 3, side * out_x, track.bottom, ring.top)
        label(net, 3, box(side * out_x - 0.15, ring.top - 0.3, side * out_x + 0.15, ring.top))
    for side, net in zip((-1, 1), ("inp", "inn")):
        vline(net, 3, side * SPINE["outer"], ring.bottom, band["bottom"])
        label(net, 3, box(side * SPINE["outer"] - 0.15, ring.bottom, side * SPINE["outer"] + 0.15, ring.bottom + 0.3))
    join()
    for net in ("vdd", "iref", "vg3", "vgr"):
        x = bus_x(net)
        label(net, 4, box(x - 0.15, top_edge - 0.3, x + 0.15, top_edge))
    label("vss", 1, box(bottom.left + 1.0, bottom.bottom, bottom.left + 1.3, bottom.top))


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
