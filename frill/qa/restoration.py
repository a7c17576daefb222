"""Level restoration: every net of a cell settled by switch-level evaluation in every legal vector, and
judged by the channels that hold it. A net is strong-high when conducting PMOS channels alone join it
to VDD or to a high input, weak-high when it is high only through paths that hold an NMOS; strong-low
and weak-low likewise with the types swapped. A weak high that gates a PMOS or leaves the cell, a weak
low that gates an NMOS or leaves the cell, and a net driven both ways are findings, and every clean net
that an NMOS pass device drives is reported with what restores it."""

from itertools import product

import networkx

from frill import rules
from frill.qa import Finding, QAError, inputs, models, netlist

DECK = "restoration"
REQUIRED = rules.PROFILE
HIGH, LOW = 1, 0
# an undecided net is left out of the verdicts; passes of the fixed point per net, at most
SETTLE_PASSES = 4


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


def directions(cell, supply):
    """{port: 'I', 'O' or 'B'} from the *.PININFO line, or worked out where the line is missing: a port
    that meets only gates is an input, one that a supply drives through a single channel an output."""
    found = dict(cell.directions)
    for port in cell.ports:
        if port in found:
            continue
        if port in supply:
            found[port] = "B"
            continue
        terminals = [device for device in cell.devices if port in (device.drain, device.source)]
        gates = [device for device in cell.devices if device.gate == port]
        if gates and not terminals:
            found[port] = "I"
        elif any({device.drain, device.source} - {port} <= set(supply) for device in terminals):
            found[port] = "O"
        else:
            raise QAError(f"{cell.path}: the direction of {port} in {cell.name} is unknown; give a *.PININFO line")
    return found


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


def reach(network, sources, kinds, levels):
    """{net: set of source levels} over the channels of the given kinds that the levels turn on, never
    through another source."""
    found = {}
    for source, level in sources.items():
        if source not in network:
            continue
        seen, queue = {source}, [source]
        while queue:
            net = queue.pop()
            for _, other, data in network.edges(net, data=True):
                if other in seen or data["kind"] not in kinds or not conducts(data["kind"], levels.get(data["gate"])):
                    continue
                seen.add(other)
                found.setdefault(other, set()).add(level)
                if other not in sources:
                    queue.append(other)
    return found


def settle(network, sources, limit):
    """(levels, any, pmos, nmos): every net settled to a fixed point; a channel whose gate is undecided
    is off. The three maps give the source levels each net reaches over all channels, PMOS only and
    NMOS only."""
    levels = dict(sources)
    for _ in range(limit):
        anything = reach(network, sources, "np", levels)
        settled = dict(sources)
        for net, found in anything.items():
            if net not in sources and len(found) == 1:
                settled[net] = next(iter(found))
        if settled == levels:
            break
        levels = settled
    else:
        return None
    return levels, anything, reach(network, sources, "p", levels), reach(network, sources, "n", levels)


def show(vector):
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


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


def check_cell(cell, library, template, polarity, supply):
    devices, _ = netlist.flatten(cell, library)
    network = graph(devices, polarity)
    cell_supply = {port: level for port, level in supply.items() if port in cell.ports}
    if not cell_supply:
        raise QAError(f"{cell.path}: {cell.name} has none of the supply pins {', '.join(supply)}")
    direction = directions(cell, supply)
    inputs_ = [port for port in cell.ports if direction[port] == "I"]
    outputs = {port for port in cell.ports if direction[port] == "O"}
    network.graph["inputs"] = set(inputs_)
    pairs = rules.dual_rail(template, cell.name, template.profile)
    gates = {"p": {device.gate for device in devices if polarity[device.model]},
             "n": {device.gate for device in devices if not polarity[device.model]}}
    limit = SETTLE_PASSES * (len(network) + 1)
    findings, count, undecided, judged, passed = [], 0, 0, {}, set()
    for vector in vectors(inputs_, pairs):
        count += 1
        settled = settle(network, {**cell_supply, **vector}, limit)
        if settled is None:
            undecided += 1
            continue
        levels, anything, pmos, nmos = settled
        for net, found in anything.items():
            if net in cell_supply or net in vector:
                continue
            if len(found) > 1:
                judged.setdefault((net, "contention"), vector)
                continue
            level = next(iter(found))
            if level == HIGH and HIGH in nmos.get(net, ()):
                passed.add(net)
            strong = HIGH in pmos.get(net, ()) if level == HIGH else LOW in nmos.get(net, ())
            if strong:
                continue
            rule, kind = ("weak_high", "p") if level == HIGH else ("weak_low", "n")
            if net in gates[kind] or net in outputs:
                judged.setdefault((net, rule), vector)
    for (net, rule), vector in sorted(judged.items()):
        what = {"weak_high": "is high only through an NMOS", "weak_low": "is low only through a PMOS",
                "contention": "is driven high and low at once"}[rule]
        role = "an output" if net in outputs else ("a PMOS gate" if rule == "weak_high" else
                                                    "an NMOS gate" if rule == "weak_low" else "a net")
        findings.append(finding(rule, cell.name, net, f"{net} {what} with {show(vector)}, and it is {role}"))
    flagged = {net for net, _ in judged}
    restored = []
    # the nets that an NMOS channel passes a high to in some vector
    for net in sorted(passed - flagged):
        kind = restorer(net, network, cell_supply, polarity, devices)
        if kind == "unknown":
            findings.append(finding("restorer", cell.name, net, f"{net} has a PMOS pull-up that is no cross-coupled "
                                                                "pair, inverter feedback, parallel pass device or "
                                                                "static pull-up"))
        restored.append({"cell": cell.name, "net": net, "restorer": kind or "none, it gates no PMOS and leaves "
                                                                             "the cell nowhere"})
    return findings, count, undecided, restored


def run(template, netlist_files, lef_files=()):
    """(cells, findings, notes, nets, vectors)."""
    kit = template["kit"]
    if "devices" not in kit or not isinstance(kit["devices"], dict):
        raise QAError(f"{template.path}: [kit.devices] maps no device subcircuit to its model card")
    try:
        device_models = models.read(rules.expand(kit["models"]), kit["typical"], kit["devices"])
    except (KeyError, rules.RuleTableError) as error:
        raise QAError(f"{template.path}: [kit] cannot give the device models ({error})") from None
    polarity = {name: model.is_pmos for name, model in device_models.items()}
    supply = supplies(template)
    library = netlist.read(netlist_files, set(device_models))
    placed = {model for cell in library.values() for _, _, model in cell.instances}
    cells = sorted(name for name in library if name not in placed)
    listed = template["dual_rail"]
    strangers = [name for name in cells if name not in listed]
    if strangers:
        raise QAError(f"{library[strangers[0]].path}: cell {strangers[0]} is not listed by "
                      f"[profile.{template.profile}.dual_rail] of {template.path}")
    findings, nets, total, undecided = [], [], 0, 0
    for name in cells:
        found, count, open_count, restored = check_cell(library[name], library, template, polarity, supply)
        findings += found
        nets += restored
        total += count
        undecided += open_count
    notes = [f"{total} legal vectors were evaluated over {len(cells)} cell{'' if len(cells) == 1 else 's'}."]
    if not nets:
        notes.append("No net of these cells takes a high through an NMOS channel, so no restorer is listed.")
    if undecided:
        raise QAError(f"{undecided} vectors did not settle to a fixed point; no verdict was given on them")
    return cells, findings, notes, nets, total
