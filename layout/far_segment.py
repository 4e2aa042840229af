#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bitcell  # noqa: E402
from bitcell import COLUMNS, HEIGHT, WIDTH  # noqa: E402
from drawing import PAD, Canvas, pad_below, width_of, write  # noqa: E402

# DEVICE SIZES, by schematic name
PRECHARGE = {"w": "0.3u", "l": "0.13u", "ng": "1"}     # XMPCA, XMPCB
FOOT = {"w": "1.2u", "l": "0.13u", "ng": "1"}          # XMFTA, XMSPA and port B's
FEEDBACK_P = {"w": "0.3u", "l": "0.3u", "ng": "1"}     # XMFBP
FEEDBACK_N = {"w": "0.15u", "l": "0.13u", "ng": "1"}   # XMFBN
LEG = {"w": "0.15u", "l": "4u", "ng": "1"}             # every leg, XMK0 to XMK4D
SWITCH = {"w": "0.3u", "l": "0.13u", "ng": "1"}        # XMS1, XMS2, XMS4
NTAP = {"w": "1u", "l": "0.6u"}
PTAP = {"w": "0.3u", "l": "0.8u"}

TRACK = 0.45                 # Metal2 control track pitch
REGISTERS = 12
TOP = REGISTERS * HEIGHT

top = Canvas("far_segment")


def label_column(net, x, y):
    top.label("Metal3", x, y, net)


def control(y, net):
    top.hwire("Metal2", 0, WIDTH, y)
    top.label("Metal2", 0.15, y, net)


# ARRAY
# Register 4 sits next to the periphery below and register 15 next to the keeper banks above.
def array():
    cell = bitcell.draw()
    for row in range(REGISTERS):
        register = 4 + row
        y = row * HEIGHT
        top.place(cell, 0, y)
        for net, track in (("wwl", bitcell.WWL_Y), ("rwla", bitcell.RWLA_Y), ("rwlb", bitcell.RWLB_Y)):
            top.label("Metal2", 0.15, y + track, f"{net}{register}")


# FOOT AND SPLIT
# Below the array, on the near segment's side. Each split device has its read bitline terminal under
# the column that the near segment continues, so the sense node leaves it straight down, and its far
# node terminal climbs in Metal1 to a Metal2 jog under the array. The feet's gates reach their tracks
# above the line, the splits' below it.
JOG = -0.5
LINE_N = -2.95
BOTTOM = -4.15


def lower_periphery():
    split_a = top.device("nmos", FOOT, COLUMNS["fara"] - 0.66, LINE_N)
    foot_a = top.device("nmos", FOOT, COLUMNS["ffa"] - 0.15, LINE_N)
    foot_b = top.device("nmos", FOOT, foot_a.x(-1) - 0.15, LINE_N)   # the feet share their vss terminal
    split_b = top.device("nmos", FOOT, COLUMNS["farb"] - 0.15, LINE_N)
    line = split_a.y()
    for x in (COLUMNS["fara"], COLUMNS["ffa"], COLUMNS["vss"], COLUMNS["ffb"], COLUMNS["farb"]):
        top.drop(x, line, low=True)

    # far terminals up to the jog
    for terminal, column in ((split_a.x(0), COLUMNS["fara"]), (split_b.x(-1), COLUMNS["farb"])):
        top.rise(terminal, line, JOG)
        top.hwire("Metal2", min(terminal, column) - 0.145, max(terminal, column) + 0.145, JOG)
        top.via2(column, JOG)

    # gates on their tracks
    above = min(term.top for term in split_a.terms) + 0.2 + PAD / 2
    below = pad_below(split_a)
    for device, net, pad, track in ((foot_a, "footfa", above, above), (foot_b, "footfb", above, above + TRACK),
                                    (split_a, "splita", below, below), (split_b, "splitb", below, below - TRACK)):
        x = top.gate_pad(device, pad)
        if track == pad:
            top.via1(x, pad)
        else:
            top.rise(x, pad, track)
        control(track, net)

    # read bitlines, on Metal4 into the near segment
    for net, column in (("rbla", COLUMNS["fara"]), ("rblb", COLUMNS["farb"])):
        top.via3(column, line)
        top.vwire("Metal4", column, BOTTOM, line + 0.145)
        label_column(net, column, line)
    return line


# KEEPER BANKS
# Above the array, at the far end of the far nodes. The two banks are the same drawing, one above the
# other, each with its node column where the cells have fara. Port B's node column meets farb over a
# Metal2 jog under its bank, and port B's leg controls join port A's over Metal3 jumpers at the edges.
LEGS = [  # leg, its net, its leg switch and control, pitch to the next line
    ("XMK0", "vdd", None, 1.2), ("XMK1", "leg1", "kn0", 1.6), ("XMK2A", "leg2", "kn1", 1.6),
    ("XMK2B", "leg2", None, 1.2), ("XMK4A", "leg4", "kn2", 1.6), ("XMK4B", "leg4", None, 1.2),
    ("XMK4C", "leg4", None, 1.2), ("XMK4D", "leg4", None, 1.2),
]
KN_TRACK = -0.62             # leg control, clear of the feedback drop under the pad
KN_JUMPERS = {"kn0": 7.1, "kn1": 7.51, "kn2": 7.92}   # clear of the node column
BANK_HEIGHT = 19.0


def bank(y_top, port):
    """One port's keeper bank, feedback inverter and far precharge, drawn downward from y_top."""
    labelled = port == "a"
    node = COLUMNS["fara"]
    keeper_x = node - 0.15
    leg_width = width_of("pmos", LEG)
    cols = {"bank": node, "fb": keeper_x + leg_width / 2, "leg": keeper_x + leg_width - 0.15,
            "vdd": COLUMNS["vdd"], "vss": COLUMNS["vss"]}
    switch_x = COLUMNS["vdd"] - 0.66
    spans = {}
    kn_tracks = {}

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
        if net == "bank":
            top.via3(cols["bank"], y)

    def to_column(x, y, net):
        top.hwire("Metal2", min(x, cols[net]) - 0.145, max(x, cols[net]) + 0.145, y)
        top.via2(cols[net], y)
        reach(net, y)

    # feedback inverter, its gates beside the node column and its output carried to the legs' gate
    # column instead, since wire on the node slows the far read and wire on fb costs nothing
    y0 = y_top - 1.0
    pull_down = top.device("nmos", FEEDBACK_N, node + 0.3, y0)
    tap = top.device("ptap1", PTAP, cols["vss"] - 0.15, y0 - 0.25)
    top.bar(pull_down, -1, tap, 0)
    top.drop(cols["vss"], pull_down.y(-1))
    reach("vss", pull_down.y(-1))
    top.rise(pull_down.x(0), pull_down.y(0), y0 + 0.75)
    to_column(pull_down.x(0), y0 + 0.75, "fb")
    pad = pad_below(pull_down)
    x = top.gate_pad(pull_down, pad)
    top.via1(x, pad)
    to_column(x, pad, "bank")

    # precharge and feedback pull-up on one shared source, which rises to a Metal2 rail
    y0 = y_top - 2.5
    precharge = top.device("pmos", PRECHARGE, keeper_x, y0)
    pull_up = top.device("pmos", FEEDBACK_P, precharge.x(-1) - 0.15, y0)
    top.drop(precharge.x(0), precharge.y(0))
    reach("bank", precharge.y(0))
    top.via1(pull_up.x(-1), pull_up.y(-1))
    top.square("Metal1", pull_up.x(-1), pull_up.y(-1), 0.31, 0.3)
    to_column(pull_up.x(-1), pull_up.y(-1), "fb")
    rail = y0 + 0.65
    top.rise(precharge.x(-1), precharge.terms[-1].top, rail)
    top.hwire("Metal2", precharge.x(-1) - 0.145, cols["vdd"] + 0.145, rail)
    top.via2(cols["vdd"], rail)
    reach("vdd", rail)
    pad = pad_below(pull_up)
    x = top.gate_pad(precharge, pad)
    top.rise(x, pad, pad - 0.41)
    control(pad - 0.41, f"pref{port}_n")
    x = top.gate_pad(pull_up, pad)
    top.via1(x, pad)
    to_column(x, pad, "bank")

    # legs
    y0 = y_top - 4.55
    legs = {}
    # The legs' node terminals share one Metal1 strap, which meets the node column at the first leg.
    strap = []
    for _, net, control_net, pitch in LEGS:
        unit = top.device("pmos", LEG, keeper_x, y0)
        if not strap:
            top.drop(unit.x(0), unit.y(0))
            reach("bank", unit.y(0))
        strap.append(unit.y(0))
        pad = pad_below(unit)
        top.gate_pad(unit, pad, cols["fb"])
        top.drop(cols["fb"], pad)
        reach("fb", pad)
        if control_net:
            switch = top.device("pmos", SWITCH, switch_x, y0)
            top.bar(unit, -1, switch, 0)
            top.drop(switch.x(-1), switch.y(-1))
            reach("vdd", switch.y(-1))
            x = top.gate_pad(switch, pad)
            top.rise(x, pad, pad + KN_TRACK)
            top.hwire("Metal2", 0, WIDTH, pad + KN_TRACK)
            kn_tracks[control_net] = pad + KN_TRACK
            if labelled:
                top.label("Metal2", 0.15 if control_net != "kn0" else 0.6, pad + KN_TRACK, control_net)
        if net == "vdd":
            top.hwire("Metal1", unit.x(-1), cols["vdd"], unit.y(-1), 0.21)
            top.drop(cols["vdd"], unit.y(-1))
            reach("vdd", unit.y(-1))
        elif net != "leg1":
            top.drop(unit.x(-1), unit.y(-1))
            legs.setdefault(net, []).append(unit.y(-1))
        y0 -= pitch
    for ys in legs.values():
        top.vwire("Metal3", cols["leg"], min(ys) - 0.145, max(ys) + 0.145)
    top.vwire("Metal1", cols["bank"], min(strap), max(strap), 0.21)

    # well tie, inside the well by 1.31 um so that the buried layer that the deck derives from the
    # well covers the tie's own and leaves no narrow step
    tap = top.device("ntap1", NTAP, cols["fb"] - 0.5, y0 - 0.15)
    top.rise(tap.x(0), tap.terms[0].center().y, tap.y(0))
    to_column(tap.x(0), tap.y(0), "vdd")
    # The node column is on Metal4, as over the array.
    for net, layer in (("bank", "Metal4"), ("fb", "Metal3")):
        low, high = spans[net]
        top.vwire(layer, cols[net], low - 0.145, high + 0.145)
    top.rect("NWell", keeper_x - 1.31, tap.activ.bottom - 1.31, switch_x + 0.81 + 0.31, y_top - 2.5 + 0.3 + 0.31)
    return spans, kn_tracks


def main():
    array()
    line = lower_periphery()

    bank_a_top = TOP + BANK_HEIGHT
    bank_b_top = bank_a_top + BANK_HEIGHT
    spans_a, kn_a = bank(bank_a_top, "a")
    spans_b, kn_b = bank(bank_b_top, "b")

    # port B's node column meets farb under its bank
    jog = bank_a_top + 0.4
    top.hwire("Metal2", COLUMNS["fara"] - 0.145, COLUMNS["farb"] + 0.145, jog)
    top.via2(COLUMNS["fara"], jog)
    top.via2(COLUMNS["farb"], jog)
    top.via3(COLUMNS["fara"], jog)
    top.vwire("Metal4", COLUMNS["fara"], jog - 0.145, spans_b["bank"][0])
    top.vwire("Metal3", COLUMNS["farb"], TOP - 0.4, jog + 0.145)
    for net, x in KN_JUMPERS.items():
        top.via2(x, kn_a[net])
        top.via2(x, kn_b[net])
        top.vwire("Metal3", x, kn_a[net], kn_b[net])

    # supply columns through both banks
    top.vwire("Metal3", COLUMNS["vss"], TOP, max(spans_a["vss"][1], spans_b["vss"][1]) + 0.145)
    top.vwire("Metal3", COLUMNS["vdd"], TOP, max(spans_a["vdd"][1], spans_b["vdd"][1]) + 0.145)

    # columns of the array, down to the periphery or the block's edge
    for net in ("wbl", "wblb", "vss", "vdd"):
        top.vwire("Metal3", COLUMNS[net], BOTTOM, 0)
        label_column(net, COLUMNS[net], BOTTOM + 0.15)

    # far nodes: Metal4 over the array, Metal3 in the periphery
    for net in ("ffa", "ffb"):
        top.vwire("Metal3", COLUMNS[net], line - 0.145, 0)
        label_column(net, COLUMNS[net], -0.25)
    for net in bitcell.UPPER:
        top.vwire("Metal3", COLUMNS[net], JOG - 0.145, 0.4)
        top.via3(COLUMNS[net], 0.15)
        label_column(net, COLUMNS[net], -0.25)
    top.via3(COLUMNS["farb"], TOP - 0.15)
    top.vwire("Metal4", COLUMNS["fara"], TOP - 0.4, spans_a["bank"][0])
    write("far_segment")


if __name__ == "__main__":
    main()
