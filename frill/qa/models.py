"""The kit's typical MOS parameters, read from its ngspice model files: the .params of one corner
section, each device subcircuit's defaults and diffusion formulas, and the PSP cards."""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from frill.qa import QAError
from frill.qa.netlist import value

EPSILON_0 = 8.8541878128e-12
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "abs": abs, "sqrt": math.sqrt}
# the model card keys the load estimate needs
CARD_KEYS = ("toxo", "epsroxo", "toxovo", "lov", "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti",
             "vbirgat", "pbot", "psti", "pgat")
TERMINAL_KEYS = ("as", "ad", "ps", "pd")


def evaluate(text, names, where):
    """A model file expression ('2.2404e-09*sg13g2_lv_nmos_toxo') with the given names."""
    text = text.strip().strip("'\"").strip()
    number = value(text)
    if number is not None:
        return number

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise QAError(f"{where}: {text} names {node.id}, which has no value")
            return names[node.id.lower()]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args))
        raise QAError(f"{where}: cannot evaluate {text}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise QAError(f"{where}: cannot evaluate {text}") from None
    return float(walk(tree))


def pairs(text):
    """name = value pairs of model text, a quoted value whole."""
    return {key.lower(): found for key, found in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", text)}


@dataclass
class DeviceModel:
    subcircuit: str
    card_name: str
    defaults: dict          # subcircuit parameters (w, l, ng, m, z1, z2, wmin, pre_layout, ...), as text
    diffusion: list         # [(odd ng formulas), (even ng formulas)]: {as, ad, ps, pd: expression}
    parameters: dict        # PSP card values, as text
    names: dict             # the corner's .params, as numbers
    path: Path

    @property
    def is_pmos(self):
        return evaluate(self.parameters.get("type", "1"), {}, f"{self.path}: {self.card_name} type") < 0

    def instance(self, params):
        """The names an expression of this device may use: corner params, subcircuit defaults, instance."""
        names = dict(self.names)
        for key, text in self.defaults.items():
            names[key] = evaluate(text, names, f"{self.path}: {self.subcircuit} {key}")
        names.update(params)
        return names

    def card(self, key, names):
        if key not in self.parameters:
            raise QAError(f"{self.path}: model {self.card_name} has no {key}")
        return evaluate(self.parameters[key], names, f"{self.path}: {self.card_name} {key}")

    def terminals(self, names):
        """(AS, AD, PS, PD) of an instance, from its own values or the subcircuit's formulas."""
        if all(key in names and names[key] > 1e-50 for key in TERMINAL_KEYS):
            return tuple(names[key] for key in TERMINAL_KEYS)
        ng = names.get("ng", 1)
        formulas = self.diffusion[0 if math.floor(math.floor(ng / 2 + 0.501) * 2 + 0.001) != ng else 1]
        return tuple(evaluate(formulas[key], names, f"{self.path}: {self.subcircuit} {key}") for key in TERMINAL_KEYS)


def _lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QAError(f"{path}: cannot read the kit's model file ({error})") from None
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def _section(path, section):
    """.params and included files of one .LIB section of a corner file."""
    names, includes, inside = {}, [], False
    for line in _lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
        elif head == ".endl":
            inside = False
        elif inside and head == ".param":
            for key, text in pairs(line[len(words[0]):]).items():
                names[key] = evaluate(text, names, f"{path}: .param {key}")
        elif inside and head == ".include":
            includes.append(Path(path).parent / words[1].strip("'\""))
    if not includes and not names:
        raise QAError(f"{path}: no section {section}")
    return names, includes


def read(models, section, devices):
    """{device subcircuit: DeviceModel} for the kit's [kit.devices] map."""
    names, includes = _section(models, section)
    texts = {}
    pending = list(includes)
    while pending:
        path = pending.pop(0)
        if path in texts:
            continue
        texts[path] = _lines(path)
        for line in texts[path]:
            if line.lower().startswith(".include"):
                pending.append(path.parent / line.split()[1].strip("'\""))
    cards, subcircuits = {}, {}
    for path, lines in texts.items():
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".model" and len(words) >= 3:
                cards[words[1].lower()] = (path, pairs(" ".join(words[3:])))
            elif head == ".subckt" and len(words) >= 2:
                current = words[1].lower()
                subcircuits[current] = {"path": path, "defaults": pairs(" ".join(words[2:])), "blocks": []}
            elif head == ".ends":
                current = None
            elif current and re.match(r"^n\w*\s", line, re.I):
                found = pairs(line)
                if all(key in found for key in TERMINAL_KEYS):
                    subcircuits[current]["blocks"].append({key: found[key] for key in TERMINAL_KEYS})
    result = {}
    for subcircuit, card in devices.items():
        if subcircuit.lower() not in subcircuits:
            raise QAError(f"{models}: no device subcircuit {subcircuit} in section {section}")
        if card.lower() not in cards:
            raise QAError(f"{models}: no model card {card} in section {section}")
        found = subcircuits[subcircuit.lower()]
        # the first two blocks with formulas are those of odd and even finger counts; a block that
        # passes its own as and ad on is the one for given values
        formulas = [block for block in found["blocks"] if block["as"].strip("'\" ").lower() != "as"][:2]
        if len(formulas) < 2:
            raise QAError(f"{found['path']}: {subcircuit} has no diffusion formulas for odd and even fingers")
        path, parameters = cards[card.lower()]
        missing = [key for key in CARD_KEYS if key not in parameters]
        if missing:
            raise QAError(f"{path}: model card {card} has no {missing[0]}")
        result[subcircuit] = DeviceModel(subcircuit, card, found["defaults"], formulas, parameters, names, path)
    return result


def gate_parts(model, device):
    """(channel, overlap) capacitance of a device's gate, F: the channel's oxide capacitance, which
    counts only while the channel is inverted, and the two overlaps, which always count."""
    names = model.instance(device.params)
    epsilon = model.card("epsroxo", names) * EPSILON_0
    width, length, count = names["w"], names["l"], names.get("m", 1)
    channel = length * epsilon / model.card("toxo", names)
    overlap = 2 * model.card("lov", names) * epsilon / model.card("toxovo", names)
    return count * width * channel, count * width * overlap


def gate(model, device):
    """Capacitance of a device's gate terminal with its channel inverted, F."""
    return sum(gate_parts(model, device))


def swing_share(built_in, grading, swing):
    """The mean of (1 + V/built_in)^-grading over a reverse bias from 0 to swing: the share of its zero-bias
    capacitance that a junction shows over a full swing."""
    if swing <= 0:
        return 1.0
    return built_in / (swing * (1 - grading)) * ((1 + swing / built_in) ** (1 - grading) - 1)


def diffusion(model, device, side, swing=0.0):
    """Capacitance of a device's drain or source junction, F: its bottom, its STI edge and its gate edge,
    each as the mean over a reverse bias from 0 to swing volts (0: at zero bias)."""
    names = model.instance(device.params)
    area_source, area_drain, perimeter_source, perimeter_drain = model.terminals(names)
    area, perimeter = (area_drain, perimeter_drain) if side == "drain" else (area_source, perimeter_source)
    width, count = names["w"], names.get("m", 1)
    share = lambda part: swing_share(model.card(f"vbir{part}", names), model.card(f"p{part}", names), swing)
    return count * (area * model.card("cjorbot", names) * share("bot")
                    + max(perimeter - width, 0) * model.card("cjorsti", names) * share("sti")
                    + width * model.card("cjorgat", names) * share("gat"))
