import klayout.db as db

# The signal runs left to right: the three pairs side by side at one level, each with its own axis. Between two
# pairs the link's p and n lines rise apart in the gap, fed by straps at the rows' levels, and the link's loads stand
# right above its lines; the last stage's loads and the swing replica's units stand below its pair. The tails lie in
# a band below, each row centred on its own pair. The replica's amplifier, divider and capacitor stand right of a
# channel of vertical buses. Each row is one multi-finger PCell whose fingers take their nets from a pattern letter
# (gate, drain, source); two fingers of a letter share a drain, and D is a dummy tied to the strip beside it.

# each pair's halves interdigitated about its axis, in two rows where six fingers a side allow no single one;
# A's gates are joined above the row and B's below, B's drains on the upper track and A's on the lower
STAGES = [
    {"rows": ["D B B A A B B D", "D A A B B A A D"], "finger": "5u", "tail": "t1",
     "A": ("inp", "o1n"), "B": ("inn", "o1p")},
    {"rows": ["D B B A A B B D", "D A A B B A A D"], "finger": "3.333u", "tail": "t2",
     "A": ("o1p", "o2n"), "B": ("o1n", "o2p")},
    {"rows": ["D A A B B B B A A D"], "finger": "3u", "tail": "t3",
     "A": ("o2p", "outn"), "B": ("o2n", "outp")},
]
# each link's loads stand over its two lines, a dummy between them
LINK_LOADS = "D P D N D"
LOADS = [("1u", "2.1u"), ("1u", "3u")]
# the last stage's loads below its pair, two units a side, with the replica's four units that copy them outside
OUT_LOADS = "D R R P P N N R R D"
OUT_LOAD = ("2u", "11.2u")
# the replica's units from yr to vss, in the order of OUT_LOADS's R letters from the right
REPLICA_CHAIN = ["yr", "r1", "r2", "r3", "vss"]

# from the pairs down: the third tail with the replica's copy, the second tail, the first with the reference diode;
# each row centred on its own stage: (stage, pattern, finger, letters, tracks top to bottom)
TAIL_ROWS = [
    (2, "D T T T T T T T T R R T T T T T T T T D", "9.5u", {"T": ("vg3", "t3", "vss"), "R": ("vgr", "pr", "vss")},
     "t3 pr vss"),
    (1, "D T T T T T T T T T T T T T T T T T T T T T T T T D", "5u", {"T": ("iref", "t2", "vss")}, "t2 vss"),
    (1, "D T T T T T T T T T T T T T T T T T T T T T T T T D", "5u", {"T": ("iref", "t2", "vss")}, "t2 vss"),
    (0, "D T T T T T T T T T T T T T T T T T M M M M T T T T T T T T T T T T T T T T T D", "5u",
     {"T": ("iref", "t1", "vss"), "M": ("iref", "iref", "vss")}, "t1 iref vss"),
    (0, "D T T T T T T T T T T T T T T T T T T T T T T T T T T T T T T T T T T D", "5u",
     {"T": ("iref", "t1", "vss")}, "t1 vss"),
]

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

# buses of the channel between the stages and the replica, left to right
BUSES = "vss vdd iref vgr vg3 pr yr pb tota da tap"
BUS_PITCH = 0.9

# a pair's edge to the nearest line; the rows' pitch less a finger
CLEARANCE = 0.8
# the last link's n line to the output line beside it
OUT_CLEARANCE = 2.0
ROW_GAP = 1.7
# between resistor bodies, for the implant and salicide block rules
PAD_GAP = 0.9
TRACK = 0.3
TAIL_METAL = 4
# the replica's lines to the channel, above the stages' lines and the buses
REPLICA_METAL = 5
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


def um(text):
    return float(text[:-1])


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


def via(bottom, upper, x, y, shape="square"):
    put(pcell("via_stack", b_layer=STACK[bottom], t_layer=STACK[upper], vn_columns=1, vn_rows=1), x, y)
    # the metals that a stack passes through keep their minimum area, along the line that it lands on
    half = {"square": (0.21, 0.21), "tall": (0.145, 0.25), "wide": (0.29, 0.13)}[shape]
    for level in range(max(bottom, 1) + 1, upper):
        draw(METALS[level], box(x - half[0], y - half[1], x + half[0], y + half[1]))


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


def device(kind, pattern, finger, length):
    letters = pattern.split()
    width = f"{grid(um(finger) * len(letters)):.4f}".rstrip("0").rstrip(".") + "u"
    cell = pcell(kind, model=f"sg13_lv_{kind}", w=width, l=length, ng=len(letters))
    return cell, max(shapes(cell, ACTIVE), key=lambda b: b.area())


def half_width(kind, pattern, finger, length):
    return device(kind, pattern, finger, length)[1].width() / 2


def row(kind, pattern, units, finger, length, x, y, below="", centre=False):
    """One PCell centred on x with its active from y (or centred on y); returns its strips as (net, box), gate bars
    and active."""
    letters = pattern.split()
    cell, active = device(kind, pattern, finger, length)
    x0 = grid(x - active.center().x)
    y0 = grid(y - active.center().y) if centre else grid(y)
    put(cell, x0, y0)
    active = active.moved(x0, y0)
    gates = [g for g in shapes(cell, POLY, x0, y0) if g.height() > active.height()]
    strips = [s for s in shapes(cell, METALS[1], x0, y0) if s.height() > active.height() - 0.05]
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
    bars, levels = {}, {}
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
        bars[net] = wire(net, 1, box(left, level - 0.15, right, level + 0.15))
    return bars


# straps

def tracks(strips, levels, reach=None, width=TRACK, span=None, level=2):
    """Tracks at the given levels over a row, each with a via on every strip of its net, from its first strip to its
    last or over span; reach[net] stretches a track to a line beside the row."""
    placed = {}
    for net, y in levels.items():
        own = [strip.center().x for strip_net, strip in strips if strip_net == net]
        for x in own:
            via(1, level, x, y, "tall")
        ends = [own[0] - 0.15, own[-1] + 0.15] + list(span or []) + ([reach[net]] if reach and net in reach else [])
        placed[net] = hline(net, level, y, min(ends), max(ends), width)
    return placed


def plan():
    """The pairs' axes and the lines beside them, left to right: input lines, pair, link lines, pair, ..."""
    halves = [half_width("nmos", spec["rows"][0], spec["finger"], "0.13u") for spec in STAGES]
    spacing = 2 * (um(LOADS[0][0]) + PAD_GAP)
    lines = {"inp": -halves[0] - CLEARANCE, "inn": -halves[0] - CLEARANCE - spacing}
    pitch = um(OUT_LOAD[0]) + PAD_GAP
    axes, x = [], 0.0
    for index, half in enumerate(halves):
        axes.append(x)
        if index + 1 < len(STAGES):
            p, n = STAGES[index]["B"][1], STAGES[index]["A"][1]
            lines[p] = x + half + CLEARANCE
            lines[n] = lines[p] + spacing
            x = lines[n] + CLEARANCE + halves[index + 1]
            if index + 2 == len(STAGES):
                x = max(x, lines[n] + OUT_CLEARANCE + pitch)
    lines[STAGES[-1]["B"][1]], lines[STAGES[-1]["A"][1]] = x - pitch, x + pitch
    return axes, lines


def pairs(axes, levels):
    """Every pair's rows, centred on its axis and on the levels; returns each stage's rows as (strips, bars, active)."""
    placed = []
    for spec, x in zip(STAGES, axes):
        units = {"A": (*spec["A"], spec["tail"]), "B": (*spec["B"], spec["tail"])}
        placed.append([row("nmos", pattern, units, spec["finger"], "0.13u", x, y, below="B", centre=True)
                       for pattern, y in zip(spec["rows"], levels)])
    return placed


def drains(placed, lines):
    """Each row's tracks, top to bottom B's drains, the tail, A's drains, the tail's a level apart from the drains'.
    A link's tracks run on to its lines, and on to the next pair's gate bars where those stand inside the row; the
    outputs leave on both sides alike."""
    for index, (spec, rows) in enumerate(zip(STAGES, placed)):
        p, n, tail = spec["B"][1], spec["A"][1], spec["tail"]
        for position, (strips, bars, active) in enumerate(rows):
            middle, inside = active.center().y, active.height() / 2 - 0.4
            if index + 1 == len(STAGES):
                tracks(strips, {tail: middle})
                drain_x = [strip.center().x for net, strip in strips if net in (p, n)]
                half = max(abs(x - active.center().x) for x in drain_x) + 0.15
                span = (active.center().x - half, active.center().x + half)
                tracks(strips, {p: middle + 0.75}, {p: lines[p] - 0.15}, span=span, level=3)
                tracks(strips, {n: middle - 0.75}, {n: lines[n] + 0.15}, span=span, level=3)
                continue
            tracks(strips, {tail: middle}, level=3)
            following = placed[index + 1][position][1] if position < len(placed[index + 1]) else {}
            levels = {p: middle + inside, n: middle - inside}
            reach = {p: lines[p] + 0.15, n: lines[n] + 0.15}
            if p in following and max(abs(following[net].center().y - middle) for net in (p, n)) <= inside:
                levels = {net: following[net].center().y for net in (p, n)}
                reach = {net: following[net].left + 0.3 for net in (p, n)}
            tracks(strips, levels, reach)


def gates(placed, lines):
    """Every gate bar out on metal2 to its line on the pair's left, unless a strap reaches it already."""
    for rows in placed:
        for strips, bars, active in rows:
            for net, bar in bars.items():
                level = bar.center().y
                if not any(n == net and lv == 2 and s.left < bar.left and abs(s.center().y - level) < 0.01
                           for n, lv, s in pieces):
                    hline(net, 2, level, lines[net] - 0.15, bar.left + 0.3)


def reaching(net, x):
    """The levels where horizontal metal2 or metal3 of a net crosses x."""
    return [s.center().y for n, level, s in pieces
            if n == net and level in (2, 3) and s.width() > s.height() and s.left <= x - 0.15 and s.right >= x + 0.15]


def link_loads(lines, y):
    """Each link's loads over its two lines, lower pads at y, each line straight up into its load; the upper pads
    strapped up to a vdd rail. Returns the rail's level and its left end."""
    rail = y + max(um(length) for _, length in LOADS) + 0.43 + 0.9
    left = None
    for index, (width, length) in enumerate(LOADS):
        p, n = STAGES[index]["B"][1], STAGES[index]["A"][1]
        unit = pcell("rppd", w=width, l=length)
        letters = LINK_LOADS.split()
        pitch = um(width) + PAD_GAP
        for position, letter in enumerate(letters):
            x = lines[p] + (position - letters.index("P")) * pitch - um(width) / 2
            put(unit, x, y)
            lower, upper = shapes(unit, METALS[1], x, y)
            left = upper.left if left is None else left
            if letter == "D":
                draw(METALS[1], box(lower.center().x - 0.15, lower.top, lower.center().x + 0.15, upper.bottom))
            else:
                net = p if letter == "P" else n
                wire(net, 1, lower)
                vline(net, 3, lines[net], min(reaching(net, lines[net])) - 0.15, lower.top)
            draw(METALS[1], box(upper.center().x - 0.15, upper.top - 0.1, upper.center().x + 0.15, rail + 0.15))
            via(1, 2, upper.center().x, rail)
    return rail, left


def out_loads(x, y, lines):
    """The last stage's loads below its pair, upper pads at y, with the replica's units outside them; the outputs'
    pads joined in pairs, each output's line straight up from the gap between its pads; the replica's units in series
    from yr to vss; the other lower pads strapped down to a vdd rail. Returns the rail's level, its left end and
    the pad that ends on vss."""
    width, length = OUT_LOAD
    unit = pcell("rppd", w=width, l=length)
    letters = OUT_LOADS.split()
    pitch = um(width) + PAD_GAP
    base = y - shapes(unit, METALS[1])[1].top
    nets = {}
    for step, position in enumerate([i for i, letter in enumerate(letters) if letter == "R"][::-1]):
        ends = REPLICA_CHAIN[step:step + 2]
        nets[position] = ends if step % 2 == 0 else ends[::-1]
    p, n = STAGES[-1]["B"][1], STAGES[-1]["A"][1]
    uppers, lowers = [], []
    for position, letter in enumerate(letters):
        left = x + (position - (len(letters) - 1) / 2) * pitch - um(width) / 2
        put(unit, left, base)
        lower, upper = shapes(unit, METALS[1], left, base)
        if letter == "D":
            draw(METALS[1], box(lower.center().x - 0.15, lower.top, lower.center().x + 0.15, upper.bottom))
        below, above = nets.get(position, ("vdd", {"P": p, "N": n}.get(letter, "vdd")))
        uppers.append((above, upper))
        lowers.append((below, lower))
    for (net, pad), (other_net, other) in zip(uppers, uppers[1:]):
        if net == other_net and net != "vdd":
            wire(net, 1, box(pad.left, pad.bottom, other.right, pad.top))
    rail = lowers[0][1].center().y - 0.9
    for net, pad in lowers:
        if net == "vdd":
            draw(METALS[1], box(pad.center().x - 0.15, rail - 0.15, pad.center().x + 0.15, pad.bottom + 0.1))
            via(1, 2, pad.center().x, rail)
        else:
            wire(net, 1, pad)
    r2 = [pad for net, pad in lowers if net == "r2"]
    hline("r2", 2, r2[0].center().y, r2[0].left, r2[-1].right)
    yr = next(pad for net, pad in lowers if net == "yr")
    hline("yr", 2, yr.center().y, yr.left, bus_x("yr") + 0.3)
    for net in (p, n):
        pad = next(pad for other, pad in uppers if other == net)
        label(net, 3, vline(net, 3, lines[net], pad.bottom, max(reaching(net, lines[net])) + 0.15))
    return rail, lowers[0][1].left, next(pad for net, pad in lowers if net == "vss")


def inputs(lines):
    """The first pair's gate bars meet on one line for each input, left of the pair."""
    for net in ("inp", "inn"):
        levels = reaching(net, lines[net])
        label(net, 3, vline(net, 3, lines[net], min(levels) - 0.15, max(levels) + 0.15))


def tail_band(axes, y):
    """The tail rows downward from y, each centred on its stage's axis, a substrate tie across the band below the
    first; returns every track by net and the bottom."""
    found = {}
    halves = [half_width("nmos", pattern, finger, "0.5u") for _, pattern, finger, _, _ in TAIL_ROWS]
    left = min(axes[stage] - half for (stage, *_), half in zip(TAIL_ROWS, halves))
    right = max(axes[stage] + half for (stage, *_), half in zip(TAIL_ROWS, halves))
    for index, (stage, pattern, finger, units, order) in enumerate(TAIL_ROWS):
        strips, bars, active = row("nmos", pattern, units, finger, "0.5u", axes[stage], y - ROW_GAP - um(finger), below="R")
        names = order.split()
        spread = min(1.2, active.height() / (len(names) + 1))
        levels = {net: active.center().y + spread * ((len(names) - 1) / 2 - i) for i, net in enumerate(names)}
        for net, track in tracks(strips, levels, width=0.5, span=(active.left, active.right)).items():
            found.setdefault(net, []).append(track)
            if net in BUSES.split():
                hline(net, 2, track.center().y, track.right - 0.3, bus_x(net) + 0.3, track.height())
        for net, bar in bars.items():
            hline(net, 2, bar.center().y, bar.right - 0.3, bus_x(net) + 0.3)
        y = active.bottom
        if index == 0:
            cell = pcell("ptap1", w=f"{grid(right - left):.3f}u", l=f"{RING:.3f}u")
            put(cell, left, y - 1.2 - RING)
            found["vss"].append(wire("vss", 1, shapes(cell, METALS[1], left, y - 1.2 - RING)[0]))
            y -= 2.4 + RING - ROW_GAP
    return found, y


def tails(axes, band):
    """Each tail's line up its pair's axis, from the band to the pair's last row."""
    for spec, x in zip(STAGES, axes):
        net = spec["tail"]
        levels = [track.center().y for track in band[net]] + reaching(net, x)
        vline(net, TAIL_METAL, x, min(levels) - 0.25, max(levels) + 0.25, 0.4)


def channel(axes):
    """The channel's left edge, clear of the stages and the band."""
    right = axes[-1] + len(OUT_LOADS.split()) / 2 * (um(OUT_LOAD[0]) + PAD_GAP)
    for stage, pattern, finger, units, order in TAIL_ROWS:
        right = max(right, axes[stage] + half_width("nmos", pattern, finger, "0.5u"))
    return grid(right + 1.5)


# the swing replica beside the stages

def replica(y):
    """The amplifier's rows above y, one well round the pmos rows; returns the top."""
    well = None
    # a substrate tie beside the nmos rows
    tie = pcell("ptap1", w="10u", l="0.8u")
    put(tie, REPLICA_X + 4.0, y + 1.0)
    strip = shapes(tie, METALS[1], REPLICA_X + 4.0, y + 1.0)[0]
    wire("vss", 1, strip)
    hline("vss", REPLICA_METAL, strip.center().y, bus_x("vss") - 0.3, strip.left + 0.5)
    y = strip.top
    for kind, pattern, units, finger, length, below in REPLICA_ROWS:
        y += ROW_GAP + (1.0 if kind == "pmos" and well is None else 0.0)
        strips, bars, active = row(kind, pattern, units, finger, length, REPLICA_X + 9.0, y, below)
        nets = sorted({net for net, _ in strips}, key=BUSES.split().index)
        spread = min(1.0, active.height() / (len(nets) + 1))
        levels = {net: active.center().y + spread * ((len(nets) - 1) / 2 - i) for i, net in enumerate(nets)}
        for net, track in tracks(strips, levels, width=min(TRACK, spread - 0.22), span=(active.left, active.right)).items():
            hline(net, REPLICA_METAL, track.center().y, bus_x(net) - 0.3, track.left + 0.4, track.height())
        for net, bar in bars.items():
            hline(net, REPLICA_METAL, bar.center().y, bus_x(net) - 0.3, bar.left + 0.4)
        if kind == "pmos":
            well = active if well is None else well + active
        y = active.top
    tie = pcell("ntap1", w=f"{grid(well.width() + 2.0):.3f}u", l="1u")
    put(tie, well.left - 1.0, y + 1.2)
    strip = shapes(tie, METALS[1], well.left - 1.0, y + 1.2)[0]
    wire("vdd", 1, strip)
    hline("vdd", REPLICA_METAL, strip.center().y, bus_x("vdd") - 0.3, strip.left + 0.5)
    draw(NWELL, box(well.left - 1.3, well.bottom - 0.5, well.right + 1.3, strip.top + 0.45))
    return strip.top + 6.3


def divider(x, y):
    """The divider's units in one row, joined at alternate ends; its three nets rise to their own levels."""
    letters = DIVIDER.split()
    uppers, lowers, counts = [], [], {}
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
        hline(net, REPLICA_METAL, level + lift, bus_x(net) - 0.3, pad.center().x + 0.2)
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
    hline("vss", REPLICA_METAL, lower.bottom + 1.0, bus_x("vss") - 0.3, lower.left + 2.0, 0.6)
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
        (net, low, lower), (_, high, _) = sorted((pieces[i], pieces[j]), key=lambda p: p[1])
        shape = "wide" if lower.height() < 0.42 < lower.width() else "tall" if lower.width() < 0.42 < lower.height() else "square"
        x, y = grid(shared.center().x), grid(shared.center().y)
        spot = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        for other_net, level, other in pieces:
            assert other_net == net or not (low <= level <= high and other.overlaps(spot)), f"{net} crosses {other_net} at {x}, {y}"
        via(low, high, x, y, shape)
        owner[find(i)] = find(j)


# labels

def label(net, level, shape):
    number = METALS[level][0]
    draw((number, 2), shape)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(shape.center().x, shape.center().y)))


def main():
    global CHANNEL, REPLICA_X
    axes, lines = plan()
    CHANNEL = channel(axes)
    REPLICA_X = CHANNEL + BUS_PITCH * len(BUSES.split()) + 1.0
    placed = pairs(axes, [0.0, max(um(spec["finger"]) for spec in STAGES) + ROW_GAP])
    drains(placed, lines)
    gates(placed, lines)
    inputs(lines)
    rows_top = max(active.top for rows in placed for _, _, active in rows)
    rail, rail_left = link_loads(lines, rows_top + 1.3)
    # the last stage's loads below every row that they pass under
    reach = len(OUT_LOADS.split()) / 2 * (um(OUT_LOAD[0]) + PAD_GAP)
    under = [active.bottom for rows in placed for _, _, active in rows
             if active.right > axes[-1] - reach - 1.0 and active.left < axes[-1] + reach + 1.0]
    out_rail, out_left, vss_pad = out_loads(axes[-1], min(under) - 0.53 - 0.3, lines)
    band, bottom = tail_band(axes, out_rail - 0.6)
    tails(axes, band)
    base = pole_cap(bottom)
    replica(base)
    divider(REPLICA_X + 16.5, base + 1.0)
    top_edge = top.dbbox().top
    for net in BUSES.split():
        vline(net, 4, bus_x(net), bottom - 1.0, top_edge, 0.4 if net in ("vdd", "vss") else TRACK)
    for level, left in ((rail, rail_left), (out_rail, out_left)):
        hline("vdd", 2, level, left, bus_x("vdd") + 0.3, 0.6)
    ring, lower, upper, left = guard_ring(top.dbbox().enlarged(MARGIN, MARGIN))
    for track in band["vss"]:
        hline("vss", 2, track.center().y, left.left + 0.1, track.left + 0.3, track.height())
    # the replica's last unit ends on vss, out to the ring's side
    hline("vss", 2, vss_pad.center().y, left.left + 0.1, vss_pad.right)
    join()
    for net in ("vdd", "iref", "vg3", "vgr"):
        x = bus_x(net)
        label(net, 4, box(x - 0.15, top_edge - 0.3, x + 0.15, top_edge))
    label("vss", 1, box(lower.left + 1.0, lower.bottom, lower.left + 1.3, lower.top))


main()
# no timestamps, so that the same script writes the same bytes
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
