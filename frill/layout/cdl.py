"""CDL schematics: subcircuit ports and MOS devices with their sizes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    fingers: int = 1

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)

    def device(self, name):
        if name not in self.devices:
            raise SchematicError(f"{self.name} has no device {name}")
        return self.devices[name]


def _length(path, number, text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unpm]?)", text.lower())
    if not match:
        raise SchematicError(f"{path}:{number}: cannot read the length {text!r}")
    return round(float(match[1]) * SCALE[match[2]], 6)


def _lines(path, text):
    """Logical lines with their first line number, continuations joined, comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line))
    return joined


def read(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the schematic ({error.strerror})") from None
    circuits, current = {}, None
    for number, line in _lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{path}:{number}: a .SUBCKT without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            circuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("m") and current:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise SchematicError(f"{path}:{number}: {words[0]} is not a MOS device of {' or '.join(MODELS)}")
            if "m" in params and params["m"] != "1":
                raise SchematicError(f"{path}:{number}: {words[0]} has m={params['m']}; repeat the device instead")
            if "w" not in params or "l" not in params:
                raise SchematicError(f"{path}:{number}: {words[0]} has no w or l")
            fingers = int(params.get("ng", "1"))
            current.devices[words[0]] = Device(words[0], *nodes, _length(path, number, params["w"]),
                                               _length(path, number, params["l"]), fingers)
        elif current and not keyword.startswith("."):
            raise SchematicError(f"{path}:{number}: cannot read {words[0]} in {current.name}")
    if not circuits:
        raise SchematicError(f"{path}: no .SUBCKT in the schematic")
    if name is None:
        return next(iter(circuits.values()))
    if name not in circuits:
        raise SchematicError(f"{path}: no .SUBCKT {name}")
    return circuits[name]
