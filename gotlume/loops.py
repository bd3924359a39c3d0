"""Loop gain of every gate-line buffer, by double injection at its follower's gate."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gotlume.netlist import inline
from gotlume.waveform import WaveformError, read

DECK = Path("benches/loops.sp")
REFERENCES = ("25u", "100u")
DEVICE = re.compile(r"sg13_hv_[np]mos", re.I)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def find_loops(lines):
    """Each net named *_sense that drives a MOS gate is one loop."""
    loops = []
    cell = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words[0][0] in "xXmM" and len(words) > 5 and DEVICE.search(line):
            gate = words[2]
            if gate.lower().endswith("_sense") and (cell, gate) not in loops:
                loops.append((cell, gate))
    return loops


def break_loop(lines, cell, net):
    """Move the follower gates on net to net_loop and inject between them."""
    out = []
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
        if inside and words and words[0][0] in "xXmM" and len(words) > 5 and DEVICE.search(line) and words[2] == net:
            words[2] = f"{net}_loop"
            line = " ".join(words)
        if inside and words and words[0].lower().startswith(".ends"):
            out.append(f"Vloop_inject {net}_loop {net} dc 0 ac {{loop_voltage}}")
            out.append(f"Iloop_inject 0 {net} dc 0 ac {{loop_current}}")
            inside = False
        out.append(line)
    return out


def instance_path(cell):
    """Hierarchical prefix of each block inside the driver."""
    text = Path("circuit/gotlume.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == cell:
            return f"xdut.{words[0].lower()}"
    raise WaveformError(f"circuit/gotlume.spice: no instance of {cell}")


def conditions(reference):
    """The loop deck with its includes inlined and the reference set."""
    return [re.sub(r"\b(ref_mod|ref_bias)=\S+", rf"\1={reference}", line) for line in inline(DECK)]


def phase_margin(path):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    wave = read(path)
    frequency = wave.time
    forward = wave.complex("forward")
    returned = wave.complex("returned")
    through = wave.complex("through")
    voltage_gain = -returned / forward
    current_gain = (1 + through) / -through
    gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise WaveformError(f"{path}: loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below 1")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise WaveformError(f"{path}: loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    return 180 + crossing_phase, crossing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = logical_lines(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    loops = find_loops(netlist)
    if not loops:
        raise WaveformError("no net named *_sense drives a gate, so there is no loop to measure")

    margins = []
    for cell, net in loops:
        path = instance_path(cell)
        ports = next(line.split()[2:] for line in netlist if line.split()[:2] == [".subckt", cell])
        references = REFERENCES if {"iref_mod", "iref_bias"} & set(ports) else REFERENCES[-1:]
        for reference in references:
            name = f"{cell}_{net}_{reference}"
            deck = folder / f"{name}.sp"
            control = [
                ".param loop_voltage=1 loop_current=0",
                ".ac dec 20 1k 100g",
                ".control",
                "run",
                f"let forward = v({path}.{net}_loop)",
                f"let returned = v({path}.{net})",
                "alterparam loop_voltage=0",
                "alterparam loop_current=1",
                "reset",
                "ac dec 20 1k 100g",
                f"let through = i(v.{path}.vloop_inject)",
                "let forward = ac1.forward",
                "let returned = ac1.returned",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {name}.txt forward returned through",
                ".endc",
                ".end",
            ]
            text = [f"Loop {cell} {net} at {reference}", header] + break_loop(netlist, cell, net) + conditions(reference) + control
            deck.write_text("\n".join(text) + "\n")
            print(f"loop {cell} {net}, reference {reference}A", file=sys.stderr)
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            (folder / f"{name}.log").write_text(run.stdout + run.stderr)
            if run.returncode or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
                raise WaveformError(f"{deck}: ngspice failed, see {name}.log")
            margin, crossing = phase_margin(folder / f"{name}.txt")
            print(f"  crossover {crossing / 1e6:.1f} MHz, margin {margin:.1f} deg", file=sys.stderr)
            margins.append(margin)

    for margin in margins:
        print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError) as error:
        sys.exit(f"loops: {error}")
