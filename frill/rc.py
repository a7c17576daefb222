"""Wiring resistance of every cell net from its layout, and the delay that the worst net adds."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from frill import char, provenance, rules, spice, tech
from frill.cells import SUPPLIES
from frill.char import CharError

ROOT = rules.ROOT
GDS = ROOT / "build" / "gds"
EXTRACTED = char.EXTRACTED
LEF = ROOT / "build" / "lef"
PENDING = ROOT / "signoff" / "pending"
SOURCE = "python -m frill.rc"

# the kit's interconnect technology file, typical corner
INTERCONNECT = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
CONDUCTORS = ("GatPoly", "Metal1")
CUTS = {"GatPoly": "Cont", "Activ": "ContIntActiv"}

# the arcs check of signoff holds a table to 5% or 2 ps of its own run
TOLERANCE_SHARE = 0.05
TOLERANCE_PS = 2.0
MISS = "rc:added_delay"

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class WiringError(Exception):
    pass


# kit values

@dataclass(frozen=True)
class Resistances:
    path: Path
    sheet: dict      # layer -> ohm per square
    contact: dict    # layer below the cut -> ohm per cut


def resistances(kit_name, path=None):
    """Sheet resistance of GatPoly and Metal1 and the resistance of a contact to each of GatPoly and Activ."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise WiringError("PDK_ROOT is not set, so the kit's sheet resistances cannot be read")
        path = Path(root) / kit_name / INTERCONNECT
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the kit's interconnect file ({error.strerror})") from None
    found = {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        found[kind, name] = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))

    def value(kind, name, key):
        try:
            number = float(found[kind, name][key])
        except KeyError:
            raise WiringError(f"{path}: no {key} for {kind} {name}") from None
        except ValueError:
            raise WiringError(f"{path}: {kind} {name} has {key}={found[kind, name][key]}, not a number") from None
        if number <= 0:
            raise WiringError(f"{path}: {kind} {name} has {key}={number:g}")
        return number

    sheet = {layer: value("CONDUCTOR", layer, "RPSQ") for layer in CONDUCTORS}
    contact = {}
    for below, cut in CUTS.items():
        if found.get(("VIA", cut), {}).get("FROM") != below:
            raise WiringError(f"{path}: VIA {cut} does not run from {below}")
        contact[below] = value("VIA", cut, "RPV")
    return Resistances(path, sheet, contact)


# the extracted netlist

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALES.get(match[2], 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    words: list = field(default_factory=list)   # the rest of the line, as written
    value: float = 0.0


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    devices: list
    capacitors: list
    others: list

    def capacitance(self, net):
        """Farads of every capacitor with one end on the net."""
        return sum(element.value for element in self.capacitors if net in element.nodes)

    @property
    def nets(self):
        found = set(self.ports)
        for element in self.devices + self.capacitors + self.others:
            found.update(element.nodes)
        return found


def read_netlist(path, cell):
    """The flat subcircuit that signoff extract writes: MOS devices, capacitors and resistors."""
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError:
        raise WiringError(f"{path}: no extracted netlist; run signoff extract first") from None
    lines = []
    for line_number, text in enumerate(raw, 1):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{line_number}: a continuation with no line before it")
            lines[-1][1].extend([words[0][1:]] if len(words[0]) > 1 else [])
            lines[-1][1].extend(words[1:])
            continue
        lines.append((line_number, words))

    ports, devices, capacitors, others, ended = None, [], [], [], False
    for line_number, words in lines:
        head = words[0].lower()
        where = f"{path}:{line_number}"
        if ended:
            raise WiringError(f"{where}: a line after .ends")
        if head == ".subckt":
            if ports is not None:
                raise WiringError(f"{where}: a second .subckt")
            if words[1:2] != [cell]:
                raise WiringError(f"{where}: the subcircuit is {' '.join(words[1:2])}, not {cell}")
            ports = words[2:]
            continue
        if ports is None:
            raise WiringError(f"{where}: {words[0]} before .subckt {cell}")
        if head == ".ends":
            ended = True
            continue
        try:
            if head.startswith("x") and len(words) >= 6 and words[5] in MODELS:
                devices.append(Element(words[0], words[1:5], words[5], words[6:]))
            elif head.startswith("c") and len(words) == 4:
                capacitors.append(Element(words[0], words[1:3], value=number(words[3])))
            elif head.startswith("r") and len(words) == 4:
                others.append(Element(words[0], words[1:3], value=number(words[3])))
            else:
                raise ValueError(words[0])
        except ValueError:
            raise WiringError(f"{where}: cannot read {' '.join(words)[:60]!r}") from None
    if ports is None:
        raise WiringError(f"{path}: no .subckt {cell}")
    if not ended:
        raise WiringError(f"{path}: no .ends, the netlist is cut short")
    return Netlist(path, cell, ports, devices, capacitors, others)


def parameter(device, key):
    for word in device.words:
        name, _, text = word.partition("=")
        if name.lower() == key:
            try:
                return number(text)
            except ValueError:
                break
    raise WiringError(f"device {device.name} has no number {key}=")


# the layout

@dataclass
class Wiring:
    cell: str
    name: str          # the layout's own name: a label, or $N
    squares: dict      # layer -> squares
    cuts: dict         # layer below -> contacts
    where: tuple       # um, the centre of the box of its first drawn layer


def squares(region):
    """An upper bound on the squares of any path through the region, apart from current crowding
    where a narrow wire enters a wide pad.

    The merged shape is cut into rectangles three ways (KLayout's convex decomposition with no
    preference, in horizontal and in vertical bands), and each rectangle counts its long side over
    its short side, as if every piece lay in series. Each way is an upper bound, so the least of the
    three is kept.
    """
    merged = region.merged()
    if merged.is_empty():
        return 0.0
    counts = []
    for mode in (db.Polygon.PO_any, db.Polygon.PO_horizontal, db.Polygon.PO_vertical):
        total = 0.0
        for piece in merged.decompose_convex_to_region(mode).each():
            box = piece.bbox()
            if not piece.is_box():
                raise WiringError(f"a piece at {box.center()} is not a rectangle, so its squares cannot be counted")
            total += max(box.width(), box.height()) / min(box.width(), box.height())
        counts.append(total)
    return min(counts)


@dataclass
class Extraction:
    layout: db.Layout
    extractor: db.LayoutToNetlist
    netlist: db.Netlist
    circuit: db.Circuit
    nets: dict         # name -> (KLayout net, Wiring)
    bare: list         # um, the centre of each source or drain piece that has no contact


def extract(path, cell, template):
    """Nets of GatPoly, Cont, Metal1 and diffusion in the cell's GDS, with its MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no GDS of {cell}; run make layout first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise WiringError(f"{path}: no cell {cell}")

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1

    def layer(name):
        return extractor.make_layer(layout.layer(*tech.layer(template, name)), name)

    activ, poly, cut, metal1, implant = (layer(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD"))
    labels = extractor.make_text_layer(layout.layer(*tech.layer(template, "Metal1.text")), "labels")
    diffusion = activ - poly
    gate = activ & poly
    dbu = layout.dbu
    bare = [(round(piece.bbox().center().x * dbu, 3), round(piece.bbox().center().y * dbu, 3))
            for piece in diffusion.merged().not_interacting(cut).each()]
    pgate, ngate = gate & implant, gate - implant
    for name, region in (("diffusion", diffusion), ("pgate", pgate), ("ngate", ngate)):
        extractor.register(region, name)
    for model, gates in (("sg13_lv_pmos", pgate), ("sg13_lv_nmos", ngate)):
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(model), {"SD": diffusion, "G": gates, "P": poly})
    for first, second in ((diffusion, cut), (poly, cut), (cut, metal1)):
        extractor.connect(first, second)
    for conductor in (diffusion, poly, cut, metal1):
        extractor.connect(conductor)
    extractor.connect(metal1, labels)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise WiringError(f"{path}: KLayout found no circuit {cell}")
    nets = {}
    for net in circuit.each_net():
        shapes = {name: extractor.shapes_of_net(net, region, True)
                  for name, region in (("GatPoly", poly), ("Metal1", metal1), ("Activ", diffusion), ("Cont", cut))}
        occupied = [region for region in shapes.values() if not region.is_empty()]
        if not occupied:
            continue
        centre = occupied[0].bbox().center()
        where = (round(centre.x * dbu, 3), round(centre.y * dbu, 3))
        try:
            counted = {name: squares(shapes[name]) for name in CONDUCTORS}
        except WiringError as error:
            raise WiringError(f"{path}: net {net.expanded_name()} of {cell}: {error}") from None
        cuts = {below: shapes["Cont"].interacting(shapes[below]).count() for below in CUTS}
        if net.expanded_name() in nets:
            raise WiringError(f"{path}: two nets of {cell} are named {net.expanded_name()}, at "
                              f"{nets[net.expanded_name()][1].where} and {where} um")
        nets[net.expanded_name()] = (net, Wiring(cell, net.expanded_name(), counted, cuts, where))
    # the netlist belongs to the extractor and the extractor reads the layout, so all three are kept
    return Extraction(layout, extractor, netlist, circuit, nets, bare)


# layout nets to extracted nets

def schematic_of(netlist, layout_netlist):
    """The extracted netlist as a KLayout netlist of three-terminal MOS devices, for the comparer."""
    result = db.Netlist()
    classes = {}
    for model in sorted(MODELS):
        found = layout_netlist.device_class_by_name(model)
        if found is None:
            found = db.DeviceClassMOS3Transistor()
            found.name = model
            layout_netlist.add(found)
        mine = db.DeviceClassMOS3Transistor()
        mine.name = model
        result.add(mine)
        for each in (found, mine):
            each.equal_parameters = (db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_W, 0.0, 0.01)
                                     + db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_L, 0.0, 0.01))
        classes[model] = mine
    circuit = db.Circuit()
    circuit.name = netlist.cell
    result.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in netlist.ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    for element in netlist.devices:
        device = circuit.create_device(classes[element.model], element.name)
        for terminal, node in zip(("D", "G", "S"), element.nodes[:3]):
            device.connect_terminal(terminal, net(node))
        device.set_parameter("W", parameter(element, "w") * 1e6)
        device.set_parameter("L", parameter(element, "l") * 1e6)
    result.combine_devices()
    return result, circuit


def match(netlist, extraction):
    """{layout net name: extracted net name}; every layout net must find its net."""
    layout_netlist, layout_circuit, layout_nets = extraction.netlist, extraction.circuit, extraction.nets
    schematic, circuit = schematic_of(netlist, layout_netlist)
    for port in netlist.ports:
        if port in layout_nets:
            pin = layout_circuit.create_pin(port)
            layout_circuit.connect_pin(pin, layout_nets[port][0])
    layout_netlist.combine_devices()
    comparer = db.NetlistComparer()
    for port in netlist.ports:
        if port in layout_nets:
            comparer.same_nets(layout_circuit, circuit, layout_nets[port][0], circuit.net_by_name(port))
    crossing = db.NetlistCrossReference()
    comparer.compare(layout_netlist, schematic, crossing)
    pairs = {}
    for circuits in crossing.each_circuit_pair():
        for pair in crossing.each_net_pair(circuits):
            first, second = pair.first(), pair.second()
            if first is not None and second is not None and pair.status().to_s() in ("Match", "MatchWithWarning"):
                pairs[first.expanded_name()] = second.name
    found = {}
    for name, (_, wiring) in layout_nets.items():
        if name not in pairs:
            raise WiringError(f"{netlist.cell}: the layout net {name} at {wiring.where} um has no net in {netlist.path}")
        found[name] = pairs[name]
    return found


# per net

@dataclass
class Row:
    cell: str
    net: str           # the extracted netlist's name
    kind: str          # supply or signal
    squares: dict
    cuts: dict
    ohms: float
    farads: float

    @property
    def picoseconds(self):
        return self.ohms * self.farads * 1e12


def ohms(wiring, kit):
    return (sum(wiring.squares[layer] * kit.sheet[layer] for layer in CONDUCTORS)
            + sum(wiring.cuts[below] * kit.contact[below] for below in CUTS))


def measure(cell, gds, netlist_path, template, kit):
    """One row per layout net of the cell, with the capacitance of its extracted net, and the
    diffusion pieces that have no contact."""
    netlist = read_netlist(netlist_path, cell)
    extraction = extract(gds, cell, template)
    names = match(netlist, extraction)
    rows = []
    for name, (_, wiring) in extraction.nets.items():
        net = names[name]
        kind = "supply" if net in SUPPLIES else "signal"
        rows.append(Row(cell, net, kind, wiring.squares, wiring.cuts, ohms(wiring, kit), netlist.capacitance(net)))
    return sorted(rows, key=lambda row: (row.kind, row.net)), extraction.bare


def worst(rows):
    """The signal net of greatest R*C; the first of equals."""
    signals = [row for row in rows if row.kind == "signal"]
    if not signals:
        raise WiringError("no signal net to judge")
    best = signals[0]
    for row in signals[1:]:
        if row.picoseconds > best.picoseconds:
            best = row
    return best


# the worst net as a resistor

@dataclass(frozen=True)
class Split:
    text: str
    near: str
    far: str
    moved: tuple     # elements whose ends on the net went to the new node


def split(netlist, net, inputs, outputs, resistance):
    """A copy of the netlist with the net cut in two and the resistor between.

    An input pin's net keeps the pin on the near side, and every device end and capacitor goes to
    the far side. Any other net keeps its sources and drains on the near side, and gates, an
    output pin and every capacitor go to the far side, so that all of the wiring capacitance
    sits beyond the resistor.
    """
    if net not in netlist.nets:
        raise WiringError(f"{netlist.path}: no net {net}")
    taken = netlist.nets
    fresh = f"{net}_rc"
    while fresh in taken:
        fresh += "_"
    moved, devices = [], []
    if net in inputs:
        near, far = net, fresh
        for element in netlist.devices:
            nodes = [far if node == net else node for node in element.nodes]
            if nodes != element.nodes:
                moved.append(element.name)
            devices.append(Element(element.name, nodes, element.model, element.words))
    else:
        # the port name must stay on the pin, so an output's drivers move to the new node instead
        port = net in outputs
        near, far = (fresh, net) if port else (net, fresh)
        gates = 0
        for element in netlist.devices:
            nodes = list(element.nodes)
            for index, node in enumerate(nodes):
                if node != net:
                    continue
                if index == 1:
                    gates += 1
                    nodes[index] = far
                else:
                    nodes[index] = near
            if nodes != element.nodes:
                moved.append(element.name)
            devices.append(Element(element.name, nodes, element.model, element.words))
        if not gates and not port:
            raise WiringError(f"{netlist.cell}: net {net} drives no gate and no output pin, so it has no far side")
    capacitors = [Element(element.name, [far if node == net else node for node in element.nodes], value=element.value)
                  for element in netlist.capacitors]
    moved += [element.name for element in netlist.capacitors if net in element.nodes]
    lines = [f"* {netlist.cell}, extracted by Magic, with {resistance:.1f} ohm of wiring on {net} ({SOURCE})",
             f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    lines += [f"{element.name} {' '.join(element.nodes)} {element.model} {' '.join(element.words)}".rstrip()
              for element in devices]
    lines += [f"{element.name} {' '.join(element.nodes)} {element.value:.6g}" for element in capacitors]
    lines += [f"{element.name} {' '.join(element.nodes)} {element.value:.6g}" for element in netlist.others]
    lines += [f"Rwiring {near} {far} {resistance:.6g}", f".ends {netlist.cell}", ""]
    return Split("\n".join(lines), near, far, tuple(moved))


@dataclass(frozen=True)
class Arc:
    group: tuple
    output: str
    rising: bool
    plain: float     # ps
    wired: float

    @property
    def added(self):
        return self.wired - self.plain

    @property
    def share(self):
        return self.added / self.plain

    @property
    def limit(self):
        return max(TOLERANCE_PS, TOLERANCE_SHARE * self.plain)

    @property
    def passed(self):
        return self.added <= self.limit


def delays(cell, edges):
    """{(output, rising): ps}, the slowest side state, as the Liberty tables take it."""
    found = {}
    for output in cell.outputs:
        for up in (True, False):
            chosen = [edge.delays[output] for edge in edges if edge.rising.get(output) is up]
            if not chosen:
                raise WiringError(f"{cell.name}: {output} never {'rises' if up else 'falls'} in the run")
            found[output, up] = max(chosen) * 1e12
    return found


def typical(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if not found:
        raise WiringError("the locked limits have no tt corner")
    return found[0]


def simulate(cell, corner, netlists, kit, build, jobs=1):
    """Arcs of every input group at the middle table point, on the plain and the wired netlist."""
    slew, load = char.SLEWS[len(char.SLEWS) // 2], char.LOADS[len(char.LOADS) // 2]
    points = [char.Point(cell.name, corner, group, slew, load) for group in cell.groups]
    runs = [(variant, point) for variant in ("plain", "wired") for point in points]

    def one(run):
        variant, point = run
        return char.simulate(cell, point, kit, Path(build) / variant, netlists[variant])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    arcs = []
    for point in points:
        plain, wired = delays(cell, results["plain", point]), delays(cell, results["wired", point])
        for output, up in plain:
            arcs.append(Arc(point.group, output, up, plain[output, up], wired[output, up]))
    return arcs


# the pending list

def listed(path=PENDING, key=MISS):
    """The reason of a row of the pending list, or None."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the pending list ({error.strerror})") from None
    for line in lines:
        words = line.split(maxsplit=1)
        if words and words[0] == key:
            return words[1] if len(words) > 1 else ""
    return None


def verdict(arcs, pending=PENDING):
    """(passed, text); a failing limit passes only as a row of the pending list."""
    closest = max(arcs, key=lambda arc: arc.added - arc.limit)
    row = listed(pending)
    pending = Path(pending).resolve()
    if ROOT in pending.parents:
        pending = pending.relative_to(ROOT)
    met = all(arc.passed for arc in arcs)
    figure = (f"least margin on {'/'.join(closest.group)} to {closest.output} {'rise' if closest.rising else 'fall'}, "
              f"{closest.added:.2f} ps ({closest.share * 100:.1f}%) added against a limit of {closest.limit:.2f} ps")
    if met and row is not None:
        return False, f"FAIL {figure}, but {pending} still lists {MISS}; remove the row"
    if met:
        return True, f"PASS {figure}"
    if row is not None:
        return True, f"MISS {figure}, listed in {pending} as {MISS}"
    return False, f"FAIL {figure}"


# the report

def diffusion(bare):
    if not any(bare.values()):
        return ("Diffusion resistance is left out. Every source and drain piece of these cells has a contact of its "
                "own, so no net runs from one device to another in diffusion.")
    where = "; ".join(f"`{cell}` at {', '.join(f'({x:g}, {y:g})' for x, y in points)} um"
                      for cell, points in bare.items() if points)
    return (f"Diffusion resistance is left out. These source and drain pieces have no contact, so the diffusion "
            f"between their devices is missing from R: {where}.")


def report(rows, bare, chosen, from_pin, arcs, kit, corner, outcome, version):
    slew, load = char.SLEWS[len(char.SLEWS) // 2], char.LOADS[len(char.LOADS) // 2]
    lines = [f"<!-- Generated by `{SOURCE}` from the cell GDS, the netlists of signoff extract and {version}; "
             "do not edit. -->",
             "# Wiring resistance", "",
             "The netlists that characterisation and signoff simulate hold wiring capacitance and no wiring "
             "resistance, because the resistance extraction of `signoff extract` fails on our tapless cells "
             "(`rc:extraction` in `signoff/pending`). This report bounds that resistance from the layout and "
             "simulates the worst net with it.", "",
             "A net is its GatPoly, Metal1 and diffusion joined through Cont, as KLayout connects them in the cell "
             "GDS. Its resistance is the GatPoly and Metal1 squares times the sheet resistance, plus every contact "
             "on the net in series. Squares are counted by cutting the merged net into rectangles and adding the "
             "long side over the short side of each, so corners count a whole square and branches count as if in "
             "series. The figure is an upper bound on any one path, except for current crowding where a narrow "
             "wire enters a wide pad. The capacitance is the sum of the wiring capacitors on the same net of the "
             "extracted netlist, coupling included, and device capacitance is not in it.", "",
             diffusion(bare), "",
             f"The values below are read from `{INTERCONNECT.as_posix()}` of the kit.", "",
             "| Layer | Resistance |", "| --- | --- |"]
    for layer in CONDUCTORS:
        lines.append(f"| {layer} | {kit.sheet[layer]:g} ohm per square |")
    for below, cut in CUTS.items():
        lines.append(f"| {cut} to {below} | {kit.contact[below]:g} ohm per contact |")
    lines += ["", "## Nets", "",
              "| Cell | Net | Kind | GatPoly (sq) | Metal1 (sq) | Contacts | R (ohm) | C (fF) | R*C (ps) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        contacts = sum(row.cuts.values())
        lines.append(f"| `{row.cell}` | {row.net} | {row.kind} | {row.squares['GatPoly']:.1f} | "
                     f"{row.squares['Metal1']:.1f} | {contacts} | {row.ohms:.1f} | {row.farads * 1e15:.3f} | "
                     f"{row.picoseconds:.3f} |")
    side = {True: "the pin on the near side and every device end on the far side",
            False: "the sources and drains on the near side, and the gates and any output pin on the far side"}
    lines += ["", "## Worst net in simulation", "",
              f"The signal net of greatest R*C is {chosen.net} of `{chosen.cell}` ({chosen.picoseconds:.3f} ps). "
              f"A copy of its extracted netlist cuts that net in two and puts {chosen.ohms:.1f} ohm between the "
              f"halves, with {side[from_pin]}. Every wiring capacitor of the net is moved to the far side. Both "
              f"netlists run in ngspice on the kit's models at {corner.name} ({corner.process}, {corner.vdd:g} V, "
              f"{corner.temp:g} C) through the characterisation's own transients, each edge in every side state "
              f"from the DC point of the state before it, at the middle table point (input slew {slew * 1e3:g} ps, "
              f"load {load * 1e3:g} fF), and each delay is the slowest side state's. The limit is the tolerance of the arcs check of `signoff run`, {TOLERANCE_SHARE * 100:g}% or "
              f"{TOLERANCE_PS:g} ps, whichever is larger, because the Liberty leaves wiring resistance out.", "",
              "| Input | Output | Edge | Without (ps) | With (ps) | Added (ps) | Added (%) | Limit (ps) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for arc in arcs:
        lines.append(f"| {'/'.join(arc.group)} | {arc.output} | {'rise' if arc.rising else 'fall'} | "
                     f"{arc.plain:.2f} | {arc.wired:.2f} | {arc.added:.2f} | {arc.share * 100:.2f} | {arc.limit:.2f} |")
    lines += ["", f"Result: {outcome}.", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog=SOURCE)
    parser.add_argument("out")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--lef", default=str(LEF))
    parser.add_argument("--build", default=str(ROOT / "build" / "rc"))
    parser.add_argument("--pending", default=str(PENDING))
    options = parser.parse_args(argv)
    # ngspice runs in a folder of its own, so every path it includes must be absolute
    gds, extracted, build = (Path(folder).resolve() for folder in (options.gds, options.extracted, options.build))

    template = rules.load()
    kit_name, corners = spice.corners()
    corner = typical(corners)
    simulator = spice.kit(kit_name, [corner])
    kit = resistances(kit_name)
    version = provenance.ngspice_version()

    rows, bare = [], {}
    for name in options.cells:
        found, bare[name] = measure(name, gds / f"{name}.gds", extracted / f"{name}.spice", template, kit)
        rows += found
    chosen = worst(rows)
    cell = char.describe(chosen.cell, template, options.lef)
    netlist = read_netlist(extracted / f"{chosen.cell}.spice", chosen.cell)
    cut = split(netlist, chosen.net, cell.inputs, cell.outputs, chosen.ohms)
    wired = build / "wired"
    wired.mkdir(parents=True, exist_ok=True)
    (wired / f"{chosen.cell}.spice").write_text(cut.text)
    arcs = simulate(cell, corner, {"plain": extracted, "wired": wired}, simulator, build / "runs", options.jobs)
    passed, outcome = verdict(arcs, options.pending)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "rc.md").write_text(report(rows, bare, chosen, chosen.net in cell.inputs, arcs, kit, corner, outcome, version))
    for row in sorted(rows, key=lambda row: -row.picoseconds)[:3]:
        print(f"frill.rc: {row.cell} {row.net}: {row.ohms:.1f} ohm, {row.farads * 1e15:.3f} fF, "
              f"{row.picoseconds:.3f} ps")
    print(f"frill.rc: {chosen.cell} {chosen.net} with {chosen.ohms:.1f} ohm: {outcome}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (WiringError, CharError, spice.SpiceError, rules.RuleTableError, provenance.ProvenanceError) as error:
        print(f"frill.rc: {error}", file=sys.stderr)
        sys.exit(1)
