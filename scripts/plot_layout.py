# ---------------------------------------------------------------------------
# plot_layout.py - layout picture of a GDS for the documents
# ---------------------------------------------------------------------------
# klayout -zz -rd gds=build/gds/buffer.gds -rd png=doc/plots/buffer_layout.png -r scripts/plot_layout.py

import os

import pya

gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
width = int(globals().get("width") or 800)
if not gds or not png:
    raise SystemExit("plot_layout.py: give gds and png")

# drawn from the bottom up
LAYERS = [
    ("NWell",      31, 0, 0xc8c8ff),
    ("Activ",       1, 0, 0x40c040),
    ("GatPoly",     5, 0, 0xe04040),
    ("Metal1",      8, 0, 0x4060ff),
    ("Metal2",     10, 0, 0xc040c0),
    ("Metal3",     30, 0, 0x40c0c0),
    ("Metal4",     50, 0, 0xe0a000),
    ("Metal5",     67, 0, 0x806040),
    ("MIM",        36, 0, 0x404040),
    ("TopMetal1", 126, 0, 0xa0a0a0),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    node.width = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
