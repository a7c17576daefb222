"""Pieces of layout that several cells draw: the two-site turned-gate inverter."""

import klayout.db as db


def inverter(cell, nmos, pmos, sites=0):
    """A two-site inverter whose left edge is `sites` sites in; returns its input pad and output metal.

    Gates are turned to run along x so both devices fold into the height, strapped on the left.
    Sources go left to the supply strips and drains right to the output strip, whose access
    point is on track 6 under the second Metal2 column.
    """
    rule, template = cell.template.rule, cell.template
    edges = template["edges"]
    x0 = sites * template.site_width
    left = x0 + edges["metal1"]
    right = x0 + 2 * template.site_width - edges["metal1"]
    strip = rule("M1.a")
    end = rule("M1.c1")

    n = cell.stack(nmos, x=x0 + edges["pgate"], y=edges["activ"], turned=True, strap="bottom", align="lhl")
    p = cell.stack(pmos, x=x0 + edges["pgate"], top=template.pactiv_top, turned=True, strap="bottom", align="hlhl")

    # contact rows
    def row(contact, to_left):
        x1, x2 = (left, contact.right) if to_left else (contact.left, right)
        return cell.box("Metal1", x1, contact.bottom - end, x2, contact.top + end)

    n_source = [row(n.cuts[i][0], True) for i in (0, 2)]
    n_drain = row(n.cuts[1][0], False)
    p_drain = [row(p.cuts[i][0], False) for i in (0, 2)]
    p_source = [row(p.cuts[i][0], True) for i in (1, 3)]
    cell.box("Metal1", p_source[1].left, p_source[1].bottom, p_source[1].right, template.height)

    # supply strips
    cell.box("Metal1", left, 0, left + strip, n_source[1].top)
    cell.box("Metal1", left, p_source[0].bottom, left + strip, template.height)

    # gate: strap to strap, contact under the input
    column = sites
    cell.box("GatPoly", n.strap.left, n.strap.bottom, n.strap.right, p.strap.top)
    cell.cuts("Cont", "GatPoly", x=template.column_x(column), y=template.track_y(5))
    pad = cell.box("Metal1", cell.landing(column, 5))

    # output strip and its access point
    y_strip = cell.box("Metal1", right - strip, n_drain.bottom, right, p_drain[1].top)
    access = cell.landing(column + 1, 6)
    landing = cell.box("Metal1", access.left, access.bottom, right, p_drain[0].top)
    return pad, [y_strip, landing, n_drain, *p_drain]
