"""Burst bench figures."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from gotlume import measure
from gotlume.waveform import WaveformError, read

END = 45e-9


@dataclass(frozen=True)
class Burst:
    pulses: list
    count: int
    power: float
    tail: float
    handover: float
    centres: list
    flatness: list


def burst(path, swing):
    """Edges, widths and count of one burst, with the power, tail and hand-over figures."""
    print(f"reading {path}", file=sys.stderr)
    wave = read(path, until=END)
    time = wave.time
    vdd = measure.median_between(time, wave["v(vdd)"], 0, END)
    load = -wave["i(vemit)"]
    dummy = -wave["i(vdummy)"]

    # Find the enable and the data edges
    enable = measure.first_crossing(time, wave["v(en_mod)"], vdd / 2, "rise")
    data = wave["v(data_p)"] - wave["v(data_n)"]
    first_edge = measure.first_crossing(time, data, 0.0, "rise")
    last_edge = measure.crossings(time, data, 0.0, "fall")[-1]

    # Take the low level after wake-up, before the first edge
    low = measure.median_between(time, load, first_edge - 5e-9, first_edge)
    print(f"  low level {low * 1e3:.3f} mA", file=sys.stderr)

    # Measure every pulse against its own high level
    pulses = measure.pulses(time, load, low, start=first_edge - 1e-9, stop=END)
    window = time >= first_edge - 1e-9
    count = measure.count_pulses(time[window], load[window], low, swing)

    # Supply power over the awake window, references included
    supply = -(wave["i(vdd)"] + wave["i(vref_mod)"] + wave["i(vref_bias)"] + wave["i(vref_core)"])
    power = vdd * measure.average(time, supply, enable + 20e-9, last_edge)

    # Tail headroom during the burst
    # An idle segment's tail floats near the switch gates, so the lowest of both is the one that carries current.
    inside = (time >= first_edge) & (time <= last_edge + 1e-9)
    tail = min(float(wave[name][inside].min()) for name in ("v(xdut.tail_80)", "v(xdut.tail_240)"))

    # Summed switch current at the crossings
    handover, when = measure.handover(time, load, dummy, first_edge, last_edge)
    print(f"  least summed switch current {handover:.1f}% at {when * 1e9:.3f} ns", file=sys.stderr)

    # Place each pulse against its data pulse, and hold its top and low level
    centres = measure.centres(time, data, pulses)
    flatness = measure.flatness(time, load, data, low, pulses, end=END)
    return Burst(pulses, count, power, tail, handover, centres, flatness)


def main(arguments=None):
    # Take the record's name and the setting's swing, the 32 mA burst by default
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (0, 2):
        sys.exit("usage: python3 -m gotlume.burst [RECORD SWING_AMPS]")
    name, swing = arguments if arguments else ("burst.txt", "32e-3")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = burst(folder / name, float(swing))
    for pulse in run.pulses:
        print(f"rise_ps = {pulse.rise * 1e12:.2f}")
    for pulse in run.pulses:
        print(f"fall_ps = {pulse.fall * 1e12:.2f}")
    for pulse in run.pulses:
        print(f"pulse_width_ns = {pulse.width * 1e9:.4f}")
    print(f"pulses = {run.count}")
    print(f"power_mw = {run.power * 1e3:.3f}")
    print(f"tail_min_v = {run.tail:.4f}")
    print(f"handover_pct = {run.handover:.2f}")
    for level in run.flatness:
        print(f"flat_{level.level}_pct = {level.drift * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"burst: {error}")
