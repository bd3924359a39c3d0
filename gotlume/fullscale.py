"""Full-scale bench figures."""

import os
import sys
from pathlib import Path

from gotlume import measure
from gotlume.waveform import WaveformError, read


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'fullscale.txt'}", file=sys.stderr)
    wave = read(folder / "fullscale.txt", until=65e-9)
    time = wave.time
    load = -wave["i(vemit)"]

    # Take the swing of each range from the last 5 ns of each hold
    def level(stop):
        return measure.median_between(time, load, stop - 5e-9, stop)

    print(f"high_ma = {(level(25e-9) - level(35e-9)) * 1e3:.4f}")
    print(f"low_ma = {(level(55e-9) - level(65e-9)) * 1e3:.4f}")

    # Take the bias alone from the data-low hold in the high range
    print(f"bias_ma = {level(35e-9) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"fullscale: {error}")
