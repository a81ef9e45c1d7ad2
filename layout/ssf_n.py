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
# (um), and the two row patterns (see Capacitor arrays). C2 has ten fixed
# units a side, the others sixteen.
ARRAYS = [
    # top              bottom             unit   switch  outer       inner
    (("xp", "xn"),     ("outp", "outn"),  9.85,  16.0,    "F3F12F3F", "2F3FF3F0"),   # C1
    (("outp", "outn"), ("vss", "vss"),    8.8,   2.0,    "d3F12F3d", "d2F3F3F0"),   # C2
    (("inp", "inn"),   ("outp", "outn"),  2.47,  1.0,    "F3F12F3F", "2F3FF3F0"),   # CZ
]
SWITCH_LENGTH = 0.13

# Devices: finger width and length (um), fingers a side, rows
M1_WIDTH, M1_LENGTH, M1_FINGERS           = 5.0,  0.3,  6
M2_WIDTH, M2_LENGTH, M2_FINGERS           = 10.0, 0.13, 20
MH_FINGERS                                = 8       # header, in the shunt row with its width and length
M3_WIDTH, M3_LENGTH, M3_FINGERS, M3_ROWS  = 4.0,  0.5,  80,  4
M4_WIDTH, M4_LENGTH, M4_FINGERS, M4_ROWS  = 1.0,  0.5,  320, 8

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


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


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


def islands_of(model, length, islands):
    return [device(model, w=um(width * len(gates)), l=um(length), ng=str(len(gates))) for width, _, gates in islands]


def row_width(model, length, islands, gap=0.6):
    cells = islands_of(model, length, islands)
    return sum(boxes(cell, "Activ")[0].width() for cell in cells) + gap * (len(cells) - 1)


def fingers(x, y, model, length, islands, lines, levels, reach, align="left", gap=0.6):
    x -= {"left": 0, "centre": 0.5, "right": 1}[align] * row_width(model, length, islands, gap)
    contacts, vias = defaultdict(list), defaultdict(list)

    def span(level, near, far):
        edge, sign, step = (y, 1, level) if level >= 0 else (y - islands[0][0], -1, -level - 1)
        return edge, edge + sign * (near + LEVEL * step), edge + sign * (far + LEVEL * step)

    for cell, (width, stripes, gates) in zip(islands_of(model, length, islands), islands):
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
    assert count % 4 == 0, "ABBA needs a multiple of four"
    return "ABBA" * (count // 4)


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


# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------
# Core rows bottom up, each read from the left: F fixed units, 0 to 3 the
# switched bits, d a spare dummy. The P rows are 0, 3, 4 and 7, rows 7 and 4
# mirror rows 0 and 3, and the N rows mirror the P rows, so that every group
# but b0 has its centroid in the middle of the array. A ring of dummy units,
# both plates on vss, surrounds the core. A spare dummy stands only at the
# end of a row, where it is tied to the ring.
def rows(outer, inner):
    for pattern in (outer, inner.replace("0", "d")):
        assert "d" not in pattern[1:-1], "a spare dummy inside a row"
    return [("P", outer), ("N", outer[::-1]), ("N", inner[::-1]), ("P", inner),
            ("P", inner[::-1].replace("0", "d")), ("N", inner.replace("0", "d")), ("N", outer), ("P", outer[::-1])]


BITS = "F3210"                      # Metal2 track slots of a row, bottom up
# Bus offsets from the array edge. The fixed bus (the bottom net) is kept
# apart, because every fF between a switched bit and the bottom net of C1
# adds to the code-0 capacitance.
BUSES = {"3": 1.3, "2": 2.3, "1": 3.3, "0": 4.3, "F": 6.3}
SWITCHES = [(1, 1), (2, 1), (4, 2), (8, 4)]     # units and fingers of bits 0 to 3


def array(top_nets, bottom_nets, unit, switch, outer, inner, base):
    pattern_rows = rows(outer, inner)
    pitch = unit + 2.0
    size = 9 * pitch + unit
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
    for column in range(10):
        for row in range(10):
            place(cell, x0 + column * pitch, y0 + row * pitch)

    def plates(c1, r1, c2, r2):
        rect("Metal5", x0 + c1 * pitch - 0.6, y0 + r1 * pitch - 0.6, x0 + c2 * pitch + unit + 0.6, y0 + r2 * pitch + unit + 0.6)
        rect("TopMetal1", x0 + c1 * pitch + 0.25, y0 + r1 * pitch + 0.25, x0 + c2 * pitch + unit - 0.25, y0 + r2 * pitch + unit - 0.25)

    for c1, r1, c2, r2 in ((0, 0, 9, 0), (0, 9, 9, 9), (0, 0, 0, 9), (9, 0, 9, 9)):
        plates(c1, r1, c2, r2)
    for row, (_, pattern) in enumerate(pattern_rows, start=1):
        if pattern[0] == "d":
            plates(0, row, 1, row)
        if pattern[-1] == "d":
            plates(8, row, 9, row)

    # dummy ring to the switch ring, both plates through one stack
    centre = x0 + 4 * pitch + unit / 2
    stack(centre, y0 - 2.2, "Metal1", "TopMetal1", 2)
    rect("Metal5", centre - 0.5, y0 - 2.6, centre + 0.5, y0)
    rect("TopMetal1", centre - 0.82, y0 - 3.0, centre + 0.82, y0 + 1.0)
    rect("Metal1", centre - 0.3, ring_top - 0.6, centre + 0.3, y0 - 2.2)

    # top plates: TopMetal1 bridges of minimum width along a row, which keep
    # off the bottom plates between the units, out on TopMetal2 over the dummies
    exits = defaultdict(list)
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

    # TopMetal2 buses down to the trunks
    for side, ys in exits.items():
        net = top_nets[sides[side]]
        rect("TopMetal2", TRUNK[net] - 1.0, min(ys) - 1.0, TRUNK[net] + 1.0, max(ys) + 1.0)
        stack(TRUNK[net], min(ys), "Metal3", "TopMetal2", 2)
        ends[net].append(min(ys))
    return y0 + size + 0.6


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# sinks M4 under the followers M1, in one substrate ring
def nmos_region(base):
    sinks = [(net, *paired(side * (M4_FINGERS // M4_ROWS), "vss", {side: net}, {side: "vbn"}, "vss"))
             for side, net in ((side, {"A": "outp", "B": "outn"}[side]) for side in abba(M4_ROWS))]

    # followers: single fingers at the ends, pairs between, a dummy island at each end
    a_pair, b_pair = (M1_WIDTH, ["outp", "xp", "outp"], ["inp"] * 2), (M1_WIDTH, ["outn", "xn", "outn"], ["inn"] * 2)
    dummy = (M1_WIDTH, ["vss", "vss"], ["vss"])
    followers = ([dummy, (M1_WIDTH, ["outp", "xp"], ["inp"])] + [b_pair, a_pair] * (M1_FINGERS // 2 - 1)
                 + [b_pair, (M1_WIDTH, ["xp", "outp"], ["inp"]), dummy])
    half = max(row_width("nmos", M4_LENGTH, [(M4_WIDTH, *sinks[0][1:])]), row_width("nmos", M1_LENGTH, followers)) / 2 + 1.6
    tie = half - 0.39
    sides = {"vss": [-tie, tie]}

    # sinks, a row a side, rows in ABBA order
    y = base + 1.58 + M4_WIDTH + 1.2
    for net, stripes, gates in sinks:
        lines = {net: -M4_WIDTH - 0.45, "vss": -M4_WIDTH - 1.0}
        straps = fingers(0, y, "nmos", M4_LENGTH, [(M4_WIDTH, stripes, gates)], lines, {"vbn": (0,)},
                         sides | {net: [TRUNK[net]], "vbn": [TRUNK["vbn"]]}, "centre")
        for x in sides["vss"]:
            stack(x, y + lines["vss"], "Metal1", "Metal2")
        connect(net, y + lines[net])
        connect("vbn", straps["vbn"][0][0])
        y += M4_WIDTH + 2.1

    # followers, inp contacted above and inn below, so that the two mirror
    y += -M4_WIDTH - 2.1 + 0.47 + 0.8 + M1_WIDTH
    lines = {net: -(j + 0.5) * M1_WIDTH / 5 for j, net in enumerate(("outp", "xp", "vss", "xn", "outn"))}
    trunks = ("outp", "xp", "xn", "outn", "inp", "inn")
    straps = fingers(0, y, "nmos", M1_LENGTH, followers, lines, {"inp": (0,), "inn": (-1,)},
                     sides | {net: [TRUNK[net]] for net in trunks}, "centre")
    for x in sides["vss"]:
        stack(x, y + lines["vss"], "Metal1", "Metal2")
    for net in trunks:
        for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
            connect(net, height)

    ring_top = y + 0.47 + 0.6 + 0.78
    ring("ptap1", -half, base, half, ring_top)
    stack(tie, base + 0.39, "Metal1", "Metal2")
    rect("Metal2", tie, base + 0.24, TRUNK["vss"], base + 0.54)
    connect("vss", base + 0.39)
    return ring_top


# shunts M2 with the header MH, and the sources M3, in one n-well ring
def pmos_region(base):
    header = ["vdd2", "vdd"] * (MH_FINGERS // 4)
    stripes, gates = ["vdd2"] + header + ["vdd2"], ["vdd2"] + ["enb"] * (MH_FINGERS // 2)
    for side in abba(M2_FINGERS):
        stripes += [{"A": "outp", "B": "outn"}[side], "vdd2"]
        gates += [{"A": "xp", "B": "xn"}[side]] * 2
    stripes += header[::-1] + ["vdd2"]
    gates += ["enb"] * (MH_FINGERS // 2) + ["vdd2"]
    shunts = [(M2_WIDTH, stripes, gates)]
    sources = [(net, *paired(side * (M3_FINGERS // M3_ROWS), "vdd", {side: net}, {side: "vbp"}, "vdd"))
               for side, net in ((side, {"A": "xp", "B": "xn"}[side]) for side in abba(M3_ROWS))]
    half = max(row_width("pmos", M2_LENGTH, shunts), row_width("pmos", M3_LENGTH, [(M3_WIDTH, *sources[0][1:])])) / 2 + 2.2
    tie = half - 0.5
    sides = {"vdd": [-tie, tie]}

    # shunts and header: xp contacted above, xn below, and the header at both
    # ends of its fingers, so that the two sides see the same neighbours
    y = base + 2.8 + M2_WIDTH
    lines = {net: -(j + 0.5) * M2_WIDTH / 4 for j, net in enumerate(("outp", "vdd", "vdd2", "outn"))}
    trunks = ("outp", "outn", "xp", "xn", "enb")
    straps = fingers(0, y, "pmos", M2_LENGTH, shunts, lines, {"xp": (0,), "xn": (-1,), "enb": (1, -2)},
                     sides | {net: [TRUNK[net]] for net in trunks}, "centre")
    for x in sides["vdd"]:
        stack(x, y + lines["vdd"], "Metal1", "Metal2")
    for net in trunks:
        for height in [y + lines[net]] if net in lines else [strap[0] for strap in straps[net]]:
            connect(net, height)

    # current sources, a row a side, rows in ABBA order
    y += 0.47 + LEVEL + 0.6 + M3_WIDTH
    for net, stripes, gates in sources:
        lines = {net: -M3_WIDTH / 4, "vdd": -M3_WIDTH * 3 / 4}
        straps = fingers(0, y, "pmos", M3_LENGTH, [(M3_WIDTH, stripes, gates)], lines, {"vbp": (0,)},
                         sides | {net: [TRUNK[net]], "vbp": [TRUNK["vbp"]]}, "centre")
        for x in sides["vdd"]:
            stack(x, y + lines["vdd"], "Metal1", "Metal2")
        connect(net, y + lines[net])
        connect("vbp", straps["vbp"][0][0])
        y += M3_WIDTH + 1.0

    ring_top = y - M3_WIDTH - 1.0 + 0.47 + 1.2 + 1.0
    ring("ntap1", -half, base, half, ring_top)
    label("vdd", "Metal1", -tie, base + 0.5)
    return ring_top


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Devices at the bottom, the arrays above them from CZ up to C1. P nets run in
# Metal3 trunks on the left, N nets, vss and the bias lines on the right, and
# every trunk ends in its port at the bottom edge.
X0 = max(9 * (unit + 2.0) + unit for _, _, unit, *_ in ARRAYS) / 2 + 8.5
LEFT = ["outp", "xp", "inp", "s0", "s1", "s2", "s3"]
RIGHT = ["outn", "xn", "inn", "vss", "vbp", "vbn", "enb"]
OFFSETS = [0, 4, 8, 11, 13, 15, 17]       # signal trunks 4 um apart, to cut their coupling
TRUNK = {net: -X0 - step for net, step in zip(LEFT, OFFSETS)} | {net: X0 + step for net, step in zip(RIGHT, OFFSETS)}
ends = defaultdict(list)

height = nmos_region(0)
height = pmos_region(height + 2.0)
for top_nets, bottom_nets, unit, switch, outer, inner in reversed(ARRAYS):
    height = array(top_nets, bottom_nets, unit, switch, outer, inner, height + 2.0)

for net, x in TRUNK.items():
    port = net not in ("xp", "xn")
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
