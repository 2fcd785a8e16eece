#!/usr/bin/env python3
# Layout picture from GDS

import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: render_png.py LAYOUT.gds LAYERS.lyp OUTPUT.png SIZE")
    gds_path, layers_path, png_path, width = sys.argv[1:]
    width = int(width)

    # Load the top cell with every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds_path, True)
    view.load_layer_props(layers_path)
    view.max_hier()
    view.zoom_fit()

    # Refuse an empty or unnamed top cell
    top = view.cellview(0).cell
    if top is None or top.bbox().empty():
        sys.exit(f"render_png: {gds_path} has no drawn top cell")
    box = top.dbbox()

    # Size the picture to the cell, with its longer side at the given size and a small margin
    if box.height() > box.width():
        width = max(1, round(width * box.width() / box.height()))
    height = max(1, round(width * box.height() / box.width() * 1.04 + 20))
    view.save_image(png_path, width, height)
    print(f"cell {top.name} {box.width():.2f} um by {box.height():.2f} um, "
          f"{png_path} {width} x {height} px")


if __name__ == "__main__":
    main()
