#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bitcell  # noqa: E402
from bitcell import COLUMNS, HEIGHT, WIDTH  # noqa: E402
from drawing import Canvas, pad_below, write  # noqa: E402

# DEVICE SIZES, by schematic name
PRECHARGE = {"w": "0.3u", "l": "0.13u", "ng": "1"}     # XMPCA, XMPCB
FOOT = {"w": "0.6u", "l": "0.13u", "ng": "1"}          # XMFTA, XMFTB
KEEPER = {"w": "0.15u", "l": "4u", "ng": "1"}          # XMKPA, XMKPB

TRACK = 0.45                 # Metal2 control track pitch
SENSED = {"a": (5.86, 5.2), "b": (7.3, 7.2)}   # sense output column and keeper gate pad, clear of the bitlines
REGISTERS = 4
TOP = REGISTERS * HEIGHT     # the far segment abuts here
RAIL = -0.5
LINE_KA = -1.2
LINE_KB = -2.8
LINE_N = -4.6
BOTTOM = -5.8

top = Canvas("near_segment")


def control(y, net):
    top.hwire("Metal2", 0, WIDTH, y)
    top.label("Metal2", 0.15, y, net)


def main():
    # ARRAY
    cell = bitcell.draw()
    for register in range(REGISTERS):
        y = register * HEIGHT
        top.place(cell, 0, y)
        for net, track in (("wwl", bitcell.WWL_Y), ("rwla", bitcell.RWLA_Y), ("rwlb", bitcell.RWLB_Y)):
            top.label("Metal2", 0.15, y + track, f"{net}{register}")

    # PRECHARGE AND FIXED KEEPERS
    # Each port's precharge shares its bitline terminal with its keeper unit, so the bitline reaches
    # both through one drop. Port A's pair sits under its column; port B's keeper is too long to end
    # under its column, so its pair meets the column over a short Metal2 step. Both precharge sources
    # rise in Metal1 to a vdd rail under the array.
    for y0, port in ((LINE_KA, "a"), (LINE_KB, "b")):
        node = COLUMNS["fara"] if port == "a" else COLUMNS["vss"] + 0.41
        precharge = top.device("pmos", PRECHARGE, node - 0.66, y0)
        unit = top.device("pmos", KEEPER, node - 0.15, y0)
        line = unit.y()
        if port == "a":
            top.drop(node, line)
            top.via3(node, line)
        else:
            top.via1(node, line)
            top.square("Metal1", node, line, 0.31, 0.3)
            top.hwire("Metal2", node - 0.145, COLUMNS["farb"] + 0.145, line)
            top.via2(COLUMNS["farb"], line)
            top.via3(COLUMNS["farb"], line)
        top.rise(precharge.x(0), line, RAIL)
        top.hwire("Metal1", unit.x(-1), COLUMNS["vdd"], line, 0.21)
        top.drop(COLUMNS["vdd"], line)
        pad = pad_below(unit)
        top.via1(top.gate_pad(precharge, pad), pad)
        control(pad, f"pren{port}_n")
        # The keeper's gate is the column's own sense output, so it leaves on a Metal3 column of its
        # own towards the read out below, not on a track across the word.
        column, x = SENSED[port]
        top.gate_pad(unit, pad, x)
        via = pad - 0.5
        top.vwire("Metal1", x, via, pad, 0.21)
        top.hwire("Metal1", x - 0.105, column, via, 0.3)
        top.drop(column, via)
        top.vwire("Metal3", column, BOTTOM, via)
        top.label("Metal3", column, BOTTOM + 0.15, f"sensed{port}")
    top.hwire("Metal2", COLUMNS["fara"] - 0.66, COLUMNS["vdd"] + 0.145, RAIL)
    top.via2(COLUMNS["vdd"], RAIL)
    # One well for both lines, joined to the cells' well strip and its ties. It stays under 3 um tall,
    # so that the deck derives no buried layer from it.
    top.rect("NWell", COLUMNS["fara"] - 0.66 - 0.31, LINE_KB - 0.31, bitcell.WIDTH, -0.31)

    # FEET, sharing their vss terminal
    foot_a = top.device("nmos", FOOT, COLUMNS["ffa"] - 0.15, LINE_N)
    foot_b = top.device("nmos", FOOT, foot_a.x(-1) - 0.15, LINE_N)
    line = foot_a.y()
    for x in (COLUMNS["ffa"], COLUMNS["vss"], COLUMNS["ffb"]):
        top.drop(x, line, low=True)
    pad = pad_below(foot_a)
    top.via1(top.gate_pad(foot_a, pad), pad)
    control(pad, "footna")
    x = top.gate_pad(foot_b, pad)
    top.rise(x, pad, pad - TRACK)
    control(pad - TRACK, "footnb")

    # COLUMNS
    # The read bitlines run on Metal4, as the far nodes do, into the far segment above and down to Metal3
    # at the read outs' edge.
    for net, name in (("fara", "rbla"), ("farb", "rblb")):
        x = COLUMNS[net]
        top.vwire("Metal4", x, BOTTOM + 0.1, 0)
        top.via3(x, BOTTOM + 0.25)
        top.vwire("Metal3", x, BOTTOM, BOTTOM + 0.5)
        top.vwire("Metal4", x, 0, TOP)
        top.label("Metal3", x, BOTTOM + 0.15, name)
    for net in ("wbl", "wblb", "vss", "vdd"):
        top.vwire("Metal3", COLUMNS[net], BOTTOM, 0)
        top.label("Metal3", COLUMNS[net], BOTTOM + 0.15, net)
    for net, name in (("ffa", "fna"), ("ffb", "fnb")):
        top.vwire("Metal3", COLUMNS[net], line - 0.145, 0)
        top.label("Metal3", COLUMNS[net], -0.8, name)
    write("near_segment")


if __name__ == "__main__":
    main()
