"""Burst figures at 8 mA in both ranges and at 2 mA in the low range."""

import os
import sys
from pathlib import Path

from gotlume.burst import burst
from gotlume.waveform import WaveformError

# Each setting's file, nominal swing and figure suffix
SETTINGS = [
    ("burst_high8.txt", 8e-3, "high8"),
    ("burst_low2.txt", 2e-3, "low"),
    ("burst_low8.txt", 8e-3, "low"),
]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [(burst(folder / name, swing), suffix) for name, swing, suffix in SETTINGS]

    # Print every edge and pulse under its setting's names
    for suffix in dict.fromkeys(suffix for _, suffix in runs):
        chosen = [run for run, each in runs if each == suffix]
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

    for run, _ in runs:
        print(f"handover_pct = {run.handover:.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"burst_settings: {error}")
