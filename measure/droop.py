import math

from measure.waveform import crossings, value_at, vector, window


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


# DROOP BENCH
def high_phases(time, clk, vdd):
    """(rise, fall) times of every complete high phase of clk, at vdd/2."""
    rises = crossings(time, clk, vdd / 2, 1)
    falls = crossings(time, clk, vdd / 2, -1)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            phases.append((float(rise), float(later[0])))
    return phases


def trip_margin_v(time, ramp, sensed, vdd):
    """vdd less the input of a sense inverter under a falling ramp when its output crosses vdd/2 rising."""
    rises = crossings(time, sensed, vdd / 2, 1)
    if rises.size != 1:
        raise ValueError(f"the sense output crosses vdd/2 rising {rises.size} times, once expected")
    return vdd - value_at(time, ramp, float(rises[0]))


def droop_bench(waves, vdd):
    """Figures of the droop bench.

    The read is the last high phase of clk. The replica figure is taken from the last high
    phase that ends before cal_done rises, the replica's last evaluate at the final code.
    """
    time = vector(waves, "time")
    clk = vector(waves, "v(clk)")
    done = crossings(time, vector(waves, "v(cal_done)"), vdd / 2, 1)
    if done.size != 1:
        raise ValueError(f"cal_done rises {done.size} times, once expected")
    phases = high_phases(time, clk, vdd)
    if not phases:
        raise ValueError("the clock has no complete high phase")
    before = [phase for phase in phases if phase[1] < done[0]]
    if not before:
        raise ValueError("no evaluate ends before cal_done")
    read = phases[-1]
    if read[0] < done[0]:
        raise ValueError("the last evaluate starts before cal_done, so no read follows calibration")
    code = sum(
        (1 << bit) for bit in range(3) if value_at(time, vector(waves, f"v(keeper_code{bit})"), read[0]) > vdd / 2
    )
    droop = droop_v(time, vector(waves, "v(xcol.fara)"), vdd, *read)
    replica = droop_v(time, vector(waves, "v(replica_far)"), vdd, *before[-1])
    if not replica > 0:
        raise ValueError(f"replica droop {replica:.6g} V is not positive, so the ratio has no meaning")
    trip = trip_margin_v(time, vector(waves, "v(ramp)"), vector(waves, "v(trip_sensed)"), vdd)
    return {
        "droop_mv": droop * 1e3,
        "code": code,
        "trip_margin_mv": trip * 1e3,
        "replica_droop_mv": replica * 1e3,
        "droop_ratio": droop / replica,
    }
