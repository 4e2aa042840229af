import re

from measure import schedule
from spice import levels

# ONE COLUMN WITH THE WHOLE PERIPHERY
# Column 0 is simulated and the other 15 are gate loads and wire on the lines that they share.
OTHER_COLUMNS = schedule.COLUMNS - 1

# Gate width that one column puts on each shared line, from the leaf blocks: (device, um)
COLUMN_GATES = {
    "rwla": ("sg13_lv_nmos", 0.3),    # read wordline device
    "rwlb": ("sg13_lv_nmos", 0.3),
    "wwl": ("sg13_lv_nmos", 0.6),     # write access pair
    "prena_n": ("sg13_lv_pmos", 0.3),
    "prenb_n": ("sg13_lv_pmos", 0.3),
    "prefa_n": ("sg13_lv_pmos", 0.3),
    "prefb_n": ("sg13_lv_pmos", 0.3),
    "footna": ("sg13_lv_nmos", 0.6),
    "footnb": ("sg13_lv_nmos", 0.6),
    "footfa": ("sg13_lv_nmos", 1.2),
    "footfb": ("sg13_lv_nmos", 1.2),
    "splita": ("sg13_lv_nmos", 1.2),
    "splitb": ("sg13_lv_nmos", 1.2),
    "kn0": ("sg13_lv_pmos", 0.6),     # leg switches of both ports' keeper banks
    "kn1": ("sg13_lv_pmos", 0.6),
    "kn2": ("sg13_lv_pmos", 0.6),
}
LATCH_CLOCK_UM = {"sg13_lv_pmos": 0.3, "sg13_lv_nmos": 0.6}     # read_out's latch clock gates
WRITE_DATA_UM = {"sg13_lv_pmos": 0.3, "sg13_lv_nmos": 0.6}      # write_driver input

# Logic outputs as the logic leaves them after calibration at code 0
LOGIC_DRIVE = {"logic_code0": "0", "logic_code1": "0", "logic_code2": "0", "logic_done": "{vdd}",
               "logic_replica_en": "0"}
# Pins that the header's latches must hold from the first clock edge on, as logic levels
CALIBRATED_LEVELS = {"v(cal_done)": 1, "v(keeper_code0)": 0, "v(keeper_code1)": 0, "v(keeper_code2)": 0}
SOLVER_OPTIONS = ".option klu reltol=5e-4"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def periphery(mbak_text):
    """The body of spice/mbak.sp at the top level, with column 0 on its own supply and the header without its logic."""
    lines = logical_lines(mbak_text)
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt mbak "))
        stop = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends mbak"))
    except StopIteration:
        raise ValueError("spice/mbak.sp holds no .subckt mbak ... .ends mbak") from None

    body = []
    found_column = found_logic = found_header = False
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or line.startswith("*"):
            body.append(line)
            continue
        name = words[0].lower()
        if re.fullmatch(r"xcol([1-9]|1[0-5])", name):
            continue
        if name == "xlogic":
            found_logic = True
            continue
        if name == "xheader":
            found_header = True
        if name == "xcol0":
            if words[-3:] != ["vdd", "vss", "column"]:
                raise ValueError("xcol0 of spice/mbak.sp does not end in 'vdd vss column'")
            words[-3] = "vdd_column"
            found_column = True
        body.append(" ".join("0" if word == "vss" else word for word in words))
    if not (found_column and found_logic and found_header):
        raise ValueError("spice/mbak.sp lacks xcol0, xlogic or xheader")
    return "\n".join(body)


def column_loads():
    lines = ["* THE OTHER 15 COLUMNS"]
    for stem, (device, width) in COLUMN_GATES.items():
        rows = [stem]
        if stem[:3] in ("rwl", "wwl"):
            rows = [f"{stem}{row}" for row in range(schedule.REGISTERS)]
        for node in rows:
            tie = "vdd" if device.endswith("pmos") else "0"
            lines.append(f"xgl_{node} {tie} {node} {tie} {tie} {device} w={OTHER_COLUMNS * width:.2f}u l=0.13u")
    for device, width in LATCH_CLOCK_UM.items():
        tie = "vdd" if device.endswith("pmos") else "0"
        for port in "ab":
            lines.append(f"xgl_latch{port}_{device[-4]} {tie} latch{port} {tie} {tie} {device} w={OTHER_COLUMNS * width:.2f}u l=0.13u")
    for bit in range(1, schedule.COLUMNS):
        for device, width in WRITE_DATA_UM.items():
            tie = "vdd" if device.endswith("pmos") else "0"
            lines.append(f"xgl_wd{bit}_{device[-4]} {tie} wd{bit} {tie} {tie} {device} w={width:.2f}u l=0.13u")
    # spice/mbak.sp adds the wire of lines through schematic blocks for all 16 columns, and the
    # drawn blocks of column 0 carry their own, so lines through drawn blocks get the other 15.
    lines.append("* wire of the other 15 columns on lines through drawn blocks")
    for stem in ("rwla", "rwlb", "wwl"):
        for row in range(schedule.REGISTERS):
            count = _columns_to_add(levels.row_block(row))
            if count:
                lines.append(f"cw_{stem}{row} {stem}{row} 0 {count * levels.WIRE_FF_PER_COLUMN[stem]:.1f}f")
    for line, nets in levels.CONTROL_NETS.items():
        count = _columns_to_add(levels.BLOCK_OF_LINE[line])
        for net in nets if count else ():
            lines.append(f"cw_{net} {net} 0 {count * levels.WIRE_FF_PER_COLUMN[line]:.1f}f")
    return "\n".join(lines)


def _columns_to_add(block):
    return levels.columns_of_wire(block, columns=1) - levels.columns_of_wire(block)


# STIMULUS
# Times in ps. The clock runs at 100 MHz from its first rising edge and then stops low.
PERIOD_PS = 10_000
HIGH_PS = 5_000
FIRST_EDGE_PS = 10_000
EDGE_PS = schedule.EDGE_PS
LAUNCH_PS = schedule.LAUNCH_DELAY_PS
ADDRESS_BITS = 4
RESET_RELEASE_PS = 2_000


def edge_ps(k):
    return FIRST_EDGE_PS + k * PERIOD_PS


def clock_stop_ps(cycles):
    return edge_ps(len(cycles) - 1) + HIGH_PS + EDGE_PS


def pin_steps(cycles, inputs_high_ps=None):
    """Per input pin, its (launch time, level) steps. Inputs of cycle k are launched 1 ns after edge k - 1.

    From inputs_high_ps on, with the clock stopped, every address, enable and data pin is held high.
    """
    steps = {}

    def drive(pin, when, bit):
        history = steps.setdefault(pin, [(0, bit)])
        if history[-1][1] != bit:
            history.append((when, bit))

    address = {"a": 0, "b": 0, "w": 0}
    data = 0
    for k, cycle in enumerate(cycles):
        when = max(edge_ps(k) - PERIOD_PS + LAUNCH_PS, 0)
        if cycle.get("rest"):
            address = {"a": 0, "b": 0, "w": 0}
            data = 0
        for port, pin in (("a", "ra"), ("b", "rb")):
            register = cycle.get(f"read_{port}")
            drive(f"{pin}_en", when, int(register is not None))
            if register is not None:
                address[port] = register
            for bit in range(ADDRESS_BITS):
                drive(f"{pin}_addr{bit}", when, (address[port] >> bit) & 1)
        write = cycle.get("write")
        drive("w_en", when, int(write is not None))
        if write is not None:
            address["w"], data = write
        for bit in range(ADDRESS_BITS):
            drive(f"w_addr{bit}", when, (address["w"] >> bit) & 1)
        for bit in range(schedule.WORD_BITS):
            drive(f"w_data{bit}", when, (data >> bit) & 1)

    if inputs_high_ps is not None:
        stop = clock_stop_ps(cycles)
        if inputs_high_ps <= stop:
            raise ValueError(f"inputs rise at {_ns(inputs_high_ps)}s, before the clock stops at {_ns(stop)}s")
        for pin in steps:
            drive(pin, inputs_high_ps, 1)
    return steps


def _ns(ps):
    return f"{ps / 1000:g}n"


def _pwl(points):
    pairs = " ".join(f"{_ns(t)} {v}" for t, v in points)
    return f"pwl({pairs})"


def sources(cycles, inputs_high_ps=None):
    level = {0: "0", 1: "{vdd}"}
    lines = ["* CLOCK AND INPUTS"]
    clock = [(0, "0")]
    for k in range(len(cycles)):
        rise = edge_ps(k)
        clock += [(rise, "0"), (rise + EDGE_PS, "{vdd}"), (rise + HIGH_PS, "{vdd}"), (rise + HIGH_PS + EDGE_PS, "0")]
    lines.append(f"vclk clk_source 0 {_pwl(clock)}")
    lines.append("rclk clk_source clk 200")
    for pin, history in pin_steps(cycles, inputs_high_ps).items():
        points = [(0, level[history[0][1]])]
        for when, bit in history[1:]:
            points += [(when, level[1 - bit]), (when + EDGE_PS, level[bit])]
        if len(points) == 1:
            lines.append(f"v{pin} {pin}_source 0 {level[history[0][1]]}")
        else:
            lines.append(f"v{pin} {pin}_source 0 {_pwl(points)}")
        lines.append(f"r{pin} {pin}_source {pin} 1k")
    lines += [
        "* RESET",
        "* The run starts from uic, where the header's code latches would settle either way once closed.",
        f"* rst_n is held low for the first {_ns(RESET_RELEASE_PS)}s so that they pass code 0 and close as it rises.",
    ]
    reset = [(0, "0"), (RESET_RELEASE_PS, "0"), (RESET_RELEASE_PS + EDGE_PS, "{vdd}")]
    lines.append(f"vrst_n rst_n 0 {_pwl(reset)}")
    return "\n".join(lines)


def cell_node(register):
    """Column 0's stored node of a register. Both segments carry the extracted netlist's flat names."""
    segment = "xnear" if register < schedule.NEAR_REGISTERS else "xfar"
    return f"xcol0.{segment}.xcell{register}_q"


def cell_states(words):
    """.ic lines for column 0's bitcells, from {register: bit}."""
    lines = []
    for register, bit in sorted(words.items()):
        q, qb = cell_node(register), cell_node(register) + "b"
        high, low = (q, qb) if bit else (qb, q)
        lines.append(f".ic v({high})={{vdd}} v({low})=0")
    return "\n".join(lines)


def deck(title, header, netlist, root, mbak_text, cycles, states, stop_ps, data_file, inputs_high_ps=None, probes=()):
    code = [
        "* CALIBRATED CODE",
        "* The logic's outputs are driven as it leaves them after calibration at code 0, so no run",
        "* spends microseconds calibrating. The replica stays disabled.",
    ]
    for node, level in LOGIC_DRIVE.items():
        code.append(f"v{node} {node} 0 {level}")
    loads = ["* PIN LOADS"] + [f"cl_{pin} {pin} 0 10f" for pin in ("ra_data0", "rb_data0", "cal_done")] + [
        f"cl_keeper_code{bit} keeper_code{bit} 0 10f" for bit in range(3)
    ]
    saved = " ".join(["v(clk) v(ra_data0) v(rb_data0) v(xcol0.rbla) v(xcol0.fara) i(vdd) i(vdd_column)",
                      *CALIBRATED_LEVELS, *probes])
    return f"""MBAK model: one column with the whole periphery, {title}

.include {header}
.include {netlist}
.include {root}/spice/column.sp

* SUPPLIES
vdd vdd 0 {{vdd}}
vdd_column vdd_column 0 {{vdd}}

{periphery(mbak_text)}

{column_loads()}

{chr(10).join(code)}

{chr(10).join(loads)}

{sources(cycles, inputs_high_ps)}

{cell_states(states)}

* KLU and reltol 5e-4 cut the run time by a third. make model-convergence compares them with the
* default settings.
{SOLVER_OPTIONS}

.control
set num_threads=1
save {saved}
tran 10p {_ns(stop_ps)} 0 50n uic
set numdgt=12
set wr_singlescale
set wr_vecnames
set wr_ascii
wrdata {data_file} {saved}
.endc
.end
"""
