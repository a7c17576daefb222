# Synthetic cells and placed blocks on the frill profile, drawn in nm for the template deck

import klayout.db as db

from frill import tech

NAME = "frill_case_1"
TAP = "frill_tap_1"
PAIR = ("A", "AB")
HEIGHT = 4620
SITE = 480

# a row entry for the test rule table
DUAL_RAIL = f'{NAME} = [["{PAIR[0]}", "{PAIR[1]}"]]'


def logic_features(width, height):
    """{feature: (roles, [left, bottom, right, top], label)} of a cell that passes every rule."""
    metal = ("metal1", "pin")
    return {
        "boundary": (("boundary",), [0, 0, width, height], None),
        "vss": (metal, [0, -130, width, 130], "VSS"),
        "vdd": (metal, [0, height - 130, width, height + 130], "VDD"),
        "nwell": (("nwell",), [-130, 2100, width + 130, 5020], None),
        "psd": (("psd",), [0, 2100, width, 4465], None),

        # one PMOS and one NMOS, gates drawn across the diffusion along x
        "p_activ": (("activ",), [600, 2600, 1200, 4250], None),
        "p_gate": (("gatpoly",), [450, 3200, 1350, 3330], None),
        "n_activ": (("activ",), [600, 500, 1200, 1500], None),
        "n_gate": (("gatpoly",), [450, 900, 1350, 1030], None),

        # the pair on Metal2 column x = 1680, A on Metal1 track 4 and AB on track 5, 5 nm around the landing
        "A": (metal, [1530, 1570, 1830, 1790], "A"),
        "AB": (metal, [1530, 1990, 1830, 2210], "AB"),
    }


def tap_features(width, height):
    """The tap cell: pSD and a substrate tie inset from every edge, an NWell tie under VDD."""
    metal = ("metal1", "pin")
    return {
        "boundary": (("boundary",), [0, 0, width, height], None),
        "vss": (metal, [0, -130, width, 130], "VSS"),
        "vdd": (metal, [0, height - 130, width, height + 130], "VDD"),
        "nwell": (("nwell",), [-130, 2100, width + 130, 5020], None),
        "psd": (("psd",), [160, 160, width - 160, 555], None),
        "p_tie": (("activ",), [190, 190, width - 190, 525], None),
        "n_tie": (("activ",), [240, 4100, width - 240, 4400], None),
    }


class TemplateCell:
    """A cell of named rectangles; every move changes one feature and returns the cell."""

    def __init__(self, name=NAME, width=5 * SITE, height=HEIGHT, tap=False):
        self.name = name
        self.features = (tap_features if tap else logic_features)(width, height)

    def move(self, feature, dx=0, dy=0, left=None, bottom=None, right=None, top=None):
        roles, box, label = self.features[feature]
        box = [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]
        for side, value in enumerate((left, bottom, right, top)):
            if value is not None:
                box[side] = value
        self.features[feature] = (roles, box, label)
        return self

    def add(self, feature, roles, box, label=None):
        self.features[feature] = (tuple(roles), list(box), label)
        return self

    def remove(self, feature):
        del self.features[feature]
        return self

    def relabel(self, feature, label):
        roles, box, _ = self.features[feature]
        self.features[feature] = (roles, box, label)
        return self

    def box(self, feature):
        return list(self.features[feature][1])

    def draw(self, layout, template):
        cell = layout.create_cell(self.name)
        layers = template["layers"]
        for roles, box, label in self.features.values():
            for role in roles:
                index = layout.layer(*tech.layer(template, layers.get(role, role)))
                cell.shapes(index).insert(db.Box(*box))
            if label:
                index = layout.layer(*tech.layer(template, layers["label"]))
                centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
                cell.shapes(index).insert(db.Text(label, db.Trans(*centre)))
        return cell

    def write(self, path, template):
        layout = db.Layout()
        layout.dbu = template.dbu
        self.draw(layout, template)
        layout.write(str(path))
        return path


def block(path, template, rows, name="frill_case_block"):
    """A placed block: rows of (TemplateCell, x in nm) or (TemplateCell, x, count, step) for an array
    along the row, every second row flipped about the shared rail."""
    layout = db.Layout()
    layout.dbu = template.dbu
    top = layout.create_cell(name)
    drawn = {}
    for number, row in enumerate(rows):
        for cell, x, *array in row:
            if cell.name not in drawn:
                drawn[cell.name] = cell.draw(layout, template)
            if number % 2:
                trans = db.Trans(db.Trans.M0, x, HEIGHT * (number + 1))
            else:
                trans = db.Trans(x, HEIGHT * number)
            if array:
                count, step = array
                top.insert(db.CellInstArray(drawn[cell.name].cell_index(), trans, db.Vector(step, 0),
                                            db.Vector(0, HEIGHT), count, 1))
            else:
                top.insert(db.CellInstArray(drawn[cell.name].cell_index(), trans))
    layout.write(str(path))
    return path
