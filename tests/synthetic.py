import numpy as np

from measure import schedule
from measure.schedule import PS

VDD = 1.2
RAMP_S = 100e-12
ACCESS_S = 2e-9
BASELINE_A = 20e-6


def fast_edge(k):
    return schedule.fast_edge_ps(k) * PS


def slow_edge(n):
    return schedule.slow_edge_ps(n) * PS


def steps_to_points(initial, steps, high):
    """PWL points of a logic signal from (time, bit) steps, each step a ramp of RAMP_S."""
    points = [(0.0, initial * high)]
    value = initial
    for when, bit in sorted(steps):
        if bit != value:
            points += [(when, value * high), (when + RAMP_S, bit * high)]
            value = bit
    return points


class MacroRun:
    """An ideal macro run on the bench schedule, written as ngspice wrdata, with faults added by hand."""

    def __init__(self, pattern, vdd=VDD, cal_edge=5):
        self.pattern = pattern
        self.vdd = vdd
        self.cal_steps = [] if cal_edge is None else [(slow_edge(cal_edge) + 0.2e-9, 1)]
        self.edge_shift = {}
        self.stop = schedule.STOP_PS * PS
        self.dips = {}
        self.pulses = []
        self.drop = set()
        self.upper = set()

        # One step per read at ACCESS_S after its edge, keyed so that a test can move or flip it.
        self.output_steps = {}
        for read in schedule.reads(pattern):
            for bit in range(schedule.WORD_BITS):
                key = (read.port, read.cycle, bit)
                self.output_steps[key] = [fast_edge(read.cycle) + ACCESS_S, (read.word >> bit) & 1]
        self.extra_steps = {}

    # FAULTS
    def flip(self, port, cycle, bit):
        self.output_steps[(port, cycle, bit)][1] ^= 1

    def settle_at(self, port, cycle, bit, when):
        self.output_steps[(port, cycle, bit)][0] = when

    def toggle_output(self, pin, when):
        self.extra_steps.setdefault(pin, []).append(when)

    def dip(self, node, when, low):
        self.dips.setdefault(node, []).append((when, low))

    def pulse(self, start, stop, amplitude):
        self.pulses.append((start, stop, amplitude))

    # SIGNALS
    def clock(self):
        points = [(0.0, 0.0)]
        rises = np.array(schedule.rising_edges_ps()) * PS
        for index, rise in enumerate(rises):
            rise += self.edge_shift.get(index, 0.0)
            points += [(rise, 0.0), (rise + RAMP_S, self.vdd)]
            if index < len(rises) - 1:
                high = (schedule.SLOW_HIGH_PS if index < schedule.SLOW_EDGES else schedule.FAST_HIGH_PS) * PS
                points += [(rise + high, self.vdd), (rise + high + RAMP_S, 0.0)]
        return points

    def output(self, port, bit):
        steps = [(when, value) for (p, _, b), (when, value) in self.output_steps.items() if p == port and b == bit]
        pin = f"r{port}_data{bit}"
        state = 0
        for when in sorted(self.extra_steps.get(pin, [])):
            state ^= 1
            steps.append((when, state))
        return steps_to_points(0, steps, self.vdd)

    def bitline(self, node):
        points = [(0.0, self.vdd)]
        for when, low in sorted(self.dips.get(node, [])):
            points += [(when, self.vdd), (when + 0.5e-9, low), (when + 1e-9, self.vdd)]
        return points

    def current(self):
        points = [(0.0, -BASELINE_A)]
        for start, stop, amplitude in sorted(self.pulses):
            points += [
                (start, -BASELINE_A), (start + 10e-12, -BASELINE_A - amplitude),
                (stop, -BASELINE_A - amplitude), (stop + 10e-12, -BASELINE_A),
            ]
        return points

    def signals(self):
        signals = {
            "v(clk)": self.clock(),
            "v(rst_n)": steps_to_points(0, [(schedule.RELEASE_PS * PS, 1)], self.vdd),
            "v(cal_done)": steps_to_points(0, self.cal_steps, self.vdd),
            "i(vdd)": self.current(),
        }
        for port in schedule.PORTS:
            for bit in range(schedule.WORD_BITS):
                signals[f"v(r{port}_data{bit})"] = self.output(port, bit)
        for bit in range(3):
            signals[f"v(keeper_code{bit})"] = [(0.0, 0.0)]
        for column in range(schedule.COLUMNS):
            for node in ("rbla", "rblb", "fara", "farb"):
                name = f"xdut.xcol{column}.{node}"
                signals[f"v({name})"] = self.bitline(name)
        return signals

    def write(self, path):
        signals = {name: points for name, points in self.signals().items() if name not in self.drop}
        instants = {0.0, self.stop}
        for points in signals.values():
            instants.update(when for when, _ in points if when <= self.stop)
        # Round to femtoseconds so that one instant reached by two float sums stays one row.
        time = np.unique(np.round(np.array(sorted(instants)) * 1e15)) / 1e15

        columns = [time]
        for points in signals.values():
            when, value = zip(*points)
            columns.append(np.interp(time, when, value))
        names = ["time"] + [name.upper() if name in self.upper else name for name in signals]
        with open(path, "w") as output:
            output.write(" " + " ".join(names) + " \n")
            np.savetxt(output, np.column_stack(columns), fmt="% .12e")
        return path
