#!/usr/bin/env python3
"""Render the drawn core's GDS to a small PNG for the docs (run by `make layout-png`)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/wurtrim_core.gds")
    parser.add_argument("--out", default="doc/wurtrim_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
