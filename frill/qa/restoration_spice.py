"""Restoration verdicts checked in ngspice at tt, with no code shared with the deck's graph."""

import argparse
import itertools
import json
import math
import os
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from frill import rules, spice

CORNER = "tt_1p20V_25C"
BUILD = rules.ROOT / "build" / "qa" / "restoration_spice"
LOAD = rules.ROOT / "build" / "extracted" / "frill_inv_1.spice"
LOAD_CELL = "frill_inv_1"
LOAD_INPUT, LOAD_OUTPUT = "A", "Y"

HIGH, LOW = 1, 0
LEVELS = {HIGH: "high", LOW: "low"}
LEVEL_OF = {name: level for level, name in LEVELS.items()}
FLAGGED, CLEAN, UNDECIDED, NOT_JUDGED = "flagged", "clean", "undecided", "not judged"

# the edge into the vector: every input that changes ramps rail to rail at once
LEAD_NS = 0.1
RAMP_NS = 0.1
STEP_NS = 0.01
# gear integration, as for the pin loads: the trapezoidal rule rings on a plain inverter pair
OPTIONS = ".option method=gear"


class CheckError(Exception):
    """The run cannot give a verdict: its message names the file."""


# netlists

@dataclass
class Element:
    name: str
    letter: str          # m for a MOS device of the kit, c or r
    nodes: list          # drain, gate, source, bulk for a MOS device
    model: str           # the device subcircuit, or the value of a capacitor or resistor
    parameters: list


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    directions: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    instances: list = field(default_factory=list)    # (name, nodes, subcircuit)

    def mos(self):
        return [element for element in self.elements if element.letter == "m"]

    def nets(self):
        return sorted({node for element in self.elements for node in element.nodes} | set(self.ports))


VALUE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*$", re.I)
ASSIGNMENT = re.compile(r"^[a-z_]\w*=\S+$", re.I)


def statements(path, text):
    """(line number, words) with '+' continuations joined; comments other than *.PININFO dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if words[0].lower() == "*.pininfo":
                found.append((number, words))
            continue
        if words[0].startswith("+"):
            if not found or found[-1][1][0].startswith("*"):
                raise CheckError(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
            continue
        found.append((number, words))
    return found


def element(words, where, devices):
    """A MOS device of the kit (M or X line), a capacitor, a resistor, or a subcircuit instance."""
    letter = words[0][0].lower()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[:first], words[first:]
    if any(not ASSIGNMENT.match(word) for word in parameters):
        raise CheckError(f"{where}: cannot read the parameters of {words[0]}")
    if letter in "cr":
        if len(positional) != 4 or not VALUE.match(positional[3]):
            raise CheckError(f"{where}: cannot read {' '.join(words)[:60]!r}")
        return Element(words[0], letter, positional[1:3], positional[3], parameters)
    if letter == "m" or (letter == "x" and len(positional) == 6 and positional[5] in devices):
        if len(positional) != 6:
            raise CheckError(f"{where}: {words[0]} is not drain, gate, source, bulk and model")
        if positional[5] not in devices:
            raise CheckError(f"{where}: {words[0]} uses {positional[5]}, which is no MOS device of the kit")
        return Element(words[0], "m", positional[1:5], positional[5], parameters)
    if letter == "x" and len(positional) >= 2:
        return (words[0], positional[1:-1], positional[-1])
    raise CheckError(f"{where}: {words[0]!r} is not an element that this run reads")


def read_file(path, devices):
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text netlist") from None
    except OSError as error:
        raise CheckError(f"{path}: cannot read the netlist ({error.strerror})") from None
    found, inside = {}, None
    for number, words in statements(path, text):
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == "*.pininfo":
            if inside is not None:
                for entry in words[1:]:
                    pin, _, kind = entry.partition(":")
                    if kind.upper() not in ("I", "O", "B") or not pin:
                        raise CheckError(f"{where}: *.PININFO entry {entry!r} is not PIN:I, PIN:O or PIN:B")
                    inside.directions[pin] = kind.upper()
        elif head == ".subckt":
            if inside is not None:
                raise CheckError(f"{where}: .subckt inside the subcircuit {inside.name}")
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            inside = Cell(words[1], path, [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if inside is None:
                raise CheckError(f"{where}: .ends outside any subcircuit")
            if inside.name in found:
                raise CheckError(f"{where}: a second subcircuit {inside.name}")
            found[inside.name] = inside
            inside = None
        elif head.startswith("."):
            if inside is not None:
                raise CheckError(f"{where}: {words[0]} inside the subcircuit {inside.name}")
        elif inside is None:
            raise CheckError(f"{where}: {words[0]!r} outside any subcircuit")
        else:
            read = element(words, where, devices)
            (inside.elements if isinstance(read, Element) else inside.instances).append(read)
    if inside is not None:
        raise CheckError(f"{path}: the subcircuit {inside.name} has no .ends")
    if not found:
        raise CheckError(f"{path}: no subcircuit")
    return found


def flatten(cell, library, depth=0):
    """The cell's elements with every instance of another subcircuit expanded, its nets named
    instance/net."""
    if depth > len(library):
        raise CheckError(f"{cell.path}: {cell.name} instantiates itself")
    elements = list(cell.elements)
    for name, nodes, model in cell.instances:
        if model not in library:
            raise CheckError(f"{cell.path}: {name} of {cell.name} instantiates {model}, which no netlist holds")
        inner = library[model]
        if len(nodes) != len(inner.ports):
            raise CheckError(f"{cell.path}: {name} of {cell.name} gives {len(nodes)} nodes to the "
                             f"{len(inner.ports)} ports of {model}")
        mapping = dict(zip(inner.ports, nodes))
        for item in flatten(inner, library, depth + 1):
            renamed = [mapping.get(node, f"{name}/{node}") for node in item.nodes]
            elements.append(Element(f"{name}/{item.name}", item.letter, renamed, item.model, item.parameters))
    return elements


def read_netlists(paths, devices):
    """{name: Cell} of every subcircuit that no other one instantiates, flattened."""
    library, origin = {}, {}
    for path in paths:
        for name, cell in read_file(path, devices).items():
            if name in library:
                raise CheckError(f"{path}: subcircuit {name} is also in {origin[name]}")
            library[name], origin[name] = cell, path
    placed = {model for cell in library.values() for _, _, model in cell.instances}
    found = {}
    for name in sorted(library):
        if name not in placed:
            cell = library[name]
            found[name] = Cell(name, cell.path, cell.ports, cell.directions, flatten(cell, library))
    return found


def override(cells, supplies, body):
    """Take the profile's supply pins as supplies whatever their *.PININFO direction says, and return each
    direction overridden as (cell, pin, direction). This run does not bias body pins, so a cell with one
    stops it."""
    found = []
    for name, cell in cells.items():
        wells = [pin for pin in cell.ports if pin in body]
        if wells:
            raise CheckError(f"{cell.path}: {wells[0]} of {name} is a body pin, which this run cannot bias")
        for pin in cell.ports:
            if pin in supplies:
                if cell.directions.get(pin, "B") != "B":
                    found.append((name, pin, cell.directions[pin]))
                cell.directions[pin] = "B"
    return found


def polarities(kit, devices):
    """{device subcircuit: True for a PMOS}, from the type of its model card in the kit's model files."""
    folder = kit.ngspice / "models"
    types = {}
    for path in sorted(folder.glob("*.lib")):
        text = path.read_text(errors="replace")
        for card, sign in re.findall(r"^\s*\.model\s+(\S+)\s+\S+\s+type\s*=\s*([+-]?1)\b", text, re.I | re.M):
            types.setdefault(card, int(sign))
    found = {}
    for device, card in devices.items():
        if card not in types:
            raise CheckError(f"{folder}: no model card {card} with a type, for the device {device}")
        found[device] = types[card] < 0
    return found


# switch level

@dataclass
class Setting:
    inputs: dict         # pin: level
    levels: dict         # net: level, or None where undriven or fought over


def vectors(cell, pairs):
    """Every legal vector, in a fixed order: each listed input pair complementary, other inputs free."""
    inputs = [port for port in cell.ports if cell.directions.get(port) == "I"]
    paired = [tuple(pair) for pair in pairs if pair[0] in inputs and pair[1] in inputs]
    grouped = {pin for pair in paired for pin in pair}
    groups = paired + [(pin,) for pin in inputs if pin not in grouped]
    found = []
    for bits in itertools.product((LOW, HIGH), repeat=len(groups)):
        levels = {}
        for group, bit in zip(groups, bits):
            levels[group[0]] = bit
            if len(group) == 2:
                levels[group[1]] = 1 - bit
        found.append({pin: levels[pin] for pin in inputs})
    return found


def conducting(device, pmos, levels):
    gate = levels.get(device.nodes[1])
    return gate is not None and gate == (LOW if pmos else HIGH)


def settle(cell, polarity, sources):
    """Levels of every net once no channel changes: a net takes the one level that its conducting
    channels join it to, and none when they join it to both or to no source."""
    nets = [net for net in cell.nets() if net not in sources]
    levels = dict(sources) | {net: None for net in nets}
    for _ in range(len(nets) + 2):
        parent = {net: net for net in nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        ties = []
        for device in cell.mos():
            if not conducting(device, polarity[device.model], levels):
                continue
            first, second = device.nodes[0], device.nodes[2]
            if first in sources and second in sources:
                continue
            if first in sources or second in sources:
                ties.append((second if first in sources else first, sources[first if first in sources else second]))
            else:
                parent[root(first)] = root(second)
        joined = {}
        for net, level in ties:
            joined.setdefault(root(net), set()).add(level)
        settled = dict(sources)
        for net in nets:
            reached = joined.get(root(net), set())
            settled[net] = next(iter(reached)) if len(reached) == 1 else None
        if settled == levels:
            return levels
        levels = settled
    raise CheckError(f"{cell.path}: {cell.name} does not settle at switch level with {show(sources, cell)}")


# steps of the path search in one vector before it gives up
PATH_STEPS = 200000


def driven(cell, polarity, sources, levels, level):
    """Nets that a conducting NMOS channel drives high (PMOS for a low), whatever else drives them too: every
    net at the level that a simple path of conducting channels, through nets at the level and holding at
    least one such channel, joins to a source at the level."""
    weak_type = level == LOW
    ends = {}
    for device in cell.mos():
        pmos = polarity[device.model]
        if not conducting(device, pmos, levels):
            continue
        first, second = device.nodes[0], device.nodes[2]
        if all(levels.get(net) == level for net in (first, second)):
            ends.setdefault(first, []).append((second, pmos == weak_type))
            ends.setdefault(second, []).append((first, pmos == weak_type))
    found, steps = set(), 0
    for start in sorted(net for net, value in sources.items() if value == level):
        stack = [(start, False, frozenset([start]))]
        while stack:
            steps += 1
            if steps > PATH_STEPS:
                raise CheckError(f"{cell.path}: {cell.name} has more than {PATH_STEPS} channel paths in one vector")
            net, through, seen = stack.pop()
            for other, weak in ends.get(net, ()):
                if other in seen or other in sources:
                    continue
                if through or weak:
                    found.add(other)
                stack.append((other, through or weak, seen | {other}))
    return found


def show(levels, cell):
    return " ".join(f"{pin}={levels[pin]}" for pin in cell.ports if pin in levels and cell.directions.get(pin) == "I")


# candidates and runs

@dataclass(frozen=True)
class Run:
    cell: str
    net: str
    level: int
    vector: int          # index into the cell's legal vectors
    previous: int        # the vector before the edge, or None when no vector holds the net elsewhere
    text: str            # the vector, as pin=level words
    before: str          # the vector before the edge, likewise

    @property
    def name(self):
        net = re.sub(r"\W", "_", self.net)
        return f"{self.cell}_{net}_{LEVELS[self.level]}_v{self.vector:03d}"


def earlier(settings, index, net, level):
    """The vector to start the edge from: the net at the other level, fewest inputs changed, first in
    order; failing that, any vector with the net off its level."""
    target = settings[index].inputs

    def changed(other):
        return sum(target[pin] != settings[other].inputs[pin] for pin in target)

    for wanted in (lambda other: settings[other].levels.get(net) == 1 - level,
                   lambda other: settings[other].levels.get(net) != level):
        choices = [other for other in range(len(settings)) if other != index and wanted(other)]
        if choices:
            return min(choices, key=lambda other: (changed(other), other))
    return None


def candidates(cell, pairs, polarity, supplies):
    """([Setting] per legal vector, {(net, level): [vector index]})."""
    missing = [pin for pin in cell.ports if pin not in cell.directions]
    if missing:
        raise CheckError(f"{cell.path}: no *.PININFO direction for {missing[0]} of {cell.name}")
    own = {pin: level for pin, level in supplies.items() if pin in cell.ports}
    if not own:
        raise CheckError(f"{cell.path}: {cell.name} has none of the supply pins {', '.join(supplies)}")
    odd = [pin for pin in cell.ports if cell.directions[pin] == "B" and pin not in supplies]
    if odd:
        raise CheckError(f"{cell.path}: {odd[0]} of {cell.name} is neither an input, an output nor a supply")
    settings, found = [], {}
    for index, vector in enumerate(vectors(cell, pairs)):
        sources = own | vector
        levels = settle(cell, polarity, sources)
        settings.append(Setting(vector, levels))
        for level in (HIGH, LOW):
            for net in driven(cell, polarity, sources, levels, level):
                found.setdefault((net, level), []).append(index)
    return settings, found


def unjudged(cell, polarity, net, level):
    """Why a candidate is not judged, or None when it gates a device that its weak level opens or is an
    output. A weak high that gates only NMOS pass devices is left to a rule of its own (weak_pass_gate),
    so it is neither judged here nor called clean."""
    if cell.directions.get(net) == "O" or measured(cell, polarity, net, level):
        return None
    gated = [device for device in cell.mos() if device.nodes[1] == net]
    if not gated:
        return "it gates no device and is no output"
    if level == HIGH:
        return "it gates only NMOS devices and is no output, and no rule judges a weak high there yet (weak_pass_gate)"
    return "it gates only PMOS devices and is no output, and no rule judges a weak low there"


def plan(cell, polarity, settings, found):
    runs = []
    for (net, level), indices in sorted(found.items()):
        if unjudged(cell, polarity, net, level):
            continue
        for index in indices:
            previous = earlier(settings, index, net, level)
            before = show(settings[previous].inputs, cell) if previous is not None else ""
            runs.append(Run(cell.name, net, level, index, previous, show(settings[index].inputs, cell), before))
    return runs


# decks

def measured(cell, polarity, net, level):
    """Devices whose channel a weak level on the net opens: the PMOS that it gates (NMOS for a low)."""
    pmos = level == HIGH
    return [device for device in cell.mos() if device.nodes[1] == net and polarity[device.model] == pmos]


def named(cell, polarity, net, level):
    """The measured devices by name, the output's load inverter last."""
    found = [device.name for device in measured(cell, polarity, net, level)]
    if cell.directions.get(net) == "O":
        found.append(f"{LOAD_CELL} on {net}")
    return found


def instance(element, prefix, nodes):
    """The element's line in the deck: a kit device as a subcircuit instance, names made safe."""
    letter = "x" if element.letter == "m" else element.letter
    name = letter + re.sub(r"\W", "_", prefix + element.name)
    return " ".join([name, *nodes, element.model, *element.parameters])


class Copy:
    """One copy of the cell in the deck, its outputs loaded with the inverter, with its own supply and
    a zero-volt source in series with every device that is measured."""

    def __init__(self, tag, cell, load, polarity, supplies, inputs, run):
        self.tag, self.lines, self.senses = tag, [], []
        self.supply = f"vdd_{tag}"
        power = {pin for pin, level in supplies.items() if level == HIGH}
        rails = set(supplies)
        nets = {net: f"{tag}{index}" for index, net in enumerate(cell.nets())}
        for pin in cell.ports:
            if pin in supplies:
                nets[pin] = self.supply if pin in power else "0"
            elif pin in inputs:
                nets[pin] = inputs[pin]
        self.net = nets[run.net]
        self.lines.append(f"* {tag}: " + " ".join(f"{net}={node}" for net, node in sorted(nets.items())))
        pmos = run.level == HIGH
        chosen = {id(device) for device in measured(cell, polarity, run.net, run.level)}
        for element in cell.elements:
            self.add(element, nets, id(element) in chosen, rails)

        outputs = [pin for pin in cell.ports if cell.directions.get(pin) == "O"]
        for number, output in enumerate(outputs):
            mapping = {node: f"{tag}l{number}_{index}" for index, node in enumerate(load.nets())}
            for pin in load.ports:
                if pin in supplies:
                    mapping[pin] = self.supply if pin in power else "0"
            mapping[LOAD_INPUT] = nets[output]
            for element in load.elements:
                sensed = output == run.net and element.letter == "m" and polarity[element.model] == pmos
                self.add(element, mapping, sensed, rails, f"l{number}_")

    def add(self, element, nets, sensed, rails, prefix=""):
        nodes = [nets[node] for node in element.nodes]
        if sensed:
            # on the supply side of the channel where it has one, so junctions inside the cell stay out
            end = 2 if element.nodes[2] in rails else 0
            sense = f"vs{self.tag}{len(self.senses)}"
            self.lines.append(f"{sense} {nodes[end]} {sense}_node 0")
            nodes[end] = f"{sense}_node"
            self.senses.append(sense)
        self.lines.append(instance(element, f"{self.tag}_{prefix}", nodes))


def times(settle_ns):
    """(measure, stop) in ns: the settling time after the middle of the edge."""
    measure = LEAD_NS + RAMP_NS / 2 + settle_ns
    return measure, measure + 4 * STEP_NS


def deck(run, cell, load, polarity, supplies, settings, corner, models, settle_ns):
    vdd = corner.vdd
    target = settings[run.vector].inputs
    before = settings[run.previous].inputs if run.previous is not None else target
    lines = [f"* frill restoration check {run.name}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
             OPTIONS, ""]
    inputs = {}
    for number, pin in enumerate(target):
        node = f"in{number}"
        inputs[pin] = node
        start, end = vdd * before[pin], vdd * target[pin]
        points = [(0, start), (LEAD_NS, start), (LEAD_NS + RAMP_NS, end)]
        lines.append(f"vin{number} {node} 0 dc {end:g} {spice.pwl(points)}")
    copies = [Copy(tag, cell, load, polarity, supplies, inputs, run) for tag in ("f", "c")]
    for copy in copies:
        lines += [f"{copy.supply} {copy.supply} 0 {vdd:g}"] + copy.lines
    rail = vdd if run.level == HIGH else 0.0
    lines.append(f"vclamp {copies[1].net} 0 {rail:g}")

    measure, stop = times(settle_ns)
    lines += [".control", "set num_threads=1", "op"]
    for copy in copies:
        lines.append(f'echo "restoration dc {copy.tag} volts $&v({copy.net})"')
        lines += [f'echo "restoration dc {copy.tag} sense $&i({sense})"' for sense in copy.senses]
    waves = ([f"v({copies[0].net})"] + [f"i({copy.supply})" for copy in copies] + ["i(vclamp)"]
             + [f"i({sense})" for copy in copies for sense in copy.senses])
    lines += [f"tran {STEP_NS:g}n {stop:.6g}n 0 {STEP_NS:g}n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {' '.join(waves)}", ".endc", ".end", ""]
    return "\n".join(lines), waves, copies


# figures

@dataclass
class Figures:
    run: Run
    dc: tuple            # (free, clamped) A through the measured devices
    settled: tuple       # the same at the settling time after the edge
    supply: tuple        # (free, clamped) A of the whole supply at the settling time, recorded only
    volts: tuple         # the net in DC and at the settling time, free copy

    @staticmethod
    def ratio(pair):
        free, clamped = pair
        return free / clamped

    @property
    def worst(self):
        """The greater of the two judged ratios, both at the measured devices. The whole supply stays out:
        5 ns after an edge a keeper is still recharging the nodes around a restored net."""
        return max(self.ratio(self.dc), self.ratio(self.settled))


def printed(run, log, copies):
    text = log.read_text(errors="replace")
    found = {}
    for tag, kind, value in re.findall(r"^restoration dc (\w+) (volts|sense) (\S*)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise CheckError(f"run {run.name}: the operating point gives no {kind} figure, see {log}")
        found.setdefault((tag, kind), []).append(number)
    for copy in copies:
        want = {"volts": 1, "sense": len(copy.senses)}
        for kind, count in want.items():
            if len(found.get((copy.tag, kind), [])) != count:
                raise CheckError(f"run {run.name}: the operating point was not printed whole, see {log}")
    return found


def measure(run, cell, load, polarity, supplies, settings, corner, kit, build, settle_ns):
    folder = Path(build) / run.name
    text, waves, copies = deck(run, cell, load, polarity, supplies, settings, corner,
                               kit.ngspice / "models" / spice.MODELS, settle_ns)
    if not copies[0].senses:
        raise CheckError(f"run {run.name}: {run.net} gates no measured device and is no output, so it has no "
                         "figure to judge")
    try:
        spice.run(run.name, folder, text, kit)
        found = printed(run, folder / "ngspice.log", copies)
        at, stop = times(settle_ns)
        traces = spice.read_waves(run.name, folder / "waves.txt", waves, stop * 1e-9)
    except spice.SpiceError as error:
        raise CheckError(f"{cell.path}: {error} (vector {run.text})") from None
    at *= 1e-9
    dc = tuple(math.fsum(abs(value) for value in found[copy.tag, "sense"]) for copy in copies)
    settled = tuple(math.fsum(abs(traces.at(f"i({sense})", at)) for sense in copy.senses) for copy in copies)
    # A clamp to VDD is part of the supply, so what it delivers counts with its copy's supply. Left out,
    # the current that a keeper draws to recharge the net's neighbours would move into the clamp.
    free, clamped, clamp = (traces.at(f"i({name})", at) for name in ("vdd_f", "vdd_c", "vclamp"))
    supply = (abs(free), abs(clamped + clamp if run.level == HIGH else clamped))
    for pair, what in ((dc, "DC current"), (settled, f"current at {settle_ns:g} ns"),
                       (supply, f"supply current at {settle_ns:g} ns")):
        if pair[1] <= 0:
            raise CheckError(f"run {run.name}: the clamped {what} is zero, so no ratio can be taken, see {folder}")
    return Figures(run, dc, settled, supply, (found["f", "volts"][0], traces.at(waves[0], at)))


def execute(runs, cells, load, polarity, supplies, settings, corner, kit, build, jobs, settle_ns):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, run, cells[run.cell], load, polarity, supplies, settings[run.cell], corner,
                               kit, build, settle_ns) for run in runs]
        try:
            return [future.result() for future in futures]
        except CheckError:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def worst(figures):
    """The vector with the greatest ratio, the earlier vector on a tie, whatever order the runs come in."""
    return min(figures, key=lambda found: (-found.worst, found.run.vector))


def verdict(ratio, limits):
    if ratio is None or not math.isfinite(ratio):
        raise CheckError(f"a judged net has no ratio ({ratio})")
    if ratio >= limits["flagged"]:
        return FLAGGED
    if ratio <= limits["clean"]:
        return CLEAN
    return UNDECIDED


# the deck's verdicts

# findings of the deck that leave a net at no level, or at one held only as charge
UNSETTLED = ("contention", "floating", "undecided", "undecided_output")


def deck_verdicts(path):
    """({(cell, net, level): verdict}, cells judged), from the deck's restoration.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the deck's report ({getattr(error, 'strerror', error)})") from None
    except ValueError as error:
        raise CheckError(f"{path}: the deck's report is not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("deck") != "restoration" or not all(
            isinstance(report.get(key), list) for key in ("cells", "findings", "nets")):
        raise CheckError(f"{path}: not a report of the restoration deck")
    entries = report["nets"] + report["findings"]
    if not all(isinstance(entry, dict) and isinstance(entry.get("cell"), str) for entry in entries):
        raise CheckError(f"{path}: an entry of the deck's report names no cell")
    found = {}
    for entry in report["nets"]:
        found[entry["cell"], entry.get("net"), HIGH] = CLEAN
    weak = {"weak_high": HIGH, "weak_low": LOW}
    for entry in report["findings"]:
        if entry.get("rule") in weak:
            found[entry["cell"], entry.get("pin"), weak[entry["rule"]]] = FLAGGED
        elif entry.get("rule") in UNSETTLED:
            # the deck gave the net no level of its own in some vector, so no ngspice verdict agrees with it
            for level in (HIGH, LOW):
                key = (entry["cell"], entry.get("pin"), level)
                if found.get(key) != FLAGGED:
                    found[key] = entry["rule"]
    return found, set(report["cells"])


def deck_verdict(verdicts, cell, net, level):
    """A net that the deck neither flags nor lists is clean too. The deck judges every net of a cell in
    every vector and reports a net that settles at no level, but it lists only the nets that NMOS
    channels alone pass a high to."""
    return verdicts.get((cell, net, level), CLEAN)


# command line

def typical():
    try:
        return spice.corner(CORNER)
    except spice.SpiceError as failure:
        raise CheckError(str(failure)) from None


def limits_of(template):
    table = template.data.get("restoration")
    where = f"{template.path}: [profile.{template.profile}.restoration]"
    if not isinstance(table, dict):
        raise CheckError(f"{where} is missing")
    found = {}
    for key in ("flagged", "clean", "settle_ns"):
        if key not in table:
            raise CheckError(f"{where} has no {key}")
        found[key] = float(table[key])
    if found["clean"] >= found["flagged"]:
        raise CheckError(f"{where} clean = {found['clean']:g} is not below flagged = {found['flagged']:g}")
    power, _ = rules.supplies(template)
    return found, {name: HIGH if high else LOW for name, high in power.items()}


def parser():
    found = argparse.ArgumentParser(prog="python -m frill.qa.restoration_spice",
                                    description="restoration verdicts checked in ngspice at tt")
    found.add_argument("--profile", required=True)
    found.add_argument("--rules", default=str(rules.DEFAULT))
    found.add_argument("--netlist", nargs="+", required=True)
    found.add_argument("--deck", required=True, help="restoration.json of the deck on the same netlists")
    found.add_argument("--out", required=True)
    found.add_argument("--jobs", type=spice.workers, default=os.cpu_count() or 1)
    found.add_argument("--build", default=str(BUILD))
    found.add_argument("--load", default=str(LOAD), help=f"netlist of {LOAD_CELL}, the load on every output")
    return found


def pair_record(pair):
    return {"free": pair[0], "clamped": pair[1], "ratio": Figures.ratio(pair)}


def figure_record(found):
    return {"vector": found.run.text, "previous": found.run.before or None, "dc": pair_record(found.dc),
            "settled": pair_record(found.settled), "supply": pair_record(found.supply),
            "volts": {"dc": found.volts[0], "settled": found.volts[1]}}


def run_all(options):
    try:
        template = rules.load(options.rules, options.profile, rules.PROFILE)
    except rules.RuleTableError as error:
        raise CheckError(str(error)) from None
    limits, supplies = limits_of(template)
    devices = template["kit"].get("devices")
    if not isinstance(devices, dict) or not devices:
        raise CheckError(f"{template.path}: [kit.devices] maps no device subcircuit to its model card")
    corner, kit = typical()
    polarity = polarities(kit, devices)

    cells = read_netlists(options.netlist, set(devices))
    overridden = override(cells, supplies, rules.supplies(template)[1])
    loads = read_netlists([options.load], set(devices))
    override(loads, supplies, ())
    if LOAD_CELL not in loads:
        raise CheckError(f"{options.load}: no subcircuit {LOAD_CELL}")
    load = loads[LOAD_CELL]
    if not {LOAD_INPUT, LOAD_OUTPUT} | set(supplies) >= set(load.ports) or LOAD_INPUT not in load.ports:
        raise CheckError(f"{options.load}: {LOAD_CELL} has ports {' '.join(load.ports)}")
    verdicts, judged = deck_verdicts(options.deck)
    absent = [name for name in cells if name not in judged]
    if absent:
        raise CheckError(f"{options.deck}: the deck's report holds no cell {absent[0]}")

    # candidates, and the runs of those that are judged
    settings, runs, table, skipped = {}, [], [], []
    for name, cell in cells.items():
        try:
            pairs = rules.dual_rail(template, name, options.profile)
        except rules.RuleTableError as error:
            raise CheckError(str(error)) from None
        settings[name], found = candidates(cell, pairs, polarity, supplies)
        runs += plan(cell, polarity, settings[name], found)
        listed = []
        for (net, level), indices in sorted(found.items()):
            reason = unjudged(cell, polarity, net, level)
            listed.append({"net": net, "level": LEVELS[level], "judged": reason is None})
            if reason:
                skipped.append({"cell": name, "net": net, "level": LEVELS[level], "verdict": NOT_JUDGED,
                                "reason": reason, "deck": deck_verdict(verdicts, name, net, level),
                                "vectors": [show(settings[name][index].inputs, cell) for index in indices]})
        table.append({"cell": name, "vectors": len(settings[name]), "candidates": listed})
    results = execute(runs, cells, load, polarity, supplies, settings, corner, kit, options.build, options.jobs,
                      limits["settle_ns"])

    # verdicts against the deck's
    grouped = {}
    for found in results:
        grouped.setdefault((found.run.cell, found.run.net, found.run.level), []).append(found)
    nets, disagreements = [], []
    for (cell, net, level), figures in sorted(grouped.items()):
        chosen = worst(figures)
        own = verdict(chosen.worst, limits)
        theirs = deck_verdict(verdicts, cell, net, level)
        supply = min(figures, key=lambda found: (-Figures.ratio(found.supply), found.run.vector))
        entry = {"cell": cell, "net": net, "level": LEVELS[level], "deck": theirs, "verdict": own,
                 "agrees": own == theirs, "devices": named(cells[cell], polarity, net, level),
                 "ratio": chosen.worst, **figure_record(chosen),
                 "supply_greatest": {"vector": supply.run.text, **pair_record(supply.supply)},
                 "vectors": [figure_record(found) for found in sorted(figures, key=lambda found: found.run.vector)]}
        nets.append(entry)
        if own != theirs:
            disagreements.append({"cell": cell, "net": net, "level": LEVELS[level], "deck": theirs, "verdict": own,
                                  "ratio": chosen.worst, "vector": chosen.run.text})
    candidate = set(grouped) | {(item["cell"], item["net"], LEVEL_OF[item["level"]]) for item in skipped}
    for (cell, net, level), theirs in sorted(verdicts.items()):
        if cell in cells and theirs in (FLAGGED, CLEAN) and (cell, net, level) not in candidate:
            disagreements.append({"cell": cell, "net": net, "level": LEVELS[level], "deck": theirs,
                                  "verdict": "no candidate", "ratio": None, "vector": None})
    summary = {"judged": len(nets), "agree": sum(entry["agrees"] for entry in nets),
               "disagreements": len(disagreements), "not_judged": len(skipped)}
    found = {"corner": corner.name, "limits": limits, "deck": str(options.deck), "summary": summary,
             "cells": table, "nets": nets, "not_judged": skipped, "disagreements": disagreements,
             "overrides": [{"cell": cell, "pin": pin, "pininfo": given} for cell, pin, given in overridden]}
    return found, len(runs)


def text(pair):
    return f"{pair['free'] * 1e9:.4g} nA against {pair['clamped'] * 1e9:.4g} nA ({pair['ratio']:.3g}x)"


def label(entry):
    return entry["net"] if entry["level"] == "high" else f"{entry['net']} (low)"


def cell_line(cell, entries):
    """One line per cell with candidates: its nets by ngspice verdict, the not judged last."""
    groups = []
    for kind in (FLAGGED, UNDECIDED, CLEAN, NOT_JUDGED):
        chosen = [label(entry) for entry in entries if entry["verdict"] == kind]
        if chosen:
            groups.append(f"{kind} {', '.join(chosen)}")
    return f"{cell}: ngspice {'; '.join(groups)}"


def main(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    began = time.monotonic()
    try:
        found, count = run_all(options)
    except (CheckError, spice.SpiceError) as error:
        print(f"frill.qa.restoration_spice: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash is never a verdict: nothing is written
        print(f"frill.qa.restoration_spice: stopped on {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(found, indent=2) + "\n")

    # every net, then a line per cell
    settle = f"{found['limits']['settle_ns']:g} ns"
    for entry in found["nets"]:
        print(f"{entry['cell']} {entry['net']} ({entry['level']}): {entry['verdict']}, deck {entry['deck']}; "
              f"worst {entry['vector']}: DC {text(entry['dc'])}, {settle} {text(entry['settled'])}; "
              f"supply at {settle} {text(entry['supply'])}, greatest {entry['supply_greatest']['ratio']:.3g}x with "
              f"{entry['supply_greatest']['vector']}, not judged")
    for entry in found["not_judged"]:
        print(f"{entry['cell']} {entry['net']} ({entry['level']}): not judged, {entry['reason']}; deck {entry['deck']}")
    for cell in found["cells"]:
        if not cell["candidates"]:
            print(f"{cell['cell']}: no candidate net, no NMOS drives a high and no PMOS a low in its "
                  f"{cell['vectors']} legal vector{'' if cell['vectors'] == 1 else 's'}")
            continue
        entries = [entry for entry in found["nets"] + found["not_judged"] if entry["cell"] == cell["cell"]]
        print(cell_line(cell["cell"], entries))
    for entry in found["disagreements"]:
        print(f"disagreement: {entry['cell']} {entry['net']} ({entry['level']}): ngspice {entry['verdict']}, "
              f"deck {entry['deck']}" + (f", worst ratio {entry['ratio']:.3g} with {entry['vector']}"
                                         if entry["ratio"] is not None else ""))

    for entry in found["overrides"]:
        print(f"{entry['cell']}: {entry['pin']} is {entry['pininfo']} in *.PININFO and was taken as a supply")

    # a net that is not judged is neither an agreement nor a disagreement, and leaves the exit status alone
    summary = found["summary"]
    names = "; ".join(f"{cell} " + ", ".join(label(entry) for entry in found["not_judged"] if entry["cell"] == cell)
                      for cell in dict.fromkeys(entry["cell"] for entry in found["not_judged"]))
    print(f"frill.qa.restoration_spice: {count} ngspice runs on {options.jobs} workers in "
          f"{time.monotonic() - began:.1f} s, {summary['judged']} nets judged, {summary['agree']} agreeing with "
          f"the deck, {summary['disagreements']} disagreements, {summary['not_judged']} not judged"
          + (f" ({names})" if names else "") + f", {shlex.quote(str(out))} written")
    return 1 if found["disagreements"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
