import pytest

from measure import schedule
from measure.macro import CAL_FAILED, MacroError, measure_macro
from measure.waveform import WaveformError, read_wrdata
from synthetic import VDD, MacroRun, fast_edge, slow_edge


def measure(run, tmp_path):
    waves = read_wrdata(run.write(tmp_path / "macro.dat"))
    return measure_macro(waves, run.pattern, run.vdd)


@pytest.mark.parametrize("pattern", [0, 1, 2, 3, 4])
def test_clean_run(pattern, tmp_path):
    result = measure(MacroRun(pattern), tmp_path)
    assert (result.bit_errors, result.invariant_errors, result.cal_clocks, result.cycles) == (0, 0, 4, 20)
    assert result.problems == [] and result.events == []


def test_cal_clocks_count_the_edge_that_raises_cal_done(tmp_path):
    assert measure(MacroRun(0, cal_edge=2), tmp_path).cal_clocks == 1
    assert measure(MacroRun(0, cal_edge=7), tmp_path).cal_clocks == 6


def test_cal_done_never_rises(tmp_path):
    result = measure(MacroRun(0, cal_edge=None), tmp_path)
    assert result.cal_clocks == CAL_FAILED
    assert result.problems == ["cal_done never rises after rst_n release"]
    assert result.bit_errors == 32 * 16


def test_cal_done_high_during_reset(tmp_path):
    run = MacroRun(0)
    run.cal_steps = [(0.5e-6, 1), (0.8e-6, 0), (slow_edge(8) + 0.2e-9, 1)]
    result = measure(run, tmp_path)
    assert result.cal_clocks == CAL_FAILED
    assert result.problems == ["cal_done is high during reset"]


def test_one_flipped_bit(tmp_path):
    run = MacroRun(0)
    run.flip("b", 9, 0)
    result = measure(run, tmp_path)
    assert (result.bit_errors, result.invariant_errors) == (1, 0)
    assert result.events == ["bits: rb_data0 in cycle 9 (register 7) is not 1"]


def test_late_output(tmp_path):
    run = MacroRun(0)
    run.settle_at("a", 5, 3, fast_edge(6) - 0.15e-9)
    result = measure(run, tmp_path)
    assert (result.bit_errors, result.invariant_errors) == (1, 1)
    assert result.events[-1].startswith("late data: ra_data3")


def test_output_just_in_time(tmp_path):
    run = MacroRun(0)
    run.settle_at("a", 5, 3, fast_edge(6) - 0.3e-9)
    result = measure(run, tmp_path)
    assert (result.bit_errors, result.invariant_errors) == (0, 0)


def test_discharge_on_a_disabled_port(tmp_path):
    run = MacroRun(0)
    run.dip("xdut.xcol5.rblb", fast_edge(1) + 6e-9, 0.4 * VDD)     # port b idle in cycle 1
    run.dip("xdut.xcol6.fara", fast_edge(18) + 2e-9, 0.3 * VDD)    # both idle in cycle 18
    run.dip("xdut.xcol7.rbla", fast_edge(1) + 6e-9, 0.1 * VDD)     # port a reads in cycle 1
    run.dip("xdut.xcol8.farb", fast_edge(3) + 2e-9, 0.1 * VDD)     # port b reads in cycle 3
    run.dip("xdut.xcol9.farb", fast_edge(0) + 2e-9, 0.55 * VDD)    # stays above vdd/2
    result = measure(run, tmp_path)
    assert result.invariant_errors == 2
    assert result.events == [
        "disabled port: xdut.xcol5.rblb falls below vdd/2 in cycle 1",
        "disabled port: xdut.xcol6.fara falls below vdd/2 in cycle 18",
    ]


def test_movement_before_cal_done(tmp_path):
    run = MacroRun(0)
    run.dip("xdut.xcol2.farb", 3e-6, 0.2 * VDD)
    run.dip("xdut.xcol3.rbla", 50e-9, 0.2 * VDD)      # power-up settling, ignored
    run.dip("xdut.xcol4.rbla", 6e-6, 0.2 * VDD)       # after cal_done
    run.toggle_output("ra_data7", 4e-6)
    run.toggle_output("ra_data7", 4.5e-6)
    result = measure(run, tmp_path)
    assert result.invariant_errors == 2
    assert sorted(result.events) == [
        "before cal_done: ra_data7 crosses vdd/2",
        "before cal_done: xdut.xcol2.farb falls below vdd/2",
    ]


def test_power(tmp_path):
    run = MacroRun(3)
    for k in range(20):
        amplitude = 100e-6 + 20e-6 * k if k in schedule.POWER_CYCLES else 5e-3
        run.pulse(fast_edge(k) + 1e-9, fast_edge(k) + 3e-9, amplitude)
    result = measure(run, tmp_path)

    # 20 uA drawn throughout, and pulses averaging 290 uA for a fifth of each cycle
    assert result.power_mw == pytest.approx(0.0936, rel=1e-6, abs=0)
    assert result.near_energy_pj is None and result.idle_energy_pj is None


def test_near_and_idle_energy(tmp_path):
    run = MacroRun(4)
    amplitudes = {4: 2e-3, 12: 2e-3}
    amplitudes.update({k: 350e-6 + 50e-6 * (k - 5) for k in schedule.NEAR_READ_CYCLES})
    amplitudes.update({k: 100e-6 for k in schedule.IDLE_CYCLES})
    for k, amplitude in amplitudes.items():
        run.pulse(fast_edge(k) + 1e-9, fast_edge(k) + 3e-9, amplitude)
    result = measure(run, tmp_path)
    assert result.near_energy_pj == pytest.approx(0.96, rel=1e-6, abs=0)
    assert result.idle_energy_pj == pytest.approx(0.48, rel=1e-6, abs=0)
    assert result.power_mw is None


@pytest.mark.parametrize("pattern", [6, -1, "4", True])
def test_unknown_pattern_fails(pattern, tmp_path):
    waves = read_wrdata(MacroRun(0).write(tmp_path / "macro.dat"))
    with pytest.raises(MacroError, match="pattern"):
        measure_macro(waves, pattern, VDD)


def test_names_match_without_case(tmp_path):
    run = MacroRun(0)
    run.upper = {"v(clk)", "i(vdd)", "v(xdut.xcol3.fara)"}
    assert measure(run, tmp_path).bit_errors == 0


def test_missing_vector_fails(tmp_path):
    run = MacroRun(0)
    run.drop = {"v(xdut.xcol15.farb)"}
    with pytest.raises(WaveformError, match="xdut.xcol15.farb"):
        measure(run, tmp_path)


def test_clock_off_schedule_fails(tmp_path):
    run = MacroRun(0)
    run.edge_shift = {schedule.SLOW_EDGES + 7: 3e-9}
    with pytest.raises(MacroError, match="clk edge 14"):
        measure(run, tmp_path)


def test_truncated_run_fails(tmp_path):
    run = MacroRun(4)
    run.stop = fast_edge(15) + 2e-9
    with pytest.raises(MacroError, match="23 rising edges"):
        measure(run, tmp_path)
