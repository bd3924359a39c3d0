"""Pulse width across the data range."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotlume import measure
from gotlume.burst import END, burst
from gotlume.waveform import WaveformError, read

PULSES = 8
NOMINAL = 32e-3
WIDTH = 1.25e-9

# Each record with the p-p swing at each pin, the 0-100% edge and the common mode of its data
RECORDS = {
    "data_swing300.txt": (0.3, 62.5e-12, 2.0),
    "data_swing500.txt": (0.5, 62.5e-12, 2.0),
    "data_edge30.txt": (0.4, 30e-12, 2.0),
    "data_edge150.txt": (0.4, 150e-12, 2.0),
    "data_common16.txt": (0.4, 62.5e-12, 1.6),
    "data_common24.txt": (0.4, 62.5e-12, 2.4),
}

# Each figure and the two records that it compares
FIGURES = [
    ("width_swing_ps", "data_swing300.txt", "data_swing500.txt"),
    ("width_edge_ps", "data_edge30.txt", "data_edge150.txt"),
    ("width_common_ps", "data_common16.txt", "data_common24.txt"),
]

# Allow the rounding of the written record
VOLTS_SLACK = 2e-3
EDGE_SLACK = 0.03
WIDTH_SLACK = 1e-12


@dataclass(frozen=True)
class Data:
    swing: float
    edge: float
    common: float
    widths: list


def data_source(path):
    """Pin swing, 0-100% edge, common mode and 50% widths of the data source behind inp.
    The source is open-circuit, so its swing is twice the swing at the pin."""
    wave = read(path, until=END)
    time, source = wave.time, wave["v(data_p)"]
    low, high = float(source.min()), float(source.max())
    if not high > low:
        raise WaveformError(f"{path}: the data source does not move")

    # Time the first rise between 10 and 90%
    rise10 = measure.first_crossing(time, source, low + 0.1 * (high - low), "rise")
    rise90 = measure.first_crossing(time, source, low + 0.9 * (high - low), "rise")

    # Pair every 50% rise with the next fall
    middle = (low + high) / 2
    rises = measure.crossings(time, source, middle, "rise")
    falls = measure.crossings(time, source, middle, "fall")
    widths = [float(falls[falls > rise][0] - rise) for rise in rises if np.any(falls > rise)]
    return Data((high - low) / 2, (rise90 - rise10) / 0.8, middle, widths)


def check_data(path, swing, edge, common):
    """Refuse a record whose data source is not the one that its name stands for."""
    data = data_source(path)
    if abs(data.swing - swing) > VOLTS_SLACK:
        raise WaveformError(f"{path}: data swing {data.swing * 1e3:.1f} mV at the pins, not {swing * 1e3:.0f} mV")
    if abs(data.edge - edge) > EDGE_SLACK * edge:
        raise WaveformError(f"{path}: data edge {data.edge * 1e12:.1f} ps from 0 to 100%, not {edge * 1e12:.1f} ps")
    if abs(data.common - common) > VOLTS_SLACK:
        raise WaveformError(f"{path}: data common mode {data.common:.3f} V, not {common:.1f} V")
    if len(data.widths) != PULSES:
        raise WaveformError(f"{path}: {len(data.widths)} data pulses, not {PULSES}")
    worst = max(data.widths, key=lambda width: abs(width - WIDTH))
    if abs(worst - WIDTH) > WIDTH_SLACK:
        raise WaveformError(f"{path}: a data pulse is {worst * 1e9:.4f} ns wide at 50%, not 1.25 ns")


def changes(first, second):
    """Absolute change of each pulse's width from one burst to the other."""
    for run in (first, second):
        if len(run.pulses) != PULSES:
            raise WaveformError(f"{len(run.pulses)} pulses in a burst, not {PULSES}")
    result = []
    for before, after in zip(first.pulses, second.pulses):
        if abs(after.start - before.start) > WIDTH / 2:
            raise WaveformError(
                f"pulses rising at {before.start:.6g} s and {after.start:.6g} s do not belong together"
            )
        result.append(abs(after.width - before.width))
    return result


def figures(folder):
    """Each figure's change of width, pulse by pulse, in seconds."""
    folder = Path(folder)
    runs = {}
    for name, (swing, edge, common) in RECORDS.items():
        check_data(folder / name, swing, edge, common)
        runs[name] = burst(folder / name, NOMINAL)
        widths = [pulse.width * 1e12 for pulse in runs[name].pulses]
        print(f"  {name}: width {min(widths):.1f} to {max(widths):.1f} ps", file=sys.stderr)
    return {figure: changes(runs[first], runs[second]) for figure, first, second in FIGURES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for figure, values in figures(folder).items():
        for value in values:
            print(f"{figure} = {value * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"data_range: {error}")
