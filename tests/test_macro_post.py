import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import MacroRun, fast_edge

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def post(folder, pattern="4", vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_PATTERN=pattern, SIGNOFF_VDD=vdd)
    return subprocess.run(
        [sys.executable, "benches/macro_post.py"], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_prints_the_energy_figures(tmp_path):
    run = MacroRun(4)
    for k in range(5, 12):
        run.pulse(fast_edge(k) + 1e-9, fast_edge(k) + 3e-9, 500e-6)
    run.write(tmp_path / "macro.dat")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "bit_errors": "0", "invariant_errors": "0", "cal_clocks": "4", "cycles": "20",
        "near_energy_pj": "1.2", "idle_energy_pj": "0.24",
    }


def test_prints_power_for_pattern_3(tmp_path):
    MacroRun(3).write(tmp_path / "macro.dat")
    done = post(tmp_path, pattern="3")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["power_mw"] == "0.024"
    assert "near_energy_pj" not in done.stdout


def test_failed_calibration_is_a_figure(tmp_path):
    MacroRun(0, cal_edge=None).write(tmp_path / "macro.dat")
    done = post(tmp_path, pattern="0")
    assert done.returncode == 0
    assert figures(done.stdout)["cal_clocks"] == "999"
    assert figures(done.stdout)["bit_errors"] == "512"
    assert "error: cal_done never rises" in done.stderr


def test_missing_waveform_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "macro.dat: no such file" in done.stderr
    assert done.stdout == ""


def test_garbled_waveform_fails(tmp_path):
    shutil.copy(CASES / "wrdata_short_row.dat", tmp_path / "macro.dat")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "2 values under 3 names" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("pattern, vdd, message", [
    ("6", "1.2", "pattern 6 is not one of"),
    ("-1", "1.2", "pattern -1 is not one of"),
    ("two", "1.2", "SIGNOFF_PATTERN 'two' is not a number"),
    ("", "1.2", "SIGNOFF_PATTERN is not set"),
    ("0", "0", "SIGNOFF_VDD '0' must be positive"),
])
def test_bad_environment_fails(pattern, vdd, message, tmp_path):
    MacroRun(0).write(tmp_path / "macro.dat")
    done = post(tmp_path, pattern=pattern, vdd=vdd)
    assert done.returncode != 0
    assert message in done.stderr
