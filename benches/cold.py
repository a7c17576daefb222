"""Writes benches/cold_CELL.sp: an XOR3 cell through every legal input vector at ss, 1.08 V, -40 C."""

import math
import re
import sys
from pathlib import Path

from benches.pass_inputs import largest, ns
from frill import spice
from frill.char import LOWER, MAX_STEP_NS, SLEWS, UPPER
from frill.layout import CELLS, cdl

FOLDER = Path(__file__).parent
SOURCE = "python -m benches.cold"
XOR3 = ("frill_xor3_dcvspgb_1", "frill_xor3_cpl_1")
BUFFER, INVERTER = "frill_buf_1", "frill_inv_1"

# the cold end of the slow corner, which is benched and not characterised
CORNER = "ss_1p08V_125C"
TEMP = -40
VDD = 1.08

PORTS = ("A", "AB", "B", "BB", "C", "CB", "X", "XB", "VDD", "VSS")
INPUTS = ("a", "b", "c")
OUTPUTS = ("x", "xb")
# q carries A ^ B ^ C and qb its complement, ahead of the output inverters
TREE = ("q", "qb")
DRIVES = ("buf", "xor")

# Gray order, one input at a time, so every vector is reached by an edge and X flips at each one. The walk
# comes back to the first vector, which is then judged after an edge too.
VECTORS = ((0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0), (0, 0, 0))

# A node that an NMOS passes high creeps up in subthreshold long after the edge, so each vector is held for
# a fixed time and judged at its end, 5 ns after the edge as in the restoration check.
WINDOW = 5.0
RAMP = SLEWS[len(SLEWS) // 2] / (UPPER - LOWER)
STEP = min(MAX_STEP_NS, RAMP / 10)
STOP = len(VECTORS) * WINDOW

# limit of the rows (% of VDD): the share of a rail that signoff's logic check calls settled
BAND = 10


class BenchError(Exception):
    pass


def bench(cell):
    return f"cold_{cell}"


def deck_path(cell):
    return FOLDER / f"{bench(cell)}.sp"


def ports(cell, folder=CELLS):
    """The cell's ports in the order of its schematic."""
    try:
        found = cdl.read(Path(folder) / f"{cell}.cdl", cell).ports
    except cdl.SchematicError as error:
        raise BenchError(str(error)) from None
    return found


def xor3_ports(cell, folder=CELLS):
    found = ports(cell, folder)
    if sorted(found) != sorted(PORTS):
        raise BenchError(f"{cell}: ports {' '.join(found)} are not those of an XOR3 ({' '.join(PORTS)})")
    return found


def parity(vector):
    return sum(vector) % 2


def level(node, vector):
    """The logic level that a settled output or tree node holds in a vector."""
    bit = parity(vector)
    return 1 - bit if node.endswith("b") else bit


def end(window):
    return (window + 1) * WINDOW


# the circuit

def place(name, cell, order, nets):
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def stimulus():
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for index, pin in enumerate(INPUTS):
        volts = ["0", "{vdd}"]
        points = [f"0 {volts[VECTORS[0][index]]}"]
        for window in range(1, len(VECTORS)):
            before, after = VECTORS[window - 1][index], VECTORS[window][index]
            if before != after:
                start = window * WINDOW
                points += [f"{ns(start)} {volts[before]}", f"{ns(start + RAMP)} {volts[after]}"]
        lines.append(f"vin_{pin} in_{pin} 0 pwl({' '.join(points)})")
    return lines


def pair_driver(pin, true, complement, order):
    """frill_buf_1 on the true rail and frill_inv_1 on the complement, as on every input of parity9."""
    return [place(f"xbuf_{true}", BUFFER, order[BUFFER], {"A": f"in_{pin}", "X": true, "VDD": "vdd", "VSS": "0"}),
            place(f"xinv_{true}", INVERTER, order[INVERTER], {"A": f"in_{pin}", "Y": complement, "VDD": "vdd",
                                                              "VSS": "0"})]


def circuit(cell, order):
    static = {"A": "lo", "AB": "hi", "B": "lo", "BB": "hi", "C": "lo", "CB": "hi", "VDD": "vdd", "VSS": "0"}
    lines = []
    for drive in DRIVES:
        rails = {}
        if drive == "buf":
            lines.append("* every input from frill_buf_1 and frill_inv_1, as at the first level of parity9")
            for pin in INPUTS:
                rails[pin] = (f"{pin}_buf", f"{pin}b_buf")
                lines += pair_driver(pin, *rails[pin], order)
        else:
            lines.append(f"* every input from the X and XB of another {cell}, as at the root of parity9; each "
                         "driver takes A from frill_buf_1 and frill_inv_1 and holds B and C low")
            for pin in INPUTS:
                rails[pin] = (f"{pin}_xor", f"{pin}b_xor")
                true, complement = f"t{pin}_xor", f"t{pin}b_xor"
                lines += pair_driver(pin, true, complement, order)
                lines.append(place(f"xdrive_{pin}_xor", cell, order[cell],
                                   dict(static, A=true, AB=complement, X=rails[pin][0], XB=rails[pin][1])))
        nets = {"VDD": "vdd", "VSS": "0", "X": f"x_{drive}", "XB": f"xb_{drive}"}
        for pin in INPUTS:
            nets[pin.upper()], nets[pin.upper() + "B"] = rails[pin]
        lines.append(place(f"xdut_{drive}", cell, order[cell], nets))
        # X and XB feed C and CB of a following XOR3, the heaviest load that parity9 puts on an XOR3 output
        lines.append(place(f"xload_{drive}", cell, order[cell],
                           dict(static, C=f"x_{drive}", CB=f"xb_{drive}", X=f"xl_{drive}", XB=f"xbl_{drive}")))
        lines.append("")
    return lines


# measurements

def figures():
    names = [f"{drive}_{output}_pct" for drive in DRIVES for output in OUTPUTS]
    names += [f"{drive}_tree_v" for drive in DRIVES]
    return names + ["temp_c", "supply_v"]


def nested(kind, terms):
    if kind == "max":
        return largest(terms)
    return terms[0] if len(terms) == 1 else f"min({terms[0]}, {nested(kind, terms[1:])})"


def measures():
    lines = ["* temperature and supply of the run", "btemp temp_probe 0 v=temper",
             f".meas tran temp_c find v(temp_probe) at={ns(STOP)}",
             f".meas tran supply_v find v(vdd) at={ns(STOP)}", "", "* outputs and tree nodes at the end of each vector"]
    for window in range(len(VECTORS)):
        for drive in DRIVES:
            for node in OUTPUTS:
                lines.append(f".meas tran {node}_{drive}_{window} find v({node}_{drive}) at={ns(end(window))}")
            high = next(node for node in TREE if level(node, VECTORS[window]))
            lines.append(f".meas tran tree_{drive}_{window} find v(xdut_{drive}.{high}) at={ns(end(window))}")

    lines += ["", "* worst distance of each output from its rail (% of VDD) and the lowest high tree node (V)"]
    for drive in DRIVES:
        for node in OUTPUTS:
            terms = []
            for window, vector in enumerate(VECTORS):
                rail = "-supply_v" if level(node, vector) else ""
                terms.append(f"abs({node}_{drive}_{window}{rail})")
            lines.append(f".meas tran {drive}_{node}_pct param='100/supply_v*{nested('max', terms)}'")
        terms = [f"tree_{drive}_{window}" for window in range(len(VECTORS))]
        lines.append(f".meas tran {drive}_tree_v param='{nested('min', terms)}'")
    return lines


def deck(cell, folder=CELLS):
    order = {cell: xor3_ports(cell, folder)}
    order |= {name: ports(name, folder) for name in (BUFFER, INVERTER)}
    walk = ", ".join("".join(map(str, vector)) for vector in VECTORS)
    lines = [f"Frill bench {bench(cell)}: {cell} through every legal vector at ss, {VDD:g} V, {TEMP} C",
             f"* Generated by `{SOURCE}`; do not edit.",
             f"* ABC walks {walk}, each held {WINDOW:g} ns and judged at its end; input ramps of "
             f"{RAMP * 1e3:.4g} ps into the drivers.", "",
             "* supplies and the ideal inputs of the drivers", *stimulus(), "", *circuit(cell, order),
             *measures(), "", ".control", "set num_threads=1", ".endc",
             f".tran {STEP * 1e3:.4g}p {ns(STOP)} 0 {STEP * 1e3:.4g}p", ".end", ""]
    return "\n".join(lines)


# rows of signoff/frill.toml

ABOUT = {"buf": "every input from frill_buf_1 and frill_inv_1 (first level of parity9)",
         "xor": "every input from another XOR3 of the family (root of parity9)"}


def row(cell, figure):
    return f"{bench(cell)}_{figure}"


def rows(cell):
    name = bench(cell)
    where = (f'corners = ["{CORNER}"]\nat = {{temp = {TEMP}, vdd = {VDD:g}}}\n'
             'reason = "R4: only the cold end of the slow corner is benched, where a two-deep NMOS pass node '
             'is lowest"')
    text = [f"# {cell} through every legal vector at ss, {VDD:g} V, {TEMP} C (benches/{name}.sp)",
            "[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"', ""]
    for figure in figures():
        drive, _, rest = figure.partition("_")
        if figure.endswith("_pct"):
            output = rest.removesuffix("_pct").upper()
            limits = f'unit = "%"\nmax = {BAND}'
            about = f"{output}, {ABOUT[drive]}: worst distance from its rail at the end of a vector (% of VDD)"
        elif figure.endswith("_tree_v"):
            limits = 'unit = "V"\nstretch = true'
            about = f"q or qb, {ABOUT[drive]}: lowest level of the high node at the end of a vector"
        elif figure == "temp_c":
            limits = f'unit = "C"\nmin = {TEMP}\nmax = {TEMP}'
            about = "temperature of the run"
        else:
            limits = f'unit = "V"\nmin = {VDD:g}\nmax = {VDD:g}'
            about = "supply of the run"
        text += ["[[spec]]", f'name = "{row(cell, figure)}"', f'figure = "{name}.{figure}"', limits, where,
                 f'about = "{about}"', ""]
    return "\n".join(text)


# a run of the deck in plain ngspice on the schematics, for a cell that signoff does not hold yet

def subcircuits(names, folder=CELLS):
    """The schematics as ngspice reads them: the kit's devices are subcircuits, so M cards become X cards."""
    text = []
    for name in names:
        try:
            circuit = cdl.read(Path(folder) / f"{name}.cdl", name)
        except cdl.SchematicError as error:
            raise BenchError(str(error)) from None
        text.append(f".subckt {name} {' '.join(circuit.ports)}")
        for device in circuit.devices.values():
            text.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                        f"w={device.w:g}u l={device.l:g}u ng={device.fingers}")
        text.append(".ends")
    return text


def plain_deck(cell, kit, process, folder=CELLS):
    title, _, body = deck(cell, folder).partition("\n")
    header = [title, f".lib {kit.ngspice / 'models' / spice.MODELS} mos_{process}", f".temp {TEMP}",
              f".param vdd={VDD:g}", *subcircuits((BUFFER, INVERTER, cell), folder)]
    return "\n".join(header) + "\n" + body


def read_figures(text, names):
    """{figure: value} from ngspice's printed measures, each given once and a finite number."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{name} is {value!r}, not a number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value of {', '.join(missing)}")
    return found


def plain(cell, folder):
    """The figures of the deck run in plain ngspice on the schematics at the cold point."""
    corner, kit = spice.corner(CORNER)
    if (corner.process, corner.vdd) != ("ss", VDD):
        raise BenchError(f"{CORNER} is {corner.process} at {corner.vdd:g} V, not ss at {VDD:g} V")
    run = spice.run(bench(cell), folder, plain_deck(cell, kit, corner.process), kit)
    return read_figures((run / "ngspice.log").read_text(errors="replace"), figures())


def main(argv):
    usage = f"usage: {SOURCE} [--rows CELL | --plain CELL FOLDER]"
    try:
        if not argv:
            for cell in XOR3:
                deck_path(cell).write_text(deck(cell))
            return 0
        if argv[0] == "--rows" and len(argv) == 2:
            xor3_ports(argv[1])
            print(rows(argv[1]), end="")
            return 0
        if argv[0] == "--plain" and len(argv) == 3:
            for figure, value in plain(argv[1], argv[2]).items():
                print(f"{figure} = {value:.6g}")
            return 0
    except (BenchError, spice.SpiceError) as error:
        print(f"benches.cold: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
