"""Render a GDS file to a PNG with the kit's layer colours.

python3 layout/picture.py build/gds/fl_sa.gds doc/fl_sa_layout.png [--size 480x1200]
"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {"HeatTrans", "HeatRes", "TEXT", "prBoundary", "Substrate", "nBuLay"}


def size(text):
    try:
        width, height = (int(part) for part in text.split("x"))
    except ValueError:
        raise argparse.ArgumentTypeError("give the size as WIDTHxHEIGHT in pixels") from None
    if width <= 0 or height <= 0:
        raise argparse.ArgumentTypeError("the size must be positive")
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Render a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=size, default=(480, 1200))
    args = parser.parse_args()
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # keep only the drawn layers, so that markers and texts do not cover the wiring
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        name = node.name or ""
        node.visible = node.source_datatype in (0, -1) and not any(name.startswith(word) for word in HIDDEN)
        view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, *args.size)


if __name__ == "__main__":
    main()
