import sys

import klayout.db as db
import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
properties = sys.argv[4]
# optional window x0,y0,x1,y1 in um; the whole cell by default
window = [float(value) for value in sys.argv[5].split(",")] if len(sys.argv) > 5 else None

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, diffusion, poly, contacts and metal1 to metal3
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}
layer = view.begin_layers()
while not layer.at_end():
    entry = layer.current()
    entry.visible = (entry.source_layer, entry.source_datatype) in shown
    view.set_layer_properties(layer, entry)
    layer.next()

if window:
    box = db.DBox(*window)
else:
    box = view.active_cellview().cell.dbbox().enlarged(0.2, 0.2)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
