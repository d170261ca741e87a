#!/usr/bin/env python3
"""Render a GDS to a PNG with KLayout's own layout view and the kit's layer colours."""

# doc/cdac_layout.png is made by: $PYTHON_EXE layout/picture.py build/gds/cdac.gds doc/cdac_layout.png
# doc/comparator_layout.png by: $PYTHON_EXE layout/picture.py build/gds/comparator.gds doc/comparator_layout.png \
#     --layers 1/0,5/0,8/0,10/0,30/0,50/0,36/0 --width 900

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Metal3 to TopMetal2 and the MIM; the via arrays only clutter a small picture
SHOWN = {(30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--layers", help="layer/datatype pairs to show, with commas between them")
    args = parser.parse_args(argv)
    shown = SHOWN
    if args.layers:
        try:
            shown = {tuple(int(part) for part in pair.split("/")) for pair in args.layers.split(",")}
        except ValueError:
            sys.exit(f"picture: cannot read the layers '{args.layers}'")

    if not args.gds.is_file():
        sys.exit(f"picture: no layout at {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if properties.is_file():
        view.load_layer_props(str(properties))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
