"""Node, tail current and device voltage tables of the driver."""

import sys
from pathlib import Path

import numpy as np

from gotlume import measure, netlist
from gotlume.netlist import inside_device
from gotlume.waveform import WaveformError, read

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STRESS_CORNER = "ff_hot"
END = 100e-9
RUNS = Path("build/signoff/gotlume.sim.nodes/spec/nodes")
PINS = ["inp", "inn", "outp", "outn", "iref_mod", "iref_bias", "iref_core"]

# Each hold's window, the last 5 ns before the next change
PHASES = {"low": (40e-9, 45e-9), "high": (65e-9, 70e-9), "asleep": (95e-9, 100e-9)}

# Each tail: its label, its block and the net that its devices drain into
TAILS = [
    ("input stage tail", "input_stage", "tail"),
    ("pre-driver tail", "predriver", "tail"),
    ("modulation source, 80-unit output", "modulation_source", "tail_80"),
    ("modulation source, 240-unit output", "modulation_source", "tail_240"),
    ("bias source output", "bias_source", "out"),
]
RATED_LENGTH = {"nmos": 0.6e-6, "pmos": 0.5e-6}
RATING = 3.3

# Allow the solver's error at a node held on a rail
RAIL_SLACK = 0.01


def levels(wave):
    """Median of each node in each phase."""
    names = [name for name in wave.names[1:] if name.startswith("xdut.") and not inside_device(name)]
    table = {}
    for name in names + PINS:
        table[name.removeprefix("xdut.")] = tuple(
            measure.median_between(wave.time, wave[name], *window) for window in PHASES.values()
        )
    return table


def tail_devices(devices, tails=TAILS):
    """The devices of each tail, found by the net their drains are on."""
    found = {}
    for label, cell, net in tails:
        chosen = [device for device in devices if device.cell == cell and device.local_drain == net]
        if not chosen:
            raise WaveformError(f"no device of {cell} has its drain on {net}")
        found[label] = chosen
    return found


def current_column(device):
    return f"@n.{device.path}.n{device.model}[ids]"


def tail_currents(wave, tails):
    """Median of each tail's summed drain current in each phase."""
    table = {}
    for label, chosen in tails.items():
        total = sum(wave[current_column(device)] for device in chosen)
        table[label] = tuple(measure.median_between(wave.time, total, *window) for window in PHASES.values())
    return table


def voltage(wave, node):
    return np.zeros_like(wave.time) if node == "0" else wave[node]


def stress(time, drain, gate, source, start, stop):
    """Largest gate voltage, to source or drain, and largest drain-source voltage between two times."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise WaveformError(f"no samples between {start:.6g} s and {stop:.6g} s")
    drain, gate, source = drain[inside], gate[inside], source[inside]
    gate_most = float(np.max(np.maximum(np.abs(gate - source), np.abs(gate - drain))))
    drain_most = float(np.max(np.abs(drain - source)))
    return gate_most, drain_most


def settled_stress(time, drain, gate, source):
    """Largest of the hold medians of the gate-source, gate-drain and drain-source voltages."""
    pairs = (gate - source, gate - drain, drain - source)
    return max(abs(measure.median_between(time, pair, *window)) for pair in pairs for window in PHASES.values())


def flags(device, most, supply, settled=None):
    """Notes for a device whose largest voltage passes the supply, or the rating while short."""
    notes = []
    if most > supply + RAIL_SLACK:
        edge_only = settled is not None and settled <= supply + RAIL_SLACK
        notes.append("above the supply at an edge only" if edge_only else "above the supply")
    if most > RATING and device.length < RATED_LENGTH[device.kind]:
        notes.append(f"above {RATING} V at L under {RATED_LENGTH[device.kind] * 1e6:g} um")
    return ", ".join(notes)


def corner_run(corner):
    folder = RUNS / corner
    print(f"reading {folder}", file=sys.stderr)
    wave = read(folder / "nodes.txt", until=END)
    currents = read(folder / "currents.txt", until=END)
    devices = netlist.devices(*netlist.read([folder / "run.sp", folder / "cells.spice"]))
    return wave, currents, devices


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main(target):
    node_levels, currents, runs = {}, {}, {}
    for corner in CORNERS:
        runs[corner] = corner_run(corner)
        wave, current_wave, devices = runs[corner]
        node_levels[corner] = levels(wave)
        currents[corner] = tail_currents(current_wave, tail_devices(devices))

    # Find the device voltages awake and asleep at the stress corner
    wave, _, devices = runs[STRESS_CORNER]
    supply = float(np.max(wave["vdd"]))
    enable = wave["en_mod"]
    asleep = measure.first_crossing(wave.time, enable, float(np.max(enable)) / 2, "fall")
    stresses = []
    for device in devices:
        terminals = [voltage(wave, node) for node in (device.drain, device.gate, device.source)]
        awake_gate, awake_drain = stress(wave.time, *terminals, 0.0, asleep)
        sleep_gate, sleep_drain = stress(wave.time, *terminals, asleep, END)
        most = max(awake_gate, awake_drain, sleep_gate, sleep_drain)
        settled = settled_stress(wave.time, *terminals)
        stresses.append((device, (awake_gate, awake_drain, sleep_gate, sleep_drain), flags(device, most, supply, settled)))
    flagged = [device.path for device, _, note in stresses if note]
    print(f"{len(devices)} devices at {STRESS_CORNER}, {len(flagged)} flagged", file=sys.stderr)

    # Write the node and tail tables
    phase_header = [f"{corner} {phase}" for corner in CORNERS for phase in PHASES]
    node_rows = [
        [name] + [f"{level:.3f}" for corner in CORNERS for level in node_levels[corner][name]]
        for name in node_levels[CORNERS[0]]
    ]
    current_rows = [
        [label] + [f"{current * 1e3:.3f}" for corner in CORNERS for current in currents[corner][label]]
        for label, _, _ in TAILS
    ]
    stress_rows = [
        [device.path.removeprefix("xdut."), device.kind.upper(), f"{device.length * 1e6:g}"]
        + [f"{volts:.3f}" for volts in values]
        + [note]
        for device, values, note in stresses
    ]
    tail_names = ", ".join(
        f"{label} ({' + '.join(device.path.removeprefix('xdut.') for device in chosen)})"
        for label, chosen in tail_devices(runs[CORNERS[0]][2]).items()
    )
    lines = [
        "Node levels",
        "===========",
        "",
        f"This file is written by ``make nodes`` (gotlume/nodes.py) from the nodes bench at {', '.join(CORNERS)}, on the schematic.",
        "The driver wakes from sleep with the burst's settings (iref_mod, iref_bias and iref_core 100 uA, range high).",
        "Both enables rise at 2 ns with data low, data steps high at 45 ns, and both enables fall at 70 ns for 30 ns of sleep.",
        "Each level is the median of the last 5 ns of its hold, in volts.",
        "",
    ]
    lines += list_table(["Node"] + phase_header, node_rows)
    lines += [
        "Tail currents",
        "-------------",
        "",
        "Each tail current is the summed drain current of the devices whose drains are on that tail, in mA, over the same holds.",
        f"The devices are: {tail_names}.",
        "",
    ]
    lines += list_table(["Tail"] + phase_header, current_rows)
    lines += [
        "Device voltages",
        "---------------",
        "",
        f"Each MOS device's largest gate voltage (the larger of its gate-source and gate-drain voltage) and largest drain-source voltage at {STRESS_CORNER}, with the supply at {supply:.2f} V, in volts.",
        "Awake runs from the start to the enables' 50% fall, and asleep from there to the end of the run, so the wake, the data step and the fall of the enables are included.",
        f"A device is flagged when either voltage is above the supply by more than {RAIL_SLACK * 1e3:g} mV, or above {RATING} V on an NMOS shorter than {RATED_LENGTH['nmos'] * 1e6:g} um or a PMOS shorter than {RATED_LENGTH['pmos'] * 1e6:g} um.",
        "The flag says 'at an edge only' where every hold's median stays within the supply, so the excess comes from the data step or an enable edge.",
        "",
    ]
    lines += list_table(
        ["Device", "Type", "L (um)", "Gate awake", "Drain awake", "Gate asleep", "Drain asleep", "Flag"],
        stress_rows,
    )
    Path(target).write_text("\n".join(lines))
    print(f"wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "doc/nodes.rst")
    except (WaveformError, KeyError) as error:
        sys.exit(f"nodes: {error}")
