import pya

import kit
from kit import PAD, TOP_PAD, label, pcell, place, rect, shapes_of, square, via, wire

# SIZES
M1_W, M1_L, M1_NG = 96, 0.13, 24      # booster
M2_W, M2_L, M2_NG = 100, 0.13, 25     # common gate
BOOSTER_GROUPS = 6                    # M2 has one group fewer
DUMMY_NG = 2
MCL_W, MCL_L, MCL_NG = 10, 0.13, 2    # clamp
SINK_W, SINK_L, SINKS = 5, 1, 10
SOURCE_W, SOURCE_L, SOURCES = 2, 0.5, 10
RD_W, RD_L = 0.5, 2.6                 # source degeneration
R1_W, R1_L = 2, 130
R1_SEGMENTS = 2
RB_W, RB_L = 0.5, 28
RF_W, RF_L = 0.5, 37
RF_SEGMENTS, RF_PITCH = 4, 2.0
CC_W, CC_L = 44, 44
CF_W, CF_L = 26, 26

# MAIN ROW LEVELS
FINGER = M1_W / M1_NG
GAP = 0.5                   # diffusion gap between groups
NORTH_BAR = FINGER + 0.38   # cascode gates, and the g2 line on Metal1
SOUTH_BAR = -0.38           # booster and dummy gates, the gb line over them on Metal2
IN_Y = -1.05                # in bus on Metal1
A_Y = FINGER / 2            # a bus on Metal3, over the row
VSS_Y = FINGER + 1.2        # vss bus on Metal2

# OTHER LEVELS
CLAMP_Y = -0.4
R1_Y = 6.0                  # lower edge of the g2 segment
R1_PITCH = R1_W + 1.0
RAIL_Y = R1_Y + R1_SEGMENTS * R1_PITCH + 0.3
SOURCE_Y = A_Y - SOURCE_W / 2
RD_HEAD = -0.6              # upper heads of the degeneration
SINK_Y = IN_Y - 0.45 - SINK_W
SINK_VSS_Y = SINK_Y - 1.3
CAP_TOP = -10.1             # upper edge of the filter capacitors' Metal5
TAP_Y = CAP_TOP + 0.9       # plate taps above the filter capacitors
FILTER_Y = -39.5            # filter resistors under their capacitors
PIN_Y = FILTER_Y - (RF_SEGMENTS - 1) * RF_PITCH - 1.2  # bias pins on the lower edge


def geometry(kind, finger, length, ng):
    """Transistor PCell with its active box and strip centres in its own frame."""
    device = pcell(kind, w=finger * ng, l=length, ng=str(ng))
    active = max(shapes_of(device, "Activ"), key=lambda b: b.area())
    strips = sorted({round(b.center().x, 3) for b in shapes_of(device, "Metal1") if b.height() > finger - 0.01})
    return device, active, strips


class Mos:
    def __init__(self, cell, kind, finger, length, ng, x, y):
        device, active, strips = geometry(kind, finger, length, ng)
        trans = place(cell, device, x - active.left, y - active.bottom)
        self.active = trans * active
        self.strips = [round(s + trans.disp.x, 3) for s in strips]
        self.polys = sorted(shapes_of(device, "GatPoly", trans), key=lambda b: b.left)


def gate_bar(cell, polys, y):
    first, last = polys[0].center().x, polys[-1].center().x
    rect(cell, "GatPoly", min(polys[0].left, first - 0.15), y - 0.2, max(polys[-1].right, last + 0.15), y + 0.2)
    for poly in polys:
        square(cell, "Cont", poly.center().x, y, 0.16)
    rect(cell, "Metal1", first - 0.13, y - 0.13, last + 0.13, y + 0.13)
    return first - 0.13, last + 0.13


def strip_via(cell, x, y):
    """Via1 on a 0.16 um strip, with the Metal1 widened just enough for the enclosure."""
    rect(cell, "Metal1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
    square(cell, "Via1", x, y, 0.19)
    square(cell, "Metal2", x, y, PAD)


def strip(cell, x, y1, y2):
    rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def heads(device, trans=pya.DCplxTrans()):
    return [b.center() for b in sorted(shapes_of(device, "Metal1", trans), key=lambda b: (b.left, b.bottom))]


def cap(cell, width, length, x, y):
    """MIM whose Metal5 starts at (x, y); returns the Metal5 and TopMetal1 plates."""
    device = pcell("cmim", w=width, l=length)
    trans = place(cell, device, x + 0.6, y + 0.6)
    return trans * shapes_of(device, "Metal5")[0], trans * shapes_of(device, "TopMetal1")[0]


def plate_tap(cell, plate, x, y, lower):
    """TopMetal1 tab from a top plate to a via stack at (x, y), clear of the bottom plate."""
    half = TOP_PAD / 2
    rect(cell, "TopMetal1", x - half, min(y - half, plate.top - 0.5), x + half, max(y + half, plate.bottom + 0.5))
    via(cell, lower, "TopMetal1", x, y)


def draw():
    top = kit.layout.create_cell("rgc_input")

    # MAIN ROW
    assert M1_W / M1_NG == M2_W / M2_NG, "M1 and M2 share one row, so their fingers must match"
    assert M1_NG % BOOSTER_GROUPS == 0 and M2_NG % (BOOSTER_GROUPS - 1) == 0
    fingers = {"dummy": DUMMY_NG, "booster": M1_NG // BOOSTER_GROUPS, "cascode": M2_NG // (BOOSTER_GROUPS - 1)}
    roles = ["dummy"] + ["booster", "cascode"] * (BOOSTER_GROUPS - 1) + ["booster", "dummy"]
    row = []
    x = 0.0
    for role in roles:
        group = Mos(top, "nmos", FINGER, M1_L, fingers[role], x, 0)
        row.append((role, group))
        x = group.active.right + GAP
    west, east = row[0][1].active.left, row[-1][1].active.right
    taps = [west - 1.5, east + 1.5]

    # strips and gates of each group
    in_strips, a_strips, g2_strips, gb_vias = [], [], [], []
    for role, group in row:
        if role == "cascode":
            gate_bar(top, group.polys, NORTH_BAR)
            for number, x in enumerate(group.strips):
                if number % 2 == 0:
                    strip(top, x, IN_Y, 0)
                    in_strips.append(x)
                else:
                    via(top, "Metal1", "Metal3", x, A_Y)
                    a_strips.append(x)
        elif role == "booster":
            gate_bar(top, group.polys, SOUTH_BAR)
            middle = (group.polys[0].center().x + group.polys[-1].center().x) / 2
            square(top, "Via1", middle, SOUTH_BAR, 0.19)
            gb_vias.append(middle)
            for number, x in enumerate(group.strips):
                if number % 2 == 0:
                    strip_via(top, x, FINGER - 0.5)
                    wire(top, "Metal2", x, FINGER - 0.5, x, VSS_Y, 0.26)
                else:
                    strip(top, x, FINGER, NORTH_BAR)
                    g2_strips.append(x)
        else:
            gate_bar(top, group.polys, SOUTH_BAR)
            for x in group.strips:
                strip(top, x, SOUTH_BAR, 0)
            tap = min(taps, key=lambda t: abs(t - group.active.center().x))
            far = group.strips[-1] if tap < group.active.center().x else group.strips[0]
            wire(top, "Metal1", tap, SOUTH_BAR, far, SOUTH_BAR, 0.26)

    # substrate ties
    for x in taps:
        place(top, pcell("ptap1", w=1, l=FINGER), x - 0.5, 0)
        rect(top, "Metal1", x - 0.15, SOUTH_BAR, x + 0.15, 0.5)
        via(top, "Metal1", "Metal2", x, FINGER - 0.5)
        wire(top, "Metal2", x, FINGER - 0.5, x, VSS_Y, 0.26)

    # g2 line
    joint = taps[0]
    rect(top, "Metal1", joint - 0.15, NORTH_BAR - 0.13, max(g2_strips) + 0.08, NORTH_BAR + 0.13)

    # CLAMP
    # Its fingers are longer than the row's, so its gate bar joins the g2 line by a step.
    clamp_width = geometry("pmos", MCL_W / MCL_NG, MCL_L, MCL_NG)[1].width()
    clamp = Mos(top, "pmos", MCL_W / MCL_NG, MCL_L, MCL_NG, west - 3.31 - clamp_width, CLAMP_Y)
    clamp_bar = clamp.active.top + 0.38
    left = gate_bar(top, clamp.polys, clamp_bar)[0]
    rect(top, "Metal1", left, clamp_bar - 0.13, joint + 0.15, clamp_bar + 0.13)
    rect(top, "Metal1", joint - 0.15, NORTH_BAR, joint + 0.15, clamp_bar)
    for number, x in enumerate(clamp.strips):
        if number % 2 == 0:
            strip_via(top, x, clamp.active.top - 0.7)
            wire(top, "Metal2", x, clamp.active.top - 0.7, x, VSS_Y, 0.26)
        else:
            strip(top, x, IN_Y, CLAMP_Y)
            in_strips.append(x)
    clamp_tap = clamp.active.left - 1.15
    place(top, pcell("ntap1", w=1, l=2), clamp_tap - 0.5, 1.0)
    via(top, "Metal1", "Metal2", clamp_tap, 2.0)
    rect(top, "NWell", clamp_tap - 0.8, clamp.active.bottom - 0.31, clamp.active.right + 0.31, clamp.active.top + 0.31)

    # vss bus
    rect(top, "Metal2", clamp.strips[0] - 0.2, VSS_Y - 0.2, taps[1] + 0.2, VSS_Y + 0.2)

    # R1
    # R1 is drawn as strips of equal length to lie along the row. Each joint adds two
    # heads of 2.25 Ohm, so two strips put it 1% over the schematic's 457 Ohm.
    device = pcell("rsil", w=R1_W, l=R1_L / R1_SEGMENTS)
    r1_x = clamp.strips[1] - 0.2
    ends = []
    for number in range(R1_SEGMENTS):
        ends.append(heads(device, place(top, device, r1_x, R1_Y + R1_W + number * R1_PITCH, rotation=270)))
    for number in range(R1_SEGMENTS - 1):
        side = 1 - number % 2
        first, second = ends[number][side], ends[number + 1][side]
        rect(top, "Metal1", first.x - 0.13, first.y, second.x + 0.13, second.y)
    g2_head = ends[0][0]
    vdd_head = ends[-1][R1_SEGMENTS % 2]
    rect(top, "Metal1", g2_head.x - 0.13, clamp_bar, g2_head.x + 0.13, g2_head.y)
    rect(top, "Metal1", vdd_head.x - 0.13, vdd_head.y, vdd_head.x + 0.13, RAIL_Y)
    via(top, "Metal1", "Metal2", vdd_head.x, RAIL_Y)

    # NODE A SOURCE
    # The units come in pairs that share a drain. Every source strip goes down on
    # Metal2 to its own degeneration resistor, and the resistors keep one pitch.
    device, box, strips = geometry("pmos", SOURCE_W, SOURCE_L, 2)
    column = strips[2] - strips[0]
    assert column >= RD_W + 0.36 + 0.42, "rhigh implants need 0.42 um between units"
    space = 2 * column - box.width()
    well_left = taps[1] + 1.0
    source_taps = [well_left + 0.8]
    dummies = [Mos(top, "pmos", SOURCE_W, SOURCE_L, 1, source_taps[0] + 1.1, SOURCE_Y)]
    x = dummies[0].active.right + space
    pairs = [Mos(top, "pmos", SOURCE_W, SOURCE_L, 2, x + number * 2 * column, SOURCE_Y) for number in range(SOURCES // 2)]
    dummies.append(Mos(top, "pmos", SOURCE_W, SOURCE_L, 1, pairs[-1].active.right + space, SOURCE_Y))
    source_taps.append(dummies[1].active.right + 1.1)
    well_right = source_taps[1] + 0.8
    rect(top, "NWell", well_left, SOURCE_Y - 0.6, well_right, SOURCE_Y + SOURCE_W + 0.7)

    psf_bar = SOURCE_Y - 0.38
    for pair in pairs:
        gate_bar(top, pair.polys, psf_bar)
        via(top, "Metal1", "Metal3", pair.strips[1], A_Y)
        a_strips.append(pair.strips[1])
    rect(top, "Metal1", pairs[0].polys[0].center().x, psf_bar - 0.13, pairs[-1].polys[-1].center().x, psf_bar + 0.13)

    sources = [x for pair in pairs for x in (pair.strips[0], pair.strips[2])]
    device = pcell("rhigh", w=RD_W, l=RD_L)
    rd_y = RD_HEAD - heads(device)[1].y
    for number, x in enumerate([sources[0] - column] + sources + [sources[-1] + column]):
        low, high = heads(device, place(top, device, x - RD_W / 2, rd_y))
        if 0 < number <= SOURCES:
            strip_via(top, x, SOURCE_Y + 0.45)
            wire(top, "Metal2", x, SOURCE_Y + 0.45, x, high.y, 0.26)
            square(top, "Via1", x, high.y, 0.19)
            square(top, "Metal2", x, high.y, PAD)
        else:
            rect(top, "Metal1", x - 0.15, low.y, x + 0.15, high.y)
    vdd_bar = low.y

    # dummies and well ties
    for dummy, tap in zip(dummies, source_taps):
        place(top, pcell("ntap1", w=1, l=SOURCE_W), tap - 0.5, SOURCE_Y)
        y = dummy.active.top + 0.38
        gate_bar(top, dummy.polys, y)
        for x in dummy.strips:
            strip(top, x, dummy.active.top, y)
        wire(top, "Metal1", tap, y, dummy.strips[-1] if tap < dummy.strips[0] else dummy.strips[0], y, 0.26)
        rect(top, "Metal1", tap - 0.15, vdd_bar, tap + 0.15, y)

    east_x = well_right + 0.5
    rect(top, "Metal1", source_taps[0] - 0.15, vdd_bar - 0.15, east_x + 0.2, vdd_bar + 0.15)
    via(top, "Metal1", "Metal2", east_x, vdd_bar)

    # psf leaves between the middle pairs
    middle = len(pairs) // 2
    psf_x = (pairs[middle - 1].active.right + pairs[middle].active.left) / 2
    square(top, "Via1", psf_x, psf_bar, 0.19)
    square(top, "Metal2", psf_x, psf_bar, PAD)

    # a bus and port
    wire(top, "Metal3", min(a_strips), A_Y, east_x + 1.0, A_Y)
    label(top, "Metal3", "a", east_x + 0.8, A_Y)

    # vdd rail
    wire(top, "Metal2", clamp_tap, 2.0, clamp_tap, RAIL_Y, 0.3)
    wire(top, "Metal2", clamp_tap, RAIL_Y, east_x, RAIL_Y, 0.5)
    label(top, "Metal2", "vdd", clamp_tap, RAIL_Y)

    # INPUT SINK
    # The ten units share one diffusion, with a dummy finger tied to vss at each end.
    count = SINKS + 2
    box = geometry("nmos", SINK_W, SINK_L, count)[1]
    sink = Mos(top, "nmos", SINK_W, SINK_L, count, (west + east - box.width()) / 2, SINK_Y)
    nsf_bar = SINK_Y - 0.38
    gate_bar(top, sink.polys[1:-1], nsf_bar)
    for poly, outer in ((sink.polys[0], sink.strips[:2]), (sink.polys[-1], sink.strips[-2:])):
        gate_bar(top, [poly], nsf_bar)
        rect(top, "Metal1", outer[0] - 0.08, nsf_bar - 0.13, outer[1] + 0.08, nsf_bar + 0.13)
        for x in outer:
            strip(top, x, nsf_bar, SINK_Y)
    for number, x in enumerate(sink.strips[1:-1], 1):
        if number % 2 == 0:
            strip(top, x, SINK_Y + SINK_W, IN_Y)
        else:
            strip_via(top, x, SINK_Y + 0.5)
            wire(top, "Metal2", x, SINK_Y + 0.5, x, SINK_VSS_Y, 0.26)
    sink_taps = [sink.active.left - 1.5, sink.active.right + 1.5]
    for x, end in zip(sink_taps, (sink.strips[0], sink.strips[-1])):
        place(top, pcell("ptap1", w=1, l=SINK_W), x - 0.5, SINK_Y)
        wire(top, "Metal1", x, nsf_bar, end, nsf_bar, 0.26)
        rect(top, "Metal1", x - 0.15, SINK_VSS_Y, x + 0.15, SINK_Y + 0.5)
        via(top, "Metal1", "Metal2", x, SINK_VSS_Y)

    # sink vss line to the row's east tie
    wire(top, "Metal2", sink_taps[0], SINK_VSS_Y, taps[1], SINK_VSS_Y, 0.4)
    rect(top, "Metal1", taps[1] - 0.15, SINK_VSS_Y, taps[1] + 0.15, SOUTH_BAR)
    via(top, "Metal1", "Metal2", taps[1], SINK_VSS_Y)
    label(top, "Metal2", "vss", taps[1], SINK_VSS_Y)

    # CC AND THE IN PORT
    # Cc's top plate is the in port, on the side of the photodiode pad.
    cc_east = clamp_tap - 5.8
    in_x, gb_x = cc_east + 2.6, cc_east + 0.8
    cap_bottom = CAP_TOP - CF_L - 1.2
    plate = cap(top, CC_W, CC_L, cc_east - CC_W - 1.2, cap_bottom)[1]
    rect(top, "TopMetal1", plate.right - 0.5, IN_Y - TOP_PAD / 2, in_x + TOP_PAD / 2, IN_Y + TOP_PAD / 2)
    via(top, "Metal1", "TopMetal1", in_x, IN_Y)
    wire(top, "Metal1", in_x, IN_Y, max(in_strips), IN_Y, 0.4)
    port_y = plate.center().y
    rect(top, "TopMetal1", plate.left - 1.0, port_y - TOP_PAD / 2, plate.left + 1.0, port_y + TOP_PAD / 2)
    label(top, "TopMetal1", "in", plate.left - 0.5, port_y)

    # gb from the bottom plate to the booster gates and Rb
    rect(top, "Metal5", cc_east - 0.2, SOUTH_BAR - 0.3, gb_x, SOUTH_BAR + 0.3)
    via(top, "Metal1", "Metal5", gb_x, SOUTH_BAR)
    wire(top, "Metal2", gb_x, SOUTH_BAR, max(gb_vias), SOUTH_BAR, 0.3)
    device = pcell("rhigh", w=RB_W, l=RB_L)
    rb_x = gb_x + 0.3
    low, high = heads(device, place(top, device, rb_x - RB_W / 2, IN_Y - 0.25 - heads(device)[1].y))
    rect(top, "Metal1", gb_x - 0.15, high.y, rb_x + 0.15, SOUTH_BAR)
    via(top, "Metal1", "Metal2", low.x, low.y)
    wire(top, "Metal2", low.x, low.y, low.x, PIN_Y)
    label(top, "Metal2", "vbst", low.x, PIN_Y)

    # BIAS FILTERS
    # Each resistor lies under its capacitor, and the top plate carries the filtered
    # line from the resistor to the gates.
    bottom, nsf_plate = cap(top, CF_W, CF_L, cc_east + 2.5, cap_bottom)
    nsf_x = sink.polys[2].center().x
    plate_tap(top, nsf_plate, nsf_x, TAP_Y, "Metal1")
    rect(top, "Metal1", nsf_x - 0.15, TAP_Y, nsf_x + 0.15, nsf_bar)
    rect(top, "Metal5", sink_taps[0] - 0.31, bottom.top - 0.1, sink_taps[0] + 0.31, SINK_VSS_Y)
    via(top, "Metal2", "Metal5", sink_taps[0], SINK_VSS_Y)

    bottom, psf_plate = cap(top, CF_W, CF_L, east_x + 0.6 - CF_W - 1.2, cap_bottom)
    plate_tap(top, psf_plate, psf_x, TAP_Y, "Metal2")
    wire(top, "Metal2", psf_x, psf_bar, psf_x, TAP_Y, 0.3)
    rect(top, "Metal5", east_x - 0.31, bottom.top - 0.1, east_x + 0.31, TAP_Y)
    via(top, "Metal2", "Metal5", east_x, TAP_Y)
    wire(top, "Metal2", east_x, TAP_Y, east_x, RAIL_Y, 0.3)

    # Four segments a filter, folded under the capacitor, east heads at the plate
    # and at the pin.
    assert RF_SEGMENTS % 2 == 0, "an even number of segments ends on the east head"
    device = pcell("rhigh", w=RF_W, l=RF_L)
    reach = heads(device)[1].y
    for plate, bias in ((nsf_plate, "nsnk"), (psf_plate, "psrc")):
        end = plate.right - TOP_PAD / 2 - 0.2
        segments = [heads(device, place(top, device, end - reach, FILTER_Y - k * RF_PITCH + RF_W / 2, rotation=270))
                    for k in range(RF_SEGMENTS)]
        plate_tap(top, plate, segments[0][1].x, FILTER_Y, "Metal1")
        for k, (upper, lower) in enumerate(zip(segments, segments[1:])):
            side = k % 2
            wire(top, "Metal1", upper[side].x, upper[side].y, lower[side].x, lower[side].y, 0.3)
        last = segments[-1][1]
        via(top, "Metal1", "Metal2", last.x, last.y)
        wire(top, "Metal2", last.x, last.y, last.x, PIN_Y)
        label(top, "Metal2", bias, last.x, PIN_Y)

    return top
