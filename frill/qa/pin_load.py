"""Pin loads of the dual-rail pairs measured in ngspice, as the independent check of the pairing deck."""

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
BUILD = rules.ROOT / "build" / "qa" / "pin_load"
SCHEMATICS = rules.ROOT / "cells"
# the decks' nodes of the supplies
HIGH, LOW = "vdd", "0"

# charge over swing: the fastest slew of the Liberty tables, 1 fF on the outputs
SLEW_NS = 0.02
RAMP_NS = SLEW_NS / 0.6
LOAD_F = 1e-15
LEAD_NS = 0.1
STEP_NS = RAMP_NS / 10
# A pin that reaches nothing still draws the shunt's and the solver's femtoamps, so a load under 1 aF
# counts as no charge at all.
LEAST_F = 1e-18

# small signal: one frequency, far below any corner of the cell
FREQUENCY = 1e6
PROBE_OPEN, PROBE_SHUT = 1e15, 1e-3

CHARGE, AC = "charge", "ac"


class LoadError(Exception):
    """The run cannot give a figure: its message names the file."""


@dataclass(frozen=True)
class Figure:
    farad: float
    tail: float = None      # F per ns still flowing at the window's end, charge runs only
    rising: bool = None     # the pin's own edge, charge runs only


def window_of(template):
    """The charge window after each input edge (ns), from the profile's pairing table."""
    table = template.data.get("pairing")
    where = f"{template.path}: [profile.{template.profile}.pairing]"
    if not isinstance(table, dict) or "window_ns" not in table:
        raise LoadError(f"{where} has no window_ns, the charge window after an input edge")
    window = table["window_ns"]
    if isinstance(window, bool) or not isinstance(window, (int, float)) or not math.isfinite(window):
        raise LoadError(f"{where} window_ns = {window!r} is not a number of ns")
    if window < RAMP_NS:
        raise LoadError(f"{where} window_ns = {window:g} ends before the input ramp of {RAMP_NS:.4g} ns does")
    return float(window)


# netlists

@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    inputs: list
    outputs: list
    rails: dict = field(default_factory=dict)     # supply and body port: its node, HIGH or LOW


@dataclass(frozen=True)
class Rails:
    """The profile's supply pins by level, its body pins and the type of each device subcircuit."""
    power: tuple
    ground: tuple
    body: tuple
    devices: dict       # subcircuit: True for a PMOS

    @classmethod
    def of(cls, template):
        levels, body = rules.supplies(template)
        return cls(tuple(name for name, high in levels.items() if high),
                   tuple(name for name, high in levels.items() if not high), tuple(body),
                   rules.device_types(template))


NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
PARAMETER = re.compile(r"^[a-z_]\w*=\S+$", re.I)
# element letter: fewest words, and whether the word after the nodes is a value
SHAPES = {"c": (4, True), "r": (4, True), "l": (4, True), "d": (4, False), "m": (6, False), "x": (2, False)}


def logical_lines(text):
    """(line number, words) with '+' continuations joined and blank lines dropped."""
    found, last = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("+") and last is not None:
            # a continuation may follow comment lines, and still belongs to the line before them
            rest = [words[0][1:]] if words[0] != "+" else []
            last.extend(rest + words[1:])
            continue
        found.append((number, words))
        if not words[0].startswith("*"):
            last = words
    return found


def pininfo(words, where):
    found = {}
    for word in words[1:]:
        pin, _, kind = word.partition(":")
        kind = {"I": "input", "O": "output", "B": "both"}.get(kind.upper())
        if not pin or kind is None:
            raise LoadError(f"{where}: *.PININFO entry {word!r} is not PIN:I, PIN:O or PIN:B")
        found[pin] = kind
    return found


def check_element(words, where):
    letter = words[0][0].lower()
    if letter not in SHAPES:
        raise LoadError(f"{where}: {words[0]!r} is not an element that an extracted netlist holds")
    fewest, valued = SHAPES[letter]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, named = words[:first], words[first:]
    if len(positional) < fewest:
        raise LoadError(f"{where}: cannot read {' '.join(words)[:60]!r}")
    if valued and not NUMBER.match(positional[3]):
        raise LoadError(f"{where}: {positional[3]!r} is not a value")
    if any(not PARAMETER.match(word) for word in named):
        raise LoadError(f"{where}: cannot read the parameters of {words[0]}")


def read_netlist(path, cell, rails, schematics=SCHEMATICS):
    """The cell's subcircuit: its ports and their directions, and the node of each supply and body pin,
    after a check of every line."""
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LoadError(f"{path}: not a text netlist") from None
    except OSError as error:
        raise LoadError(f"{path}: cannot read the netlist ({error.strerror})") from None
    if not text.strip():
        raise LoadError(f"{path}: the netlist is empty")

    ports, directions, inside, seen = None, None, None, False
    bulks = {}
    for number, words in logical_lines(text):
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == "*.pininfo" and inside == cell.lower():
            directions = pininfo(words, where)
        elif head.startswith("*"):
            continue
        elif head == ".subckt":
            if inside is not None:
                raise LoadError(f"{where}: .subckt inside the subcircuit {inside}")
            if len(words) < 2:
                raise LoadError(f"{where}: .subckt without a name")
            inside = words[1].lower()
            if inside == cell.lower():
                ports, seen = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends":
            if inside is None:
                raise LoadError(f"{where}: .ends outside any subcircuit")
            inside = None
        elif head.startswith("."):
            continue
        elif inside is None:
            raise LoadError(f"{where}: {words[0]!r} outside any subcircuit")
        else:
            check_element(words, where)
            if inside == cell.lower():
                bulk_of(words, rails, bulks)
    if inside is not None:
        raise LoadError(f"{path}: the subcircuit {inside} has no .ends")
    if not seen:
        raise LoadError(f"{path}: no subcircuit {cell}")

    nodes = {}
    for names, rail, kind in ((rails.power, HIGH, "power"), (rails.ground, LOW, "ground")):
        if not set(names) & set(ports):
            raise LoadError(f"{path}: the subcircuit {cell} has no {kind} port {' or '.join(names)}")
        nodes.update({name: rail for name in names if name in ports})
    for name in rails.body:
        if name not in ports:
            continue
        if len(bulks.get(name, ())) != 1:
            raise LoadError(f"{path}: the body port {name} of {cell} is the bulk of "
                            f"{'both an NMOS and a PMOS' if bulks.get(name) else 'no device'}, so its level is unknown")
        nodes[name] = HIGH if bulks[name] == {True} else LOW
    if directions is None:
        directions = schematic_directions(Path(schematics) / f"{cell}.cdl", path)
    signals = [port for port in ports if port not in nodes]
    clash = [pin for pin in signals if node(pin) in (HIGH, LOW)]
    if clash:
        raise LoadError(f"{path}: the signal port {clash[0]} of {cell} would take the supply node {node(clash[0])}")
    undirected = [pin for pin in signals if directions.get(pin) not in ("input", "output")]
    if undirected:
        raise LoadError(f"{path}: no input or output direction for {undirected[0]} of {cell}")
    inputs = [pin for pin in signals if directions[pin] == "input"]
    outputs = [pin for pin in signals if directions[pin] == "output"]
    return Netlist(path, cell, ports, inputs, outputs, nodes)


def bulk_of(words, rails, bulks):
    """Note the type of a device of the profile whose bulk is a body pin."""
    positional = [word for word in words if "=" not in word]
    if words[0][0].lower() not in "mx" or len(positional) != 6 or positional[-1] not in rails.devices:
        return
    bulk = positional[4]
    if bulk in rails.body:
        bulks.setdefault(bulk, set()).add(rails.devices[positional[-1]])


def schematic_directions(schematic, netlist):
    """Directions from the schematic, where the extracted netlist has no *.PININFO line."""
    try:
        text = schematic.read_text()
    except (OSError, UnicodeDecodeError):
        raise LoadError(f"{netlist}: no *.PININFO line, and no schematic {schematic} to give the directions") from None
    for number, words in logical_lines(text):
        if words[0].lower() == "*.pininfo":
            return pininfo(words, f"{schematic}:{number}")
    raise LoadError(f"{schematic}: no *.PININFO line with the pin directions")


# runs

@dataclass(frozen=True)
class Run:
    cell: str
    method: str
    pins: tuple       # the pair that swings, or the one pin on the AC source
    levels: tuple     # (pin, 0 or 1) of every input, in port order

    @property
    def state(self):
        return "_".join(f"{pin}{bit}" for pin, bit in self.levels if pin not in self.pins)

    @property
    def name(self):
        return f"{self.cell}_{self.method}_{'_'.join(self.pins)}" + (f"_{self.state}" if self.state else "")


def groups(netlist, pairs):
    """Inputs that move together: each listed input pair, then every other input alone."""
    paired = {pin for pair in pairs for pin in pair}
    found = [tuple(pair) for pair in pairs if pair[0] in netlist.inputs]
    return found + [(pin,) for pin in netlist.inputs if pin not in paired]


def states(netlist, pairs, held):
    """Every legal level of the inputs outside held: pairs complementary, other inputs free."""
    free = [group for group in groups(netlist, pairs) if not set(group) & set(held)]
    found = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        levels = {}
        for group, bit in zip(free, bits):
            levels[group[0]] = bit
            if len(group) == 2:
                levels[group[1]] = 1 - bit
        found.append(levels)
    return found


def charge_runs(netlist, pairs, pair):
    """The pair swings (true rail up, complement down, then back) in every state of the rest."""
    found = []
    for levels in states(netlist, pairs, pair):
        levels |= {pair[0]: 0, pair[1]: 1}
        ordered = tuple((pin, levels[pin]) for pin in netlist.ports if pin in levels)
        found.append(Run(netlist.cell, CHARGE, tuple(pair), ordered))
    return found


def ac_runs(netlist, pairs, pin):
    """The pin on a small-signal source at its own level, in every legal state of the inputs."""
    found = []
    for levels in states(netlist, pairs, ()):
        ordered = tuple((name, levels[name]) for name in netlist.ports if name in levels)
        found.append(Run(netlist.cell, AC, (pin,), ordered))
    return found


def plan(netlist, pairs):
    """Charge over swing for an input pair, small signal for each pin of an output pair."""
    found = []
    for pair in pairs:
        if pair[0] in netlist.inputs:
            found += charge_runs(netlist, pairs, pair)
        else:
            found += ac_runs(netlist, pairs, pair[0]) + ac_runs(netlist, pairs, pair[1])
    return found


# decks

def node(pin):
    return pin.lower()


def header(run, netlist, corner, models):
    # gear integration: the trapezoidal rule rings on a plain inverter pair, which shows as a tail
    lines = [f"* frill pin load {run.name}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
             ".option method=gear", f".include {netlist.path.resolve()}", "", f"vdd {HIGH} {LOW} {corner.vdd:g}"]
    lines.append(f"xdut {' '.join(netlist.rails.get(port, node(port)) for port in netlist.ports)} {netlist.cell}")
    return lines


def charge_deck(run, netlist, corner, models, window):
    vdd, levels = corner.vdd, dict(run.levels)
    lines = header(run, netlist, corner, models)
    for pin, bit in run.levels:
        if pin in run.pins:
            low, high = (0.0, vdd) if pin == run.pins[0] else (vdd, 0.0)
            points = [(0, low), (LEAD_NS, low), (LEAD_NS + RAMP_NS, high),
                      (LEAD_NS + window, high), (LEAD_NS + window + RAMP_NS, low)]
            lines.append(f"v{node(pin)} {node(pin)} 0 {spice.pwl(points)}")
        else:
            lines.append(f"v{node(pin)} {node(pin)} 0 {vdd * levels[pin]:g}")
    lines += [f"c{node(pin)} {node(pin)} 0 {LOAD_F:g}" for pin in netlist.outputs if pin not in run.pins]
    stop = LEAD_NS + 2 * window
    currents = " ".join(f"i(v{node(pin)})" for pin in run.pins)
    lines += [".control", "set num_threads=1", f"tran {STEP_NS:.4g}n {stop:.6g}n 0 {STEP_NS:.4g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {currents}", ".endc", ".end", ""]
    return "\n".join(lines), stop * 1e-9


def ac_deck(run, netlist, corner, models):
    vdd, (pin,) = corner.vdd, run.pins
    lines = header(run, netlist, corner, models)
    lines += [f"v{node(name)} {node(name)} 0 {vdd * bit:g}" for name, bit in run.levels if name != pin]
    lines += [f"c{node(name)} {node(name)} 0 {LOAD_F:g}" for name in netlist.outputs if name != pin]
    lines += ["vprobe probe 0 dc 0 ac 1", f"rprobe probe {node(pin)} {PROBE_OPEN:g}",
              ".control", "set num_threads=1"]
    if pin in netlist.inputs:
        lines += [f"let level = {vdd * dict(run.levels)[pin]:g}"]
    else:
        # The output finds its own level in an operating point with the probe left open, and the probe
        # is then set to that level and shorted, so the source never fights the cell's driver.
        lines += ["op", f"let level = v({node(pin)})"]
    lines += ['echo "pin_load level $&level"', "alter vprobe dc = level", f"alter rprobe = {PROBE_SHUT:g}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let farad = -imag(i(vprobe)) / (2 * pi * real(frequency))",
              'echo "pin_load farad $&farad"', ".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def edge_figure(waves, vector, start_ns, window_ns, rising, vdd, where):
    """Charge over swing of one edge in its window, and the current still flowing at the window's end."""
    start, end = start_ns * 1e-9, (start_ns + window_ns) * 1e-9
    # the source's current is negative while it drives charge into the pin
    sense = -1 if rising else 1
    charge = sense * waves.integral(vector, start, end)
    tail = abs(waves.at(vector, end)) / vdd * 1e-9
    edge = "rising" if rising else "falling"
    if not (math.isfinite(charge) and math.isfinite(tail)):
        raise LoadError(f"{where}: the charge ({charge:g} C) or the tail ({tail:g} F/ns) of the {edge} edge "
                        f"at {start_ns:g} ns is not finite")
    if charge / vdd < LEAST_F:
        raise LoadError(f"{where}: no charge into the pin on its {edge} edge at {start_ns:g} ns ({charge:g} C)")
    return Figure(charge / vdd, tail, rising)


def measure_charge(run, netlist, corner, kit, folder, window):
    text, stop = charge_deck(run, netlist, corner, kit.ngspice / "models" / spice.MODELS, window)
    spice.run(run.name, folder, text, kit)
    vectors = [f"i(v{node(pin)})" for pin in run.pins]
    waves = spice.read_waves(run.name, folder / "waves.txt", vectors, stop)
    found = {}
    for true_rail, (pin, vector) in enumerate(zip(run.pins, vectors)):
        # the true rail rises first, its complement falls first
        try:
            found[pin] = [edge_figure(waves, vector, LEAD_NS + edge * window, window,
                                      (edge == 0) == (true_rail == 0), corner.vdd, f"run {run.name}: {pin}")
                          for edge in range(2)]
        except LoadError as error:
            raise LoadError(f"{error}, see {folder / 'waves.txt'}") from None
    return found


def measure_ac(run, netlist, corner, kit, folder):
    text = ac_deck(run, netlist, corner, kit.ngspice / "models" / spice.MODELS)
    spice.run(run.name, folder, text, kit)
    log = folder / "ngspice.log"
    printed = dict(re.findall(r"^pin_load (level|farad) (\S+)\s*$", log.read_text(errors="replace"), re.M))
    try:
        level, farad = float(printed["level"]), float(printed["farad"])
    except (KeyError, ValueError):
        raise LoadError(f"run {run.name}: no level or load printed, see {log}") from None
    if not -0.1 * corner.vdd <= level <= 1.1 * corner.vdd:
        raise LoadError(f"run {run.name}: {run.pins[0]} sits at {level:g} V, outside the rails, see {log}")
    if not math.isfinite(farad) or farad <= 0:
        raise LoadError(f"run {run.name}: a load of {farad:g} F on {run.pins[0]}, see {log}")
    return {run.pins[0]: [Figure(farad)]}


def measure(run, netlist, corner, kit, build, window):
    folder = Path(build) / run.name
    try:
        if run.method == CHARGE:
            return measure_charge(run, netlist, corner, kit, folder, window)
        return measure_ac(run, netlist, corner, kit, folder)
    except (LoadError, spice.SpiceError) as error:
        raise LoadError(f"{netlist.path}: {error}") from None


def execute(runs, netlists, corner, kit, build, jobs, window):
    """{run: {pin: [Figure per edge or per run]}}, one ngspice run per worker at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(measure, run, netlists[run.cell], corner, kit, build, window)
                   for run in runs}
        try:
            return {run: future.result() for run, future in futures.items()}
        except LoadError:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def mean(values):
    """The mean, the same to the last bit whatever order the runs finished in."""
    return math.fsum(values) / len(values)


def worst_tail(edges):
    """The (run, Figure) of the greatest tail; a tie goes to the first run by name, then the rising edge."""
    ordered = sorted(edges, key=lambda item: (item[0].name, not item[1].rising))
    return max(ordered, key=lambda item: item[1].tail)


def figures(runs, results):
    """[{cell, pin, farad, method, states, tail}] in the order of the runs' pins."""
    pooled = {}
    for run in runs:
        for pin, values in results[run].items():
            entry = pooled.setdefault((run.cell, pin, run.method), [[], 0])
            entry[0].extend((run, value) for value in values)
            entry[1] += 1
    found = []
    for (cell, pin, method), (edges, count) in pooled.items():
        entry = {"cell": cell, "pin": pin, "farad": mean([value.farad for _, value in edges]), "method": method,
                 "states": count, "tail": None}
        if method == CHARGE:
            run, value = worst_tail(edges)
            entry["tail"] = {"farad_per_ns": value.tail, "edge": "rising" if value.rising else "falling",
                             "state": run.state}
        found.append(entry)
    return found


# command line

def typical():
    try:
        return spice.corner(CORNER)
    except spice.SpiceError as failure:
        raise LoadError(str(failure)) from None


def parser():
    found = argparse.ArgumentParser(prog="python -m frill.qa.pin_load",
                                    description="pin loads of dual-rail pairs in ngspice at tt")
    found.add_argument("--profile", required=True)
    found.add_argument("--rules", default=str(rules.DEFAULT))
    found.add_argument("--netlists", required=True)
    found.add_argument("--cells", nargs="+", required=True)
    found.add_argument("--out", required=True)
    found.add_argument("--jobs", type=spice.workers, default=os.cpu_count() or 1)
    found.add_argument("--build", default=str(BUILD))
    return found


def run_all(options):
    try:
        template = rules.load(options.rules, options.profile, rules.PROFILE)
        listed = {cell: rules.dual_rail(template, cell, options.profile) for cell in options.cells}
    except rules.RuleTableError as error:
        raise LoadError(str(error)) from None
    window = window_of(template)
    rails = Rails.of(template)

    netlists = {}
    for cell, pairs in listed.items():
        if not pairs:
            continue
        netlist = read_netlist(Path(options.netlists) / f"{cell}.spice", cell, rails)
        missing = [pin for pair in pairs for pin in pair if pin not in netlist.ports]
        if missing:
            raise LoadError(f"{netlist.path}: {cell} has no port {missing[0]} of its listed pairs")
        if any((true in netlist.inputs) != (complement in netlist.inputs) for true, complement in pairs):
            raise LoadError(f"{netlist.path}: a listed pair of {cell} mixes an input and an output")
        netlists[cell] = netlist

    corner, kit = typical()
    runs = [run for cell, netlist in netlists.items() for run in plan(netlist, listed[cell])]
    results = execute(runs, netlists, corner, kit, options.build, options.jobs, window)
    cells = [{"cell": cell, "pairs": [list(pair) for pair in pairs]} for cell, pairs in listed.items()]
    found = {"corner": corner.name, "window_ns": window, "cells": cells, "loads": figures(runs, results)}
    return found, runs, results


def main(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    began = time.monotonic()
    try:
        found, runs, results = run_all(options)
    except (LoadError, spice.SpiceError) as error:
        print(f"frill.qa.pin_load: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash is never a figure: nothing is written
        print(f"frill.qa.pin_load: stopped on {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(found, indent=2) + "\n")

    spread = {}
    for run in runs:
        for pin, values in results[run].items():
            spread.setdefault((run.cell, pin), []).append(mean([value.farad for value in values]))
    for entry in found["loads"]:
        each = spread[entry["cell"], entry["pin"]]
        line = (f"{entry['cell']} {entry['pin']}: {entry['farad'] * 1e15:.4f} fF by {entry['method']}, "
                f"{entry['states']} states from {min(each) * 1e15:.4f} to {max(each) * 1e15:.4f} fF")
        tail = entry["tail"]
        if tail:
            share = tail["farad_per_ns"] / entry["farad"]
            line += (f", tail {tail['farad_per_ns'] * 1e15:.4f} fF/ns ({share:.2%} of the load per ns) "
                     f"at {found['window_ns']:g} ns on the {tail['edge']} edge"
                     + (f" with {tail['state']}" if tail["state"] else ""))
        print(line)
    for cell in found["cells"]:
        if not cell["pairs"]:
            print(f"{cell['cell']}: no dual-rail pair, not measured")
    print(f"frill.qa.pin_load: {len(runs)} ngspice runs on {options.jobs} workers in "
          f"{time.monotonic() - began:.1f} s, {shlex.quote(str(out))} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
