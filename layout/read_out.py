#!/usr/bin/env python3
from rows import NTAP, PTAP, Block, mos, stack

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
SENSED_X = 0.55
RBL_X = 2.15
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
# A cell row under the column, so that rbl reaches its gates within a few microns. Devices as in
# spice/read_out.sp and spice/sense_inverter.sp; the sense pull-up is drawn as two fingers of 1.7 um.
SENSE = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMSN", nmos("0.15u", "1u"), ["sensed", "vss"], "rbl", 0.3),
        ("XMCKNS", nmos("0.15u", "0.13u"), ["vss", "clk_stack"], "latch_clk", 0.3),
        ("XMCKN", nmos("0.15u", "0.13u"), ["clk_stack", "clk_n"], "latch_clk", 0.5),
        ("ptap", PTAP, ["vss"], None, 0.0),
    ],
    "p": [  # name, size, terminals, gate, (nmos partner, its terminal, own terminal), gap after
        ("XMSP", pmos("3.4u", "0.3u", "2"), ["vdd", "sensed", "vdd"], "rbl", ("XMSN", 0, 1), 0.0),
        ("XMCKP", pmos("0.3u", "0.13u"), ["vdd", "clk_n"], "latch_clk", ("XMCKN", -1, -1), 0.5),
        ("ntap", NTAP, ["vdd"], None, None, 0.0),
    ],
    "strips": ["sensed", "clk_n"],
    "shared": [
        (("XMSN", "XMSP"), "high", ("between", "XMSN", "XMSN")),
        (("XMCKNS", "XMCKN", "XMCKP"), "high", ("between", "XMCKNS", "XMCKN")),
    ],
    "leave": {"rbl": "pad", "latch_clk": "pad", "sensed": "low", "clk_n": "low"},
    "n_high": 0.8,           # the substrate tie
    "p_high": 1.7,           # a finger of the sense pull-up
}
SENSE_LEFT = 1.3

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
    "p": [  # name, size, terminals, gate, (nmos partner, its terminal, own terminal), gap after
        ("XMTP", pmos("0.3u", "0.2u"), ["sensed", "store"], "clk_n", ("XMTN", -1, -1), 0.3),
        ("XMFP2", pmos("0.15u", "0.13u"), ["store", "fp"], "latch_clk", None, 0.3),
        ("XMFP1", pmos("0.15u", "0.5u"), ["fp", "vdd"], "store_n", None, 0.3),
        ("XMIP", pmos("0.4u", "0.2u"), ["vdd", "store_n"], "store", ("XMIN", -1, -1), 0.5),
        ("XMDP", pmos("1.2u", "0.3u"), ["vdd", "dout"], "store_n", ("XMDN1", -1, -1), 0.5),
        ("ntap", NTAP, ["vdd"], None, None, 0.0),
    ],
    "strips": ["sensed", "store", "store_n", "dout"],
    "shared": [
        (("XMFN1", "XMFP1"), "low", ("offset", 0.0)),
        (("XMINS", "XMIN", "XMIP"), "high", ("between", "XMINS", "XMIN")),
        (("XMDN2", "XMDN1", "XMDP"), "low", ("between", "XMDN2", "XMDN1")),
    ],
    "jumpers": [("store", "high"), ("store_n", "low")],
    "outer": {"latch_clk": 0, "clk_n": 1},
    "side": {"latch_clk": "n"},
    "leave": {"sensed": "strip", "dout": "strip"},
    "n_high": 0.8,           # the substrate tie
    "p_high": 1.2,           # the pin driver's pull-up
}
LATCH_LEFT = 0.4


def main():
    block = Block("read_out")
    columns = {
        "sensed": SENSED_X, "rbl": RBL_X, "latch_clk": 4.35, "clk_n": 5.2, "vdd": VDD_X, "dout": DOUT_X,
        "vss": VSS_X,
    }
    stack(block, [(SENSE, SENSE_LEFT), (LATCH, LATCH_LEFT)], columns,
          top_pins=("rbl", "sensed", "vdd", "vss"), bottom_pins=("dout",), width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
