# Front array picture

import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "front_array.gds")
png = os.path.join(root, "doc", "front_array.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Load the cell with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Write a small picture
print(f"writing {png}")
view.save_image_with_options(png, 900, 900, 0, 0, 0, pya.DBox(), True)
