#!/usr/bin/env python3
from rows import NTAP, PTAP, Block, mos, stack

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
WBLB_X = 0.6
VDD_X = 2.0
VSS_X = 6.5
WBL_X = 8.5

# DATA PIN, Metal3 at the bottom edge
D_X = 4.9

LEFT = 0.4
WIDTH = 10.0


def pmos(w, l):
    return mos("pmos", w, l)


def nmos(w, l):
    return mos("nmos", w, l)


# THE DRIVER AS ONE CELL ROW
# Devices as in spice/write_driver.sp. The stages that drive wblb, d_p, d_n and wbl stand from left
# to right, the first two with their drains on the left, so that no jumper from a drain to the next
# gate crosses another strip.
DRIVER = {
    "n": [  # name, size, terminals, gate, gap after
        ("XMN4A", nmos("1u", "0.13u"), ["wblb", "wblb_s"], "d_p", 0.3),
        ("XMN4B", nmos("1u", "0.13u"), ["wblb_s", "vss"], "d_p", 0.9),
        ("XMN2", nmos("0.3u", "0.13u"), ["d_p", "vss"], "d_n", 0.3),
        ("XMN1S", nmos("0.3u", "0.13u"), ["vss", "n1_stack"], "d", 0.3),
        ("XMN1", nmos("0.3u", "0.13u"), ["n1_stack", "d_n"], "d", 0.5),
        ("XMN3B", nmos("1u", "0.13u"), ["vss", "wbl_s"], "d_n", 0.3),
        ("XMN3A", nmos("1u", "0.13u"), ["wbl_s", "wbl"], "d_n", 0.5),
        ("ptap", PTAP, ["vss"], None, 0.0),
    ],
    "p": [  # name, size, terminals, gate, (nmos partner, its terminal, own terminal), gap after
        ("XMP4", pmos("1u", "0.3u"), ["wblb", "vdd"], "d_p", ("XMN4A", 0, 0), 0.42),
        ("ntap", NTAP, ["vdd"], None, None, 0.0),
        ("XMP2", pmos("0.3u", "0.3u"), ["d_p", "vdd"], "d_n", ("XMN2", 0, 0), 0.0),
        ("XMP1", pmos("0.3u", "0.2u"), ["vdd", "d_n"], "d", ("XMN1", -1, -1), 0.0),
        ("XMP3", pmos("1u", "0.3u"), ["vdd", "wbl"], "d_n", ("XMN3A", -1, -1), 0.0),
    ],
    "strips": ["wblb", "d_p", "d_n", "wbl"],
    "shared": [
        (("XMN4A", "XMN4B", "XMP4"), "low", ("between", "XMN4A", "XMN4B")),
        (("XMN2", "XMP2"), "low", ("offset", 0.35)),
        (("XMN1S", "XMN1", "XMP1"), "high", ("between", "XMN1S", "XMN1")),
        (("XMN3B", "XMN3A", "XMP3"), "low", ("between", "XMN3B", "XMN3A")),
    ],
    "jumpers": [("d_p", "low"), ("d_n", "low")],
    "leave": {"wblb": "strip", "d": "pad", "wbl": "strip"},
    "n_high": 1.0,
    "p_high": 1.0,
}

COLUMNS = {"wblb": WBLB_X, "vdd": VDD_X, "d": D_X, "vss": VSS_X, "wbl": WBL_X}


def main():
    block = Block("write_driver")
    stack(block, [(DRIVER, LEFT)], COLUMNS, top_pins=("wbl", "wblb", "vdd", "vss"), bottom_pins=("d",),
          width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
