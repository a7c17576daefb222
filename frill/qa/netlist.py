"""SPICE and CDL subcircuits as the decks read them: ports, MOS devices, wiring capacitors."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from frill.qa import QAError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
# dot lines that hold no device and change nothing the decks read; .option is read for its scale alone
IGNORED = {".global", ".param", ".include", ".end", ".lib", ".endl", ".temp"}
OPTIONS = {".option", ".options"}
# device sizes that .option scale multiplies, and the range a channel's width and length must fall in
LENGTHS, AREAS = {"w", "l", "ps", "pd"}, {"as", "ad"}
PLAUSIBLE = (1e-8, 1e-3)


def value(text):
    """A SPICE number with its scale (0.74u, 68.4f, 1meg) in SI units, or None."""
    match = NUMBER.match(text.strip().strip("'\""))
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict            # SI values by lower-case name


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)    # (net, net, farad)
    instances: list = field(default_factory=list)     # (name, nodes, subcircuit)
    path: Path = None
    directions: dict = field(default_factory=dict)    # port: I, O or B from a *.PININFO line


def logical_lines(path, text):
    """(line number, text) with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise QAError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def split(words):
    """Nodes and name=value parameters of an element line."""
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            nodes.append(word)
    return nodes, params


def scale_of(path, lines):
    """The size scale of a netlist from its .option scale, 1 without one."""
    found = set()
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0].lower() not in OPTIONS:
            continue
        for word in words[1:]:
            key, _, text = word.partition("=")
            if key.lower() == "scale":
                number_value = value(text)
                if number_value is None or number_value <= 0:
                    raise QAError(f"{path}:{number}: .option scale={text} is not a positive number")
                found.add(number_value)
    if len(found) > 1:
        raise QAError(f"{path}: .option scale is given as {' and '.join(f'{item:g}' for item in sorted(found))}")
    return found.pop() if found else 1.0


def sizes(params, scale, where, name):
    """Numeric parameters of a device in SI units, scaled. A parameter that is not a number
    (topography=normal) is left out; w and l must be numbers that make a plausible channel."""
    numbers = {}
    for key, text_value in params.items():
        number_value = value(text_value)
        if number_value is None:
            if key in ("w", "l"):
                raise QAError(f"{where}: {name} has {key}={text_value}, not a number")
            continue
        numbers[key] = number_value * (scale if key in LENGTHS else scale ** 2 if key in AREAS else 1.0)
    if "w" not in numbers or "l" not in numbers:
        raise QAError(f"{where}: {name} has no w or l")
    low, high = PLAUSIBLE
    for key in ("w", "l"):
        if not low <= numbers[key] <= high:
            raise QAError(f"{where}: {name} has {key}={params[key]}, which is {numbers[key]:g} m with a scale of "
                          f"{scale:g}, outside {low:g} to {high:g} m; give the size a unit or the netlist "
                          ".option scale")
    return numbers


def read(paths, devices):
    """{name: Subcircuit} of every netlist; devices are the kit's MOS subcircuit names."""
    found = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise QAError(f"{path}: no such netlist")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise QAError(f"{path}: cannot read the netlist ({error})") from None
        if not text.strip():
            raise QAError(f"{path}: the netlist is empty")
        current, before = None, len(found)
        lines = logical_lines(path, text)
        scale = scale_of(path, lines)
        for number, line in lines:
            # "a = b" is one parameter, whatever the spacing
            words = re.sub(r"\s*=\s*", "=", line).split()
            head = words[0].lower()
            where = f"{path}:{number}"
            if head == ".subckt":
                if current or len(words) < 2:
                    raise QAError(f"{where}: a .SUBCKT inside another, or with no name")
                nodes, _ = split(words[2:])
                current = Subcircuit(words[1], nodes, path=path)
            elif head == ".ends":
                if not current:
                    raise QAError(f"{where}: .ENDS with no .SUBCKT")
                found[current.name] = current
                current = None
            elif head in IGNORED or head in OPTIONS:
                continue
            elif head.startswith("."):
                raise QAError(f"{where}: the decks do not read {words[0]}")
            elif current is None:
                raise QAError(f"{where}: an element outside any .SUBCKT")
            elif head[0] in "mx":
                nodes, params = split(words[1:])
                if not nodes:
                    raise QAError(f"{where}: {words[0]} has no subcircuit or model")
                model, nodes = nodes[-1], nodes[:-1]
                if model in devices:
                    if len(nodes) != 4:
                        raise QAError(f"{where}: {words[0]} has {len(nodes)} terminals, not drain, gate, source "
                                      "and bulk")
                    current.devices.append(Device(words[0], model, *nodes, sizes(params, scale, where, words[0])))
                elif head[0] == "x":
                    current.instances.append((words[0], nodes, model))
                else:
                    raise QAError(f"{where}: {words[0]} uses the model {model}, which is no device of the kit")
            elif head[0] == "c":
                nodes, _ = split(words[1:])
                farad = value(nodes[2]) if len(nodes) >= 3 else None
                if farad is None:
                    raise QAError(f"{where}: {words[0]} is not a capacitor with two nodes and a value")
                current.capacitors.append((nodes[0], nodes[1], farad))
            elif head[0] in "rdl":
                continue
            else:
                raise QAError(f"{where}: the decks do not read the element {words[0]}")
        if current is not None:
            raise QAError(f"{path}: .SUBCKT {current.name} has no .ENDS")
        if len(found) == before and not re.search(r"^\s*\.subckt\s", text, re.M | re.I):
            raise QAError(f"{path}: no .SUBCKT in the netlist")
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I):
            for line in re.findall(r"^\*\.PININFO\s+(.*)$", match[2], re.M | re.I):
                for word in line.split():
                    pin, _, kind = word.rpartition(":")
                    if match[1] in found and pin and kind.upper() in ("I", "O", "B"):
                        found[match[1]].directions[pin] = kind.upper()
    if not found:
        raise QAError(f"{', '.join(map(str, paths))}: no .SUBCKT in the netlists")
    return found


def flatten(cell, library):
    """Devices and capacitors of a subcircuit with every instance of another one opened up."""
    devices, capacitors = list(cell.devices), list(cell.capacitors)
    for name, nodes, model in cell.instances:
        more_devices, more_capacitors = _open(name, nodes, model, library, cell, 1)
        devices += more_devices
        capacitors += more_capacitors
    return devices, capacitors


def _open(name, nodes, model, library, parent, depth):
    if depth > 20:
        raise QAError(f"{parent.path}: subcircuits nest more than 20 deep under {parent.name}")
    child = library.get(model)
    if child is None:
        raise QAError(f"{parent.path}: {name} in {parent.name} places {model}, which no netlist defines")
    if len(nodes) != len(child.ports):
        raise QAError(f"{parent.path}: {name} in {parent.name} has {len(nodes)} nodes for the "
                      f"{len(child.ports)} ports of {model}")
    mapping = dict(zip(child.ports, nodes))
    rename = lambda node: mapping.get(node, f"{name}/{node}")
    devices = [Device(f"{name}/{device.name}", device.model, *(rename(node) for node in
                      (device.drain, device.gate, device.source, device.bulk)), device.params)
               for device in child.devices]
    capacitors = [(rename(a), rename(b), farad) for a, b, farad in child.capacitors]
    for inner, inner_nodes, inner_model in child.instances:
        more_devices, more_capacitors = _open(f"{name}/{inner}", [rename(node) for node in inner_nodes], inner_model,
                                              library, child, depth + 1)
        devices += more_devices
        capacitors += more_capacitors
    return devices, capacitors
