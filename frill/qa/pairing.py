"""Dual-rail pairing: every listed pair present in the LEF and the netlist, no complement left
unlisted, and the loads of the two pins of a pair within the profile's ratio. A pin's load is the
charge it gives over its swing, worked out from the kit's model cards in every legal state that the
cell settles to, with the nets that a pass input moves through the channels that are on; an output's
is its small-signal load at its level."""

import json
from pathlib import Path

from frill import rules
from frill.qa import Finding, QAError, inputs, models, netlist, restoration

DECK = "pairing"
REQUIRED = rules.PROFILE
SUFFIXES = ("B", "_N")
# a small step about an output's level, in V, for its small-signal load
STEP = 0.01
# Gauss-Seidel passes over the nets that nothing drives, each solved for its charge by halving
FLOATING_PASSES = 8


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


def rails(template):
    """({pin: 1 for power, 0 for ground}, {body pins}) of the profile."""
    levels, body = rules.supplies(template)
    return {name: 1 if high else 0 for name, high in levels.items()}, set(body)


def supply_ports(cell, supplies, template):
    """A subcircuit that holds devices must have a power and a ground pin of the profile."""
    if not cell.devices and not cell.instances:
        return
    for level, kind in ((1, "power"), (0, "ground")):
        names = [pin for pin, value in supplies.items() if value == level]
        if not set(names) & set(cell.ports):
            raise QAError(f"{cell.path}: subcircuit {cell.name} has no {kind} pin {' or '.join(names)} of "
                          f"[profile.{template.profile}.supplies] in {template.path} (its pins are "
                          f"{' '.join(cell.ports)})")


def states(groups):
    """Every legal state of the given input groups: a pair takes (1, 0) and (0, 1), a single pin 0 and 1."""
    found = [{}]
    for group in groups:
        choices = [(1, 0), (0, 1)] if len(group) == 2 else [(0,), (1,)]
        found = [dict(state, **dict(zip(group, choice))) for state in found for choice in choices]
    return found


class Cell:
    """One subcircuit with its devices' charge models, settled at switch level and in volts."""

    def __init__(self, cell, library, device_models, macro, swing, supplies, body):
        self.name = cell.name
        self.devices, self.capacitors = netlist.flatten(cell, library)
        self.physics = {device.name: models.physics(device_models[device.model], device) for device in self.devices}
        polarity = {name: model.is_pmos for name, model in device_models.items()}
        self.network = restoration.graph(self.devices, polarity)
        self.swing = swing
        self.supplies = {pin: level for pin, level in supplies.items() if pin in cell.ports}
        self.inputs = [pin for pin in cell.ports if pin not in set(supplies) | set(body)
                       and macro.directions.get(pin) == "INPUT"]
        self.body = self.body_levels(cell, body)
        self.stops = set(self.supplies) | set(self.inputs) | set(self.body)
        for device in self.devices:
            if self.rail(device.bulk) is None:
                raise QAError(f"{cell.path}: the bulk {device.bulk} of {device.name} in {cell.name} is no supply "
                              "or body pin of the profile")
        self.limit = restoration.SETTLE_PASSES * (len(self.network) + 1)
        self.touching, self.wired = {}, {}
        for device in self.devices:
            for net in {device.drain, device.gate, device.source}:
                self.touching.setdefault(net, []).append(device)
        for capacitor in self.capacitors:
            for net in set(capacitor[:2]):
                self.wired.setdefault(net, []).append(capacitor)

    def settle(self, state):
        """(logic levels, volts) of every net that the supplies and the inputs of the state decide."""
        sources = {**self.supplies, **state}
        settled = restoration.settle(self.network, sources, self.limit)
        if settled is None:
            raise QAError(f"{self.name}: the state {show(state)} does not settle at switch level")
        logic = settled[0]
        return logic, self.volts(logic, {net: level * self.swing for net, level in sources.items()}, self.devices)

    def on(self, device, logic):
        return logic.get(device.gate) == (0 if self.physics[device.name].pmos else 1)

    def volts(self, logic, sources, devices, gates=None):
        """Each net's level: a conducting channel passes a level that turns it on in full, and the other
        level only as far as its threshold, with the body effect of that level, lets it (VDD less a
        threshold through an NMOS, a threshold above VSS through a PMOS). Gates are taken from gates, or
        from the levels being found."""
        found = dict(sources)
        for _ in range(self.limit):
            changed = False
            for device in devices:
                if not self.on(device, logic):
                    continue
                physics = self.physics[device.name]
                gate = (gates if gates is not None else found).get(device.gate)
                bulk = found.get(device.bulk, self.rail(device.bulk))
                if gate is None or bulk is None:
                    continue
                limit = models.passed(physics, physics.frame(gate, bulk))
                if limit is None:
                    continue
                for start, end in ((device.drain, device.source), (device.source, device.drain)):
                    if start not in found or end in sources or logic.get(end) != logic.get(start):
                        continue
                    level = bulk + physics.bulk_sign * min(physics.frame(found[start], bulk), limit)
                    held = found.get(end)
                    better = held is None or (level > held if logic[end] == 1 else level < held)
                    if better and (held is None or abs(level - held) > 1e-12):
                        found[end] = level
                        changed = True
            if not changed:
                return found
        raise QAError(f"{self.name}: the levels of a state did not settle in {self.limit} passes")

    def body_levels(self, cell, body):
        """{body pin: 1 or 0}: a body pin sits at the power level under a PMOS and at the ground level under an
        NMOS, as a block ties it."""
        found = {}
        for device in self.devices:
            if device.bulk in body:
                level = 1 if self.physics[device.name].pmos else 0
                if found.setdefault(device.bulk, level) != level:
                    raise QAError(f"{cell.path}: the body pin {device.bulk} of {cell.name} is the bulk of both an "
                                  "NMOS and a PMOS, so its level is unknown")
        return found

    def rail(self, net):
        level = self.supplies.get(net, self.body.get(net))
        return None if level is None else level * self.swing

    def reach(self, pin, conducting):
        """Nets joined to the pin through the conducting channels, stopping at supplies and inputs."""
        stops = self.stops - {pin}
        seen, queue = {pin}, [pin]
        while queue:
            net = queue.pop()
            for device in conducting:
                if net not in (device.drain, device.source):
                    continue
                other = device.source if net == device.drain else device.drain
                if other not in seen and other not in stops:
                    seen.add(other)
                    queue.append(other)
        return seen

    def charge(self, moving, start, end, conducting, devices=None, capacitors=None):
        """Charge (C) that flows into the moving nets as they go from start to end, every other net going
        from its own start to its own end level (a net with no level stays where it is); conducting names
        the devices whose channels are on. Devices and capacitors default to all of the cell's."""
        def swing(net):
            return end[net] - start[net] if start.get(net) is not None and end.get(net) is not None else 0.0

        total = 0.0

        # wiring, by how far its ends move apart
        for first, second, farad in self.capacitors if capacitors is None else capacitors:
            if (first in moving) != (second in moving):
                mine, other = (first, second) if first in moving else (second, first)
                total += farad * (swing(mine) - swing(other))

        for device in self.devices if devices is None else devices:
            physics = self.physics[device.name]
            bulk = self.rail(device.bulk)
            if bulk is None:
                raise QAError(f"{self.name}: the bulk {device.bulk} of {device.name} is no supply pin")
            sides = (("drain", device.drain), ("source", device.source))
            gate_moves = device.gate in moving

            # junctions, and the overlap and fringe of each side, a capacitor to the gate
            # (a terminal that nothing drives is taken to sit at the bulk level)
            at = lambda levels, net: levels.get(net) if levels.get(net) is not None else bulk
            for side, net in sides:
                if net in moving:
                    total += (models.junction_charge(physics, side, end[net], bulk)
                              - models.junction_charge(physics, side, start[net], bulk))
                if gate_moves != (net in moving):
                    step = (models.overlap_charge(physics, at(end, device.gate), at(end, net))
                            - models.overlap_charge(physics, at(start, device.gate), at(start, net)))
                    total += step if gate_moves else -step

            # the channel: charge on the gate, and the inversion layer that the diffusions supply
            held = lambda levels: self.channel_level(physics, [levels.get(net) for _, net in sides], bulk)
            if gate_moves:
                total += (models.gate_charge(physics, end[device.gate], held(end), bulk)
                          - models.gate_charge(physics, start[device.gate], held(start), bulk))
            ends = sum(net in moving for _, net in sides)
            if ends and device.name in conducting and None not in (start.get(device.gate), end.get(device.gate)):
                # a channel held at one end only gives that end the drain's third at zero drain bias
                share = 1.0 if ends == 2 else 1 / 3
                total += share * (models.channel_charge(physics, end[device.gate], held(end), bulk)
                                  - models.channel_charge(physics, start[device.gate], held(start), bulk))
        return total

    def floating(self, logics, moving, levels):
        """{net: V at rest} of the nets that nothing drives: nets with no level whose every channel has a
        decided gate in each of the logic states, each at the bulk level of its first diffusion."""
        found = {}
        for net, devices in self.touching.items():
            if net in moving or net in self.stops or any(known.get(net) is not None for known in levels):
                continue
            diffusions = [device for device in devices if net in (device.drain, device.source)]
            if all(logic.get(device.gate) is not None for logic in logics for device in diffusions):
                found[net] = self.rail(diffusions[0].bulk) if diffusions else 0.0
        return found

    def follow(self, free, start, end, conducting):
        """End levels of the nets that nothing drives: each keeps its charge, so it follows the nets that
        it couples to. Only those that a moving net reaches, directly or through one another, are solved."""
        end = dict(end)
        for net in free:
            end[net] = start[net]
        moved = {net for net in end if net not in free and start.get(net) is not None and end.get(net) is not None
                 and start[net] != end[net]}
        neighbours = lambda net: ({terminal for device in self.touching.get(net, [])
                                   for terminal in (device.drain, device.gate, device.source)}
                                  | {terminal for capacitor in self.wired.get(net, []) for terminal in capacitor[:2]})
        coupled = [net for net in free if neighbours(net) & moved]
        queue = list(coupled)
        while queue:
            for other in neighbours(queue.pop()):
                if other in free and other not in coupled:
                    coupled.append(other)
                    queue.append(other)
        for _ in range(FLOATING_PASSES):
            largest = 0.0
            for net in coupled:
                held = end[net]
                low, high = start[net] - 2 * self.swing, start[net] + 2 * self.swing
                for _ in range(models.BISECTIONS):
                    end[net] = (low + high) / 2
                    if self.charge({net}, start, end, conducting, self.touching[net], self.wired.get(net, [])) > 0:
                        high = end[net]
                    else:
                        low = end[net]
                end[net] = (low + high) / 2
                largest = max(largest, abs(end[net] - held))
            if largest < 1e-9:
                break
        return end

    @staticmethod
    def channel_level(physics, levels, bulk):
        """The level of the diffusion that inverts the channel first (the lower one of an NMOS), or None."""
        known = [level for level in levels if level is not None]
        if not known:
            return None
        return min(known, key=lambda level: physics.frame(level, bulk))


def show(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items())


def input_load(cell, pin, own, state):
    """Charge over swing of an input, the mean of its two edges, with the other inputs at the state: the
    pin's group goes from its low to its high value and back."""
    low = {**state, **{name: 0 if name == pin else 1 for name in own}}
    high = {**state, **{name: 1 if name == pin else 0 for name in own}}
    (logic_low, before), (logic_high, after) = cell.settle(low), cell.settle(high)
    conducting = [device for device in cell.devices if cell.on(device, logic_low) and cell.on(device, logic_high)]
    moving = cell.reach(pin, conducting)
    inside = [device for device in conducting if device.drain in moving and device.source in moving]
    # the level the pin itself takes each moving net to; a restorer supplies the rest of a rise
    lifted = cell.volts(logic_high, {pin: cell.swing}, inside, after)
    lowered = cell.volts(logic_low, {pin: 0.0}, inside, before)
    rise_end, fall_end = dict(after), dict(before)
    for net in moving:
        start_low = before.get(net, lowered.get(net))
        start_high = after.get(net, lifted.get(net))
        if start_low is None or start_high is None:
            raise QAError(f"{cell.name}: {net}, which {pin} drives, has no level with {show(low)} or {show(high)}")
        before.setdefault(net, start_low)
        after.setdefault(net, start_high)
        rise_end[net] = max(start_low, min(lifted.get(net, start_high), start_high))
        fall_end[net] = min(start_high, max(lowered.get(net, start_low), start_low))
    names = {device.name for device in conducting}
    free = cell.floating((logic_low, logic_high), moving, (before, after))
    before.update(free)
    rise_end = cell.follow(free, before, rise_end, names)
    after.update({net: rise_end[net] for net in free})
    fall_end = cell.follow(free, after, fall_end, names)
    rise = cell.charge(moving, before, rise_end, names)
    fall = cell.charge(moving, after, fall_end, names)
    return (rise - fall) / 2 / cell.swing


def output_load(cell, pin, state):
    """Small-signal load of an output at its level in the state, the inputs held: the charge of a step
    about that level over the step. An output that the state leaves to the cell's memory is taken at
    either rail, half each."""
    logic, levels = cell.settle(state)
    conducting = [device for device in cell.devices if cell.on(device, logic)]
    moving = cell.reach(pin, conducting)
    held = {levels.get(net) for net in moving}
    centres = [levels[pin]] if None not in held else [0.0, cell.swing]
    loads = []
    for centre in centres:
        start, end = dict(levels), dict(levels)
        for net in moving:
            level = levels.get(net, centre)
            start[net], end[net] = level - STEP / 2, level + STEP / 2
        names = {device.name for device in conducting}
        free = cell.floating((logic,), moving, (levels,))
        start.update(free)
        end = cell.follow(free, start, end, names)
        loads.append(cell.charge(moving, start, end, names) / STEP)
    return sum(loads) / len(loads)


def pin_loads(cell, library, device_models, macro, pairs, swing, supplies, body):
    """{pin: F} of every pin of a listed pair, the mean over the legal states of the other inputs: an input
    by the charge it gives over its swing, an output by its small-signal load at its level."""
    found = {}
    wanted = {pin for pair in pairs for pin in pair} & macro.pins & set(cell.ports)
    if not wanted:
        return found
    model = Cell(cell, library, device_models, macro, swing, supplies, body)
    groups = [tuple(pair) for pair in pairs if all(pin in model.inputs for pin in pair)]
    grouped = {pin for group in groups for pin in group}
    groups += [(pin,) for pin in model.inputs if pin not in grouped]
    for pin in sorted(wanted):
        own = next((group for group in groups if pin in group), (pin,))
        others = [group for group in groups if pin not in group]
        if pin in model.inputs:
            totals = [input_load(model, pin, own, state) for state in states(others)]
        else:
            totals = [output_load(model, pin, state) for state in states(others)]
        found[pin] = sum(totals) / len(totals)
    return found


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
    supplies, body = rails(template)
    reserved = set(supplies) | body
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
        supply_ports(cell, supplies, template)
        pins = set(macros[name].pins) - reserved
        ports = set(cell.ports) - reserved
        paired = {pin for pair in pairs for pin in pair}
        for pin in sorted((pins | ports) - paired):
            partners = [pin + suffix for suffix in SUFFIXES if pin + suffix in (pins | ports) - paired]
            if partners:
                findings.append(finding("pair_unlisted", name, f"{pin} and {partners[0]} look like a pair, and "
                                                               "the profile lists no pair of them", pin=pin))
        net_load = pin_loads(cell, library, device_models, macros[name], pairs, limit["swing"], supplies, body)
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
