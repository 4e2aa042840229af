import numpy as np
import pytest

from measure.energy import average_power_w, energy_j

VDD = 1.2


def supply_branch():
    """ngspice branch current of the supply: a 1 mA draw from 2 ns to 4 ns, negative as ngspice prints it."""
    time = np.array([0.0, 2e-9, 2.001e-9, 4e-9, 4.001e-9, 10e-9])
    branch = -np.array([0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0])
    return time, branch


def test_known_pulse():
    time, branch = supply_branch()
    energy = energy_j(time, -branch, VDD, 0.0, 10e-9)
    assert energy == pytest.approx(1.2 * 1e-3 * 2e-9, rel=1e-9, abs=0)


def test_window_cuts_the_pulse_by_interpolation():
    time, branch = supply_branch()
    assert energy_j(time, -branch, VDD, 3e-9, 10e-9) == pytest.approx(1.2e-3 * 1.0005e-9, rel=1e-9, abs=0)
    assert energy_j(time, -branch, VDD, 0.0, 2e-9) == 0.0


def test_ramp_between_samples():
    time = np.array([0.0, 10e-9])
    current = np.array([0.0, 1e-3])
    assert energy_j(time, current, VDD, 0.0, 5e-9) == pytest.approx(1.5e-12, rel=1e-12, abs=0)
    assert energy_j(time, current, VDD, 5e-9, 10e-9) == pytest.approx(4.5e-12, rel=1e-12, abs=0)


def test_average_power():
    time, branch = supply_branch()
    assert average_power_w(time, -branch, VDD, 2.001e-9, 4e-9) == pytest.approx(1.2e-3, rel=1e-9, abs=0)
    assert average_power_w(time, -branch, VDD, 0.0, 10e-9) == pytest.approx(1.2e-3 * 0.2, rel=1e-9, abs=0)


def test_branch_sign_gives_negative_energy():
    time, branch = supply_branch()
    assert energy_j(time, branch, VDD, 0.0, 10e-9) < 0


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (0.0, 11e-9)])
def test_bad_window_fails(start, stop):
    time, branch = supply_branch()
    with pytest.raises(ValueError):
        energy_j(time, -branch, VDD, start, stop)


@pytest.mark.parametrize("time, current, vdd", [
    ([0.0, 1e-9], [0.0], VDD),
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0], VDD),
    ([0.0, 1e-9], [0.0, float("nan")], VDD),
    ([0.0, 1e-9], [0.0, 1.0], 0.0),
])
def test_garbled_trace_fails(time, current, vdd):
    with pytest.raises(ValueError):
        energy_j(time, current, vdd, 0.0, 1e-9)
