"""Fixed-driver bench of the XOR3 cells: decks, ngspice runs and their measurements."""

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from frill.layout import cdl
from frill import spice
# the study's names for the shared pieces, which its tests use too
from frill.spice import Corner, Kit, SpiceError, Waves, check_log, corners, kit  # noqa: F401
from frill.spice import read_waves as read_output

from sizing.family import Size, um

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DECK = Path(__file__).with_name("bench.sp")

DRIVER = "frill_inv_1"

INPUTS = ("A", "B", "C")
OUTPUTS = ("X", "XB")
RAILS = [name.lower() + suffix for name in INPUTS for suffix in ("", "b")]
VECTORS = [f"v(in_{rail})" for rail in RAILS] + ["v(x)", "v(xb)", "i(vdd)"]

# times in ps
RAMP = 50
PERIOD = 2000
STEP = 10

BAND = 0.10

# an output that closed on its rail by MOVING of VDD in the last LOOKBACK ps is still slewing
LOOKBACK = 100
MOVING = 0.01


# the study reports the shared ngspice failures as its own
StudyError = SpiceError


class Cell:
    """A family's cell and the driver, read from cells/, with the widths of the cell set by group."""

    def __init__(self, family, cells=CELLS):
        self.family = family
        name = family.cell
        try:
            self.cell = cdl.read(Path(cells) / f"{name}.cdl", name)
            self.driver = cdl.read(Path(cells) / f"{DRIVER}.cdl", DRIVER)
        except cdl.SchematicError as error:
            raise StudyError(str(error)) from None
        self.group = {}
        for group, (model, names) in family.groups.items():
            for device_name in names:
                device = self.cell.devices.get(device_name)
                if device is None or device.model != model:
                    raise StudyError(f"{name}: no {model} {device_name} for the {group} group")
                self.group[device_name] = group
        extra = sorted(set(self.cell.devices) - set(self.group))
        if extra:
            raise StudyError(f"{name}: device {extra[0]} is in no sizing group")
        nets = {net.lower() for device in self.cell.devices.values()
                for net in (device.drain, device.gate, device.source)}
        missing = [net for net, *_ in family.tree if net not in nets]
        if missing:
            raise StudyError(f"{name}: no tree net {missing[0].upper()} in the schematic")

    def own(self, size):
        if size.family != self.family.name:
            raise StudyError(f"a {size.family} size given to {self.family.cell}")

    def area(self, size):
        """Total channel width in um."""
        self.own(size)
        return sum(size.width(self.group[name]) for name in self.cell.devices) / 1000

    def subcircuits(self, size):
        self.own(size)
        # the kit's devices are subcircuits, so the CDL's M cards become X cards
        text = []
        for circuit, widths in ((self.driver, None), (self.cell, size)):
            text.append(f".subckt {circuit.name} {' '.join(circuit.ports)}")
            for name, device in circuit.devices.items():
                width = f"{um(widths.width(self.group[name]))}u" if widths else f"{device.w:g}u"
                text.append(f"X{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                            f"w={width} l={device.l:g}u ng={device.fingers}")
            text.append(".ends")
        return "\n".join(text) + "\n"


def parity(state):
    return bin(state).count("1") % 2


def inputs_text(state):
    return "ABC = " + "".join(str(state >> bit & 1) for bit in range(3))


@dataclass(frozen=True)
class Edge:
    input: int
    before: int
    after: int
    start: int

    @property
    def rising(self):
        return bool(self.after >> self.input & 1)


def walk(period=PERIOD):
    """Input edges from state 0 through every input, side state and direction, once each, period ps apart.

    The state is a bit per input (A is bit 0). Every state has three edges out and three in,
    so one closed walk takes all 24 (Hierholzer's algorithm).
    """
    unused = {state: [state ^ 1 << bit for bit in range(3)] for state in range(8)}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return [Edge((before ^ after).bit_length() - 1, before, after, period * number)
            for number, (before, after) in enumerate(zip(path, path[1:]), 1)]


EDGES = walk()
STOP = PERIOD * (len(EDGES) + 1)


@dataclass(frozen=True)
class Run:
    size: Size
    corner: Corner
    load: int
    late: tuple = ()  # ps the true rail is late by when it rises and when it falls
    period: int = PERIOD  # ps from one edge to the next

    @property
    def name(self):
        late = "_truelate" if self.late else ""
        return f"{self.size.label}_{self.corner.name}_{self.load}f{late}"

    @property
    def edges(self):
        return EDGES if self.period == PERIOD else walk(self.period)

    @property
    def stop(self):
        return self.period * (len(EDGES) + 1)


def pwl(points):
    return "pwl(" + " ".join(f"{time}p {value:g}" for time, value in points) + ")"


def sources(run):
    """Ramps into the drivers. A driver inverts, so the ramp into the true rail's driver is !A."""
    vdd, lines = run.corner.vdd, []
    for bit, name in enumerate(INPUTS):
        for complement in (False, True):
            levels = {state: vdd * ((state >> bit & 1) == complement) for state in range(8)}
            points = [(0, levels[0])]
            for edge in run.edges:
                if edge.input == bit:
                    delay = 0
                    if run.late and not complement:
                        delay = run.late[0] if edge.rising else run.late[1]
                    start = edge.start + delay
                    points += [(start, levels[edge.before]), (start + RAMP, levels[edge.after])]
            rail = name.lower() + ("b" if complement else "")
            lines.append(f"vin_{rail} in_{rail} 0 {pwl(points)}")
    return "\n".join(lines)


def nodes(ports, mapping):
    missing = [port for port in ports if port not in mapping]
    if missing:
        raise StudyError(f"the bench has no net for port {missing[0]}")
    return " ".join(mapping[port] for port in ports)


def deck(run, cell):
    drivers = [f"xdrive_{rail} {nodes(cell.driver.ports, {'A': f'in_{rail}', 'Y': rail, 'VDD': 'vdd', 'VSS': '0'})} "
               f"{DRIVER}" for rail in RAILS]
    cell_map = {port: port.lower() for port in ("A", "AB", "B", "BB", "C", "CB", "X", "XB")}
    cell_map.update(VDD="vdd", VSS="0")
    return Template(DECK.read_text()).substitute(
        run=run.name, process=run.corner.process, temp=f"{run.corner.temp:g}", vdd=f"{run.corner.vdd:g}",
        subcircuits=cell.subcircuits(run.size), sources=sources(run), drivers="\n".join(drivers),
        cell_nodes=nodes(cell.cell.ports, cell_map), cell=cell.family.cell, load=run.load, step=STEP, stop=run.stop,
        vectors=" ".join(vectors(cell.family)))


def vectors(family):
    return VECTORS + [f"v(xcell.{net})" for net, *_ in family.tree]


def read_waves(name, path, wanted=VECTORS, stop=STOP):
    return read_output(name, path, wanted, stop * 1e-12)


def simulate(run, cell, kit, build):
    """Run one deck in its own folder and return its measurements."""
    folder = spice.run(run.name, Path(build) / run.name, deck(run, cell), kit)
    return measure(run, read_waves(run.name, folder / "waves.txt", vectors(cell.family), run.stop),
                   cell.family.tree)


@dataclass(frozen=True)
class Settle:
    """How far an output ends from its right rail before an edge, as a fraction of VDD."""
    state: int
    output: str
    error: float
    moving: bool = False  # still closing on the rail at the end of the step


@dataclass(frozen=True)
class Level:
    """Where a tree net that should be high ends before an edge, in V."""
    state: int
    net: str
    volts: float


@dataclass(frozen=True)
class Arc:
    edge: Edge
    output: str
    rising: bool
    delay: float   # s
    energy: float  # J, the whole edge from the supply


@dataclass
class Result:
    run: Run
    settles: list
    arcs: list
    levels: list = field(default_factory=list)

    @property
    def worst_settle(self):
        return max(self.settles, key=lambda settle: settle.error)

    @property
    def lowest_level(self):
        if not self.levels:
            raise StudyError(f"run {self.run.name}: no tree net was measured")
        return min(self.levels, key=lambda level: level.volts)

    @property
    def legal(self):
        return self.worst_settle.error <= BAND

    def delay(self, rising=None):
        return max(arc.delay for arc in self.arcs if rising is None or arc.rising == rising)

    @property
    def energy(self):
        """Mean energy of an input edge."""
        per_edge = {arc.edge: arc.energy for arc in self.arcs}
        return sum(per_edge.values()) / len(per_edge)


def measure(run, waves, tree=()):
    vdd, half, edges = run.corner.vdd, run.corner.vdd / 2, run.edges
    settles, levels = [], []
    for state, time in [(0, edges[0].start)] + [(edge.after, edge.start + run.period) for edge in edges]:
        for output in OUTPUTS:
            rail = vdd * (parity(state) == (output == "X"))
            error, earlier = (abs(waves.at(f"v({output.lower()})", at * 1e-12) - rail) / vdd
                              for at in (time, time - LOOKBACK))
            settles.append(Settle(state, output, error, earlier - error > MOVING))
        for net, bits, odd in tree:
            if parity(state & bits) == odd:
                levels.append(Level(state, net.upper(), waves.at(f"v(xcell.{net})", time * 1e-12)))
    result = Result(run, settles, [], levels)
    if not result.legal:
        return result

    for edge in edges:
        start, stop = edge.start * 1e-12, (edge.start + run.period) * 1e-12
        # delays count from the rail that is on time: the complement's driver input rises with the input
        rail = INPUTS[edge.input].lower() + ("b" if run.late else "")
        launch = waves.crossing(f"v(in_{rail})", half, start, start + RAMP * 1e-12, edge.rising == bool(run.late))
        energy = -vdd * waves.integral("i(vdd)", start, stop)
        where = f"{INPUTS[edge.input]} {'rising' if edge.rising else 'falling'} from {inputs_text(edge.before)}"
        if launch is None:
            raise StudyError(f"run {run.name}: the driver input of {where} never crosses {half:g} V")
        if energy <= 0:
            raise StudyError(f"run {run.name}: no supply energy for {where}")
        for output in OUTPUTS:
            rising = parity(edge.after) == (output == "X")
            arrival = waves.crossing(f"v({output.lower()})", half, start, stop, rising)
            if arrival is None:
                raise StudyError(f"run {run.name}: {output} never crosses {half:g} V after {where}")
            result.arcs.append(Arc(edge, output, rising, arrival - launch, energy))
    return result
