"""Model bench: transistor step, pole fit and model runs."""

import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotlume import measure
from gotlume.fit import fit_step
from gotlume.netlist import inline
from gotlume.peaking_edges import FAILED
from gotlume.waveform import WaveformError, read

STEP_DECK = Path("benches/model_step.sp")
MODEL_DECK = Path("benches/model.sp")
OSDI = Path("build/gotlume.osdi")
PS = 1e-12
NS = 1e-9

# Stimulus: wake, a long step up and down, then six pulses at 400 MHz
STEP = {"step_at": 22 * NS, "step_hold": 10 * NS, "step_height": 0.8, "burst_at": 42 * NS, "period": 2.5 * NS, "pulses": 6, "stop": 57 * NS}

# Model burst at 800 MHz
FAST = {"step_at": 2 * NS, "step_hold": 10 * NS, "step_height": 0.0, "burst_at": 22 * NS, "period": 1.25 * NS, "pulses": 8, "stop": 33.5 * NS}

# The emitter model's 25 ohm and 0.5 pF, a pole that the model's own load adds again
EMITTER = 25 * 0.5e-12

# The fit takes its high level over one 400 MHz bit, as the burst's pulses do.
BIT = 1.25 * NS
SHORTEST_DELAY = 5 * PS


@dataclass(frozen=True)
class Burst:
    pulses: list
    sources: list
    low: float


def set_parameters(lines, values):
    """The lines with each named .param value replaced; every name must be there."""
    missing = set(values)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".param":
            changed = []
            for word in words[1:]:
                name, _, old = word.partition("=")
                if name in values:
                    word = f"{name}={values[name]:.9g}"
                    missing.discard(name)
                changed.append(word)
            line = " ".join([words[0], *changed])
        out.append(line)
    if missing:
        raise WaveformError(f"no .param line sets {', '.join(sorted(missing))}")
    return out


def rename_record(lines, old, new):
    found = [index for index, line in enumerate(lines) if line.split()[:2] == ["wrdata", old]]
    if len(found) != 1:
        raise WaveformError(f"the deck does not write {old} exactly once")
    lines[found[0]] = lines[found[0]].replace(f"wrdata {old}", f"wrdata {new}", 1)
    return lines


def simulate(folder, name, title, lines):
    """Run one deck in folder and return the path of NAME.txt."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join([title, *lines, ".end"]) + "\n")
    print(f"running {path}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode or FAILED.search(run.stdout + run.stderr):
        raise WaveformError(f"{path}: ngspice failed, see {name}.log")
    return folder / f"{name}.txt"


def transistor_deck(header, cells):
    lines = set_parameters(inline(STEP_DECK), STEP)
    return [header, cells, *rename_record(lines, "step.txt", "transistors.txt")]


def model_deck(name, parameters, stimulus, vdd, step=2 * PS):
    """The model deck for one run, writing NAME.txt."""
    osdi = OSDI.resolve()
    if not osdi.is_file():
        raise WaveformError(f"{OSDI} is missing; compile the model with make model")
    lines = set_parameters(inline(MODEL_DECK), {"vdd": vdd, "tmax": step, **stimulus, **parameters})
    lines = [line.replace("pre_osdi build/gotlume.osdi", f"pre_osdi {osdi}") for line in lines]
    return rename_record(lines, "model.txt", f"{name}.txt")


def data_edges(wave):
    data = wave["v(data_p)"] - wave["v(data_n)"]
    return measure.crossings(wave.time, data, 0.0, "rise"), measure.crossings(wave.time, data, 0.0, "fall")


def burst(wave, stimulus):
    """The load-current pulses of the burst and the source's own 50% widths."""
    time = wave.time
    load = -wave["i(vemit)"]
    start = stimulus["burst_at"]
    low = measure.median_between(time, load, start - 3 * NS, start)
    found = measure.pulses(time, load, low, start=start - 0.5 * NS, stop=time[-1])
    rises, falls = data_edges(wave)
    rises, falls = rises[rises >= start - 0.5 * NS], falls[falls >= start - 0.5 * NS]
    sources = [float(fall - rise) for rise, fall in zip(rises, falls)]
    if len(found) != stimulus["pulses"] or len(sources) != stimulus["pulses"]:
        raise WaveformError(f"{wave.path}: {len(found)} load pulses and {len(sources)} source pulses, not {stimulus['pulses']}")
    return Burst(found, sources, low)


def fit_steps(wave):
    """Rise and fall fits of the long step."""
    rises, falls = data_edges(wave)
    up = rises[np.abs(rises - STEP["step_at"]) < NS]
    down = falls[np.abs(falls - STEP["step_at"] - STEP["step_hold"]) < NS]
    if up.size != 1 or down.size != 1:
        raise WaveformError(f"{wave.path}: no single data edge at the step's start and end")
    load = -wave["i(vemit)"]
    rise = fit_step(wave.time, load, float(up[0]), BIT, load=EMITTER)
    fall = fit_step(wave.time, load, float(down[0]), BIT, load=EMITTER)
    return rise, fall


def parameters(rise, fall):
    """Model parameters from the two fits, in SI units."""
    # The model needs positive delays, so both move up together when either is short.
    shift = max(SHORTEST_DELAY - min(rise.delay, fall.delay), 0.0)
    return {
        "full_scale": rise.final - rise.initial,
        "bias": rise.initial,
        "rise_delay": rise.delay + shift,
        "fall_delay": fall.delay + shift,
        "rise_fast": rise.fast,
        "rise_slow": rise.slow,
        "fall_fast": fall.fast,
        "fall_slow": fall.slow,
    }


def mean(pulses, edge):
    return float(np.mean([getattr(pulse, edge) for pulse in pulses]))


def describe(name, fit):
    return (
        f"{name}: delay {fit.delay / PS:.1f} ps, poles {fit.fast / PS:.1f} and {fit.slow / PS:.1f} ps,"
        f" {fit.initial * 1e3:.3f} to {fit.final * 1e3:.3f} mA, residual {100 * fit.residual:.2f}% rms"
    )


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Simulate the transistors and fit both edges
    path = simulate(folder, "transistors", "Transistor step and burst for the model fit", transistor_deck(header, cells))
    wave = read(path, until=STEP["stop"])
    rise, fall = fit_steps(wave)
    print(describe("  rise", rise), file=sys.stderr)
    print(describe("  fall", fall), file=sys.stderr)
    transistors = burst(wave, STEP)
    values = parameters(rise, fall)

    # Move the model's delays onto the fitted ones
    # The limiter and the slew stages start each delay a little before the data's 50% crossing, so a trial
    # run of the model, fitted like the transistors, gives the correction.
    path = simulate(folder, "model_trial", "Model trial step", model_deck("model_trial", values, STEP, vdd))
    trial_rise, trial_fall = fit_steps(read(path, until=STEP["stop"]))
    values["rise_delay"] += rise.delay - trial_rise.delay
    values["fall_delay"] += fall.delay - trial_fall.delay
    if min(values["rise_delay"], values["fall_delay"]) <= 0:
        raise WaveformError(f"the model's delays come out at {values['rise_delay']:.4g} and {values['fall_delay']:.4g} s")

    # Run the model on the same stimulus
    path = simulate(folder, "model_400", "Model step and burst", model_deck("model_400", values, STEP, vdd))
    wave = read(path, until=STEP["stop"])
    model = burst(wave, STEP)
    check_rise, check_fall = fit_steps(wave)
    print(describe("  model rise", check_rise), file=sys.stderr)
    print(describe("  model fall", check_fall), file=sys.stderr)

    # Run the model at 800 MHz
    path = simulate(folder, "model_800", "Model burst at 800 MHz", model_deck("model_800", values, FAST, vdd))
    fast = burst(read(path, until=FAST["stop"]), FAST)
    errors = [abs(pulse.width - source) for pulse, source in zip(fast.pulses, fast.sources)]

    # Keep the fit for the long records
    edges = {
        "transistor_rise_ps": mean(transistors.pulses, "rise") / PS,
        "transistor_fall_ps": mean(transistors.pulses, "fall") / PS,
        "model_rise_ps": mean(model.pulses, "rise") / PS,
        "model_fall_ps": mean(model.pulses, "fall") / PS,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "parameters": values,
        "rise": rise.as_dict(),
        "fall": fall.as_dict(),
        "emitter_pole": EMITTER,
        "edges_ps": edges,
    }
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")

    # Print the figures
    error = 100 * abs(edges["model_rise_ps"] - edges["transistor_rise_ps"]) / edges["transistor_rise_ps"]
    print(f"  transistor rise {edges['transistor_rise_ps']:.1f} ps, fall {edges['transistor_fall_ps']:.1f} ps", file=sys.stderr)
    print(f"  model rise {edges['model_rise_ps']:.1f} ps, fall {edges['model_fall_ps']:.1f} ps", file=sys.stderr)
    for pulse in model.pulses:
        print(f"model_rise_ps = {pulse.rise / PS:.2f}")
    print(f"rise_error_pct = {error:.2f}")
    for value in errors:
        print(f"pulse_error_800_ps = {value / PS:.2f}")
    print(f"transistor_rise_ps = {edges['transistor_rise_ps']:.2f}")
    print(f"transistor_fall_ps = {edges['transistor_fall_ps']:.2f}")
    print(f"model_fall_ps = {edges['model_fall_ps']:.2f}")
    for name, fit in (("rise", rise), ("fall", fall)):
        print(f"{name}_delay_ps = {fit.delay / PS:.2f}")
        print(f"{name}_fast_ps = {fit.fast / PS:.2f}")
        print(f"{name}_slow_ps = {fit.slow / PS:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
