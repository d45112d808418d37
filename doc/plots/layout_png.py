#!/usr/bin/env python3
"""Layout pictures of the drawn blocks."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["seccds_ota", "seccds_bias", "seccds_tg", "seccds_buf", "seccds_caps"]


def render(gds, png, layers):
    # Show every layer with the kit's colours, from the top cell down
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(png, 800, 800)


def main():
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set: point it at the folder that holds sky130A")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        sys.exit(f"no layer properties at {layers}")
    for cell in CELLS:
        gds = os.path.join(root, "build/layout", cell + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"no layout at {gds}: run make layout first")
        png = os.path.join(root, "doc/plots", cell + ".png")
        render(gds, png, layers)
        print(f"wrote {png}")


if __name__ == "__main__":
    main()
