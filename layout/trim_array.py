import pya

import kit

# SIZES
UNIT_W, UNIT_L = 2.28, 1.15     # rhigh part of a unit
NARROW_W = 1
NARROW_L = {"leg2": 4.13, "leg1": 8.35}  # each of the two segments
UNITS = {"fixed": 2, "leg8": 4, "leg4": 8}
SIL_W, SIL_L = 0.5, 44.2        # rsil part of a unit
ORDER = ["leg1", "leg2", "leg4", "leg8", "fixed"]  # by the lowest set bit of a slot index
SWITCHED = ["leg8", "leg4", "leg2", "leg1"]
BITS = {"leg8": "t3", "leg4": "t2", "leg2": "t1", "leg1": "t0"}
SWITCH_N = {"leg8": (24, 8), "leg4": (12, 4), "leg2": (6, 2), "leg1": (3, 1)}  # width, fingers
SWITCH_P = {"leg8": (15.6, 12), "leg4": (7.8, 6), "leg2": (3.9, 3), "leg1": (1.95, 3)}
INVERT_N_W, INVERT_P_W, GATE_L = 0.5, 1, 0.13
CAP_HIGH = {"leg8": 7.47, "leg4": 5.265, "leg2": 3.71, "leg1": 2.605}    # cmim sides, a to legN_high
CAP_SIL = {"leg8": 8.44, "leg4": 5.95, "leg2": 4.195, "leg1": 2.95}      # legN_sil to d

# PITCHES
SLOT = 1.4              # rsil columns
SLOTS = 64              # last index; both ends and the middle of the rsil row are dummies
COLUMN = 2.8            # turned rhigh units side by side
ROW = 3.85              # turned rhigh units stacked, 1.17 um between salicide blocks
NARROW_PITCH = 1.85     # narrow segments side by side, the same gap
UNIT_EDGE = 1.185       # implants beyond the middle of a turned unit
NARROW_EDGE = 0.7       # salicide block beyond the middle of a narrow segment
HEAD = 0.855            # head centres of a turned unit from its middle
GROUP_GAP = 0.45
TRACK = 0.7

# MIM RULES
PLATE = 0.6             # Metal5 beyond the MIM
ISLAND = 0.31           # half the Metal5 under a TopVia1
METAL_SPACE = 0.21      # Metal3 and Metal5
TOP_SPACE = 1.64        # TopMetal1

# SWITCH ROWS
INVERTER_AT = 1.5                           # from the tap of its row
SWITCH_AT = {"nmos": 1.3, "pmos": 1.95}     # from the inverter; the PMOS side also holds the enable drop
ROW_GAP = {"nmos": 0.9, "pmos": 0.7}

# HEIGHTS
SIL_Y = 0.0                     # rsil bodies from here up
SIL_STACK_Y = 48.7              # rsil inner ends change to Metal3 here
DEVICE_Y = 59.6                 # bottom of every switch and inverter
A_GAP = 0.7                     # a track above the highest drain track


def top_plate(side):
    """TopMetal1 of a cmim PCell, from the lower left corner of its MIM."""
    return kit.shapes_of(kit.pcell("cmim", w=side, l=side), "TopMetal1")[0]


def mim(cell, side, x, y):
    kit.place(cell, kit.pcell("cmim", w=side, l=side), x, y)
    return pya.DBox(x - PLATE, y - PLATE, x + side + PLATE, y + side + PLATE)  # its Metal5


def owner(index):
    low = (index & -index).bit_length() - 1
    return ORDER[low] if index > 0 and low < len(ORDER) else None


def drop(cell, x, y_from, y_track, width=0.3):
    """Metal1 from a terminal to a Metal2 track, with its via."""
    kit.wire(cell, "Metal1", x, y_from, x, y_track, width)
    kit.via(cell, "Metal1", "Metal2", x, y_track)


def track(cell, y, xs):
    kit.wire(cell, "Metal2", min(xs), y, max(xs), y, kit.PAD)  # as wide as the via pads, so no notches


def tap_strip(cell, kind, x, y, width, length):
    kit.place(cell, kit.pcell(kind, w=width, l=length), x, y)


def active_width(fingers):
    return 0.81 + 0.51 * (fingers - 1)


def row_width(kind, leg):
    fingers = (SWITCH_N if kind == "nmos" else SWITCH_P)[leg][1]
    return INVERTER_AT + SWITCH_AT[kind] + active_width(fingers) + ROW_GAP[kind]


def mos(cell, kind, width, fingers, x, y, side="left"):
    """Fingers strapped by a poly bar under the active, contacted left of the first
    strip or under a single finger. Returns the strip centres and the gate pad."""
    device = kit.pcell(kind, w=width, l=GATE_L, ng=str(fingers))
    trans = kit.place(cell, device, x, y)
    height = width / fingers
    strips = sorted((b for b in kit.shapes_of(device, "Metal1", trans) if b.height() >= height - 0.01),
                    key=lambda b: b.left)
    polys = sorted(kit.shapes_of(device, "GatPoly", trans), key=lambda b: b.left)
    if side == "left":
        pad = (strips[0].left - 0.37, y - 0.34)
        kit.rect(cell, "GatPoly", pad[0] - 0.15, y - 0.5, polys[-1].right, y - 0.18)
        kit.rect(cell, "Metal1", pad[0] - 0.15, y - 0.5, pad[0] + 0.15, y - 0.18)
    else:
        pad = (polys[0].center().x, y - 0.37)
        kit.rect(cell, "GatPoly", pad[0] - 0.15, y - 0.52, pad[0] + 0.15, y - 0.18)
        kit.rect(cell, "Metal1", pad[0] - 0.15, y - 0.52, pad[0] + 0.15, y - 0.22)
    kit.square(cell, "Cont", pad[0], pad[1], 0.16)
    return [s.center().x for s in strips], pad


def turned_unit(cell, x, y):
    """rhigh unit with its body centred on x and its heads west and east."""
    device = kit.pcell("rhigh", w=UNIT_W, l=UNIT_L)
    trans = kit.place(cell, device, x + UNIT_L / 2, y, rotation=90)
    return sorted(kit.shapes_of(device, "Metal1", trans), key=lambda b: b.left)


def narrow_segment(cell, length, x, y):
    device = kit.pcell("rhigh", w=NARROW_W, l=length)
    trans = kit.place(cell, device, x - NARROW_W / 2, y)
    return sorted(kit.shapes_of(device, "Metal1", trans), key=lambda b: b.bottom)


def bridge(cell, first, second):
    """Metal1 across the gap between two facing heads."""
    if first.right < second.left or second.right < first.left:
        west, east = sorted((first, second), key=lambda b: b.left)
        low, high = max(west.bottom, east.bottom), min(west.top, east.top)
        half = min(0.15, (high - low) / 2)
        middle = (low + high) / 2
        kit.rect(cell, "Metal1", west.right - 0.05, middle - half, east.left + 0.05, middle + half)
    else:
        lower, upper = sorted((first, second), key=lambda b: b.bottom)
        kit.rect(cell, "Metal1", max(lower.left, upper.left), lower.top - 0.05,
                 min(lower.right, upper.right), upper.bottom + 0.05)


def string(cell, heads, entry):
    """Joins the free head of each resistor to the nearest head of the next one.
    Returns the first and the last free head."""
    def distance(one, other):
        return one.center().distance(other.center())

    first, free = heads[0][entry], heads[0][1 - entry]
    for pair in heads[1:]:
        near = min((0, 1), key=lambda side: distance(pair[side], free))
        bridge(cell, free, pair[near])
        free = pair[1 - near]
    return first, free


def u_order(columns):
    """Places of a U over two rows: west along the bottom row from the middle, east
    along the top row, then west again, so that both ends meet at the bottom."""
    middle = columns // 2 - 1
    return ([(c, 0) for c in range(middle, -1, -1)] + [(c, 1) for c in range(columns)]
            + [(c, 0) for c in range(columns - 1, middle, -1)])


def group_extent(leg):
    """Width of a leg's rhigh group and the offset of its last head from its west edge."""
    if leg in NARROW_L:
        return 2 * NARROW_EDGE + NARROW_PITCH, NARROW_EDGE + NARROW_PITCH
    columns = UNITS[leg] // 2
    return 2 * UNIT_EDGE + (columns - 1) * COLUMN, UNIT_EDGE + (columns // 2) * COLUMN - HEAD


def group(cell, leg, west, y):
    """A switched leg's rhigh part from its west edge, bottom heads at y. Both ends
    are bottom heads, so that a and the legN_high drop leave downwards side by side."""
    if leg in NARROW_L:
        first = west + NARROW_EDGE
        heads = [narrow_segment(cell, NARROW_L[leg], x, y + 0.43) for x in (first, first + NARROW_PITCH)]
        return string(cell, heads, 0)
    middle = west + UNIT_EDGE
    heads = [turned_unit(cell, middle + c * COLUMN, y + r * ROW) for c, r in u_order(UNITS[leg] // 2)]
    return string(cell, heads, 1)


def draw():
    top = kit.layout.create_cell("trim_array")
    slot_x = [SLOT * k for k in range(SLOTS + 1)]
    slots = {leg: [k for k in range(SLOTS + 1) if owner(k) == leg] for leg in ORDER}

    # TRACK HEIGHTS
    sil_low = {leg: SIL_Y - 1.0 - TRACK * j for j, leg in enumerate(ORDER)}
    d_y = SIL_Y + SIL_L + 1.0
    sil_high = {leg: d_y + TRACK * (j + 1) for j, leg in enumerate(ORDER[:4])}
    gate_nets = [f"enable{leg[3:]}" for leg in SWITCHED] + [BITS[leg] for leg in SWITCHED] + ["vdd", "vss"]
    gate_y = {net: DEVICE_Y - 3.9 - TRACK * j for j, net in enumerate(gate_nets)}
    source_y = {leg: DEVICE_Y - 1.1 - TRACK * j for j, leg in enumerate(reversed(SWITCHED))}
    rank = {leg: j for j, leg in enumerate(reversed(SWITCHED))}  # drain tracks, innermost first
    nmos_level, pmos_level = DEVICE_Y + 3.8, DEVICE_Y + 2.1
    a_y = nmos_level + TRACK * (len(SWITCHED) - 1) + A_GAP
    group_y = a_y + 0.6
    tap_y = group_y + max(NARROW_L.values()) + 2.9
    bottom_tap_y = SIL_Y - 5.0
    assert SIL_STACK_Y + TRACK <= min(gate_y.values())
    assert SIL_STACK_Y - TRACK >= max(sil_high.values())

    # RSIL ROW
    sil = kit.pcell("rsil", w=SIL_W, l=SIL_L)
    low_head, high_head = SIL_Y - 0.2, SIL_Y + SIL_L + 0.2
    for x in slot_x:
        kit.place(top, sil, x - SIL_W / 2, SIL_Y)

    def sil_strap(leg, first, second, side):
        head, y = (low_head, sil_low[leg]) if side == "low" else (high_head, sil_high[leg])
        for k in (first, second):
            drop(top, slot_x[k], head, y)
        track(top, y, [slot_x[first], slot_x[second]])

    # Switched legs run from their gate at the right end to d at the left end.
    d_points = []
    sil_entry = {}
    for leg in ORDER:
        chain = sorted(slots[leg], reverse=leg != "fixed")
        for i in range(len(chain) - 1):
            sil_strap(leg, chain[i], chain[i + 1], "low" if i % 2 == 0 else "high")
        drop(top, slot_x[chain[-1]], high_head, d_y)
        d_points.append(slot_x[chain[-1]])
        sil_entry[leg] = slot_x[chain[0]]
        kit.wire(top, "Metal1", slot_x[chain[0]], high_head, slot_x[chain[0]], SIL_STACK_Y)
        kit.via(top, "Metal1", "Metal3", slot_x[chain[0]], SIL_STACK_Y)

    # dummies, shorted beside the body and tied to the tap strip below
    for k in (0, SLOTS // 2, SLOTS):
        side = -0.5 if k == 0 else 0.5
        x = slot_x[k] + side
        kit.wire(top, "Metal1", slot_x[k], high_head, x, high_head)
        kit.wire(top, "Metal1", slot_x[k], low_head, x, low_head)
        kit.wire(top, "Metal1", x, high_head, x, bottom_tap_y + 0.4)

    # SWITCHES AND INVERTERS
    # NMOS rows from the left, then one well with every PMOS. Drains go up to the
    # legN_high tracks and sources down to the legN_sil tracks. Gates and supplies
    # drop further, to the gate tracks under the sources.
    drains = {leg: [] for leg in SWITCHED}
    sources = {leg: [sil_entry[leg]] for leg in SWITCHED}
    gates = {net: [] for net in gate_nets}

    def to_gate_track(net, x, y):
        drop(top, x, y, gate_y[net], 0.16)
        gates[net].append(x)

    def switch(leg, kind, size, x):
        width, fingers = size
        strips, pad = mos(top, kind, width, fingers, x, DEVICE_Y)
        height = width / fingers
        for number, centre in enumerate(strips):
            if number % 2:
                drains[leg].append((centre, DEVICE_Y + height))
            else:
                drop(top, centre, DEVICE_Y, source_y[leg], 0.16)
                sources[leg].append(centre)
        return pad

    # The cluster is placed so that its well ends at the right end of the rsil row.
    well_margin, tap_margin = 0.6, 0.55
    width = sum(row_width("nmos", leg) + row_width("pmos", leg) for leg in SWITCHED) \
        + well_margin + tap_margin - ROW_GAP["pmos"] + 0.31
    cluster_left = slot_x[-1] + 1.0 - width
    x = cluster_left
    for leg in SWITCHED:
        enable = f"enable{leg[3:]}"
        tap_strip(top, "ptap1", x, DEVICE_Y, 1, 3)
        to_gate_track("vss", x + 0.5, DEVICE_Y + 0.2)
        x_inv = x + INVERTER_AT
        (s, d), pad = mos(top, "nmos", INVERT_N_W, 1, x_inv, DEVICE_Y, "under")
        kit.rect(top, "Metal1", x + 0.5, DEVICE_Y + 0.17, s, DEVICE_Y + 0.33)
        to_gate_track(BITS[leg], pad[0], pad[1])
        gate_pad = switch(leg, "nmos", SWITCH_N[leg], x_inv + SWITCH_AT["nmos"])
        kit.rect(top, "Metal1", d - 0.08, DEVICE_Y, gate_pad[0] + 0.01, DEVICE_Y + 0.33)
        kit.rect(top, "Metal1", gate_pad[0] - 0.15, DEVICE_Y - 0.18, gate_pad[0] + 0.01, DEVICE_Y + 0.33)
        to_gate_track(enable, gate_pad[0] - 0.07, gate_pad[1])
        x += row_width("nmos", leg)
    nmos_drains = {leg: [x for x, _ in drains[leg]] for leg in SWITCHED}

    well_left = x + well_margin
    x = well_left + tap_margin
    for leg in reversed(SWITCHED):
        enable = f"enable{leg[3:]}"
        tap_strip(top, "ntap1", x, DEVICE_Y, 1, 1.3)
        to_gate_track("vdd", x + 0.5, DEVICE_Y + 0.2)
        x_inv = x + INVERTER_AT
        (s, d), pad = mos(top, "pmos", INVERT_P_W, 1, x_inv, DEVICE_Y, "under")
        kit.rect(top, "Metal1", x + 0.5, DEVICE_Y + 0.42, s, DEVICE_Y + 0.58)
        to_gate_track(BITS[leg], pad[0], pad[1])
        kit.rect(top, "Metal1", d, DEVICE_Y + 0.42, x_inv + 1.08, DEVICE_Y + 0.58)
        to_gate_track(enable, x_inv + 1.0, DEVICE_Y + 0.58)
        gate_pad = switch(leg, "pmos", SWITCH_P[leg], x_inv + SWITCH_AT["pmos"])
        to_gate_track(BITS[leg], gate_pad[0] - 0.07, gate_pad[1])
        x += row_width("pmos", leg)
    well_right = x - ROW_GAP["pmos"] + 0.31
    kit.rect(top, "NWell", well_left, DEVICE_Y - 0.31, well_right, DEVICE_Y + 1.3 + 0.31)

    # RHIGH GROUPS
    # Each switched leg's rhigh part sits over its NMOS switch, where its drain
    # track begins, and the groups follow the NMOS row so that a stays short. A
    # group's last head drops straight onto the drain track, lined up with a drain
    # of its own where one is in reach, because a drop a few tenths away would
    # leave a Metal1 notch between the two vias.
    a_points = []
    ends = {}
    west = cluster_left
    for leg in SWITCHED:
        span, last = group_extent(leg)
        exit_x = kit.snap(west + last)
        reach = [x for x in nmos_drains[leg] if exit_x <= x <= exit_x + 1.5]
        if reach:
            exit_x = reach[0]
        first, final = group(top, leg, exit_x - last, group_y)
        assert abs(final.center().x - exit_x) < 0.01
        others = [x for other in SWITCHED for x, _ in drains[other]]
        assert all(abs(x - exit_x) > 0.45 for x in others if x != exit_x)
        drop(top, first.center().x, first.bottom, a_y, 0.16)
        a_points.append(first.center().x)
        drains[leg].append((exit_x, final.bottom))
        ends[leg] = first, final
        west = exit_x - last + span + GROUP_GAP

    # The fixed leg's units are stacked left of the NMOS row, under the a track and
    # near the first rsil strip of their leg.
    fixed_x = cluster_left - 3.85
    upper_y = a_y - 0.6 - UNIT_W
    heads = [turned_unit(top, fixed_x, upper_y - k * ROW) for k in range(UNITS["fixed"])]
    fixed_first, fixed_last = string(top, heads, 1)
    drop(top, fixed_first.center().x, fixed_first.top, a_y, 0.16)
    a_points.append(fixed_first.center().x)

    # DRAIN TRACKS
    # A drain track runs as low as the smaller legs' tracks let it. It steps up a
    # pitch before an inner track begins and down again after it ends, and it drops
    # over the PMOS, which are 1.7 um shorter than the NMOS. Neighbouring steps are
    # staggered by a pitch, so the tracks never touch.
    spans = {leg: (min(x for x, _ in drains[leg]), max(x for x, _ in drains[leg])) for leg in SWITCHED}
    for leg in SWITCHED:
        steps = [(well_left + 0.6 + TRACK * rank[leg], pmos_level - nmos_level)]
        for inner in SWITCHED:
            if rank[inner] < rank[leg]:
                offset = TRACK * (rank[leg] - rank[inner])
                steps += [(spans[inner][0] - offset, TRACK), (spans[inner][1] + offset, -TRACK)]
        steps.sort()

        def level(x):
            return nmos_level + sum(rise for at, rise in steps if at <= x)

        start, end = spans[leg]
        x, y = start, level(start)
        for at, rise in steps:
            if start < at < end:
                kit.wire(top, "Metal2", x, y, at, y, kit.PAD)
                kit.wire(top, "Metal2", at, y, at, y + rise, kit.PAD)
                x, y = at, y + rise
        kit.wire(top, "Metal2", x, y, end, y, kit.PAD)
        for x, y in drains[leg]:
            drop(top, x, y, level(x), 0.16)

    for leg in SWITCHED:
        track(top, source_y[leg], sources[leg])
        kit.wire(top, "Metal3", sil_entry[leg], SIL_STACK_Y, sil_entry[leg], source_y[leg])
        kit.via(top, "Metal2", "Metal3", sil_entry[leg], source_y[leg])

    # FIXED LEG JOINT
    # Apart from the gates, the only wire from the rhigh side to the rsil side.
    joint_x, joint_y = sil_entry["fixed"], fixed_last.bottom + 0.3
    kit.via(top, "Metal1", "Metal2", fixed_last.center().x, joint_y)
    kit.wire(top, "Metal2", joint_x, joint_y, fixed_last.center().x, joint_y)
    kit.via(top, "Metal2", "Metal3", joint_x, joint_y)
    kit.wire(top, "Metal3", joint_x, SIL_STACK_Y, joint_x, joint_y)

    # PORTS AND SUPPLIES
    edge = slot_x[-1] + 2.8
    ported = set(BITS.values()) | {"vdd"}
    for net in gate_nets:
        track(top, gate_y[net], gates[net] + ([edge] if net in ported or net == "vss" else []))
        if net in ported:
            kit.label(top, "Metal2", net, edge, gate_y[net])

    # tap strips along both resistor groups, joined on Metal3 at the right edge
    left_tap, right = slot_x[0] - 2.0, slot_x[-1] + 2.0
    tap_strip(top, "ptap1", left_tap, bottom_tap_y, right - left_tap, 0.8)
    for x in (left_tap, right - 0.8):
        tap_strip(top, "ptap1", x, bottom_tap_y + 1.2, 0.8, SIL_L + 4.3)
        kit.rect(top, "Metal1", x + 0.1, bottom_tap_y + 0.4, x + 0.7, bottom_tap_y + 1.6)
    high_tap = fixed_x - UNIT_EDGE - 1.6
    tap_strip(top, "ptap1", high_tap, tap_y, right - high_tap, 0.8)
    side_bottom = upper_y - (UNITS["fixed"] - 1) * ROW
    tap_strip(top, "ptap1", high_tap, side_bottom, 0.8, tap_y - 0.6 - side_bottom)
    kit.rect(top, "Metal1", high_tap + 0.1, tap_y - 1.0, high_tap + 0.7, tap_y + 0.4)
    rail = edge + 1.2
    for y in (bottom_tap_y + 0.4, tap_y + 0.4):
        kit.wire(top, "Metal1", right - 0.3, y, rail, y)
        kit.via(top, "Metal1", "Metal3", rail, y)
    kit.wire(top, "Metal2", edge, gate_y["vss"], rail, gate_y["vss"])
    kit.via(top, "Metal2", "Metal3", rail, gate_y["vss"])
    kit.wire(top, "Metal3", rail, bottom_tap_y + 0.4, rail, tap_y + 0.4)
    kit.label(top, "Metal3", "vss", rail, tap_y + 0.4)

    # LEG CAPACITORS, A SIDE
    # Each rhigh capacitor lies over the rhigh groups, clear of the a islands below.
    # Its top plate comes down onto the a track at its group's first head and its
    # bottom plate straight down to the last head, so neither a nor legN_high gets a
    # new track. Legs 2 and 1 only fit with the row packed against the east end of
    # the a track, so it is packed that way first. Then each MIM in turn takes the
    # place in its lead's range that leaves the widest Metal5 gaps to its neighbours,
    # because the coupling between neighbouring bottom plates adds to both legN_high.
    # Leg 8's MIM is wider than its group and overhangs it to the west, where
    # nothing is drawn below.
    half = kit.TOP_PAD / 2
    high_y = a_y + ISLAND + METAL_SPACE + PLATE + 0.05

    def lead_range(leg):
        tap_x, plate = ends[leg][0].center().x, top_plate(CAP_HIGH[leg])
        return sorted(kit.snap(x) for x in (tap_x - half - plate.left, tap_x + half - plate.right))

    def stack_x(leg, x):
        """The bottom plate's via stack slides west along a wide last head to stay
        under its own plate. Its Metal1 must still meet the 0.16 um drop below the
        head, because a small gap there is a Metal1 notch."""
        final = ends[leg][1]
        centre = final.center().x
        slide = min(max(0.0, final.width() - kit.PAD) / 2, kit.PAD / 2 + 0.08)
        return kit.snap(max(centre - slide, min(centre, x + CAP_HIGH[leg] + PLATE - kit.PAD / 2)))

    def edges(leg, x):
        """West and east edges of a placed MIM's TopMetal1 with its lead, and of its
        Metal5 with the via stack."""
        side, tap_x, plate = CAP_HIGH[leg], ends[leg][0].center().x, top_plate(CAP_HIGH[leg])
        stack = stack_x(leg, x)
        return ((min(x + plate.left, tap_x - half), max(x + plate.right, tap_x + half)),
                (min(x - PLATE, stack - kit.PAD / 2), max(x + side + PLATE, stack + kit.PAD / 2)))

    def gap(west, x_west, east, x_east):
        """Metal5 gap between neighbouring MIMs, None if they are too close."""
        (_, top_west), (_, metal_west) = edges(west, x_west)
        (top_east, _), (metal_east, _) = edges(east, x_east)
        if kit.snap(top_east - top_west) < TOP_SPACE or kit.snap(metal_east - metal_west) < METAL_SPACE:
            return None
        return metal_east - metal_west

    place_x = {}
    for east, leg in zip([None] + SWITCHED[::-1], SWITCHED[::-1]):
        side, plate = CAP_HIGH[leg], top_plate(CAP_HIGH[leg])
        x = lead_range(leg)[1]
        if east:
            (top_edge, _), (metal_edge, _) = edges(east, place_x[east])
            x = min(x, top_edge - TOP_SPACE - plate.right, metal_edge - METAL_SPACE - side - PLATE)
        place_x[leg] = kit.snap(x)
        assert place_x[leg] >= lead_range(leg)[0]
        assert not east or gap(leg, place_x[leg], east, place_x[east])

    for _ in range(4):
        for number, leg in enumerate(SWITCHED):
            neighbours = SWITCHED[max(number - 1, 0):number + 2]
            low, high = lead_range(leg)
            options = []
            for step in range(int(round((high - low) / kit.GRID)) + 1):
                x = kit.snap(low + step * kit.GRID)
                trial = dict(place_x, **{leg: x})
                gaps = [gap(west, trial[west], east, trial[east]) for west, east in zip(neighbours, neighbours[1:])]
                if None not in gaps:
                    options.append(((min(gaps), min(gaps) - max(gaps)), x))
            place_x[leg] = max(options)[1]

    for leg in SWITCHED:
        side, (first, final) = CAP_HIGH[leg], ends[leg]
        tap_x, plate, x = first.center().x, top_plate(side), place_x[leg]
        mim(top, side, x, high_y)
        _, (metal_west, metal_east) = edges(leg, x)
        kit.via(top, "Metal1", "Metal5", stack_x(leg, x), final.center().y)
        kit.rect(top, "Metal5", metal_west, high_y - PLATE, metal_east, high_y + side + PLATE)
        kit.via(top, "Metal2", "TopMetal1", tap_x, a_y)
        reach = plate.top if plate.width() < kit.TOP_PAD else plate.bottom + 0.5
        kit.rect(top, "TopMetal1", tap_x - half, a_y - half, tap_x + half, high_y + reach)

    # LEG CAPACITORS, D SIDE
    # The rsil capacitors stand in a row over the east end of the rsil row, tops
    # level with the bodies' ends, on one Metal5 plate that is d and meets the east
    # end of the d track. Going west from the block's east edge, each MIM sits as far
    # east as the next one lets it, so the east one covers the dummy, the tap strip
    # and the vss rail. Each top plate is fed on Metal3 from its leg's rsil entry,
    # with a jog where the entry is not over the plate.
    sil_top = SIL_Y + SIL_L
    pad_y = sil_top + PLATE + METAL_SPACE + ISLAND + 0.05
    jog_y = (pad_y + SIL_STACK_Y) / 2
    east_top, d_plates, jogs = None, [], []
    for leg in sorted(SWITCHED, key=sil_entry.get, reverse=True):
        side, entry = CAP_SIL[leg], sil_entry[leg]
        plate = top_plate(side)
        x = rail + kit.PAD / 2 - side - PLATE
        if east_top is not None:
            x = min(x, east_top - TOP_SPACE - plate.right)
        x = kit.snap(x)
        low, high = sorted((x + plate.left + half, x + plate.right - half))
        pad_x = kit.snap(min(max(entry, low), high))
        if east_top is not None:
            assert kit.snap(east_top - pad_x - half) >= TOP_SPACE
        east_top = min(x + plate.left, pad_x - half)
        d_plates.append(mim(top, side, x, sil_top - side))

        kit.via(top, "Metal3", "TopMetal1", pad_x, pad_y)
        reach = plate.bottom if plate.width() < kit.TOP_PAD else plate.top - 0.5
        kit.rect(top, "TopMetal1", pad_x - half, sil_top - side + reach, pad_x + half, pad_y + half)
        if abs(pad_x - entry) < 0.01:
            kit.wire(top, "Metal3", entry, SIL_STACK_Y, entry, pad_y)
        else:
            kit.wire(top, "Metal3", entry, SIL_STACK_Y, entry, jog_y)
            kit.wire(top, "Metal3", entry, jog_y, pad_x, jog_y)
            kit.wire(top, "Metal3", pad_x, jog_y, pad_x, pad_y)
        jogs.append(sorted((entry, pad_x)))
    jogs.sort()
    assert all(west[1] + kit.WIRE + METAL_SPACE <= east[0] for west, east in zip(jogs, jogs[1:]))

    d_plates.sort(key=lambda box: box.left)
    for left, right in zip(d_plates, d_plates[1:]):
        kit.rect(top, "Metal5", left.right, max(left.bottom, right.bottom), right.left, sil_top + PLATE)
    d_end = max(d_points)
    kit.via(top, "Metal2", "Metal5", d_end, d_y)
    kit.rect(top, "Metal5", d_end - kit.PAD / 2, sil_top, d_plates[0].left, sil_top + PLATE)
    kit.rect(top, "Metal5", d_end - kit.PAD / 2, sil_top, d_end + kit.PAD / 2, d_y + kit.PAD / 2)

    track(top, a_y, a_points)
    kit.label(top, "Metal2", "a", min(a_points), a_y)
    track(top, d_y, d_points)
    kit.label(top, "Metal2", "d", d_points[0], d_y)
    return top
