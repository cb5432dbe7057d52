#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    drawn core, six blocks side by side, as PNG
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = (
    "diaxtal_amplifier",
    "diaxtal_pseudo_resistor",
    "diaxtal_dac",
    "diaxtal_detector",
    "diaxtal_comparator",
    "diaxtal_squarer",
)
GAP_UM = 10.0


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS_FOLDER PNG", file=sys.stderr)
        return 2
    folder, target = Path(argv[1]), Path(argv[2])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("diaxtal_drawn_core")

    # blocks in a row, bottoms aligned
    x = 0.0
    for block in BLOCKS:
        path = folder / f"{block}.gds"
        if not path.is_file():
            print(f"plot_layout: {path} is missing (make layout)", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        cell = layout.create_cell(block)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM

    with tempfile.TemporaryDirectory() as scratch:
        merged = Path(scratch) / "diaxtal_drawn_core.gds"
        layout.write(str(merged))
        view = lay.LayoutView()
        view.load_layout(str(merged))
        view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(target), 1200, 400)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
