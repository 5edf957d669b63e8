"""Render the drawn replica core to a PNG for the documents."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not view.load_layer_props(layers):
        raise SystemExit(f"no layer properties in {layers}")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
