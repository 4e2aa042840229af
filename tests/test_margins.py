import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.margins import flip, hold_margins, margins_bench, retention, write_margins
from measure.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
SWEEP = np.round(np.arange(-0.6, VDD + 1e-9, 0.004), 6)


def latch(flips_at, start_high):
    """q and qb of a cell that holds its set state until the sweep reaches flips_at (None: never)."""
    held = np.ones_like(SWEEP, dtype=bool) if flips_at is None else SWEEP < flips_at
    high = held if start_high else ~held
    return np.where(high, VDD, 0.0), np.where(high, 0.0, VDD)


def sweep_waves(prefix, drive_name, drive, flips, start_high):
    waves = {"v-sweep": SWEEP, drive_name: drive}
    for number, point in enumerate(flips):
        waves[f"v({prefix}{number}.q)"], waves[f"v({prefix}{number}.qb)"] = latch(point, start_high)
    return waves


def write_waves(flips, written_high):
    return sweep_waves("xwrite", "v(wwl)", np.maximum(SWEEP, 0.0), flips, start_high=not written_high)


def hold_waves(flips, held_high):
    noise = SWEEP if held_high else -SWEEP
    return sweep_waves("xhold", "v(noise)", noise, flips, held_high)


def retention_waves(flips, held_high):
    return sweep_waves("xhold", "v(cell)", VDD - np.maximum(SWEEP, 0.0), flips, held_high)


# FLIP POINT
def test_flip_is_interpolated_between_points():
    sweep = np.array([-0.2, 0.0, 0.2, 0.4, 0.6])
    q = np.array([1.2, 1.2, 1.0, 0.2, 0.0])
    qb = np.array([0.0, 0.0, 0.2, 0.6, 1.2])
    # q - qb goes 0.8, then -0.4 between 0.2 and 0.4
    assert flip(sweep, q, qb, start_high=True) == pytest.approx(0.2 + 0.2 * 0.8 / 1.2)


def test_flip_of_a_cell_that_holds_is_none():
    q, qb = latch(None, start_high=False)
    assert flip(SWEEP, q, qb, start_high=False) is None


def test_flip_ignores_the_setting_part():
    q, qb = latch(0.5, start_high=True)
    q[SWEEP < -0.3] = 0.0  # the cell starts in the other state and is set before 0 V
    qb[SWEEP < -0.3] = VDD
    assert flip(SWEEP, q, qb, start_high=True) == pytest.approx(0.498, abs=0.003)


def test_state_lost_by_0_fails():
    q, qb = latch(0.5, start_high=True)
    with pytest.raises(WaveformError, match="lost at 0 V"):
        flip(SWEEP, q, qb, start_high=False)


def test_sweep_that_misses_0_fails():
    sweep = np.linspace(0.1, 1.0, 10)
    with pytest.raises(WaveformError, match="does not cross 0 V"):
        flip(sweep, np.ones(10), np.zeros(10), start_high=True)


# WRITE MARGIN
def test_write_margin_is_vdd_less_the_wordline_at_the_flip():
    margins = write_margins(write_waves([0.7, 0.9], written_high=True), VDD, written_high=True)
    assert margins == pytest.approx([0.5, 0.3], abs=0.003)


def test_cell_not_written_has_a_negative_margin():
    margins = write_margins(write_waves([0.7, None], written_high=False), VDD, written_high=False)
    assert margins[1] == -VDD


def test_write_margin_direction_matters():
    with pytest.raises(WaveformError, match="lost at 0 V"):
        write_margins(write_waves([0.7], written_high=True), VDD, written_high=False)


# HOLD MARGIN AND RETENTION
def test_hold_margin_is_the_noise_at_the_flip():
    assert hold_margins(hold_waves([0.45, 0.3], True), True) == pytest.approx([0.45, 0.3], abs=0.003)
    assert hold_margins(hold_waves([0.25], False), False) == pytest.approx([0.25], abs=0.003)


def test_hold_cell_that_never_flips_fails():
    with pytest.raises(WaveformError, match="never flips"):
        hold_margins(hold_waves([None], True), True)


def test_retention_is_the_supply_at_the_flip_or_the_lowest_swept():
    voltages = retention(retention_waves([1.0, None], True), True)
    assert voltages == pytest.approx([0.2, VDD - SWEEP[-1]], abs=0.003)


# WHOLE BENCH
def bench(write_flips=((0.7, 0.8), (0.75, 0.85)), hold_flips=((0.5, 0.4), (0.45, 0.48)),
          retention_flips=((1.1, None), (None, 1.05))):
    return margins_bench(write_waves(write_flips[0], True), write_waves(write_flips[1], False),
                         hold_waves(hold_flips[0], True), hold_waves(hold_flips[1], False),
                         retention_waves(retention_flips[0], True), retention_waves(retention_flips[1], False), VDD)


def test_bench_takes_the_worse_direction_of_each_cell_and_the_worst_cell():
    figures = bench()
    # cell 0: 0.5 and 0.45 V, cell 1: 0.4 and 0.35 V
    assert figures["write_margin_mv"] == pytest.approx(350, abs=3)
    assert figures["write_margin_mean_mv"] == pytest.approx(400, abs=3)
    # cell 0: 0.5 and 0.45 V, cell 1: 0.4 and 0.48 V
    assert figures["hold_snm_mv"] == pytest.approx(400, abs=3)
    # cell 0 loses its one at 0.1 V, cell 1 its zero at 0.15 V
    assert figures["retention_mv"] == pytest.approx(150, abs=3)
    assert figures["cells"] == 2


def test_bench_finds_the_worst_in_either_order():
    forward = bench(write_flips=((0.6, 0.9), (0.6, 0.9)))
    backward = bench(write_flips=((0.9, 0.6), (0.9, 0.6)))
    assert forward["write_margin_mv"] == backward["write_margin_mv"] == pytest.approx(300, abs=3)
    forward = bench(hold_flips=((0.3, 0.5), (0.5, 0.5)))
    backward = bench(hold_flips=((0.5, 0.3), (0.5, 0.5)))
    assert forward["hold_snm_mv"] == backward["hold_snm_mv"] == pytest.approx(300, abs=3)


def test_bench_with_unequal_cell_counts_fails():
    with pytest.raises(WaveformError, match="write cells"):
        margins_bench(write_waves([0.7], True), write_waves([0.7], False), hold_waves([0.5, 0.5], True),
                      hold_waves([0.5, 0.5], False), retention_waves([1.0, 1.0], True),
                      retention_waves([1.0, 1.0], False), VDD)


def test_bench_with_a_missing_cell_fails():
    waves = write_waves([0.7, 0.8, 0.9], True)
    del waves["v(xwrite1.q)"]
    with pytest.raises(WaveformError, match="not numbered"):
        write_margins(waves, VDD, True)


def test_post_script_fails_without_its_files(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/bitcell_margins_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "margins_write1.dat: no such file" in result.stderr


# THE HOLD CELL'S COPY
def devices(path, name):
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M).group(0)
    found = {}
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].upper().startswith("XM"):
            sizes = dict(field.split("=") for field in fields if "=" in field)
            kind = next(field for field in fields if field.startswith("sg13_"))
            found[fields[0]] = (kind, sizes["w"], sizes["l"])
    return found


def test_hold_cell_copy_has_the_bitcell_devices():
    cell = devices(ROOT / "spice/bitcell.sp", "bitcell")
    copy = devices(ROOT / "benches/bitcell_snm.sp", "bitcell_snm")
    assert len(cell) == 14
    assert copy == cell
