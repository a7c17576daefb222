"""Characterisation on the netlists that `signoff extract` writes.

One transient per input group, table point and corner holds one copy of the cell for each edge of
the group (rising and falling, in every state of the other inputs). Each copy starts from the DC
point of the state before its edge, so every arc is that of an input that has been still, and
every output is loaded alike. A dual-rail pair is one group: its rails switch together, and both
get arcs. Delays and slews are the worst over side states, internal energy their mean.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from frill import cells, rules, spice
from frill.layout import CELLS
from frill.views import lef

ROOT = rules.ROOT
EXTRACTED = ROOT / "build" / "extracted"

# table axes: input slew (20% to 80%, ns) and output load (pF)
SLEWS = (0.02, 0.06, 0.16, 0.40, 1.00)
LOADS = (0.001, 0.004, 0.012, 0.030, 0.075)
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# the edge's window: both ramps, then time to settle that grows with the load
SETTLE_NS = 1.5
SETTLE_NS_PER_PF = 60.0
SETTLED = 0.02  # of VDD, at the end of a window
MAX_STEP_NS = 0.005
# the DC point holds until the edge starts
HELD_NS = 0.2


class CharError(Exception):
    pass


def area_of(name, lef_folder):
    try:
        width, height = lef.size(Path(lef_folder) / lef.LIBRARY, name)
    except lef.AbstractError as error:
        raise CharError(f"{error}, so the area of {name} is unknown") from None
    return round(width * height, 6)


def describe(name, template, lef_folder, folder=CELLS):
    """The cell as frill.cells reads it, with its area from the LEF."""
    try:
        cell = cells.read(name, template, folder)
    except cells.CellError as error:
        raise CharError(str(error)) from None
    cell.area = area_of(name, lef_folder)
    return cell


def netlist(name, folder=EXTRACTED):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist; run signoff extract first")
    return path


# transients

@dataclass(frozen=True)
class Point:
    cell: str
    corner: spice.Corner
    group: tuple
    slew: float   # ns
    load: float   # pF

    @property
    def name(self):
        return (f"{self.cell}_{self.corner.name}_{''.join(self.group)}"
                f"_s{round(self.slew * 1000):04d}_l{round(self.load * 1e4):04d}")

    @property
    def ramp(self):
        """A straight rail-to-rail ramp whose 20% to 80% time is the slew."""
        return self.slew / (UPPER - LOWER)

    @property
    def window(self):
        return 2 * self.ramp + SETTLE_NS + SETTLE_NS_PER_PF * self.load


@dataclass(frozen=True)
class Event:
    before: tuple      # bits per group
    after: tuple


def events(cell, point):
    """The group's rising and falling edge in each state of the other groups."""
    groups = cell.groups
    own = groups.index(point.group)
    sides = [index for index in range(len(groups)) if index != own]
    found = []
    for number in range(2 ** len(sides)):
        state = [0] * len(groups)
        for bit, index in enumerate(sides):
            state[index] = number >> bit & 1
        for bit in (1, 0):
            before, after = list(state), list(state)
            before[own], after[own] = 1 - bit, bit
            found.append(Event(tuple(before), tuple(after)))
    return found


def node(pin):
    return pin.lower()


def net(pin, copy):
    return f"{node(pin)}_{copy}"


def deck(cell, point, netlist_path, models):
    """One copy of the cell per event, each held at its state before the edge from the DC point on."""
    vdd, ramp = point.corner.vdd, point.ramp
    lines = [f"* frill characterisation {point.name}", f".lib {models} mos_{point.corner.process}",
             f".temp {point.corner.temp:g}", f".include {netlist_path}", ""]
    for copy, event in enumerate(events(cell, point)):
        before, after = cell.values(event.before), cell.values(event.after)
        lines += [f"vsupply_{copy} vdd_{copy} 0 {vdd:g}", f"vground_{copy} vss_{copy} 0 0"]
        for pin in cell.inputs:
            if before[pin] == after[pin]:
                lines.append(f"vin_{net(pin, copy)} {net(pin, copy)} 0 {vdd * before[pin]:g}")
            else:
                points = [(0, vdd * before[pin]), (HELD_NS, vdd * before[pin]), (HELD_NS + ramp, vdd * after[pin])]
                lines.append(f"vin_{net(pin, copy)} {net(pin, copy)} 0 {spice.pwl(points)}")
        mapping = {port: net(port, copy) for port in cell.inputs + cell.outputs}
        mapping.update(VDD=f"vdd_{copy}", VSS=f"vss_{copy}")
        lines.append(f"xdut{copy} {' '.join(mapping[port] for port in cell.ports)} {cell.name}")
        for output in cell.outputs:
            lines.append(f"c{net(output, copy)} {net(output, copy)} 0 {point.load:g}p")
    stop = HELD_NS + point.window
    step = min(MAX_STEP_NS, ramp / 10)
    lines += [".control", "set num_threads=1", f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(vectors(cell, point))}",
              ".endc", ".end", ""]
    return "\n".join(lines), stop * 1e-9


def vectors(cell, point):
    found = []
    for copy in range(len(events(cell, point))):
        found += [f"v({net(pin, copy)})" for pin in cell.inputs + cell.outputs]
        found += [f"i(vsupply_{copy})", f"i(vground_{copy})"] + [f"i(vin_{net(pin, copy)})" for pin in cell.inputs]
    return found


@dataclass
class Edge:
    event: Event
    delays: dict       # output -> s, for outputs that switch
    slews: dict
    rising: dict       # output -> True for a rising output
    energy: float      # J of internal energy
    charges: dict      # input pin -> C (magnitude)


def measure(cell, point, waves):
    vdd = point.corner.vdd
    start, stop = HELD_NS * 1e-9, (HELD_NS + point.window) * 1e-9
    window = stop - start
    edges = []
    for copy, event in enumerate(events(cell, point)):
        named = f"run {point.name}, {when(cell, cell.values(event.before))} to {when(cell, cell.values(event.after))}"
        before, after = cell.evaluate(cell.values(event.before)), cell.evaluate(cell.values(event.after))
        for output in cell.outputs:
            level = waves.at(f"v({net(output, copy)})", start)
            if abs(level - vdd * before[output]) > SETTLED * vdd:
                raise CharError(f"{named}: {output} starts at {level:.3f} V, not at its level before the edge")
            level = waves.at(f"v({net(output, copy)})", stop)
            if abs(level - vdd * after[output]) > SETTLED * vdd:
                raise CharError(f"{named}: {output} ends at {level:.3f} V, not settled at {stop * 1e9:.3f} ns")
        lead = point.group[0]
        rising_input = cell.values(event.after)[lead] == 1
        launch = waves.crossing(f"v({net(lead, copy)})", MIDDLE * vdd, start, start + point.ramp * 1e-9 + 1e-12,
                                rising_input)
        if launch is None:
            raise CharError(f"{named}: input {lead} never crosses {MIDDLE * vdd:g} V")
        delays, slews, rising = {}, {}, {}
        for output in cell.outputs:
            if before[output] == after[output]:
                continue
            up = after[output] == 1
            marks = [waves.crossing(f"v({net(output, copy)})", share * vdd, launch - point.ramp * 1e-9, stop, up)
                     for share in (LOWER, MIDDLE, UPPER)]
            if None in marks:
                raise CharError(f"{named}: {output} does not cross its thresholds after {lead}")
            delays[output], slews[output], rising[output] = marks[1] - launch, abs(marks[2] - marks[0]), up

        def moved(vector):
            """Charge into a source over the window, less its current at the window's end over the same time."""
            held = waves.integral(vector, stop - 0.2 * window, stop) / (0.2 * window)
            return waves.integral(vector, start, stop) - held * window

        # As in the kit's own Liberty, the energy is the mean of what VDD gives and what VSS takes back,
        # less half the load's CV2 for each output that switches either way. A static input counts with
        # the rail at its level, because its driver gives or takes back the charge that the edge moves
        # through a pass tree.
        given, taken = -moved(f"i(vsupply_{copy})"), moved(f"i(vground_{copy})")
        for pin in cell.inputs:
            if pin in point.group:
                continue
            if cell.values(event.before)[pin]:
                given -= moved(f"i(vin_{net(pin, copy)})")
            else:
                taken += moved(f"i(vin_{net(pin, copy)})")
        energy = vdd * (given + taken) / 2 - len(rising) * point.load * 1e-12 * vdd ** 2 / 2
        charges = {pin: abs(waves.integral(f"i(vin_{net(pin, copy)})", start, stop)) for pin in point.group}
        edges.append(Edge(event, delays, slews, rising, energy, charges))
    return edges


def simulate(cell, point, kit, build, netlist_folder=EXTRACTED, netlist_path=None):
    """Edges of one point; netlist_path, where given, is a file that holds the cell among others."""
    path = Path(netlist_path) if netlist_path else netlist(cell.name, netlist_folder)
    if not path.is_file():
        raise CharError(f"{path}: no netlist")
    text, stop = deck(cell, point, path, kit.ngspice / "models" / spice.MODELS)
    folder = spice.run(point.name, Path(build) / point.name, text, kit)
    try:
        waves = spice.read_waves(point.name, folder / "waves.txt", vectors(cell, point), stop)
    except spice.SpiceError as error:
        raise CharError(str(error)) from None
    return measure(cell, point, waves)


# tables

@dataclass
class Arc:
    output: str
    related: str
    sense: str
    tables: dict      # kind -> [[value per load] per slew]; kinds cell_rise, rise_transition, ...


def sense_of(edges, pin, output, cell):
    """positive_unate, negative_unate or non_unate, from the edges where the output switched."""
    seen = set()
    for edge in edges:
        if output in edge.rising:
            pin_rises = cell.values(edge.event.after)[pin] == 1
            seen.add(pin_rises == edge.rising[output])
    if not seen:
        raise CharError(f"{cell.name}: {output} never switches when {pin} does")
    return {True: "positive_unate", False: "negative_unate"}[seen.pop()] if len(seen) == 1 else "non_unate"


def tabulate(cell, group, results):
    """Arcs from each pin of a group, from {(slew, load): edges}."""
    arcs = []
    first = results[SLEWS[0], LOADS[0]]
    for pin in group:
        for output in cell.outputs:
            tables = {kind: [[0.0] * len(LOADS) for _ in SLEWS] for kind in
                      ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
            for row, slew in enumerate(SLEWS):
                for column, load in enumerate(LOADS):
                    edges = results[slew, load]
                    for up, word in ((True, "rise"), (False, "fall")):
                        chosen = [edge for edge in edges if edge.rising.get(output) is up]
                        if not chosen:
                            raise CharError(f"{cell.name}: {output} never {word}s when {pin} switches")
                        tables[f"cell_{word}"][row][column] = max(edge.delays[output] for edge in chosen) * 1e9
                        tables[f"{word}_transition"][row][column] = max(edge.slews[output] for edge in chosen) * 1e9
                        # the event's energy is shared by the outputs that switched in it
                        tables[f"{word}_power"][row][column] = sum(
                            edge.energy / len(edge.rising) for edge in chosen) / len(chosen) * 1e12
            arcs.append(Arc(output, pin, sense_of(first, pin, output, cell), tables))
    return arcs


@dataclass(frozen=True)
class PinCapacitance:
    mean: float   # pF, over every edge
    rise: float   # pF, over the pin's own rising edges
    fall: float


def capacitance(cell, group, results, vdd):
    """Charge over swing of each pin of a group at the fastest slew and lightest load."""
    edges = results[SLEWS[0], LOADS[0]]
    found = {}
    for pin in group:
        rising = [edge.charges[pin] for edge in edges if cell.values(edge.event.after)[pin] == 1]
        falling = [edge.charges[pin] for edge in edges if cell.values(edge.event.after)[pin] == 0]
        if not rising or not falling:
            raise CharError(f"{cell.name}: no {'rising' if not rising else 'falling'} edge of {pin} to measure")
        picofarads = lambda charges: sum(charges) / len(charges) / vdd * 1e12
        found[pin] = PinCapacitance(picofarads(rising + falling), picofarads(rising), picofarads(falling))
    return found


# leakage

def when(cell, values):
    return "&".join(pin if values[pin] else f"!{pin}" for pin in cell.inputs)


def leakage_deck(cell, corner, netlist_path, models):
    lines = [f"* frill leakage {cell.name} {corner.name}", f".lib {models} mos_{corner.process}",
             f".temp {corner.temp:g}", f".include {netlist_path}", ""]
    prints = []
    for index, values in enumerate(cell.states()):
        lines.append(f"vdd_{index} vdd_{index} 0 {corner.vdd:g}")
        mapping = {"VDD": f"vdd_{index}", "VSS": "0"}
        for pin in cell.inputs:
            mapping[pin] = f"{node(pin)}_{index}"
            lines.append(f"v{node(pin)}_{index} {node(pin)}_{index} 0 {corner.vdd * values[pin]:g}")
        for output in cell.outputs:
            mapping[output] = f"{node(output)}_{index}"
        lines.append(f"x{index} {' '.join(mapping[port] for port in cell.ports)} {cell.name}")
        sources = [f"vdd_{index}"] + [f"v{node(pin)}_{index}" for pin in cell.inputs]
        prints.append(" ".join(f"i({source})" for source in sources))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {text}" for text in prints]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage(cell, corner, kit, build, netlist_folder=EXTRACTED):
    """{when: pW}, all sources' DC power in each legal state."""
    name = f"{cell.name}_{corner.name}_leakage"
    text = leakage_deck(cell, corner, netlist(cell.name, netlist_folder), kit.ngspice / "models" / spice.MODELS)
    folder = spice.run(name, Path(build) / name, text, kit)
    log = (folder / "ngspice.log").read_text(errors="replace")
    currents = {}
    for source, value in re.findall(r"^i\((\S+)\)\s*=\s*(\S+)", log, re.M):
        try:
            currents[source] = float(value)
        except ValueError:
            raise CharError(f"run {name}: cannot read the current of {source} ({value})") from None
    found = {}
    for index, values in enumerate(cell.states()):
        sources = {f"vdd_{index}": corner.vdd} | {f"v{node(pin)}_{index}": corner.vdd * values[pin] for pin in cell.inputs}
        missing = [source for source in sources if source not in currents]
        if missing:
            raise CharError(f"run {name}: no operating point current for {missing[0]}, see {folder}/ngspice.log")
        watts = -sum(volts * currents[source] for source, volts in sources.items())
        found[when(cell, values)] = watts * 1e12
    return found
