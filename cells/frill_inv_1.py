# frill_inv_1: two sites, gates turned to run along x so both devices fold into the height.
# Gates are strapped on the left, sources go left to the supply strips, drains right to Y.

FUNCTION = {"Y": "!A"}


def draw(cell):
    rule, template = cell.template.rule, cell.template
    edges = template["edges"]
    left = edges["metal1"]
    right = 2 * template.site_width - left
    strip = rule("M1.a")
    end = rule("M1.c1")

    cell.frame(sites=2)
    nmos = cell.stack("MN0", x=edges["pgate"], y=edges["activ"], turned=True, strap="bottom", align="lhl")
    pmos = cell.stack("MP0", x=edges["pgate"], top=template.pactiv_top, turned=True,
                      strap="bottom", align="hlhl")

    # contact rows
    def row(contact, to_left):
        x1, x2 = (left, contact.right) if to_left else (contact.left, right)
        return cell.box("Metal1", x1, contact.bottom - end, x2, contact.top + end)

    n_source = [row(nmos.cuts[i][0], True) for i in (0, 2)]
    n_drain = row(nmos.cuts[1][0], False)
    p_drain = [row(pmos.cuts[i][0], False) for i in (0, 2)]
    p_source = [row(pmos.cuts[i][0], True) for i in (1, 3)]
    cell.box("Metal1", p_source[1].left, p_source[1].bottom, p_source[1].right, template.height)

    # supply strips
    cell.box("Metal1", left, 0, left + strip, n_source[1].top)
    cell.box("Metal1", left, p_source[0].bottom, left + strip, template.height)

    # gate: strap to strap, contact under A
    cell.box("GatPoly", nmos.strap.left, nmos.strap.bottom, nmos.strap.right, pmos.strap.top)
    cell.cuts("Cont", "GatPoly", x=template.column_x(0), y=template.track_y(5))
    cell.pin("A", cell.box("Metal1", cell.landing(0, 5)))

    # output strip, with its access point on track 6 under Metal2 column 1
    y_strip = cell.box("Metal1", right - strip, n_drain.bottom, right, p_drain[1].top)
    access = cell.landing(1, 6)
    landing = cell.box("Metal1", access.left, access.bottom, right, p_drain[0].top)
    cell.pin("Y", y_strip, landing, n_drain, *p_drain)
