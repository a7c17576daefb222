"""Dual-rail pairing: every listed pair present in the LEF and the netlist, no complement left
unlisted, and the loads of the two pins of a pair within the profile's ratio. A pin's load is the
wiring capacitance on its net and the gate and junction capacitance of the devices on it, from the
kit's typical model parameters; a pass input also carries the nets that it reaches through the
channels that a legal state turns on."""

import json
from pathlib import Path

from frill import rules
from frill.qa import Finding, QAError, inputs, models, netlist

DECK = "pairing"
REQUIRED = rules.PROFILE
SUFFIXES = ("B", "_N")


def kit_models(template):
    kit = template["kit"]
    missing = [key for key in ("models", "typical", "devices") if key not in kit]
    if missing:
        raise QAError(f"{template.path}: [kit] has no {missing[0]}, which the pairing deck needs")
    try:
        path = rules.expand(kit["models"])
    except rules.RuleTableError as error:
        raise QAError(str(error)) from None
    if not isinstance(kit["devices"], dict) or not kit["devices"]:
        raise QAError(f"{template.path}: [kit.devices] maps no device subcircuit to its model card")
    return models.read(path, kit["typical"], kit["devices"])


def limits(template):
    table = template.data.get("pairing")
    if not isinstance(table, dict):
        raise QAError(f"{template.path}: [profile.{template.profile}.pairing] is missing")
    found = {}
    for key in ("ratio", "band", "swing"):
        number = table.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or number <= 0:
            raise QAError(f"{template.path}: [profile.{template.profile}.pairing] {key} = {number!r} is not a "
                          "positive number")
        found[key] = float(number)
    if found["ratio"] < 1:
        raise QAError(f"{template.path}: [profile.{template.profile}.pairing] ratio {found['ratio']} is under 1")
    if found["band"] >= 1:
        raise QAError(f"{template.path}: [profile.{template.profile}.pairing] band {found['band']} is not under 1")
    return found


def states(groups):
    """Every legal state of the given input groups: a pair takes (1, 0) and (0, 1), a single pin 0 and 1."""
    found = [{}]
    for group in groups:
        choices = [(1, 0), (0, 1)] if len(group) == 2 else [(0,), (1,)]
        found = [dict(state, **dict(zip(group, choice))) for state in found for choice in choices]
    return found


def on(device, state, device_models, switching=()):
    """Whether the state turns a device's channel on; devices gated by a switching pin count as off."""
    if device.gate not in state or device.gate in switching:
        return False
    return state[device.gate] == (0 if device_models[device.model].is_pmos else 1)


def reached(start, state, devices, device_models, stops, switching=(), skip=None):
    """Nets joined to the start net by channels that the state turns on, stopping at driven nets."""
    seen, queue = {start}, [start]
    while queue:
        net = queue.pop()
        for device in devices:
            if device is skip or net not in (device.drain, device.source):
                continue
            if not on(device, state, device_models, switching):
                continue
            other = device.source if net == device.drain else device.drain
            if other not in seen and other not in stops:
                seen.add(other)
                queue.append(other)
            elif other in stops:
                seen.add(other)
    return seen


def inverted(device, state, devices, device_models, levels, switching):
    """Share of the swing for which a gate's channel is inverted: 1 where its drain or source reaches a
    level that turns it on (low for an NMOS, high for a PMOS), 0 where it reaches only the other level,
    and one half where it reaches no driven net."""
    wanted = 1 if device_models[device.model].is_pmos else 0
    found = set()
    for side in (device.drain, device.source):
        for net in reached(side, state, devices, device_models, set(levels), switching, skip=device):
            if net in levels:
                found.add(levels[net])
            elif net in state:
                found.add(state[net])
    if not found:
        return 0.5
    return 1.0 if wanted in found else 0.0


def pin_loads(cell, library, device_models, macro, pairs, swing):
    """{pin: F} of every signal pin, the mean over the legal states of the other inputs. A pin carries its
    net and the nets it reaches through the channels that the state turns on (a pass input's tree); each
    such net its junctions, its drains' and sources' overlaps and its gates' overlaps, and each gate on
    it its channel for the share of the swing that the channel is inverted. A wiring capacitor counts by how far its ends move apart: once from the
    pin's nets to a still net, not at all inside them, and twice to the nets of an input's complement,
    which the pair swings the other way."""
    devices, capacitors = netlist.flatten(cell, library)
    fixed, channels = {}, {}
    add = lambda table, net, farad: table.__setitem__(net, table.get(net, 0.0) + farad)
    for device in devices:
        model = device_models[device.model]
        channel, overlap = models.gate_parts(model, device)
        add(fixed, device.gate, overlap)
        channels.setdefault(device.gate, []).append((device, channel))
        # a drain or source also carries its half of the gate overlap, the gate being still while it moves
        for side in ("drain", "source"):
            add(fixed, getattr(device, side), models.diffusion(model, device, side, swing) + overlap / 2)
    inputs_ = [pin for pin in cell.ports if macro.directions.get(pin) == "INPUT"]
    levels = {pin: level for pin, level in macro.supplies.items() if pin in cell.ports}
    stops = set(levels) | set(inputs_)
    groups = [tuple(pair) for pair in pairs if all(pin in inputs_ for pin in pair)]
    grouped = {pin for group in groups for pin in group}
    groups += [(pin,) for pin in inputs_ if pin not in grouped]
    partner = {first: second for group in groups if len(group) == 2 for first, second in (group, group[::-1])}
    found = {}
    for pin in macro.pins & set(cell.ports):
        own = next((group for group in groups if pin in group), (pin,))
        totals = []
        for state in states([group for group in groups if pin not in group]):
            moving = reached(pin, state, devices, device_models, stops - {pin}, own) - (stops - {pin})
            opposite = set()
            if pin in partner:
                other = partner[pin]
                opposite = reached(other, state, devices, device_models, stops - {other}, own) - (stops - {other})
            total = 0.0
            for net in moving:
                total += fixed.get(net, 0.0)
                total += sum(channel * inverted(device, state, devices, device_models, levels, own)
                             for device, channel in channels.get(net, []))
            for first, second, farad in capacitors:
                ends = (first in moving) + (second in moving)
                if ends == 1:
                    total += farad * (2 if (first in opposite or second in opposite) else 1)
            totals.append(total)
        found[pin] = sum(totals) / len(totals)
    return found


def loads(cell, library, device_models):
    """{net: F} over every net of a subcircuit."""
    devices, capacitors = netlist.flatten(cell, library)
    total = {}
    add = lambda net, farad: total.__setitem__(net, total.get(net, 0.0) + farad)
    for first, second, farad in capacitors:
        add(first, farad)
        if second != first:
            add(second, farad)
    for device in devices:
        model = device_models[device.model]
        add(device.gate, models.gate(model, device))
        add(device.drain, models.diffusion(model, device, "drain"))
        add(device.source, models.diffusion(model, device, "source"))
    return total


def finding(rule, cell, text, value=None, limit=None, unit="", pin=None):
    found = Finding(rule, cell, 0.0, 0.0, value, limit, unit, text)
    found.pin = pin
    return found


def place(findings, template, gds_files):
    """Each finding at its pin's label in the cell's layout, where one is given."""
    roles = inputs.layer_map(template)
    labels = {}
    for path in gds_files:
        layout = inputs.read_gds(path, template)
        for top in layout.top_cells():
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                if roles.get((info.layer, info.datatype)) == "label":
                    shapes = top.begin_shapes_rec(index)
                    while not shapes.at_end():
                        shape = shapes.shape()
                        if shape.is_text():
                            position = shapes.trans() * shape.text.position()
                            labels[top.name, shape.text.string] = (position.x * layout.dbu, position.y * layout.dbu)
                        shapes.next()
    for item in findings:
        if (item.cell, getattr(item, "pin", None)) in labels:
            item.x, item.y = (round(value, 6) for value in labels[item.cell, item.pin])


def measured_loads(path):
    try:
        data = json.loads(Path(path).read_text())
        found = {(row["cell"], row["pin"]): float(row["farad"]) for row in data["loads"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise QAError(f"{path}: not a pin-load report of python -m frill.qa.pin_load ({error})") from None
    for (cell, pin), farad in found.items():
        if not farad > 0:
            raise QAError(f"{path}: the load of {cell} {pin} is {farad}, not a capacitance")
    return found


def run(template, lef_files, netlist_files, measured=None):
    """(cells, findings, notes, pairs)."""
    limit = limits(template)
    device_models = kit_models(template)
    macros = {}
    for path in lef_files:
        macros.update(inputs.read_lef(path))
    if not macros:
        raise QAError(f"{', '.join(map(str, lef_files))}: no macro in the LEF")
    library = netlist.read(netlist_files, set(device_models))
    ngspice = measured_loads(measured) if measured else None
    listed = template["dual_rail"]
    findings, table = [], []
    for name in sorted(macros):
        if name not in listed:
            findings.append(finding("pair_entry", name, f"{name} has no entry in [profile.{template.profile}.dual_rail]"))
            continue
        pairs = rules.dual_rail(template, name, template.profile)
        cell = library.get(name)
        if cell is None:
            findings.append(finding("pair_pins", name, f"no netlist holds a subcircuit {name}"))
            continue
        pins = set(macros[name].pins)
        ports = set(cell.ports)
        paired = {pin for pair in pairs for pin in pair}
        for pin in sorted((pins | ports) - paired):
            partners = [pin + suffix for suffix in SUFFIXES if pin + suffix in (pins | ports) - paired]
            if partners:
                findings.append(finding("pair_unlisted", name, f"{pin} and {partners[0]} look like a pair, and "
                                                               "the profile lists no pair of them", pin=pin))
        net_load = pin_loads(cell, library, device_models, macros[name], pairs, limit["swing"])
        for true, complement in pairs:
            missing = [(pin, where) for pin in (true, complement) for where, names in (("LEF", pins),
                                                                                       ("netlist", ports))
                       if pin not in names]
            if missing:
                for pin, where in missing:
                    findings.append(finding("pair_pins", name, f"pair {true}/{complement}: the {where} has no "
                                                               f"pin {pin}", pin=pin))
                continue
            first, second = net_load.get(true, 0.0), net_load.get(complement, 0.0)
            if min(first, second) <= 0:
                findings.append(finding("pair_load", name, f"pair {true}/{complement}: a pin carries no load at "
                                                           "all", None, limit["ratio"]))
                continue
            ratio = max(first, second) / min(first, second)
            row = {"cell": name, "true": true, "complement": complement, "true_F": first, "complement_F": second,
                   "ratio": round(ratio, 4), "measured": None}
            heavier = true if first >= second else complement
            if ratio > limit["ratio"]:
                findings.append(finding("pair_load", name, f"pair {true}/{complement}: {heavier} is "
                                                           f"{ratio:.4f} times the other's load "
                                                           f"({first * 1e15:.3f} and {second * 1e15:.3f} fF)",
                                        round(ratio, 6), limit["ratio"], "ratio", heavier))
            if ngspice is not None:
                findings += agreement(name, true, complement, first, second, ratio, ngspice, limit, row)
            table.append(row)
    notes = []
    if ngspice is not None:
        notes.append(f"Loads measured in ngspice were read from `{measured}`.")
    return sorted(macros), findings, notes, table


def agreement(name, true, complement, first, second, ratio_deck, ngspice, limit, row):
    found = []
    try:
        measured = ngspice[name, true], ngspice[name, complement]
    except KeyError as missing:
        raise QAError(f"the ngspice pin loads have no figure for {missing.args[0]}") from None
    ratio = max(measured) / min(measured)
    row["measured"] = {"true_F": measured[0], "complement_F": measured[1], "ratio": round(ratio, 4)}
    if (ratio > limit["ratio"]) != (ratio_deck > limit["ratio"]):
        found.append(finding("pair_agreement", name, f"pair {true}/{complement}: ngspice gives a ratio of "
                                                     f"{ratio:.5f}, the deck {ratio_deck:.5f}, on either side of "
                                                     f"{limit['ratio']}", round(ratio, 4), limit["ratio"], "ratio", true))
    for pin, estimate, figure in ((true, first, measured[0]), (complement, second, measured[1])):
        share = estimate / figure - 1
        if abs(share) > limit["band"]:
            found.append(finding("pair_agreement", name, f"{pin}: the deck's {estimate * 1e15:.3f} fF is "
                                                         f"{share:+.0%} of ngspice's {figure * 1e15:.3f} fF",
                                 round(share, 4), limit["band"], "share", pin))
    return found
