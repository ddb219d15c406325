#!/usr/bin/env python3
"""Picture of a drawn block from build/layout/BLOCK.gds, or of a given GDS, for doc/plots."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
WIDTH = 1000


def picture(block, out, gds=None, width=WIDTH):
    gds = Path(gds) if gds else ROOT / "build" / "layout" / f"{block}.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: no {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width())) if box.width() > 0 else width
    view.save_image(str(out), width, min(height, 1400))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        raise SystemExit("usage: layout_png.py BLOCK [GDS [WIDTH]]")
    block = sys.argv[1]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else WIDTH
    picture(block, ROOT / "doc" / "plots" / f"{block}_layout.png", *sys.argv[2:3], width=width)
