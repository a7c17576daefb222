# frill_xor3_dcvspgb_1: the eight pass devices in one NMOS row, the output inverters' NMOS in the
# bottom corners and every PMOS in a band under the VDD rail.
#
# Row order (diffusions Q P C PB QB P CB PB Q, gates AB BB B AB A B BB A) is an Euler circuit of the
# pass tree, so every diffusion is shared. B and BB are joined in Metal1 below the row (tracks 2
# and 1), AB and A by poly straps above it. Above the row Metal1 nests Q around QB, PB around P;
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

    # B and BB: Metal1 lines below the row
    for index, line_track in ((1, 1), (6, 1), (2, 2), (5, 2)):
        pad = poly_contact(centre(gate[index]), track(line_track))
        poly(gate[index].left, pad.landing.bottom, gate[index].right, gate[index].bottom)
    bb_line = metal(centre(gate[1]) - 0.13, track(1) - wire / 2, centre(gate[6]) + 0.13, track(1) + wire / 2)
    b_line = metal(centre(gate[2]) - 0.13, track(2) - wire / 2, centre(gate[5]) + 0.13, track(2) + wire / 2)
    bb_access = cell.landing(4, 1, grow=False)
    b_access = cell.landing(5, 2, grow=False)
    cell.pin("BB", bb_line, metal(bb_access.left, bb_access.bottom, bb_access.right, bb_access.top))
    cell.pin("B", b_line, metal(b_access.left, b_access.bottom, b_access.right, b_access.top))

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
    a = poly_contact(column(cb_column), track(7))
    poly(column(cb_column) - 0.065, strap_bottom, column(cb_column) + 0.065, a.landing.bottom)
    a_access = cell.landing(cb_column, 7, grow=False)
    a_left, a_right = slot[5].right + space, slot[7].left - space
    cell.pin("A", metal(a_left, a_access.bottom, a_right, a_access.top), a.top)

    # PB jumper: poly under the P line, then the PB line over slots 3 to 7
    pb_high = poly_contact(centre(slot[3]), max(p_line.top, a_access.top) + space + 0.08)
    poly(centre(slot[3]) - 0.065, pb_low.landing.top, centre(slot[3]) + 0.065, pb_high.landing.bottom)
    pb_line = metal(pb_high.top.left, pb_high.top.bottom, slot[7].right, pb_high.top.top)
    riser(7, pb_line.top)

    # Q line over slots 0 to 8
    q_bottom = pb_line.top + space
    q_line = metal(slot[0].left, q_bottom, slot[8].right, q_bottom + wire)
    riser(0, q_line.top)
    riser(8, q_line.top)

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
    metal(mk1_drain.left, q_line.bottom, mk1_drain.right, mk1_drain.top + end)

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
