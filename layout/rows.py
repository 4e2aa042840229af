import os
import sys
from pathlib import Path

TECH = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(TECH / "python"), str(TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# RULE VALUES, um
GRID = 0.005
VIA = 0.19
STUB = 0.21                  # Metal1 as wide as a via's landing, so no notch forms
WIRE = 0.2                   # Metal2 and Metal3
TRACK = 0.41                 # Metal2 and Metal3 pitch
SPACE = 0.21                 # Metal2 and Metal3 spacing
LANDING = 0.29               # a via's landing along its wire
MIN_WIRE = 0.75              # Metal2 length that holds 0.144 um2
PAD = 0.3                    # poly and Metal1 gate pad
GAP = 0.55                   # from one row's outermost track to the next row's
EDGE = 0.5                   # outermost tracks to the block's top and bottom edges
WELL = 0.31                  # NWell around pmos Activ
PSD_SPACE = 0.31             # pSD spacing
JOIN = 0.45                  # largest Activ gap that a Metal1 bar bridges


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """A placed PCell, with its terminals (contact columns) and gates in block coordinates."""

    def __init__(self, block, kind, params, x, y):
        cell = block.pcell(kind, params)
        shift = db.DVector(snap(x), snap(y))
        block.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        self.kind = kind
        self.activ = block.outline(cell).moved(shift)
        columns = {}
        for box in block.boxes(cell, "Cont"):
            columns.setdefault(round(box.center().x, 3), []).append(box.moved(shift))
        metal = [box.moved(shift) for box in block.boxes(cell, "Metal1")]
        self.terms = []
        for key in sorted(columns):
            m1 = db.DBox()
            for box in metal:
                if any(box.contains(cut.center()) for cut in columns[key]):
                    m1 += box
            self.terms.append(m1)
        gates = {round(box.center().x, 3): box.moved(shift) for box in block.boxes(cell, "GatPoly")}
        self.gates = [gates[key] for key in sorted(gates)]
        self.implant = db.DBox()
        for box in block.boxes(cell, "pSD"):
            self.implant += box.moved(shift)

    def x(self, index):
        return self.terms[index].center().x


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self._pcells = {}

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[layer]).insert(box)

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, x, y, text):
        self.square(f"{layer}.pin", x, y, 0.2)
        self.top.shapes(self.layer[f"{layer}.pin"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via1(self, x, y):
        self.square("Via1", x, y, VIA)
        self.square("Metal1", x, y, STUB, LANDING)
        self.square("Metal2", x, y, LANDING, WIRE)

    def via2(self, x, y):
        self.square("Via2", x, y, VIA)
        self.square("Metal2", x, y, LANDING, WIRE)
        self.square("Metal3", x, y, WIRE, LANDING)

    # DEVICES
    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self._pcells:
            self._pcells[key] = self.layout.create_cell(kind, "SG13_dev", dict(params))
        return self._pcells[key]

    def boxes(self, cell, layer):
        found = []
        for item in cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])):
            if not item.shape().is_text():
                found.append(item.shape().dbox.transformed(item.dtrans()))
        return found

    def outline(self, cell):
        activ = db.DBox()
        for box in self.boxes(cell, "Activ"):
            activ += box
        return activ

    def gate_pad(self, device, y_pad, finger=0):
        """Poly pad with its contact and Metal1 at y_pad, joined to the gate above or below it."""
        poly = device.gates[finger]
        x = poly.center().x
        neck = min(poly.width(), PAD) / 2
        if y_pad < poly.center().y:
            self.rect("GatPoly", x - neck, y_pad, x + neck, poly.bottom + 0.01)
        else:
            self.rect("GatPoly", x - neck, poly.top - 0.01, x + neck, y_pad)
        self.square("GatPoly", x, y_pad, PAD)
        self.square("Cont", x, y_pad, 0.16)
        self.square("Metal1", x, y_pad, PAD)
        return x

    def bar(self, a, b):
        """Metal1 joint between a's right terminal and b's left one."""
        left, right = a.terms[-1], b.terms[0]
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        if top - bottom < WIRE:
            middle = (top + bottom) / 2
            bottom, top = middle - WIRE / 2, middle + WIRE / 2
        self.rect("Metal1", left.left, bottom, right.right, top)

    def track(self, xs, y):
        """Metal2 along y through every x, at least long enough for its area."""
        x1, x2 = min(xs) - LANDING / 2, max(xs) + LANDING / 2
        if x2 - x1 < MIN_WIRE:
            middle = (x1 + x2) / 2
            x1, x2 = middle - MIN_WIRE / 2, middle + MIN_WIRE / 2
            if x1 < 0:
                x1, x2 = min(xs) - LANDING / 2, min(xs) - LANDING / 2 + MIN_WIRE
        self.hwire("Metal2", x1, x2, y)
        return x1, x2

    def stub(self, x, y1, y2):
        """Metal1 from a terminal or pad to a Metal2 track, with its via."""
        self.vwire("Metal1", x, min(y1, y2), max(y1, y2), STUB)
        self.via1(x, y2)

    def write(self):
        path = ROOT / f"build/gds/{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def implants(block, devices):
    """One pSD rectangle over each group of neighbouring pmos devices.

    The implants of neighbouring devices of unequal widths would otherwise leave a notch.
    """
    groups = []
    for device in sorted(devices, key=lambda d: d.activ.left):
        if device.kind != "pmos":
            continue
        if groups and device.implant.left - groups[-1].right < PSD_SPACE:
            groups[-1] += device.implant
        else:
            groups.append(device.implant.dup())
    for box in groups:
        block.rect("pSD", box.left, box.bottom, box.right, box.top)


def offsets(block, kind, params):
    """Terminal and gate centres of a PCell, from its origin."""
    cell = block.pcell(kind, params)
    terms = sorted({round(box.center().x, 3) for box in block.boxes(cell, "Cont")})
    gates = sorted({round(box.center().x, 3) for box in block.boxes(cell, "GatPoly")})
    return terms, gates


def mos(kind, w, l, ng="1"):
    return kind, {"w": w, "l": l, "ng": ng}


NTAP = ("ntap1", {"w": "1u", "l": "0.6u"})
PTAP = ("ptap1", {"w": "0.3u", "l": "0.8u"})


# CELL ROWS
# A row of pmos over a row of nmos, for the stages whose wiring sets a block's speed. Drains meet
# across the channel between the rows on Metal1 strips, shared gates are joined by poly with their
# pads in the channel, and sources reach rails outside the rows. Gates that are not shared have
# pads outside, beyond the rails.
CHANNEL = 1.2
RAIL = 0.35                  # rail from the tallest device of its row
PAD_OUT = 0.5                # outer gate pads from their rail
LEVEL = 0.35                 # channel levels from the rows
SHARED_M1 = 0.45             # Metal1 of a shared terminal, 0.09 um2 at a stub's width


def outer_tracks(row):
    """Outer tracks below the nmos rail and above the pmos rail, {"n": {net: track}, "p": {...}}."""
    outer = row.get("outer", {})
    return {side: outer.get(side, {}) for side in ("n", "p")}


def outer_span(tracks):
    count = max(tracks.values(), default=-1) + 1
    return (count - 1) * TRACK + PAD_OUT if count else 0.0


def row_height(row):
    spans = sum(outer_span(tracks) for tracks in outer_tracks(row).values())
    return spans + 2 * RAIL + row["n_high"] + row.get("channel", CHANNEL) + row["p_high"]


def place_after(block, previous, kind, params, gap):
    """Left edge of a device after previous: gap beyond its Activ, or on its last terminal for "share"."""
    if gap == "share":
        terms, _ = offsets(block, kind, params)
        return previous.x(-1) - terms[0]
    return previous.activ.right + gap


def cell_row(block, row, x0, y0, columns, width=10.0):
    """Draw the row from its nmos row's left edge x0 and bottom y0; return {net: ys} on columns.

    row: "n" [(name, size, terminals, gate, gap after or "share")], "p" [(name, size, terminals,
    gate, placement, gap after)] with placement (nmos partner, its terminal, own terminal) that
    puts the two terminals on one x, ("share", pmos) that puts the own last terminal on that pmos's
    first, ("x", left edge) or None for after the previous pmos; "strips" [net or (net, nmos)],
    "shared" [(device names, level, pad)] with pad ("between", a, b), ("offset", dx), ("at", x) or
    ("none",), "jumpers" [(net, level)] on Metal1, "stubs" [(device, terminal, level)] from a
    terminal into the channel, "bridges" [(net, level, points)] on Metal2 through points
    ("strip", net), ("pad", net), ("stub", device) or ("column", net), "outer" {"n" or "p":
    {net: track}}, "side" {net: "n" or "p"} for an outer track that crosses the block, "leave"
    {net: "pad" or a level}, "channel" and "levels" {name: height above the nmos row} for a row of
    its own channel, "well_to_sides" for a well across the whole width, and the heights of the tallest nmos and pmos, "n_high" and "p_high".
    """
    outer = outer_tracks(row)
    channel = row.get("channel", CHANNEL)
    vss_rail = y0 + outer_span(outer["n"])
    n_top = vss_rail + RAIL + row["n_high"]
    p_bottom = n_top + channel
    vdd_rail = p_bottom + row["p_high"] + RAIL
    pad_y = {"n": vss_rail - PAD_OUT, "p": vdd_rail + PAD_OUT}
    levels = {"low": n_top + LEVEL, "high": p_bottom - LEVEL}
    levels.update({name: n_top + height for name, height in row.get("levels", {}).items()})
    reach = {}

    # nmos, tops on one line
    devices = {}
    row_n, x = [], x0
    for name, (kind, params), nets, gate, gap in row["n"]:
        if row_n and row_n[-1].gap == "share":
            x = place_after(block, row_n[-1], kind, params, "share")
        height = block.outline(block.pcell(kind, params)).height()
        device = Device(block, kind, params, x, n_top - height)
        if kind == "ptap1":
            device.terms = [device.terms[0]]
        device.nets, device.gate, device.gap = nets, gate, gap
        devices[name] = device
        row_n.append(device)
        if gap != "share":
            x = place_after(block, device, kind, params, gap)

    # pmos, bottoms on one line, each placed as its entry says
    row_p = []
    for name, (kind, params), nets, gate, partner, gap in row["p"]:
        terms, _ = offsets(block, kind, params)
        if partner is None:
            x = row_p[-1].activ.right + row_p[-1].gap
        elif partner[0] == "x":
            x = partner[1]
        elif partner[0] == "share":
            x = devices[partner[1]].x(0) - terms[-1]
        else:
            x = devices[partner[0]].x(partner[1]) - terms[partner[2]]
        device = Device(block, kind, params, x, p_bottom)
        if kind == "ntap1":
            device.terms = [device.terms[len(device.terms) // 2]]
        device.nets, device.gate, device.gap = nets, gate, gap
        devices[name] = device
        row_p.append(device)
    row_p.sort(key=lambda device: device.activ.left)
    for left, right in zip(row_p, row_p[1:]):
        shared = abs(left.x(-1) - right.x(0)) < 0.001 and left.nets[-1] == right.nets[0]
        if not shared and right.activ.left - left.activ.right < 0.3 - 1e-6:
            raise SystemExit(f"{block.name}: pmos at {right.activ.left:.3f} overlaps its neighbour")
    implants(block, row_p)

    # shared terminals, their Metal1 grown away from the channel to the minimum area
    for device in row_n:
        if device.gap == "share":
            term = device.terms[-1]
            block.vwire("Metal1", term.center().x, term.top - SHARED_M1, term.top, STUB)
    for name, _, _, _, partner, _ in row["p"]:
        if partner and partner[0] == "share":
            term = devices[name].terms[-1]
            block.vwire("Metal1", term.center().x, term.bottom, term.bottom + SHARED_M1, STUB)

    # bars within each row
    for devices_in_row in (row_n, row_p):
        for left, right in zip(devices_in_row, devices_in_row[1:]):
            if left.activ.right + JOIN >= right.activ.left and left.nets[-1] == right.nets[0]:
                block.bar(left, right)

    # drains across the channel, each strip on its nmos terminal's x
    strips = {}
    for entry in row["strips"]:
        net, only = (entry, None) if isinstance(entry, str) else entry
        lower = [d.terms[i] for d in row_n for i, n in enumerate(d.nets)
                 if n == net and (only is None or d is devices[only])]
        upper = [d.terms[i] for d in row_p for i, n in enumerate(d.nets) if n == net]
        a = min(lower, key=lambda term: min(abs(term.center().x - other.center().x) for other in upper))
        b = min(upper, key=lambda term: abs(term.center().x - a.center().x))
        if abs(a.center().x - b.center().x) > 0.1:
            raise SystemExit(f"{block.name}: the {net} drains do not meet")
        x1 = min(a.center().x, b.center().x) - 0.1
        x2 = max(a.center().x, b.center().x) + 0.1
        block.rect("Metal1", x1, a.top - 0.1, x2, b.bottom + 0.1)
        strips[net] = a.center().x

    # shared gates, joined by poly at their level
    pads = {}
    for names, level, (how, *where) in row["shared"]:
        y = levels[level]
        gates = [poly for name in names for poly in devices[name].gates]
        for poly in gates:
            neck = min(poly.width(), PAD) / 2
            x = poly.center().x
            block.rect("GatPoly", x - neck, min(poly.top - 0.01, y), x + neck, max(poly.bottom + 0.01, y))
        if how == "none":
            xs = [poly.center().x for poly in gates]
            block.rect("GatPoly", min(xs) - neck, y - neck, max(xs) + neck, y + neck)
            continue
        if how == "between":
            x = sum(devices[name].gates[0].center().x for name in where) / 2
        elif how == "at":
            x = where[0]
        else:
            x = sum(poly.center().x for poly in gates) / len(gates) + where[0]
        x = snap(x)
        xs = [poly.center().x for poly in gates] + [x]
        block.rect("GatPoly", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
        block.square("Cont", x, y, 0.16)
        block.square("Metal1", x, y, PAD)
        pads.setdefault(devices[names[0]].gate, []).append((x, y))

    # strips to pads on Metal1
    for net, level in row.get("jumpers", ()):
        y = levels[level]
        xs = [strips[net]] + [x for x, py in pads[net] if py == y]
        block.hwire("Metal1", min(xs), max(xs), y, WIRE)

    # terminals into the channel
    stubs = {}
    for name, index, level in row.get("stubs", ()):
        term = devices[name].terms[index]
        start = term.top - STUB / 2 if devices[name] in row_n else term.bottom + STUB / 2
        block.stub(term.center().x, start, levels[level])
        stubs[name] = term.center().x

    # Metal2 across the channel
    for net, level, points in row.get("bridges", ()):
        y = levels[level]
        xs = []
        for kind, key in points:
            if kind == "column":
                xs.append(columns[key])
                block.via2(columns[key], y)
                reach.setdefault(key, []).append(y)
                continue
            x = {"strip": lambda: strips[key], "stub": lambda: stubs[key],
                 "pad": lambda: next(px for px, py in pads[key] if py == y)}[kind]()
            if kind != "stub":
                block.via1(x, y)
            xs.append(x)
        block.track(xs, y)

    # nets that leave the row on their columns, from a pad or a strip
    levels["strip"] = (levels["low"] + levels["high"]) / 2
    for net, where in row.get("leave", {}).items():
        if where == "pad":
            x, y = pads[net][0]
        else:
            x, y = strips[net], levels[where]
        block.via1(x, y)
        block.track([x, columns[net]], y)
        block.via2(columns[net], y)
        reach.setdefault(net, []).append(y)

    # rails
    for net, rail, devices_in_row, down in (("vss", vss_rail, row_n, True), ("vdd", vdd_rail, row_p, False)):
        xs = [columns[net]]
        for device in devices_in_row:
            for term, term_net in zip(device.terms, device.nets):
                if term_net == net:
                    start = term.bottom + STUB / 2 if down else term.top - STUB / 2
                    block.stub(term.center().x, start, rail)
                    xs.append(term.center().x)
        block.track(xs, rail)
        block.via2(columns[net], rail)
        reach.setdefault(net, []).append(rail)

    # outer gate pads and their tracks
    for side, devices_in_row, sign in (("n", row_n, -1), ("p", row_p, 1)):
        tracks = outer[side]
        found = {}
        for device in devices_in_row:
            if device.gate in tracks:
                found.setdefault(device.gate, []).append(block.gate_pad(device, pad_y[side]))
        for net, xs in found.items():
            y = pad_y[side] + sign * tracks[net] * TRACK
            for x in xs:
                if tracks[net]:
                    block.stub(x, pad_y[side], y)
                else:
                    block.via1(x, y)
            if net in columns:
                xs.append(columns[net])
                block.via2(columns[net], y)
                reach.setdefault(net, []).append(y)
            if row.get("side", {}).get(net) == side:
                xs += [LANDING / 2, width - LANDING / 2]
                block.label("Metal2", 0.15, y, net)
            block.track(xs, y)

    # well over the pmos row
    # A well that comes within half its spacing of a side runs on to it, so that the wells of
    # abutting blocks merge.
    left = min(d.activ.left for d in row_p) - WELL
    right = max(d.activ.right for d in row_p) + WELL
    left = 0.0 if left < WELL else left
    right = width if right > width - WELL else right
    if row.get("well_to_sides"):
        left, right = 0.0, width
    block.rect("NWell", left, p_bottom - WELL, right, p_bottom + row["p_high"] + WELL)
    return reach


# BLOCK
def stack(block, rows, columns, top_pins, bottom_pins=(), width=10.0):
    """Stack the cell rows, (row, nmos left edge) from the top down, and draw the Metal3 columns.

    Return the top edge. Each column runs through every row that it meets, and on to the top edge
    for top_pins and to the bottom edge for bottom_pins.
    """
    y = EDGE
    reach = {}
    for row, x0 in reversed(rows):
        for net, ys in cell_row(block, row, x0, y, columns, width).items():
            reach.setdefault(net, []).extend(ys)
        y += row_height(row) + GAP
    top_edge = y - GAP + EDGE

    bars = {}
    for net, x in columns.items():
        ys = reach.get(net, [])
        if not ys:
            raise SystemExit(f"{block.name}: column {net} meets no row")
        low, high = min(ys) - LANDING / 2, max(ys) + LANDING / 2
        if net in top_pins:
            high = top_edge
            block.label("Metal3", x, top_edge - 0.15, net)
        if net in bottom_pins:
            low = 0.0
            block.label("Metal3", x, 0.15, net)
        low = min(low, high - MIN_WIRE)
        block.vwire("Metal3", x, low, high)
        bars[net] = (x, low, high)
    for net_a, (xa, la, ha) in bars.items():
        for net_b, (xb, lb, hb) in bars.items():
            if net_a < net_b and abs(xa - xb) < WIRE + SPACE and la < hb and lb < ha:
                raise SystemExit(f"{block.name}: columns {net_a} and {net_b} meet")
    return top_edge
