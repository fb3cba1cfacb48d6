#!/usr/bin/env python3
"""Draws a GDS cell to PNG with the kit's layer colours: layout_png.py GDS PNG."""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    print("layout_png.py: needs the klayout module (run it with $PYTHON_EXE)", file=sys.stderr)
    sys.exit(1)

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    parser.add_argument("--height", type=int, default=760, help="pixels")
    args = parser.parse_args(argv)

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    for path in (args.gds, properties):
        if not path.is_file():
            print(f"layout_png.py: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))

    # every level down to the leaf cells' shapes
    view.max_hier()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, args.height)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f"layout_png.py: {args.png} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
