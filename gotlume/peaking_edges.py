"""Burst edges with and without the pre-driver's peaking."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gotlume import netlist
from gotlume.burst import burst
from gotlume.waveform import WaveformError

DECK = Path("benches/burst.sp")
CELL = "predriver"
PMOS = re.compile(r"sg13_\w*pmos$", re.I)
FAILED = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open",
    re.I | re.M,
)


def inductors(text, cell=CELL):
    """Each PMOS of the cell whose gate resistor is an rppd to its own drain, with that rppd and the drain's position.

    An extracted netlist may list a finger's drain and source either way round, so the drain is whichever
    of the two is not on the bulk.
    """
    cells, _ = netlist.subcircuits(text)
    if cell not in cells:
        raise WaveformError(f"the netlist has no subckt {cell}")
    instances = cells[cell].instances
    resistors = [each for each in instances if each.model == "rppd" and len(each.nodes) >= 2]
    found = []
    for device in instances:
        if not PMOS.search(device.model) or len(device.nodes) != 4:
            continue
        gate, bulk = device.nodes[1], device.nodes[3]
        for position in (0, 2):
            drain = device.nodes[position]
            matches = [each for each in resistors if drain not in (bulk, gate) and {gate, drain} == set(each.nodes[:2])]
            if matches:
                found.append((device, matches[0], position))
                break
    if not found:
        raise WaveformError(f"no PMOS in {cell} has an rppd from its gate to its drain")
    return found


def short_gates(text, cell=CELL):
    """The netlist with each active inductor's gate moved onto its drain."""
    drains = {device.name: position for device, _, position in inductors(text, cell)}
    lines = []
    inside = False
    for _, line in netlist.logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0].lower() in drains:
            # Keep the rppd, which now hangs from the output, so the node's capacitance stays
            words = line.split("$")[0].split()
            words[2] = words[1 + drains[words[0].lower()]]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def burst_deck(header, cells, name):
    """The burst deck with its includes inlined, writing NAME.txt."""
    text = "\n".join(netlist.inline(DECK))
    if text.count("wrdata burst.txt") != 1:
        raise WaveformError(f"{DECK} does not write burst.txt exactly once")
    text = text.replace("wrdata burst.txt", f"wrdata {name}.txt")
    return f"Burst for the peaking check, {name}\n{header}\n{cells}\n{text}\n.end\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode or FAILED.search(run.stdout + run.stderr):
        raise WaveformError(f"{path}: ngspice failed, see {name}.log")
    return burst(folder / f"{name}.txt", 32e-3)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # Find the gate resistors and short them in a copy
    found = inductors(cells)
    for device, resistor, _ in found:
        print(f"shorting {resistor.name} of {device.name} in {CELL}", file=sys.stderr)
    print(f"  {len(found)} PMOS with a gate resistor", file=sys.stderr)
    shorted = short_gates(cells)

    # Run the burst both ways
    design = simulate(folder, "peaking_design", burst_deck(header, cells, "peaking_design"))
    flat = simulate(folder, "peaking_shorted", burst_deck(header, shorted, "peaking_shorted"))

    for name, run in (("design", design), ("shorted", flat)):
        if not run.pulses:
            raise WaveformError(f"the {name} burst has no pulse")
    means = {}
    for edge in ("rise", "fall"):
        means[edge] = [np.mean([getattr(pulse, edge) for pulse in run.pulses]) for run in (design, flat)]
        print(f"  mean {edge} {means[edge][0] * 1e12:.1f} ps with peaking, {means[edge][1] * 1e12:.1f} ps without", file=sys.stderr)
    print(f"rise_gain = {means['rise'][1] / means['rise'][0]:.4f}")
    print(f"fall_gain = {means['fall'][1] / means['fall'][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        sys.exit(f"peaking_edges: {error}")
