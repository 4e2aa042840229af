import math

from measure.waveform import window


def droop_v(time, voltage, vdd, start, stop):
    """vdd less the lowest voltage over [start, stop]."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} V must be positive")
    _, inside = window(time, voltage, start, stop)
    return vdd - float(inside.min())


def worst_droop(time, voltages, vdd, start, stop):
    """(droop, node) of the node that droops most; voltages maps node names to traces."""
    if not voltages:
        raise ValueError("no nodes to compare")
    worst = None
    for node, voltage in voltages.items():
        droop = droop_v(time, voltage, vdd, start, stop)
        if worst is None or droop > worst[0]:
            worst = (droop, node)
    return worst
