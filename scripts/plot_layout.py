# ---------------------------------------------------------------------------
# plot_layout.py - layout picture of a GDS for the documents
# ---------------------------------------------------------------------------
# klayout -zz -rd gds=build/gds/buffer.gds -rd png=doc/plots/buffer_layout.png \
#         -rd rows=build/layout/magic.log -r scripts/plot_layout.py

import os
import re

import pya

gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
width = int(globals().get("width") or 800)
rows = globals().get("rows") or os.environ.get("ROWS")
if not gds or not png:
    raise SystemExit("plot_layout.py: give gds and png")

# block names by the prefix of the layout script's row names
BLOCKS = {
    "ota":   "OTA",
    "upper": "upper booster",
    "lower": "lower booster",
    "bias":  "bias and trim replica",
    "trim":  "trim DAC",
    "vr":    "VR follower",
}
ROW_LINE = re.compile(r"^row (\w+)\s+(-?[\d.]+) um to\s+(-?[\d.]+) um,.* from\s+(-?[\d.]+) um to\s+(-?[\d.]+) um")
SCALE_UM = 20


def block_boxes(path):
    """Outline of each block on each side of the trunks, from the row lines
    that the layout script prints."""
    found = []
    with open(path) as log:
        for line in log:
            match = ROW_LINE.match(line)
            if not match:
                continue
            name, top, bottom, left, right = match.groups()
            prefix = name.split("_")[0]
            if prefix not in BLOCKS:
                raise SystemExit(f"plot_layout.py: row {name} belongs to no block")
            found.append((prefix, pya.DBox(float(left), float(bottom), float(right), float(top))))
    if not found:
        raise SystemExit(f"plot_layout.py: {path} holds no row lines")
    middle = (min(b.left for _, b in found) + max(b.right for _, b in found)) / 2
    boxes = {}
    for prefix, box in found:
        key = (prefix, box.right < middle)
        boxes[key] = box if key not in boxes else boxes[key] + box
    return boxes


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

# block outlines and a scale bar
if rows:
    for (prefix, _), outline in block_boxes(rows).items():
        # name inside the box at its top left corner
        label = pya.Annotation()
        label.p1 = pya.DPoint(outline.right, outline.bottom)
        label.p2 = pya.DPoint(outline.left, outline.top)
        label.outline = pya.Annotation.OutlineBox
        label.style = pya.Annotation.StyleLine
        label.main_position = pya.Annotation.PositionP2
        label.main_xalign = pya.Annotation.AlignLeft
        label.main_yalign = pya.Annotation.AlignTop
        label.fmt = BLOCKS[prefix]
        label.fmt_x = ""
        label.fmt_y = ""
        view.insert_annotation(label)
    box = box.enlarged(4, 8)
    scale = pya.Annotation()
    scale.p1 = pya.DPoint(box.left + 4, box.bottom + 3)
    scale.p2 = pya.DPoint(box.left + 4 + SCALE_UM, box.bottom + 3)
    scale.style = pya.Annotation.StyleRuler
    scale.fmt = f"{SCALE_UM} um"
    view.insert_annotation(scale)

height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
