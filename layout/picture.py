"""Render a GDS file to a PNG with the kit's layer colours.

python3 layout/picture.py build/gds/fl_sa.gds doc/fl_sa_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {"HeatTrans", "TEXT", "prBoundary", "Substrate", "nBuLay"}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py INPUT.gds OUTPUT.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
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
    view.save_image(argv[2], 480, 1200)


if __name__ == "__main__":
    main(sys.argv)
