import math

import numpy as np

from measure.waveform import window


def energy_j(time, supply_current, vdd, start, stop):
    """Supply energy over [start, stop] from the current drawn out of the supply (positive)."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} V must be positive")
    instants, current = window(time, supply_current, start, stop)
    power = vdd * current
    return float(np.sum((power[1:] + power[:-1]) * np.diff(instants)) / 2)


def average_power_w(time, supply_current, vdd, start, stop):
    return energy_j(time, supply_current, vdd, start, stop) / (stop - start)
