import os
import pya

# INTERSTAGE SIZES
M4_W, M4_L, M4_NG = 70, 0.13, 14
R4_W, R4_L = 0.5, 97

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


def place(cell, device, x, y, rotation=0):
    trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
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

    Each group is a dict with ng, g, s, d and side ("top" or "bottom"). Nets in below are
    collected on a Metal1 bar under the row instead of a trunk."""
    x = x0
    strips = []
    gates = {}
    for group in groups:
        device = pcell(kind, w=width * group["ng"], l=length, ng=str(group["ng"]))
        trans = place(cell, device, x - bbox(device).left + 0.0, y0)
        active = [b for b in shapes_of(device, "Activ", trans) if b.height() > 0.31 or b.height() == width]
        metal = [b for b in shapes_of(device, "Metal1", trans) if b.height() >= width - 0.01]
        polys = [b for b in shapes_of(device, "GatPoly", trans)]
        left = min(b.left for b in active)
        right = max(b.right for b in active)
        for number, strip in enumerate(metal):
            strips.append((strip, group["s"] if number % 2 == 0 else group["d"]))

        # gate strap
        side = group.get("side", "top")
        if side == "top":
            bar = (y0 + width + 0.18, y0 + width + 0.58)
        else:
            bar = (y0 - 0.58, y0 - 0.18)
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
        gates.setdefault((group["g"], side), []).append((start, last + 0.13, middle))
        x = right + GAP

    # gate bars, one per net and side
    bars = {}
    for (net, side), spans in gates.items():
        x1 = min(s[0] for s in spans)
        x2 = max(s[1] for s in spans)
        y = spans[0][2]
        rect(cell, "Metal1", x1, y - 0.13, x2, y + 0.13)
        bars.setdefault(net, []).append((x1, x2, y))

    # source and drain trunks
    count = len(trunks)
    pitch = width / count if count else width
    height = min(1.0, pitch - 0.3)
    assert height >= 0.3, "row too narrow for its trunks"
    level = {net: y0 + pitch * (number + 0.5) for number, net in enumerate(trunks)}
    spans = {}
    for strip, net in strips:
        if net in level:
            y = level[net]
            vias = max(1, int((height - 0.1 + 0.22) / 0.41))
            rect(cell, "Metal1", strip.center().x - 0.105, y - height / 2, strip.center().x + 0.105, y + height / 2)
            for number in range(vias):
                square(cell, "Via1", strip.center().x, y + (number - (vias - 1) / 2) * 0.41, 0.19)
            low, high = spans.get(net, (strip.center().x, strip.center().x))
            spans[net] = (min(low, strip.center().x), max(high, strip.center().x))
        elif net in below:
            bottom = y0 - 0.6
            rect(cell, "Metal1", strip.left, bottom, strip.right, y0)
            low, high = spans.get(net, (strip.left, strip.right))
            spans[net] = (min(low, strip.left), max(high, strip.right))
        else:
            raise ValueError(f"net {net} has no trunk")
    result = {"bars": bars, "trunks": {}, "left": x0, "right": x - GAP, "bottom": y0, "top": y0 + width}
    for net, (x1, x2) in spans.items():
        if net in level:
            y = level[net]
            rect(cell, "Metal2", x1 - 0.15, y - height / 2, x2 + 0.15, y + height / 2)
            result["trunks"][net] = (x1, x2, y, height)
        else:
            rect(cell, "Metal1", x1, y0 - 0.9, x2, y0 - 0.6)
            result["trunks"][net] = (x1, x2, y0 - 0.75, 0.3)
    return result


def well(cell, row, left_extra=0.0):
    """NWell and pSD over a PMOS row."""
    rect(cell, "NWell", row["left"] - 0.31 - left_extra, row["bottom"] - 1.0, row["right"] + 0.31, row["top"] + 1.0)
    rect(cell, "pSD", row["left"] - 0.18, row["bottom"] - 0.3, row["right"] + 0.18, row["top"] + 0.3)


# INTERSTAGE
def interstage():
    top = layout.create_cell("interstage")
    row = mos_row(top, "pmos", M4_W / M4_NG, M4_L,
                  [dict(ng=M4_NG, g="a", s="vdd", d="d", side="top")], 0, 0, ["vdd", "d"])

    # well tie left of M4
    tap = pcell("ntap1", w=1, l=M4_W / M4_NG)
    tap_x = row["left"] - 2.0
    place(top, tap, tap_x, 0)
    well(top, row, left_extra=2.5)
    x1, x2, y, height = row["trunks"]["vdd"]
    rect(top, "Metal2", tap_x + 0.5, y - height / 2, x1, y + height / 2)
    via(top, "Metal1", "Metal2", tap_x + 0.5, y)

    # R4 beside M4, d end at the bottom
    resistor = pcell("rsil", w=R4_W, l=R4_L)
    r_x = row["right"] + 3.0
    trans = place(top, resistor, r_x, 0)
    heads = shapes_of(resistor, "Metal1", trans)
    low, high = heads[0], heads[-1]
    x1, x2, y, height = row["trunks"]["d"]
    rect(top, "Metal2", x2, y - height / 2, low.center().x, y + height / 2)
    wire(top, "Metal2", low.center().x, y, low.center().x, low.center().y)
    via(top, "Metal1", "Metal2", low.center().x, low.center().y)

    # substrate tie at the vss end
    sub = pcell("ptap1", w=1, l=1)
    place(top, sub, high.center().x - 0.5, high.top + 0.6)
    rect(top, "Metal1", high.center().x - 0.2, high.bottom, high.center().x + 0.2, high.top + 1.0)

    gate = row["bars"]["a"][0]
    label(top, "Metal1", "a", gate[0] + 0.3, gate[2])
    label(top, "Metal2", "d", low.center().x, y)
    label(top, "Metal2", "vdd", tap_x + 0.5, row["trunks"]["vdd"][2])
    label(top, "Metal1", "vss", high.center().x, high.top + 1.1)
    return top


def write(top):
    os.makedirs("build", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(f"build/{top.name}.gds", options)


for block in (interstage,):
    write(block())
