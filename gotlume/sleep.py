"""Sleep bench figure."""

import os
import sys
from pathlib import Path

import numpy as np

from gotlume import measure, netlist
from gotlume.netlist import inside_device
from gotlume.waveform import WaveformError, read

PINS = ["i(vdd)", "i(vemit)", "i(vdummy)", "i(vref_mod)", "i(vref_bias)", "i(vref_core)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'sleep.txt'}", file=sys.stderr)
    wave = read(folder / "sleep.txt", until=65e-9)
    time = wave.time
    enable = wave["v(en_mod)"]
    sleep = measure.first_crossing(time, enable, float(np.max(enable)) / 2, "fall")

    # Sum every pin's current, each supply delivering into the driver
    total = -sum(wave[pin] for pin in PINS)
    for pin in PINS:
        each = -measure.average(time, wave[pin], sleep + 30e-9, sleep + 50e-9)
        print(f"  {pin} {each * 1e6:.4f} uA", file=sys.stderr)
    print(f"sleep_ua = {measure.average(time, total, sleep + 30e-9, sleep + 50e-9) * 1e6:.4f}")

    # Check every internal node against the rails once asleep
    print(f"reading {folder / 'sleep_nodes.txt'}", file=sys.stderr)
    nodes = read(folder / "sleep_nodes.txt", until=65e-9)
    names = [name for name in nodes.names[1:] if name.startswith("xdut.") and not inside_device(name)]

    # Leave out nets that only capacitors touch, such as the bodies of extracted resistors
    connected = netlist.connected_nets(*netlist.read([folder / "run.sp", folder / "cells.spice"]))
    floating = [name for name in names if name not in connected]
    names = [name for name in names if name in connected]
    if floating:
        print(f"  left out {len(floating)} nets that no device touches: {', '.join(floating)}", file=sys.stderr)
    volts, worst = measure.excursion(nodes.time, nodes["vdd"], {name: nodes[name] for name in names}, sleep)
    print(f"  {len(names)} nodes, worst {worst} at {volts:.4f} V beyond the rails", file=sys.stderr)
    print(f"excursion_v = {volts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"sleep: {error}")
