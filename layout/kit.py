import pya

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
    """One PCell variant of the kit's SG13_dev library, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: (v if isinstance(v, str) else f"{v:g}u") for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def place(cell, device, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return trans


def shapes_of(device, layer, trans=pya.DCplxTrans()):
    """Boxes of one layer of a placed device, in the parent's um, without repeats."""
    found = {(b.left, b.bottom, b.right, b.top) for b in (trans * s.dbbox() for s in device.each_shape(index[layer]))}
    return sorted(pya.DBox(*b) for b in found)


def write(top):
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(f"build/{top.name}.gds", options)
