"""Writes benches/pass_inputs.sp: frill_xor3_dcvspgb_1 with its pass inputs C and CB driven by real cells."""

import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from frill import spice
from frill.char import LOADS, LOWER, MAX_STEP_NS, MIDDLE, SETTLE_NS, SETTLE_NS_PER_PF, SLEWS, UPPER

DECK = Path(__file__).with_name("pass_inputs.sp")
SOURCE = "python -m benches.pass_inputs"
BENCH = "pass_inputs"
# signoff sim writes this table of the rows' figures, one line per row and corner
HEADER = ["row", "where", "value", "unit", "netlist"]
CELL = "frill_xor3_dcvspgb_1"

# the middle point of the Liberty tables
SLEW = SLEWS[len(SLEWS) // 2]
LOAD = LOADS[len(LOADS) // 2]
RAMP = SLEW / (UPPER - LOWER)
WINDOW = 2 * RAMP + SETTLE_NS + SETTLE_NS_PER_PF * LOAD
STEP = min(MAX_STEP_NS, RAMP / 10)

# limits of the [[spec]] rows (%): signoff's arcs tolerance, and the share of a rail that its logic check calls settled
CHANGE_LIMIT = 5
BOUNCE_LIMIT = 10

DRIVERS = ("ideal", "xor", "buf")
LEVELS = (0, 1)
PAIRS = {"a": ("a", "ab"), "b": ("b", "bb")}
OUTPUTS = ("x", "xb")
RAILS = ("c", "cb")

# A switches in both states of B and B in both states of A; the seventh edge only sets A for the last two
EVENTS = (("a", 1, True), ("a", 0, True), ("b", 1, True), ("a", 1, True), ("a", 0, True),
          ("b", 0, True), ("a", 1, False), ("b", 1, True), ("b", 0, True))
STOP = (len(EVENTS) + 1) * WINDOW


@dataclass(frozen=True)
class Event:
    number: int
    pair: str
    before: dict
    after: dict
    measured: bool

    @property
    def start(self):
        return self.number * WINDOW


def timeline():
    state, found = {"a": 0, "b": 0}, []
    for number, (pair, level, measured) in enumerate(EVENTS, 1):
        after = dict(state, **{pair: level})
        found.append(Event(number, pair, state, after, measured))
        state = after
    return found


def ns(value):
    return f"{value:.6g}n"


def instance(driver, level):
    return f"{driver}{level}"


def volts(bit):
    return "{vdd}" if bit else "0"


def pin_level(pin, state):
    bit = state[pin[0]]
    return 1 - bit if pin != pin[0] else bit


def output_level(output, state, level):
    bit = state["a"] ^ state["b"] ^ level
    return 1 - bit if output == "xb" else bit


# stimulus and the cells

def stimulus():
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for pair, pins in PAIRS.items():
        for pin in pins:
            points = [f"0 {volts(pin_level(pin, timeline()[0].before))}"]
            for event in timeline():
                if event.pair == pair:
                    points += [f"{ns(event.start)} {volts(pin_level(pin, event.before))}",
                               f"{ns(event.start + RAMP)} {volts(pin_level(pin, event.after))}"]
            lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    return lines


def circuit():
    rail = {0: "lo", 1: "hi"}
    lines = []
    for level in LEVELS:
        name = instance("ideal", level)
        lines += [f"vc_{name} c_{name} 0 {volts(level)}", f"vcb_{name} cb_{name} 0 {volts(1 - level)}"]
    lines.append("")
    for level in LEVELS:
        # A = level, B = 0 and C = 0 put the level on X
        name = instance("xor", level)
        lines.append(f"xdrive_{name} {rail[level]} {rail[1 - level]} lo hi lo hi c_{name} cb_{name} vdd 0 {CELL}")
    lines.append("")
    for level in LEVELS:
        name = instance("buf", level)
        lines += [f"xdrive_{name}_c {rail[level]} c_{name} vdd 0 frill_buf_1",
                  f"xdrive_{name}_cb {rail[level]} cb_{name} vdd 0 frill_inv_1"]
    lines.append("")
    for driver in DRIVERS:
        for level in LEVELS:
            name = instance(driver, level)
            lines.append(f"xdut_{name} a ab b bb c_{name} cb_{name} x_{name} xb_{name} vdd 0 {CELL}")
            lines += [f"c{output}_{name} {output}_{name} 0 {LOAD * 1e3:g}f" for output in OUTPUTS]
    return lines


# measurements

def arcs():
    """{(pin, output, edge): [(event, level)]}, the side states in which the output takes that edge."""
    found = {}
    for pair, pins in PAIRS.items():
        for pin in pins:
            for output in OUTPUTS:
                for edge in ("rise", "fall"):
                    found[pin, output, edge] = [
                        (event, level) for event in timeline() if event.measured and event.pair == pair
                        for level in LEVELS if output_level(output, event.after, level) == (edge == "rise")]
    return found


def crossing(pin, event):
    return f"t_{pin}_{event.number}"


def arrival(output, name, event):
    return f"t_{output}_{name}_{event.number}"


def largest(terms):
    return terms[0] if len(terms) == 1 else f"max({terms[0]}, {largest(terms[1:])})"


def figures():
    names = [f"ideal_{pin}_{output}_{edge}_ps" for pin, output, edge in arcs()]
    for driver in DRIVERS[1:]:
        names += [f"{driver}_{pin}_{output}_{edge}_{unit}" for pin, output, edge in arcs() for unit in ("ps", "pct")]
        names += [f"{driver}_{rail}_bounce_pct" for rail in RAILS]
    return names


def measures():
    middle = f"{{vdd*{MIDDLE:g}}}"
    lines = ["* input crossings"]
    for event in timeline():
        if event.measured:
            for pin in PAIRS[event.pair]:
                edge = "rise" if pin_level(pin, event.after) else "fall"
                lines.append(f".meas tran {crossing(pin, event)} when v({pin})={middle} {edge}=1 "
                             f"from={ns(event.start)} to={ns(event.start + WINDOW)}")

    lines += ["", "* output crossings, each in its own window"]
    for event in timeline():
        if not event.measured:
            continue
        for driver in DRIVERS:
            for level in LEVELS:
                name = instance(driver, level)
                for output in OUTPUTS:
                    edge = "rise" if output_level(output, event.after, level) else "fall"
                    lines.append(f".meas tran {arrival(output, name, event)} when v({output}_{name})={middle} "
                                 f"{edge}=1 from={ns(event.start)} to={ns(event.start + WINDOW)}")

    lines += ["", "* worst ideal delay of each arc (ps)"]
    for (pin, output, edge), states in arcs().items():
        delays = [f"{arrival(output, instance('ideal', level), event)}-{crossing(pin, event)}" for event, level in states]
        lines.append(f".meas tran ideal_{pin}_{output}_{edge}_ps param='1e12*{largest(delays)}'")

    for driver in DRIVERS[1:]:
        lines += ["", f"* {driver} drive: added delay (ps) and the largest change of either sign (%) of each arc"]
        for (pin, output, edge), states in arcs().items():
            added, change = [], []
            for event, level in states:
                driven = f"({arrival(output, instance(driver, level), event)}-{crossing(pin, event)})"
                ideal = f"({arrival(output, instance('ideal', level), event)}-{crossing(pin, event)})"
                added.append(f"{driven}-{ideal}")
                change.append(f"abs({driven}-{ideal})/{ideal}")
            lines.append(f".meas tran {driver}_{pin}_{output}_{edge}_ps param='1e12*{largest(added)}'")
            lines.append(f".meas tran {driver}_{pin}_{output}_{edge}_pct param='100*{largest(change)}'")

    lines += ["", "* bounce of the static C and CB rails (% of VDD) from the first edge on"]
    for driver in DRIVERS[1:]:
        for rail in RAILS:
            deviations = []
            for level in LEVELS:
                name = instance(driver, level)
                for word, kind in (("high", "max"), ("low", "min")):
                    lines.append(f".meas tran {word}_{rail}_{name} {kind} v({rail}_{name}) "
                                 f"from={ns(WINDOW)} to={ns(STOP)}")
                held = level if rail == "c" else 1 - level
                target = "vdd" if held else "0"
                deviations += [f"high_{rail}_{name}-{target}", f"{target}-low_{rail}_{name}"]
            lines.append(f".meas tran {driver}_{rail}_bounce_pct param='100/vdd*{largest(deviations)}'")
    return lines


def deck(cells=None):
    """The bench, or with cells given, the same stimulus and measurements around stand-in lines."""
    lines = [f"Frill bench pass_inputs: {CELL} with C and CB from ideal sources, another {CELL}, "
             "and frill_buf_1 with frill_inv_1",
             f"* Generated by `{SOURCE}`; do not edit.",
             f"* Liberty middle table point: input slew {SLEW * 1e3:g} ps (20% to 80%) on a straight ramp, "
             f"{LOAD * 1e3:g} fF on X and XB.",
             "", ".param vdd=1.2", "", "* supplies and the ramps of A, AB, B and BB", *stimulus(), ""]
    lines += cells if cells is not None else ["* C and CB of each copy, for C low and high", *circuit()]
    lines += ["", *measures(), "", ".control", "set num_threads=1", ".endc",
              f".tran {STEP * 1e3:.4g}p {ns(STOP)} 0 {STEP * 1e3:.4g}p", ".end", ""]
    return "\n".join(lines)


# the figures of a run

class BenchError(Exception):
    pass


def row(figure):
    return f"pass_{figure}"


def read_values(path, corners):
    """{(figure, corner): value} from the values.csv of a signoff sim run, which must hold every figure at every
    corner exactly once, measured on the extracted netlists."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError:
        raise BenchError(f"{path}: no figures of the bench {BENCH}; run signoff sim signoff/frill.toml {BENCH}") from None
    if not lines or lines[0] != HEADER:
        raise BenchError(f"{path}:1: not a table of {', '.join(HEADER)}")
    names = {row(figure): figure for figure in figures()}
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise BenchError(f"{path}:{number}: cannot read {','.join(line)[:60]!r}")
        if line[0] not in names:
            continue
        name, corner, text, _, netlist = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} at {corner} is {text!r}, not a number")
        if netlist != "layout":
            raise BenchError(f"{path}:{number}: {name} at {corner} was simulated on the {netlist}, not the extracted netlist")
        if (names[name], corner) in found:
            raise BenchError(f"{path}:{number}: {name} at {corner} is given twice")
        found[names[name], corner] = value
    for figure in figures():
        for corner in corners:
            if (figure, corner) not in found:
                raise BenchError(f"{path}: no value of {row(figure)} at {corner}")
    return found


def result(values, corners):
    """The bench's written result, which the datasheet reads: the run, its limits and every figure by corner."""
    return {"bench": BENCH, "run": f"signoff sim signoff/frill.toml {BENCH}", "deck": f"benches/{DECK.name}",
            "cell": CELL, "slew_ps": round(SLEW * 1e3, 6), "load_ff": round(LOAD * 1e3, 6),
            "limits": {"change_pct": CHANGE_LIMIT, "bounce_pct": BOUNCE_LIMIT},
            "drivers": list(DRIVERS[1:]), "rails": list(RAILS), "corners": list(corners),
            "arcs": [list(arc) for arc in arcs()],
            "figures": {figure: {corner: values[figure, corner] for corner in corners} for figure in figures()}}


def main(argv):
    if not argv:
        DECK.write_text(deck())
        return 0
    if len(argv) != 3 or argv[0] != "--result":
        print(f"usage: {SOURCE} [--result VALUES_CSV OUT_JSON]", file=sys.stderr)
        return 2
    try:
        _, corners = spice.corners()
        names = [corner.name for corner in corners]
        found = result(read_values(argv[1], names), names)
    except (BenchError, spice.SpiceError) as error:
        print(f"benches.pass_inputs: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(json.dumps(found, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
