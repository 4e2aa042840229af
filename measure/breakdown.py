import math

import numpy as np

from measure.energy import energy_j
from measure.model import COLUMNS, ModelError, cycle_energies_pj

# A near read's energy is a cycle with port A reading, less an idle cycle. Supply groups give the
# energy that each block draws. A line's energy is the charge that its driver pushes into it, times
# vdd, and belongs to the line rather than to the driver's block.


def charge_energies_pj(time, line_current, vdd, edges):
    """vdd times the charge pushed into a line in each cycle, from the current of a source in series
    with it (positive into the line)."""
    if len(edges) < 2:
        raise ModelError("at least two edges are needed for one cycle")
    pushed = np.clip(np.asarray(line_current, dtype=float), 0.0, None)
    return [energy_j(time, pushed, vdd, start, stop) * 1e12 for start, stop in zip(edges, edges[1:])]


def near_read_rows(periphery, column, lines, owner, ones, cycles):
    """Energy of a near read above an idle cycle by group, in pJ, for a word with ones of its
    COLUMNS bits at one.

    periphery and column map a supply group to its cycle energies, lines a line group to its
    charge energies, owner a line group to the supply group that drives it. cycles names the
    indices of the idle, near zero and near one cycles.
    """
    if not 0 <= ones <= COLUMNS:
        raise ModelError(f"a word of {COLUMNS} bits cannot hold {ones} ones")
    unknown = sorted(set(owner.values()) - set(periphery) - set(column))
    if unknown or set(owner) != set(lines):
        raise ModelError(f"lines and their owners do not match the groups ({', '.join(unknown) or 'lines'})")
    idle, zero, one = (cycles[name] for name in ("idle", "near_zero", "near_one"))

    def word(series, columns):
        mix = ((COLUMNS - ones) * series[zero] + ones * series[one]) / COLUMNS
        return columns * (mix - series[idle])

    rows = {}
    for name, series in lines.items():
        scale = COLUMNS if owner[name] in column else 1
        rows[name] = word(series, scale)
    for name, series in periphery.items():
        rows[name] = word(series, 1) - sum(rows[line] for line, group in owner.items() if group == name)
    for name, series in column.items():
        rows[name] = word(series, COLUMNS) - sum(rows[line] for line, group in owner.items() if group == name)
    bad = [name for name, value in rows.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"energy of {', '.join(bad)} is not finite")
    return rows


__all__ = ["charge_energies_pj", "cycle_energies_pj", "near_read_rows"]
