import os
import pya

paths = os.environ["GDS"].split()
png = os.environ["PNG"]
width = int(os.environ.get("WIDTH", "640"))
height = int(os.environ.get("HEIGHT", "720"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# several layouts side by side, each with its bottom edge on one line
layout = pya.Layout()
row = layout.create_cell("row")
x = 0
for path in paths:
    part = pya.Layout()
    part.read(path)
    part.dbu = layout.dbu
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.bbox()
    row.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(20 / layout.dbu)

view = pya.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
