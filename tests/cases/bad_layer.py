# bad_layer: Metal9 is not a layer of the kit


def draw(cell):
    cell.frame(sites=1)
    cell.box("Metal9", 0.1, 1.0, 0.3, 1.2)
