import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402

PARAMETER = re.compile(r"^localparam real (\w+) = ([-+0-9.eE]+);")
REPLICA_STACKS = 36
STRESS_LEAK_NA = 3000.0
NEAR_ACCESS_CYCLE = 5
FAR_ACCESS_CYCLE = 9
FIGURE_SIZE = (5.5, 3.2)


def table(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = PARAMETER.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "TRIP_MARGIN_MV" not in values:
        raise SystemExit(f"error: {path} holds no model table")
    return values


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(figure)


# READ WAVEFORMS
def read_waveforms(run):
    waves = waveform.read_wrdata(run / "parameters.dat")
    time = waveform.vector(waves, "time") * 1e9
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, cycle, node, title in ((axes[0], NEAR_ACCESS_CYCLE, "v(xcol0.rbla)", "near read of a one"),
                                     (axes[1], FAR_ACCESS_CYCLE, "v(xcol0.fara)", "far read of a one")):
        start = 10.0 * (cycle + 1) - 1.0
        inside = (time >= start) & (time <= start + 11.0)
        for name, label in (("v(clk)", "clk"), (node, node[8:-1]), ("v(ra_data0)", "ra_data[0]")):
            axis.plot(time[inside] - start - 1.0, waveform.vector(waves, name)[inside], label=label)
        if node != "v(xcol0.rbla)":
            axis.plot(time[inside] - start - 1.0, waveform.vector(waves, "v(xcol0.rbla)")[inside], label="rbla")
        axis.set_title(title)
        axis.set_xlabel("time from the rising edge (ns)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("V")
    save(figure, "read_waveforms.png")


# ENERGY AGAINST ONES
def energy_plot(values):
    ones = range(17)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for partition in ("NEAR", "FAR"):
        base, per_one = values[f"E_{partition}_READ_PJ"], values[f"E_{partition}_ONE_PJ"]
        axis.plot(ones, [base + n * per_one for n in ones], marker="o", markersize=3,
                  label=f"{partition.lower()} read")
    axis.axvline(16 * 0.18, color="grey", linestyle=":", label="82% zeros")
    axis.set_xlabel("one bits in the word read")
    axis.set_ylabel("energy above idle (pJ)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "energy_ones.png")


# DROOP AGAINST TIME
def droop_plot(values):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    leak = REPLICA_STACKS * values["I_STACK_NA"] + STRESS_LEAK_NA
    times = [5.0 * k for k in range(101)]
    for code in range(8):
        conductance = values[f"I_KEEPER_NA_{code}"] / values["V_KEEPER_MV"]
        droop = [leak / conductance * (1 - math.exp(-t * conductance / values["C_REPLICA_FF"])) for t in times]
        axis.plot(times, droop, label=f"code {code}")
    axis.axhline(values["TRIP_MARGIN_MV"], color="black", linestyle="--", label="trip margin T")
    axis.set_xlabel("evaluate time (ns)")
    axis.set_ylabel("replica droop (mV)")
    axis.set_ylim(0, 1.6 * values["TRIP_MARGIN_MV"])
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper right")
    save(figure, "droop_codes.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build/model-params/tt/spec/model/tt")
    parser.add_argument("--table", type=Path, default=ROOT / "model/params/tt/mbak_params.svh")
    arguments = parser.parse_args()
    values = table(arguments.table)
    read_waveforms(arguments.run)
    energy_plot(values)
    droop_plot(values)


if __name__ == "__main__":
    main()
