#!/usr/bin/env python3
from bitcell import COLUMNS, WIDTH
from near_segment import SENSED
from rows import NTAP, PTAP, Block, mos, stack

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
# Port A's positions at the near segment's bottom edge. The two read outs stand one below the other,
# since side by side each would have half the pitch, less than the latch row alone needs. Port B's
# copy below takes its bitline and sense output over port A's copy on Metal4, which this block
# leaves free.
RBL_X = COLUMNS["fara"]
SENSED_X = SENSED["a"][0]
VDD_X = COLUMNS["vdd"]
VSS_X = COLUMNS["vss"]

# INNER COLUMNS AND THE OUTPUT PIN, Metal3
# The output pin keeps clear of both ports' bitline and sense columns and of the write bitlines, so
# that the assembled column can take it down on Metal4.
DOUT_X = 4.64
STORE_N_X = 7.7


def pmos(w, l, ng="1"):
    return mos("pmos", w, l, ng)


def nmos(w, l):
    return mos("nmos", w, l)


# SENSE INVERTER AND PIN DRIVER
# The sense inverter stands under the bitline, so that rbl reaches its gates within a micron. Devices
# as in spice/read_out.sp and spice/sense_inverter.sp; the sense pull-up is drawn as two fingers of
# 1.7 um.
SENSE = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMSN", nmos("0.15u", "1u"), ["vss", "sensed"], "rbl", 0.5),
        ("ptap", PTAP, ["vss"], None, 1.65),
        ("XMDN1", nmos("0.6u", "0.13u"), ["dout", "dout_s"], "store_n", "share"),
        ("XMDN2", nmos("0.6u", "0.13u"), ["dout_s", "vss"], "store_n", 0.0),
    ],
    "p": [  # name, size, terminals, gate, placement, gap after
        ("XMSP", pmos("3.4u", "0.3u", "2"), ["vdd", "sensed", "vdd"], "rbl", ("XMSN", 1, 1), 0.3),
        ("ntap", NTAP, ["vdd"], None, None, 0.0),
        ("XMDP", pmos("1.2u", "0.3u"), ["dout", "vdd"], "store_n", ("XMDN1", 0, 0), 0.0),
    ],
    "strips": ["sensed", "dout"],
    "shared": [
        (("XMSN", "XMSP"), "high", ("between", "XMSN", "XMSN")),
        (("XMDN1", "XMDN2", "XMDP"), "high", ("between", "XMDN1", "XMDN2")),
    ],
    "leave": {"rbl": "pad", "sensed": "low", "dout": "middle", "store_n": "pad"},
    "channel": 1.65,
    "levels": {"middle": 0.825},
    "n_high": 0.8,           # the substrate tie
    "p_high": 1.7,           # a finger of the sense pull-up
}
SENSE_LEFT = 0.3

# LATCH AND ITS LOCAL CLOCK
# One cell row, so that latch_clk and clk_n, which switch on every read, stay within it, and store
# stays on short Metal2 across its channel. The feedback clock stands over the pass gate's nmos and the pass gate's pmos over the
# feedback's clk_n device, so that each clock reaches both its gates by one poly line across the
# channel. latch_clk crosses the block below the row, away from every other track.
LATCH = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMCKNS", nmos("0.15u", "0.13u"), ["vss", "clk_stack"], "latch_clk", 0.36),
        ("XMCKN", nmos("0.15u", "0.13u"), ["clk_stack", "clk_n"], "latch_clk", 0.5),
        ("ptap", PTAP, ["vss"], None, 0.5),
        ("XMTN", nmos("0.3u", "0.13u"), ["sensed", "store"], "latch_clk", 0.34),
        ("XMFN2", nmos("0.15u", "0.13u"), ["store", "fn"], "clk_n", "share"),
        ("XMFN1", nmos("0.15u", "0.13u"), ["fn", "vss"], "store_n", 0.3),
        ("XMIN", nmos("0.6u", "0.13u"), ["store_n", "store_s"], "store", "share"),
        ("XMINS", nmos("0.6u", "0.13u"), ["store_s", "vss"], "store", 0.0),
    ],
    "p": [  # name, size, terminals, gate, placement, gap after
        ("ntap", NTAP, ["vdd"], None, ("x", 0.24), 0.0),
        ("XMCKP", pmos("0.15u", "0.13u"), ["vdd", "clk_n"], "latch_clk", ("XMCKN", 1, 1), 0.0),
        ("XMFP2", pmos("0.15u", "0.13u"), ["fp", "store"], "latch_clk", ("XMTN", 1, 1), 0.0),
        ("XMFP1", pmos("0.15u", "0.5u"), ["vdd", "fp"], "store_n", ("share", "XMFP2"), 0.0),
        ("XMTP", pmos("0.3u", "0.2u"), ["store", "sensed"], "clk_n", ("XMFN2", 0, 0), 0.0),
        ("XMIP", pmos("0.4u", "0.2u"), ["store_n", "vdd"], "store", ("XMIN", 0, 0), 0.0),
    ],
    "strips": ["clk_n", ("store", "XMTN"), "store_n"],
    "shared": [
        (("XMCKN", "XMCKP"), "clock", ("none",)),
        (("XMTN", "XMFP2"), "clock", ("none",)),
        (("XMFN2", "XMTP"), "hold", ("offset", -0.39)),
        (("XMIN", "XMINS", "XMIP"), "store", ("between", "XMIN", "XMINS")),
        (("XMFN1",), "hold", ("offset", 0.0)),
    ],
    "jumpers": [("store_n", "hold")],
    "stubs": [("XMTN", 0, "sense"), ("XMTP", 1, "sense")],
    "bridges": [
        ("clk_n", "hold", [("strip", "clk_n"), ("pad", "clk_n")]),
        ("store", "store", [("strip", "store"), ("pad", "store")]),
        ("sensed", "sense", [("stub", "XMTN"), ("stub", "XMTP"), ("column", "sensed")]),
    ],
    "leave": {"store_n": "hold"},
    "outer": {"n": {"latch_clk": 1}, "p": {"store_n": 0}},
    "side": {"latch_clk": "n"},
    "channel": 2.07,
    "levels": {"hold": 0.4, "clock": 0.85, "store": 1.26, "sense": 1.67},
    "well_to_sides": True,
    "n_high": 0.8,           # the substrate tie
    "p_high": 0.6,           # the well tie
}
LATCH_LEFT = 0.31


def main():
    block = Block("read_out")
    columns = {
        "rbl": RBL_X, "vss": VSS_X, "dout": DOUT_X, "sensed": SENSED_X, "vdd": VDD_X, "store_n": STORE_N_X,
    }
    stack(block, [(SENSE, SENSE_LEFT), (LATCH, LATCH_LEFT)], columns,
          top_pins=("rbl", "sensed", "vdd", "vss"), bottom_pins=("dout", "vdd", "vss"), width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
