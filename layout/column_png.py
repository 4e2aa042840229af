#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds"
PNG = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS / "column_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# The far segment's lower edge meets the near segment's upper edge, as in the column.
column = db.Layout()
column.read(str(GDS / "near_segment.gds"))
near = column.cell("near_segment")
near_top = near.dbbox().top
column.read(str(GDS / "far_segment.gds"))
far = column.cell("far_segment")
top = column.create_cell("column")
top.insert(db.DCellInstArray(near.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(far.cell_index(), db.DTrans(db.DVector(0, near_top - far.dbbox().bottom))))
joined = GDS / "column.gds"
column.write(str(joined))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(joined), True)
view.load_layer_props(str(PROPERTIES))
view.select_cell(view.active_cellview().layout().cell("column").cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 300, 1100)
