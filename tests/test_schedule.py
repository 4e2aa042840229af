import re
from pathlib import Path

import pytest

from measure import schedule


def test_function_patterns_read_every_register_on_both_ports():
    for pattern in (0, 1, 2):
        reads = schedule.reads(pattern)
        assert [(r.cycle, r.register) for r in reads if r.port == "a"] == [(k, k - 1) for k in range(1, 17)]
        assert [(r.cycle, r.register) for r in reads if r.port == "b"] == [(k, k - 2) for k in range(2, 18)]


def test_expected_words():
    assert {r.register: r.word for r in schedule.reads(0)} == {
        register: 0xAAAA if register % 2 == 0 else 0x5555 for register in range(16)
    }
    assert {r.register: r.word for r in schedule.reads(1)} == {register: 1 << register for register in range(16)}
    assert {r.word for r in schedule.reads(2)} == {0}
    assert {r.word for r in schedule.reads(3)} == {0xA5A5}


def test_power_pattern_writes_and_reads_every_cycle():
    plan = schedule.cycles(3)
    assert [cycle.write[0] for cycle in plan] == [k % 16 for k in range(20)]
    assert [cycle.read_a for cycle in plan] == [None] + [(k - 1) % 16 for k in range(1, 20)]
    assert [cycle.read_b for cycle in plan] == [None, None] + [(k - 2) % 16 for k in range(2, 20)]


def test_near_energy_pattern():
    plan = schedule.cycles(4)
    words = [cycle.write[1] for cycle in plan[:4]]
    zeros = sum(16 - bin(word).count("1") for word in words)
    assert zeros == 53
    assert [cycle.read_a for cycle in plan] == [None] * 4 + [0, 1, 2, 3, 0, 1, 2, 3] + [None] * 8
    assert all(cycle.read_b is None for cycle in plan)
    assert all(cycle.write is None for cycle in plan[4:])
    assert [r.word for r in schedule.reads(4)] == [0x0841, 0x1102, 0x2204, 0x0408] * 2


def test_energy_windows_hold_the_right_cycles():
    plan = schedule.cycles(4)
    assert all(plan[k].read_a is not None for k in schedule.NEAR_READ_CYCLES)
    assert all(plan[k] == schedule.Cycle(k, None, None, None) for k in schedule.IDLE_CYCLES)
    assert list(schedule.POWER_CYCLES) == list(range(2, 18))


def test_timing():
    assert schedule.rising_edges_ps()[0] == 1_000_000
    assert schedule.rising_edges_ps()[6] == 7_000_000
    assert schedule.rising_edges_ps()[7:] == [8_000_000 + 10_000 * k for k in range(21)]
    assert schedule.launch_ps(0) == 7_001_000
    assert schedule.launch_ps(5) == 8_041_000
    assert schedule.STOP_PS == 8_202_000


def test_hold_pattern_launches_at_the_edge():
    assert schedule.launch_ps(0, 5) == 7_000_100
    assert schedule.launch_ps(5, 5) == 8_040_100
    assert schedule.cycles(5) == schedule.cycles(1)
    assert [read.word for read in schedule.reads(5)] == [read.word for read in schedule.reads(1)]


def test_macro_deck_stops_after_the_last_cycle():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "macro.sp").read_text()
    stops = re.findall(r"^tran 50p (\S+)u 0 50n uic$", deck, re.MULTILINE)
    assert stops == [f"{schedule.STOP_PS / 1e6:g}"]


@pytest.mark.parametrize("pattern", [6, -1, "0", 1.0, True, None])
def test_unknown_pattern_fails(pattern):
    with pytest.raises(ValueError):
        schedule.cycles(pattern)
