"""Prints the droop bench's figures from its waveform, droop.dat in the run folder."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.droop import droop_bench  # noqa: E402
from measure.environment import setting, supply  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        figures = droop_bench(read_wrdata(folder / "droop.dat"), supply(setting("SIGNOFF_VDD")))
    except ValueError as error:
        print(f"droop_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
