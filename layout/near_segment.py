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
REGISTERS = 4
TOP = REGISTERS * HEIGHT     # the far segment abuts here
LINE_P = -1.2
LINE_KA = -2.9
LINE_KB = -4.1
LINE_N = -5.4
BOTTOM = -6.6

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

    # PRECHARGE
    # As in the far segment: a pair sharing its source in the well strip, each bitline on Metal2.
    pre_a = top.device("pmos", PRECHARGE, COLUMNS["vdd"] - 0.66, LINE_P)
    pre_b = top.device("pmos", PRECHARGE, COLUMNS["vdd"] - 0.15, LINE_P)
    line = pre_a.y()
    top.vwire("Metal1", COLUMNS["vdd"], line, 0.0, 0.21)
    top.rise(pre_a.x(0), line, -0.55)
    top.hwire("Metal2", COLUMNS["fara"] - 0.145, pre_a.x(0) + 0.145, -0.55)
    top.via2(COLUMNS["fara"], -0.55)
    top.via1(pre_b.x(-1), line)
    top.square("Metal1", pre_b.x(-1), line, 0.31, 0.3)
    top.hwire("Metal2", COLUMNS["farb"] - 0.145, pre_b.x(-1) + 0.145, line)
    top.via2(COLUMNS["farb"], line)
    pad = pad_below(pre_a)
    top.via1(top.gate_pad(pre_a, pad), pad)
    control(pad, "prena_n")
    x = top.gate_pad(pre_b, pad)
    top.rise(x, pad, pad - TRACK)
    control(pad - TRACK, "prenb_n")

    # FIXED KEEPERS
    # One unit each, the node terminal under port A's bitline column. Port B's reaches its column on
    # Metal2, under port A's column, which it passes without a via.
    for y0, port in ((LINE_KA, "a"), (LINE_KB, "b")):
        unit = top.device("pmos", KEEPER, COLUMNS["fara"] - 0.15, y0)
        if port == "a":
            top.drop(unit.x(0), unit.y(0))
        else:
            top.via1(unit.x(0), unit.y(0))
            top.square("Metal1", unit.x(0), unit.y(0), 0.31, 0.3)
            top.hwire("Metal2", unit.x(0) - 0.145, COLUMNS["farb"] + 0.145, unit.y(0))
            top.via2(COLUMNS["farb"], unit.y(0))
        top.hwire("Metal1", unit.x(-1), COLUMNS["vdd"], unit.y(-1), 0.21)
        top.drop(COLUMNS["vdd"], unit.y(-1))
        pad = pad_below(unit)
        top.via1(top.gate_pad(unit, pad, unit.gates[0].center().x), pad)
        control(pad, f"sensed{port}")
    # The keepers' well joins the well strip, which the cells' ties hold at vdd. It stays under 3 um
    # tall, so that the deck derives no buried layer from it.
    top.rect("NWell", bitcell.WELL[0], LINE_KA, bitcell.WELL[1], -0.31)
    top.rect("NWell", COLUMNS["fara"] - 0.15 - 0.31, LINE_KB - 0.31, bitcell.WELL[1], LINE_KA + 0.3 + 0.31)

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
    # The read bitlines run on Metal4 over the array, as the far nodes do, and on Metal3 elsewhere.
    for net, name in (("fara", "rbla"), ("farb", "rblb")):
        x = COLUMNS[net]
        top.vwire("Metal3", x, BOTTOM, 0.4)
        top.via3(x, 0.15)
        top.via3(x, TOP - 0.15)
        top.vwire("Metal3", x, TOP - 0.4, TOP)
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
