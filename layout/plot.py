import sys

import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
view.load_layer_props(layers)
view.zoom_fit()
view.save_image(png, 900, 800)
