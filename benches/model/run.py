import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches.model import circuit  # noqa: E402
from measure import model, schedule, waveform  # noqa: E402
from measure import standby as standby_cases  # noqa: E402
from measure.environment import setting, supply  # noqa: E402
from model import params  # noqa: E402

HERE = ROOT / "benches" / "model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
KEEPER_DROOP_MV = 100.0

# BLOCK RUN FOR THE PARAMETERS
# Each measured cycle's window runs from its rising edge to the next, so it holds the launch of the
# next cycle's inputs too. Every measured cycle is therefore followed by one of its own kind, as in
# a stream of reads, and the idle cycle by another idle one.
PARAMETER_STATES = {0: 1, 1: 0, 2: 0, 3: 1, 6: 0, 9: 0, 10: 0, 14: 0} | {r: 1 for r in (4, 5, 7, 8, 11, 12, 13, 15)}
PARAMETER_CYCLES = [
    {}, {}, {},
    {"read_a": 2}, {"read_a": 1},                       # near zeros
    {"read_a": 3}, {"read_a": 0},                       # near ones
    {"read_a": 14}, {"read_a": 6},                      # far zeros
    {"read_a": 15}, {"read_a": 4},                      # far ones
    {"write": (9, 0xFFFF)}, {"write": (10, 0xFFFF)},    # ones over zeros
    {"write": (1, 0xFFFF)}, {"write": (2, 0xFFFF)},     # ones over the zeros read above
    {"write": (6, 0xFFFF)}, {"write": (14, 0xFFFF)},
    {"rest": True},                                     # every input low, later every input high
]
PARAMETER_LABELS = {1: "idle", 3: "near_zero", 5: "near_one", 7: "far_zero", 9: "far_one", 11: "write"}
NEAR_ACCESS_CYCLE = 5
FAR_ACCESS_CYCLE = 9

# STANDBY WINDOWS
# With the clock stopped low and every cell storing one, the leakiest word with the data inputs low,
# every input is held low and then every address, enable and data input high. The larger is taken.
# Each level settles 1.5 us before its window, past the decoders' clock-awake timer, which turns
# the wordline headers off 0.27 us after the clock stops at ff_hot.
SETTLE_PS = 1_500_000
WINDOW_PS = 500_000
LOW_START_PS = circuit.clock_stop_ps(PARAMETER_CYCLES) + SETTLE_PS
INPUTS_HIGH_PS = LOW_START_PS + WINDOW_PS
STANDBY_WINDOWS_PS = {"low": (LOW_START_PS, INPUTS_HIGH_PS),
                      "high": (INPUTS_HIGH_PS + SETTLE_PS, INPUTS_HIGH_PS + SETTLE_PS + WINDOW_PS)}
STOP_PS = STANDBY_WINDOWS_PS["high"][1]
CELL_PROBES = [f"v({circuit.cell_node(register)})" for register in range(schedule.REGISTERS)]

# FAR-READ STIMULUS FOR THE COMPARISON
# Port A reads far registers, ones and zeros in turn, while port B reads near ones.
COMPARISON_WORDS = {4: 1, 9: 0, 7: 1, 12: 0, 15: 1, 10: 0, 13: 1, 5: 0, 0: 1, 1: 0, 2: 1, 3: 0, 6: 1, 8: 1, 11: 1, 14: 1}
COMPARISON_READS = [4, 9, 7, 12, 15, 10]
COMPARISON_CYCLES = [{}, {}] + [
    {"read_a": register, "read_b": (0, 2)[k % 2]} for k, register in enumerate(COMPARISON_READS)
] + [{}]
NEAR_ENERGY_WORD = 0x0421                     # 3 ones of 16, 81% zeros


def start_ngspice(deck_path):
    log = open(deck_path.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish_ngspice(deck_path, started):
    process, log = started
    process.wait()
    log.close()
    log_path = deck_path.with_suffix(".log")
    text = log_path.read_text()
    if process.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"error: ngspice failed on {deck_path.name}, see {log_path}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"error: {line!r} is not a number") from None
    return found


def check_calibrated(waves, time, vdd, first_edge, name):
    nets = {probe: waveform.vector(waves, probe) for probe in circuit.CALIBRATED_LEVELS}
    wrong = model.off_level(time, nets, circuit.CALIBRATED_LEVELS, vdd, first_edge, time[-1])
    if wrong:
        raise SystemExit(f"error: in the {name} run, {', '.join(wrong)} leave the calibrated levels after the first "
                         "clock edge, so the header's latches did not hold done and code 0")


def column_deck(work, name, cycles, states, header, netlist, stop_ps, **options):
    deck_path = work / f"{name}.sp"
    mbak_text = (ROOT / "spice" / "mbak.sp").read_text()
    deck_path.write_text(circuit.deck(name.replace("_", " "), header, netlist, ROOT, mbak_text, cycles, states,
                                      stop_ps, f"{name}.dat", **options))
    return deck_path


def main():
    work = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = supply(setting("SIGNOFF_VDD"))
    period = circuit.PERIOD_PS * 1e-12

    # KEEPER, LEAKAGE, CAPACITANCE, TRIP POINT
    droop_deck = (HERE / "droop.sp").read_text()
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@VDD@", f"{vdd:g}")):
        droop_deck = droop_deck.replace(token, value)
    (work / "droop.sp").write_text(droop_deck)

    # The three decks are independent, so they run side by side, one thread each.
    decks = [work / "droop.sp",
             column_deck(work, "parameters", PARAMETER_CYCLES, PARAMETER_STATES, header, netlist, STOP_PS,
                         inputs_high_ps=INPUTS_HIGH_PS, probes=CELL_PROBES),
             column_deck(work, "far_reads", COMPARISON_CYCLES, COMPARISON_WORDS, header, netlist,
                         circuit.edge_ps(len(COMPARISON_CYCLES)) + 1_000)]
    started = [start_ngspice(deck) for deck in decks]
    logs = [finish_ngspice(deck, run) for deck, run in zip(decks, started)]

    droop = figures(logs[0])
    wanted = [f"keeper_na_{code}" for code in range(8)] + ["stack_na", "c_far_ff", "c_replica_ff", "trip_margin_mv",
                                                           "logic_ua", "logic_rail_mv"]
    missing = [name for name in wanted if name not in droop]
    if missing:
        raise SystemExit(f"error: the droop run printed no {', '.join(missing)}")
    if any(droop[f"keeper_na_{code}"] <= 0 for code in range(8)) or droop["stack_na"] <= 0:
        raise SystemExit("error: a keeper or stack current is not positive, so the held node was not driven as expected")

    # ACCESS AND ENERGY
    waves = waveform.read_wrdata(work / "parameters.dat")
    time = waveform.vector(waves, "time")
    edges = model.clock_edges(time, waveform.vector(waves, "v(clk)"), vdd, len(PARAMETER_CYCLES))
    check_calibrated(waves, time, vdd, edges[0], "parameters")
    periphery = model.cycle_energies_pj(time, waveform.vector(waves, "i(vdd)"), vdd, edges)
    column = model.cycle_energies_pj(time, waveform.vector(waves, "i(vdd_column)"), vdd, edges)
    energies = model.energy_parameters({label: periphery[k] for k, label in PARAMETER_LABELS.items()},
                                       {label: column[k] for k, label in PARAMETER_LABELS.items()})
    data_a = waveform.vector(waves, "v(ra_data0)")
    t_near = model.access_ns(time, data_a, vdd, edges[NEAR_ACCESS_CYCLE], period)
    t_far = model.access_ns(time, data_a, vdd, edges[FAR_ACCESS_CYCLE], period)

    # STANDBY
    cells = {register: waveform.vector(waves, probe) for register, probe in enumerate(CELL_PROBES)}
    periphery_current, column_current = waveform.vector(waves, "i(vdd)"), waveform.vector(waves, "i(vdd_column)")
    standby = {}
    for level, window_ps in STANDBY_WINDOWS_PS.items():
        start, stop = (t * 1e-12 for t in window_ps)
        low = model.low_cells(time, cells, vdd, start, stop)
        if low:
            raise SystemExit(f"error: column 0 of registers {', '.join(map(str, low))} does not hold one through the "
                             f"standby window with inputs {level}")
        standby[level] = model.standby_ua(time, periphery_current, column_current, droop["logic_ua"], start, stop)
    _, standby_ua = standby_cases.worst(standby)

    values = {
        "VDD_V": vdd, "T_NEAR_NS": t_near, "T_FAR_NS": t_far, **energies, "I_STANDBY_UA": standby_ua,
        "C_FAR_FF": droop["c_far_ff"], "C_REPLICA_FF": droop["c_replica_ff"], "I_STACK_NA": droop["stack_na"],
        "V_KEEPER_MV": KEEPER_DROOP_MV, "TRIP_MARGIN_MV": droop["trip_margin_mv"],
    } | {f"I_KEEPER_NA_{code}": droop[f"keeper_na_{code}"] for code in range(8)}
    (work / "mbak_params.svh").write_text(params.render(corner, values))
    for name in sorted(values):
        print(f"parameter {name} = {values[name]:.6g}")
    for level, current in standby.items():
        print(f"standby_{level}_ua = {current:.6g}")
    print(f"logic_ua = {droop['logic_ua']:.6g}")
    print(f"logic_rail_mv = {droop['logic_rail_mv']:.6g}")

    # THE SAME FAR READS ON THE TRANSISTORS
    waves = waveform.read_wrdata(work / "far_reads.dat")
    time = waveform.vector(waves, "time")
    edges = model.clock_edges(time, waveform.vector(waves, "v(clk)"), vdd, len(COMPARISON_CYCLES))
    check_calibrated(waves, time, vdd, edges[0], "far_reads")
    data_a = waveform.vector(waves, "v(ra_data0)")
    ones = [k for k, cycle in enumerate(COMPARISON_CYCLES) if COMPARISON_WORDS.get(cycle.get("read_a"), 0)]
    transistor_ns = [model.access_ns(time, data_a, vdd, edges[k], period) for k in ones]

    # THE MODEL IN ICARUS
    model_figures = run_model(work, ones)
    model_ns = [model_figures[f"model_access_ns_{k}"] for k in ones]
    for k, t_model, t_transistor in zip(ones, model_ns, transistor_ns):
        print(f"far read in cycle {k}: model {t_model:.4f} ns, transistors {t_transistor:.4f} ns")

    print(f"far_access_error_pct = {model.access_error_pct(model_ns, transistor_ns):.4g}")
    print(f"transistor_t_far_ns = {max(transistor_ns):.4g}")
    for name in ("t_far_ns", "t_near_ns", "near_energy_pj", "far_energy_pj", "cal_clocks"):
        print(f"{name} = {model_figures[name]:.4g}")


def run_model(work, ones):
    stimulus = work / "far_reads_stimulus.svh"
    lines = [f"// Written by benches/model/run.py for the model bench at {setting('SIGNOFF_CORNER')}."]
    for register, bit in sorted(COMPARISON_WORDS.items()):
        lines.append(f"write_word(4'd{register}, 16'h{bit:04x});")
    lines.append("start_reads();")
    for k, cycle in enumerate(COMPARISON_CYCLES):
        a, b = cycle.get("read_a"), cycle.get("read_b")
        lines.append(f"read_cycle({k}, 1'b{int(a is not None)}, 4'd{a or 0}, 1'b{int(b is not None)}, 4'd{b or 0});")
    lines.append(f"measure_energy(16'h{NEAR_ENERGY_WORD:04x});")
    stimulus.write_text("\n".join(lines) + "\n")

    image = work / "far_reads.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-I", str(work), "-I", str(HERE),
                       str(ROOT / "rtl" / "mbak_cal.sv"), str(ROOT / "model" / "mbak.sv"), str(HERE / "far_reads_tb.sv")]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"error: the model does not compile:\n{done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "far_reads_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "tb: finished" not in done.stdout:
        raise SystemExit(f"error: the model run did not finish, see {work / 'far_reads_model.log'}")
    found = figures(done.stdout)
    wanted = [f"model_access_ns_{k}" for k in ones] + ["t_far_ns", "t_near_ns", "near_energy_pj", "far_energy_pj",
                                                       "cal_clocks"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SystemExit(f"error: the model run printed no {', '.join(missing)}")
    return found


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, waveform.WaveformError, ValueError) as error:
        raise SystemExit(f"error: {error}") from None
