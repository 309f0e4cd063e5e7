# run as klayout -zz -rd cell=NAME -r tools/layout_png.py, after the cell's gds is drawn
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = globals().get("cell", "hurpi_core")
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")

# layer, fill colour, drawn on top in this order
LAYERS = [
    ((64, 18), 0x8080ff), ((64, 20), 0x6060d0), ((65, 20), 0x20a020), ((65, 44), 0x60c060),
    ((66, 20), 0xd03030), ((86, 20), 0xe0a000), ((67, 20), 0xa060c0), ((68, 20), 0x3070f0),
    ((69, 20), 0xe060e0), ((70, 20), 0x40c0c0), ((89, 44), 0xf0f040), ((71, 20), 0xc08040),
    ((72, 20), 0x909090),
]

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer == 72 else 0 if layer in (64, 70) else 2
    props.transparent = layer == 72
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(PNG, 1400, max(300, min(1000, round(1400 * box.height() / box.width()))))
print(f"generated {PNG}")
