"""The kit's typical MOS parameters, read from its ngspice model files (the .params of one corner
section, each device subcircuit's defaults and diffusion formulas, and the PSP cards), and the charge
that a device's gate, channel, overlaps and junctions hold at given terminal voltages."""

import ast
import functools
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from frill.qa import QAError
from frill.qa.netlist import value

EPSILON_0 = 8.8541878128e-12
ELECTRON = 1.6021918e-19
BOLTZMANN = 1.3806505e-23
SILICON = 11.8
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "abs": abs, "sqrt": math.sqrt}
# the model card keys the load estimate needs: geometry, threshold, charge model and junctions
CARD_KEYS = ("type", "swgeo", "swjunasym", "tr", "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw", "lap", "wot",
             "dlq", "dwq", "vfbo", "vfbl", "vfbw", "vfblw", "toxo", "epsroxo", "nsubo", "nsubw", "wseg", "npck",
             "npckw", "wsegp", "lpck", "lpckw", "fol1", "fol2", "dphibo", "dphibl", "dphiblexp", "dphibw",
             "dphiblw", "qmc", "toxovo", "lov", "novo", "cfrw", "cgbovl", "cjorbot", "cjorsti", "cjorgat",
             "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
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


# Device physics, after PSP 103's own equations with the card's values: the geometry scaling of its global
# model (swgeo = 1), a charge-sheet surface potential, and the junctions of JUNCAP2. Every voltage is taken
# in the device's own frame, from its bulk and positive toward inversion (an NMOS as drawn, a PMOS turned
# over about its well), and every charge is returned in real terms.

# bisection steps of the surface potential, far below a microvolt over a few volts
BISECTIONS = 64


@dataclass(frozen=True)
class Physics:
    pmos: bool
    bulk_sign: float        # +1 for an NMOS, -1 for a PMOS: frame voltage = sign * (V - bulk)
    channel: float          # F, oxide capacitance over the channel's charge area, every finger and copy
    overlap: float          # F, oxide capacitance over one side's gate overlap
    fringe: float           # F, outer fringe of one side
    gate_bulk: float        # F, gate overlap of the bulk
    flat_band: float        # V
    surface: float          # V, the surface potential over the bulk at which the channel inverts
    body: float             # sqrt(V), the body factor gamma
    thermal: float          # V, kT/q
    overlap_body: float     # sqrt(V), body factor of the doped diffusion under the overlap
    confinement: float      # PSP's quantum-mechanical factor qq
    inversion_share: float  # share of the inversion charge in the field that sets the confinement
    junctions: tuple        # (drain, source), each ((zero-bias F, built-in V, grading), ...)

    def frame(self, volts, bulk):
        return self.bulk_sign * (volts - bulk)


def physics(model, device):
    """The charge model of one instance from its card, its subcircuit's defaults and its own parameters,
    at the card's reference temperature."""
    names = model.instance(device.params)
    card = lambda key: model.card(key, names)
    where = f"{model.path}: {model.card_name}"
    if round(card("swgeo")) != 1:
        raise QAError(f"{where}: swgeo = {card('swgeo'):g}; the deck reads only PSP's physical geometry scaling (1)")
    if round(card("swjunasym")) != 0:
        raise QAError(f"{where}: swjunasym = {card('swjunasym'):g}; the deck takes the drain side equal to the "
                      "source side")
    fingers = max(round(names.get("ng", 1)), 1)
    copies = fingers * names.get("m", 1)
    length, width = names["l"], names["w"] / fingers

    # effective lengths and widths of one finger
    inverse_length, inverse_width = 1e-6 / length, 1e-6 / width
    length_variation = card("lvaro") * (1 + card("lvarl") * inverse_length) * (1 + card("lvarw") * inverse_width)
    width_variation = card("wvaro") * (1 + card("wvarl") * inverse_length) * (1 + card("wvarw") * inverse_width)
    effective_length = max(length + length_variation - 2 * card("lap"), 1e-9)
    effective_width = max(width + width_variation - 2 * card("wot"), 1e-9)
    charge_length = max(effective_length + card("dlq"), 1e-9)
    charge_width = max(effective_width + card("dwq"), 1e-9)
    fringe_width = max(width + width_variation + card("dwq"), 1e-9)
    scale_length, scale_width = 1e-6 / effective_length, 1e-6 / effective_width

    # threshold parameters: flat band, doping under the channel with its width and pocket terms, and the
    # surface potential of inversion, 2 phiF written as Eg + 2 phit ln(N / sqrt(Nc Nv)) plus the card's offset
    flat_band = (card("vfbo") + card("vfbl") * scale_length + card("vfbw") * scale_width
                 + card("vfblw") * scale_length * scale_width)
    doping = card("nsubo") * max(1 + card("nsubw") * scale_width * math.log(1 + effective_width / card("wseg")), 1e-3)
    pocket = card("npck") * max(1 + card("npckw") * scale_width * math.log(1 + effective_width / card("wsegp")), 1e-3)
    pocket_length = card("lpck") * max(1 + card("lpckw") * scale_width
                                       * math.log(1 + effective_width / card("wsegp")), 1e-3)
    if effective_length > 2 * pocket_length:
        step = 7.5e10
        rise = math.sqrt(doping + 0.5 * pocket) - math.sqrt(doping)
        doping = (math.sqrt(doping) + step * math.log(1 + 2 * pocket_length / effective_length
                                                      * (math.exp(rise / step) - 1))) ** 2
    elif effective_length >= pocket_length:
        doping += pocket * pocket_length / effective_length
    else:
        doping += pocket * (2 - effective_length / pocket_length)
    doping *= 1 - card("fol1") * scale_length - card("fol2") * scale_length ** 2
    offset = (card("dphibo") + card("dphibl") * scale_length ** card("dphiblexp") + card("dphibw") * scale_width
              + card("dphiblw") * scale_length * scale_width)
    kelvin = card("tr") + 273.15
    thermal = BOLTZMANN * kelvin / ELECTRON
    band_gap = 1.179 - 9.025e-5 * kelvin - 3.05e-7 * kelvin ** 2
    states = max((1.045 + 4.5e-4 * kelvin) * (0.523 + 1.4e-3 * kelvin - 1.48e-6 * kelvin ** 2) * kelvin ** 2 / 9e4,
                 1e-3)
    if doping <= 0:
        raise QAError(f"{where}: the channel doping works out at {doping:g} per m3 for w={names['w']:g} l={length:g}")
    surface = band_gap + offset + 2 * thermal * math.log(doping * states ** -0.75 * 4e-26)

    # oxide, body factor, and the inversion layer's distance from the oxide (quantum confinement), which
    # PSP treats as a thinner oxide capacitance and a higher surface potential of inversion
    permittivity = card("epsroxo") * EPSILON_0
    oxide = permittivity / card("toxo")
    body = math.sqrt(2 * ELECTRON * doping * SILICON * EPSILON_0) / oxide
    confinement = 0.4 * (7.448711 if model.is_pmos else 5.951993) * card("qmc") * oxide ** (2 / 3)
    if confinement > 0:
        depletion = body * math.sqrt(surface)
        shift = 0.75 * confinement * depletion ** (2 / 3)
        surface += shift
        body *= 1 + 4 / 3 * shift / depletion
    overlap_oxide = permittivity / card("toxovo")

    junctions = []
    area_source, area_drain, perimeter_source, perimeter_drain = model.terminals(names)
    for area, perimeter in ((area_drain, perimeter_drain), (area_source, perimeter_source)):
        edge = fingers * effective_width
        parts = (("bot", area), ("sti", max(perimeter - edge, 0.0)), ("gat", edge))
        junctions.append(tuple((names.get("m", 1) * size * card(f"cjor{part}"), card(f"vbir{part}"), card(f"p{part}"))
                               for part, size in parts))
    return Physics(model.is_pmos, -1.0 if model.is_pmos else 1.0, copies * oxide * charge_width * charge_length,
                   copies * overlap_oxide * charge_width * card("lov"), copies * card("cfrw") * fringe_width / 1e-6,
                   copies * card("cgbovl") * max(length + length_variation + card("dlq"), 1e-9) / 1e-6,
                   flat_band, surface, body, thermal,
                   math.sqrt(2 * ELECTRON * card("novo") * SILICON * EPSILON_0) / overlap_oxide,
                   confinement, 1 / 3 if model.is_pmos else 0.5, tuple(junctions))


def _exponential(power):
    return math.exp(min(power, 200.0))


def surface_potential(device, gate, channel):
    """Surface potential (V, frame) under a gate at `gate` with the channel's diffusions at `channel`,
    from the charge-sheet equation (gate - flat band - psi)^2 = gamma^2 (psi - phit + phit e^(-psi/phit)
    + phit e^((psi - phiB - channel)/phit)). A channel that no diffusion holds (None) never inverts."""
    drive = gate - device.flat_band
    thermal = device.thermal

    def excess(psi):
        field = psi - thermal + thermal * _exponential(-psi / thermal)
        if channel is not None:
            field += thermal * _exponential((psi - device.surface - channel) / thermal)
        return drive - psi - math.copysign(device.body * math.sqrt(max(field, 0.0)), psi)

    low, high = min(drive, 0.0) - 1.0, max(drive, 0.0) + 1.0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@functools.lru_cache(maxsize=1 << 16)
def _intrinsic(device, gate, channel):
    """(gate charge, depletion charge) over the oxide capacitance (V), and that capacitance as the
    confinement leaves it (F), in the frame. The gate holds Cox (gate - VFB - psi). Below the channel's
    threshold all of it is the depletion charge gamma sqrt(psi); once the surface reaches phiB above the
    channel's level, psi hardly rises any more, and the rest of the gate's charge is the inversion layer."""
    psi = surface_potential(device, gate, channel)
    thermal = device.thermal
    total = gate - device.flat_band - psi
    field = max(psi - thermal + thermal * _exponential(-psi / thermal), 0.0)
    depletion = math.copysign(device.body * math.sqrt(field), psi)
    capacitance = device.channel
    if device.confinement > 0:
        field = depletion + device.inversion_share * (total - depletion)
        capacitance /= 1 + device.confinement * (field * field + 100 * thermal * thermal) ** (-1 / 6)
    return total, depletion, capacitance


def gate_charge(device, gate, channel, bulk):
    """Charge on the gate terminal of the channel region and the gate-bulk overlap (C), at real voltages;
    channel is the level of the diffusion that holds the channel, or None."""
    frame_gate = device.frame(gate, bulk)
    frame_channel = None if channel is None else device.frame(channel, bulk)
    total, _, capacitance = _intrinsic(device, frame_gate, frame_channel)
    return device.bulk_sign * (capacitance * total + device.gate_bulk * frame_gate)


def channel_charge(device, gate, channel, bulk):
    """Charge of the inversion layer (C), which its drain and source supply, at real voltages."""
    if channel is None:
        return 0.0
    total, depletion, capacitance = _intrinsic(device, device.frame(gate, bulk), device.frame(channel, bulk))
    return -device.bulk_sign * capacitance * (total - depletion)


def overlap_charge(device, gate, side):
    """Gate-side charge of one side's overlap and outer fringe (C) at real voltages. Under the overlap
    the diffusion depletes where the gate sits below it, as far as its doping allows."""
    across = device.bulk_sign * (gate - side)
    depleted = 0.0
    if across < 0:
        root = (-device.overlap_body + math.sqrt(device.overlap_body ** 2 - 4 * across)) / 2
        depleted = root * root
    return device.bulk_sign * (device.overlap * (across + depleted) + device.fringe * across)


def junction_charge(device, side, volts, bulk):
    """Charge of one diffusion's junction (C) at a real voltage: the integral of C0 (1 + V/Vbi)^-p over the
    reverse bias, for its bottom, its STI edge and its gate edge."""
    reverse = device.frame(volts, bulk)
    total = 0.0
    for zero_bias, built_in, grading in device.junctions[0 if side == "drain" else 1]:
        bias = max(reverse, -0.9 * built_in)
        total += zero_bias * built_in / (1 - grading) * ((1 + bias / built_in) ** (1 - grading) - 1)
    return device.bulk_sign * total


def threshold(device, source):
    """Gate-to-source threshold (V, frame) with the source `source` volts from the bulk: the gate voltage
    at which the surface at the source reaches phiB + Vsb, VFB + phiB + gamma sqrt(phiB + Vsb)."""
    return device.flat_band + device.surface + device.body * math.sqrt(max(device.surface + source, 0.0))


def passed(device, gate):
    """The highest level (V, frame) that the channel passes with its gate at `gate`, where the gate less
    that level is the threshold with the body effect of that level; None where the gate turns it on at no
    level at all."""
    drive = gate - device.flat_band
    if drive <= 0:
        return None
    root = (-device.body + math.sqrt(device.body ** 2 + 4 * drive)) / 2
    level = root * root - device.surface
    return level if level > 0 else None
