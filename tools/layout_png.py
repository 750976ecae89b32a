"""Draws doc/dcdl_layout.png (the whole array) and doc/dcdl_column.png (the input tile and the first two
columns) from the array's GDS, with the kit's layer colours.

    $PYTHON_EXE tools/layout_png.py [GDS] [FOLDER]

GDS is build/gds/dcdl.gds (written by `make`) and FOLDER doc/ unless given. The PNG files in doc/ are
written by this script.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_COLOURS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


# the input tile and columns 0 and 1, in um
DETAIL = db.DBox(-0.5, -0.5, 30.0, 11.5)


def main(gds, folder):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(folder / "dcdl_layout.png"), 1600, 160)
    view.zoom_box(DETAIL)
    view.save_image(str(folder / "dcdl_column.png"), 1200, 450)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    main(Path(arguments[0]) if arguments else ROOT / "build/gds/dcdl.gds",
         Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc")
