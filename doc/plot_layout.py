"""Plot of the drawn core leaves, placed as in the floorplan, from the GDS that make layout writes.

Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_layout.py
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout"
OUT = ROOT / "doc" / "core_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# FLOORPLAN
# swcap in the centre, gm1 left, gm2 right, the CMFB circuits below; gaps in um
GAP = 6.0
LEFT, CENTRE, RIGHT = "abbisa_gm1", "abbisa_swcap", "abbisa_gm2"
BELOW = {"abbisa_gm1": "abbisa_cmfb_g", "abbisa_gm2": "abbisa_cmfb_x"}


def main():
    top_layout = db.Layout()
    top_layout.dbu = 0.001
    top = top_layout.create_cell("abbisa_core_floorplan")
    boxes = {}
    for name in [LEFT, CENTRE, RIGHT, *BELOW.values()]:
        path = GDS / f"{name}.gds"
        if not path.exists():
            sys.exit(f"error: {path} is missing (run make layout)")
        part = db.Layout()
        part.read(str(path))
        cell = part.cell(name)
        if cell is None:
            sys.exit(f"error: {path} has no cell {name}")
        target = top_layout.create_cell(name)
        target.copy_tree(cell)
        boxes[name] = (target, target.dbbox())

    def place(name, x, y):
        cell, box = boxes[name]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        return db.DBox(x, y, x + box.width(), y + box.height())

    centre = place(CENTRE, 0.0, 0.0)
    left = place(LEFT, -GAP - boxes[LEFT][1].width(), 0.0)
    right = place(RIGHT, centre.right + GAP, 0.0)
    for name, above in ((BELOW[LEFT], left), (BELOW[RIGHT], right)):
        place(name, above.left, -GAP - boxes[name][1].height())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(top_layout, False)
    view.active_cellview().cell = top
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUT), 1200, 700)
    print(f"wrote {OUT}")
    box = top.dbbox()
    print(f"floorplan {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
