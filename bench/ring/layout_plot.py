#!/usr/bin/env python3
"""Picture of the drawn ring from its GDS, in the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"no layout at {arguments.gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image(str(arguments.output), arguments.width, height)


if __name__ == "__main__":
    main()
