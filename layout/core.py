import os
import pya

# INTERSTAGE SIZES
M4_W, M4_L, M4_NG = 70, 0.13, 14
R4_W, R4_L = 0.5, 97

# RGC_INPUT SIZES
M1_W, M1_L, M1_NG = 96, 0.13, 24      # booster
M2_W, M2_L, M2_NG = 100, 0.13, 25     # common gate
MAIN_GROUPS = 6                       # M1 groups, M2 has one fewer
DUMMY_NG = 2
MCL_W, MCL_L, MCL_NG = 10, 0.13, 2
SINK_W, SINK_L, SINKS = 5, 1, 10
SOURCE_W, SOURCE_L, SOURCES = 2, 0.5, 10
RD_W, RD_L = 0.5, 2.6        # source degeneration
R1_W, R1_L = 2, 124
RB_W, RB_L = 0.5, 28
RF_W, RF_L = 0.5, 37
CC_W, CC_L = 44, 44
CF_W, CF_L = 26, 26

# TRIM_ARRAY SIZES
UNIT_HIGH_W, UNIT_HIGH_L = 2.1, 0.62  # rhigh part of a unit
UNIT_SIL_W, UNIT_SIL_L = 0.5, 39.5    # rsil part of a unit
LEGS = {"fixed": 2, "leg8": 4, "leg4": 8, "leg2": 16, "leg1": 32}  # units per leg
SWITCH_N = {"leg8": (24, 8), "leg4": (12, 4), "leg2": (6, 2), "leg1": (3, 1)}  # width, fingers
SWITCH_P = {"leg8": (15.6, 12), "leg4": (7.8, 6), "leg2": (3.9, 3), "leg1": (1.95, 3)}
INVERT_N_W, INVERT_P_W, SWITCH_L = 0.5, 1, 0.13
BITS = {"leg8": "t3", "leg4": "t2", "leg2": "t1", "leg1": "t0"}
DAMP_W, DAMP_L = 1.2, 1.2
COLUMN_PITCH = UNIT_HIGH_W + 0.9      # rhigh implants need 0.42 um between units
TRACK_PITCH = 0.7

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RULES
GRID = 0.005
WIRE = 0.3          # routing width on Metal1 to Metal5
PAD = 0.39          # via landing, large enough for the minimum metal area
TOP_PAD = 1.64      # TopMetal1 minimum width
GAP = 0.5           # diffusion gap between transistor groups

layout = pya.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_index = {name: layout.layer(LAYERS[name][0], 25) for name in METALS}
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return int(round(snap(value) * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, lower, upper, x, y):
    """Cuts and landings from metal lower up to metal upper at one point."""
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high):
        if CUTS[level] == "TopVia1":
            square(cell, "TopVia1", x, y, 0.42)
            square(cell, "Metal5", x, y, 0.62)
            square(cell, "TopMetal1", x, y, TOP_PAD)
        else:
            square(cell, CUTS[level], x, y, 0.19)
            square(cell, METALS[level], x, y, PAD)
            square(cell, METALS[level + 1], x, y, PAD)


def label(cell, metal, text, x, y):
    cell.shapes(text_index[metal]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: (v if isinstance(v, str) else f"{v:g}u") for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def place(cell, device, x, y):
    trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return trans


def shapes_of(device, layer, trans=pya.DCplxTrans()):
    found = {(b.left, b.bottom, b.right, b.top) for b in (trans * s.dbbox() for s in device.each_shape(index[layer]))}
    return sorted(pya.DBox(*b) for b in found)


def bbox(device):
    return device.dbbox()


# TRANSISTOR ROWS
def mos_row(cell, kind, width, length, groups, x0, y0, trunks, below=()):
    """Groups of fingers side by side, gates strapped above or below, S and D on Metal2 trunks.

    Each group is a dict with ng, g, s, d, side ("top" or "bottom") and tie, which joins
    the gate to the first source strip for a dummy. Nets in below are collected on a
    Metal1 bar under the row, which needs every gate on top."""
    x = x0
    strips = []
    runs = {"top": [], "bottom": []}
    for group in groups:
        device = pcell(kind, w=width * group["ng"], l=length, ng=str(group["ng"]))
        trans = place(cell, device, x - bbox(device).left, y0)
        active = max(shapes_of(device, "Activ", trans), key=lambda b: b.width() * b.height())
        metal = sorted((b for b in shapes_of(device, "Metal1", trans) if b.height() >= width - 0.01), key=lambda b: b.left)
        polys = sorted(shapes_of(device, "GatPoly", trans), key=lambda b: b.left)
        for number, strip in enumerate(metal):
            strips.append((strip, group["s"] if number % 2 == 0 else group["d"]))

        # gate strap
        side = group.get("side", "top")
        bar = (y0 + width + 0.18, y0 + width + 0.58) if side == "top" else (y0 - 0.58, y0 - 0.18)
        first, last = polys[0].center().x, polys[-1].center().x
        rect(cell, "GatPoly", min(polys[0].left, first - 0.15), bar[0], max(polys[-1].right, last + 0.15), bar[1])
        middle = (bar[0] + bar[1]) / 2
        for poly in polys:
            square(cell, "Cont", poly.center().x, middle, 0.16)
        start = first - 0.13
        if group.get("tie"):
            start = metal[0].left
            edge = y0 + width if side == "top" else y0
            rect(cell, "Metal1", metal[0].left, edge, metal[0].right, middle)
        if runs[side] and runs[side][-1][0] == group["g"]:
            runs[side][-1][2] = last + 0.13
        else:
            runs[side].append([group["g"], start, last + 0.13, middle])
        x = active.right + GAP

    # gate bars, one per run of a net on a side
    bars = {}
    for side, found in runs.items():
        for net, x1, x2, y in found:
            rect(cell, "Metal1", x1, y - 0.13, x2, y + 0.13)
            bars.setdefault(net, []).append((x1, x2, y))

    # source and drain trunks
    pitch = width / len(trunks)
    height = min(1.0, pitch - 0.3) if len(trunks) > 1 else min(1.0, max(0.3, width - 0.2))
    assert height >= 0.3, "row too narrow for its trunks"
    assert not (below and runs["bottom"]), "a bus below needs every gate on top"
    level = {net: y0 + pitch * (number + 0.5) for number, net in enumerate(trunks)}
    spans = {}
    for strip, net in strips:
        centre = strip.center().x
        if net in below:
            rect(cell, "Metal1", strip.left, y0 - 0.6, strip.right, y0)
            low, high = spans.get(net, (centre, centre))
            spans[net] = (min(low, centre), max(high, centre))
            continue
        y = level[net]
        vias = max(1, int((height - 0.1 + 0.22) / 0.41))
        rect(cell, "Metal1", centre - 0.105, y - height / 2, centre + 0.105, y + height / 2)
        for number in range(vias):
            square(cell, "Via1", centre, y + (number - (vias - 1) / 2) * 0.41, 0.19)
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))
    row = {"bars": bars, "trunks": {}, "left": x0, "right": x - GAP, "bottom": y0, "top": y0 + width,
           "low": y0 - (0.58 if runs["bottom"] else 1.0 if below else 0.3),
           "high": y0 + width + (0.58 if runs["top"] else 0.3)}
    for net, (x1, x2) in spans.items():
        if net in below:
            rect(cell, "Metal1", x1 - 0.15, y0 - 0.9, x2 + 0.15, y0 - 0.6)
            row["trunks"][net] = (x1, x2, y0 - 0.75, 0.3)
            continue
        y = level[net]
        rect(cell, "Metal2", x1 - 0.15, y - height / 2, x2 + 0.15, y + height / 2)
        row["trunks"][net] = (x1, x2, y, height)
    return row


def well(cell, rows, left_extra=0.0, right_extra=0.0):
    """NWell and pSD over PMOS rows."""
    left = min(r["left"] for r in rows)
    right = max(r["right"] for r in rows)
    rect(cell, "NWell", left - 0.31 - left_extra, min(r["low"] for r in rows) - 0.6, right + 0.31 + right_extra,
         max(r["high"] for r in rows) + 0.6)
    for r in rows:
        rect(cell, "pSD", r["left"] - 0.18, r["bottom"] - 0.3, r["right"] + 0.18, r["top"] + 0.3)


def tap(cell, row, net, kind, side="left"):
    """A tap as tall as the row beside it, on the trunk of its net."""
    device = pcell(kind, w=1, l=row["top"] - row["bottom"])
    x = row["left"] - 2.0 if side == "left" else row["right"] + 1.0
    place(cell, device, x, row["bottom"])
    x1, x2, y, height = row["trunks"][net]
    if y < row["bottom"]:
        rect(cell, "Metal1", min(x + 0.5, x1), y - height / 2, max(x + 0.5, x2), y + height / 2)
        rect(cell, "Metal1", x + 0.35, y, x + 0.65, row["bottom"] + 0.5)
        return x
    rect(cell, "Metal2", min(x + 0.5, x1), y - height / 2, max(x + 0.5, x2), y + height / 2)
    via(cell, "Metal1", "Metal2", x + 0.5, y)
    return x


# ROUTING CHANNEL
class Channel:
    """Vertical Metal3 lines, one per net, reached by Metal2 from the west and Metal4 from the east."""

    def __init__(self, cell, x0, nets, pitch=1.0):
        self.cell = cell
        self.x = {net: x0 + number * pitch for number, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.segments = {"Metal2": [], "Metal4": []}

    def join(self, net, x, y, layer, width=WIRE):
        line = self.x[net]
        wire(self.cell, layer, x, y, line, y, width)
        via(self.cell, layer, "Metal3", line, y) if layer == "Metal2" else via(self.cell, "Metal3", layer, line, y)
        self.points[net].append(y)
        self.segments[layer].append((net, min(x, line) - 0.2, max(x, line) + 0.2, y - max(width, PAD) / 2, y + max(width, PAD) / 2))

    def west(self, net, x, y, width=WIRE):
        self.join(net, x, y, "Metal2", width)

    def east(self, net, x, y):
        self.join(net, x, y, "Metal4")

    def finish(self, ports):
        for layer, found in self.segments.items():
            for number, one in enumerate(found):
                for other in found[number + 1:]:
                    if one[0] != other[0] and one[1] < other[2] and other[1] < one[2] \
                            and one[3] - 0.209 < other[4] and other[3] - 0.209 < one[4]:
                        raise ValueError(f"{layer} of {one[0]} and {other[0]} too close at y {one[3]:.2f}")
        for net, points in self.points.items():
            if points:
                wire(self.cell, "Metal3", self.x[net], min(points), self.x[net], max(points))
                if net in ports:
                    label(self.cell, "Metal3", net, self.x[net], min(points))


def gate_west(channel, row, net):
    x1, x2, y = row["bars"][net][0]
    via(channel.cell, "Metal1", "Metal2", x2 - 0.2, y)
    channel.west(net, x2 - 0.2, y)


def trunks_west(channel, row, nets=None):
    for net, (x1, x2, y, height) in row["trunks"].items():
        if nets is None or net in nets:
            channel.west(net, x2, y, min(height, 0.6))


def row_east(channel, row):
    """Trunks, buses and gate bars of a row east of the channel, each up to Metal4."""
    for net, (x1, x2, y, height) in row["trunks"].items():
        via(channel.cell, "Metal1" if y < row["bottom"] else "Metal2", "Metal4", x1, y)
        channel.east(net, x1, y)
    # Bars in line would meet on Metal4, so each after the first rises on Metal3.
    bars = sorted((bar, net) for net, found in row["bars"].items() for bar in found)
    for number, ((x1, x2, y), net) in enumerate(bars):
        rise = number * TRACK_PITCH * (1 if y > row["top"] else -1)
        via(channel.cell, "Metal1", "Metal3", x1 + 0.2, y)
        wire(channel.cell, "Metal3", x1 + 0.2, y, x1 + 0.2, y + rise)
        via(channel.cell, "Metal3", "Metal4", x1 + 0.2, y + rise)
        channel.east(net, x1 + 0.2, y + rise)


def stack_east(channel, net, x, y):
    via(channel.cell, "Metal1", "Metal4", x, y)
    channel.east(net, x, y)


def heads(device, trans):
    return sorted(shapes_of(device, "Metal1", trans), key=lambda b: (b.bottom, b.left))


def resistor(cell, kind, width, length, x, y):
    device = pcell(kind, w=width, l=length)
    trans = place(cell, device, x, y)
    return [b.center() for b in heads(device, trans)]


def capacitor(cell, channel, width, length, x, y, top_net, bottom_net, top_y, bottom_y):
    """MIM with its plates brought west: TopMetal1 down to an island, Metal5 by a tab."""
    device = pcell("cmim", w=width, l=length)
    place(cell, device, x, y)
    plate = x - 0.6
    island = plate - 1.5
    if min(width, length) < TOP_PAD:
        grow = (TOP_PAD - min(width, length)) / 2
        rect(cell, "TopMetal1", x - grow, y - grow, x + width + grow, y + length + grow)
    rect(cell, "TopMetal1", island - TOP_PAD / 2, top_y - TOP_PAD / 2, x + 0.5, top_y + TOP_PAD / 2)
    via(cell, "Metal4", "TopMetal1", island, top_y)
    channel.east(top_net, island, top_y)
    tab = plate - 0.8
    rect(cell, "Metal5", tab - PAD / 2, bottom_y - 0.5, plate + 0.1, bottom_y + 0.5)
    via(cell, "Metal4", "Metal5", tab, bottom_y)
    channel.east(bottom_net, tab, bottom_y)


# INTERSTAGE
def interstage():
    top = layout.create_cell("interstage")
    row = mos_row(top, "pmos", M4_W / M4_NG, M4_L,
                  [dict(ng=M4_NG, g="a", s="vdd", d="d", side="top")], 0, 0, ["vdd", "d"])
    tap_x = tap(top, row, "vdd", "ntap1")
    well(top, [row], left_extra=row["left"] - tap_x + 0.5)

    # R4 beside M4, d end at the bottom
    low, high = resistor(top, "rsil", R4_W, R4_L, row["right"] + 3.0, 0)
    x1, x2, y, height = row["trunks"]["d"]
    rect(top, "Metal2", x2, y - height / 2, low.x, y + height / 2)
    wire(top, "Metal2", low.x, y, low.x, low.y)
    via(top, "Metal1", "Metal2", low.x, low.y)

    # substrate tie at the vss end
    place(top, pcell("ptap1", w=1, l=1), high.x - 0.5, high.y + 0.7)
    rect(top, "Metal1", high.x - 0.2, high.y, high.x + 0.2, high.y + 1.2)

    gate = row["bars"]["a"][0]
    label(top, "Metal1", "a", gate[0] + 0.3, gate[2])
    label(top, "Metal2", "d", low.x, y)
    label(top, "Metal2", "vdd", tap_x + 0.5, row["trunks"]["vdd"][2])
    label(top, "Metal1", "vss", high.x, high.y + 1.2)
    return top


# RGC_INPUT
def rgc_input():
    top = layout.create_cell("rgc_input")

    # M1 and M2 interleaved, dummies at the ends
    assert M1_NG % MAIN_GROUPS == 0 and M2_NG % (MAIN_GROUPS - 1) == 0
    assert M1_W / M1_NG == M2_W / M2_NG, "M1 and M2 share one row, so their fingers must match"
    dummy = dict(ng=DUMMY_NG, g="vss", s="vss", d="vss", side="top", tie=True)
    booster = dict(ng=M1_NG // MAIN_GROUPS, g="gb", s="vss", d="g2", side="top")
    cascode = dict(ng=M2_NG // (MAIN_GROUPS - 1), g="g2", s="in", d="a", side="bottom")
    groups = [booster, cascode] * (MAIN_GROUPS - 1) + [booster]
    main = mos_row(top, "nmos", M1_W / M1_NG, M1_L, [dummy] + groups + [dummy], 0, 0, ["vss", "in", "g2", "a"])
    tap(top, main, "vss", "ptap1")
    tap(top, main, "vss", "ptap1", "right")

    # input sink
    y = main["high"] + 2.0
    unit = dict(ng=1, g="nsf", s="vss", d="in", side="top")
    dummy = dict(ng=1, g="vss", s="vss", d="vss", side="top", tie=True)
    sink = mos_row(top, "nmos", SINK_W, SINK_L, [dummy] + [unit] * SINKS + [dummy], 0, y, ["vss", "in"])
    tap(top, sink, "vss", "ptap1")
    tap(top, sink, "vss", "ptap1", "right")

    # node-a source and clamp in one well
    # Each unit's source comes down on Metal1 to its own degeneration resistor, in a
    # row under the well with one shorted dummy at each end.
    rd_y = sink["high"] + 2.0
    y = rd_y + RD_L + 0.61 + 0.6 + 1.6
    sources = [f"ps{k}" for k in range(1, SOURCES + 1)]
    units = [dict(ng=1, g="psf", s=net, d="a", side="top") for net in sources]
    dummy = dict(ng=1, g="vdd", s="vdd", d="vdd", side="top", tie=True)
    source = mos_row(top, "pmos", SOURCE_W, SOURCE_L, [dummy] + units + [dummy], 0, y, ["vdd", "a"], below=sources)
    tap_x = tap(top, source, "vdd", "ntap1")
    tap(top, source, "vdd", "ntap1", "right")
    y = source["high"] + 1.5
    clamp = mos_row(top, "pmos", MCL_W / MCL_NG, MCL_L, [dict(ng=MCL_NG, g="g2", s="in", d="vss", side="top")],
                    0, y, ["in", "vss"])
    well(top, [source, clamp], left_extra=source["left"] - tap_x + 0.5, right_extra=2.5)

    # degeneration resistors
    centres = [source["trunks"][net][0] for net in sources]
    pitch = centres[1] - centres[0]
    columns = [centres[0] - pitch] + centres + [centres[-1] + pitch]
    for number, x in enumerate(columns):
        low, high = resistor(top, "rhigh", RD_W, RD_L, x - RD_W / 2, rd_y)
        if 0 < number <= SOURCES:
            wire(top, "Metal1", x, high.y, x, source["trunks"][sources[number - 1]][2])
        else:
            wire(top, "Metal1", x, low.y, x, high.y)
    rect(top, "Metal1", columns[0] - 0.23, low.y - 0.13, columns[-1] + 0.23, low.y + 0.13)
    rd_vdd = (columns[-1], low.y)
    via(top, "Metal1", "Metal2", *rd_vdd)

    # channel
    rows = [main, sink, source, clamp]
    nets = ["in", "a", "g2", "vss", "vdd", "gb", "nsf", "psf", "nsnk", "psrc", "vbst"]
    channel = Channel(top, max(r["right"] for r in rows) + 4.0, nets)
    for row in rows:
        trunks_west(channel, row, ["vdd", "a"] if row is source else None)
    channel.west("vdd", *rd_vdd)
    gate_west(channel, main, "gb")
    gate_west(channel, main, "g2")
    gate_west(channel, sink, "nsf")
    gate_west(channel, source, "psf")
    gate_west(channel, clamp, "g2")

    # resistors, each end on its own Metal4 track
    x = channel.x[nets[-1]] + 2.0
    low, high = resistor(top, "rsil", R1_W, R1_L, x, 0)
    stack_east(channel, "g2", low.x, low.y)
    stack_east(channel, "vdd", high.x, high.y)
    x += R1_W + 2.5
    low, high = resistor(top, "rhigh", RB_W, RB_L, x, 1.5)
    stack_east(channel, "gb", low.x, low.y)
    stack_east(channel, "vbst", high.x, high.y)
    low, high = resistor(top, "rhigh", RF_W, RF_L, x, RB_L + 5.0)
    stack_east(channel, "nsnk", low.x, low.y)
    stack_east(channel, "nsf", high.x, high.y)
    x += RB_W + 2.5
    low, high = resistor(top, "rhigh", RF_W, RF_L, x, 3.0)
    stack_east(channel, "psrc", low.x, low.y)
    stack_east(channel, "psf", high.x, high.y)

    # capacitors stacked, plates west
    x += RF_W + 5.0
    y = 0.6
    capacitor(top, channel, CC_W, CC_L, x, y, "in", "gb", y + CC_L * 0.6, y + CC_L * 0.2)
    y += CC_L + 4.0
    capacitor(top, channel, CF_W, CF_L, x, y, "nsf", "vss", y + CF_L * 0.3, y + CF_L * 0.6)
    y += CF_L + 4.0
    capacitor(top, channel, CF_W, CF_L, x, y, "psf", "vdd", y + CF_L * 0.3, y + CF_L * 0.6)

    channel.finish(["in", "a", "vbst", "nsnk", "psrc", "vdd", "vss"])
    return top


# TRIM_ARRAY
def trim_array():
    top = layout.create_cell("trim_array")
    legs = list(LEGS)
    switched = [leg for leg in legs if leg in SWITCH_N]
    output = {leg: f"{leg}_mid" for leg in switched} | {"fixed": "d"}
    enable = {leg: "enable" + leg[3:] for leg in switched}

    # Column k goes to the leg of the lowest set bit of k, which interleaves the legs
    # symmetrically. The middle column and both ends are dummies.
    order = ["leg1", "leg2", "leg4", "leg8", "fixed"]
    columns = [None] + [order[(k & -k).bit_length() - 1] if (k & -k) < 32 else None for k in range(1, 64)] + [None]
    where = {leg: [k for k, owner in enumerate(columns) if owner == leg] for leg in legs}
    assert all(len(where[leg]) == LEGS[leg] for leg in legs)

    def column_x(k):
        return k * COLUMN_PITCH + COLUMN_PITCH / 2

    # track heights, the rhigh straps above the rsil straps in the middle channel
    bottom_tracks = {leg: -1.0 - number * TRACK_PITCH for number, leg in enumerate(legs)}
    middle = [output[leg] for leg in legs] + [f"{leg}_s" for leg in switched] + [f"{leg}_h" for leg in switched] + ["a"]
    middle_tracks = {name: UNIT_SIL_L + 1.0 + number * TRACK_PITCH for number, name in enumerate(middle)}
    high_y = max(middle_tracks.values()) + 1.0
    top_tracks = {leg: high_y + UNIT_HIGH_L + 1.0 + number * TRACK_PITCH for number, leg in enumerate(legs)}

    heads_at = {}
    for k, owner in enumerate(columns):
        x = column_x(k)
        sil = resistor(top, "rsil", UNIT_SIL_W, UNIT_SIL_L, x - UNIT_SIL_W / 2, 0)
        high = resistor(top, "rhigh", UNIT_HIGH_W, UNIT_HIGH_L, x - UNIT_HIGH_W / 2, high_y)
        heads_at[k] = {"sil_low": sil[0].y, "sil_high": sil[1].y, "high_low": high[0].y, "high_high": high[1].y}
        if owner is None:
            wire(top, "Metal1", x, sil[0].y, x, high[1].y)

    channel_x = len(columns) * COLUMN_PITCH + 2.0
    nets = ["a", "d"] + [output[leg] for leg in switched] + [enable[leg] for leg in switched] \
        + [BITS[leg] for leg in switched] + ["vdd", "vss"]
    channel = Channel(top, channel_x, nets)

    def riser(k, head, y):
        x = column_x(k)
        wire(top, "Metal1", x, heads_at[k][head], x, y)
        via(top, "Metal1", "Metal2", x, y)

    def strap(name, first, second, head, y):
        riser(first, head, y)
        riser(second, head, y)
        x1, x2 = sorted((column_x(first), column_x(second)))
        wire(top, "Metal2", x1, y, x2, y)
        channel.segments["Metal2"].append((name, x1 - 0.2, x2 + 0.2, y - PAD / 2, y + PAD / 2))

    # LEG STRINGS
    # h1 to hN run left to right and s1 to sN right to left, so hN and s1 share a column.
    for leg in legs:
        cols = where[leg]
        count = len(cols)
        high_col = {j: cols[j - 1] for j in range(1, count + 1)}
        sil_col = {j: cols[count - j] for j in range(1, count + 1)}
        riser(high_col[1], "high_low", middle_tracks["a"])
        for j in range(1, count, 2):
            strap(f"{leg}_t{j}", high_col[j], high_col[j + 1], "high_high", top_tracks[leg])
            strap(f"{leg}_b{j}", sil_col[j], sil_col[j + 1], "sil_low", bottom_tracks[leg])
        for j in range(2, count - 1, 2):
            strap(f"{leg}_h{j}", high_col[j], high_col[j + 1], "high_low", middle_tracks[f"{leg}_h"])
            strap(f"{leg}_s{j}", sil_col[j], sil_col[j + 1], "sil_high", middle_tracks[f"{leg}_s"])
        last = high_col[count]
        wire(top, "Metal1", column_x(last), heads_at[last]["high_low"], column_x(last), heads_at[last]["sil_high"])
        riser(sil_col[count], "sil_high", middle_tracks[output[leg]])
        channel.west(output[leg], column_x(sil_col[count]), middle_tracks[output[leg]])
    channel.west("a", column_x(min(where[leg][0] for leg in legs)), middle_tracks["a"])

    # SWITCHES AND INVERTERS
    x = channel_x + len(nets) - 1 + 3.0
    y = -4.0
    nmos_rows = []
    for leg in reversed(switched):
        row = mos_row(top, "nmos", INVERT_N_W, SWITCH_L, [dict(ng=1, g=BITS[leg], s="vss", d=enable[leg])],
                      x, y, [enable[leg]], below=["vss"])
        tap(top, row, "vss", "ptap1")
        nmos_rows.append(row)
        y = row["high"] + 1.6
    assert len({width / fingers for width, fingers in SWITCH_N.values()}) == 1
    groups = []
    for leg in switched:
        width, fingers = SWITCH_N[leg]
        groups.append(dict(ng=fingers, g=enable[leg], s=output[leg], d="d"))
    width, fingers = SWITCH_N[switched[0]]
    row = mos_row(top, "nmos", width / fingers, SWITCH_L, groups, x, y, ["d"] + [output[leg] for leg in switched])
    nmos_rows.append(row)
    y = row["high"] + len(switched) * TRACK_PITCH + 2.0

    pmos_rows = []
    for leg in reversed(switched):
        width, fingers = SWITCH_P[leg]
        group = [dict(ng=fingers, g=BITS[leg], s=output[leg], d="d")]
        if width / fingers < 1.2:  # too narrow for two trunks
            row = mos_row(top, "pmos", width / fingers, SWITCH_L, group, x, y + 1.0, ["d"], below=[output[leg]])
        else:
            row = mos_row(top, "pmos", width / fingers, SWITCH_L, group, x, y, ["d", output[leg]])
        pmos_rows.append(row)
        y = row["high"] + 1.6
    for leg in switched:
        row = mos_row(top, "pmos", INVERT_P_W, SWITCH_L, [dict(ng=1, g=BITS[leg], s="vdd", d=enable[leg])],
                      x, y, [enable[leg]], below=["vdd"])
        tap_x = tap(top, row, "vdd", "ntap1")
        pmos_rows.append(row)
        y = row["high"] + 1.6
    well(top, pmos_rows, left_extra=x - tap_x + 0.5)
    for row in nmos_rows + pmos_rows:
        row_east(channel, row)

    # damping capacitor above the switches
    y += 1.0
    capacitor(top, channel, DAMP_W, DAMP_L, x + 2.0, y, "a", "d", y + DAMP_L / 2, y - 0.6)

    channel.finish(["a", "d", "t0", "t1", "t2", "t3", "vdd", "vss"])
    return top


def write(top):
    os.makedirs("build", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(f"build/{top.name}.gds", options)


for block in (rgc_input, interstage, trim_array):
    write(block())
