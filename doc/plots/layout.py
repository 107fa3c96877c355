#!/usr/bin/env python3
# ==============================================================================
# layout.py    Picture of a drawn block from its GDS
# ==============================================================================
"""Usage: $PYTHON_EXE doc/plots/layout.py CELL.gds OUT_PNG

Draws the top cell with the kit's layer colours (sg13g2.lyp) through KLayout's
Python module, which $PYTHON_EXE carries.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main(gds, png):
    if not Path(gds).is_file():
        sys.exit(f"layout.py: no GDS at {gds}")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"layout.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(properties))
    tops = view.cellview(0).layout().top_cells()
    if len(tops) != 1:
        sys.exit(f"layout.py: {gds} has {len(tops)} top cells, not one")
    view.select_cell(tops[0].cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Picture of the cell's own aspect
    box = tops[0].dbbox()
    height = max(200, min(1800, round(WIDTH * box.height() / box.width())))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
