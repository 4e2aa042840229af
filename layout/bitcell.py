from drawing import PAD, Canvas, pcell

# DEVICE SIZES: w, l, ng, by schematic name
NMOS_WIDE = {"w": "0.3u", "l": "0.13u", "ng": "1"}    # XMWA, XMWAS, XMWB, XMWBS, XMDA, XMRA, XMDB, XMRB
NMOS_NARROW = {"w": "0.15u", "l": "0.13u", "ng": "1"}  # XMNQ, XMNQS, XMNQB, XMNQBS
PMOS_LONG = {"w": "0.15u", "l": "0.5u", "ng": "1"}     # XMPQ, XMPQB
NTAP = {"w": "1u", "l": "0.6u"}
PTAP = {"w": "0.3u", "l": "0.8u"}

# One subcell rather than a function: every copy is the same drawing, so an edit reaches all
# sixteen registers of a column at once, and the GDS stays small.
#
# Two device rows. The lower holds the write and storage NMOS as one diffusion strip of eight gates
# (wbl, wa, q, nq, vss, nqb, qb, wb, wblb), the PCells overlapping on their shared terminals, and the
# PMOS pair in the well strip at the right edge, which a mirrored neighbour column shares. The upper
# holds both read stacks, mirrored about the vss column, with the substrate tie between them and
# the well tie in the well strip.
WIDTH = 8.1
HEIGHT = 3.75
STRIP_X = 0.35
PMOS_X = 5.59                # 0.31 of NWell past the strip, 0.31 of NWell round the PMOS
WELL = (PMOS_X - 0.31, WIDTH)
ROW_READ = 1.95

# Metal2 tracks, wordlines across the whole width. Each read wordline has 0.5 um of space to the
# other and 0.3 um to the landings of a row's drops on its other side, so both ports see the same
# neighbours.
QB_Y = 0.65                  # also the pad line above the storage row
WWL_Y = 1.1
Q_Y = 1.6                    # also the pad line below the read row
RWLA_Y = 2.65                # also the pad line above the read row
RWLB_Y = 3.35

# Columns on Metal3, but the far nodes run on Metal4 over the array, a level away from the feet,
# write bitlines and vss, since every fF on a far node slows the far read. The write bitlines step out
# from their terminals on Metal2 to widen the gap further.
COLUMNS = {"wbl": 0.25, "fara": 1.1, "ffa": 2.12, "vss": 2.66, "ffb": 3.2, "farb": 4.22, "wblb": 5.05,
           "vdd": 6.68}
UPPER = ("fara", "farb")


def draw():
    cell = Canvas("bitcell")

    # storage row: each PCell overlaps the previous one on their shared terminal
    strip = {}
    x = STRIP_X
    for name, params in (("MWA", NMOS_WIDE), ("MWAS", NMOS_WIDE), ("MNQ", NMOS_NARROW), ("MNQS", NMOS_NARROW),
                         ("MNQBS", NMOS_NARROW), ("MNQB", NMOS_NARROW), ("MWBS", NMOS_WIDE), ("MWB", NMOS_WIDE)):
        strip[name] = cell.device("nmos", params, x, 0)
        x += strip[name].x(-1) - strip[name].x(0)
    pull_up = cell.device("pmos", PMOS_LONG, PMOS_X, 0)
    pull_up_b = cell.device("pmos", PMOS_LONG, PMOS_X + pull_up.x(-1) - pull_up.x(0), 0)
    line = strip["MWA"].y()

    # read row: the data device on the bitline side, mirrored for port B
    read_a = cell.device("nmos", NMOS_WIDE, COLUMNS["fara"] - 0.15, ROW_READ)
    word_a = cell.device("nmos", NMOS_WIDE, read_a.x(-1) - 0.15, ROW_READ)
    word_b = cell.device("nmos", NMOS_WIDE, COLUMNS["ffb"] - 0.15, ROW_READ)
    read_b = cell.device("nmos", NMOS_WIDE, word_b.x(-1) - 0.15, ROW_READ)
    read_line = read_a.y()

    # ties, joined in Metal1 to the strip's vss terminal and the pull-ups' shared source
    cell.device("ptap1", PTAP, COLUMNS["vss"] - 0.15, ROW_READ - 0.25)
    cell.device("ntap1", NTAP, COLUMNS["vdd"] - 0.5, ROW_READ - 0.15)
    cell.vwire("Metal1", COLUMNS["vss"], line, read_line, 0.21)
    cell.vwire("Metal1", COLUMNS["vdd"], line, read_line, 0.21)

    # drops onto the columns
    # Port A's far node hangs its Metal2 landing down, away from rwla, where port B's would meet the q
    # track.
    for net, y in (("vss", line), ("vdd", line), ("fara", read_line), ("ffa", read_line), ("ffb", read_line),
                   ("farb", read_line)):
        cell.drop(COLUMNS[net], y, low=net == "fara")
        if net in UPPER:
            cell.via3(COLUMNS[net], y)
    for net, terminal in (("wbl", strip["MWA"].x(0)), ("wblb", strip["MWB"].x(-1))):
        cell.via1(terminal, line)
        cell.square("Metal1", terminal, line, 0.31, 0.3)
        cell.via2(COLUMNS[net], line)
        cell.rect("Metal2", min(terminal, COLUMNS[net]) - 0.145, line - 0.145, max(terminal, COLUMNS[net]) + 0.145,
                  line + 0.145)

    # inner nodes: each terminal's Metal1 grows to the rule's area
    for x, y in ((strip["MWA"].x(-1), line), (strip["MNQ"].x(-1), line), (strip["MNQB"].x(0), line),
                 (strip["MWB"].x(0), line), (read_a.x(-1), read_line), (word_b.x(-1), read_line)):
        cell.square("Metal1", x, y, 0.31, 0.3)

    # storage gates: pairs on one net share a poly bar and pad
    wwl_a = cell.bridge((strip["MWA"].gates[0], strip["MWAS"].gates[0]), QB_Y)
    qb_gates = cell.bridge((strip["MNQ"].gates[0], strip["MNQS"].gates[0]), QB_Y)
    q_gates = cell.bridge((strip["MNQBS"].gates[0], strip["MNQB"].gates[0]), QB_Y)
    wwl_b = cell.bridge((strip["MWBS"].gates[0], strip["MWB"].gates[0]), QB_Y)
    pull_up_gate = cell.gate_pad(pull_up, QB_Y)
    pull_up_b_gate = cell.gate_pad(pull_up_b, QB_Y)

    # qb
    q_node, qb_node = strip["MNQ"].x(0), strip["MWBS"].x(0)
    cell.via1(qb_gates, QB_Y)
    cell.via1(pull_up_gate, QB_Y)
    cell.rise(qb_node, line, QB_Y)
    cell.rise(pull_up_b.x(-1), line, QB_Y)
    cell.hwire("Metal2", qb_gates - 0.145, pull_up_b.x(-1) + 0.145, QB_Y)

    # write wordline
    for x in (wwl_a, wwl_b):
        cell.rise(x, QB_Y, WWL_Y)
    cell.hwire("Metal2", 0, WIDTH, WWL_Y)

    # q, with the data gates' pads below the read row on the track itself
    data_a = cell.gate_pad(read_a, Q_Y)
    data_b = cell.gate_pad(read_b, Q_Y)
    q_via = q_node + 0.1                      # clear of port A's far node landing
    cell.vwire("Metal1", q_node, line, Q_Y, 0.21)
    cell.rect("Metal1", data_a - PAD / 2, Q_Y - PAD / 2, q_via + 0.14, Q_Y + PAD / 2)
    cell.via1(q_via, Q_Y)
    for x in (q_gates, pull_up_b_gate):
        cell.rise(x, QB_Y, Q_Y)
    cell.rise(pull_up.x(0), line, Q_Y)
    cell.via1(data_b, Q_Y)
    cell.hwire("Metal2", q_via - 0.145, pull_up_b_gate + 0.145, Q_Y)

    # read wordlines
    cell.via1(cell.gate_pad(word_a, RWLA_Y), RWLA_Y)
    cell.rise(cell.gate_pad(word_b, RWLA_Y), RWLA_Y, RWLB_Y)
    cell.hwire("Metal2", 0, WIDTH, RWLA_Y)
    cell.hwire("Metal2", 0, WIDTH, RWLB_Y)

    # columns and well, each the cell's full height so that rows abut
    for net, x in COLUMNS.items():
        cell.vwire("Metal4" if net in UPPER else "Metal3", x, 0, HEIGHT)
    cell.rect("NWell", WELL[0], -0.31, WELL[1], HEIGHT - 0.31)
    return cell.cell
