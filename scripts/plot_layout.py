"""Renders a GDS to a PNG for the datasheet, in the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/sense_slice.gds out.png [--width PIXELS]

The top cell is drawn flat with its outline. Stipples are turned off because their
fine patterns make the PNG several times larger.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 150_000
BOUNDARY = (235, 4)
OUTLINE = (10000, 0)
HIDDEN = {(235, 4), (81, 4), (93, 44), (94, 20), (95, 20)}


def layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.exists(path) else None


def add_outline(layout, top):
    boundary = layout.find_layer(*BOUNDARY)
    box = None
    if boundary is not None and not top.bbox_per_layer(boundary).empty():
        box = top.bbox_per_layer(boundary)
    if box is None:
        box = top.bbox()
    outline = layout.layer(*OUTLINE)
    width = max(1, int(min(box.width(), box.height()) * 0.004))
    frame = db.Region(box.enlarged(width, width)) - db.Region(box)
    top.shapes(outline).insert(frame)
    return box


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = add_outline(layout, top)

    lyp = layer_file()
    if lyp:
        view.load_layer_props(lyp)
    view.add_missing_layers()
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        if key in HIDDEN:
            node.visible = False
        if key == OUTLINE:
            node.fill_color = 0x000000
            node.frame_color = 0x000000
            node.visible = True
    view.max_hier()

    margin = box.width() * 0.02 * layout.dbu
    view.zoom_box(box.to_dtype(layout.dbu).enlarged(margin, margin))
    ratio = box.height() / box.width()
    while True:
        height = max(1, int(width * ratio))
        view.save_image(png, width, height)
        size = os.path.getsize(png)
        if size <= MAX_BYTES or width <= 200:
            return width, height, size
        width = int(width * 0.8)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    width, height, size = render(args.gds, args.png, args.width)
    print(f"{args.png}: {width} x {height} pixels, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
