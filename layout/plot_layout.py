"""Draws a PNG of the sampler_array layout from its GDS, in the PDK's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 900, 750)
    size = os.path.getsize(png_path)
    if size > 300_000:
        sys.exit(f"{png_path} is {size} bytes, over 300 kB")
    print(f"{png_path}: {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
