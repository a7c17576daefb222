# frill_tap_1: a substrate tie under VSS and an NWell tie under VDD.
# Implants stay implant_inset inside every edge, so taps in neighbouring rows never meet at a corner.

LEF_CLASS = "CORE WELLTAP"
DONT_USE = "well tap, placed by the flow in columns at the tap pitch"


def draw(cell):
    rule, template = cell.template.rule, cell.template
    sites = 2
    width = sites * template.site_width
    inset = template["taps"]["implant_inset"]

    cell.frame(sites=sites, psd=False)

    # substrate tie: pSD at least pSD.a wide and pSD.k in area
    psd_height = template.on_grid(max(rule("pSD.a"), rule("pSD.k") / (width - 2 * inset)))
    psd = cell.box("pSD", inset, inset, width - inset, inset + psd_height)
    enclosure = rule("pSD.c1")
    ptap = cell.box("Activ", psd.left + enclosure, psd.bottom + enclosure, psd.right - enclosure, psd.top - enclosure)
    contact = cell.cuts("Cont", "Activ", x=width / 2, y=template.on_grid(ptap.center().y, up=False), along="y")
    cell.box("Metal1", contact.top.left, 0, contact.top.right, contact.top.top)

    # NWell tie: NW.e inside the NWell, which runs over the full width
    margin = rule("NW.e")
    top = template.height - template["edges"]["activ"]
    ntap = cell.box("Activ", margin, top - 2 * rule("Cnt.c") - rule("Cnt.a"), width - margin, top)
    contact = cell.cuts("Cont", "Activ", x=width / 2, y=ntap.center().y, along="y")
    cell.box("Metal1", contact.top.left, contact.top.bottom, contact.top.right, template.height)
