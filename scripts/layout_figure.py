"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers worth showing in a cell overview, as (layer, datatype)
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (71, 20), (89, 44), (122, 16), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44),
}


def render(gds, png, width):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"empty layout: {gds}")
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
