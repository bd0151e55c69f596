# Layout picture of fc_ota

import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/fc_ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/fc_ota.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# Layers shown, as GDS layer/datatype and colour
layers = [
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((66, 20), 0xff4040, "poly"),
    ((67, 20), 0xa0a040, "li"),
    ((68, 20), 0x4080ff, "met1"),
    ((69, 20), 0xff80ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"),
    ((71, 20), 0xffa040, "met4"),
    ((89, 44), 0x808080, "capm"),
]

print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for (layer, datatype), colour, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
box = view.box()
height = max(1, int(size * box.height() / box.width()))
print(f"writing {png}, {size} x {height} pixels")
view.save_image(png, size, height)
