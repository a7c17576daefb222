"""Fixed-driver bench of frill_xor3_dcvspgb_1: decks, ngspice runs and their measurements."""

import bisect
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from frill.layout import cdl

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "frill.limits.toml"
DECK = Path(__file__).with_name("bench.sp")

CELL = "frill_xor3_dcvspgb_1"
DRIVER = "frill_inv_1"
MODELS = "cornerMOSlv.lib"

# device groups of the cell, swept as one width each
GROUPS = {
    "pass": ("sg13_lv_nmos", ("MT1", "MT2", "MT3", "MT4", "MT5", "MT6", "MT7", "MT8")),
    "keeper": ("sg13_lv_pmos", ("MK1", "MK2")),
    "buffer_n": ("sg13_lv_nmos", ("MNX", "MNXB")),
    "buffer_p": ("sg13_lv_pmos", ("MPX", "MPXB")),
}

# output buffer PMOS width over NMOS width
BUFFER_RATIO = (3, 2)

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


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the corners ({error})") from None
    found = []
    for number, entry in enumerate(limits.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise StudyError(f"{path}: corner {number} has no {missing[0]}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise StudyError(f"{path}: no [[corner]]")
    if "kit" not in limits:
        raise StudyError(f"{path}: no kit")
    return limits["kit"], found


@dataclass(frozen=True)
class Kit:
    name: str
    ngspice: Path

    @property
    def init(self):
        return self.ngspice / ".spiceinit"


def kit(name, corners):
    """The kit's ngspice folder, with the model file and a section for every corner's process."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the models of the kit cannot be found")
    ngspice = Path(root) / name / "libs.tech" / "ngspice"
    found = Kit(name, ngspice)
    models = ngspice / "models" / MODELS
    for path in (found.init, models):
        if not path.is_file():
            raise StudyError(f"{path}: missing from the kit {name}")
    sections = set(re.findall(r"^\s*\.lib\s+(\S+)", models.read_text(errors="replace"), re.I | re.M))
    for corner in corners:
        if f"mos_{corner.process}" not in sections:
            raise StudyError(f"{models}: no section mos_{corner.process} for the corner {corner.name}")
    return found


@dataclass(frozen=True, order=True)
class Size:
    """Widths in nm of the pass devices, the keepers and the buffer NMOS."""
    passes: int
    keeper: int
    buffer: int

    @property
    def buffer_p(self):
        return self.buffer * BUFFER_RATIO[0] // BUFFER_RATIO[1]

    def width(self, group):
        return {"pass": self.passes, "keeper": self.keeper, "buffer_n": self.buffer,
                "buffer_p": self.buffer_p}[group]

    @property
    def label(self):
        return f"p{self.passes:04d}_k{self.keeper:04d}_n{self.buffer:04d}"


def um(nm):
    return f"{nm / 1000:.3f}"


class Cell:
    """The cell and driver schematics, read from cells/, with the widths of the cell set by group."""

    def __init__(self, cells=CELLS):
        try:
            self.cell = cdl.read(Path(cells) / f"{CELL}.cdl", CELL)
            self.driver = cdl.read(Path(cells) / f"{DRIVER}.cdl", DRIVER)
        except cdl.SchematicError as error:
            raise StudyError(str(error)) from None
        self.group = {}
        for group, (model, names) in GROUPS.items():
            for name in names:
                device = self.cell.devices.get(name)
                if device is None or device.model != model:
                    raise StudyError(f"{CELL}: no {model} {name} for the {group} group")
                self.group[name] = group
        extra = sorted(set(self.cell.devices) - set(self.group))
        if extra:
            raise StudyError(f"{CELL}: device {extra[0]} is in no sizing group")

    def area(self, size):
        """Total channel width in um."""
        return sum(size.width(self.group[name]) for name in self.cell.devices) / 1000

    def subcircuits(self, size):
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


def walk():
    """Input edges from state 0 through every input, side state and direction, once each.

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
    return [Edge((before ^ after).bit_length() - 1, before, after, PERIOD * number)
            for number, (before, after) in enumerate(zip(path, path[1:]), 1)]


EDGES = walk()
STOP = PERIOD * (len(EDGES) + 1)


@dataclass(frozen=True)
class Run:
    size: Size
    corner: Corner
    load: int
    skew: int = 0

    @property
    def name(self):
        late = f"_late{self.skew}" if self.skew else ""
        return f"{self.size.label}_{self.corner.name}_{self.load}f{late}"


def pwl(points):
    return "pwl(" + " ".join(f"{time}p {value:g}" for time, value in points) + ")"


def sources(run):
    """Ramps into the drivers. A driver inverts, so the ramp into the true rail's driver is !A."""
    vdd, lines = run.corner.vdd, []
    for bit, name in enumerate(INPUTS):
        for complement in (False, True):
            delay = run.skew if complement else 0
            levels = {state: vdd * ((state >> bit & 1) == complement) for state in range(8)}
            points = [(0, levels[0])]
            for edge in EDGES:
                if edge.input == bit:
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
        cell_nodes=nodes(cell.cell.ports, cell_map), cell=CELL, load=run.load, step=STEP, stop=STOP,
        vectors=" ".join(VECTORS))


def simulate(run, cell, kit, build):
    """Run one deck in its own folder and return its measurements."""
    folder = Path(build) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "bench.sp").write_text(deck(run, cell))
    shutil.copy(kit.init, folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
    check_log(run.name, folder / "ngspice.log", finished.returncode)
    return measure(run, read_waves(run.name, folder / "waves.txt"))


FAILURES = re.compile(r"^.*(error|timestep too small|aborted|singular matrix|no convergence).*$", re.I | re.M)


def check_log(name, path, code):
    text = path.read_text(errors="replace")
    failure = FAILURES.search(text)
    if code != 0 or failure:
        reason = failure[0].strip() if failure else f"ngspice exit status {code}"
        raise StudyError(f"run {name}: ngspice failed ({reason}), see {path}")


class Waves:
    def __init__(self, name, time, columns):
        self.name, self.time, self.columns = name, time, columns

    def at(self, vector, time):
        values = self.columns[vector]
        index = bisect.bisect_left(self.time, time)
        if index == 0:
            return values[0]
        if index == len(self.time):
            return values[-1]
        t0, t1 = self.time[index - 1], self.time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    def crossing(self, vector, level, start, stop, rising):
        """Time of the last crossing of level in the given direction between start and stop, or None."""
        values, last = self.columns[vector], None
        first = max(bisect.bisect_left(self.time, start) - 1, 0)
        for index in range(first, len(self.time) - 1):
            t0, t1 = self.time[index], self.time[index + 1]
            if t0 > stop:
                break
            v0, v1 = values[index], values[index + 1]
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= time <= stop:
                    last = time
        return last

    def integral(self, vector, start, stop):
        values, total = self.columns[vector], 0.0
        points = [start] + [time for time in self.time if start < time < stop] + [stop]
        samples = [self.at(vector, time) for time in points]
        for index in range(len(points) - 1):
            total += (samples[index] + samples[index + 1]) / 2 * (points[index + 1] - points[index])
        return total


def read_waves(name, path):
    """wrdata output in seconds, with every vector of the bench and the whole transient."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise StudyError(f"run {name}: no ngspice output {path}") from None
    if not lines:
        raise StudyError(f"run {name}: empty ngspice output {path}")
    header = lines[0].split()
    if header[:1] != ["time"] or sorted(header[1:]) != sorted(VECTORS):
        raise StudyError(f"run {name}: {path}:1: unexpected vectors {' '.join(header)}")
    time, columns = [], {vector: [] for vector in header[1:]}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if not all(map(math.isfinite, values)):
            values = []
        if len(values) != len(header) or (time and values[0] <= time[-1]):
            raise StudyError(f"run {name}: {path}:{number}: cannot read {line.strip()[:60]!r}")
        time.append(values[0])
        for vector, value in zip(header[1:], values[1:]):
            columns[vector].append(value)
    if not time or time[-1] < (STOP - 1) * 1e-12:
        end = f"{time[-1] * 1e9:.3f} ns" if time else "no time point"
        raise StudyError(f"run {name}: {path} stops at {end} of {STOP / 1000:g} ns")
    return Waves(name, time, columns)


@dataclass(frozen=True)
class Settle:
    """How far an output ends from its right rail before an edge, as a fraction of VDD."""
    state: int
    output: str
    error: float
    moving: bool = False  # still closing on the rail at the end of the step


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

    @property
    def worst_settle(self):
        return max(self.settles, key=lambda settle: settle.error)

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


def measure(run, waves):
    vdd, half = run.corner.vdd, run.corner.vdd / 2
    settles = []
    for state, time in [(0, EDGES[0].start)] + [(edge.after, edge.start + PERIOD) for edge in EDGES]:
        for output in OUTPUTS:
            rail = vdd * (parity(state) == (output == "X"))
            error, earlier = (abs(waves.at(f"v({output.lower()})", at * 1e-12) - rail) / vdd
                              for at in (time, time - LOOKBACK))
            settles.append(Settle(state, output, error, earlier - error > MOVING))
    result = Result(run, settles, [])
    if not result.legal:
        return result

    for edge in EDGES:
        start, stop = edge.start * 1e-12, (edge.start + PERIOD) * 1e-12
        source = f"v(in_{INPUTS[edge.input].lower()})"
        launch = waves.crossing(source, half, start, start + RAMP * 1e-12, not edge.rising)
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
