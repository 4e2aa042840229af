import pytest

from measure import standby
from measure.standby import StandbyError

STATES = """* power-up states
.ic v(xdut.xcol0.xnear.xcell0_q)=0 v(xdut.xcol0.xnear.xcell0_qb)={vdd}
.ic v(xdut.xcol3.xfar.xcell9_q)={vdd} v(xdut.xcol3.xfar.xcell9_qb)=0
"""


@pytest.mark.parametrize("bit", [0, 1])
def test_uniform_states(bit):
    lines = standby.uniform_states(STATES, bit).splitlines()
    assert lines[0] == f"* every bitcell storing {bit}"
    high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
    assert lines[1:] == [
        f".ic v(xdut.xcol0.xnear.xcell0_q)={high} v(xdut.xcol0.xnear.xcell0_qb)={low}",
        f".ic v(xdut.xcol3.xfar.xcell9_q)={high} v(xdut.xcol3.xfar.xcell9_qb)={low}",
    ]


@pytest.mark.parametrize("text", [
    ".ic v(xdut.xcol0.xnear.xcell0_q)=0\n",
    ".ic v(xdut.xcol0.xnear.xcell0_q)=0 v(xdut.xcol0.xnear.xcell1_qb)={vdd}\n",
    ".ic v(xdut.xcol0.xnear.xcell0_q)=0.6 v(xdut.xcol0.xnear.xcell0_qb)={vdd}\n",
    "* only a comment\n",
    "",
])
def test_uniform_states_refuses_what_is_not_a_cell(text):
    with pytest.raises(StandbyError):
        standby.uniform_states(text, 1)


def test_uniform_states_refuses_a_bit_that_is_not_one():
    with pytest.raises(StandbyError):
        standby.uniform_states(STATES, 2)


def test_case_currents_known_answer():
    log = "Circuit: x\nidd_low_ua = 0.974\nnoise\nidd_high_ua = 2.23\n"
    assert standby.case_currents(log) == {"low": 0.974, "high": 2.23}


@pytest.mark.parametrize("log", [
    "idd_low_ua = 0.974\n",
    "idd_high_ua = 2.23\n",
    "idd_low_ua = 0.974\nidd_high_ua = abc\n",
    "idd_low_ua = 0.974\nidd_high_ua = -2.23\n",
    "idd_low_ua = 0\nidd_high_ua = 2.23\n",
    "idd_low_ua = nan\nidd_high_ua = 2.23\n",
    "idd_low_ua = 0.974\nidd_high_ua = 2.23\nidd_high_ua = 2.3\n",
    "",
])
def test_case_currents_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(StandbyError):
        standby.case_currents(log)


@pytest.mark.parametrize("currents", [
    {"power_up_low": 0.97, "ones_high": 1.9, "zeros_low": 0.95},
    {"zeros_low": 0.95, "ones_high": 1.9, "power_up_low": 0.97},
    {"ones_high": 1.9, "power_up_low": 0.97, "zeros_low": 0.95},
])
def test_worst_in_any_order(currents):
    assert standby.worst(currents) == ("ones_high", 1.9)


def test_worst_of_nothing_fails():
    with pytest.raises(StandbyError):
        standby.worst({})


def test_worst_refuses_a_current_that_is_not_finite():
    with pytest.raises(StandbyError):
        standby.worst({"low": 1.0, "high": float("nan")})
