import math

import numpy as np

from measure.energy import energy_j
from measure.waveform import crossings, window

COLUMNS = 16


class ModelError(ValueError):
    pass


# CYCLE ENERGY
def cycle_energies_pj(time, supply_current, vdd, edges):
    """Supply energy of each cycle between successive rising edges, from ngspice's source current (negative out of the supply)."""
    if len(edges) < 2:
        raise ModelError("at least two edges are needed for one cycle")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ModelError("clock edges do not increase")
    drawn = -np.asarray(supply_current, dtype=float)
    return [energy_j(time, drawn, vdd, start, stop) * 1e12 for start, stop in zip(edges, edges[1:])]


def clock_edges(time, clk, vdd, count):
    """The first count rising crossings of clk at vdd/2."""
    rises = crossings(time, clk, vdd / 2, direction=1)
    if len(rises) < count:
        raise ModelError(f"clk rises {len(rises)} times, {count} expected")
    return [float(t) for t in rises[:count]]


# ACCESS
def access_ns(time, data, vdd, edge, period):
    """Clock edge to the data pin's rising crossing at vdd/2, within the cycle that starts at edge."""
    rises = [t for t in crossings(time, data, vdd / 2, direction=1) if edge < t < edge + period]
    if len(rises) != 1:
        raise ModelError(f"data rises {len(rises)} times in the cycle from {edge * 1e9:.3f} ns, once expected")
    return (rises[0] - edge) * 1e9


# MODEL PARAMETERS
def energy_parameters(periphery, column):
    """Word-level energies from one simulated column and the periphery, each a dict of cycle energies in pJ.

    Cycles: idle, near_zero, near_one, far_zero, far_one, write (a one into every column).
    The other 15 columns do what column 0 does, so the column's share counts 16 times.
    """
    names = ("idle", "near_zero", "near_one", "far_zero", "far_one", "write")
    for label, table in (("periphery", periphery), ("column", column)):
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelError(f"{label} energy lacks the cycles {', '.join(missing)}")
        bad = [name for name in names if not math.isfinite(table[name])]
        if bad:
            raise ModelError(f"{label} energy of {', '.join(bad)} is not finite")

    def above_idle(name):
        return periphery[name] - periphery["idle"] + COLUMNS * (column[name] - column["idle"])

    return {
        "E_IDLE_PJ": periphery["idle"] + COLUMNS * column["idle"],
        "E_NEAR_READ_PJ": above_idle("near_zero"),
        "E_NEAR_ONE_PJ": column["near_one"] - column["near_zero"],
        "E_FAR_READ_PJ": above_idle("far_zero"),
        "E_FAR_ONE_PJ": column["far_one"] - column["far_zero"],
        "E_WRITE_PJ": above_idle("write"),
    }


def access_error_pct(model_ns, transistor_ns):
    """Worst relative error of the model's access times against the transistors', read by read."""
    if len(model_ns) != len(transistor_ns) or not model_ns:
        raise ModelError(f"{len(model_ns)} model reads against {len(transistor_ns)} transistor reads")
    if any(not (math.isfinite(t) and t > 0) for t in list(model_ns) + list(transistor_ns)):
        raise ModelError("an access time is not a positive number")
    return max(abs(m - t) / t * 100 for m, t in zip(model_ns, transistor_ns))


# CALIBRATED STATE
def off_level(time, nets, levels, vdd, start, stop):
    """Nets that are anywhere in [start, stop] on the wrong side of vdd/2, from {net: trace} and {net: 0 or 1}."""
    wrong = []
    for net, values in nets.items():
        _, inside = window(time, values, start, stop)
        held = inside > vdd / 2 if levels[net] else inside < vdd / 2
        if not held.all():
            wrong.append(net)
    return sorted(wrong)


# STANDBY
def average_ua(time, supply_current, start, stop):
    """Average current drawn over [start, stop] in uA, from ngspice's source current (negative out of the supply)."""
    instants, current = window(time, -np.asarray(supply_current, dtype=float), start, stop)
    return float(np.sum((current[1:] + current[:-1]) * np.diff(instants)) / 2 / (stop - start) * 1e6)


def standby_ua(time, periphery_current, column_current, logic_ua, start, stop):
    """Macro standby current over [start, stop] in uA: the periphery, 16 columns drawing as column 0, and the logic."""
    if not (math.isfinite(logic_ua) and logic_ua >= 0):
        raise ModelError(f"logic standby current {logic_ua!r} uA is not a current drawn")
    periphery = average_ua(time, periphery_current, start, stop)
    column = average_ua(time, column_current, start, stop)
    if not (periphery > 0 and column > 0):
        raise ModelError(f"periphery {periphery:.4g} uA and column {column:.4g} uA are not both drawn from the supply")
    return periphery + COLUMNS * column + logic_ua


def low_cells(time, cells, vdd, start, stop):
    """Registers whose stored node falls under vdd/2 anywhere in [start, stop], from {register: node voltage}."""
    if not cells:
        raise ModelError("no cell node to check")
    return sorted(register for register, node in cells.items() if np.min(window(time, node, start, stop)[1]) < vdd / 2)
