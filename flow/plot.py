import sys

import klayout.db as db
import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
layout = db.Layout()
layout.read(gds)

# fill cells would hide the placed logic
top = layout.top_cell()
for instance in list(top.each_inst()):
    if instance.cell.name.startswith("sg13g2_fill"):
        instance.delete()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.max_hier()
view.load_layer_props(layers)
view.zoom_fit()
view.save_image(png, 500, 500)
