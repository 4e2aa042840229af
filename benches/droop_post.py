"""Prints the droop bench's figures from its waveform, droop.dat in the run folder."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.droop import droop_bench  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR", "").strip()
        text = os.environ.get("SIGNOFF_VDD", "").strip()
        if not folder or not text:
            raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        vdd = float(text)
        if not (math.isfinite(vdd) and vdd > 0):
            raise ValueError(f"SIGNOFF_VDD {text!r} must be positive")
        figures = droop_bench(read_wrdata(Path(folder) / "droop.dat"), vdd)
    except ValueError as error:
        print(f"droop_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
