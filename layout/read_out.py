#!/usr/bin/env python3
from lines import (NTAP, PAD, PTAP, STUB, TRACK, WELL, Block, Device, draw, implants, mos,
                   offsets)

# PINS THAT MEET THE COLUMN, Metal3 at the top edge
SENSED_X = 0.55
RBL_X = 1.3
VDD_X = 6.6
VSS_X = 9.3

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
# A cell row, pmos over nmos: drains meet across the channel between them on Metal1, shared gates
# on poly with their pads in the channel, sources on rails outside. store and store_n stay on
# Metal1 and poly, since their wiring sets most of the read delay.
LATCH_N = [  # name, size, terminals, gate, gap after
    ("XMTN", nmos("0.3u", "0.13u"), ["sensed", "store"], "latch_clk", 0.3),
    ("XMFN2", nmos("0.15u", "0.13u"), ["store", "fn"], "clk_n", 0.3),
    ("XMFN1", nmos("0.15u", "0.13u"), ["fn", "vss"], "store_n", 0.3),
    ("XMINS", nmos("0.6u", "0.13u"), ["vss", "store_s"], "store", 0.3),
    ("XMIN", nmos("0.6u", "0.13u"), ["store_s", "store_n"], "store", 0.5),
    ("XMDN2", nmos("0.6u", "0.13u"), ["vss", "dout_s"], "store_n", 0.3),
    ("XMDN1", nmos("0.6u", "0.13u"), ["dout_s", "dout"], "store_n", 0.5),
    ("tap", PTAP, ["vss"], None, 0.0),
]
LATCH_P = [  # name, size, terminals, gate, the nmos whose drain it meets, gap after
    ("XMTP", pmos("0.3u", "0.2u"), ["sensed", "store"], "clk_n", "XMTN", 0.3),
    ("XMFP2", pmos("0.15u", "0.13u"), ["store", "fp"], "latch_clk", None, 0.3),
    ("XMFP1", pmos("0.15u", "0.5u"), ["fp", "vdd"], "store_n", None, 0.3),
    ("XMIP", pmos("0.4u", "0.2u"), ["vdd", "store_n"], "store", "XMIN", 0.5),
    ("XMDP", pmos("1.2u", "0.3u"), ["vdd", "dout"], "store_n", "XMDN1", 0.5),
    ("tap", NTAP, ["vdd"], None, None, 0.0),
]
STRIPS = ["sensed", "store", "store_n", "dout"]
SHARED = [  # gates joined in the channel: devices, channel level, pad between which two gates
    (("XMFN1", "XMFP1"), "low", None),
    (("XMINS", "XMIN", "XMIP"), "high", ("XMINS", "XMIN")),
    (("XMDN2", "XMDN1", "XMDP"), "low", ("XMDN2", "XMDN1")),
]
JUMPERS = [("store", "high"), ("store_n", "low")]   # strip to pads, on Metal1 along a level
OUTER = {"latch_clk": 0, "clk_n": 1}                # track of the outer gate pads, 0 at the pads

N_LOW = 0.8                  # tallest nmos, the substrate tie
P_HIGH = 1.2                 # tallest pmos, the pin driver's pull-up
CHANNEL = 1.2
RAIL = 0.35                  # rail from the tallest device
PAD_OUT = 0.5                # outer gate pads from their rail
LOW = 0.35                   # channel levels from the nmos and the pmos
HIGH = 0.35
LATCH_HEIGHT = 2 * TRACK + 2 * PAD_OUT + 2 * RAIL + N_LOW + CHANNEL + P_HIGH


def latch(block, y0, columns):
    n_pad = y0 + TRACK
    vss_rail = n_pad + PAD_OUT
    n_top = vss_rail + RAIL + N_LOW
    p_bottom = n_top + CHANNEL
    vdd_rail = p_bottom + P_HIGH + RAIL
    p_pad = vdd_rail + PAD_OUT
    levels = {"low": n_top + LOW, "high": p_bottom - HIGH}
    reach = {}

    # nmos, tops on one line, the pass device's sensed terminal on the sensed column
    terms, _ = offsets(block, *LATCH_N[0][1])
    x = columns["sensed"] - terms[0]
    devices = {}
    for name, (kind, params), nets, gate, gap in LATCH_N:
        height = block.outline(block.pcell(kind, params)).height()
        device = Device(block, kind, params, x, n_top - height)
        if kind == "ptap1":
            device.terms = [device.terms[0]]
        device.nets, device.gate, device.gap = nets, gate, gap
        devices[name if kind != "ptap1" else "ptap"] = device
        x += device.activ.width() + gap
    row_n = list(devices.values())

    # pmos, bottoms on one line, each drain over its nmos partner's
    row_p = []
    for name, (kind, params), nets, gate, partner, gap in LATCH_P:
        terms, _ = offsets(block, kind, params)
        if partner:
            x = devices[partner].x(-1) - terms[-1]
        else:
            x = row_p[-1].activ.right + row_p[-1].gap
        device = Device(block, kind, params, x, p_bottom)
        if kind == "ntap1":
            device.terms = [device.terms[len(device.terms) // 2]]
        device.nets, device.gate, device.gap = nets, gate, gap
        if row_p and device.activ.left - row_p[-1].activ.right < 0.3:
            raise SystemExit(f"read_out: {name} overlaps its neighbour")
        devices[name if kind != "ntap1" else "ntap"] = device
        row_p.append(device)
    implants(block, row_p)

    # bars within each row
    for row in (row_n, row_p):
        for left, right in zip(row, row[1:]):
            if left.activ.right + 0.46 > right.activ.left and left.nets[-1] == right.nets[0]:
                block.bar(left, right)

    # drains across the channel
    strips = {}
    for net in STRIPS:
        lower = [d.terms[i] for d in row_n for i, n in enumerate(d.nets) if n == net]
        upper = [d.terms[i] for d in row_p for i, n in enumerate(d.nets) if n == net]
        a, b = lower[-1], upper[-1]
        if abs(a.center().x - b.center().x) > 0.1:
            raise SystemExit(f"read_out: the {net} drains do not meet")
        x1 = min(a.center().x, b.center().x) - 0.1
        x2 = max(a.center().x, b.center().x) + 0.1
        block.rect("Metal1", x1, a.top - 0.1, x2, b.bottom + 0.1)
        strips[net] = a.center().x

    # shared gates, joined by poly at their level
    pads = {}
    for names, level, between in SHARED:
        y = levels[level]
        gates = [devices[name].gates[0] for name in names]
        for poly in gates:
            neck = min(poly.width(), PAD) / 2
            x = poly.center().x
            block.rect("GatPoly", x - neck, min(poly.top - 0.01, y), x + neck, max(poly.bottom + 0.01, y))
        if between:
            x = (devices[between[0]].gates[0].center().x + devices[between[1]].gates[0].center().x) / 2
        else:
            x = sum(poly.center().x for poly in gates) / len(gates)
        xs = [poly.center().x for poly in gates] + [x]
        block.rect("GatPoly", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
        block.square("Cont", x, y, 0.16)
        block.square("Metal1", x, y, PAD)
        pads.setdefault(devices[names[0]].gate, []).append((x, y))

    # strips to pads on Metal1
    for net, level in JUMPERS:
        y = levels[level]
        xs = [strips[net]] + [x for x, py in pads[net] if py == y]
        block.hwire("Metal1", min(xs), max(xs), y, 0.2)

    # sensed and dout leave the channel on their columns
    for net in ("sensed", "dout"):
        x = strips[net]
        y = (levels["low"] + levels["high"]) / 2
        if abs(x - columns[net]) > 0.01:
            raise SystemExit(f"read_out: the {net} column is not on its strip at {x:.3f}")
        block.via1(x, y)
        block.via2(x, y)
        block.track([x], y)
        reach[net] = [y]

    # rails
    for net, rail, row, down in (("vss", vss_rail, row_n, True), ("vdd", vdd_rail, row_p, False)):
        xs = [columns[net]]
        for device in row:
            for term, term_net in zip(device.terms, device.nets):
                if term_net != net:
                    continue
                start = term.bottom + STUB / 2 if down else term.top - STUB / 2
                block.stub(term.center().x, start, rail)
                xs.append(term.center().x)
        block.track(xs, rail)
        block.via2(columns[net], rail)
        reach[net] = [rail]

    # outer gate pads and their tracks
    for row, pad_y, sign in ((row_n, n_pad, -1), (row_p, p_pad, 1)):
        found = {}
        for device in row:
            if device.gate in OUTER:
                found.setdefault(device.gate, []).append(block.gate_pad(device, pad_y))
        for net, xs in found.items():
            y = pad_y + sign * OUTER[net] * TRACK
            for x in xs:
                if OUTER[net]:
                    block.stub(x, pad_y, y)
                else:
                    block.via1(x, y)
            block.track(xs + [columns[net]], y)
            block.via2(columns[net], y)
            reach.setdefault(net, []).append(y)

    # well over the pmos row
    block.rect("NWell", min(d.activ.left for d in row_p) - WELL, p_bottom - WELL,
               max(d.activ.right for d in row_p) + WELL, p_bottom + P_HIGH + WELL)
    return reach


def main():
    block = Block("read_out")
    columns = {
        "sensed": SENSED_X, "rbl": RBL_X, "latch_clk": 2.0, "clk_n": 2.5, "vdd": VDD_X, "vss": VSS_X,
    }

    # the pin column stands on the driver's drain strip
    terms, _ = offsets(block, *LATCH_N[0][1])
    x = SENSED_X - terms[0]
    for name, (kind, params), nets, gate, gap in LATCH_N:
        terms, _ = offsets(block, kind, params)
        if name == "XMDN1":
            columns["dout"] = round(x + terms[-1], 3)
        x += block.outline(block.pcell(kind, params)).width() + gap

    core = {"custom": lambda block, y0: latch(block, y0, columns), "height": LATCH_HEIGHT}
    draw(block, [SENSE_UP, core, SENSE_DOWN], columns, top_pins=("rbl", "sensed", "vdd", "vss"),
         bottom_pins=("dout",), side_pins={"latch_clk": (2, "below")}, width=WIDTH)
    block.write()


if __name__ == "__main__":
    main()
