"""Renders a GDS to a small PNG (python3 tools/plot_layout.py [GDS [PNG]])."""

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "rovstep_core.gds")
PNG = os.path.join(ROOT, "doc", "img", "rovstep_core_layout.png")
WIDTH = 1200

# Painted in this order, each over the ones before. Cuts are left out, since they are below a pixel
# on the core. Pattern 0 is solid, 1 hollow, 5 and 9 sparse hatches that let the layers below show.
LAYERS = [
    ("NWell", 31, 0, 0x90B4E0, 1),
    ("Activ", 1, 0, 0x66BB6A, 0),
    ("GatPoly", 5, 0, 0xD32F2F, 0),
    ("Metal1", 8, 0, 0x1E88E5, 0),
    ("Metal2", 10, 0, 0xF9A825, 0),
    ("Metal3", 30, 0, 0x8E24AA, 5),
    ("Metal4", 50, 0, 0x00897B, 9),
    ("Metal5", 67, 0, 0x6D4C41, 5),
    ("MIM", 36, 0, 0xEC407A, 0),
    ("TopMetal1", 126, 0, 0x546E7A, 9),
    ("TopMetal2", 134, 0, 0xEF6C00, 5),
]


def render(gds, png, width=WIDTH):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.max_hier()

    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    # Top cell pin labels last, so they print over the metal
    for name, layer, *_ in LAYERS:
        if name.startswith(("Metal", "TopMetal")):
            label = pya.LayerPropertiesNode()
            label.source = f"{layer}/25@1"
            label.name = f"{name} label"
            label.frame_color = 0x000000
            label.text_color = 0x000000
            label.upper_hier_level = 1
            view.insert_layer(view.end_layers(), label)

    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / max(box.width(), 1e-3)))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 1, 0, box.enlarged(box.width() * 0.02, box.height() * 0.02), False)
    return width, height


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    png = argv[2] if len(argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such GDS")
    width, height = render(gds, png)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    # Inside klayout -zz -r the paths come from -rd gds=GDS -rd png=PNG
    if hasattr(pya, "Application"):
        main([None, globals().get("gds", GDS), globals().get("png", PNG)])
    else:
        main(sys.argv)
