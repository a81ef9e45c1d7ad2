# =============================================================================
# ssf_n.py    layout of the first biquad and its arrays
# =============================================================================

import os
import sys
from collections import defaultdict

import klayout.db as db

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# Arrays: nets of the P and N sides, unit side and switch width per unit
# (um), and the four P core rows bottom up (see Capacitor arrays).
ARRAYS = [
    # top              bottom             unit    switch  P rows
    (("xp", "xn"),     ("outp", "outn"),  11.38,  11.0,   ("F3F12F3F", "2F3FF3F0", "dF3FF3F2", "d3F21F3F")),               # C1
    (("outp", "outn"), ("vss", "vss"),    6.50,   2.0,    ("3213", "3230", "d323", "3123")),                               # C2
    (("inp", "inn"),   ("outp", "outn"),  1.88,   1.0,    ("F3FF2F1FF3F", "2F3FFFFF3F0", "dF3FFFFF3F2", "F3FF1F2FF3F")),   # CZ
]
SWITCH_LENGTH = 0.13

# Devices: finger width and length (um) and fingers a side
M1_WIDTH, M1_LENGTH, M1_FINGERS  = 1.0,  0.5,  24
M2_WIDTH, M2_LENGTH, M2_FINGERS  = 10.0, 0.3,  30
MH_WIDTH, MH_LENGTH, MH_FINGERS  = 10.0, 0.13, 8        # header, shared by both sides
M3_WIDTH, M3_LENGTH, M3_FINGERS  = 7.5,  0.13, 26       # two rows, M6 a finger of the same size
M4_WIDTH, M4_LENGTH, M4_FINGERS  = 1.0,  0.5,  222
M5_WIDTH, M5_LENGTH              = 8.0,  0.5
M7_WIDTH, M7_LENGTH, M7_FINGERS  = 1.0,  0.5,  2
M8_WIDTH, M8_LENGTH, M8_FINGERS  = 1.0,  0.5,  4
M4_ROWS                          = 6

# Resistors: ends, rppd length (um), rows bottom up. The input common-mode
# resistors are drawn as two halves in series, each on a row of its own.
RESISTOR_WIDTH = 0.5
RESISTORS = [
    # left         right         length
    ("gate4p",     "vbn",        15.4),     # XR4P
    ("vbn",        "gate4n",     15.4),     # XR4N
    ("bias3",      "gate3n",     26.9),     # XR3N
    ("gate3p",     "bias3",      26.9),     # XR3P
    ("inp",        "tap1p",      8.07),     # XRSAP
    ("tap1n",      "inn",        8.07),     # XRSAN
    ("tap1n",      "gate1n",     0.9),      # XRSBN
    ("tap1p",      "gate1p",     0.9),      # XRSBP
    ("inp",        "midp",       192.3 / 2),   # XRIP
    ("in_cm",      "midp",       192.3 / 2),
    ("midn",       "in_cm",      192.3 / 2),   # XRIN
    ("midn",       "inn",        192.3 / 2),
]

# Single capacitors: top and bottom net, side (um), column, bottom edge
# (um), and the heights of the top-plate bar and the bottom-plate line (um)
# in the capacitor row. Bars and lines of one side of the row must not
# share a height.
CAPACITORS = [
    # top       bottom      side    column  y       bar     line
    ("inp",     "gate1p",   31.58,  -3,     0.0,    10.5,   11.1),     # XCSP
    ("outp",    "gate3n",   13.11,  -2,     0.0,    6.5,    7.1),      # XCCN
    ("inp",     "gate3p",   13.11,  -2,     15.11,  18.5,   19.1),     # XCAP
    ("outp",    "gate4p",   10.87,  -1,     0.0,    2.5,    3.1),      # XC4BP
    ("inp",     "gate4n",   10.87,  -1,     12.87,  14.5,   15.1),     # XC4AN
    ("in_cm",   "vss",      18.20,  0,      10.11,  22.6,   23.2),     # XCIC
    ("gate1p",  "outp",     5.72,   -0.5,   30.31,  33.2,   33.8),     # XCBP
    ("bias3",   "vdd2",     8.11,   0.5,    0.0,    2.5,    1.9),      # XCD3
    ("gate1n",  "outn",     5.72,   0.5,    30.31,  33.2,   32.6),     # XCBN
    ("outn",    "gate4n",   10.87,  1,      0.0,    6.5,    5.9),      # XC4BN
    ("outn",    "gate3p",   13.11,  2,      0.0,    10.5,   9.9),      # XCCP
    ("inn",     "gate1n",   31.58,  3,      0.0,    14.5,   13.9),     # XCSN
    ("inn",     "gate4p",   10.87,  1,      12.87,  18.5,   17.9),     # XC4AP
    ("inn",     "gate3n",   13.11,  2,      15.11,  22.6,   22.0),     # XCAN
]
CAPACITOR_ROW_HEIGHT = 36.03

# -----------------------------------------------------------------------------
# Kit and layout
# -----------------------------------------------------------------------------
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

technology = db.Technology()
technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
db.Technology.register_technology(technology)

LAYERS = {
    "Activ":     (1, 0),    "GatPoly":   (5, 0),    "Cont":      (6, 0),
    "Metal1":    (8, 0),    "Metal2":    (10, 0),   "Metal3":    (30, 0),
    "Metal4":    (50, 0),   "Metal5":    (67, 0),   "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),  "NWell":     (31, 0),   "MIM":       (36, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ssf_n")


def snap(value):
    return round(value * 200) / 200


def um(value):
    return f"{round(value, 3):g}u"


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def stack(x, y, lower, upper, count=1):
    place(device("via_stack", b_layer=lower, t_layer=upper, vn_columns=count, vn_rows=count), x, y)


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def label(net, layer, x, y):
    pin = layout.layer(LAYERS[layer][0], 2)
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(db.DText(net, x, y))


def connect(net, height):
    stack(TRUNK[net], height, "Metal2", "Metal3")
    ends[net].append(height)


# -----------------------------------------------------------------------------
# Finger rows
# -----------------------------------------------------------------------------
# Islands of fingers side by side, active tops at y. Each stripe takes a Via1
# to the Metal2 line of its net at y + lines[net]. Each gate is contacted on
# the Metal1 strap of its level, 0 and up above the active, -1 and down below
# it, LEVEL apart. Metal2 doubles every strap and line out to the x positions
# in reach. A finger whose gate and stripes share one net is a dummy, tied to
# its outer stripe.
LEVEL = 0.6
PMOS_GAP = 1.0      # pSD.b between islands


def islands_of(model, length, islands):
    return [device(model, w=um(width * len(gates)), l=um(own[0] if own else length), ng=str(len(gates)))
            for width, _, gates, *own in islands]


def row_width(model, length, islands, gap=0.6):
    cells = islands_of(model, length, islands)
    return sum(boxes(cell, "Activ")[0].width() for cell in cells) + gap * (len(cells) - 1)


def fingers(x, y, model, length, islands, lines, levels, reach, align="left", gap=0.6):
    x -= {"left": 0, "centre": 0.5, "right": 1}[align] * row_width(model, length, islands, gap)
    contacts, vias = defaultdict(list), defaultdict(list)

    def span(level, near, far):
        edge, sign, step = (y, 1, level) if level >= 0 else (y - islands[0][0], -1, -level - 1)
        return edge, edge + sign * (near + LEVEL * step), edge + sign * (far + LEVEL * step)

    for cell, (width, stripes, gates, *_) in zip(islands_of(model, length, islands), islands):
        place(cell, x, y - width)
        metal = [x + box.center().x for box in boxes(cell, "Metal1")]
        poly = [(x + box.left, x + box.right) for box in boxes(cell, "GatPoly")]

        # stripes
        for stripe, net in zip(metal, stripes):
            height = y + lines[net]
            if height - 0.2 < y - width:
                rect("Metal1", stripe - 0.08, height - 0.2, stripe + 0.08, y - width + 0.1)
            stack(stripe, height, "Metal1", "Metal2")
            vias[net].append(stripe)

        # gates
        for index, ((left, right), gate) in enumerate(zip(poly, gates)):
            dummy = gate == stripes[index] == stripes[index + 1]
            centre, half = (left + right) / 2, max(right - left, 0.3) / 2
            for level in (0,) if dummy else levels[gate]:
                edge, low, high = span(level, 0.18, 0.5)
                rect("GatPoly", left, edge, right, low)
                rect("GatPoly", centre - half, low, centre + half, high)
                _, low, high = span(level, 0.26, 0.42)
                rect("Cont", centre - 0.08, low, centre + 0.08, high)
                if not dummy:
                    contacts[gate, level].append(centre)
            if dummy:
                outer = metal[0] if index == 0 else metal[-1]
                rect("Metal1", outer - 0.08, y - 0.1, outer + 0.08, y + 0.47)
                rect("Metal1", min(outer - 0.08, centre - 0.13), y + 0.21, max(outer + 0.08, centre + 0.13), y + 0.47)
        x += boxes(cell, "Activ")[0].width() + gap

    # straps and lines
    straps = defaultdict(list)
    for (gate, level), xs in contacts.items():
        _, low, high = span(level, 0.21, 0.47)
        ends = xs + reach.get(gate, [])
        margin = 0.13 if len(xs) > 1 else 0.2         # M1.d on a lone contact
        rect("Metal1", min(xs) - margin, low, max(xs) + margin, high)
        rect("Metal2", min(ends) - 0.13, low, max(ends) + 0.13, high)
        for centre in xs[::2]:
            stack(centre, (low + high) / 2, "Metal1", "Metal2")
        straps[gate].append(((low + high) / 2, min(xs), max(xs)))
    for net, xs in vias.items():
        ends = xs + reach.get(net, [])
        rect("Metal2", min(ends) - 0.15, y + lines[net] - 0.15, max(ends) + 0.15, y + lines[net] + 0.15)
    return straps


# two-finger units sharing their sources, a dummy at each end
def paired(units, source, drains, gates, dummy):
    stripes, fingers_of = [dummy, source], [dummy]
    for side in units:
        stripes += [drains[side], source]
        fingers_of += [gates[side]] * 2
    return stripes + [dummy], fingers_of + [dummy]


def abba(count):
    assert count % 2 == 0, "ABBA needs an even count"
    return "ABBA" * (count // 4) + "AB" * (count % 4 // 2)


# alternating units, each side's centroid in the middle of the row
def alternate(count, first):
    other = "B" if first == "A" else "A"
    return "".join(first if index % 2 == 0 else other for index in range(count))


# -----------------------------------------------------------------------------
# Guard rings
# -----------------------------------------------------------------------------
# The kit's ntap1 needs 1 um of width for its nBuLay (NBL.a). Its contacts
# come closer than Cnt.b across two abutting segments, so the side segments
# of an n-well ring stop 0.3 um short of the others.
def ring(tie, x1, y1, x2, y2):
    side, gap = (1.0, 0.3) if tie == "ntap1" else (0.78, 0)
    for x, y, width, height in ((x1, y1, x2 - x1, side), (x1, y2 - side, x2 - x1, side),
                                (x1, y1 + side + gap, side, y2 - y1 - 2 * side - 2 * gap),
                                (x2 - side, y1 + side + gap, side, y2 - y1 - 2 * side - 2 * gap)):
        place(device(tie, w=um(width), l=um(height)), x, y)
    rect("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y1 + side - 0.08)
    rect("Metal1", x1 + 0.08, y2 - side + 0.08, x2 - 0.08, y2 - 0.08)
    rect("Metal1", x1 + 0.08, y1 + 0.08, x1 + side - 0.08, y2 - 0.08)
    rect("Metal1", x2 - side + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    if tie == "ntap1":
        rect("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    return side / 2


# A tie strip across a ring keeps every device within the 20 um of LU.a
# and LU.b; its Metal1 joins the ring's sides.
def strip(tie, x1, x2, y):
    side = 1.0 if tie == "ntap1" else 0.78
    inset = side + 0.6
    place(device(tie, w=um(x2 - x1 - 2 * inset), l=um(side)), x1 + inset, y)
    rect("Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + side - 0.08)
    return y + side


# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------
# Core rows bottom up, each read from the left: F fixed units, 0 to 3 the
# switched bits, d a spare dummy. The P rows are 0, 3, 4 and 7, and the N
# rows mirror the P rows, so that the two sides share their centroids. A
# ring of dummy units, both plates on vss, surrounds the core. A spare dummy
# stands only at the end of a row, where it is tied to the ring.
def rows(patterns):
    for pattern in patterns:
        assert "d" not in pattern[1:-1], "a spare dummy inside a row"
    first, second, third, fourth = patterns
    return [("P", first), ("N", first[::-1]), ("N", second[::-1]), ("P", second),
            ("P", third), ("N", third[::-1]), ("N", fourth[::-1]), ("P", fourth)]


def array_width(unit, patterns):
    return (len(patterns[0]) + 1) * (unit + 2.0) + unit


BITS = "F3210"                      # Metal2 track slots of a row, bottom up
# Bus offsets from the array edge. The fixed bus (the bottom net) is kept
# apart, because every fF between a switched bit and the bottom net of C1
# adds to the code-0 capacitance.
BUSES = {"3": 1.3, "2": 2.3, "1": 3.3, "0": 4.3, "F": 6.3}
SWITCHES = [(1, 1), (2, 1), (4, 2), (8, 4)]     # units and fingers of bits 0 to 3


def array(top_nets, bottom_nets, unit, switch, patterns, base):
    pattern_rows = rows(patterns)
    pitch = unit + 2.0
    outer = len(patterns[0]) + 1
    size = array_width(unit, patterns)
    x0 = -size / 2
    sides = {"P": 0, "N": 1}
    buses = {"P": {net: x0 - BUSES[net] for net in BITS}, "N": {net: x0 + size + BUSES[net] for net in BITS}}

    # switch row, P switches at the left end and N switches at the right
    tallest = max(switch * units / count for units, count in SWITCHES)
    row_top = base + tallest + 4.3
    lines = {net: -tallest - 0.5 - 0.55 * j for j, net in enumerate("F0123")}
    levels = {f"s{bit}": (bit,) for bit in range(4)}
    islands = [(switch * units / count, ["F" if n % 2 == 0 else str(bit) for n in range(count + 1)], [f"s{bit}"] * count)
               for bit, (units, count) in enumerate(SWITCHES)]
    reach = {side: {net: [buses[side][net]] for net in BITS} for side in sides}
    for side, net in zip(sides, bottom_nets):
        if net != "vss":
            reach[side]["F"].append(TRUNK[net])
            connect(net, row_top + lines["F"])
    right = fingers(x0 + size - 1.2, row_top, "nmos", SWITCH_LENGTH, islands[::-1], lines, levels, reach["N"], "right")
    for gate, [(height, _, last)] in right.items():
        reach["P"][gate] = [TRUNK[gate], last]
        connect(gate, height)
    fingers(x0 + 1.2, row_top, "nmos", SWITCH_LENGTH, islands, lines, levels, reach["P"])
    ring_top = row_top + 3.65
    tie = ring("ptap1", x0 - 0.6, base, x0 + size + 0.6, ring_top)
    if bottom_nets[0] == "vss":
        for x in (x0 - 0.6 + tie, x0 + size + 0.6 - tie):
            stack(x, row_top + lines["F"], "Metal1", "Metal2")
    stack(x0 + size + 0.6 - tie, base + tie, "Metal1", "Metal2")
    rect("Metal2", x0 + size + 0.6 - tie, base + tie - 0.15, TRUNK["vss"], base + tie + 0.15)
    connect("vss", base + tie)

    # units and the dummy ring
    y0 = ring_top + 3.0
    cell = device("cmim", w=um(unit), l=um(unit))
    for column in range(outer + 1):
        for row in range(10):
            place(cell, x0 + column * pitch, y0 + row * pitch)

    inset = min(0.25, (unit - 1.64) / 2)       # TM1.a on the smallest units

    def plates(c1, r1, c2, r2):
        rect("Metal5", x0 + c1 * pitch - 0.6, y0 + r1 * pitch - 0.6, x0 + c2 * pitch + unit + 0.6, y0 + r2 * pitch + unit + 0.6)
        rect("TopMetal1", x0 + c1 * pitch + inset, y0 + r1 * pitch + inset, x0 + c2 * pitch + unit - inset, y0 + r2 * pitch + unit - inset)

    for c1, r1, c2, r2 in ((0, 0, outer, 0), (0, 9, outer, 9), (0, 0, 0, 9), (outer, 0, outer, 9)):
        plates(c1, r1, c2, r2)
    for row, (_, pattern) in enumerate(pattern_rows, start=1):
        if pattern[0] == "d":
            plates(0, row, 1, row)
        if pattern[-1] == "d":
            plates(outer - 1, row, outer, row)

    # dummy ring to the switch ring, both plates through one stack
    centre = x0 + 4 * pitch + unit / 2
    stack(centre, y0 - 2.2, "Metal1", "TopMetal1", 2)
    rect("Metal5", centre - 0.5, y0 - 2.6, centre + 0.5, y0)
    rect("TopMetal1", centre - 0.82, y0 - 3.0, centre + 0.82, y0 + 1.0)
    rect("Metal1", centre - 0.3, ring_top - 0.6, centre + 0.3, y0 - 2.2)

    # top plates: TopMetal1 bridges of minimum width along a row, which keep
    # off the bottom plates between the units, out on TopMetal2 over the dummies
    exits = defaultdict(list)
    bars = defaultdict(list)
    tracks = defaultdict(list)
    for row, (side, pattern) in enumerate(pattern_rows, start=1):
        columns = [column for column, symbol in enumerate(pattern, start=1) if symbol != "d"]
        y = y0 + row * pitch + unit / 2
        rect("TopMetal1", x0 + min(columns) * pitch, y - 0.82, x0 + max(columns) * pitch + unit, y + 0.82)
        x = x0 + (min(columns) if side == "P" else max(columns)) * pitch + unit / 2
        trunk = TRUNK[top_nets[sides[side]]]
        stack(x, y, "TopMetal1", "TopMetal2")
        rect("TopMetal2", min(x, trunk) - 1.0, y - 1.0, max(x, trunk) + 1.0, y + 1.0)
        exits[side].append(y)
        bars[side].append((y, min(x, trunk) - 1.0, max(x, trunk) + 1.0))

        # bottom plates: a tab beside each unit, its Via4 0.86 um from the MIM
        for column, symbol in enumerate(pattern, start=1):
            if symbol == "d":
                continue
            left = x0 + column * pitch
            y = y0 + row * pitch - 0.3 + BITS.index(symbol) * (unit + 0.6) / 4
            if side == "P":
                x, edge, plate = left - 0.955, left - 1.1, left - 0.6
            else:
                x, edge, plate = left + unit + 0.955, left + unit + 1.1, left + unit + 0.6
            rect("Metal5", edge, y - 0.15, plate, y + 0.15)
            stack(x, y, "Metal2", "Metal5")
            for layer in ("Metal3", "Metal4"):      # M3.d and M4.d on the stacked pads
                rect(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
            tracks[side, symbol, y].append(x)

    # Metal2 tracks to the Metal3 buses, buses down to the switch row. Tracks
    # run low under the plates of other bits, away from Metal5.
    heights = defaultdict(list)
    for (side, symbol, y), xs in tracks.items():
        bus = buses[side][symbol]
        rect("Metal2", min(xs + [bus]) - 0.2, y - 0.12, max(xs + [bus]) + 0.2, y + 0.12)
        stack(bus, y, "Metal2", "Metal3")
        heights[side, symbol].append(y)
    for (side, symbol), ys in heights.items():
        bus = buses[side][symbol]
        rect("Metal3", bus - 0.2, row_top + lines[symbol] - 0.2, bus + 0.2, max(ys) + 0.2)
        stack(bus, row_top + lines[symbol], "Metal2", "Metal3")

    # Bars of one side closer than TM2.b on small units are joined
    for side, items in bars.items():
        items.sort()
        for (low, left_a, right_a), (high, left_b, right_b) in zip(items, items[1:]):
            if high - low < 4.0:
                rect("TopMetal2", max(left_a, left_b), low, min(right_a, right_b), high)

    # TopMetal2 buses down to the trunks
    for side, ys in exits.items():
        net = top_nets[sides[side]]
        rect("TopMetal2", TRUNK[net] - 1.0, min(ys) - 1.0, TRUNK[net] + 1.0, max(ys) + 1.0)
        stack(TRUNK[net], min(ys), "Metal3", "TopMetal2", 2)
        ends[net].append(min(ys))
    return y0 + 9 * pitch + unit + 0.6


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# sinks M4 under the followers M1 and the cascoded M3 bias sink, then the
# resistors, in one substrate ring
def nmos_region(base):
    units = M4_FINGERS // M4_ROWS
    sinks = [paired(alternate(units, first), "vss", {"A": "outp", "B": "outn"}, {"A": "gate4p", "B": "gate4n"}, "vss")
             for first in abba(M4_ROWS)]

    # followers: single fingers at the ends, pairs between, a dummy island at
    # each end; the M3 bias sink XM8 and its cascode XM7 beside them
    a_pair, b_pair = (M1_WIDTH, ["outp", "xp", "outp"], ["gate1p"] * 2), (M1_WIDTH, ["outn", "xn", "outn"], ["gate1n"] * 2)
    dummy = (M1_WIDTH, ["vss", "vss"], ["vss"])
    followers = ([dummy, (M1_WIDTH, ["outp", "xp"], ["gate1p"])] + [b_pair, a_pair] * (M1_FINGERS // 2 - 1)
                 + [b_pair, (M1_WIDTH, ["xp", "outp"], ["gate1p"]), dummy])
    sink = (M8_WIDTH, ["vss", "cascode_source"] * (M8_FINGERS // 2) + ["vss"], ["vbn"] * M8_FINGERS, M8_LENGTH)
    cascode = (M7_WIDTH, ["cascode_source", "bias3"] * (M7_FINGERS // 2) + ["cascode_source"], ["in_cm"] * M7_FINGERS, M7_LENGTH)
    followers += [sink, cascode]
    widths = [row_width("nmos", M4_LENGTH, [(M4_WIDTH, *sinks[0])]), row_width("nmos", M1_LENGTH, followers)]
    widths += [length + 1.0 for *_, length in RESISTORS]
    half = max(widths) / 2 + 1.6
    tie = half - 0.39
    sides = {"vss": [-tie, tie]}

    # sinks, both sides in every row, rows alternately led by either side
    y = base + 2.8 + M4_WIDTH
    lines = {"outp": -M4_WIDTH - 0.45, "outn": -M4_WIDTH - 1.0, "vss": -M4_WIDTH - 1.55}
    trunks = ("outp", "outn", "gate4p", "gate4n")
    for stripes, gates in sinks:
        straps = fingers(0, y, "nmos", M4_LENGTH, [(M4_WIDTH, stripes, gates)], lines, {"gate4p": (0,), "gate4n": (1,)},
                         sides | {net: [TRUNK[net]] for net in trunks}, "centre")
        for x in sides["vss"]:
            stack(x, y + lines["vss"], "Metal1", "Metal2")
        for net in trunks:
            for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
                connect(net, height)
        y += M4_WIDTH + 3.3

    # followers and bias sink, every line below the fingers
    order = ("outp", "xp", "outn", "xn", "vss", "cascode_source", "bias3")
    lines = {net: -M1_WIDTH - 0.45 - 0.55 * j for j, net in enumerate(order)}
    y += -M4_WIDTH - 3.3 + 1.07 + 0.4 + 3.9 + M1_WIDTH
    trunks = ("outp", "xp", "outn", "xn", "bias3", "gate1p", "gate1n", "vbn", "in_cm")
    straps = fingers(0, y, "nmos", M1_LENGTH, followers, lines, {"gate1p": (0,), "gate1n": (1,), "vbn": (2,), "in_cm": (3,)},
                     sides | {net: [TRUNK[net]] for net in trunks}, "centre")
    for x in sides["vss"]:
        stack(x, y + lines["vss"], "Metal1", "Metal2")
    for net in trunks:
        for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
            connect(net, height)

    y = strip("ptap1", -half, half, y + 2.27 + 0.4)
    y = resistors(y + 1.2)
    ring_top = y + 1.2 + 0.78
    ring("ptap1", -half, base, half, ring_top)
    stack(tie, base + 0.39, "Metal1", "Metal2")
    rect("Metal2", tie, base + 0.24, TRUNK["vss"], base + 0.54)
    connect("vss", base + 0.39)
    return ring_top


# Each resistor lies along x on a row of its own, centred. An end whose line
# would pass over the other end's via takes the upper track through a Metal1
# jog. The halves of a split resistor are joined by Metal1 at their shared end.
def resistors(base):
    mids = defaultdict(list)
    y = base
    for left, right, length in RESISTORS:
        x = -length / 2
        place(device("rppd", w=um(RESISTOR_WIDTH), l=um(length), b="0"), x, y + RESISTOR_WIDTH / 2, 3)
        pads = {"left": (left, x - 0.28, right), "right": (right, x + length + 0.28, left)}
        for end, (net, pad, other) in pads.items():
            if net not in TRUNK:
                mids[net].append((pad, y))
                continue
            crossing = (TRUNK[net] > pad) == (end == "left") and other in TRUNK
            track = y + 0.75 if crossing else y
            if crossing:
                rect("Metal1", pad - 0.15, y, pad + 0.15, track + 0.15)
            stack(pad, track, "Metal1", "Metal2")
            rect("Metal2", min(pad, TRUNK[net]) - 0.15, track - 0.15, max(pad, TRUNK[net]) + 0.15, track + 0.15)
            connect(net, track)
        y += 2.0
    for points in mids.values():
        (pad, low), (_, high) = points
        rect("Metal1", pad - 0.15, low - 0.15, pad + 0.15, high + 0.15)
    return y - 2.0


# shunts M2 between the halves of the header MH, the sources M3 with their
# replica XM6, and the level-shift sources XM5, in one n-well ring
def pmos_region(base):
    header = (MH_WIDTH, ["vdd2", "vdd"] * (MH_FINGERS // 4) + ["vdd2"], ["enb"] * (MH_FINGERS // 2), MH_LENGTH)
    stripes, gates = ["vdd2"], []
    for side in abba(M2_FINGERS):
        stripes += [{"A": "outp", "B": "outn"}[side], "vdd2"]
        gates += [{"A": "xp", "B": "xn"}[side]] * 2
    shunts = [header, (M2_WIDTH, stripes, gates), header]
    units = M3_FINGERS // 2
    replica = (M3_WIDTH, ["vdd2", "vdd2", "bias3"], ["vdd2", "bias3"])
    spare = (M3_WIDTH, ["vdd2", "vdd2", "vdd2"], ["vdd2", "vdd2"])
    sources = [[(M3_WIDTH, *paired(alternate(units, first), "vdd2", {"A": "xp", "B": "xn"}, {"A": "gate3p", "B": "gate3n"}, "vdd2")),
                island] for first, island in (("A", spare), ("B", replica))]
    level_shift = [(M5_WIDTH, ["tap1p", "vdd", "tap1n"], ["vbp", "vbp"])]
    half = max(row_width("pmos", M2_LENGTH, shunts, PMOS_GAP), row_width("pmos", M3_LENGTH, sources[0], PMOS_GAP)) / 2 + 2.2
    tie = half - 0.5
    sides = {"vdd": [-tie, tie]}

    # shunts and header: xp contacted above, xn below, and the header at both
    # ends, so that the two sides see the same neighbours
    y = base + 2.8 + M2_WIDTH
    lines = {net: -(j + 0.5) * M2_WIDTH / 4 for j, net in enumerate(("outp", "vdd", "vdd2", "outn"))}
    trunks = ("outp", "outn", "xp", "xn", "enb", "vdd2")
    straps = fingers(0, y, "pmos", M2_LENGTH, shunts, lines, {"xp": (0,), "xn": (-1,), "enb": (1, -2)},
                     sides | {net: [TRUNK[net]] for net in trunks}, "centre", PMOS_GAP)
    for x in sides["vdd"]:
        stack(x, y + lines["vdd"], "Metal1", "Metal2")
    for net in trunks:
        for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
            connect(net, height)

    # sources, both sides in each of two rows; gate3p contacted above, gate3n below
    y = strip("ntap1", -half, half, y + 1.07 + 0.5)
    y += 0.5 + 0.47 + M3_WIDTH
    lines = {net: -(j + 0.5) * M3_WIDTH / 4 for j, net in enumerate(("xp", "vdd2", "xn", "bias3"))}
    trunks = ("xp", "xn", "vdd2", "gate3p", "gate3n", "bias3")
    for islands in sources:
        straps = fingers(0, y, "pmos", M3_LENGTH, islands, lines, {"gate3p": (0,), "gate3n": (-1,), "bias3": (1,)},
                         {net: [TRUNK[net]] for net in trunks}, "centre", PMOS_GAP)
        for net in trunks:
            heights = [strap[0] for strap in straps.get(net, [])]
            if net in lines and any(net in island[1] for island in islands):
                heights.append(y + lines[net])
            for height in heights:
                connect(net, height)
        y += M3_WIDTH + 2.0

    # level-shift sources
    y += -M3_WIDTH - 2.0 + 1.07 + 0.6 + M5_WIDTH
    lines = {net: -(j + 0.5) * M5_WIDTH / 3 for j, net in enumerate(("tap1p", "vdd", "tap1n"))}
    trunks = ("tap1p", "tap1n", "vbp")
    straps = fingers(0, y, "pmos", M5_LENGTH, level_shift, lines, {"vbp": (0,)},
                     sides | {net: [TRUNK[net]] for net in trunks}, "centre")
    for x in sides["vdd"]:
        stack(x, y + lines["vdd"], "Metal1", "Metal2")
    for net in trunks:
        for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
            connect(net, height)

    ring_top = y + 0.47 + 1.2 + 1.0
    ring("ntap1", -half, base, half, ring_top)
    label("vdd", "Metal1", -tie, base + 0.5)
    return ring_top


# Single capacitors in columns, the P side mirrored to the N side. Each top
# plate leaves on TopMetal2 to its trunk, like the array rows; each bottom
# plate through a tab on the trunk side and a Metal2 line.
def capacitor_row(base):
    widths = defaultdict(float)
    for *_, side, column, _, _, _ in CAPACITORS:
        if column == int(column):
            widths[abs(column)] = max(widths[abs(column)], side)

    def centre(column, side):
        sign = 1 if column > 0 else -1
        if column != int(column):
            return sign * (widths[0] - side) / 2
        return sign * (widths[0] / 2 + sum(widths[k] + 2.0 for k in range(1, abs(column))) + 2.0 + widths[abs(column)] / 2) if column else 0.0

    for top_net, bottom_net, side, column, bottom, bar, line in CAPACITORS:
        x = centre(column, side)
        left = x - side / 2
        place(device("cmim", w=um(side), l=um(side)), left, base + bottom)

        # top plate
        trunk = TRUNK[top_net]
        stack(x, base + bar, "TopMetal1", "TopMetal2")
        rect("TopMetal2", min(x, trunk) - 1.0, base + bar - 1.0, max(x, trunk) + 1.0, base + bar + 1.0)
        stack(trunk, base + bar, "Metal3", "TopMetal2", 2)
        ends[top_net].append(base + bar)

        # bottom plate
        y = base + line
        if trunk < 0:
            tab, edge, plate = left - 0.955, left - 1.1, left - 0.6
        else:
            tab, edge, plate = left + side + 0.955, left + side + 1.1, left + side + 0.6
        rect("Metal5", edge, y - 0.15, plate, y + 0.15)
        stack(tab, y, "Metal2", "Metal5")
        for layer in ("Metal3", "Metal4"):
            rect(layer, tab - 0.25, y - 0.15, tab + 0.25, y + 0.15)
        rect("Metal2", min(tab, TRUNK[bottom_net]) - 0.15, y - 0.15, max(tab, TRUNK[bottom_net]) + 0.15, y + 0.15)
        connect(bottom_net, y)
    return base + CAPACITOR_ROW_HEIGHT + 0.6


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Devices at the bottom, the single capacitors above them, then the arrays
# from CZ up to C1. P nets run in Metal3 trunks on the left, N nets, vss and
# the bias lines on the right, and every port trunk ends at the bottom edge.
X0 = max(array_width(unit, patterns) for _, _, unit, _, patterns in ARRAYS) / 2 + 8.5
LEFT = ["outp", "xp", "inp", "s0", "s1", "s2", "s3", "gate1p", "tap1p", "gate3p", "gate4p", "in_cm"]
RIGHT = ["outn", "xn", "inn", "vss", "vbp", "vbn", "enb", "gate1n", "tap1n", "gate3n", "gate4n", "bias3", "vdd2"]
OFFSETS = [0, 4, 8, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29]       # signal trunks 4 um apart, to cut their coupling
TRUNK = {net: -X0 - step for net, step in zip(LEFT, OFFSETS)} | {net: X0 + step for net, step in zip(RIGHT, OFFSETS)}
PORTS = ["inp", "inn", "outp", "outn", "s0", "s1", "s2", "s3", "vbn", "vbp", "enb", "vss"]
ends = defaultdict(list)

height = nmos_region(0)
height = pmos_region(height + 2.0)
height = capacitor_row(height + 2.0)
for top_nets, bottom_nets, unit, switch, patterns in reversed(ARRAYS):
    height = array(top_nets, bottom_nets, unit, switch, patterns, height + 2.0)

for net, x in TRUNK.items():
    port = net in PORTS
    rect("Metal3", x - 0.3, 0 if port else min(ends[net]) - 0.5, x + 0.3, max(ends[net]) + 0.5)
    if port:
        label(net, "Metal3", x, 0.5)

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
gds = os.path.join(ROOT, "build", "layout", "ssf_n.gds")
os.makedirs(os.path.dirname(gds), exist_ok=True)
layout.write(gds)
mim = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).area() * layout.dbu ** 2
print(f"ssf_n: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, MIM {mim:.0f} um2, {gds}")

if "--png" in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 800, 1600)
