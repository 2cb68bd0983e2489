# ==============================================================================
# render.py  PNG picture of a GDS cell
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# visible layers: poly, li, met1 to met4, MIM top plate
keep = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in keep

box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
