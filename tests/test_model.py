import math

import numpy as np
import pytest

from benches.model import circuit
from measure import model
from model import params

VDD = 1.2
NS = 1e-9


def steps(levels, period=10 * NS):
    """ngspice supply current, negative out of the supply, holding each level for one period."""
    time, current = [], []
    for k, level in enumerate(levels):
        time += [k * period + (1e-15 if k else 0), (k + 1) * period]
        current += [-level, -level]
    return np.array(time), np.array(current)


def square(period=10 * NS, cycles=4, edge=0.1 * NS):
    time, clock = [0.0], [0.0]
    for k in range(cycles):
        rise = (k + 1) * period
        time += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        clock += [0.0, VDD, VDD, 0.0]
    time.append((cycles + 1) * period)
    clock.append(0.0)
    return np.array(time), np.array(clock)


# CYCLE ENERGY
def test_cycle_energy_of_a_known_current():
    time, current = steps([1e-3, 1e-3])
    energies = model.cycle_energies_pj(time, current, VDD, [0.0, 10 * NS, 20 * NS])
    assert energies == pytest.approx([12.0, 12.0], rel=1e-6)


def test_cycle_energy_keeps_the_order_of_unequal_cycles():
    for levels in ([1e-3, 2e-3], [2e-3, 1e-3]):
        time, current = steps(levels)
        energies = model.cycle_energies_pj(time, current, VDD, [0.0, 10 * NS, 20 * NS])
        assert energies == pytest.approx([12e3 * level for level in levels], rel=1e-5)


def test_cycle_energy_needs_rising_edges_in_order():
    time, current = steps([1e-3, 1e-3])
    with pytest.raises(model.ModelError):
        model.cycle_energies_pj(time, current, VDD, [10 * NS, 0.0])
    with pytest.raises(model.ModelError):
        model.cycle_energies_pj(time, current, VDD, [0.0])


# CLOCK EDGES AND ACCESS
def test_clock_edges_at_half_supply():
    time, clock = square()
    edges = model.clock_edges(time, clock, VDD, 3)
    assert edges == pytest.approx([10.05 * NS, 20.05 * NS, 30.05 * NS], rel=1e-9)


def test_clock_edges_too_few():
    time, clock = square(cycles=2)
    with pytest.raises(model.ModelError):
        model.clock_edges(time, clock, VDD, 3)


def test_access_of_a_rising_pin():
    time = np.array([0.0, 12 * NS, 12.2 * NS, 30 * NS])
    data = np.array([0.0, 0.0, VDD, VDD])
    assert model.access_ns(time, data, VDD, 10 * NS, 10 * NS) == pytest.approx(2.1, rel=1e-9)


def test_access_ignores_a_falling_pin_and_rises_outside_the_cycle():
    time = np.array([0.0, 12 * NS, 12.2 * NS, 30 * NS])
    falling = np.array([VDD, VDD, 0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.access_ns(time, falling, VDD, 10 * NS, 10 * NS)
    rising = np.array([0.0, 0.0, VDD, VDD])
    with pytest.raises(model.ModelError):
        model.access_ns(time, rising, VDD, 0.0, 10 * NS)


def test_access_refuses_two_rises():
    time = np.array([0.0, 11 * NS, 11.1 * NS, 13 * NS, 13.1 * NS, 14 * NS, 14.1 * NS, 30 * NS])
    data = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
    with pytest.raises(model.ModelError):
        model.access_ns(time, data, VDD, 10 * NS, 10 * NS)


# PARAMETERS
PERIPHERY = {"idle": 0.5, "near_zero": 0.8, "near_one": 0.8, "far_zero": 1.0, "far_one": 1.0, "write": 0.7}
COLUMN = {"idle": 0.01, "near_zero": 0.02, "near_one": 0.07, "far_zero": 0.03, "far_one": 0.2, "write": 0.04}


def test_energy_parameters_by_their_equations():
    found = model.energy_parameters(PERIPHERY, COLUMN)
    assert found["E_IDLE_PJ"] == pytest.approx(0.5 + 16 * 0.01)
    assert found["E_NEAR_READ_PJ"] == pytest.approx(0.3 + 16 * 0.01)
    assert found["E_NEAR_ONE_PJ"] == pytest.approx(0.05)
    assert found["E_FAR_READ_PJ"] == pytest.approx(0.5 + 16 * 0.02)
    assert found["E_FAR_ONE_PJ"] == pytest.approx(0.17)
    assert found["E_WRITE_PJ"] == pytest.approx(0.2 + 16 * 0.03)


def test_energy_parameters_refuse_missing_or_bad_cycles():
    with pytest.raises(model.ModelError):
        model.energy_parameters({k: v for k, v in PERIPHERY.items() if k != "write"}, COLUMN)
    with pytest.raises(model.ModelError):
        model.energy_parameters(PERIPHERY, COLUMN | {"far_one": math.nan})


def test_access_error_is_the_worst_read_in_either_order():
    assert model.access_error_pct([2.2, 2.0], [2.0, 2.0]) == pytest.approx(10.0)
    assert model.access_error_pct([2.0, 2.2], [2.0, 2.0]) == pytest.approx(10.0)
    assert model.access_error_pct([1.8, 2.0], [2.0, 2.0]) == pytest.approx(10.0)
    assert model.access_error_pct([2.0], [4.0]) == pytest.approx(50.0)


def test_access_error_refuses_unmatched_or_bad_reads():
    with pytest.raises(model.ModelError):
        model.access_error_pct([2.0], [2.0, 2.0])
    with pytest.raises(model.ModelError):
        model.access_error_pct([], [])
    with pytest.raises(model.ModelError):
        model.access_error_pct([2.0], [-1.0])


# CALIBRATED STATE
def test_off_level_from_the_start_on():
    time = np.array([0.0, 5 * NS, 10 * NS, 30 * NS])
    done = np.array([0.0, VDD, VDD, VDD])
    code = np.array([0.0, 0.0, 0.0, 0.0])
    dipped = np.array([0.0, 0.0, 0.7 * VDD, 0.0])
    nets = {"v(cal_done)": done, "v(keeper_code0)": code, "v(keeper_code1)": dipped}
    levels = {"v(cal_done)": 1, "v(keeper_code0)": 0, "v(keeper_code1)": 0}
    assert model.off_level(time, nets, levels, VDD, 5 * NS, 30 * NS) == ["v(keeper_code1)"]
    assert model.off_level(time, nets, levels, VDD, 0.0, 30 * NS) == ["v(cal_done)", "v(keeper_code1)"]
    assert model.off_level(time, nets, levels, VDD, 20 * NS, 30 * NS) == []
    with pytest.raises(ValueError):
        model.off_level(time, nets, levels, VDD, 20 * NS, 40 * NS)


# STANDBY
US = 1e-6


def flat(level, stop=4 * US):
    """ngspice supply current for a flat draw, negative out of the supply."""
    return np.array([0.0, stop]), np.array([-level, -level])


def two_levels(first, second, change=2 * US, stop=4 * US):
    time = np.array([0.0, change, change + 1e-12, stop])
    return time, -np.array([first, first, second, second])


def test_standby_of_known_currents():
    time, periphery = flat(0.2e-6)
    _, column = flat(0.05e-6)
    assert model.standby_ua(time, periphery, column, 0.1, 1 * US, 2 * US) == pytest.approx(0.2 + 16 * 0.05 + 0.1, rel=1e-9)


def test_standby_averages_over_its_window_only():
    time, periphery = two_levels(0.2e-6, 0.6e-6)
    _, column = two_levels(0.01e-6, 0.03e-6)
    assert model.standby_ua(time, periphery, column, 0.0, 0.5 * US, 1.5 * US) == pytest.approx(0.36, rel=1e-6)
    assert model.standby_ua(time, periphery, column, 0.0, 2.5 * US, 3.5 * US) == pytest.approx(1.08, rel=1e-6)
    assert model.standby_ua(time, periphery, column, 0.0, 1.5 * US, 2.5 * US) == pytest.approx(0.72, rel=1e-6)


def test_standby_refuses_a_swapped_sign_or_bad_inputs():
    time, periphery = flat(0.2e-6)
    _, column = flat(0.05e-6)
    with pytest.raises(model.ModelError):
        model.standby_ua(time, -periphery, column, 0.1, 1 * US, 2 * US)
    with pytest.raises(model.ModelError):
        model.standby_ua(time, periphery, -column, 0.1, 1 * US, 2 * US)
    with pytest.raises(model.ModelError):
        model.standby_ua(time, periphery, column, math.nan, 1 * US, 2 * US)
    with pytest.raises(ValueError):
        model.standby_ua(time, periphery, column, 0.1, 3 * US, 5 * US)
    with pytest.raises(ValueError):
        model.standby_ua(time, periphery, np.array([-1e-6, math.nan]), 0.1, 1 * US, 2 * US)


def test_low_cells_within_the_window():
    time = np.array([0.0, 1 * US, 1.1 * US, 1.2 * US, 4 * US])
    held = np.full(5, VDD)
    dipped = np.array([VDD, VDD, 0.4 * VDD, VDD, VDD])
    cells = {0: held, 5: dipped, 9: held}
    assert model.low_cells(time, cells, VDD, 0.5 * US, 2 * US) == [5]
    assert model.low_cells(time, cells, VDD, 2 * US, 3 * US) == []
    assert model.low_cells(time, {0: np.zeros(5), 1: held}, VDD, 2 * US, 3 * US) == [0]
    with pytest.raises(model.ModelError):
        model.low_cells(time, {}, VDD, 2 * US, 3 * US)
    with pytest.raises(ValueError):
        model.low_cells(time, cells, VDD, 3 * US, 5 * US)


# STANDBY STIMULUS
def test_inputs_high_after_the_rest():
    cycles = [{}, {"write": (3, 0x0001)}, {"rest": True}]
    steps = circuit.pin_steps(cycles, inputs_high_ps=2_000_000)
    assert len(steps) == 2 * 5 + 5 + 16
    assert all(history[-1] == (2_000_000, 1) for history in steps.values())
    assert steps["w_data0"] == [(0, 0), (11_000, 1), (21_000, 0), (2_000_000, 1)]
    assert all(when < 2_000_000 for history in circuit.pin_steps(cycles).values() for when, _ in history)


def test_inputs_high_refused_while_the_clock_runs():
    cycles = [{}, {"rest": True}]
    assert circuit.clock_stop_ps(cycles) == 25_100
    with pytest.raises(ValueError):
        circuit.pin_steps(cycles, inputs_high_ps=25_000)


# PARAMETER FILE
def complete_values():
    return {name: 1.5 for name, _ in params.PARAMETERS}


def test_parameter_file_holds_every_value():
    text = params.render("tt", complete_values() | {"T_FAR_NS": 2.07, "I_KEEPER_NA_7": 2680})
    assert 'localparam string CORNER = "tt";' in text
    assert "localparam real T_FAR_NS = 2.07;" in text
    assert "localparam real I_KEEPER_NA_7 = 2680.0;" in text
    assert text.count("localparam real ") == len(params.PARAMETERS)


def test_parameter_file_refuses_missing_unknown_or_bad_values():
    values = complete_values()
    del values["C_FAR_FF"]
    with pytest.raises(ValueError):
        params.render("tt", values)
    with pytest.raises(ValueError):
        params.render("tt", complete_values() | {"T_MID_NS": 1.0})
    with pytest.raises(ValueError):
        params.render("tt", complete_values() | {"E_IDLE_PJ": math.inf})
    with pytest.raises(ValueError):
        params.render('tt"; bad', complete_values())


# DECK
MBAK = """.subckt mbak clk rst_n vdd vss
xlogic ph_eval rst_n replica_fail logic_code0 logic_code1 logic_code2 logic_done logic_replica_en edge_toggle
+ vdd_logic vss mbak_cal_logic
xheader rst_n logic_code0 logic_code1 logic_code2 logic_done logic_replica_en code0 code1 code2 done replica_en
+ vdd_logic vdd vss cal_header
xcol0 rwla0 rwlb0 vdd vss column
xcol1 rwla0 rwlb0 vdd vss column
.ends mbak
"""


def test_periphery_keeps_the_header_and_drops_the_logic():
    body = circuit.periphery(MBAK)
    assert "xheader rst_n logic_code0 logic_code1 logic_code2 logic_done logic_replica_en code0" in body
    assert "vdd_logic vdd 0 cal_header" in body
    assert "xlogic" not in body and "xcol1" not in body
    assert "xcol0 rwla0 rwlb0 vdd_column 0 column" in body


def test_periphery_refuses_a_missing_header():
    without = "\n".join(line for line in MBAK.splitlines() if not line.startswith(("xheader", "+ vdd_logic vdd")))
    with pytest.raises(ValueError):
        circuit.periphery(without)


def test_deck_drives_the_logic_side_and_resets_the_header():
    text = circuit.deck("test", "header.spice", "cells.spice", "/root", MBAK, [{}, {}], {0: 1}, 30_000, "test.dat")
    assert "vlogic_done logic_done 0 {vdd}" in text
    assert all(f"vlogic_code{bit} logic_code{bit} 0 0" in text for bit in range(3))
    assert "vlogic_replica_en logic_replica_en 0 0" in text
    assert not any(line.split()[:2] in (["vdone", "done"], ["vcode0", "code0"]) for line in text.splitlines() if line)
    assert "vrst_n rst_n 0 pwl(0n 0 2n 0 2.1n {vdd})" in text
    assert circuit.RESET_RELEASE_PS + circuit.EDGE_PS < circuit.edge_ps(0)
    assert all(probe in text.split("save ", 1)[1].splitlines()[0] for probe in circuit.CALIBRATED_LEVELS)
