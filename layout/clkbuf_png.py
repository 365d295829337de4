#!/usr/bin/env python3
"""Picture of the drawn clock buffer for the docs, rendered by KLayout from the built GDS."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# layers drawn in the picture; implants and markers would hide the devices
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20"}


def main(gds, png):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1800, 240)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
