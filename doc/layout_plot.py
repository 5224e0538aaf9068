#!/usr/bin/env python3
# Layout pictures for the datasheet, drawn from the GDS that make layout builds
# Run with a Python that has KLayout's module ($PYTHON_EXE): layout_plot.py GDS PNG [CAPTION]

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

WIDTH = 900
HEIGHT = 700


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_plot.py GDS PNG [CAPTION]")
    gds, png = Path(argv[1]), Path(argv[2])
    caption = argv[3] if len(argv) == 4 else None
    if not gds.is_file():
        sys.exit(f"layout_plot.py: no {gds}; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))

    # The caption goes below the cell as a text on the metal 3 pin layer, in the view only.
    if caption:
        top = view.cellview(0).layout().top_cell()
        box = top.dbbox()
        layer = view.cellview(0).layout().layer(70, 5)
        text = db.DText(caption, db.DTrans(db.DVector(box.left, box.bottom - 0.06 * box.height())))
        text.size = 0.04 * max(box.height(), 0.4 * box.width())
        top.shapes(layer).insert(text)
        view.set_config("apply-text-trans", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"layout_plot.py: KLayout wrote no {png}")


if __name__ == "__main__":
    main(sys.argv)
