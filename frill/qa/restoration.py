"""Level restoration: every net of a cell settled at switch level in every legal vector and every state that
its storage loops can hold, and judged by the channels that hold it."""

from dataclasses import dataclass, field
from itertools import product

import networkx

from frill import rules
from frill.qa import Finding, QAError, netlist

DECK = "restoration"
REQUIRED = rules.PROFILE
HIGH, LOW = 1, 0
# passes of the fixed point per net, at most
SETTLE_PASSES = 4
# storage nets tried at both levels in one vector, at most, so a vector is judged in at most 2**10 states
STORAGE_NETS = 10


def supplies(template):
    """{pin: HIGH or LOW} of the profile's supply pins."""
    power, _ = rules.supplies(template)
    return {name: HIGH if high else LOW for name, high in power.items()}


def graph(devices, polarity):
    """Nets as nodes, each MOS channel an edge keyed by its device, with its type and gate net."""
    found = networkx.MultiGraph()
    for device in devices:
        found.add_edge(device.drain, device.source, key=device.name, kind="p" if polarity[device.model] else "n",
                       gate=device.gate, device=device)
    return found


def directions(cell, supply, body):
    """({port: 'I', 'O' or 'B'}, {port: the *.PININFO direction that the profile overrode}). The profile's
    supplies and body pins are 'B' whatever *.PININFO says. Other ports take the line's direction, or,
    where it gives none, a port that meets only gates is an input and one that a supply drives through a
    single channel an output."""
    found, overridden = {}, {}
    for port in cell.ports:
        given = cell.directions.get(port)
        if port in supply or port in body:
            found[port] = "B"
            if given not in (None, "B"):
                overridden[port] = given
            continue
        if given:
            found[port] = given
            continue
        terminals = [device for device in cell.devices if port in (device.drain, device.source)]
        gates = [device for device in cell.devices if device.gate == port]
        if gates and not terminals:
            found[port] = "I"
        elif any({device.drain, device.source} - {port} <= set(supply) for device in terminals):
            found[port] = "O"
        else:
            raise QAError(f"{cell.path}: the direction of {port} in {cell.name} is unknown; give a *.PININFO line")
    return found, overridden


def vectors(inputs_, pairs):
    """Every legal vector: each listed pair complementary, every other input free."""
    groups = [pair for pair in pairs if all(pin in inputs_ for pin in pair)]
    grouped = {pin for pair in groups for pin in pair}
    groups += [(pin,) for pin in inputs_ if pin not in grouped]
    choices = [[(HIGH, LOW), (LOW, HIGH)] if len(group) == 2 else [(LOW,), (HIGH,)] for group in groups]
    for picked in product(*choices):
        yield {pin: value for group, values in zip(groups, picked) for pin, value in zip(group, values)}


def conducts(kind, level):
    return level == (HIGH if kind == "n" else LOW)


def neighbours(network):
    """{net: [(other net, type, gate)]} of every channel, made once per graph, because the graph's own
    views cost most of the deck's time."""
    found = network.graph.get("neighbours")
    if found is None:
        found = {net: [(other, data["kind"], data["gate"]) for _, other, data in network.edges(net, data=True)]
                 for net in network}
        network.graph["neighbours"] = found
    return found


def reach(network, sources, kinds, levels):
    """{net: set of source levels} over the channels of the given kinds that the levels turn on, never
    through another source."""
    found, channels = {}, neighbours(network)
    for source, level in sources.items():
        if source not in channels:
            continue
        seen, queue = {source}, [source]
        while queue:
            net = queue.pop()
            for other, kind, gate in channels[net]:
                if other in seen or kind not in kinds or not conducts(kind, levels.get(gate)):
                    continue
                seen.add(other)
                found.setdefault(other, set()).add(level)
                if other not in sources:
                    queue.append(other)
    return found


def step(network, sources, tried, levels):
    """One pass of the fixed point: (levels, source levels that each net reaches). A tried level holds
    only where no conducting channel reaches the net."""
    anything = reach(network, sources, "np", levels)
    settled = dict(sources)
    settled.update((net, level) for net, level in tried.items() if net not in anything)
    for net, found in anything.items():
        if net not in sources and len(found) == 1:
            settled[net] = next(iter(found))
    return settled, anything


def settle(network, sources, limit, tried=None):
    """(levels, any, pmos, nmos): every net settled to a fixed point, or None where it never comes; a
    channel whose gate is undecided is off. The three maps give the source levels each net reaches over
    all channels, PMOS only and NMOS only. Tried levels start the nets that they name."""
    tried = tried or {}
    levels = dict(sources) | tried
    for _ in range(limit):
        settled, anything = step(network, sources, tried, levels)
        if settled == levels:
            break
        levels = settled
    else:
        return None
    return levels, anything, reach(network, sources, "p", levels), reach(network, sources, "n", levels)


def wobbling(network, sources, limit):
    """Nets whose level still changes after the passes that settle allows."""
    levels = dict(sources)
    for _ in range(limit):
        levels, _ = step(network, sources, {}, levels)
    after, _ = step(network, sources, {}, levels)
    return {net for net in set(levels) | set(after) if levels.get(net) != after.get(net)}


def ranks(network, sources, gates):
    """{net: rank}: a net ranks after every net that gates a channel of its channel-connected group, and
    the nets of one storage loop share a rank. Ties go by the smallest name, so the netlist's order
    changes nothing."""
    inner = networkx.Graph()
    inner.add_nodes_from(net for net in network if net not in sources)
    inner.add_edges_from((first, second) for first, second in network.edges() if inner.has_node(first)
                         and inner.has_node(second))
    group = {net: component for component in networkx.connected_components(inner) for net in component}
    depends = networkx.DiGraph()
    depends.add_nodes_from(set(network) | set(gates))
    for first, second, gate in network.edges(data="gate"):
        for net in (first, second):
            depends.add_edges_from((gate, other) for other in group.get(net, ()))
    condensed = networkx.condensation(depends)
    order = networkx.lexicographical_topological_sort(condensed, key=lambda node: min(condensed.nodes[node]["members"]))
    return {net: rank for rank, node in enumerate(order) for net in condensed.nodes[node]["members"]}


@dataclass
class State:
    tried: dict             # net: the level it was started at
    settled: tuple          # what settle gives
    failed: frozenset       # nets of a loop that holds neither level


def states(network, sources, limit, gating, rank, where):
    """(plain settle, [State]): the vector's own fixed point, and every state that its storage loops
    can hold. The nets that gate a device and have no level are tried at low and then high, upstream
    first; a tried level that the cell drives the other way is no state. Where neither level holds, the
    net is left undecided and the search goes on without it. None when the vector itself never settles."""
    def explore(tried, failed):
        settled = settle(network, sources, limit, tried) if tried else plain
        if settled is None:
            return None
        levels, anything = settled[0], settled[1]
        if any(levels.get(net, level) != level for net, level in tried.items()):
            return None
        open_ = [net for net in gating if net not in anything and net not in tried and net not in failed]
        if not open_:
            return [State(tried, settled, failed)]
        net = min(open_, key=lambda net: (rank[net], net))
        if len(tried) == STORAGE_NETS:
            raise QAError(f"{where} leaves more than {STORAGE_NETS} storage nets without a level, and the deck "
                          f"tries at most {STORAGE_NETS} in one vector ({', '.join(sorted(tried))} and {net})")
        found = []
        for level in (LOW, HIGH):
            found += explore(tried | {net: level}, failed) or []
        return found or explore(tried, failed | {net})

    plain = settle(network, sources, limit)
    if plain is None:
        return None, []
    return plain, explore({}, frozenset())


def diode(net, level, devices, polarity, sources):
    """Whether a diode-connected device holds the net at the level: an NMOS whose gate and one end are
    the net and whose other end is low, or such a PMOS to a high. Off at the level, it turns on as soon
    as the net leaves it, as in the kit's tie cells."""
    for device in devices:
        if device.gate != net or net not in (device.drain, device.source):
            continue
        other = device.source if device.drain == net else device.drain
        if sources.get(other) == level and polarity[device.model] == (level == HIGH):
            return True
    return False


def show(vector):
    return " ".join(f"{pin}={value}" for pin, value in vector.items()) or "no input"


def shown(vector, state):
    tried = ", ".join(f"{net} tried at {level}" for net, level in sorted(state.tried.items()))
    if not tried:
        return show(vector)
    return f"{show(vector)}, {tried}" if vector else tried


def finding(rule, cell, net, text):
    found = Finding(rule, cell, 0.0, 0.0, None, None, "", text)
    found.pin = net
    return found


def restorer(net, network, supply, polarity, devices):
    """What holds a net that an NMOS pass device drives at full swing, or None."""
    power = {name for name, level in supply.items() if level == HIGH}
    ground = {name for name, level in supply.items() if level == LOW}
    pullups = [device for device in devices if polarity[device.model] and net in (device.drain, device.source)
               and ({device.drain, device.source} - {net}) <= power]
    pmos_pass = [device for device in devices if polarity[device.model] and net in (device.drain, device.source)
                 and not ({device.drain, device.source} - {net}) <= power]
    nmos_pass = [device for device in devices if not polarity[device.model] and net in (device.drain, device.source)
                 and not ({device.drain, device.source} - {net}) <= ground]
    # a PMOS pass device beside the NMOS ones: a transmission gate, or the PMOS half of a DPL tree
    if pmos_pass and nmos_pass:
        return "parallel PMOS pass device"
    for device in pullups:
        gate = device.gate
        if any(polarity[other.model] and other.gate == net and gate in (other.drain, other.source)
               and ({other.drain, other.source} - {gate}) <= power for other in devices):
            if any(not polarity[other.model] and other.gate == net and gate in (other.drain, other.source)
                   and ({other.drain, other.source} - {gate}) <= ground for other in devices):
                return "feedback PMOS from an inverter"
            return "cross-coupled PMOS pair"
    if pullups and all(device.gate in supply or device.gate in network.graph.get("inputs", ())
                       for device in pullups):
        return "static pull-up"
    if pullups:
        return "unknown"
    return None


@dataclass
class Coverage:
    """How far a cell was judged: its vectors, the states that trying levels gave, and what is left."""
    cell: str
    vectors: int = 0
    states: int = 0
    tried_vectors: int = 0
    stored: set = field(default_factory=set)        # settled only by trying levels
    charge: set = field(default_factory=set)        # held only as charge in some state
    undecided: set = field(default_factory=set)
    undecided_vectors: list = field(default_factory=list)
    idle: set = field(default_factory=set)          # float in some state, gate nothing, no output

    def record(self):
        return {"cell": self.cell, "vectors": self.vectors, "states": self.states,
                "vectors_tried": self.tried_vectors, "settled_by_trying": sorted(self.stored),
                "held_as_charge": sorted(self.charge), "undecided": sorted(self.undecided),
                "undecided_vectors": self.undecided_vectors, "floating_idle": sorted(self.idle),
                "judged_in_full": not self.undecided}


WHAT = {"weak_high": "is high only through an NMOS", "weak_low": "is low only through a PMOS",
        "contention": "is driven high and low at once"}


def check_cell(cell, library, template, polarity, supply, body):
    devices, _ = netlist.flatten(cell, library)
    cell_supply = {port: level for port, level in supply.items() if port in cell.ports}
    if not cell_supply:
        raise QAError(f"{cell.path}: {cell.name} has none of the supply pins {', '.join(supply)}")
    cell_body = {port for port in body if port in cell.ports}
    for device in devices:
        for end, net in (("drain", device.drain), ("source", device.source)):
            if net in cell_body:
                raise QAError(f"{cell.path}: {device.name} of {cell.name} has its {end} on {net}, which "
                              f"[profile.{template.profile}.supplies] names as a body pin; a body pin may "
                              "reach only a bulk")
    network = graph(devices, polarity)
    direction, overridden = directions(cell, supply, body)
    inputs_ = [port for port in cell.ports if direction[port] == "I"]
    outputs = {port for port in cell.ports if direction[port] == "O"}
    network.graph["inputs"] = set(inputs_)
    pairs = rules.dual_rail(template, cell.name, template.profile)
    gates = {"p": {device.gate for device in devices if polarity[device.model]},
             "n": {device.gate for device in devices if not polarity[device.model]}}
    fixed = set(cell_supply) | set(inputs_)
    gating = sorted((gates["p"] | gates["n"]) - fixed)
    rank = ranks(network, fixed, gating)
    matter = set(gating) | outputs
    limit = SETTLE_PASSES * (len(network) + 1)
    judged, passed, cover = {}, set(), Coverage(cell.name)

    def flag(net, rule, text, level=None):
        judged.setdefault((net, rule, level), text)

    for vector in vectors(inputs_, pairs):
        cover.vectors += 1
        sources = {**cell_supply, **vector}
        plain, found = states(network, sources, limit, gating, rank, f"{cell.path}: {cell.name} with {show(vector)}")
        if plain is None:
            moving = wobbling(network, sources, limit) - set(sources)
            stuck = set(moving & matter or moving or matter - set(sources))
            for net in sorted(stuck):
                flag(net, "undecided_output" if net in outputs else "undecided",
                     f"{net} settles at no level with {show(vector)}, because the vector never reaches a fixed point")
            cover.undecided |= stuck
            cover.undecided_vectors.append(show(vector))
            continue
        cover.states += len(found)
        if any(state.tried for state in found):
            cover.tried_vectors += 1
        settled = {net for net in matter if net not in plain[1] and net not in sources}
        stuck = set()
        for state in found:
            _, anything, pmos, nmos = state.settled
            where = shown(vector, state)
            diodes = {net for net, level in state.tried.items() if net not in anything
                      and diode(net, level, devices, polarity, sources)}
            settled &= set(anything) | diodes

            # levels reached through channels
            for net, reached in anything.items():
                if net in sources:
                    continue
                if len(reached) > 1:
                    flag(net, "contention", f"{net} {WHAT['contention']} with {where}, and it is "
                                            f"{'an output' if net in outputs else 'a net'}")
                    continue
                level = next(iter(reached))
                if level == HIGH and HIGH in nmos.get(net, ()):
                    passed.add(net)
                strong = HIGH in pmos.get(net, ()) if level == HIGH else LOW in nmos.get(net, ())
                rule, kind = ("weak_high", "p") if level == HIGH else ("weak_low", "n")
                if not strong and (net in gates[kind] or net in outputs):
                    role = "an output" if net in outputs else ("a PMOS gate" if kind == "p" else "an NMOS gate")
                    flag(net, rule, f"{net} {WHAT[rule]} with {where}, and it is {role}")

            # nets that nothing drives in this state
            for net in sorted(outputs - set(anything) - set(sources) - diodes):
                cause = ("the loop through it holds neither level" if net in state.failed else
                         "it holds its level only as charge" if net in state.tried else
                         "no conducting channel joins it to a supply or an input")
                flag(net, "undecided_output", f"{net} settles at no level with {where}, because {cause}, and it is "
                                              "an output")
                stuck.add(net)
            for net in sorted(state.failed - outputs):
                flag(net, "undecided", f"{net} settles at no level with {where}, because the loop through it holds "
                                       "neither level, and it gates a device")
                stuck.add(net)
            for net, level in sorted(state.tried.items()):
                if net in anything or net in outputs or net in diodes:
                    continue
                cover.charge.add(net)
                kind = "p" if level == HIGH else "n"
                if net in gates[kind]:
                    flag(net, "floating", f"{net} is joined to no supply or input with {where}, so it holds {level} "
                                          f"only as charge, and it is {'a PMOS' if kind == 'p' else 'an NMOS'} gate",
                         level)
            cover.idle |= {net for net in network if net not in anything and net not in sources and net not in matter}
        cover.stored |= settled
        if stuck:
            cover.undecided |= stuck
            cover.undecided_vectors.append(show(vector))
    findings = [finding(rule, cell.name, net, judged[net, rule, level]) for net, rule, level in
                sorted(judged, key=lambda key: (key[0], key[1], -1 if key[2] is None else key[2]))]
    flagged = {net for net, rule, _ in judged if rule in WHAT}
    restored = []
    # the nets that an NMOS channel passes a high to in some state
    for net in sorted(passed - flagged):
        kind = restorer(net, network, cell_supply, polarity, devices)
        if kind == "unknown":
            findings.append(finding("restorer", cell.name, net, f"{net} has a PMOS pull-up that is no cross-coupled "
                                                                "pair, inverter feedback, parallel pass device or "
                                                                "static pull-up"))
        restored.append({"cell": cell.name, "net": net, "restorer": kind or "none, it gates no PMOS and leaves "
                                                                             "the cell nowhere"})
    return findings, cover, restored, overridden


def listing(names, most=4):
    names = sorted(names)
    text = ", ".join(names[:most])
    return f"{text} and {len(names) - most} more" if len(names) > most else text


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def summary(cells, covers, overrides, template):
    """The notes of the report: vectors, states, what is left undecided, and the directions overridden."""
    total = sum(cover.vectors for cover in covers)
    notes = [f"{plural(total, 'legal vector')} {'was' if total == 1 else 'were'} evaluated over "
             f"{plural(len(cells), 'cell')}."]
    tried = [cover for cover in covers if cover.tried_vectors]
    if tried:
        notes.append(f"In {plural(sum(cover.tried_vectors for cover in tried), 'vector')} of "
                     f"{plural(len(tried), 'cell')} some nets had no level until each level that they can hold was "
                     f"tried, which settled {plural(sum(len(cover.stored) for cover in tried), 'net')} "
                     f"and gave {sum(cover.states for cover in tried)} states to judge in those cells.")
    open_ = [cover for cover in covers if cover.undecided]
    if open_:
        notes.append(f"{plural(sum(len(cover.undecided) for cover in open_), 'net')} of "
                     f"{plural(len(open_), 'cell')} settled at no level in "
                     f"{plural(sum(len(cover.undecided_vectors) for cover in open_), 'vector')}, so those cells "
                     "were not judged in full: " +
                     "; ".join(f"{cover.cell} ({', '.join(sorted(cover.undecided))})" for cover in open_) + ".")
    else:
        notes.append("Every net that gates a device or is an output settled at a level in every vector and state.")
    idle = [cover for cover in covers if cover.idle]
    if idle:
        notes.append(f"{plural(sum(len(cover.idle) for cover in idle), 'net')} of {plural(len(idle), 'cell')} "
                     "float in some state, but they gate nothing and are no output, so they need no level.")
    _, body = rules.supplies(template)
    grouped = {}
    for cell, pin, given in overrides:
        role = "body pins" if pin in body else "supplies"
        pins, names = grouped.setdefault((role, given), (set(), set()))
        pins.add(pin)
        names.add(cell)
    for (role, given), (pins, names) in sorted(grouped.items()):
        notes.append(f"*.PININFO gives {', '.join(sorted(pins))} the direction {given} in "
                     f"{plural(len(names), 'cell')} ({listing(names)}); they were taken as the {role} that "
                     f"[profile.{template.profile}.supplies] names.")
    return notes


def run(template, netlist_files, lef_files=()):
    """(cells, findings, notes, {'nets', 'coverage', 'overrides'}, vectors)."""
    polarity = rules.device_types(template)
    supply = supplies(template)
    _, body = rules.supplies(template)
    library = netlist.read(netlist_files, set(polarity))
    for cell in library.values():
        for name, _, model in cell.instances:
            if model not in library:
                raise QAError(f"{cell.path}: {name} in {cell.name} places {model}, which no netlist defines and "
                              f"[profile.{template.profile}.devices] gives no type")
    # every subcircuit is a cell of its own, also one that another places
    cells = sorted(library)
    listed = template["dual_rail"]
    strangers = [name for name in cells if name not in listed]
    if strangers:
        raise QAError(f"{library[strangers[0]].path}: cell {strangers[0]} is not listed by "
                      f"[profile.{template.profile}.dual_rail] of {template.path}")
    findings, nets, covers, overrides = [], [], [], []
    for name in cells:
        found, cover, restored, overridden = check_cell(library[name], library, template, polarity, supply, body)
        findings += found
        nets += restored
        covers.append(cover)
        overrides += [(name, pin, given) for pin, given in overridden.items()]
    notes = summary(cells, covers, overrides, template)
    if not nets:
        notes.append("No net of these cells takes a high through an NMOS channel, so no restorer is listed.")
    extra = {"nets": nets, "coverage": [cover.record() for cover in covers],
             "overrides": [{"cell": cell, "pin": pin, "pininfo": given,
                            "taken_as": "body" if pin in body else "supply"} for cell, pin, given in overrides]}
    return cells, findings, notes, extra, sum(cover.vectors for cover in covers)
