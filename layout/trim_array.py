import kit

# SIZES
HIGH_W, HIGH_L = 3, 1.15        # rhigh part of a unit
SIL_W, SIL_L = 0.5, 33          # rsil part of a unit
ORDER = ["leg1", "leg2", "leg4", "leg8", "fixed"]  # by the lowest set bit of a column index
SWITCHED = ["leg8", "leg4", "leg2", "leg1"]
BITS = {"leg8": "t3", "leg4": "t2", "leg2": "t1", "leg1": "t0"}
SWITCH_N = {"leg8": (24, 8), "leg4": (12, 4), "leg2": (6, 2), "leg1": (3, 1)}  # width, fingers
SWITCH_P = {"leg8": (15.6, 12), "leg4": (7.8, 6), "leg2": (3.9, 3), "leg1": (1.95, 3)}
INVERT_N_W, INVERT_P_W, GATE_L = 0.5, 1, 0.13
DAMP_W, DAMP_L = 1.2, 1.2

# PITCHES
SLOT = 1.4              # rsil columns
COLUMN = 2 * SLOT       # rhigh columns, each two units in series
ROW = 3.85              # rhigh rows, 0.45 um between salicide blocks
TRACK = 0.7
SLOTS, COLUMNS = 64, 32  # last index; both ends and the middle of the rsil row are dummies

# SWITCH ROWS
INVERTER_AT = 1.5                           # from the tap of its row
SWITCH_AT = {"nmos": 1.3, "pmos": 1.95}     # from the inverter; the PMOS side also holds the enable drop
ROW_GAP = {"nmos": 0.9, "pmos": 0.7}

# HEIGHTS
SIL_Y = 0.0                     # rsil bodies from here up
SIL_STACK_Y = 37.5              # rsil inner ends change to Metal3 here
DEVICE_Y = 48.4                 # bottom of every switch and inverter
HIGH_Y = DEVICE_Y + 11.0        # lower rhigh row; the upper one is a ROW above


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


def draw():
    top = kit.layout.create_cell("trim_array")
    slot_x = [SLOT * k for k in range(SLOTS + 1)]
    column_x = [COLUMN * c for c in range(COLUMNS + 1)]
    slots = {leg: [k for k in range(SLOTS + 1) if owner(k) == leg] for leg in ORDER}
    columns = {leg: [c for c in range(COLUMNS + 1) if owner(c) == leg] for leg in ORDER}

    # TRACK HEIGHTS
    sil_low = {leg: SIL_Y - 1.0 - TRACK * j for j, leg in enumerate(ORDER)}
    d_y = SIL_Y + SIL_L + 1.0
    sil_high = {leg: d_y + TRACK * (j + 1) for j, leg in enumerate(ORDER[:4])}
    gate_nets = [f"enable{leg[3:]}" for leg in SWITCHED] + [BITS[leg] for leg in SWITCHED] + ["vdd", "vss"]
    gate_y = {net: DEVICE_Y - 3.9 - TRACK * j for j, net in enumerate(gate_nets)}
    source_y = {leg: DEVICE_Y - 1.1 - TRACK * j for j, leg in enumerate(reversed(SWITCHED))}
    drain_y = {leg: DEVICE_Y + 3.8 + TRACK * j for j, leg in enumerate(reversed(SWITCHED))}
    upper_y = HIGH_Y + ROW
    high_low = {net: HIGH_Y - 0.9 - TRACK * j for j, net in enumerate(["a", "leg1", "leg2", "leg4", "fixed"])}
    high_stack_y = HIGH_Y - 4.4
    high_high = {leg: upper_y + 3.9 + TRACK * j for j, leg in enumerate(ORDER[:4])}
    tap_y = upper_y + 6.5
    bottom_tap_y = SIL_Y - 5.0
    assert high_stack_y - TRACK >= max(drain_y.values())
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

    # RHIGH ROWS
    # A column holds two units, joined at their right heads, so both of its ends are
    # left heads: the upper one reached from above, the lower one from below.
    high = kit.pcell("rhigh", w=HIGH_W, l=HIGH_L)
    for x in column_x:
        for y in (HIGH_Y, upper_y):
            kit.place(top, high, x + HIGH_L / 2, y, rotation=90)
        kit.rect(top, "Metal1", x + 0.725, HIGH_Y + 2.9, x + 0.985, upper_y + 0.1)
    left = [x - 0.855 for x in column_x]  # head centres of a turned unit are 0.855 um off its middle
    upper_end, lower_end = upper_y + 2.98, HIGH_Y + 0.02

    def high_strap(leg, first, second, side):
        end, y = (upper_end, high_high[leg]) if side == "high" else (lower_end, high_low[leg])
        for c in (first, second):
            drop(top, left[c], end, y, 0.26)
        track(top, y, [left[first], left[second]])

    a_points = []
    high_exit = {}
    for leg in ORDER:
        chain = columns[leg]
        for i in range(len(chain) - 1):
            high_strap(leg, chain[i], chain[i + 1], "high" if i % 2 == 0 else "low")
        drop(top, left[chain[0]], lower_end, high_low["a"], 0.26)
        a_points.append(left[chain[0]])
        last = chain[-1]
        if len(chain) % 2 == 0:
            kit.wire(top, "Metal1", left[last], lower_end, left[last], high_stack_y, 0.26)
            kit.via(top, "Metal1", "Metal3", left[last], high_stack_y)
            high_exit[leg] = left[last]

    for c in (0, COLUMNS):
        kit.rect(top, "Metal1", left[c] - 0.13, HIGH_Y + 2.9, left[c] + 0.13, upper_y + 0.1)
        kit.wire(top, "Metal1", left[c], upper_end, left[c], tap_y + 0.4, 0.26)

    # FIXED LEG JOINT
    # Apart from the gates and the damping capacitor, the only wire from the rhigh
    # side to the rsil side.
    joint_top = left[columns["fixed"][0]]
    kit.via(top, "Metal1", "Metal3", joint_top, upper_y + 1.5)
    kit.wire(top, "Metal3", joint_top, upper_y + 1.5, joint_top, high_low["fixed"])
    kit.via(top, "Metal2", "Metal3", joint_top, high_low["fixed"])
    joint_bottom = sil_entry["fixed"]
    track(top, high_low["fixed"], [joint_top, joint_bottom])
    kit.via(top, "Metal2", "Metal3", joint_bottom, high_low["fixed"])
    kit.wire(top, "Metal3", joint_bottom, high_low["fixed"], joint_bottom, SIL_STACK_Y)

    # SWITCHES AND INVERTERS
    # NMOS rows from the left, then one well with every PMOS. Drains go up to the
    # legN_high tracks and sources down to the legN_sil tracks. Gates and supplies
    # drop further, to the gate tracks under the sources.
    drains = {leg: [high_exit[leg]] for leg in SWITCHED}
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
                drop(top, centre, DEVICE_Y + height, drain_y[leg], 0.16)
                drains[leg].append(centre)
            else:
                drop(top, centre, DEVICE_Y, source_y[leg], 0.16)
                sources[leg].append(centre)
        return pad

    # The cluster is placed so that its well ends at the right end of the rsil row.
    well_margin, tap_margin = 0.6, 0.55
    width = sum(row_width("nmos", leg) + row_width("pmos", leg) for leg in SWITCHED) \
        + well_margin + tap_margin - ROW_GAP["pmos"] + 0.31
    x = slot_x[-1] + 1.0 - width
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

    for leg in SWITCHED:
        track(top, drain_y[leg], drains[leg])
        kit.wire(top, "Metal3", high_exit[leg], high_stack_y, high_exit[leg], drain_y[leg])
        kit.via(top, "Metal2", "Metal3", high_exit[leg], drain_y[leg])
        track(top, source_y[leg], sources[leg])
        kit.wire(top, "Metal3", sil_entry[leg], SIL_STACK_Y, sil_entry[leg], source_y[leg])
        kit.via(top, "Metal2", "Metal3", sil_entry[leg], source_y[leg])

    # PORTS AND SUPPLIES
    edge = slot_x[-1] + 2.8
    ported = set(BITS.values()) | {"vdd"}
    for net in gate_nets:
        track(top, gate_y[net], gates[net] + ([edge] if net in ported or net == "vss" else []))
        if net in ported:
            kit.label(top, "Metal2", net, edge, gate_y[net])

    # tap strips along both resistor groups, joined on Metal3 at the right edge
    left_tap, right = slot_x[0] - 2.0, slot_x[-1] + 2.0
    for y in (bottom_tap_y, tap_y):
        tap_strip(top, "ptap1", left_tap, y, right - left_tap, 0.8)
    for x in (left_tap, right - 0.8):
        tap_strip(top, "ptap1", x, bottom_tap_y + 1.2, 0.8, SIL_L + 4.3)
        kit.rect(top, "Metal1", x + 0.1, bottom_tap_y + 0.4, x + 0.7, bottom_tap_y + 1.6)
    rail = edge + 1.2
    for y in (bottom_tap_y + 0.4, tap_y + 0.4):
        kit.wire(top, "Metal1", right - 0.3, y, rail, y)
        kit.via(top, "Metal1", "Metal3", rail, y)
    kit.wire(top, "Metal2", edge, gate_y["vss"], rail, gate_y["vss"])
    kit.via(top, "Metal2", "Metal3", rail, gate_y["vss"])
    kit.wire(top, "Metal3", rail, bottom_tap_y + 0.4, rail, tap_y + 0.4)
    kit.label(top, "Metal3", "vss", rail, tap_y + 0.4)

    # DAMPING CAPACITOR
    # a comes down and d comes up on one Metal3 line, which meets only at the plates.
    # The x avoids notches with the via pads of columns 1 and 2 on both tracks.
    cap_x, cap_y = 3.7, 46.0
    kit.place(top, kit.pcell("cmim", w=DAMP_W, l=DAMP_L), cap_x - DAMP_W / 2, cap_y - DAMP_L / 2)
    grow = kit.TOP_PAD / 2
    kit.rect(top, "TopMetal1", cap_x - grow, cap_y - grow, cap_x + grow, cap_y + 3.0)
    kit.via(top, "Metal2", "Metal3", cap_x, high_low["a"])
    kit.wire(top, "Metal3", cap_x, high_low["a"], cap_x, cap_y + 3.0)
    kit.via(top, "Metal3", "TopMetal1", cap_x, cap_y + 3.0)
    kit.rect(top, "Metal5", cap_x - 0.5, cap_y - 2.6, cap_x + 0.5, cap_y - 1.0)
    kit.via(top, "Metal3", "Metal5", cap_x, cap_y - 2.4)
    kit.wire(top, "Metal3", cap_x, cap_y - 2.4, cap_x, d_y)
    kit.via(top, "Metal2", "Metal3", cap_x, d_y)

    track(top, high_low["a"], a_points + [cap_x])
    kit.label(top, "Metal2", "a", a_points[0], high_low["a"])
    track(top, d_y, d_points + [cap_x])
    kit.label(top, "Metal2", "d", d_points[0], d_y)
    return top
