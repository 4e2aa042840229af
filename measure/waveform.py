from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# WRDATA READER
def read_wrdata(path, scale="time"):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by lower-case name.

    scale names the first column: time for a transient, the swept source (v-sweep) for a DC sweep.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise WaveformError(f"{path}:1: no vector names")
    if _is_number(names[0]):
        raise WaveformError(f"{path}:1: first line holds numbers, not vector names (set wr_vecnames)")
    keys = [name.lower() for name in names]
    if keys[0] != scale:
        raise WaveformError(f"{path}:1: first column is {names[0]}, not {scale}")
    if scale in keys[1:]:
        raise WaveformError(f"{path}:1: {scale} appears more than once (set wr_singlescale)")
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise WaveformError(f"{path}:1: vector names repeated: {', '.join(repeated)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # Shape first, so that a short row is reported by its line rather than as a reshape failure.
    width = len(names)
    fields = []
    for number, line in enumerate(rows, start=2):
        row = line.split()
        if len(row) != width:
            raise WaveformError(f"{path}:{number}: {len(row)} values under {width} names")
        fields.extend(row)

    try:
        data = np.array(fields, dtype=float)
    except ValueError:
        index = next(i for i, field in enumerate(fields) if not _is_number(field))
        raise WaveformError(
            f"{path}:{index // width + 2}: {fields[index]!r} under {names[index % width]} is not a number"
        ) from None
    data = data.reshape(len(rows), width)

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}:{row + 2}: {names[column]} is {data[row, column]}")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformError(
            f"{path}:{row + 2}: {scale} {data[row, 0]:.12g} does not increase on {data[row - 1, 0]:.12g}"
            " (raise numdgt if the steps are finer than the printed digits)"
        )

    return {key: np.ascontiguousarray(data[:, i]) for i, key in enumerate(keys)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def vector(waves, *names):
    """The first of names found in waves, matched without regard to case."""
    for name in names:
        if name.lower() in waves:
            return waves[name.lower()]
    raise WaveformError(f"no vector {' or '.join(names)} in the waveform")


# TRACE HELPERS
def trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time {time.shape} and values {values.shape} must be 1-D of equal length")
    if time.size < 2:
        raise ValueError("a trace needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("trace time does not increase")
    return time, values


def value_at(time, values, instant):
    time, values = trace(time, values)
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:.6g} s lies outside the data, {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(instant, time, values))


def window(time, values, start, stop):
    """The trace over [start, stop], with interpolated points at both ends."""
    time, values = trace(time, values)
    if not stop > start:
        raise ValueError(f"empty window, {start:.6g} to {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} s reaches outside the data, {time[0]:.6g} to {time[-1]:.6g} s"
        )
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[first:last], [stop])),
        np.concatenate(([ends[0]], values[first:last], [ends[1]])),
    )


def crossings(time, values, level, direction=1):
    """Interpolated times at which values cross level: rising for direction > 0, falling < 0, both 0."""
    time, values = trace(time, values)
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    before, after = values[change], values[change + 1]
    return time[change] + (level - before) * (time[change + 1] - time[change]) / (after - before)


def crosses(time, values, level, start, stop):
    """True if values cross level anywhere within [start, stop]."""
    _, inside = window(time, values, start, stop)
    above = inside > level
    return bool(above.any() and not above.all())
