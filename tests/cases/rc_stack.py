# rc_stack: two NMOS in series whose shared diffusion has no contact


def draw(cell):
    cell.stack(["MN0", "MN1"], x=0.5, y=1.0, contacts="c-c")
