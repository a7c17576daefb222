# frill_buf_1: two frill_inv_1 stages side by side, the first's output wired across to the second's input

from frill.layout.stages import inverter

FUNCTION = {"X": "A"}


def draw(cell):
    template = cell.template
    cell.frame(sites=4)
    pad, inner = inverter(cell, "MN0", "MP0")
    second, output = inverter(cell, "MN1", "MP1", sites=2)

    # N: the first output strip across to the second input pad, on the pad's track
    strip = inner[0]
    cell.box("Metal1", strip.left, second.bottom, second.left, second.top)

    cell.pin("A", pad)
    cell.pin("X", *output)
