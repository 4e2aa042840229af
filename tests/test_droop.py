import numpy as np
import pytest

from measure.droop import droop_v, worst_droop

VDD = 1.2
TIME = np.array([0.0, 100e-9, 300e-9, 500e-9, 600e-9])


def test_droop_of_87_mv():
    voltage = np.array([1.2, 1.15, 1.113, 1.16, 1.0])
    assert droop_v(TIME, voltage, VDD, 0.0, 500e-9) == pytest.approx(0.087, abs=1e-12)


def test_droop_at_an_interpolated_end():
    voltage = np.array([1.2, 1.2, 1.2, 1.2, 1.0])
    assert droop_v(TIME, voltage, VDD, 0.0, 550e-9) == pytest.approx(0.1, abs=1e-12)
    assert droop_v(TIME, voltage, VDD, 0.0, 500e-9) == 0.0


def test_worst_droop_in_both_orders():
    far_a = np.array([1.2, 1.15, 1.113, 1.16, 1.2])
    far_b = np.array([1.2, 1.18, 1.16, 1.19, 1.2])
    assert worst_droop(TIME, {"fara": far_a, "farb": far_b}, VDD, 0.0, 500e-9) == pytest.approx((0.087, "fara"))
    assert worst_droop(TIME, {"farb": far_b, "fara": far_a}, VDD, 0.0, 500e-9) == pytest.approx((0.087, "fara"))
    droop, node = worst_droop(TIME, {"fara": far_b, "farb": far_a}, VDD, 0.0, 500e-9)
    assert (round(droop, 12), node) == (0.087, "farb")


@pytest.mark.parametrize("start, stop", [(300e-9, 300e-9), (400e-9, 100e-9), (0.0, 700e-9)])
def test_bad_window_fails(start, stop):
    with pytest.raises(ValueError):
        droop_v(TIME, np.full(5, VDD), VDD, start, stop)


def test_no_nodes_fails():
    with pytest.raises(ValueError):
        worst_droop(TIME, {}, VDD, 0.0, 500e-9)


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        droop_v(TIME, np.array([1.2, 1.2, float("nan"), 1.2, 1.2]), VDD, 0.0, 500e-9)
    with pytest.raises(ValueError):
        droop_v(TIME[:4], np.full(5, VDD), VDD, 0.0, 300e-9)
