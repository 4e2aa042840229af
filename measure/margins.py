import numpy as np

from measure.waveform import WaveformError, vector

# Each sweep file holds the swept voltage, one drive vector (the wordline, the noise source or the
# cell supply) and q and qb of every cell. The measured part starts at sweep 0, where each cell must
# still hold the state that the negative part set.


def cells(waves, prefix):
    """Instance numbers of the cells named prefixN in the waveform, in order."""
    found = set()
    for name in waves:
        if name.startswith(f"v({prefix}") and name.endswith(".q)"):
            number = name[len(f"v({prefix}"):-len(".q)")]
            if number.isdigit():
                found.add(int(number))
    if not found:
        raise WaveformError(f"no cell {prefix}N in the waveform")
    numbers = sorted(found)
    if numbers != list(range(len(numbers))):
        raise WaveformError(f"cells {prefix}N are not numbered 0 to {len(numbers) - 1}")
    return numbers


def flip(sweep, q, qb, start_high):
    """First sweep value at or after 0 where q - qb leaves the state set below 0, or None.

    Raises if the state at sweep 0 is not the one set.
    """
    sweep = np.asarray(sweep, dtype=float)
    difference = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if sweep[0] > 0 or sweep[-1] <= 0:
        raise WaveformError(f"sweep {sweep[0]:.4g} to {sweep[-1]:.4g} V does not cross 0 V")
    held = difference if start_high else -difference
    at_zero = float(np.interp(0.0, sweep, held))
    if at_zero <= 0:
        raise WaveformError(f"the state set below 0 V is lost at 0 V (q - qb = {float(np.interp(0.0, sweep, difference)):.4g} V)")
    first = int(np.searchsorted(sweep, 0.0, side="left"))
    measured = np.concatenate(([0.0], sweep[first:]))
    levels = np.concatenate(([at_zero], held[first:]))
    lost = np.flatnonzero(levels <= 0)
    if lost.size == 0:
        return None
    after = int(lost[0])
    before = after - 1
    share = levels[before] / (levels[before] - levels[after])
    return float(measured[before] + share * (measured[after] - measured[before]))


def write_margins(waves, vdd, written_high):
    """vdd less the wordline voltage at which each cell takes the written value, in volts.

    A cell that is not written by a full wordline gets a negative margin of -vdd.
    """
    sweep = vector(waves, "v-sweep")
    wordline = vector(waves, "v(wwl)")
    margins = []
    for number in cells(waves, "xwrite"):
        q = vector(waves, f"v(xwrite{number}.q)")
        qb = vector(waves, f"v(xwrite{number}.qb)")
        point = flip(sweep, q, qb, start_high=not written_high)
        margins.append(-vdd if point is None else vdd - float(np.interp(point, sweep, wordline)))
    return np.array(margins)


def hold_margins(waves, held_high):
    """Noise voltage at which each cell loses the held state, in volts (one lobe)."""
    sweep = vector(waves, "v-sweep")
    noise = np.abs(vector(waves, "v(noise)"))
    margins = []
    for number in cells(waves, "xhold"):
        point = flip(sweep, vector(waves, f"v(xhold{number}.q)"), vector(waves, f"v(xhold{number}.qb)"), held_high)
        if point is None:
            raise WaveformError(f"xhold{number} never flips, so the sweep does not reach its margin")
        margins.append(float(np.interp(point, sweep, noise)))
    return np.array(margins)


def retention(waves, held_high):
    """Cell supply at which each cell loses the held state, in volts; the sweep's lowest supply if kept."""
    sweep = vector(waves, "v-sweep")
    supply = vector(waves, "v(cell)")
    lowest = float(supply[-1])
    voltages = []
    for number in cells(waves, "xhold"):
        point = flip(sweep, vector(waves, f"v(xhold{number}.q)"), vector(waves, f"v(xhold{number}.qb)"), held_high)
        voltages.append(lowest if point is None else float(np.interp(point, sweep, supply)))
    return np.array(voltages)


def margins_bench(write1, write0, hold1, hold0, retention1, retention0, vdd):
    """The bench's figures in mV: the worst cell of each margin, with the mean and sigma over cells."""
    write = np.minimum(write_margins(write1, vdd, True), write_margins(write0, vdd, False))
    hold = np.minimum(hold_margins(hold1, True), hold_margins(hold0, False))
    kept = np.maximum(retention(retention1, True), retention(retention0, False))
    if not (write.size == hold.size == kept.size):
        raise WaveformError(f"{write.size} write cells, {hold.size} hold cells and {kept.size} retention cells")
    figures = {}
    for name, values, worst in (("write_margin", write, np.min), ("hold_snm", hold, np.min),
                                ("retention", kept, np.max)):
        figures[f"{name}_mv"] = 1000 * float(worst(values))
        figures[f"{name}_mean_mv"] = 1000 * float(np.mean(values))
        figures[f"{name}_sigma_mv"] = 1000 * float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    figures["cells"] = int(write.size)
    return figures
