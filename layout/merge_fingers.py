"""Merge the parallel fingers of an extracted netlist into devices with m.

Fingers with the same model, size and nets (drain and source either way round) simulate as one
device with m, so the extracted blocks run in ngspice at about the speed of their schematics.
Every capacitor and every other line is kept as Magic wrote it.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_\w*[np]mos$", re.I)
AREAS = ("ad", "as", "pd", "ps")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * scale.get(match[2].lower(), 1.0)


def merge(text):
    out, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or not words[0].lower().startswith("x") or not MOS.search(plain[5]):
            out.append(line)
            continue
        drain, gate, source, bulk, model = plain[1:6]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        if "m" in parameters or "nf" in parameters:
            raise ValueError(f"{words[0]} already has m or nf, which this merge does not expect")

        # Put each finger's drain and source in one order, with their areas
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
            parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS))
        key = (drain, gate, source, bulk, model, rest)
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, **{area: 0.0 for area in AREAS}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREAS:
            group[area] += number(parameters.get(area, "0"))

    # Write each group as one device with the mean areas of its fingers
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        drain, gate, source, bulk, model, rest = item
        group = groups[item]
        count = group["count"]
        areas = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
        others = " ".join(f"{key}={value}" for key, value in rest)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {areas} {others} m={count}")
    return "\n".join(lines) + "\n", sum(group["count"] for group in groups.values()), len(order)


def main(source, target):
    text = Path(source).read_text()
    merged, fingers, devices = merge(text)
    if not devices:
        raise ValueError(f"{source} has no MOS finger")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(merged)
    print(f"{source}: {fingers} fingers merged into {devices} devices, wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
