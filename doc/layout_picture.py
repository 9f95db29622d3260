#!/usr/bin/env python3
# Layout picture of a drawn cell
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS cell with the PDK's layer colours")
    parser.add_argument("gds", nargs="?", default="build/gds/rapldo_core.gds")
    parser.add_argument("--output", default="doc/rapldo_core_layout.png")
    parser.add_argument("--width", type=int, default=420)
    arguments = parser.parse_args()

    print(f"reading {arguments.gds}")
    if not os.path.exists(arguments.gds):
        raise SystemExit(f"layout_picture: {arguments.gds} does not exist (run make gds)")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()

    # hide the PCells' device names and the heat markers, which only clutter a small picture
    for layer in view.each_layer():
        if layer.source_layer in (51, 52, 63):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # keep the picture's aspect ratio that of the cell
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)
    print(f"wrote {arguments.output} ({arguments.width} x {height} pixels)")


if __name__ == "__main__":
    main()
