"""Layout pictures for the documents.

Writes doc/CELL_layout.png from build/layout/CELL.gds with the kit's layer colours.
Run it as: $PYTHON_EXE doc/layout_png.py ticab_input ticab_summing
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS = 640
WIDE = 1600  # a block wider than 1 mm, such as the top cell, gets this many pixels across


def picture(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds} is missing; run make layout")
    if not LAYERS.is_file():
        raise SystemExit(f"layout_png: the kit's layer properties {LAYERS} are missing")

    # Load the leaf with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    width = WIDE if box.width() > 1000 else PIXELS
    height = max(1, round(width * box.height() / box.width())) if box.width() > 0 else width
    out = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(out), width, height)
    print(f"layout_png: wrote {out.relative_to(ROOT)} ({width} x {height})")


def main(cells):
    if not cells:
        raise SystemExit("usage: layout_png.py CELL ...")
    for cell in cells:
        picture(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
