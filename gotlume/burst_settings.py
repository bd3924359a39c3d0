"""Burst figures at 32 and 8 mA in the high range and at 8 and 2 mA in the low range."""

import os
import sys
from pathlib import Path

from gotlume.burst import burst
from gotlume.waveform import WaveformError

# Each setting's file, nominal swing and figure suffix
SETTINGS = [
    ("burst_high32.txt", 32e-3, None),
    ("burst_high8.txt", 8e-3, "high8"),
    ("burst_low2.txt", 2e-3, "low"),
    ("burst_low8.txt", 8e-3, "low"),
]


def spread(values):
    return max(values) - min(values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [(burst(folder / name, swing), name, suffix) for name, swing, suffix in SETTINGS]

    # Print every edge and pulse under its setting's names
    # The 32 mA burst has its own bench and rows, so it serves here only in the spreads.
    for suffix in dict.fromkeys(suffix for _, _, suffix in runs if suffix):
        chosen = [run for run, _, each in runs if each == suffix]
        for run in chosen:
            for pulse in run.pulses:
                print(f"rise_{suffix}_ps = {pulse.rise * 1e12:.2f}")
        for run in chosen:
            for pulse in run.pulses:
                print(f"fall_{suffix}_ps = {pulse.fall * 1e12:.2f}")
        for run in chosen:
            for pulse in run.pulses:
                print(f"pulse_width_{suffix}_ns = {pulse.width * 1e9:.4f}")
        for run in chosen:
            print(f"pulses_{suffix} = {run.count}")

    for run, _, suffix in runs:
        if suffix:
            print(f"handover_pct = {run.handover:.2f}")

    # Report each setting's widths and centres, then their spread over every pulse
    widths, centres = [], []
    for run, name, _ in runs:
        each_width = [pulse.width * 1e12 for pulse in run.pulses]
        each_centre = [centre * 1e12 for centre in run.centres]
        print(
            f"  {name}: width {min(each_width):.1f} to {max(each_width):.1f} ps,"
            f" centre {min(each_centre):+.1f} to {max(each_centre):+.1f} ps",
            file=sys.stderr,
        )
        widths += each_width
        centres += each_centre
    print(f"width_spread_ps = {spread(widths):.2f}")
    print(f"centre_spread_ps = {spread(centres):.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"burst_settings: {error}")
