import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.environment import setting, supply  # noqa: E402
from measure.macro import measure_macro  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

WAVEFORM = "macro.dat"
EVENTS_SHOWN = 20


def pattern_number(text):
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_PATTERN {text!r} is not a number") from None
    if not (math.isfinite(number) and number == int(number)):
        raise ValueError(f"SIGNOFF_PATTERN {text!r} is not a whole number")
    return int(number)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        pattern = pattern_number(setting("SIGNOFF_PATTERN"))
        vdd = supply(setting("SIGNOFF_VDD"))
        result = measure_macro(read_wrdata(folder / WAVEFORM), pattern, vdd)
    except ValueError as error:
        print(f"macro_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")

    # Design failures are carried by the figures, so they are reported without failing the script.
    for event in result.events[:EVENTS_SHOWN]:
        print(f"macro_post: {event}", file=sys.stderr)
    if len(result.events) > EVENTS_SHOWN:
        print(f"macro_post: {len(result.events) - EVENTS_SHOWN} more errors", file=sys.stderr)
    for problem in result.problems:
        print(f"macro_post: error: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
