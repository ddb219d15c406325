#!/usr/bin/env python3
"""Picture of a drawn block from build/layout/BLOCK.gds, or of a given GDS, for doc/plots."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
WIDTH = 1000


def picture(block, out, gds=None):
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
    height = max(200, int(WIDTH * box.height() / box.width())) if box.width() > 0 else WIDTH
    view.save_image(str(out), WIDTH, min(height, 1400))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: layout_png.py BLOCK [GDS]")
    block = sys.argv[1]
    picture(block, ROOT / "doc" / "plots" / f"{block}_layout.png", *sys.argv[2:])
