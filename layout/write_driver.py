#!/usr/bin/env python3
from bitcell import COLUMNS, WIDTH
from rows import NTAP, PTAP, Block, mos, stack

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
# The write bitlines come down from the near segment over both read outs on Metal4, and step onto
# these columns at the block's top edge.
WBL_X = COLUMNS["wbl"]
VSS_X = COLUMNS["vss"]
WBLB_X = COLUMNS["wblb"]
VDD_X = COLUMNS["vdd"]

# DATA PIN, Metal3 at the bottom edge
D_X = 3.3

LEFT = 0.31


def pmos(w, l):
    return mos("pmos", w, l)


def nmos(w, l):
    return mos("nmos", w, l)


# THE DRIVER AS ONE CELL ROW
# Devices as in spice/write_driver.sp. The stages that drive wbl, d_n, d_p and wblb stand from left
# to right, under their bitline pins, the last two with their drains on the right, so that no
# jumper from a drain to the next gate crosses another strip. Each stacked pair shares its middle
# terminal.
DRIVER = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMN3A", nmos("1u", "0.13u"), ["wbl", "wbl_s"], "d_n", "share"),
        ("XMN3B", nmos("1u", "0.13u"), ["wbl_s", "vss"], "d_n", 0.3),
        ("XMN1", nmos("0.3u", "0.13u"), ["d_n", "n1_stack"], "d", "share"),
        ("XMN1S", nmos("0.3u", "0.13u"), ["n1_stack", "vss"], "d", 0.3),
        ("XMN2", nmos("0.3u", "0.13u"), ["vss", "d_p"], "d_n", 0.48),
        ("ptap", PTAP, ["vss"], None, 0.48),
        ("XMN4B", nmos("1u", "0.13u"), ["vss", "wblb_s"], "d_p", "share"),
        ("XMN4A", nmos("1u", "0.13u"), ["wblb_s", "wblb"], "d_p", 0.0),
    ],
    "p": [  # name, size, terminals, gate, placement, gap after
        ("XMP3", pmos("0.8u", "0.3u"), ["wbl", "vdd"], "d_n", ("XMN3A", 0, 0), 0.0),
        ("XMP1", pmos("0.3u", "0.2u"), ["d_n", "vdd"], "d", ("XMN1", 0, 0), 0.0),
        ("XMP2", pmos("0.4u", "0.3u"), ["vdd", "d_p"], "d_n", ("XMN2", 1, 1), 0.3),
        ("ntap", NTAP, ["vdd"], None, None, 0.0),
        ("XMP4", pmos("1u", "0.3u"), ["vdd", "wblb"], "d_p", ("XMN4A", 1, 1), 0.0),
    ],
    "strips": ["wbl", "d_n", "d_p", "wblb"],
    "shared": [
        (("XMN3A", "XMN3B", "XMP3"), "low", ("between", "XMN3A", "XMN3B")),
        (("XMN1", "XMN1S", "XMP1"), "high", ("between", "XMN1", "XMN1S")),
        (("XMN2", "XMP2"), "low", ("offset", -0.35)),
        (("XMN4B", "XMN4A", "XMP4"), "low", ("between", "XMN4B", "XMN4A")),
    ],
    "jumpers": [("d_n", "low"), ("d_p", "low")],
    "leave": {"wbl": "strip", "d": "pad", "wblb": "high"},
    "n_high": 1.0,
    "p_high": 1.0,
}

COLUMNS_OF_BLOCK = {"wbl": WBL_X, "vss": VSS_X, "d": D_X, "wblb": WBLB_X, "vdd": VDD_X}


def main():
    block = Block("write_driver")
    stack(block, [(DRIVER, LEFT)], COLUMNS_OF_BLOCK, top_pins=("wbl", "wblb", "vdd", "vss"), bottom_pins=("d",),
          width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
