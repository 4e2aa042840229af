import os
import sys
from pathlib import Path

TECH = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(TECH / "python"), str(TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# RULE VALUES, um
GRID = 0.005
VIA = 0.19
STUB = 0.21                  # Metal1 as wide as a via's landing, so no notch forms
WIRE = 0.2                   # Metal2 and Metal3
PAD = 0.3                    # poly and Metal1 gate pad
PAD_CLEAR = 0.2              # gate pad from a terminal's Metal1

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One cell of the layout, drawn in um at an offset."""

    def __init__(self, name, origin=(0.0, 0.0)):
        self.cell = layout.cell(name) or layout.create_cell(name)
        self.dx, self.dy = origin

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1 + self.dx, x2 + self.dx))
        y1, y2 = sorted((y1 + self.dy, y2 + self.dy))
        self.cell.shapes(LAYER[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, x, y, text):
        self.square(f"{layer}.pin", x, y, 0.2)
        at = db.DVector(snap(x + self.dx), snap(y + self.dy))
        self.cell.shapes(LAYER[f"{layer}.pin"]).insert(db.DText(text, db.DTrans(at)))

    def place(self, child, x, y, mirror=False):
        shift = db.DVector(snap(x + self.dx), snap(y + self.dy))
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, shift)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    # VIAS
    def via1(self, x, y):
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, STUB, 0.29)
        self.square("Metal2", x, y, 0.29, WIRE)

    def via2(self, x, y):
        self.square("Via2", x, y, VIA)
        self.square("Metal2", x, y, 0.29, WIRE)
        self.square("Metal3", x, y, WIRE, 0.29)

    def via3(self, x, y):
        self.square("Via3", x, y, VIA)
        self.square("Metal3", x, y, 0.29, 0.5)
        self.square("Metal4", x, y, WIRE, 0.29)

    def drop(self, x, y, low=False):
        """Via1 and Via2 stacked on a terminal, onto the Metal3 column above it.

        The Metal2 between them needs 0.144 um2. It spreads sideways, or hangs below the via (low)
        where a neighbour's landing sits beside it.
        """
        self.square("Via1", x, y, VIA)
        self.square("Via2", x, y, VIA)
        self.square("Metal1", x, y, 0.31, 0.3)
        if low:
            self.rect("Metal2", x - 0.145, y - 0.31, x + 0.145, y + 0.19)
        else:
            self.square("Metal2", x, y, 0.5, 0.29)
        self.square("Metal3", x, y, WIRE, 0.29)

    def rise(self, x, y1, y2):
        """Metal1 stub from a terminal or pad to a Metal2 track."""
        self.vwire("Metal1", x, min(y1, y2), max(y1, y2), STUB)
        self.via1(x, y2)

    # DEVICES
    def device(self, kind, params, x, y):
        return Device(self, kind, params, x, y)

    def gate_pad(self, device, y_pad, x=None):
        """Poly pad with its contact and Metal1 at y_pad, joined to the gate above or below the device."""
        poly = device.gates[0]
        x = poly.center().x if x is None else x
        neck = min(poly.width(), PAD) / 2
        if y_pad > poly.center().y:
            self.rect("GatPoly", x - neck, poly.top - 0.01, x + neck, y_pad)
        else:
            self.rect("GatPoly", x - neck, y_pad, x + neck, poly.bottom + 0.01)
        self.square("GatPoly", x, y_pad, PAD)
        self.square("Cont", x, y_pad, 0.16)
        self.square("Metal1", x, y_pad, PAD)
        return x

    def bridge(self, gates, y_pad):
        """Poly bar at y_pad joining the gates of two devices on one net, with one pad midway."""
        left, right = gates
        for poly in gates:
            self.rect("GatPoly", poly.left, poly.top - 0.01, poly.right, y_pad)
        self.rect("GatPoly", left.left, y_pad - PAD / 2, right.right, y_pad + PAD / 2)
        x = (left.center().x + right.center().x) / 2
        self.square("Cont", x, y_pad, 0.16)
        self.square("Metal1", x, y_pad, PAD)
        return x

    def bar(self, device_a, index_a, device_b, index_b):
        """Metal1 joint between two facing terminals on one line."""
        a, b = device_a.terms[index_a], device_b.terms[index_b]
        self.rect("Metal1", a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top))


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


def width_of(kind, params):
    return outline(pcell(kind, params)).width()


class Device:
    """A placed PCell, with its terminals (contact columns) and gates in the canvas's coordinates."""

    def __init__(self, canvas, kind, params, x, y):
        cell = pcell(kind, params)
        shift = db.DVector(snap(x), snap(y))
        canvas.place(cell, x, y)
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


def pad_below(device):
    return min(term.bottom for term in device.terms) - PAD_CLEAR - PAD / 2


def write(name):
    out = ROOT / f"build/gds/{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
