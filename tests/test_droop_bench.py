import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.droop import droop_bench, high_phases, trip_margin_v
from measure.waveform import WaveformError

VDD = 1.2
TIME = np.linspace(0.0, 5e-6, 5001)  # 1 ns steps


def pulses(windows, level_high=VDD):
    """A logic trace that is high inside each (start, stop) window."""
    trace = np.zeros_like(TIME)
    for start, stop in windows:
        trace[(TIME >= start) & (TIME < stop)] = level_high
    return trace


def dip(depth, start, stop):
    """vdd less a triangular dip of depth volts, deepest in the middle of [start, stop]."""
    middle = (start + stop) / 2
    half = (stop - start) / 2
    shape = np.clip(1 - np.abs(TIME - middle) / half, 0.0, None)
    return depth * shape


# A droop bench run: evaluates at 1, 2, 3 and 4 us, cal_done at 3.6 us, code 5, T = 0.45 V.
# The replica droops 200 mV before calibration ends and 90 mV in its last evaluate. The far node
# droops 80 mV before calibration (not a read) and 30 mV in the read.
def waves(**changes):
    phases = [(1e-6, 1.5e-6), (2e-6, 2.5e-6), (3e-6, 3.5e-6), (4e-6, 4.5e-6)]
    ramp = np.interp(TIME, [0, 0.1e-6, 0.9e-6, 5e-6], [VDD, VDD, 0.0, 0.0])
    result = {
        "time": TIME,
        "v(clk)": pulses(phases),
        "v(cal_done)": pulses([(3.6e-6, 6e-6)]),
        "v(keeper_code0)": pulses([(3.2e-6, 6e-6)]),
        "v(keeper_code1)": np.zeros_like(TIME),
        "v(keeper_code2)": pulses([(0.0, 6e-6)]),
        "v(xcol.fara)": VDD - dip(0.08, 2e-6, 2.5e-6) - dip(0.03, 4e-6, 4.5e-6),
        "v(replica_far)": VDD - dip(0.2, 1e-6, 1.5e-6) - dip(0.09, 3e-6, 3.5e-6),
        "v(ramp)": ramp,
        "v(trip_sensed)": np.where(ramp < VDD - 0.45, VDD, 0.0),
    }
    result.update(changes)
    return result


def test_known_answer():
    figures = droop_bench(waves(), VDD)
    assert figures["droop_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["replica_droop_mv"] == pytest.approx(90.0, abs=0.1)
    assert figures["droop_ratio"] == pytest.approx(1 / 3, abs=0.005)
    assert figures["code"] == 5
    assert figures["trip_margin_mv"] == pytest.approx(450.0, abs=2.0)


def test_windows_are_not_swapped():
    # The same dips on the other node must give the reverse ratio, not the same one.
    swapped = waves(**{
        "v(xcol.fara)": VDD - dip(0.09, 4e-6, 4.5e-6),
        "v(replica_far)": VDD - dip(0.03, 3e-6, 3.5e-6),
    })
    assert droop_bench(swapped, VDD)["droop_ratio"] == pytest.approx(3.0, rel=0.01)


def test_high_phases():
    phases = high_phases(TIME, pulses([(1e-6, 2e-6), (3e-6, 3.5e-6)]), VDD)
    assert np.ravel(phases) == pytest.approx([1e-6, 2e-6, 3e-6, 3.5e-6], abs=2e-9)
    assert high_phases(TIME, pulses([(4.9e-6, 6e-6)]), VDD) == []


def test_trip_margin_needs_one_crossing():
    ramp = np.interp(TIME, [0, 1e-6], [VDD, 0.0])
    with pytest.raises(ValueError, match="0 times"):
        trip_margin_v(TIME, ramp, np.zeros_like(TIME), VDD)
    with pytest.raises(ValueError, match="2 times"):
        trip_margin_v(TIME, ramp, pulses([(1e-6, 2e-6), (3e-6, 4e-6)]), VDD)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"v(cal_done)": np.zeros_like(TIME)}, "cal_done rises 0 times"),
        ({"v(cal_done)": pulses([(0.5e-6, 0.7e-6), (3.6e-6, 6e-6)])}, "cal_done rises 2 times"),
        ({"v(cal_done)": pulses([(0.5e-6, 6e-6)])}, "no evaluate ends before cal_done"),
        ({"v(cal_done)": pulses([(4.6e-6, 6e-6)])}, "no read follows calibration"),
        ({"v(replica_far)": np.full_like(TIME, VDD)}, "not positive"),
    ],
)
def test_bad_runs_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        droop_bench(waves(**changes), VDD)


def test_missing_vector_fails():
    run = waves()
    del run["v(replica_far)"]
    with pytest.raises(WaveformError, match="replica_far"):
        droop_bench(run, VDD)


def test_garbled_trace_fails():
    garbled = waves()["v(xcol.fara)"].copy()
    garbled[4200] = np.nan
    with pytest.raises(ValueError):
        droop_bench(waves(**{"v(xcol.fara)": garbled}), VDD)


# POST SCRIPT
def post(folder, vdd="1.2"):
    root = Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run(
        [sys.executable, "benches/droop_post.py"], cwd=root, env=environment,
        capture_output=True, text=True, timeout=120,
    )


def write_wrdata(path, run):
    names = list(run)
    rows = np.column_stack([run[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


def test_post_prints_the_figures(tmp_path):
    write_wrdata(tmp_path / "droop.dat", waves())
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["code"] == "5"
    assert float(figures["droop_mv"]) == pytest.approx(30.0, abs=0.1)
    assert float(figures["droop_ratio"]) == pytest.approx(1 / 3, abs=0.005)


@pytest.mark.parametrize("vdd", ["", "-1.2", "volts"])
def test_post_bad_supply_fails(tmp_path, vdd):
    write_wrdata(tmp_path / "droop.dat", waves())
    assert post(tmp_path, vdd=vdd).returncode != 0


def test_post_missing_waveform_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "droop.dat" in done.stderr
