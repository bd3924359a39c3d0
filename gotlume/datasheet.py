"""Datasheet from the sign-off tables."""

import csv
import fnmatch
import hashlib
import json
import math
import re
import struct
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

TEMPLATE = Path("doc/datasheet.template.md")
TARGET = Path("doc/datasheet.md")
PENDING = Path("signoff/pending")
RUNS = Path("build/signoff")
DRIVER = "gotlume"
BLOCKS = ("predriver", "output_stage", "modulation_source")
TYPICAL = "tt"
COMMAND = "make datasheet"

# Benches whose figures come from the Verilog-A model
MODEL_BENCHES = ("model",)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS = ("layout", "schematic")
NAME = re.compile(r"[A-Za-z_]\w*")
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?: sample (?P<sample>[1-9]\d*))?(?P<point>(?: [A-Za-z_]\w*=\S+)*)")
MARK = re.compile(r"<!-- generated (?P<part>[a-z]+)(?: (?P<argument>\S+))? -->")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    point: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Spec:
    name: str
    about: str
    figure: str
    least: float | None
    greatest: float | None
    unit: str
    stretch: bool
    locked: bool


@dataclass(frozen=True)
class Config:
    name: str
    corners: list
    corner_settings: list
    specs: list
    benches: set
    extracted: list


@dataclass(frozen=True)
class Run:
    label: str
    config_path: Path
    name: str
    commit: str
    date: str
    verdict: str
    config: Config
    values: dict
    table: dict
    report: dict


@dataclass(frozen=True)
class Line:
    spec: Spec
    run: Run
    values: list
    status: str
    reason: str
    source: str


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text(encoding="ascii")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not ASCII text (garbled file)") from None


def read_values(path):
    """Every value of a values.csv, by row name, in the file's order."""
    text = _read_text(path)
    rows = {}
    reader = csv.reader(text.splitlines(), strict=True)
    try:
        for fields in reader:
            where = f"{path}:{reader.line_num}"

            # Check the header
            if reader.line_num == 1:
                if fields != VALUES_HEADER:
                    raise DatasheetError(f"{where}: header {','.join(fields)!r}, not {','.join(VALUES_HEADER)!r}")
                continue

            # Check each field of a value line
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: {len(fields)} fields where the header has {len(VALUES_HEADER)}")
            name, place, number, unit, netlist = fields
            if not NAME.fullmatch(name):
                raise DatasheetError(f"{where}: row name {name!r} is not a name")
            match = WHERE.fullmatch(place)
            if not match:
                raise DatasheetError(f"{where}: where {place!r} is not a corner, sample or point")
            try:
                value = float(number)
            except ValueError:
                raise DatasheetError(f"{where}: value {number!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: value {number!r} is not finite")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{where}: netlist {netlist!r} is neither layout nor schematic")
            sample = int(match["sample"]) if match["sample"] else None
            rows.setdefault(name, []).append(
                Value(match["corner"], sample, match["point"].strip(), value, unit, netlist)
            )
    except csv.Error as error:
        raise DatasheetError(f"{path}:{reader.line_num}: {error}") from None
    if reader.line_num == 0:
        raise DatasheetError(f"{path}: empty file")
    if not rows:
        raise DatasheetError(f"{path}: no values under the header")
    return rows


def _cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{where}: not a table line")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """The status of each row of a table.md, by its first cell, which is the row's about text."""
    lines = _read_text(path).splitlines()
    if len(lines) < 2:
        raise DatasheetError(f"{path}: {len(lines)} lines, a header and its rule needed")
    if _cells(lines[0], f"{path}:1") != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not {' | '.join(TABLE_HEADER)}")
    if not all(re.fullmatch(r"-+", cell) for cell in _cells(lines[1], f"{path}:2")):
        raise DatasheetError(f"{path}:2: not the rule under the header")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        cells = _cells(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} cells where the header has {len(TABLE_HEADER)}")
        if cells[0] in rows:
            raise DatasheetError(f"{where}: row {cells[0]!r} appears twice")
        rows[cells[0]] = cells[7]
    return rows


def read_pending(path):
    """Each open item as its key and reason."""
    items = []
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: {parts[0]!r} has no reason to print")
        items.append((parts[0], parts[1]))
    return items


def pending_reason(items, config, row):
    """The reason of the first open item that covers a row of a configuration, or None."""
    for key, reason in items:
        parts = key.split(":")
        if len(parts) not in (2, 3) or not fnmatch.fnmatchcase(config, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_config(path):
    """Corners, rows, benches and extracted netlists of a configuration and the files it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(_read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    parts = [(Path(name), True) for name in ([included] if isinstance(included, str) else included)]
    parts.append((path, False))

    settings, specs, benches, extracted = [], [], set(), []
    for part, locked in parts:
        if part != path:
            try:
                content = tomllib.loads(_read_text(part))
            except tomllib.TOMLDecodeError as error:
                raise DatasheetError(f"{part}: {error}") from None
        else:
            content = data

        # Gather corners, benches and rows
        settings += content.get("corner", [])
        benches |= {bench["name"] for bench in content.get("bench", [])}
        for row in content.get("spec", []):
            specs.append(Spec(
                row["name"], row.get("about", row["name"]), row["figure"], row.get("min"), row.get("max"),
                row.get("unit", ""), bool(row.get("stretch", False)), locked,
            ))

        # Note the extracted netlists of drawn blocks
        extracted += [cell["extracted"] for cell in content.get("cell", []) if "extracted" in cell]
        if "extracted" in content.get("library", {}):
            extracted.append(content["library"]["extracted"])

    if not specs:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    corners = [corner["name"] for corner in settings]
    return Config(data.get("name", path.stem), corners, settings, specs, benches, extracted)


def read_report(path):
    try:
        report = json.loads(_read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {getattr(error, 'stderr', error)}") from None
    return result.stdout.strip()


def commit_of(paths, report_path):
    """The commit of the working tree, once every input of a run is shown to be the tree's."""
    changed = git("status", "--porcelain", "--", *paths) if paths else ""
    if changed:
        raise DatasheetError(f"{report_path}: inputs differ from the commit, commit them and run again:\n{changed}")
    return git("rev-parse", "--short", "HEAD")


def check_inputs(report, path):
    """Refuse a run whose input files are not the ones in the working tree."""
    for name, digest in report["inputs"].items():
        try:
            data = Path(name).read_bytes()
        except OSError as error:
            raise DatasheetError(f"{path}: the run read {name}, which is gone ({error.strerror})") from None
        if hashlib.sha256(data).hexdigest() != digest:
            raise DatasheetError(f"{path}: {name} has changed since the run, run it again")
    return list(report["inputs"])


def file_date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def read_run(label, folder, config_path):
    """One sign-off run's tables, report and configuration, checked against the working tree."""
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    print(f"reading {folder}", file=sys.stderr)
    report = read_report(report_path)
    inputs = check_inputs(report, report_path)
    values = read_values(values_path)
    table = read_table(folder / "spec" / "table.md")
    config = read_config(config_path)
    return Run(
        label, Path(config_path), config.name, commit_of(inputs, report_path), file_date(values_path),
        report["verdict"], config, values, table, report,
    )


def summary(values, typical=TYPICAL):
    """Least, typical and greatest value, where typical is the middle value at the typical corner."""
    if not values:
        raise DatasheetError("no values to summarise")
    ordered = sorted(value.value for value in values)
    at_typical = sorted(value.value for value in values if value.corner == typical)
    middle = at_typical[(len(at_typical) - 1) // 2] if at_typical else None
    return ordered[0], middle, ordered[-1]


def source_of(spec, values, run):
    """Model, extracted or schematic, for the netlist behind a row's values."""
    bench = spec.figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    netlists = {value.netlist for value in values}
    if netlists == {"layout"}:
        return "extracted"
    if netlists == {"schematic"}:
        # Signoff lists the whole driver as schematic while the input stage and bias source are undrawn.
        drawn = run.config.extracted
        if drawn and all(name in run.report["inputs"] for name in drawn):
            return "schematic, drawn blocks extracted"
        return "schematic"
    raise DatasheetError(f"{run.name}: row {spec.name} mixes layout and schematic values")


def judge(spec, run, pending):
    """One row's values, status and reason, from the run's tables and the open items."""
    reason = pending_reason(pending, run.config.name, spec.name)
    table_status = run.table.get(spec.about)
    values = run.values.get(spec.name, [])
    where = f"{run.name}: row {spec.name}"

    # Take a row that the run has no figure for
    if not values:
        bench = spec.figure.split(".")[0]
        source = "model" if bench in MODEL_BENCHES else "not run"
        if reason:
            return Line(spec, run, [], "open", reason, source)
        if spec.stretch and table_status and table_status.startswith("not measured"):
            why = f"its bench, {bench}, is not in the configuration" if bench not in run.config.benches else "the run printed no value"
            return Line(spec, run, [], "not measured", why, source)
        if table_status is None:
            raise DatasheetError(f"{where} is missing from the table and not on the open list")
        raise DatasheetError(f"{where} has no value in values.csv and is not on the open list")
    if table_status is None:
        raise DatasheetError(f"{where} has values but is missing from the table")

    # Name the row's status as the run judged it
    source = source_of(spec, values, run)
    status = table_status.removesuffix(" (stretch)")
    if status.startswith("met"):
        if reason:
            raise DatasheetError(f"{where} is met but stands on the open list, remove it or run again")
        return Line(spec, run, values, "met", "", source)
    if status.startswith("missed"):
        if reason:
            return Line(spec, run, values, "open", reason, source)
        if spec.stretch:
            return Line(spec, run, values, "unmet", "a stretch row, printed only", source)
        raise DatasheetError(f"{where} is missed and not on the open list, so the run failed")
    raise DatasheetError(f"{where}: status {table_status!r} is not met, missed or not measured")


def number(value):
    return "" if value is None else f"{value:.5g}"


def limit_text(spec):
    if spec.least is not None and spec.greatest is not None:
        if spec.least == spec.greatest:
            return f"{spec.least:g}"
        return f"{spec.least:g} to {spec.greatest:g}"
    if spec.greatest is not None:
        return f"at most {spec.greatest:g}"
    if spec.least is not None:
        return f"at least {spec.least:g}"
    raise DatasheetError(f"row {spec.name} has no limit")


def conditions(values, corners):
    """Corners and mismatch samples behind a row's values."""
    present = [corner for corner in corners if any(value.corner == corner for value in values)]
    unknown = {value.corner for value in values} - set(corners)
    if unknown:
        raise DatasheetError(f"values at corners that the configuration lacks: {', '.join(sorted(unknown))}")
    text = "every corner" if present == corners else ", ".join(present)
    samples = {value.sample for value in values if value.sample is not None}
    if samples:
        text += f", {max(samples)} mismatch samples each"
    return text


def status_text(line):
    if line.status == "met" and line.spec.stretch:
        return "met (stretch)"
    if line.status == "unmet":
        return "unmet (stretch)"
    if line.status == "not measured":
        return "not measured (stretch)" if line.spec.stretch else "not measured"
    return line.status


def table(lines, block_column=False):
    head = ["Row", "Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Status", "Source", "Run"]
    if block_column:
        head.insert(0, "Block")
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line in lines:
        if line.values:
            least, middle, greatest = summary(line.values)
            where = conditions(line.values, line.run.config.corners)
            cells = [where, number(least), number(middle) if middle is not None else "not run at tt", number(greatest)]
        else:
            cells = ["", "", "", ""]
        row = [f"`{line.spec.name}`", line.spec.about, *cells, limit_text(line.spec), line.spec.unit,
               status_text(line), line.source, line.run.label]
        if block_column:
            row.insert(0, line.run.name)
        out.append("| " + " | ".join(row) + " |")
    return out


def stamp(*runs):
    """The runs' labels with their commits and dates, grouped where they share them."""
    groups = {}
    for run in runs:
        groups.setdefault((run.commit, run.date), []).append(run.label)
    texts = []
    for (commit, date), labels in groups.items():
        names = labels[0] if len(labels) == 1 else ", ".join(labels[:-1]) + f" and {labels[-1]}"
        texts.append(f"{'run' if len(labels) == 1 else 'runs'} {names} (commit {commit}, values of {date})")
    return ", ".join(texts)


def generated_by(what):
    return f"*{what} is generated by `{COMMAND}`.*"


def part_runs(runs):
    out = [
        generated_by("This table") + " Each run is a `signoff run` of one configuration. Its commit is the"
        " working tree's, and every input file that the run read is checked to be unchanged in that tree.",
        "",
        "| Run | Command | Checks and results | Not run | Verdict | Commit | Values written |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        checks = ", ".join(f"{name} {check['status']}" for name, check in run.report["checks"].items() if check["status"] != "n/a")
        skipped = ", ".join(run.report.get("not_run", [])) or "none"
        out.append(
            f"| {run.label} | `signoff run {run.config_path}` | {checks} | {skipped} | SIGNOFF {run.verdict}"
            f" | {run.commit} | {run.date} |"
        )
    return out


def part_corners(runs):
    driver = runs[0]
    out = [
        generated_by("This table") + f" It is taken from the configuration of {stamp(driver)}.",
        "",
        "| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in driver.config.corner_settings:
        passives = {corner.get("res", "typical"), corner.get("cap", "typical")}
        if len(passives) != 1:
            raise DatasheetError(f"corner {corner['name']} mixes resistor and capacitor corners")
        out.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | {corner['temp']:g} | {passives.pop()} |"
        )
    return out


def part_electrical(lines, runs):
    driver = runs[0]
    chosen = [line for line in lines if line.run is driver]
    sections = [
        ("The specification's rows", [line for line in chosen if line.spec.locked and not line.spec.stretch]),
        ("Stretch rows, printed only", [line for line in chosen if line.spec.stretch]),
        ("The project's own rows", [line for line in chosen if not line.spec.locked and not line.spec.stretch]),
    ]
    out = [generated_by("This table") + f" It is taken from {stamp(driver)}.", ""]
    for title, section in sections:
        if section:
            out += [f"**{title}**", "", *table(section), ""]
    return out[:-1]


def part_blocks(lines, runs):
    blocks = runs[1:]
    chosen = [line for line in lines if line.run in blocks]
    return [generated_by("This table") + f" It is taken from {stamp(*blocks)}.", "", *table(chosen, block_column=True)]


def part_layout(runs):
    out = [
        generated_by("This table") + f" It is taken from {stamp(*runs[1:])}.",
        "",
        "| Block | Area (um2) | DRC | LVS | Run |",
        "|---|---|---|---|---|",
    ]
    for run in runs[1:]:
        area = run.report["figures"].get(f"{run.name}.area_um2")
        if area is None:
            raise DatasheetError(f"{run.name}: the report gives no area")
        checks = run.report["checks"]
        for check in ("drc", "lvs"):
            if check not in checks:
                raise DatasheetError(f"{run.name}: the run has no {check} check")
        out.append(f"| {run.name} | {area:,.0f} | {checks['drc']['status']} | {checks['lvs']['status']} | {run.label} |")
    return out


def part_open(lines, pending, runs):
    out = [
        generated_by("This list") + f" It is taken from the project's open list and {stamp(*runs)}.",
        "",
        "| Item | Status | Figure in the run | Reason |",
        "|---|---|---|---|",
    ]
    for line in lines:
        if line.status == "met":
            continue
        if line.values:
            least, _, greatest = summary(line.values)
            figure = f"{number(least)} to {number(greatest)} {line.spec.unit}, {line.source}, run {line.run.label}"
        else:
            figure = "none"
        out.append(f"| `{line.spec.name}` | {status_text(line)} | {figure} | {line.reason} |")

    # List the parts not yet built, which are open items without a row
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            if not any(line.spec.name == parts[2] or fnmatch.fnmatchcase(line.spec.name, parts[2]) for line in lines):
                raise DatasheetError(f"{PENDING}: {key} names no row of the configurations")
            continue
        out.append(f"| `{key}` | open | none | {reason} |")
    return out


def png_text(path):
    """The text entries of a PNG file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not data.startswith(PNG_SIGNATURE):
        raise DatasheetError(f"{path}: not a PNG file")
    texts = {}
    offset = len(PNG_SIGNATURE)
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if len(body) != length:
            raise DatasheetError(f"{path}: cut off inside a {kind!r} chunk")
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            texts[key.decode("latin-1")] = value.decode("latin-1")
        if kind == b"IEND":
            return texts
        offset += 12 + length
    raise DatasheetError(f"{path}: cut off before its end chunk")


def part_curve(name):
    path = TARGET.parent / name
    texts = png_text(path)
    for key in ("Title", "Command", "Commit", "Date"):
        if key not in texts:
            raise DatasheetError(f"{path}: no {key} entry, make it again with make curves")
    return [
        f"![{texts['Title']}]({name})",
        "",
        f"*{texts['Title']}. Plotted by `make curves` from `{texts['Command']}`, commit {texts['Commit']},"
        f" run on {texts['Date']}.*",
    ]


def fill(template, parts):
    """The template with each marked place replaced by its part."""
    out = []
    used = set()
    for number, line in enumerate(template.splitlines(), start=1):
        match = MARK.fullmatch(line.strip())
        if not match:
            if "<!-- generated" in line:
                raise DatasheetError(f"{TEMPLATE}:{number}: a marker that is not alone on its line")
            out.append(line)
            continue
        part = match["part"]
        if part == "curve":
            if not match["argument"]:
                raise DatasheetError(f"{TEMPLATE}:{number}: a curve marker with no file")
            body = part_curve(match["argument"])
        elif part in parts and not match["argument"]:
            body = parts[part]
        else:
            raise DatasheetError(f"{TEMPLATE}:{number}: unknown marker {line.strip()!r}")
        used.add(part)
        out += body
    missing = set(parts) - used
    if missing:
        raise DatasheetError(f"{TEMPLATE}: no marker for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def main():
    pending = read_pending(PENDING)

    # Read the driver's run and each drawn block's
    labels = "ABCDEFGH"
    runs = [read_run(labels[0], RUNS / DRIVER, f"signoff/{DRIVER}.toml")]
    runs += [read_run(labels[index], RUNS / block, f"signoff/{block}.toml") for index, block in enumerate(BLOCKS, start=1)]

    # Judge every row of every run
    lines = []
    for run in runs:
        for spec in run.config.specs:
            line = judge(spec, run, pending)
            print(f"  {run.name} {spec.name}: {line.status}", file=sys.stderr)
            lines.append(line)

    # Fill the template
    parts = {
        "runs": part_runs(runs),
        "corners": part_corners(runs),
        "electrical": part_electrical(lines, runs),
        "blocks": part_blocks(lines, runs),
        "layout": part_layout(runs),
        "open": part_open(lines, pending, runs),
    }
    text = fill(_read_text(TEMPLATE), parts)
    TARGET.write_text(text)
    print(f"wrote {TARGET}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
