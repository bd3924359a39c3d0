"""Datasheet curves."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gotlume import measure
from gotlume.datasheet import RUNS, DatasheetError, check_inputs, commit_of, file_date, git, read_report, read_values
from gotlume.waveform import WaveformError, read

WIDTH_INCHES = 7.0
DPI = 100
BURST_END = 45e-9
WAKE_END = 45e-9
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# Sources whose changes move a simulated curve
DESIGN = ["circuit", "benches", "layout", "signoff/*.toml"]

# Prefixes of ngspice numbers
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([+-]?\d+\.?\d*(?:[eE][+-]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise DatasheetError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def simulated(command, files):
    """Command, commit and date of a simulation that wrote these files."""
    changed = git("status", "--porcelain", "--", *DESIGN)
    if changed:
        raise DatasheetError(f"the design differs from its commit, commit it and run again:\n{changed}")
    newest = max(files, key=lambda path: Path(path).stat().st_mtime)
    return {"Command": command, "Commit": git("rev-parse", "--short", "HEAD"), "Date": file_date(newest)}


def figure(rows=1, columns=2, height=3.0):
    plot, axes = plt.subplots(rows, columns, figsize=(WIDTH_INCHES, height))
    return plot, axes


def save(plot, path, title, record):
    """Write the PNG with its title and run in the image and in its text entries."""
    plot.suptitle(f"{title}\n{record['Command']}\ncommit {record['Commit']}, {record['Date']}", fontsize=7)
    plot.tight_layout()
    plot.savefig(path, dpi=DPI, metadata={"Title": title, **record})
    plt.close(plot)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({size // 1024} kB)", file=sys.stderr)


def worst_corner(values, row):
    """The corner of the largest value of a row."""
    if row not in values:
        raise DatasheetError(f"no {row} row in the run's values")
    return max(values[row], key=lambda value: value.value).corner


def burst(command, folder, target):
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    slow = worst_corner(values, "rise")
    print(f"  slowest rise at {slow}", file=sys.stderr)
    files = [folder / "spec" / "burst" / corner / "burst.txt" for corner in ("tt", slow)]
    record = simulated(command, files)

    plot, (whole, zoom) = figure()
    for corner, path, style in zip(("tt", slow), files, ("-", "--")):
        print(f"reading {path}", file=sys.stderr)
        wave = read(path, until=BURST_END)
        time = wave.time * 1e9
        load = -wave["i(vemit)"] * 1e3

        # Find the fourth pulse for the close view
        data = wave["v(data_p)"] - wave["v(data_n)"]
        edge = measure.crossings(wave.time, data, 0.0, "rise")
        if len(edge) < 4:
            raise WaveformError(f"{path}: {len(edge)} data edges, 4 needed")
        start = edge[3] * 1e9 - 0.3

        label = corner if corner == "tt" else f"{corner}, slowest rise"
        whole.plot(time, load, style, linewidth=0.8, label=label)
        inside = (time >= start) & (time <= start + 2.2)
        zoom.plot(time[inside], load[inside], style, linewidth=1.2, label=label)

    whole.set_xlabel("time (ns)")
    whole.set_ylabel("load current (mA)")
    whole.legend(fontsize=7, loc="upper left")
    zoom.set_xlabel("time (ns), fourth pulse")
    for axes in (whole, zoom):
        axes.grid(alpha=0.3)
    save(plot, target, f"Load current in a 32 mA burst at tt and {slow}", record)


def corners(target):
    folder = RUNS / "gotlume"
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    inputs = check_inputs(read_report(report_path), report_path)
    record = {
        "Command": "signoff run signoff/gotlume.toml",
        "Commit": commit_of(inputs, report_path),
        "Date": file_date(values_path),
    }
    print(f"reading {values_path}", file=sys.stderr)
    values = read_values(values_path)

    # Each row, its axis label and its limits
    rows = [
        ("rise", "rise, 10-90% (ps)", (None, 250)),
        ("fall", "fall, 10-90% (ps)", (None, 250)),
        ("pulse_width", "pulse width (ns)", (1.20, 1.30)),
    ]
    plot, panels = figure(1, 3)
    for axes, (row, label, limits) in zip(panels, rows):
        if row not in values:
            raise DatasheetError(f"{values_path}: no {row} row")
        found = [corner for corner in CORNERS if any(value.corner == corner for value in values[row])]
        if found != list(CORNERS):
            raise DatasheetError(f"{values_path}: {row} has values at {', '.join(found)} only")
        for index, corner in enumerate(CORNERS):
            nominal = [value.value for value in values[row] if value.corner == corner and value.sample is None]
            sampled = [value.value for value in values[row] if value.corner == corner and value.sample is not None]
            axes.plot([index] * len(nominal), nominal, "o", color="C0", markersize=4)
            axes.plot([index] * len(sampled), sampled, "x", color="C1", markersize=4)
        for limit in limits:
            if limit is not None:
                axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
        axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    panels[2].plot([], [], "o", color="C0", markersize=4, label="nominal")
    panels[2].plot([], [], "x", color="C1", markersize=4, label="mismatch sample")
    panels[2].legend(fontsize=7, loc="upper left")
    panels[0].set_ylim(0, 270)
    panels[1].set_ylim(0, 270)
    panels[2].set_ylim(1.18, 1.32)
    save(plot, target, "Edges and pulse width at 32 mA against corner, extracted, with mismatch samples on the width", record)


def fullscale(command, log, target):
    points = re.search(r"--at ref_mod=(\S+)", command)
    if not points:
        raise DatasheetError(f"the command {command!r} sweeps no ref_mod")
    expected = {text: spice_number(text) for text in points[1].split(",")}

    # Take each point's figures from the printed lines
    print(f"reading {log}", file=sys.stderr)
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{log}: cannot read ({error.strerror})") from None
    found = {}
    for line in lines:
        match = re.fullmatch(r"fullscale tt ref_mod=(\S+): (.*)", line.strip())
        if not match:
            continue
        figures = {}
        for item in match[2].split(", "):
            name, _, text = item.partition("=")
            try:
                figures[name] = float(text)
            except ValueError:
                raise DatasheetError(f"{log}: {item!r} is not name=number") from None
        if match[1] in found:
            raise DatasheetError(f"{log}: ref_mod={match[1]} appears twice")
        if not {"high_ma", "low_ma"} <= set(figures):
            raise DatasheetError(f"{log}: ref_mod={match[1]} lacks high_ma or low_ma")
        found[match[1]] = figures
    missing = set(expected) - set(found)
    if missing:
        raise DatasheetError(f"{log}: no figures for ref_mod={', '.join(sorted(missing))}")
    record = simulated(command, [log])

    # Plot each range against its ideal ratio
    reference = np.array(sorted(expected.values()))
    order = sorted(expected, key=expected.get)
    plot, (current, error) = figure()
    for name, ratio, marker in (("high_ma", 320, "o"), ("low_ma", 80, "s")):
        measured = np.array([found[text][name] for text in order])
        ideal = ratio * reference * 1e3
        label = f"range {'high' if ratio == 320 else 'low'}, {ratio} x iref_mod"
        current.plot(reference * 1e6, measured, marker + "-", markersize=4, label=label)
        current.plot(reference * 1e6, ideal, ":", color="grey", linewidth=0.8)
        error.plot(reference * 1e6, (measured / ideal - 1) * 100, marker + "-", markersize=4, label=label)
    for limit in (-10, 10):
        error.axhline(limit, color="C3", linestyle="--", linewidth=1)
    current.set_ylabel("full scale (mA)")
    error.set_ylabel("error from the ideal ratio (%)")
    error.set_ylim(-12, 12)
    current.legend(fontsize=7)
    for axes in (current, error):
        axes.set_xlabel("iref_mod (uA)")
        axes.grid(alpha=0.3)
    save(plot, target, "Full scale against iref_mod in both ranges at tt, extracted", record)


def wakeup(command, folder, target):
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    slow = worst_corner(values, "wakeup")
    print(f"  slowest wake-up at {slow}", file=sys.stderr)

    # Each case's file, enable and current, as the wakeup bench writes them
    cases = [("wake_bias.txt", "v(en_bias)", "i(vemit)", "en_bias alone")]
    for data in (1, 0):
        for reference in (25, 100):
            for range_high in (1, 0):
                current = "i(vemit)" if data else "i(vdummy)"
                cases.append((f"wake_{data}_{reference}_{range_high}.txt", "v(en_mod)", current, ""))

    files = [folder / "spec" / "wakeup" / corner / name for corner in ("tt", slow) for name, *_ in cases]
    record = simulated(command, files)
    plot, panels = figure()
    for axes, corner in zip(panels, ("tt", slow)):
        for name, enable_name, current_name, label in cases:
            path = folder / "spec" / "wakeup" / corner / name
            wave = read(path, until=WAKE_END)
            enable = wave[enable_name]
            start = measure.first_crossing(wave.time, enable, float(np.max(enable)) / 2, "rise")
            current = -wave[current_name]
            final = measure.median_between(wave.time, current, WAKE_END - 5e-9, WAKE_END)
            style = "--" if label else "-"
            axes.plot((wave.time - start) * 1e9, current / final, style, linewidth=0.8, label=label or None)
        print(f"  plotted {len(cases)} cases at {corner}", file=sys.stderr)
        axes.axhspan(0.9, 1.1, color="C2", alpha=0.15)
        axes.axvline(20, color="C3", linestyle="--", linewidth=1)
        axes.set_xlim(-1, 25)
        axes.set_ylim(-0.05, 1.25)
        axes.set_xlabel(f"time from enable (ns), {corner}")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("current over its final value")
    panels[0].legend(fontsize=7, loc="lower right")
    save(plot, target, f"Wake-up of every enable case at tt and {slow}", record)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gotlume.curves")
    parser.add_argument("curve", choices=["burst", "corners", "fullscale", "wakeup"])
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("source", nargs="?", help="the run's folder, or its printed log for fullscale")
    parser.add_argument("--run", help="the signoff sim command that made the source")
    arguments = parser.parse_args()
    if arguments.curve == "corners":
        corners(arguments.target)
        return
    if not (arguments.source and arguments.run):
        parser.error(f"{arguments.curve} needs its source and --run")
    {"burst": burst, "fullscale": fullscale, "wakeup": wakeup}[arguments.curve](
        arguments.run, arguments.source, arguments.target
    )


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, WaveformError) as error:
        sys.exit(f"curves: {error}")
