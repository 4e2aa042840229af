import math
import os


def setting(name):
    """A SIGNOFF_* setting of the run that calls a post script."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def supply(text):
    try:
        vdd = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SIGNOFF_VDD {text!r} must be positive")
    return vdd
