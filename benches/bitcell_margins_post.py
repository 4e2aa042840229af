"""Prints the bitcell margins bench's figures from its six sweeps in the run folder."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.environment import setting, supply  # noqa: E402
from measure.margins import margins_bench  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

SWEEPS = ("write1", "write0", "hold1", "hold0", "retention1", "retention0")


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        waves = [read_wrdata(folder / f"margins_{sweep}.dat", scale="v-sweep") for sweep in SWEEPS]
        figures = margins_bench(*waves, supply(setting("SIGNOFF_VDD")))
    except ValueError as error:
        print(f"bitcell_margins_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
