#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bitcell import COLUMNS  # noqa: E402
from drawing import GRID, LAYERS, VIA, WIRE  # noqa: E402
from near_segment import SENSED  # noqa: E402
import klayout.db as db  # noqa: E402
from read_out import DOUT_X, RBL_X, SENSED_X  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds"

# One bit column as it is assembled, from the bottom up: write driver, port B's read out, port A's
# read out, near segment, far segment, each lower edge on the upper edge of the block below. Only
# the wires that pass a block are drawn here, on Metal4, which no block below the near segment
# uses.
ORDER = ["write_driver", "read_out_b", "read_out_a", "near_segment", "far_segment"]
DOUTA_X = 3.75               # port A's output, stepped aside over port B's read out
STEP = 0.6                   # a step from the lower edge of the block that it crosses
LANDING = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("column_stack")
metal = {name: layout.layer(*LAYERS[name]) for name in ("Metal3", "Via3", "Metal4")}
metal["Metal4.pin"] = layout.layer(50, 2)


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(metal[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)),
                                            snap(max(y1, y2))))


def via3(x, y):
    rect("Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal3", x - WIRE / 2, y - LANDING / 2, x + WIRE / 2, y + LANDING / 2)
    rect("Metal4", x - WIRE / 2, y - LANDING / 2, x + WIRE / 2, y + LANDING / 2)


def run(points):
    """Metal4 along the corners of a path of (x, y) points, each leg horizontal or vertical."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect("Metal4", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2,
             max(y1, y2) + WIRE / 2)


def pin(x, y, text):
    rect("Metal4.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(metal["Metal4.pin"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def place():
    """Each block's GDS read into the column, stacked; return {block: (bottom, top)}."""
    edges, y = {}, 0.0
    for name in ORDER:
        source = db.Layout()
        source.read(str(GDS / f"{name.removesuffix('_a').removesuffix('_b')}.gds"))
        cell = source.top_cell()
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        shift = y - box.bottom
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(db.DVector(0, shift))))
        edges[name] = (y, y + box.height())
        y += box.height()
    return edges


def main():
    edges = place()
    write_top = edges["write_driver"][1]
    b_bottom, b_top = edges["read_out_b"]
    a_bottom, a_top = edges["read_out_a"]

    # write bitlines, from the near segment's columns past both read outs
    for net in ("wbl", "wblb"):
        x = COLUMNS[net]
        via3(x, a_top + 0.25)
        via3(x, write_top - 0.3)
        run([(x, a_top + 0.25), (x, write_top - 0.3)])

    # port B's bitline and sense output, over port A's read out to port B's pins
    for source, target in ((COLUMNS["farb"], RBL_X), (SENSED["b"][0], SENSED_X)):
        if source != COLUMNS["farb"]:
            via3(source, a_top + 0.25)
        run([(source, a_top + 0.25), (source, a_bottom + STEP), (target, a_bottom + STEP), (target, b_top - 0.3)])
        via3(target, b_top - 0.3)

    # outputs to the column's lower edge
    via3(DOUT_X, a_bottom + 0.3)
    run([(DOUT_X, a_bottom + 0.3), (DOUT_X, b_top - STEP), (DOUTA_X, b_top - STEP), (DOUTA_X, WIRE / 2)])
    pin(DOUTA_X, 0.15, "douta")
    via3(DOUT_X, b_bottom + 0.3)
    run([(DOUT_X, b_bottom + 0.3), (DOUT_X, WIRE / 2)])
    pin(DOUT_X, 0.15, "doutb")

    path = GDS / "column_stack.gds"
    layout.write(str(path))
    for name, (bottom, high) in edges.items():
        print(f"{name}: {bottom:.3f} to {high:.3f} um")


if __name__ == "__main__":
    main()
