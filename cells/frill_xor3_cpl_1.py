# frill_xor3_cpl_1: the pass tree in one row of full-height fingers, the output inverters at the right.
#
# Tree diffusions P C PB CB P QB PB Q P under the gates BB B BB B A AB A AB. Each diffusion has its
# contacts at the top or the bottom of the finger only, so Metal1 runs across the row itself: PB at
# the bottom contacts, P, QB and Q on one level each above it. Gates are joined above the row, BB and
# AB by poly straps and B and A by Metal1 between low pads. Q and QB reach two poly pads in the gap
# before the inverters, whose NMOS are folded into three fingers each (LVS merges parallel fingers):
# Q's gates are strapped above that row and QB's below it, and the PMOS sit on the two middle gates.

import dataclasses
import math

FUNCTION = {"X": "A ^ B ^ C", "XB": "!(A ^ B ^ C)"}

DONT_USE = ("The CPL tree nodes reach only VDD less a threshold, so the output inverters' PMOS are not fully "
            "off and draw static current.")

TREE = ["MT2", "MT3", "MT4", "MT1", "MT7", "MT8", "MT5", "MT6"]
SITES = 18
# contacts at the bottom (B) or top (T) of each tree diffusion
ENDS = "TTBTTTBTB"


def draw(cell):
    template, rule = cell.template, cell.template.rule
    track, column = template.track_y, template.column_x
    edges, wells = template["edges"], template["wells"]
    width = SITES * template.site_width
    wire, space, end = rule("M1.a"), rule("M1.b"), rule("M1.c1")
    poly_space, to_activ, endcap = rule("Gat.b"), rule("Gat.d"), rule("Gat.c")
    enclosure, to_gate, cut = rule("Cnt.c"), rule("Cnt.f"), rule("Cnt.a")
    cut_pitch = cut + rule("Cnt.b")
    half_pad = (cut + 2 * rule("Cnt.d")) / 2
    along = template["access"]["landing_along"]
    across = template["access"]["landing_across"]
    least = rule("M1.d")

    cell.frame(sites=SITES)

    def grid(value, up=True):
        return template.on_grid(round(value, 6), up)

    def metal(x1, y1, x2, y2):
        return cell.box("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def poly(x1, y1, x2, y2):
        return cell.box("GatPoly", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def centre(box):
        return round((box.left + box.right) / 2, 4)

    def nearest_column(x):
        return min((column(j) for j in range(SITES)), key=lambda found: abs(found - x))

    def landing(x, k):
        return (x - along / 2, track(k) - across / 2, x + along / 2, track(k) + across / 2)

    def contacts(x, low, high, at_top, along_x=True):
        """As many diffusion contacts as fit between low and high (cut edges), packed to one end."""
        count = int(round(high - low, 6) // cut_pitch + (1 if round(high - low, 6) % cut_pitch >= cut - 1e-9 else 0))
        if count < 1:
            raise ValueError(f"no room for a contact between {low} and {high} um")
        span = count * cut + (count - 1) * rule("Cnt.b")
        y = high - span / 2 if at_top else low + span / 2
        return cell.cuts("Cont", "Activ", x=x, y=grid(y, up=not at_top), rows=count,
                         along="x" if along_x else "y")

    # Pass devices: one finger as tall as the NMOS may be under the NWell, down to the gate endcap
    # over the cell edge. Each diffusion gets its own contacts, so the stack is drawn uncontacted with
    # every diffusion widened to a contacted one's width.
    nmos_top = wells["nwell_bottom"] - rule("NW.d")
    finger = cell.schematic.device(TREE[0]).finger_width
    row_top = nmos_top
    row_bottom = round(row_top - finger, 6)
    if row_bottom < edges["gatpoly"] + endcap - 1e-9:
        raise ValueError(f"pass devices {finger} um wide do not fit under NW.d of the NWell")
    outer = enclosure + cut + to_gate - rule("Act.c")
    inner = (2 * to_gate + cut - poly_space) / 2
    extra = [(outer, 0)] + [(inner, inner)] * 7 + [(0, outer)]
    tree = cell.stack(TREE, x=edges["activ"], y=row_bottom, contacts="-" * 9, extra=extra)
    gates = tree.gates
    slot = [round(gates[0].left - to_gate - cut / 2, 4)]
    slot += [round((left.right + right.left) / 2, 4) for left, right in zip(gates, gates[1:])]
    slot += [round(gates[-1].right + to_gate + cut / 2, 4)]

    # levels over the row: the bottom contacts (PB), then P, QB, and the top contacts (Q)
    bottom_low, bottom_high = row_bottom + enclosure, row_bottom + enclosure + cut
    top_low, top_high = row_top - enclosure - cut, row_top - enclosure
    p_low = bottom_high + space
    qb_low = p_low + wire + space
    if qb_low + wire + space > top_low + 1e-9:
        raise ValueError(f"pass devices {finger} um wide leave no room for two wires across the row")
    c_track, cb_track = 3, 4
    c_box = landing(nearest_column(slot[1]), c_track)
    if c_box[1] < p_low + wire + space - 1e-9 or c_box[3] > top_low - space + 1e-9:
        raise ValueError("the C landing does not fit between the P wire and the top contacts")

    # contacts: each diffusion's as many as its own metal's span holds, at the top or the bottom
    span = {0: (bottom_low, top_high), 1: (c_box[1], top_high), 2: (bottom_low, bottom_high),
            3: (qb_low, top_high), 4: (p_low + end, top_high), 5: (qb_low + end, top_high),
            6: (bottom_low, bottom_high), 7: (top_low, top_high), 8: (bottom_low, p_low + wire)}
    cuts = [contacts(slot[index], low, high, ENDS[index] == "T", along_x=index in (2, 6, 7, 8))
            for index, (low, high) in span.items()]

    # PB: the bottom contacts of its two diffusions, joined at their own level
    metal(slot[2] - cut / 2 - end, bottom_low, slot[6] + cut / 2 + end, bottom_high)

    # P: a wire over PB from end to end, reaching the contacts that drop to it
    metal(slot[0] - cut / 2, p_low, slot[8] + cut / 2 + end, p_low + wire)

    # QB and Q: wires to two pads in the gap before the inverters, QB over P and Q at the top contacts
    inverter_width = 2 * enclosure + 7 * cut + 12 * to_gate + 6 * gates[0].width()
    inverter_x = grid(width - edges["activ"] - inverter_width, up=False)
    pad_x = grid(tree.activ.right + to_activ + half_pad)
    if pad_x + half_pad + to_activ > inverter_x + 1e-9:
        raise ValueError("the Q and QB pads do not fit between the tree and the inverters")
    qb_pad = cell.cuts("Cont", "GatPoly", x=pad_x, y=round(qb_low + cut / 2, 4))
    q_pad = cell.cuts("Cont", "GatPoly", x=pad_x, y=round(top_low + cut / 2, 4))
    if q_pad.landing.bottom < qb_pad.landing.top + poly_space - 1e-9:
        raise ValueError("the Q and QB pads come within Gat.b of each other")
    metal(slot[5] - cut / 2, qb_low, qb_pad.top.right, qb_low + wire)
    metal(slot[7] - cut / 2 - end, top_low, q_pad.top.right, top_high)

    # C and CB: landings on neighbouring tracks, CB's over its contacts and grown to the least area
    cell.pin("C", metal(*c_box), metal(slot[1] - cut / 2, c_box[1], slot[1] + cut / 2, cuts[1].top.top))
    cb_box = landing(nearest_column(slot[3]), cb_track)
    cb_metal = [min(cb_box[0], cuts[3].top.left), min(cb_box[1], cuts[3].top.bottom),
                max(cb_box[2], cuts[3].top.right), max(cb_box[3], cuts[3].top.top)]
    grow = grid(least / (cb_metal[3] - cb_metal[1]) - (cb_metal[2] - cb_metal[0]))
    if grow > 0:
        cb_metal[0] -= grow
    cell.pin("CB", metal(*cb_metal))

    # gates: B and A by Metal1 between pads low over the row, BB and AB by poly straps over those pads,
    # each with a pad for its pin
    pad_cut = grid(max(row_top + to_activ + rule("Cnt.d"), cb_metal[3] + space,
                       max(cuts[index].top.top for index in range(9)) + space))
    pad_y = round(pad_cut + cut / 2, 4)
    strap_low = pad_cut + cut + rule("Cnt.d") + poly_space
    pin_track = next(k for k in template.signal_tracks if track(k) - across / 2 >= pad_cut - 1e-9)
    for name, first, last in (("B", 1, 3), ("A", 4, 6)):
        for index in (first, last):
            pad = cell.cuts("Cont", "GatPoly", x=centre(gates[index]), y=pad_y)
            poly(gates[index].left, gates[index].top, gates[index].right, pad.landing.bottom)
        left, right = centre(gates[first]) - cut / 2 - end, centre(gates[last]) + cut / 2 + end
        cell.pin(name, metal(left, pad_cut, right, pad_cut + cut),
                 metal(*landing(nearest_column((left + right) / 2), pin_track)))
    for name, first, last, padded in (("BB", 0, 2, 0), ("AB", 5, 7, 7)):
        strap = poly(gates[first].left, strap_low, gates[last].right, strap_low + rule("Gat.a"))
        for index in (first, last):
            poly(gates[index].left, gates[index].top, gates[index].right, strap.top)
        pad = cell.cuts("Cont", "GatPoly", x=centre(gates[padded]), y=round((strap.bottom + strap.top) / 2, 4))
        box = landing(nearest_column(centre(gates[padded])), pin_track + 1)
        left, right = min(pad.top.left, box[0]), max(pad.top.right, box[2])
        short = grid(least / across - (right - left))
        if short > 0:
            left, right = (left - short, right) if padded == 0 else (left, right + short)
        cell.pin(name, metal(left, min(pad.top.bottom, box[1]), right, max(pad.top.top, box[3])))

    # output inverters: each NMOS folded into equal fingers no taller than the row leaves over the QB
    # strap, XB's drains on the left next to Q's gates, the PMOS on the two middle gates
    strap_top = edges["gatpoly"] + rule("Gat.a")
    tallest = round(nmos_top - (strap_top + poly_space + endcap), 6)
    fingers = math.ceil(round(cell.schematic.device("MNX").w / tallest, 6))
    for name in ("MNX", "MNXB"):
        cell.schematic.devices[name] = dataclasses.replace(cell.schematic.device(name), fingers=fingers)
    if fingers != 3:
        raise ValueError(f"the inverter NMOS take {fingers} fingers each, and the inverters are drawn for 3")
    nmos = cell.stack(["MNXB", "MNX"], x=inverter_x, top=nmos_top)
    q_gates, qb_gates = nmos.gates[:3], nmos.gates[3:]
    pmos_x = round(q_gates[2].left - enclosure - cut - to_gate, 4)
    pmos = cell.stack(["MPXB", "MPX"], x=pmos_x, y=wells["nwell_bottom"] + rule("NW.c"))
    for low, high in zip((q_gates[2], qb_gates[0]), pmos.gates):
        poly(low.left, low.top, low.right, high.bottom)

    # Q and QB poly is drawn as wide as the room allows, because it carries the gates of six fingers
    # and two PMOS: QB's was the worst net of the wiring resistance check at its least width.
    # Q: the pad's poly up into the band between the NMOS and the PMOS, strapped across Q's gate tops
    band_low, band_high = q_gates[0].top, pmos.activ.bottom - to_activ
    if band_high - band_low < rule("Gat.a") - 1e-9:
        raise ValueError("the Q strap has no room between the NMOS and the PMOS")
    poly(q_pad.landing.left, q_pad.landing.top, q_pad.landing.right, band_high)
    poly(q_pad.landing.left, band_low, q_gates[2].right, band_high)

    # QB: the pad's poly down to a strap under the NMOS, thin under Q's gates and thick under QB's
    poly(qb_pad.landing.left, edges["gatpoly"], qb_pad.landing.right, qb_pad.landing.bottom)
    poly(qb_pad.landing.left, edges["gatpoly"], qb_gates[2].right, strap_top)
    poly(q_gates[2].right + poly_space, edges["gatpoly"], qb_gates[2].right, nmos.activ.bottom - to_activ)
    for gate in qb_gates:
        poly(gate.left, edges["gatpoly"], gate.right, gate.bottom)
    if q_gates[0].bottom < strap_top + poly_space - 1e-9:
        raise ValueError("Q's gates come within Gat.b of the QB strap")

    # supplies, drains joined over the NMOS, and the outputs up to the PMOS
    columns = nmos.cuts
    strip_top = max(box.top for box in columns[0]) + end
    join_low = strip_top + space
    for index in (1, 3, 5):
        metal(columns[index][0].left, 0, columns[index][0].right, strip_top)
    vdd = pmos.cuts[1]
    metal(vdd[0].left, vdd[0].bottom - end, vdd[0].right, template.height)
    outputs = {}
    for name, (first, last), high in (("XB", (0, 2), pmos.cuts[0]), ("X", (4, 6), pmos.cuts[2])):
        low = min(box.bottom for box in columns[first]) - end
        shapes = [metal(columns[index][0].left, low, columns[index][0].right, join_low + wire)
                  for index in (first, last)]
        shapes.append(metal(columns[first][0].left, join_low, columns[last][0].right, join_low + wire))
        shapes.append(metal(high[0].left, strip_top, high[0].right, high[-1].top + end))
        outputs[name] = shapes
    x_track = next(k for k in template.signal_tracks if track(k) - across / 2 >= strip_top + space - 1e-9)
    if track(x_track + 1) + across / 2 > pmos.cuts[0][-1].top + end + 1e-9:
        raise ValueError("the X and XB landings do not fit between the NMOS and the PMOS contacts")
    for name, k in (("XB", x_track), ("X", x_track + 1)):
        strip = outputs[name][-1]
        outputs[name].append(metal(*landing(nearest_column(centre(strip)), k)))
        cell.pin(name, *outputs[name])
