"""SPICE netlist reading."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from gotlume.waveform import WaveformError

MOS = re.compile(r"sg13_\w*?_?([np])mos$", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    length: float
    cell: str
    local_drain: str


def logical_lines(text):
    """Lines with their + continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def value(text):
    """A SPICE number with its scale suffix, such as 0.45u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise WaveformError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def instance(where, line):
    """An X line as name, nodes, model and parameters; None for any other line."""
    words = line.split("$")[0].split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise WaveformError(f"{where}: instance {words[0]} has no nodes")
    return Instance(words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters, where)


def subcircuits(text, source="netlist", found=None, top=None):
    """Every .subckt of a netlist by name, and the instances outside any .subckt."""
    found = {} if found is None else found
    top = Subcircuit("", []) if top is None else top
    current = top
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise WaveformError(f"{source}:{number}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = Subcircuit(words[1].lower(), ports)
        elif keyword.startswith(".ends"):
            current = top
        elif (each := instance(f"{source}:{number}", line)) is not None:
            current.instances.append(each)
    return found, top


def devices(cells, top, instance_name="xdut"):
    """Every MOS device below one top-level instance, its terminals named as saved nodes."""
    chosen = [each for each in top.instances if each.name == instance_name]
    if not chosen:
        raise WaveformError(f"no top-level instance {instance_name}")
    found = []
    _walk(cells, chosen[0], {}, "", found)
    if not found:
        raise WaveformError(f"no MOS device below {instance_name}")
    return found


def _walk(cells, each, outside, prefix, found, cell=""):
    # Name a net as the parent does, or as a node inside this instance
    def net(node):
        if node == "0" or node in ("gnd", "gnd!"):
            return "0"
        return outside.get(node, f"{prefix}{node}")

    kind = MOS.search(each.model)
    if kind:
        if len(each.nodes) != 4:
            raise WaveformError(f"{each.where}: {each.name} has {len(each.nodes)} nodes, a MOS needs 4")
        if "l" not in each.parameters:
            raise WaveformError(f"{each.where}: {each.name} has no l")
        drain, gate, source, _ = each.nodes
        path = prefix + each.name
        found.append(Device(path, each.model, kind[1].lower() + "mos", net(drain), net(gate), net(source), value(each.parameters["l"]), cell, drain))
        return
    if each.model not in cells:
        return
    definition = cells[each.model]
    if len(definition.ports) != len(each.nodes):
        raise WaveformError(
            f"{each.where}: {each.name} has {len(each.nodes)} nodes, {definition.name} has {len(definition.ports)} ports"
        )
    inside = {port: net(node) for port, node in zip(definition.ports, each.nodes)}
    for child in definition.instances:
        _walk(cells, child, inside, f"{prefix}{each.name}.", found, definition.name)


def connected_nets(cells, top, instance_name="xdut"):
    """Every net below one top-level instance that an X line touches, named as saved nodes.

    A net that only capacitor lines touch, such as the body of an extracted resistor, is not among them.
    """
    chosen = [each for each in top.instances if each.name == instance_name]
    if not chosen:
        raise WaveformError(f"no top-level instance {instance_name}")
    found = set()

    def ground(node):
        return node in ("0", "gnd", "gnd!")

    def walk(each, outside, prefix):
        definition = cells.get(each.model)
        if definition is None:
            return
        if len(definition.ports) != len(each.nodes):
            raise WaveformError(
                f"{each.where}: {each.name} has {len(each.nodes)} nodes, {definition.name} has {len(definition.ports)} ports"
            )
        inside = {
            port: "0" if ground(node) else outside.get(node, f"{prefix}{node}")
            for port, node in zip(definition.ports, each.nodes)
        }
        for child in definition.instances:
            found.update("0" if ground(node) else inside.get(node, f"{prefix}{each.name}.{node}") for node in child.nodes)
            walk(child, inside, f"{prefix}{each.name}.")

    walk(chosen[0], {}, "")
    return found


def read(paths):
    """Subcircuits and top-level instances of several netlist files, read as one."""
    found, top = {}, Subcircuit("", [])
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
        subcircuits(text, str(path), found, top)
    return found, top


def inside_device(name):
    """Nodes that belong to a device model, such as a resistor's thermal node."""
    parts = name.split(".")
    if "#" in name or (len(parts) > 1 and parts[-1] == "dt"):
        return True
    return len(parts) > 1 and parts[-2].startswith(("xr", "xc")) and parts[-1].isdigit()


def inline(deck):
    """A deck's lines after its title, with its includes written out and its .end left off."""
    lines = []
    for line in Path(deck).read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.extend(Path(words[1]).read_text().splitlines())
        elif words and words[0].lower() == ".end":
            continue
        else:
            lines.append(line)
    return lines
