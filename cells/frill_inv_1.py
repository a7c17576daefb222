# frill_inv_1: two sites, gates turned to run along x so both devices fold into the height

from frill.layout.stages import inverter

FUNCTION = {"Y": "!A"}


def draw(cell):
    cell.frame(sites=2)
    pad, output = inverter(cell, "MN0", "MP0")
    cell.pin("A", pad)
    cell.pin("Y", *output)
