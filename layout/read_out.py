#!/usr/bin/env python3
from lines import NTAP, PTAP, Block, cell_row, draw, mos, row_height, row_start

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
SENSED_X = 0.55
RBL_X = 1.3
VDD_X = 6.6
VSS_X = 9.3

# OUTPUT PIN, Metal3 at the bottom edge
DOUT_X = 8.4

WIDTH = 10.0


def pmos(w, l, ng="1"):
    return mos("pmos", w, l, ng)


def nmos(w, l):
    return mos("nmos", w, l)


# SENSE INVERTER AND LATCH CLOCK
# Devices as in spice/read_out.sp and spice/sense_inverter.sp: name, size, terminals left to right,
# gate, Activ gap to the next. The sense pull-up is drawn as two fingers of 1.7 um.
SENSE_UP = {
    "devices": [
        ("XMSP", pmos("3.4u", "0.3u", "2"), ["vdd", "sensed", "vdd"], "rbl", 0.3),
        ("XMCKP", pmos("0.3u", "0.13u"), ["vdd", "clk_n"], "latch_clk", 0.5),
        ("tap", NTAP, ["vdd"], None, 0.0),
    ],
    "above": {"vdd": 0, "sensed": 1, "clk_n": 1},
    "below": {"rbl": 0, "latch_clk": 1},
}
SENSE_DOWN = {
    "devices": [
        ("XMSN", nmos("0.15u", "1u"), ["sensed", "vss"], "rbl", 0.3),
        ("XMCKNS", nmos("0.15u", "0.13u"), ["vss", "clk_stack"], "latch_clk", 0.3),
        ("XMCKN", nmos("0.15u", "0.13u"), ["clk_stack", "clk_n"], "latch_clk", 0.5),
        ("tap", PTAP, ["vss"], None, 0.0),
    ],
    "above": {"sensed": 0, "clk_n": 0, "vss": 1},
    "below": {"rbl": 0, "latch_clk": 1},
}

# LATCH AND PIN DRIVER
# A cell row, so that store and store_n stay on Metal1 and poly: their wiring sets most of the
# read delay.
LATCH = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMTN", nmos("0.3u", "0.13u"), ["sensed", "store"], "latch_clk", 0.3),
        ("XMFN2", nmos("0.15u", "0.13u"), ["store", "fn"], "clk_n", 0.3),
        ("XMFN1", nmos("0.15u", "0.13u"), ["fn", "vss"], "store_n", 0.3),
        ("XMINS", nmos("0.6u", "0.13u"), ["vss", "store_s"], "store", 0.3),
        ("XMIN", nmos("0.6u", "0.13u"), ["store_s", "store_n"], "store", 0.5),
        ("XMDN2", nmos("0.6u", "0.13u"), ["vss", "dout_s"], "store_n", 0.3),
        ("XMDN1", nmos("0.6u", "0.13u"), ["dout_s", "dout"], "store_n", 0.5),
        ("ptap", PTAP, ["vss"], None, 0.0),
    ],
    "p": [  # name, size, terminals, gate, nmos partner and its terminal, gap after
        ("XMTP", pmos("0.3u", "0.2u"), ["sensed", "store"], "clk_n", "XMTN", "right", 0.3),
        ("XMFP2", pmos("0.15u", "0.13u"), ["store", "fp"], "latch_clk", None, None, 0.3),
        ("XMFP1", pmos("0.15u", "0.5u"), ["fp", "vdd"], "store_n", None, None, 0.3),
        ("XMIP", pmos("0.4u", "0.2u"), ["vdd", "store_n"], "store", "XMIN", "right", 0.5),
        ("XMDP", pmos("1.2u", "0.3u"), ["vdd", "dout"], "store_n", "XMDN1", "right", 0.5),
        ("ntap", NTAP, ["vdd"], None, None, None, 0.0),
    ],
    "strips": ["sensed", "store", "store_n", "dout"],
    "shared": [
        (("XMFN1", "XMFP1"), "low", ("offset", 0.0)),
        (("XMINS", "XMIN", "XMIP"), "high", ("between", "XMINS", "XMIN")),
        (("XMDN2", "XMDN1", "XMDP"), "low", ("between", "XMDN2", "XMDN1")),
    ],
    "jumpers": [("store", "high"), ("store_n", "low")],
    "outer": {"latch_clk": 0, "clk_n": 1},
    "leave": {"sensed": "strip", "dout": "strip"},
    "n_high": 0.8,           # the substrate tie
    "p_high": 1.2,           # the pin driver's pull-up
}


def main():
    block = Block("read_out")
    x0 = row_start(block, LATCH, SENSED_X, ("XMTN", 0))
    columns = {
        "sensed": SENSED_X, "rbl": RBL_X, "latch_clk": 2.0, "clk_n": 2.5, "vdd": VDD_X, "vss": VSS_X,
        "dout": DOUT_X,
    }
    latch = {"custom": lambda block, y0: cell_row(block, LATCH, x0, y0, columns),
             "height": row_height(LATCH)}
    draw(block, [SENSE_UP, latch, SENSE_DOWN], columns, top_pins=("rbl", "sensed", "vdd", "vss"),
         bottom_pins=("dout",), side_pins={"latch_clk": (2, "below")}, width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
