# pin_mismatch: rails only


def draw(cell):
    cell.frame(sites=1)
