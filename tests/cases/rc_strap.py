# rc_strap: an L-shaped poly strap on A and a straight one on B, each from a contacted pad under its Metal1 pin


def draw(cell):
    for name, bottom in (("A", 0.0), ("B", 2.0)):
        pad = cell.box("GatPoly", 0.0, bottom, 0.30, bottom + 0.30)
        cell.box("Cont", 0.07, bottom + 0.07, 0.23, bottom + 0.23)
        cell.pin(name, cell.box("Metal1", pad))
    cell.box("GatPoly", 0.30, 0.085, 2.30, 0.215)
    cell.box("GatPoly", 2.17, 0.215, 2.30, 1.385)
    cell.box("GatPoly", 0.30, 2.085, 1.60, 2.215)
