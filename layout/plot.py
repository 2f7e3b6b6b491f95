import os
import pya

BLOCKS = ["rgc_input", "interstage", "trim_array"]
SPACING = 40.0
WIDTH, HEIGHT = 1400, 420
HIDDEN = {(40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (24, 0)}  # markers, not masks

# BLOCKS SIDE BY SIDE
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core_layout")
x = 0.0
for name in BLOCKS:
    block = pya.Layout()
    block.read(f"build/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(block.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    text = pya.DText(name, x, -10.0)
    text.size = 5.0
    top.shapes(layout.layer(63, 0)).insert(text)
    x += box.width() + SPACING
layout.write("build/core_layout.gds")

# RENDER
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "1")
view.load_layout("build/core_layout.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
        layer.visible = False
    if (layer.source_layer, layer.source_datatype) == (63, 0):
        layer.visible = True
view.max_hier()
view.zoom_fit()
view.save_image("doc/core_layout.png", WIDTH, HEIGHT)
