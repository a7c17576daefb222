# frill_xor3_dcvspgb_1: the eight pass devices in one NMOS row, the output inverters' NMOS in the
# bottom corners and every PMOS in a band under the VDD rail.
#
# Row order (diffusions Q P C PB QB P CB PB Q, gates AB BB B AB A B BB A) is an Euler circuit of the
# pass tree, so every diffusion is shared. Below the row B is joined by a Metal1 line and BB by a
# poly strap, AB and A by poly straps above it. Above the row Metal1 nests Q around QB, PB around P;
# PB crosses the P line in poly, and QB leaves the loops in poly, since it only drives gates and
# one keeper drain. Pins C/AB and CB/A share a Metal2 column, reached from below and above.

FUNCTION = {"X": "A ^ B ^ C", "XB": "!(A ^ B ^ C)"}

CHAIN = ["MT6", "MT2", "MT3", "MT8", "MT7", "MT1", "MT4", "MT5"]


def draw(cell):
    template, rule = cell.template, cell.template.rule
    track, column = template.track_y, template.column_x
    edges = template["edges"]
    sites = 11
    width = sites * template.site_width
    end = rule("M1.c1")
    wire = rule("M1.a")
    space = rule("M1.b")
    poly_space = rule("Gat.b")
    to_activ = rule("Gat.d")

    cell.frame(sites=sites)

    def metal(x1, y1, x2, y2):
        return cell.box("Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def poly(x1, y1, x2, y2):
        return cell.box("GatPoly", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def poly_contact(x, y, along="x"):
        return cell.cuts("Cont", "GatPoly", x=x, y=y, along=along)

    pad_width = rule("Cnt.a") + 2 * rule("Cnt.d")

    # pass tree row; x puts slots 2 and 6 under Metal2 columns 3 and 7, and the row sits high
    # enough for the Q wire to MNXB to pass under slot 1
    row_bottom = 1.30
    chain = cell.stack(CHAIN, x=0.495, y=row_bottom)
    slot = [cuts[0] for cuts in chain.cuts]
    gate = chain.gates
    centre = lambda box: round((box.left + box.right) / 2, 4)

    def riser(index, top):
        contact = slot[index]
        return metal(contact.left, contact.bottom - end, contact.right, top)

    # B: contacts right under the row, Metal1 line, landing on track 2
    # BB's gates lie outside B's, so BB has the longer wire and the landing by the VSS rail. B's
    # contacts sit as high as Gat.d and Cnt.e allow, which lets BB's strap rise, and B's line runs
    # 0.2 um past each contact to bring B's wiring close to BB's.
    b_y = row_bottom - to_activ - pad_width / 2
    for index in (2, 5):
        pad = poly_contact(centre(gate[index]), b_y)
        poly(gate[index].left, pad.landing.bottom, gate[index].right, gate[index].bottom)
    b_stretch = 0.2
    b_line = metal(centre(gate[2]) - 0.13 - b_stretch, b_y - wire / 2, centre(gate[5]) + 0.13 + b_stretch,
                   b_y + wire / 2)
    b_access = cell.landing(5, 2, grow=False)
    cell.pin("B", b_line, metal(b_access.left, b_access.bottom, b_access.right, b_line.top))

    # BB: poly strap, landing grown up to the least area
    # The strap is poly because a Metal1 line here would run 0.21 um from the VSS rail, with about
    # twice B's wiring capacitance.
    bb = poly_contact(column(4), track(1))
    strap = poly(gate[1].left, bb.landing.top - rule("Gat.a"), gate[6].right, bb.landing.top)
    for index in (1, 6):
        poly(gate[index].left, strap.bottom, gate[index].right, gate[index].bottom)
    bb_access = cell.landing(4, 1, grow=False)
    bb_height = template.on_grid(rule("M1.d") / bb_access.width())
    cell.pin("BB", metal(bb_access.left, bb_access.bottom, bb_access.right, bb_access.bottom + bb_height))

    # AB and A: poly straps above the row
    finger_top = gate[1].top
    strap_bottom = finger_top + poly_space
    strap_top = strap_bottom + rule("Gat.a")
    for first, last in ((0, 3), (4, 7)):
        poly(gate[first].left, strap_bottom, gate[last].right, strap_top)
        for index in (first, last):
            poly(gate[index].left, gate[index].top, gate[index].right, strap_top)

    # C, and AB above it on the same column, clear of the straps
    c_column = 3
    c_access = cell.landing(c_column, 4)
    c_metal = [riser(2, c_access.top), metal(c_access.left, c_access.bottom, c_access.right, c_access.top)]
    cell.pin("C", *c_metal)
    ab = poly_contact(column(c_column), track(6))
    poly(column(c_column) - 0.065, strap_bottom, column(c_column) + 0.065, ab.landing.bottom)
    ab_access = cell.landing(c_column, 6)
    cell.pin("AB", metal(ab_access.left, ab_access.bottom, ab_access.right, ab_access.top), ab.top)

    # lower contacts of the PB jumper and of QB, above the straps
    low_y = strap_top + poly_space + 0.15
    pb_low = poly_contact(centre(slot[3]), low_y)
    qb_low = poly_contact(centre(slot[4]), low_y)
    riser(3, pb_low.top.top)
    riser(4, qb_low.top.top)

    # P line over slots 1 to 5, above AB
    p_bottom = max(pb_low.top.top, ab_access.top) + space
    p_line = metal(slot[1].left, p_bottom, slot[5].right, p_bottom + wire)
    riser(1, p_line.top)
    riser(5, p_line.top)

    # CB, and A above it on the same column
    cb_column = 7
    cb_access = cell.landing(cb_column, 5, grow=False)
    cb_metal = [riser(6, cb_access.top), metal(cb_access.left, cb_access.bottom, cb_access.right, cb_access.top)]
    cell.pin("CB", *cb_metal)
    # A's landing grows down to the least area, away from the PB line and riser, with the contact
    # at its foot to keep A's poly short
    a_access = cell.landing(cb_column, 7, grow=False)
    a_bottom = a_access.top - template.on_grid(rule("M1.d") / a_access.width())
    a = poly_contact(column(cb_column), a_bottom + rule("Cnt.a") / 2)
    poly(column(cb_column) - 0.065, strap_bottom, column(cb_column) + 0.065, a.landing.bottom)
    cell.pin("A", metal(a_access.left, a_bottom, a_access.right, a_access.top), a.top)

    # PB jumper: poly under the P line, then the PB line over slots 3 to 7
    # Over A's landing the PB and Q lines step up into the 0.03 um of slack under the PMOS drains,
    # which eases PB's coupling to A. Only there, because a Q line nearer the drains all along
    # slows the cell by up to 1.1% at the middle table point. Each step is a full-height piece
    # 0.1 um long, for M1.a across its corners, and Q steps 0.1 um outside PB, for M1.b.
    lift, step = 0.03, 0.1
    pb_high = poly_contact(centre(slot[3]), max(p_line.top, a_access.top) + space + rule("Cnt.a") / 2)
    poly(centre(slot[3]) - 0.065, pb_low.landing.top, centre(slot[3]) + 0.065, pb_high.landing.bottom)
    pb_left, pb_right = a_access.left - step, a_access.right + step
    pb_line = metal(pb_high.top.left, pb_high.top.bottom, pb_left, pb_high.top.top)
    metal(pb_left - step, pb_line.bottom + lift, pb_right + step, pb_line.top + lift)
    metal(pb_right, pb_line.bottom, slot[7].right, pb_line.top)
    riser(7, pb_line.top)

    # Q line over slots 0 to 8
    # Slot 8's riser steps 0.12 um in from its contact, to 0.345 um from the X riser against 0.315 um
    # between slot 0's riser and XB's, which makes up for X's landing by the VDD rail.
    q_step = 0.12
    q_bottom = pb_line.top + space
    q_left, q_right = pb_left - 2 * step, pb_right + 2 * step
    q_line = metal(slot[0].left, q_bottom, q_left, q_bottom + wire)
    q_raised = metal(q_left - step, q_bottom + lift, q_right + step, q_bottom + wire + lift)
    metal(q_right, q_bottom, slot[8].right - q_step, q_bottom + wire)
    riser(0, q_line.top)
    metal(slot[8].left - q_step, slot[8].bottom - end, slot[8].right, slot[8].top + end)
    metal(slot[8].left - q_step, slot[8].bottom - end, slot[8].right - q_step, q_line.top)

    # QB poly: up from slot 4, across to the right edge and down to MNX
    # it runs at the height of the PMOS gate straps and becomes the right one
    pmos_width = max(cell.schematic.device(name).finger_width for name in ("MPXB", "MK2", "MK1", "MPX"))
    strap_y = template.pgate_top - pmos_width - to_activ - rule("Gat.a")
    qb_y = strap_y
    if qb_y < a.landing.top + poly_space:
        raise ValueError(f"the QB poly at {qb_y} um comes within Gat.b of the A pad")
    qb_gate = rule("Gat.a")
    qb_right = chain.activ.right + to_activ + qb_gate
    qb_x = centre(slot[4])
    poly(qb_x - qb_gate / 2, qb_low.landing.top, qb_x + qb_gate / 2, qb_y + qb_gate)
    poly(qb_x - qb_gate / 2, qb_y, qb_right, qb_y + qb_gate)

    # output NMOS in the bottom corners, turned so each is one Activ column
    left_edge = edges["metal1"]
    mnxb = cell.stack("MNXB", x=left_edge + wire + space - rule("Cnt.c"), y=edges["activ"], turned=True)
    mnx = cell.stack("MNX", x=chain.activ.right - 0.30, y=edges["activ"], turned=True)
    for device in (mnxb, mnx):
        source = device.cuts[0][0]
        metal(source.left, 0, source.right, source.top + end)
    poly(mnx.gates[0].right, mnx.gates[0].bottom, qb_right, mnx.gates[0].top)
    poly(qb_right - qb_gate, mnx.gates[0].bottom, qb_right, qb_y + qb_gate)

    # Q to MNXB's gate
    q_pad = poly_contact(centre(gate[1]) - pad_width - poly_space, mnxb.gates[0].center().y, along="y")
    poly(mnxb.gates[0].right, mnxb.gates[0].bottom, q_pad.landing.left, mnxb.gates[0].top)
    q_low = slot[0].bottom - end - space - wire
    metal(q_pad.top.left, q_pad.top.bottom, q_pad.top.right, q_low + wire)
    metal(slot[0].left, q_low, q_pad.top.right, q_low + wire)
    metal(slot[0].left, q_low, slot[0].right, slot[0].top)

    # PMOS band
    # vertical gates: the whole diffusion keeps pSD.i from the top of the pSD
    pactiv_top = template.pgate_top
    mpxb = cell.stack("MPXB", x=edges["pactiv"], top=pactiv_top, align="hh")
    mk2 = cell.stack("MK2", x=mpxb.activ.right + rule("Act.b"), top=pactiv_top, align="hh")
    mpx = cell.stack("MPX", x=width - edges["pactiv"] - mpxb.activ.width(), top=pactiv_top, align="hh")
    mk1 = cell.stack("MK1", x=mpx.activ.left - rule("Act.b") - mk2.activ.width(), top=pactiv_top, align="hh")

    for device, index in ((mpxb, 1), (mk2, 0), (mk1, 1), (mpx, 0)):
        source = device.cuts[index][0]
        metal(source.left - end, source.bottom, source.right + end, template.height)

    for left, right in ((mpxb, mk2), (mk1, mpx)):
        poly(left.gates[0].left, strap_y, right.gates[0].right, strap_y + rule("Gat.a"))
        for device in (left, right):
            poly(device.gates[0].left, strap_y, device.gates[0].right, device.gates[0].bottom)

    # Q to the left PMOS gates
    q_gate = poly_contact(round((mpxb.gates[0].right + mk2.gates[0].left) / 2, 3), strap_y - 0.08, along="y")
    metal(q_gate.top.left, min(q_line.bottom, q_gate.top.bottom), q_gate.top.right, max(q_line.top, q_gate.top.top))

    # QB up to MK2's drain
    mk2_drain = mk2.cuts[1][0]
    qb_top = poly_contact(centre(slot[4]), round((mk2_drain.bottom + mk2_drain.top) / 2, 3))
    poly(qb_x - qb_gate / 2, qb_y, qb_x + qb_gate / 2, qb_top.landing.bottom)
    metal(mk2_drain.left - end, mk2_drain.bottom, qb_top.top.right, mk2_drain.top)

    # MK1's drain to the Q line
    mk1_drain = mk1.cuts[0][0]
    metal(mk1_drain.left, q_raised.bottom, mk1_drain.right, mk1_drain.top + end)

    # outputs along the side edges
    right_edge = width - edges["metal1"]
    xb_low, xb_high = mnxb.cuts[1][0], mpxb.cuts[0][0]
    x_low, x_high = mnx.cuts[1][0], mpx.cuts[1][0]
    xb_access = cell.landing(0, 9, grow=False)
    x_access = cell.landing(10, 10, grow=False)
    xb = [metal(left_edge, xb_low.bottom, left_edge + wire, xb_high.top),
          metal(left_edge, xb_low.bottom, xb_low.right + end, xb_low.top),
          metal(left_edge, xb_high.bottom, xb_high.right + end, xb_high.top),
          metal(xb_access.left, xb_access.bottom, xb_access.right, xb_high.top)]
    x = [metal(right_edge - wire, x_low.bottom, right_edge, x_high.top),
         metal(x_low.left - end, x_low.bottom, right_edge, x_low.top),
         metal(x_high.left - end, x_high.bottom, right_edge, x_high.top),
         metal(x_access.left, x_high.bottom, x_access.right, x_access.top)]
    cell.pin("XB", *xb)
    cell.pin("X", *x)
