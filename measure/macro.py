import math
from dataclasses import dataclass, field

import numpy as np

from measure import schedule
from measure.energy import average_power_w, energy_j
from measure.schedule import PS
from measure.waveform import crosses, crossings, value_at, vector, window

CAL_FAILED = 999                 # cal_clocks when cal_done never rises
EARLY_EDGE_S = 0.1e-9            # a measured clock edge may lead its ramp's start by this much
LATE_EDGE_S = 1e-9               # and lag it by this much
LATE_RELEASE_S = 2e-9


class MacroError(ValueError):
    pass


@dataclass
class MacroResult:
    bit_errors: int
    invariant_errors: int
    cal_clocks: int
    cycles: int
    power_mw: float | None = None
    near_energy_pj: float | None = None
    idle_energy_pj: float | None = None
    problems: list[str] = field(default_factory=list)   # design failures besides the counts
    events: list[str] = field(default_factory=list)     # one line per counted error

    def figures(self):
        names = ("bit_errors", "invariant_errors", "cal_clocks", "cycles",
                 "power_mw", "near_energy_pj", "idle_energy_pj")
        return [(name, getattr(self, name)) for name in names if getattr(self, name) is not None]


def measure_macro(waves, pattern, vdd):
    """Figures of one macro run from its wrdata vectors, for pattern 0 .. 4 at supply vdd (V)."""
    if isinstance(pattern, bool) or not isinstance(pattern, int) or pattern not in schedule.PATTERNS:
        raise MacroError(f"pattern {pattern!r} is not one of {', '.join(map(str, schedule.PATTERNS))}")
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise MacroError(f"supply {vdd!r} V must be positive")

    time = vector(waves, "time")
    threshold = vdd / 2
    result = MacroResult(0, 0, CAL_FAILED, 0)

    def voltage(node):
        values = vector(waves, f"v({node})", node)
        if values.shape != time.shape:
            raise MacroError(f"{node} has {values.size} points, time {time.size}")
        return values

    # CLOCK AND RESET
    edges = _clock_edges(time, voltage("clk"), threshold)
    fast = edges[schedule.SLOW_EDGES:]
    result.cycles = len(fast) - 1
    release = _release(time, voltage("rst_n"), threshold)

    # CALIBRATION
    cal_done = voltage("cal_done")
    settle = schedule.SETTLE_PS * PS
    cal_time = None
    if window(time, cal_done, settle, release)[1].max() > threshold:
        result.problems.append("cal_done is high during reset")
    else:
        rises = crossings(time, cal_done, threshold, 1)
        rises = rises[rises > release]
        if rises.size:
            cal_time = float(rises[0])
            result.cal_clocks = int(np.count_nonzero((edges > release) & (edges < cal_time)))
        else:
            result.problems.append("cal_done never rises after rst_n release")

    if value_at(time, cal_done, settle) > threshold:
        guarded = settle
    else:
        rises = crossings(time, cal_done, threshold, 1)
        rises = rises[rises > settle]
        guarded = float(rises[0]) if rises.size else float(time[-1])

    bitlines = {
        port: {
            node: voltage(node)
            for column in range(schedule.COLUMNS)
            for node in (f"xdut.xcol{column}.rbl{port}", f"xdut.xcol{column}.far{port}")
        }
        for port in schedule.PORTS
    }
    outputs = {
        port: [voltage(f"r{port}_data{bit}") for bit in range(schedule.WORD_BITS)]
        for port in schedule.PORTS
    }

    def count(kind, text):
        result.invariant_errors += 1
        result.events.append(f"{kind}: {text}")

    # INVARIANT: NOTHING MOVES BEFORE CAL_DONE
    if guarded > settle:
        for port in schedule.PORTS:
            for node, values in bitlines[port].items():
                if window(time, values, settle, guarded)[1].min() < threshold:
                    count("before cal_done", f"{node} falls below vdd/2")
            for bit, values in enumerate(outputs[port]):
                if crosses(time, values, threshold, settle, guarded):
                    count("before cal_done", f"r{port}_data{bit} crosses vdd/2")

    # INVARIANT: A DISABLED PORT DISCHARGES NOTHING
    plan = schedule.cycles(pattern)
    for cycle in plan:
        start, stop = fast[cycle.index], fast[cycle.index + 1]
        for port in schedule.PORTS:
            if cycle.read(port) is not None:
                continue
            for node, values in bitlines[port].items():
                if window(time, values, start, stop)[1].min() < threshold:
                    count("disabled port", f"{node} falls below vdd/2 in cycle {cycle.index}")

    # READ DATA AND ITS SETTLING
    margin = schedule.SAMPLE_MARGIN_PS * PS
    for read in schedule.reads(pattern):
        start = fast[read.cycle]
        sample = fast[read.cycle + 1] - margin
        if cal_time is None or value_at(time, cal_done, start) <= threshold:
            result.bit_errors += schedule.WORD_BITS
            result.events.append(f"bits: port {read.port} cycle {read.cycle} reads before cal_done")
            continue

        for bit, values in enumerate(outputs[read.port]):
            expected = (read.word >> bit) & 1
            if int(value_at(time, values, sample) > threshold) != expected:
                result.bit_errors += 1
                result.events.append(
                    f"bits: r{read.port}_data{bit} in cycle {read.cycle} (register {read.register}) "
                    f"is not {expected}"
                )
            if crosses(time, values, threshold, sample, fast[read.cycle + 1]):
                count("late data", f"r{read.port}_data{bit} crosses vdd/2 before the edge after cycle {read.cycle}")

    # ENERGY
    current = -vector(waves, "i(vdd)", "vdd#branch")
    if current.shape != time.shape:
        raise MacroError(f"i(vdd) has {current.size} points, time {time.size}")

    def cycle_energy(k):
        return energy_j(time, current, vdd, fast[k], fast[k + 1])

    if pattern == 3:
        first, last = schedule.POWER_CYCLES[0], schedule.POWER_CYCLES[-1]
        result.power_mw = average_power_w(time, current, vdd, fast[first], fast[last + 1]) * 1e3
    if pattern == 4:
        read_energy = np.mean([cycle_energy(k) for k in schedule.NEAR_READ_CYCLES])
        idle_energy = np.mean([cycle_energy(k) for k in schedule.IDLE_CYCLES])
        result.near_energy_pj = float(read_energy - idle_energy) * 1e12
        result.idle_energy_pj = float(idle_energy) * 1e12

    return result


def _clock_edges(time, clk, threshold):
    expected = np.array(schedule.rising_edges_ps()) * PS
    measured = crossings(time, clk, threshold, 1)
    if measured.size != expected.size:
        raise MacroError(
            f"clk has {measured.size} rising edges up to {time[-1] * 1e6:.4f} us, the schedule "
            f"{expected.size} up to {expected[-1] * 1e6:.4f} us"
        )
    lag = measured - expected
    wrong = np.flatnonzero((lag < -EARLY_EDGE_S) | (lag > LATE_EDGE_S))
    if wrong.size:
        index = wrong[0]
        raise MacroError(
            f"clk edge {index} rises at {measured[index] * 1e6:.6f} us, the schedule "
            f"at {expected[index] * 1e6:.6f} us"
        )
    return measured


def _release(time, rst_n, threshold):
    changes = crossings(time, rst_n, threshold, 0)
    scheduled = schedule.RELEASE_PS * PS
    if changes.size != 1 or rst_n[-1] <= threshold:
        raise MacroError(f"rst_n crosses vdd/2 {changes.size} times, the schedule once, rising")
    if not scheduled - EARLY_EDGE_S <= changes[0] <= scheduled + LATE_RELEASE_S:
        raise MacroError(
            f"rst_n rises at {changes[0] * 1e6:.6f} us, the schedule at {scheduled * 1e6:.6f} us"
        )
    return float(changes[0])
