import kit

# SIZES
M4_W, M4_L, M4_NG = 70, 0.13, 14
SINK_W, SINK_L, SINK_NG = 40, 0.5, 8
RS_W, RS_L, RS_LEGS = 2, 86, 4          # rsil, ls to vss
RF_W, RF_L, RF_LEGS = 0.5, 74, 3        # rhigh, nload to nlf
CF_W, CF_L = 26, 26                     # cmim, nlf to vss

# FLOORPLAN
PLATE = 0.6             # Metal5 of the cmim beyond its MIM
WIDTH = CF_W + 2 * PLATE
TRUNK = (2.3, 2.7)      # Metal2 source trunks, narrow where they cross the drains
BAR = (-0.9, -0.3)      # Metal1 drain bar under both transistors
RS_PITCH = RS_W + 0.67  # EXTBlock 0.18 beyond the body, 0.31 apart
RF_PITCH = RF_W + 0.82  # SalBlock 0.2 beyond the body, 0.42 apart


def active(device):
    return max(kit.shapes_of(device, "Activ"), key=lambda box: box.area())


def transistor(top, device, x):
    """Places a MOS PCell and returns its source strips, drain strips and fingers, west to east."""
    trans = kit.place(top, device, x, 0)
    strips = sorted((b for b in kit.shapes_of(device, "Metal1", trans) if b.height() > 1), key=lambda b: b.left)
    polys = sorted(kit.shapes_of(device, "GatPoly", trans), key=lambda b: b.left)
    return strips[0::2], strips[1::2], polys


def strap(top, polys, y, west=None):
    first, last = polys[0].center().x, polys[-1].center().x
    kit.rect(top, "GatPoly", min(polys[0].left, first - 0.15), y - 0.2, max(polys[-1].right, last + 0.15), y + 0.2)
    for poly in polys:
        kit.square(top, "Cont", poly.center().x, y, 0.16)
    kit.rect(top, "Metal1", first - 0.13 if west is None else west, y - 0.13, last + 0.13, y + 0.13)


def trunk(top, strips, west=None):
    low, high = TRUNK
    for strip in strips:
        x = strip.center().x
        kit.rect(top, "Metal1", x - 0.105, low, x + 0.105, high)
        kit.square(top, "Via1", x, (low + high) / 2, 0.19)
    kit.rect(top, "Metal2", strips[0].center().x - 0.15 if west is None else west, low,
             strips[-1].center().x + 0.15, high)


def tap(top, kind, x, y, height):
    kit.place(top, kit.pcell(kind, w=1, l=height), x, y)


def resistor(top, kind, width, length, legs, x, pitch, y):
    """Legs in series, joined by Metal1 at alternate ends; returns the two free heads."""
    heads = []
    for number in range(legs):
        device = kit.pcell(kind, w=width, l=kit.snap(length / legs))
        trans = kit.place(top, device, x + number * pitch, y)
        heads.append(sorted(kit.shapes_of(device, "Metal1", trans), key=lambda b: b.bottom))
    for number in range(legs - 1):
        end = 1 if number % 2 == 0 else 0
        one, other = heads[number][end], heads[number + 1][end]
        kit.rect(top, "Metal1", one.left, one.bottom, other.right, one.top)
    return heads[0][0], heads[-1][legs % 2]


def draw():
    top = kit.layout.create_cell("interstage")
    m4 = kit.pcell("pmos", w=M4_W, l=M4_L, ng=str(M4_NG))
    sink = kit.pcell("nmos", w=SINK_W, l=SINK_L, ng=str(SINK_NG))

    # TRANSISTOR BAND
    # The sink sits on the east edge, so d leaves the block towards the trim
    # array and cs1. M4's gate strap ends on the west side, towards the input stage.
    sink_x = WIDTH - 0.2 - active(sink).width()
    band_tap = sink_x - 0.25 - 1.0                          # pSD clear of the sink
    m4_x = band_tap - 0.24 - 0.31 - active(m4).width()      # NWell clear of the ptap
    ntap_x = m4_x - 0.26 - 1.0                              # clear of M4's pSD
    sources, drains, fingers = transistor(top, sink, sink_x)
    vdd_sources, vdd_drains, gates = transistor(top, m4, m4_x)
    finger = max(M4_W / M4_NG, SINK_W / SINK_NG)
    strap_y = finger + 0.38

    # well and ntap
    tap(top, "ntap1", ntap_x, 0, M4_W / M4_NG)
    kit.rect(top, "NWell", ntap_x - 0.24, -0.31, m4_x + active(m4).width() + 0.31, M4_W / M4_NG + 0.31)

    # a
    a_x = ntap_x - 0.1
    strap(top, gates, strap_y, west=a_x)
    kit.label(top, "Metal1", "a", a_x + 0.2, strap_y)

    # d
    for strip in vdd_drains + drains:
        kit.rect(top, "Metal1", strip.left, BAR[1], strip.right, 0)
    kit.rect(top, "Metal1", vdd_drains[0].left, BAR[0], WIDTH, BAR[1])
    kit.label(top, "Metal1", "d", WIDTH - 0.3, sum(BAR) / 2)

    # vdd and ls trunks
    trunk(top, vdd_sources, west=ntap_x + 0.35)
    kit.via(top, "Metal1", "Metal2", ntap_x + 0.5, sum(TRUNK) / 2)
    kit.label(top, "Metal2", "vdd", ntap_x + 0.5, sum(TRUNK) / 2)
    trunk(top, sources)

    # nlf
    strap(top, fingers, strap_y)

    # FILTER CAPACITOR
    # The Metal5 plate is vss and shields the resistors under it. The TopMetal1
    # plate (nlf) comes down beside it straight onto the sink's gate strap.
    mim_y = strap_y + 1.22
    plate_y = mim_y - PLATE
    kit.place(top, kit.pcell("cmim", w=CF_W, l=CF_L), PLATE, mim_y)
    island_x = sink_x + 2.3
    kit.via(top, "Metal1", "TopMetal1", island_x, strap_y)
    kit.rect(top, "TopMetal1", island_x - kit.TOP_PAD / 2, strap_y, island_x + kit.TOP_PAD / 2, mim_y + 0.8)
    kit.label(top, "Metal5", "vss", PLATE / 2, mim_y + CF_L / 2)

    # BIAS FILTER RESISTOR
    rf_x = band_tap + 1.0 + 0.03 + 0.42 + 0.18              # implants 0.42 apart
    nlf, nload = resistor(top, "rhigh", RF_W, RF_L, RF_LEGS, rf_x, RF_PITCH, mim_y + 0.6)
    kit.rect(top, "Metal1", nlf.left, strap_y, nlf.right, nlf.top)
    north = max(plate_y + WIDTH, nload.top + 0.3)
    kit.rect(top, "Metal1", nload.left, nload.bottom, nload.right, north)
    kit.label(top, "Metal1", "nload", nload.center().x, north - 0.2)
    filter_tap = rf_x + (RF_LEGS - 1) * RF_PITCH + RF_W + 0.18 + 0.42 + 0.03

    # DEGENERATION RESISTOR
    # Placed east to west, so the ls end is the leg next to the sink.
    rs_x = band_tap - 0.03 - 0.31 - 0.18 - RS_W              # EXTBlock 0.31 from pSD
    ls, ground = resistor(top, "rsil", RS_W, RS_L, RS_LEGS, rs_x, -RS_PITCH, mim_y + 2.4)
    rise_x = sources[0].center().x
    kit.wire(top, "Metal2", rise_x, sum(TRUNK) / 2, rise_x, ls.center().y, 0.4)
    kit.wire(top, "Metal2", ls.center().x, ls.center().y, rise_x, ls.center().y, 0.4)
    kit.via(top, "Metal1", "Metal2", ls.center().x, ls.center().y)
    resistor_tap = rs_x - (RS_LEGS - 1) * RS_PITCH - 0.18 - 0.31 - 0.03 - 1.0

    # SUBSTRATE TIES
    column_top = mim_y + CF_L - 1.0
    tap(top, "ptap1", band_tap, 0, column_top)
    tap(top, "ptap1", filter_tap, plate_y, column_top - plate_y)
    tap(top, "ptap1", resistor_tap, plate_y, column_top - plate_y)
    kit.rect(top, "Metal1", resistor_tap + 0.9, ground.bottom, ground.right, ground.top)
    for x in (band_tap, filter_tap, resistor_tap):
        kit.via(top, "Metal1", "Metal5", x + 0.5, plate_y + PLATE / 2)
    return top
