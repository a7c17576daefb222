"""Antenna areas of each signal pin, from the connectivity of the cell layout."""

from dataclasses import dataclass

import klayout.db as db

from frill import tech

# layers that can carry a net in a cell; any other conducting layer is beyond this reader
CONDUCTORS = ("Metal1", "Cont", "GatPoly", "Activ")
UNREAD = ("Via1", "Metal2")


class AntennaError(Exception):
    pass


@dataclass
class Areas:
    gate: float
    diffusion: float


def region(layout, cell, template, name):
    index = layout.find_layer(*tech.layer(template, name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def areas(layout, cell, template, pins):
    """Gate and diffusion area in um2 on the net of each pin, given as {name: Metal1 region}.

    A net runs through Metal1, Cont, GatPoly and the diffusion (Activ less GatPoly). A channel
    never joins two nets, so a pass input counts the diffusion it touches and no more.
    """
    for name in UNREAD:
        if not region(layout, cell, template, name).is_empty():
            raise AntennaError(f"{cell.name}: the cell draws {name}, which the antenna reader does not follow")
    metal1, cont, poly, activ = (region(layout, cell, template, name) for name in CONDUCTORS)
    diffusion = activ - poly
    gate = activ & poly
    area_scale = layout.dbu ** 2

    found = {}
    for pin, shapes in pins.items():
        start = metal1.interacting(shapes)
        contacts = db.Region()
        # each round reaches at least one more contact, so the contact count bounds the loop
        for _ in range(cont.count() + 1):
            gates = poly.overlapping(contacts)
            diffusions = diffusion.overlapping(contacts)
            wires = start + metal1.overlapping(contacts)
            reached = cont.overlapping(wires + gates + diffusions)
            if reached.count() == contacts.count():
                break
            contacts = reached
        else:
            raise AntennaError(f"{cell.name}: the net of pin {pin} did not settle")
        found[pin] = Areas(round((gates & gate).area() * area_scale, 6),
                           round(diffusions.area() * area_scale, 6))
    return found
