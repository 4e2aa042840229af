import math
import re

CELL_STATE = re.compile(r"\.ic v\((\S+_q)\)=(0|\{vdd\}) v\((\S+_qb)\)=(0|\{vdd\})")
FIGURE = re.compile(r"^(idd_low_ua|idd_high_ua) = (\S+)$", re.MULTILINE)
LEVELS = ("low", "high")


class StandbyError(ValueError):
    pass


def uniform_states(text, bit):
    """The power-up .ic lines of every bitcell, rewritten so that each cell stores bit."""
    if bit not in (0, 1):
        raise StandbyError(f"a stored bit must be 0 or 1, not {bit!r}")
    lines = [f"* every bitcell storing {bit}"]
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = CELL_STATE.fullmatch(line.strip())
        if not found or found.group(3) != found.group(1) + "b":
            raise StandbyError(f"not a cell state: {line!r}")
        q, qb = found.group(1), found.group(3)
        level_q, level_qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v({q})={level_q} v({qb})={level_qb}")
    if len(lines) == 1:
        raise StandbyError("the states hold no cell")
    return "\n".join(lines) + "\n"


def case_currents(log):
    """The supply current with every input low and with every input high, from one deck's log, in uA."""
    found = {}
    for name, value in FIGURE.findall(log):
        level = name.split("_")[1]
        if level in found:
            raise StandbyError(f"{name} is printed twice")
        try:
            current = float(value)
        except ValueError:
            raise StandbyError(f"{name} = {value!r} is not a number") from None
        if not (math.isfinite(current) and current > 0):
            raise StandbyError(f"{name} = {value} is not a positive current")
        found[level] = current
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise StandbyError(f"the log prints no idd_{'_ua, idd_'.join(missing)}_ua")
    return found


def worst(currents):
    """(case, current) of the largest current in {case: current}."""
    if not currents:
        raise StandbyError("no standby case was measured")
    bad = [case for case, current in currents.items() if not math.isfinite(current)]
    if bad:
        raise StandbyError(f"the standby current of {', '.join(bad)} is not finite")
    case = max(currents, key=currents.get)
    return case, currents[case]
