# pmos_at_edge: a PMOS at the template's least clearance from the left edge, under the VDD rail


def draw(cell):
    edges = cell.template["edges"]
    cell.frame(sites=3)
    cell.stack("MP0", x=edges["pactiv"], top=cell.template.height - edges["pactiv"])
