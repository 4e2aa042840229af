#!/usr/bin/env python3
import os
import sys
from pathlib import Path

TECH = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(TECH / "python"), str(TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/far_segment.gds"

# DEVICE SIZES: w, l, ng, by schematic name
SIZES = {
    "XMPQ": ("0.15u", "0.5u", "1"),     # bitcell, also XMPQB
    "XMNQ": ("0.15u", "0.13u", "1"),    # also XMNQS, XMNQB, XMNQBS
    "XMWA": ("0.3u", "0.13u", "1"),     # also XMWAS, XMWB, XMWBS
    "XMDA": ("0.3u", "0.13u", "1"),     # also XMDB
    "XMRA": ("0.3u", "0.13u", "1"),     # also XMRB
    "XMPCA": ("0.3u", "0.13u", "1"),    # far segment, also port B
    "XMFTA": ("1.2u", "0.13u", "1"),
    "XMSPA": ("1.2u", "0.13u", "1"),
    "XMFBP": ("0.3u", "0.3u", "1"),     # keeper bank
    "XMFBN": ("0.15u", "0.13u", "1"),
    "XMK": ("0.15u", "4u", "1"),        # every leg, XMK0 to XMK4D
    "XMS": ("0.3u", "0.13u", "1"),      # XMS1, XMS2, XMS4
}
NTAP = {"w": "1u", "l": "0.6u"}
PTAP = {"w": "0.3u", "l": "0.8u"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# RULE VALUES, um
GRID = 0.005
VIA = 0.19
STUB = 0.21                  # Metal1 as wide as a via's landing, so no notch forms
WIRE = 0.2                   # Metal2 and Metal3
TRACK = 0.41                 # Metal2 and Metal3 pitch
PAD = 0.3                    # poly and Metal1 gate pad
PAD_CLEAR = 0.2              # gate pad from a terminal's Metal1

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("far_segment")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(LAYER[layer]).insert(box)


def square(layer, x, y, width, height=None):
    height = width if height is None else height
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, x, y, text):
    square(f"{layer}.pin", x, y, 0.2)
    top.shapes(LAYER[f"{layer}.pin"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# VIAS
def via1(x, y):
    square("Via1", x, y, VIA)
    square("Metal1", x, y, STUB, 0.29)
    square("Metal2", x, y, 0.29, WIRE)


def via2(x, y):
    square("Via2", x, y, VIA)
    square("Metal2", x, y, 0.29, WIRE)
    square("Metal3", x, y, WIRE, 0.29)


def drop(x, y, wide=False):
    """Via1 and Via2 stacked on a terminal, onto the Metal3 column above it.

    The Metal2 between them needs 0.144 um2. It hangs below the via, or spreads sideways (wide) where a
    gate track runs just under the line.
    """
    square("Via1", x, y, VIA)
    square("Via2", x, y, VIA)
    square("Metal1", x, y, 0.31, 0.3)
    if wide:
        square("Metal2", x, y, 0.5, 0.29)
    else:
        rect("Metal2", x - 0.145, y - 0.31, x + 0.145, y + 0.19)
    square("Metal3", x, y, WIRE, 0.29)


# DEVICES
_pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    return _pcells[key]


def boxes(cell, layer):
    found = []
    for item in cell.begin_shapes_rec(layout.layer(*LAYERS[layer])):
        if not item.shape().is_text():
            found.append(item.shape().dbox.transformed(item.dtrans()))
    return found


def outline(cell):
    activ = db.DBox()
    for box in boxes(cell, "Activ"):
        activ += box
    return activ


class Device:
    """A placed PCell, with its terminals (contact columns) and gates in block coordinates."""

    def __init__(self, kind, params, x, y):
        cell = pcell(kind, params)
        shift = db.DVector(snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        self.activ = outline(cell).moved(shift)
        columns = {}
        for box in boxes(cell, "Cont"):
            columns.setdefault(round(box.center().x, 3), []).append(box.moved(shift))
        metal = [box.moved(shift) for box in boxes(cell, "Metal1")]
        self.terms = []
        for key in sorted(columns):
            m1 = db.DBox()
            for box in metal:
                if any(box.contains(cut.center()) for cut in columns[key]):
                    m1 += box
            self.terms.append(m1)
        gates = {round(box.center().x, 3): box.moved(shift) for box in boxes(cell, "GatPoly")}
        self.gates = [gates[key] for key in sorted(gates)]

    def x(self, index):
        return self.terms[index].center().x

    def y(self, index=0):
        return self.terms[index].center().y


def mos_params(name):
    w, l, ng = SIZES[name]
    return {"w": w, "l": l, "ng": ng}


def mos(name, x, y, pmos=False):
    return Device("pmos" if pmos else "nmos", mos_params(name), x, y)


def width_of(name, pmos=False):
    return outline(pcell("pmos" if pmos else "nmos", mos_params(name))).width()


def gate_pad(device, y_pad, x=None):
    """Poly pad with its contact and Metal1 at y_pad, joined to the gate above or below the device."""
    poly = device.gates[0]
    x = poly.center().x if x is None else x
    neck = min(poly.width(), PAD) / 2
    if y_pad > poly.center().y:
        rect("GatPoly", x - neck, poly.top - 0.01, x + neck, y_pad)
    else:
        rect("GatPoly", x - neck, y_pad, x + neck, poly.bottom + 0.01)
    square("GatPoly", x, y_pad, PAD)
    square("Cont", x, y_pad, 0.16)
    square("Metal1", x, y_pad, PAD)
    return x


def pad_below(device):
    return min(term.bottom for term in device.terms) - PAD_CLEAR - PAD / 2


def bar(device_a, index_a, device_b, index_b):
    """Metal1 joint between two facing terminals on one line."""
    a, b = device_a.terms[index_a], device_b.terms[index_b]
    rect("Metal1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))


def rise(x, y1, y2):
    """Metal1 stub from a terminal or pad to a Metal2 track."""
    vwire("Metal1", x, min(y1, y2), max(y1, y2), STUB)
    via1(x, y2)


# BITCELL ROWS
# One register per row, on one line: port A's read stack, the write stack and storage pull-downs of q,
# the substrate tie, their mirror for qb and port B's read stack, then both pull-ups and the well tie
# in the well strip. Gate pads sit above the line, under the Metal2 tracks of the row.
ROW_PITCH = 2.8
ROW = [  # device, size, pmos, Activ gap to the next device
    ("MRA", "XMRA", False, 0.3), ("MDA", "XMDA", False, 0.45), ("MWA", "XMWA", False, 0.3),
    ("MWAS", "XMWA", False, 0.45), ("MNQ", "XMNQ", False, 0.3), ("MNQS", "XMNQ", False, 0.8),
    ("MNQBS", "XMNQ", False, 0.3), ("MNQB", "XMNQ", False, 0.45), ("MWBS", "XMWA", False, 0.3),
    ("MWB", "XMWA", False, 0.45), ("MDB", "XMDA", False, 0.3), ("MRB", "XMRA", False, 1.0),
    ("MPQ", "XMPQ", True, 1.7), ("MPQB", "XMPQ", True, 0.0),
]
GATES = {"MRA": "rwla", "MDA": "q", "MWA": "wwl", "MWAS": "wwl", "MNQ": "qb", "MNQS": "qb", "MNQBS": "q",
         "MNQB": "q", "MWBS": "wwl", "MWB": "wwl", "MDB": "q", "MRB": "rwlb", "MPQ": "qb", "MPQB": "q"}
JOINTS = [("MRA", "MDA"), ("MWA", "MWAS"), ("MWAS", "MNQ"), ("MNQ", "MNQS"), ("MNQS", "MNQBS"),
          ("MNQBS", "MNQB"), ("MNQB", "MWBS"), ("MWBS", "MWB"), ("MDB", "MRB"), ("MPQ", "MPQB")]
PAD_Y = 0.65                 # gate pad centre above the line, also the q track
TRACKS = {"q": PAD_Y, "qb": PAD_Y + TRACK, "wwl": PAD_Y + 2 * TRACK, "rwla": PAD_Y + 3 * TRACK,
          "rwlb": PAD_Y + 4 * TRACK}


def row_plan():
    plan, x = {}, 0.0
    for name, size, pmos, gap in ROW:
        plan[name] = x
        x += width_of(size, pmos) + gap
    plan["end"] = x - ROW[-1][3]
    return plan


PLAN = row_plan()
BLOCK_LEFT = -0.6
BLOCK_RIGHT = PLAN["end"] + 0.9


def bitcell_row(y0, register):
    cell = {name: mos(size, PLAN[name], y0, pmos) for name, size, pmos, _ in ROW}
    for left, right in JOINTS:
        bar(cell[left], -1, cell[right], 0)
    ptap_x = (cell["MNQS"].activ.right + cell["MNQBS"].activ.left) / 2
    Device("ptap1", PTAP, ptap_x - 0.15, y0 - 0.25)
    ntap_x = (cell["MPQ"].activ.right + cell["MPQB"].activ.left) / 2
    Device("ntap1", NTAP, ntap_x - 0.5, y0 - 0.15)

    # terminals on the columns
    line = cell["MRA"].y()
    columns = {"ffa": cell["MRA"].x(0), "fara": cell["MDA"].x(-1), "wbl": cell["MWA"].x(0),
               "vss": ptap_x, "wblb": cell["MWB"].x(-1), "farb": cell["MDB"].x(0),
               "ffb": cell["MRB"].x(-1), "vdd": ntap_x}
    for x in columns.values():
        drop(x, line)

    # gates and tracks
    pad = y0 + PAD_Y
    reach = {net: [] for net in TRACKS}
    for name, net in GATES.items():
        x = gate_pad(cell[name], pad)
        if TRACKS[net] > PAD_Y:
            rise(x, pad, y0 + TRACKS[net])
        else:
            via1(x, pad)
        reach[net].append(x)
    q_joint = (cell["MWAS"].terms[-1].right + cell["MNQ"].terms[0].left) / 2
    qb_joint = (cell["MNQB"].terms[-1].right + cell["MWBS"].terms[0].left) / 2
    q_pullup = cell["MPQ"].x(0) - 0.5
    qb_pullup = cell["MPQB"].x(-1) + 0.5
    hwire("Metal1", q_pullup - STUB / 2, cell["MPQ"].x(0), line, STUB)
    hwire("Metal1", cell["MPQB"].x(-1), qb_pullup + STUB / 2, line, STUB)
    for net, x in (("q", q_joint), ("q", q_pullup), ("qb", qb_joint), ("qb", qb_pullup)):
        rise(x, line - STUB / 2, y0 + TRACKS[net])
        reach[net].append(x)
    for net in ("q", "qb"):
        hwire("Metal2", min(reach[net]) - 0.145, max(reach[net]) + 0.145, y0 + TRACKS[net])
    for net in ("wwl", "rwla", "rwlb"):
        hwire("Metal2", BLOCK_LEFT, BLOCK_RIGHT, y0 + TRACKS[net])
        label("Metal2", BLOCK_LEFT + 0.15, y0 + TRACKS[net], f"{net}{register}")
    well = (cell["MPQ"].activ.left - 0.31, cell["MPQB"].activ.right + 0.31)
    return columns, well


# PERIPHERY
# Each port's devices stand below the rows in lines. Gate pads sit below a line and reach a Metal2
# track at the pad or one pitch lower; terminals rise to Metal2 tracks above the line or drop onto a
# Metal3 column. Every leg of a keeper bank is the same unit in the same orientation, one to a line,
# with its node terminal on the far node column and its gate on the feedback column.
LINE_N1 = -2.5               # foot and split devices
LINE_N2 = -4.65              # feedback pull-down and substrate tie
LINE_P1 = -6.15              # precharge and feedback pull-up
LEGS = [  # leg, its net, its leg switch and control, pitch to the next line
    ("XMK0", "vdd", None, 1.2), ("XMK1", "leg1", "kn0", 1.6), ("XMK2A", "leg2", "kn1", 1.6),
    ("XMK2B", "leg2", None, 1.2), ("XMK4A", "leg4", "kn2", 1.6), ("XMK4B", "leg4", None, 1.2),
    ("XMK4C", "leg4", None, 1.2), ("XMK4D", "leg4", None, 1.2),
]
LINE_K0 = LINE_P1 - 2.05
ABOVE = (0.3, 0.3 + TRACK)   # Metal2 tracks over a line's Metal1
BELOW = -TRACK               # second gate track under the pads
KN_TRACK = -0.62             # leg control, clear of the feedback drop under the pad
FAR_B = 9.65                 # port B's bank column, clear of the columns that end at its split device


def pad_row(devices):
    return min(pad_below(device) for device in devices)


def periphery(port, columns, edge):
    """One port's far precharge, foot, split device and keeper bank."""
    far, foot, read = f"far{port}", f"ff{port}", f"rbl{port}"
    cols = dict(columns)
    spans = {}

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    def control(x, y, net):
        end = BLOCK_LEFT if edge < 0 else BLOCK_RIGHT
        hwire("Metal2", min(x, end), max(x, end), y)
        label("Metal2", end - edge * 0.15, y, net)

    def to_column(x, y, net):
        hwire("Metal2", min(x, cols[net]) - 0.145, max(x, cols[net]) + 0.145, y)
        via2(cols[net], y)
        reach(net, y)

    # foot and split device, the split's near terminal on a stub of its own
    y0 = LINE_N1
    foot_device = mos("XMFTA", cols[foot] - 0.15, y0)
    split = mos("XMSPA", cols[far] - 0.15, y0)
    drop(foot_device.x(0), foot_device.y(0))
    reach(foot, foot_device.y(0))
    drop(split.x(0), split.y(0))
    reach(far, split.y(0))
    drop(split.x(-1), split.y(-1))
    vwire("Metal3", split.x(-1), split.y(-1) - 0.145, split.y(-1) + 0.65)
    label("Metal3", split.x(-1), split.y(-1), read)
    line_top = foot_device.activ.top
    rise(foot_device.x(-1), foot_device.terms[-1].top, line_top + ABOVE[0])
    to_column(foot_device.x(-1), line_top + ABOVE[0], "vss")
    pad = pad_row([foot_device, split])
    x = gate_pad(foot_device, pad)
    via1(x, pad)
    control(x, pad, f"footf{port}")
    x = gate_pad(split, pad)
    rise(x, pad, pad + BELOW)
    control(x, pad + BELOW, f"split{port}")

    # cells' column to the bank
    # Port A's bank column lies under the split's near terminal, so the two meet below the gate pads.
    if port == "a":
        cols["bank"], join = split.x(-1), pad
    else:
        cols["bank"], join = FAR_B, line_top + ABOVE[1]
    hwire("Metal2", min(cols[far], cols["bank"]) - 0.145, max(cols[far], cols["bank"]) + 0.145, join)
    via2(cols[far], join)
    via2(cols["bank"], join)
    reach(far, join)
    reach("bank", join)
    keeper_x = cols["bank"] - 0.15
    cols["fb"] = keeper_x + width_of("XMK", True) / 2
    cols["leg"] = keeper_x + width_of("XMK", True) - 0.15
    switch_x = keeper_x + width_of("XMK", True) + 0.3
    cols["vdd_bank"] = switch_x + width_of("XMS", True) - 0.15

    # feedback pull-down and substrate tie
    y0 = LINE_N2
    pull_down = mos("XMFBN", cols["fb"] - 0.15, y0)
    tap = Device("ptap1", PTAP, pull_down.activ.right + 0.3, y0 - 0.25)
    bar(pull_down, -1, tap, 0)
    drop(pull_down.x(0), pull_down.y(0), wide=True)
    reach("fb", pull_down.y(0))
    rise(tap.x(0), tap.terms[0].bottom, y0 + 0.9)
    to_column(tap.x(0), y0 + 0.9, "vss")
    pad = pad_row([pull_down])
    x = gate_pad(pull_down, pad)
    via1(x, pad)
    to_column(x, pad, "bank")

    # precharge and feedback pull-up
    y0 = LINE_P1
    precharge = mos("XMPCA", cols["bank"] - 0.15, y0, pmos=True)
    pull_up = Device("pmos", mos_params("XMFBP"), cols["fb"] - 0.15, y0)
    drop(precharge.x(0), precharge.y(0), wide=True)
    drop(pull_up.x(0), pull_up.y(0), wide=True)
    top_track = y0 + 0.3 + ABOVE[0] + 0.05
    for device in (precharge, pull_up):
        rise(device.x(-1), device.terms[-1].top, top_track)
    hwire("Metal2", precharge.x(-1) - 0.145, cols["vdd_bank"] + 0.145, top_track)
    via2(cols["vdd_bank"], top_track)
    reach("vdd_bank", top_track)
    pad = pad_row([precharge, pull_up])
    x = gate_pad(precharge, pad)
    rise(x, pad, pad + BELOW)
    control(x, pad + BELOW, f"pref{port}_n")
    x = gate_pad(pull_up, pad)
    via1(x, pad)
    to_column(x, pad, "bank")

    # keeper legs
    y0 = LINE_K0
    legs = {}
    for _, net, control_net, pitch in LEGS:
        unit = mos("XMK", keeper_x, y0, pmos=True)
        drop(unit.x(0), unit.y(0))
        reach("bank", unit.y(0))
        pad = pad_below(unit)
        gate_pad(unit, pad, cols["fb"])
        drop(cols["fb"], pad)
        reach("fb", pad)
        if control_net:
            switch = mos("XMS", switch_x, y0, pmos=True)
            bar(unit, -1, switch, 0)
            drop(switch.x(-1), switch.y(-1))
            reach("vdd_bank", switch.y(-1))
            x = gate_pad(switch, pad)
            rise(x, pad, pad + KN_TRACK)
            if port == "a":
                hwire("Metal2", BLOCK_LEFT, BLOCK_RIGHT, pad + KN_TRACK)
                label("Metal2", BLOCK_LEFT + 0.15, pad + KN_TRACK, control_net)
        if net == "vdd":
            hwire("Metal1", unit.x(-1), cols["vdd_bank"], unit.y(-1), STUB)
            drop(cols["vdd_bank"], unit.y(-1))
            reach("vdd_bank", unit.y(-1))
        elif net != "leg1":
            drop(unit.x(-1), unit.y(-1))
            legs.setdefault(net, []).append(unit.y(-1))
        y0 -= pitch
    for ys in legs.values():
        vwire("Metal3", cols["leg"], min(ys) - 0.145, max(ys) + 0.145)

    # well tie, on the bank's supply column
    tap = Device("ntap1", NTAP, cols["vdd_bank"] - 0.5, y0 - 0.15)
    drop(cols["vdd_bank"], tap.y(0))
    reach("vdd_bank", tap.y(0))
    for net in ("bank", "fb", "vdd_bank"):
        low, high = spans[net]
        vwire("Metal3", cols[net], low - 0.145, high + 0.145)
    label("Metal3", cols["bank"], spans["bank"][0], far)
    # The well reaches 1.31 um past the tie, so that the buried layer that the deck derives from it
    # covers the tie's own and leaves no narrow step.
    well = (keeper_x - 0.31, tap.activ.right + 1.31, tap.activ.bottom - 1.31, LINE_P1 + 0.3 + 0.31)
    return cols, spans, tap.y(0), well


# BLOCK
def main():
    rows = [bitcell_row(r * ROW_PITCH, 4 + r) for r in range(12)]
    columns, strip = rows[0]
    top_line = (len(rows) - 1) * ROW_PITCH + 0.15
    lowest = {}
    wells = []
    for port, edge in (("a", -1), ("b", 1)):
        _, spans, rail, well = periphery(port, columns, edge)
        wells.append(well)
        for net, (low, _) in spans.items():
            lowest[net] = min(lowest.get(net, low), low)

    # columns of the rows, down to where the periphery meets them
    for net, x in columns.items():
        if net == "vdd":
            low = rail
            via2(x, rail)
        else:
            low = min(lowest.get(net, 0.15), 0.15)
            label("Metal3", x, top_line, net)
        vwire("Metal3", x, low - 0.145, top_line + 0.145)
    hwire("Metal2", BLOCK_LEFT, BLOCK_RIGHT, rail)
    label("Metal2", BLOCK_LEFT + 0.15, rail, "vdd")

    # wells
    rect("NWell", strip[0], -0.5, strip[1], top_line + 0.65)
    rect("NWell", min(w[0] for w in wells), min(w[2] for w in wells), max(w[1] for w in wells),
         max(w[3] for w in wells))

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))


if __name__ == "__main__":
    main()
