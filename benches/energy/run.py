import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches.model import circuit  # noqa: E402
from measure import breakdown, model, waveform  # noqa: E402
from measure.environment import setting, supply  # noqa: E402

# CYCLES
# Idle, two near zeros, two near ones on port A, each measured cycle followed by one of its kind.
CYCLES = [{}, {}, {}, {"read_a": 2}, {"read_a": 1}, {"read_a": 3}, {"read_a": 0}, {}]
MEASURED = {"idle": 1, "near_zero": 3, "near_one": 5}
STATES = {0: 1, 1: 0, 2: 0, 3: 1} | {register: register % 2 for register in range(4, 16)}
ONES = 3                                     # the near energy word, 3 ones of 16

# SUPPLY GROUPS
PERIPHERY_GROUPS = {
    "xclock": "clock_gen", "xlatch_": "input_latches", "xctl_a": "read_ctrl_a", "xctl_b": "read_ctrl_b",
    "xdec_a": "decoder_a", "xdec_b": "decoder_b", "xdec_w": "decoder_w", "xreplica": "replica",
    "xcode": "code_buffer",
}
COLUMN_GROUPS = {"xnear": "near_segment", "xfar": "far_segment", "xreada": "read_out_a", "xreadb": "read_out_b",
                 "xwrite": "write_driver"}

# LINES
# Port A's wordlines and controls, each through a source in series at its driver, and the data pin.
LINES = {f"rwla{row}": "decoder_a" for row in range(16)} | {
    "prena_n": "read_ctrl_a", "prefa_n": "read_ctrl_a", "footna": "read_ctrl_a", "footfa": "read_ctrl_a",
    "splita": "read_ctrl_a", "latcha": "read_ctrl_a", "act_a": "read_ctrl_a",
}
LINE_ROWS = {"wordline_a": [f"rwla{row}" for row in range(16)], "pren_a": ["prena_n"], "pref_a": ["prefa_n"],
             "footn_a": ["footna"], "footf_a": ["footfa"], "split_a": ["splita"], "latch_clk_a": ["latcha"],
             "decoder_enable_a": ["act_a"],
             "pin_a": ["ra_data0"]}


def split_periphery(text):
    """Each periphery instance on its own supply, and port A's lines behind sense sources."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
            continue
        group = next((g for prefix, g in PERIPHERY_GROUPS.items() if words[0].startswith(prefix)), None)
        if group:
            words = [f"vdd_{group}" if word == "vdd" else word for word in words]
            words = [words[0]] + [f"{word}_drive" if LINES.get(word) == group else word for word in words[1:]]
        lines.append(" ".join(words))
    if not all(f"vdd_{group}" in " ".join(lines) for group in PERIPHERY_GROUPS.values()):
        raise SystemExit("error: a periphery group found no instance in spice/mbak.sp")
    lines += [f"vsense_{net} {net}_drive {net} 0" for net in LINES]
    return "\n".join(lines)


def split_column(text):
    """column.sp as column_split, with each block on a supply port of its own."""
    ports = " ".join(f"vdd_{group}" for group in COLUMN_GROUPS.values())
    out = []
    for line in circuit.logical_lines(text):
        if line.startswith(".subckt column "):
            line = line.replace(".subckt column ", ".subckt column_split ", 1)
        elif line.startswith(".ends column"):
            line = ".ends column_split"
        words = line.split()
        group = next((g for prefix, g in COLUMN_GROUPS.items() if words and words[0] == prefix), None)
        if group:
            line = " ".join(f"vdd_{group}" if word == "vdd" else word for word in words)
        out.append(line)
    out = [f"{line} {ports}" if line.startswith(".subckt column_split ") else line for line in out]
    if sum(line.startswith("x") and f"vdd_{group}" in line.split() for line in out for group in COLUMN_GROUPS.values()) != len(COLUMN_GROUPS):
        raise SystemExit("error: a column group found no instance in spice/column.sp")
    return "\n".join(out)


def deck(header, netlist, vdd):
    mbak_text = (ROOT / "spice" / "mbak.sp").read_text()
    text = circuit.deck("energy by group", header, netlist, ROOT, mbak_text, CYCLES, STATES,
                        circuit.edge_ps(len(CYCLES)) + 1_000, "energy.dat")
    text = text.replace(circuit.periphery(mbak_text), split_periphery(circuit.periphery(mbak_text)))
    text = text.replace(f".include {ROOT}/spice/column.sp", split_column((ROOT / "spice" / "column.sp").read_text()))
    column_ports = " ".join(f"vdd_{group}" for group in COLUMN_GROUPS.values())
    text, count = re.subn(r"^(xcol0 .*?) vdd_column 0 column$", rf"\1 vdd_column 0 {column_ports} column_split",
                          text, flags=re.M | re.S)
    if count != 1:
        raise SystemExit("error: xcol0 not found in the deck")
    text = text.replace("cl_ra_data0 ra_data0 0 10f", "vsense_ra_data0 ra_data0 ra_data0_load 0\ncl_ra_data0 ra_data0_load 0 10f")
    groups = list(PERIPHERY_GROUPS.values()) + list(COLUMN_GROUPS.values())
    supplies = "\n".join(f"vdd_{group} vdd_{group} 0 {{vdd}}" for group in groups)
    text = text.replace("vdd_column vdd_column 0 {vdd}", "vdd_column vdd_column 0 {vdd}\n" + supplies)
    saved = " ".join([f"i(vdd_{group})" for group in groups] + [f"i(vsense_{net})" for net in list(LINES) + ["ra_data0"]])
    text = text.replace("save v(clk) ", f"save {saved} v(clk) ").replace("wrdata energy.dat v(clk) ", f"wrdata energy.dat {saved} v(clk) ")
    return text


def main():
    work = Path(setting("SIGNOFF_DIR"))
    vdd = supply(setting("SIGNOFF_VDD"))
    deck_path = work / "energy.sp"
    deck_path.write_text(deck(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), vdd))
    with open(work / "energy.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "energy.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"error: ngspice failed on {deck_path}")

    waves = waveform.read_wrdata(work / "energy.dat")
    time = waveform.vector(waves, "time")
    edges = model.clock_edges(time, waveform.vector(waves, "v(clk)"), vdd, len(CYCLES))

    def supply_cycles(group):
        return model.cycle_energies_pj(time, waveform.vector(waves, f"i(vdd_{group})"), vdd, edges)

    def line_cycles(nets):
        series = [breakdown.charge_energies_pj(time, waveform.vector(waves, f"i(vsense_{net})"), vdd, edges) for net in nets]
        return [sum(values) for values in zip(*series)]

    periphery = {group: supply_cycles(group) for group in PERIPHERY_GROUPS.values()}
    periphery["wire_loads"] = model.cycle_energies_pj(time, waveform.vector(waves, "i(vdd)"), vdd, edges)
    column = {group: supply_cycles(group) for group in COLUMN_GROUPS.values()}
    column["column_rest"] = supply_cycles("column")
    lines = {name: line_cycles(nets) for name, nets in LINE_ROWS.items()}
    owner = {name: ("read_out_a" if name == "pin_a" else "decoder_a" if name == "wordline_a" else "read_ctrl_a")
             for name in LINE_ROWS}
    rows = breakdown.near_read_rows(periphery, column, lines, owner, ONES, MEASURED)
    idle = sum(series[MEASURED["idle"]] for series in periphery.values()) + model.COLUMNS * sum(
        series[MEASURED["idle"]] for series in column.values())
    for name, value in rows.items():
        print(f"energy_{name}_pj = {value:.6g}")
    print(f"near_energy_pj = {sum(rows.values()):.6g}")
    print(f"idle_energy_pj = {idle:.6g}")


if __name__ == "__main__":
    main()
