"""doc/datasheet.md from the committed Liberty files and LEF, with a picture of each layout."""

import itertools
import json
import math
import os
import sys
from pathlib import Path

from frill import liberty, rules, spice
from frill.char import LOADS, SLEWS, CharError, describe
from frill.views import lef

ROOT = rules.ROOT
SOURCE = "python -m frill.views.datasheet"
XOR3 = "frill_xor3_dcvspgb_1"
BENCH_RESULT = ROOT / "build" / "bench" / "pass_inputs.json"
RESTORATION_RESULT = ROOT / "build" / "qa" / "frill" / "restoration_spice.json"
RESTORATION_RUN = "python -m frill.qa.restoration_spice"
# the XOR3 function as the cell scripts write it, and the kit's cell that does it in two
XOR3_FUNCTION = "A ^ B ^ C"
KIT_CELL = "sg13g2_xor2_1"
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{process}_{conditions}.lib"
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class BenchResultError(Exception):
    pass


class ResultError(Exception):
    pass


def written(path, error, missing):
    """A written result of another run, as JSON; a missing or garbled file raises error."""
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise error(f"{path}: {missing}") from None
    except ValueError as failure:
        raise error(f"{path}: not JSON ({failure})") from None


def read_bench(path, corners):
    """The written result of the bench pass_inputs (python -m benches.pass_inputs --result), with every figure
    that the section prints present and finite at every corner."""
    path = Path(path)
    found = written(path, BenchResultError, "no result of the bench pass_inputs; run make doc")
    kinds = {"bench": str, "run": str, "cell": str, "slew_ps": (int, float), "load_ff": (int, float),
             "limits": dict, "drivers": list, "rails": list, "corners": list, "arcs": list, "figures": dict}
    if not isinstance(found, dict) or found.get("bench") != "pass_inputs":
        raise BenchResultError(f"{path}: not a result of the bench pass_inputs")
    for key, kind in kinds.items():
        if not isinstance(found.get(key), kind):
            raise BenchResultError(f"{path}: no {key} of the right kind")
    if found["cell"] != XOR3 or sorted(found["drivers"]) != ["buf", "xor"]:
        raise BenchResultError(f"{path}: a result for {found['cell']} with drivers {found['drivers']}, not {XOR3}")
    missing = [corner for corner in corners if corner not in found["corners"]]
    if missing:
        raise BenchResultError(f"{path}: no figures at {missing[0]}")
    if not all(isinstance(arc, list) and len(arc) == 3 and all(isinstance(word, str) for word in arc)
               for arc in found["arcs"]) or not found["arcs"]:
        raise BenchResultError(f"{path}: arcs are not [pin, output, edge]")
    names = [f"ideal_{pin}_{output}_{edge}_ps" for pin, output, edge in found["arcs"]]
    for driver in found["drivers"]:
        names += [f"{driver}_{pin}_{output}_{edge}_{unit}" for pin, output, edge in found["arcs"]
                  for unit in ("ps", "pct")]
        names += [f"{driver}_{rail}_bounce_pct" for rail in found["rails"]]
    numbers = [found["limits"].get("change_pct"), found["limits"].get("bounce_pct")]
    numbers += [found["figures"].get(name, {}).get(corner) for name in names for corner in corners]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
               for number in numbers):
        raise BenchResultError(f"{path}: a limit or figure is missing or not a number")
    return found


def read_restoration(path, names):
    """The written result of python -m frill.qa.restoration_spice, holding every cell of the datasheet, with the
    DC figures of every judged net present and finite."""
    path = Path(path)
    found = written(path, ResultError, f"no result of {RESTORATION_RUN}; run make qa-frill")

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0

    try:
        checked = {cell["cell"] for cell in found["cells"]}
        for net in found["nets"]:
            if not all(isinstance(net[key], str) for key in ("cell", "net", "level", "verdict")):
                raise TypeError("a net without its cell, name, level or verdict")
            pairs = [net["dc"], net["settled"]] + [vector["dc"] for vector in net["vectors"]]
            if not net["vectors"] or not all(number(pair["free"]) and number(pair["clamped"]) for pair in pairs):
                raise TypeError(f"no DC figures for {net['net']} of {net['cell']}")
        if not isinstance(found["corner"], str):
            raise TypeError("no corner")
    except (KeyError, TypeError) as error:
        raise ResultError(f"{path}: not a result of {RESTORATION_RUN} ({error})") from None
    missing = [name for name in names if name not in checked]
    if missing:
        raise ResultError(f"{path}: no verdicts for {missing[0]}; run make qa-frill")
    return found


def judged_nets(result, cell):
    """The judged nets of a cell that are driven high, each with its greatest DC current over its vectors (A)."""
    found = []
    for net in result["nets"]:
        if net["cell"] == cell and net["level"] == "high":
            found.append(dict(net, static=max(vector["dc"]["free"] for vector in net["vectors"])))
    return found


def static_section(result, cell, library):
    """The nets of a cell that ngspice flags, with the current through the PMOS that each gates, and the greatest
    of them as power beside the Liberty's leakage at the same corner."""
    nets = judged_nets(result, cell)
    flagged = [net for net in nets if net["verdict"] == "flagged"]
    if not flagged:
        return []
    names = " and ".join(net["net"] for net in flagged)
    vdd = library.number("nom_voltage")
    greatest = max(net["static"] for net in flagged)
    leakage = library.find("cell", cell).number("cell_leakage_power")
    lines = ["", f"ngspice flags {names}: each is pulled high through NMOS channels alone and stays below VDD, so "
             f"the PMOS that it gates stays partly on. The currents below come from `{RESTORATION_RUN}` in "
             f"`make qa-frill` at {result['corner']}, in the vector in which the net does worst. The clamped "
             "figure is the same PMOS with the net held at VDD, and the static current is the greatest DC current "
             f"over every vector that drives the net high. At {vdd:g} V, {greatest * 1e9:.3g} nA is "
             f"{greatest * vdd * 1e12:.1f} pW, and the Liberty's leakage at {result['corner']}, the mean of every "
             f"legal input state, is {leakage:.1f} pW.", "",
             "| Net | Gates | Worst vector | DC (nA) | DC clamped (nA) | "
             f"{result['limits']['settle_ns']:g} ns after the edge (nA) | Static current (nA) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for net in flagged:
        lines.append(f"| {net['net']} | {', '.join(net['devices'])} | {net['vector']} | {net['dc']['free'] * 1e9:.3g} | "
                     f"{net['dc']['clamped'] * 1e9:.3g} | {net['settled']['free'] * 1e9:.3g} | "
                     f"{net['static'] * 1e9:.3g} |")
    return lines


def kit_path(corner):
    """The kit's Liberty file of a corner named process_conditions (tt_1p20V_25C)."""
    process, _, conditions = corner.partition("_")
    if process not in KIT_PROCESS or not conditions:
        raise ResultError(f"the kit has no Liberty file for the corner {corner}")
    return KIT_LIBERTY.format(process=KIT_PROCESS[process], conditions=conditions)


def read_kits(corners):
    """{corner name: the kit's Liberty library} for our corners, each at the corner's supply and temperature."""
    kits = {}
    for corner in corners:
        kits[corner.name] = liberty.read(rules.expand(kit_path(corner.name)))
        stated = (kits[corner.name].number("nom_voltage"), kits[corner.name].number("nom_temperature"))
        if stated != (corner.vdd, corner.temp):
            raise ResultError(f"{kit_path(corner.name)} is at {stated[0]:g} V and {stated[1]:g} C, not at "
                              f"{corner.name}")
    return kits


def interpolate(group, slew, load):
    """A table's value at one input slew and load, straight-line between its points and never beyond them."""
    first, second, rows = group.table()

    def span(axis, value, what):
        if not axis[0] <= value <= axis[-1] or len(axis) < 2:
            raise liberty.LibertyError(f"{group.kind}: the {what} {value:g} lies outside the table's "
                                       f"{axis[0]:g} to {axis[-1]:g}")
        at = min(max(index for index, point in enumerate(axis) if point <= value), len(axis) - 2)
        return at, (value - axis[at]) / (axis[at + 1] - axis[at])

    row, across = span(first, slew, "input slew")
    column, along = span(second, load, "load")
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * along
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * along
    return low + (high - low) * across


def conditioned(pin, kind, related):
    """The groups of one kind that the kit gives for a related pin in each state of the other inputs."""
    found = [group for group in pin.all(kind) if group.attributes.get("related_pin") == related
             and group.attributes.get("when")]
    if not found:
        raise liberty.LibertyError(f"pin {pin.args[0]} has no {kind} from {related} with a when")
    return found


OPPOSITE = {"rise": "fall", "fall": "rise"}


class Stage:
    """One kit cell in each of its side states, as its Liberty gives them with a when condition."""

    def __init__(self, cell, output="X"):
        self.cell, self.output = cell, cell.find("pin", output)

    def capacitance(self, pin):
        return self.cell.find("pin", pin).number("capacitance")

    def arcs(self, pin, slew, load):
        """(input edge, output edge, delay, output slew) in ns of every side state and output edge."""
        found = []
        for group in conditioned(self.output, "timing", pin):
            sense = group.attributes.get("timing_sense")
            if sense not in ("positive_unate", "negative_unate"):
                raise liberty.LibertyError(f"pin {self.output.args[0]} from {pin} when {group.attributes['when']} "
                                           f"is {sense}, not unate")
            for edge in ("rise", "fall"):
                given = edge if sense == "positive_unate" else OPPOSITE[edge]
                found.append((given, edge, interpolate(group.all(f"cell_{edge}")[0], slew, load),
                              interpolate(group.all(f"{edge}_transition")[0], slew, load)))
        return found

    def energy(self, pin, slew, load):
        """The mean over side states of the mean of the rising and falling energy."""
        groups = conditioned(self.output, "internal_power", pin)
        return sum((interpolate(group.all("rise_power")[0], slew, load)
                    + interpolate(group.all("fall_power")[0], slew, load)) / 2 for group in groups) / len(groups)


def chain(cell, slew, load):
    """Worst delay (ns) and mean energy of an input event (pJ) of two kit XOR2 cells in series, for each way of
    wiring the second: {inner: figures}, where inner is the pin that takes the first cell's X. The first cell
    takes two inputs at the given slew and drives the second's inner pin, whose capacitance is its load. The
    second takes the first's output slew on inner and the third input at the given slew on its other pin, and
    drives the given load. A path joins an arc of the first cell to every arc of the second that its output
    edge starts."""
    stage = Stage(cell)
    found = {}
    for inner, outer in (("A", "B"), ("B", "A")):
        inside = stage.capacitance(inner)
        delays, energies = [], []
        for pin in ("A", "B"):
            first = stage.arcs(pin, slew, inside)
            for _, edge, delay, passed in first:
                delays += [delay + later for given, _, later, _ in stage.arcs(inner, passed, load) if given == edge]
            passed = sum(arc[3] for arc in first) / len(first)
            energies.append(stage.energy(pin, slew, inside) + stage.energy(inner, passed, load))
        delays += [delay for _, _, delay, _ in stage.arcs(outer, slew, load)]
        energies.append(stage.energy(outer, slew, load))
        found[inner] = (max(delays), sum(energies) / len(energies))
    return found


def states(text):
    """{pin: level} of a when condition that is a conjunction of pins and negated pins (!A&B&X)."""
    found = {}
    for word in text.replace(" ", "").split("&"):
        name = word.lstrip("!")
        if not name.isidentifier() or len(word) - len(name) > 1 or name in found:
            raise liberty.LibertyError(f"cannot read the when condition {text!r}")
        found[name] = 0 if word.startswith("!") else 1
    return found


def path_leakage(cell, inner):
    """(mean, greatest, the state of the greatest) leakage in pW of two kit XOR2 cells in series over the 8 input
    states, each cell in the state that the path gives it: the second takes the first's X on inner."""
    table = [(states(group.attributes.get("when", "")), group.number("value")) for group in cell.all("leakage_power")]
    outer = "B" if inner == "A" else "A"

    def leak(levels):
        found = [value for condition, value in table if all(levels.get(pin) == level for pin, level in condition.items())]
        if len(found) != 1:
            raise liberty.LibertyError(f"{cell.args[0]}: {len(found)} leakage states match {levels}")
        return found[0]

    sums = {}
    for a, b, c in itertools.product((0, 1), repeat=3):
        inside = a ^ b
        sums[a, b, c] = leak({"A": a, "B": b, "X": inside}) + leak({inner: inside, outer: c, "X": inside ^ c})
    worst = max(sums, key=lambda state: (sums[state], state))
    return sum(sums.values()) / len(sums), sums[worst], worst


def own_figures(library, cell):
    """Worst delay over every arc (ps), mean energy of an input event (fJ) and leakage (pW) of one of our cells.
    An input event is one input group switching, and its energy is that of every output that it moves."""
    group = library.find("cell", cell.name)
    delays, events = [], []
    for output in cell.outputs:
        for timing in group.find("pin", output).all("timing"):
            delays += [timing.all(kind)[0].middle() for kind in ("cell_rise", "cell_fall")]
    for pins in cell.groups:
        energy = 0.0
        for output in cell.outputs:
            powers = [power for power in group.find("pin", output).all("internal_power")
                      if power.attributes.get("related_pin") == pins[0]]
            if len(powers) != 1:
                raise liberty.LibertyError(f"{cell.name}: {len(powers)} internal_power groups from {pins[0]} to {output}")
            energy += (powers[0].all("rise_power")[0].middle() + powers[0].all("fall_power")[0].middle()) / 2
        events.append(energy)
    return max(delays) * 1e3, sum(events) / len(events) * 1e3, group.number("cell_leakage_power")


def comparison(cells, libraries, kits, result):
    """Our XOR3 cells beside two of the kit's XOR2 in series."""
    xor3 = [cell for cell in cells if cell.functions.get("X", "").replace(" ", "") == XOR3_FUNCTION.replace(" ", "")]
    if not xor3:
        return []
    corners = list(libraries)
    slew, load = SLEWS[len(SLEWS) // 2], LOADS[len(LOADS) // 2]
    kit_cells = {corner: kits[corner].find("cell", KIT_CELL) for corner in corners}
    chains = {corner: chain(kit_cells[corner], slew, load) for corner in corners}
    # the second cell takes the first one's X on whichever pin gives the slower path at the first corner
    inner = max(chains[corners[0]], key=lambda pin: (chains[corners[0]][pin][0], pin))
    files = ", ".join(f"`{kit_path(corner)}`" for corner in corners)
    lines = ["", "## XOR3 cells beside the kit", "",
             f"The XOR3 cells are compared here with two `{KIT_CELL}` in series, which is how the kit makes the same "
             "function. Our figures are those of the cell sections above, and the kit's are read from its own "
             f"Liberty files ({files}) at the same point, {slew * 1e3:g} ps input slew and {load * 1e3:g} fF load, "
             "by straight-line interpolation between the points of its tables.", "",
             "For our cells the delay is the slowest arc, rising or falling, and the energy is that of one input "
             "pair switching, summed over the outputs that it moves (X and XB each carry half of it) and averaged "
             "over the three pairs. For the kit, the first cell takes A and B and drives the second cell's "
             f"{inner} pin, whose capacitance is its load. The second cell takes that output's slew on {inner} and C "
             f"on its other pin, and drives {load * 1e3:g} fF. Each cell's delay is the slowest of its side states "
             "and its energy the mean of them, as in our Liberty. The path delay is the slowest sum of an arc of the "
             "first cell and an arc of the second that the first one's output edge starts, at the first one's "
             "output slew, or the second cell's own delay from C. The energy of an A or B event is that of both "
             "cells, the second at the first one's output slew averaged over its side states and edges, that of a "
             f"C event the second cell's alone, and the three are averaged. {inner} is the pin that gives the "
             "slower path. Area is twice the kit cell's.", "",
             "Leakage is the mean over the eight input states. For the kit's pair it is each cell's leakage in the "
             "state that the path gives it, summed, which comes to twice the cell's own mean because the first "
             "cell's output is high in half of the states. The static current is the greatest DC current that "
             f"`{RESTORATION_RUN}` (`make qa-frill`, {result['corner']}) finds through a PMOS gated by one of the "
             "cell's pass-tree nets, with the ngspice verdict on that net. It was not run on the kit's cells.", ""]
    head = "| Cell | Area (um2) | " + " | ".join(f"Delay {corner} (ps) | Energy {corner} (fJ)" for corner in corners)
    head += " | " + " | ".join(f"Leakage {corner} (pW)" for corner in corners) + " | Static current (nA) |"
    lines += [head, "| --- |" + " --- |" * (1 + 3 * len(corners) + 1)]
    for cell in xor3:
        found = {corner: own_figures(libraries[corner], cell) for corner in corners}
        nets = judged_nets(result, cell.name)
        if nets:
            worst = max(nets, key=lambda net: (net["static"], net["net"]))
            static = f"{worst['static'] * 1e9:.3g} ({worst['net']}, {worst['verdict']})"
        else:
            static = "no judged net"
        lines.append(f"| `{cell.name}` | {cell.area:g} | "
                     + " | ".join(f"{found[corner][0]:.1f} | {found[corner][1]:.2f}" for corner in corners) + " | "
                     + " | ".join(f"{found[corner][2]:.1f}" for corner in corners) + f" | {static} |")
    area = 2 * kit_cells[corners[0]].number("area")
    leaks = {corner: path_leakage(kit_cells[corner], inner) for corner in corners}
    lines.append(f"| two `{KIT_CELL}` in series | {area:g} | "
                 + " | ".join(f"{chains[corner][inner][0] * 1e3:.1f} | {chains[corner][inner][1] * 1e3:.2f}"
                              for corner in corners) + " | "
                 + " | ".join(f"{leaks[corner][0]:.1f}" for corner in corners) + " | not run |")
    lines += ["", "| Kit leakage | " + " | ".join(f"{corner} (pW)" for corner in corners) + " |",
              "| --- |" + " --- |" * len(corners),
              f"| one `{KIT_CELL}`, the mean of its four states | "
              + " | ".join(f"{kit_cells[corner].number('cell_leakage_power'):.1f}" for corner in corners) + " |",
              f"| two cells, twice that mean | "
              + " | ".join(f"{2 * kit_cells[corner].number('cell_leakage_power'):.1f}" for corner in corners) + " |",
              "| the pair in series, the mean over the eight input states | "
              + " | ".join(f"{leaks[corner][0]:.1f}" for corner in corners) + " |",
              "| the pair in series, the greatest input state | "
              + " | ".join(f"{leaks[corner][1]:.1f} (A={leaks[corner][2][0]} B={leaks[corner][2][1]} "
                           f"C={leaks[corner][2][2]})" for corner in corners) + " |"]
    return lines


def figures(library, cell):
    """Pin capacitance rise/fall (fF), leakage (pW), and per arc: delay rise/fall (ps), energy per transition (fJ)."""
    group = library.find("cell", cell.name)
    caps = {pin: tuple(group.find("pin", pin).number(f"{edge}_capacitance") * 1e3 for edge in ("rise", "fall"))
            for pin in cell.inputs}
    leak = group.number("cell_leakage_power")
    arcs = {}
    for output in cell.outputs:
        pin = group.find("pin", output)
        energy = {power.attributes["related_pin"]: (power.all("rise_power")[0].middle() + power.all("fall_power")[0].middle())
                  / 2 * 1e3 for power in pin.all("internal_power")}
        for timing in pin.all("timing"):
            related = timing.attributes["related_pin"]
            arcs[related, output] = (timing.all("cell_rise")[0].middle() * 1e3, timing.all("cell_fall")[0].middle() * 1e3,
                                     energy.get(related, float("nan")))
    return caps, leak, arcs


def skew(library):
    """(true rail late when the input rises, when it falls) in ps: frill_buf_1 against frill_inv_1."""
    def delay(cell, pin, kind):
        timing = library.find("cell", cell).find("pin", pin).all("timing")[0]
        return timing.all(kind)[0].middle() * 1e3
    rising = delay("frill_buf_1", "X", "cell_rise") - delay("frill_inv_1", "Y", "cell_fall")
    falling = delay("frill_buf_1", "X", "cell_fall") - delay("frill_inv_1", "Y", "cell_rise")
    return rising, falling


def pass_inputs(result, corners):
    """The section on C and CB of the XOR3, from the written result of the bench pass_inputs."""
    drivers = {"xor": f"another `{XOR3}`", "buf": "`frill_buf_1` on C and `frill_inv_1` on CB"}
    arcs = [tuple(arc) for arc in result["arcs"]]
    rails = result["rails"]
    change_limit, bounce_limit = result["limits"]["change_pct"], result["limits"]["bounce_pct"]
    values = {(figure, corner): value for figure, by_corner in result["figures"].items()
              for corner, value in by_corner.items()}

    def spread(driver, unit):
        numbers = [values[f"{driver}_{pin}_{output}_{edge}_{unit}", corner]
                   for pin, output, edge in arcs for corner in corners]
        return min(numbers), max(numbers)

    def bounce(driver):
        return max(values[f"{driver}_{rail}_bounce_pct", corner] for rail in rails for corner in corners)

    meets = [driver for driver in drivers
             if spread(driver, "pct")[1] <= change_limit and bounce(driver) <= bounce_limit]
    verdict = ("Both drivers below meet this." if len(meets) == len(drivers) else
               f"Only the drive by {drivers[meets[0]]} meets this." if meets else "No cell of the library meets this.")
    lines = ["", "## Pass inputs", "",
             f"C and CB of `{XOR3}` feed its pass tree, so they carry the current that moves the internal nodes, and "
             "the cell that drives them sets how fast A and B get through. The Liberty and static timing take C and "
             "CB from ideal sources. A real driver adds delay to every A and B arc that neither of them holds, "
             f"because the net that drives C does not switch. An arc may move by at most {change_limit}% of its "
             "ideal delay, the tolerance to which signoff holds the Liberty arcs to ngspice, and a static C or CB "
             f"must stay within {bounce_limit}% of its rail, which signoff's logic check calls settled.", "",
             verdict]
    for driver, words in drivers.items():
        low, high = spread(driver, "pct")
        lines[-1] += (f" Driven by {words}, the A and B arcs move by {low:.1f}% to {high:.1f}% and the static rail "
                      f"bounces by up to {bounce(driver):.1f}% of VDD")
        if driver == "buf":
            lines[-1] += (f" with A and B on {result['slew_ps']:g} ps ramps. With A and B from `frill_buf_1` and "
                          f"`frill_inv_1`, as in `parity9`, the static rail bounces by more than {bounce_limit}% of VDD.")
        else:
            lines[-1] += "."
    if len(meets) < len(drivers):
        lines[-1] += (" When a block is timed, the added delay below must be budgeted on the A and B arcs of every "
                      "XOR3 whose C and CB come from a cell.")
    lines += ["",
              f"The figures come from `{result['run']}`, which `make doc` runs on the extracted netlists at both corners "
              f"(`{result['deck']}`). Three copies of the cell see the same A, AB, B and BB ramps at the middle "
              f"table point ({result['slew_ps']:g} ps, {result['load_ff']:g} fF on X and XB), each with C low and with C "
              "high. The first takes C and CB from ideal sources, the second from the X and XB of another "
              f"`{XOR3}` (as at the root of `parity9`) and the third from `frill_buf_1` and `frill_inv_1`. In each "
              "side state the added delay is the driven copy's delay less the ideal copy's. The tables give the "
              "largest added delay over the side states, the largest change of either sign as a share of the ideal "
              "delay, and the ideal delay of the slowest side state, which `tests/test_pass_inputs.py` holds within 2.5% "
              "of the Liberty."]
    for corner in corners:
        lines += ["", f"| Arc at {corner} | Ideal (ps) | Added, XOR3 (ps) | Change, XOR3 (%) | Added, buffer (ps) "
                      "| Change, buffer (%) |", "| --- | --- | --- | --- | --- | --- |"]
        for pin, output, edge in arcs:
            key = f"{pin}_{output}_{edge}"
            cells_text = [f"{values[f'ideal_{key}_ps', corner]:.1f}"]
            cells_text += [f"{values[f'{driver}_{key}_{unit}', corner]:.1f}" for driver in drivers for unit in ("ps", "pct")]
            lines.append(f"| {pin.upper()} to {output.upper()} {edge} | " + " | ".join(cells_text) + " |")
    heading = f"| Driver of C and CB (A and B on {result['slew_ps']:g} ps ramps) | "
    lines += ["", heading + " | ".join(f"{rail.upper()} bounce {corner} (%)" for corner in corners
                                       for rail in rails) + " |",
              "| --- |" + " --- |" * (len(corners) * len(rails))]
    for driver, words in drivers.items():
        lines.append(f"| {words[0].upper() + words[1:]} | " + " | ".join(
            f"{values[f'{driver}_{rail}_bounce_pct', corner]:.1f}" for corner in corners for rail in rails) + " |")
    return lines


def picture(name, gds, out):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 480, 480)


def datasheet(names, libraries, lef_folder, bench_result=None, restoration=None, kits=None):
    template = rules.load()
    cells = [describe(name, template, lef_folder) for name in names]
    corners = list(libraries)
    lines = [f"<!-- Generated by `{SOURCE}` from {', '.join(f'lib/frill_{corner}.lib' for corner in corners)} "
             "and lef/frill.lef" + (f", with the figures of `{bench_result['run']}`" if bench_result is not None else "")
             + (f", the verdicts of `{RESTORATION_RUN}`" if restoration is not None else "")
             + (" and the kit's Liberty files" if kits else "") + "; do not edit. -->",
             "# Frill datasheet", "",
             "Every figure below is read from the committed Liberty files, which `python -m frill.char` wrote from "
             "ngspice runs on the netlists of `signoff extract`, and every area from the committed `lef/frill.lef`, "
             "except those of the Pass inputs section, which come from a bench of their own, the static currents, "
             "which come from the restoration deck's ngspice check, and the kit's, which come from its own "
             "Liberty files. Delays and "
             f"energies are at the middle table point, an input slew of {SLEWS[len(SLEWS) // 2] * 1e3:g} ps (20% to 80%) "
             f"and a load of {LOADS[len(LOADS) // 2] * 1e3:g} fF on every output. Energy is the internal energy of a "
             "transition, the mean of the rising and the falling table. Both tables count the mean of what VDD "
             "gives and what VSS takes back, less half the load's CV2 on every edge of an output, as the kit's own "
             "Liberty does. A pass input held high (C or CB) counts with VDD and one held low with VSS during an A or "
             "B edge. Where two outputs switch together (X and XB), each carries half "
             "of the event's energy. Pin capacitance is charge over swing on the pin's own rising and falling edges, "
             "at the fastest slew and the lightest load, and the Liberty `capacitance` is the mean of the two. "
             "The pictures are drawn from the cell GDS by KLayout.", "",
             "The Liberty covers tt_1p20V_25C and ss_1p08V_125C. The cold end of the slow corner (ss, 1.08 V, "
             "-40 C), where a two-deep NMOS pass node is lowest, is benched and not characterised: "
             "`benches/cold_CELL.sp` (`signoff sim signoff/frill.toml cold_CELL`) holds every output of each XOR3 cell "
             "within 10% of its rail in every legal vector there, and no delay, energy or table here covers that "
             "point.", "",
             "| Cell | Function | Size (um) | Area (um2) |", "| --- | --- | --- | --- |"]
    for cell in cells:
        width, height = lef.size(Path(lef_folder) / lef.LIBRARY, cell.name)
        function = ", ".join(f"{output} = {cell.functions[output]}" for output in cell.outputs) or "no logic"
        lines.append(f"| `{cell.name}` | {function} | {lef.number(width)} by {lef.number(height)} | {cell.area:g} |")
    names = [cell.name for cell in cells]
    if "frill_buf_1" in names and "frill_inv_1" in names:
        lines += ["", "## Input pairs", "",
                  "A dual-rail input of the parity block is driven by `frill_buf_1` on its true rail and `frill_inv_1` "
                  "on its complement rail, so the true rail arrives later by the buffer's first stage. The skew below is "
                  "the buffer's delay less the inverter's, at the middle table point, for the same input edge.", "",
                  "| Corner | Input rising (ps) | Input falling (ps) |", "| --- | --- | --- |"]
        for corner, library in libraries.items():
            rising, falling = skew(library)
            lines.append(f"| {corner} | {rising:.1f} | {falling:.1f} |")
    for cell in cells:
        lines += ["", f"## {cell.name}", "", f"![{cell.name}](img/{cell.name}.png)", ""]
        if cell.dont_use:
            lines += [f"The Liberty marks the cell `dont_use` ({cell.dont_use}), so synthesis never picks it.", ""]
        if not cell.logic:
            lines.append("A cell with no logic: it has an area and no arc, capacitance or leakage figure.")
            continue
        found = {corner: figures(library, cell) for corner, library in libraries.items()}
        lines += ["| Pin | " + " | ".join(f"Rising {corner} (fF) | Falling {corner} (fF)" for corner in corners) + " |",
                  "| --- |" + " --- | --- |" * len(corners)]
        for pin in cell.inputs:
            lines.append(f"| {pin} | " + " | ".join(f"{found[corner][0][pin][0]:.2f} | {found[corner][0][pin][1]:.2f}"
                                                   for corner in corners) + " |")
        lines += ["", "| Arc | " + " | ".join(f"Rise {corner} (ps) | Fall {corner} (ps) | Energy {corner} (fJ)"
                                              for corner in corners) + " |",
                  "| --- |" + " --- | --- | --- |" * len(corners)]
        for key in found[corners[0]][2]:
            cells_text = []
            for corner in corners:
                rise, fall, energy = found[corner][2][key]
                cells_text.append(f"{rise:.1f} | {fall:.1f} | {energy:.2f}")
            lines.append(f"| {key[0]} to {key[1]} | " + " | ".join(cells_text) + " |")
        lines += ["", "Leakage, the mean of every legal input state: " + ", ".join(
            f"{found[corner][1]:.1f} pW at {corner}" for corner in corners) + "."]
        if restoration is not None:
            if restoration["corner"] not in libraries:
                raise ResultError(f"the restoration verdicts are at {restoration['corner']}, which has no Liberty file")
            lines += static_section(restoration, cell.name, libraries[restoration["corner"]])
    if restoration is not None and kits:
        lines += comparison(cells, libraries, kits, restoration)
    if bench_result is not None:
        lines += pass_inputs(bench_result, corners)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: python -m frill.views.datasheet OUT_FOLDER CELL ...", file=sys.stderr)
        return 2
    out = Path(argv[0])
    _, corners = spice.corners()
    libraries = {corner.name: liberty.read(ROOT / "lib" / f"frill_{corner.name}.lib") for corner in corners}
    result = read_bench(BENCH_RESULT, list(libraries)) if XOR3 in argv[1:] else None
    restoration = read_restoration(RESTORATION_RESULT, argv[1:])
    text = datasheet(argv[1:], libraries, ROOT / "lef", result, restoration, read_kits(corners))
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.md").write_text(text)
    for name in argv[1:]:
        picture(name, ROOT / "build" / "gds" / f"{name}.gds", out / "img" / f"{name}.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (liberty.LibertyError, CharError, rules.RuleTableError, spice.SpiceError, BenchResultError, ResultError,
            lef.AbstractError, OSError) as error:
        print(f"frill.views.datasheet: {error}", file=sys.stderr)
        sys.exit(1)
