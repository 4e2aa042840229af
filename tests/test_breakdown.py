import numpy as np
import pytest

from measure.breakdown import charge_energies_pj, near_read_rows
from measure.model import ModelError

VDD = 1.2
CYCLES = {"idle": 0, "near_zero": 1, "near_one": 2}


def test_charge_energy_counts_only_charge_pushed_into_the_line():
    time = np.linspace(0.0, 20e-9, 2001)
    # 1 mA into the line for 1 ns in the first cycle, 1 mA out of it for 2 ns in the second
    current = np.where((time >= 2e-9) & (time < 3e-9), 1e-3, 0.0) - np.where((time >= 12e-9) & (time < 14e-9), 1e-3, 0.0)
    energies = charge_energies_pj(time, current, VDD, [0.0, 10e-9, 20e-9])
    assert energies[0] == pytest.approx(1.2, rel=0.02)     # 1 pC at 1.2 V
    assert energies[1] == pytest.approx(0.0, abs=1e-9)


def test_charge_energy_needs_a_cycle():
    with pytest.raises(ModelError):
        charge_energies_pj(np.array([0.0, 1.0]), np.array([0.0, 0.0]), VDD, [0.0])


def rows(**changes):
    periphery = {"decoder_a": [1.0, 3.0, 3.0], "clock_gen": [0.5, 0.5, 0.5]}
    column = {"near_segment": [0.0, 0.2, 0.1]}
    lines = {"wordline_a": [0.0, 1.5, 1.5], "pin_a": [0.0, 0.0, 0.05]}
    owner = {"wordline_a": "decoder_a", "pin_a": "near_segment"}
    arguments = dict(periphery=periphery, column=column, lines=lines, owner=owner, ones=4, cycles=CYCLES)
    arguments.update(changes)
    return near_read_rows(**arguments)


def test_rows_of_a_known_read():
    result = rows()
    assert result["wordline_a"] == pytest.approx(1.5)
    assert result["decoder_a"] == pytest.approx(2.0 - 1.5)              # supply less its line
    assert result["clock_gen"] == pytest.approx(0.0)
    # 16 columns: 12 zeros at 0.2 and 4 ones at 0.1, less idle 0; the pin of 4 ones at 0.05
    assert result["pin_a"] == pytest.approx(4 * 0.05)
    assert result["near_segment"] == pytest.approx(12 * 0.2 + 4 * 0.1 - 0.2)
    assert sum(result.values()) == pytest.approx(2.0 + 12 * 0.2 + 4 * 0.1)


def test_rows_follow_the_count_of_ones():
    none = rows(ones=0)
    all_ones = rows(ones=16)
    assert none["near_segment"] == pytest.approx(16 * 0.2)
    assert all_ones["near_segment"] == pytest.approx(16 * 0.1 - 16 * 0.05)
    with pytest.raises(ModelError):
        rows(ones=17)


def test_rows_with_an_unknown_owner_fail():
    with pytest.raises(ModelError):
        rows(owner={"wordline_a": "decoder_b", "pin_a": "near_segment"})
    with pytest.raises(ModelError):
        rows(owner={"wordline_a": "decoder_a"})
