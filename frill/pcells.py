"""Frill PCells: MOS stack, contact and via arrays, and the rail frame of the template.

Each PCell has a plain geometry function beside it, which the cell scripts call to find
where the diffusions, gates and pads of an instance lie before they wire it.
All geometry is in database units (1 nm); every edge lands on the kit's 5 nm grid.
"""

from dataclasses import dataclass, field

import klayout.db as db

from frill import rules, tech

LIBRARY = "Frill"


@dataclass
class Shapes:
    """Named boxes of one PCell variant, in its own frame."""
    boxes: dict = field(default_factory=dict)

    def add(self, layer, box, name=None):
        self.boxes.setdefault(layer, []).append(box)
        if name:
            setattr(self, name, box)
        return box


def _grid(template):
    return template.dbu_of(template["kit"]["grid"])


def _snap_down(value, grid):
    return value - value % grid


def _row_of_cuts(length, cut, space, enclosure, grid):
    """Offsets of cuts that fit in length with the enclosure at both ends, centred on the grid."""
    usable = length - 2 * enclosure
    count = (usable + space) // (cut + space)
    if count < 1:
        return []
    span = count * cut + (count - 1) * space
    start = enclosure + _snap_down((usable - span) // 2, grid)
    return [start + i * (cut + space) for i in range(count)]


# MOS stack

def mos_stack(template, w, l, fingers, contacts=None, strap="none", align=None, extra=None):
    """Gates run along y, fingers follow along x; the Activ starts at x = 0 and y = 0.

    contacts has one letter per diffusion, 'c' for a contacted one and '-' for a shared one
    between series gates. align places a column of contacts that has room to spare at its
    low end ('l'), its high end ('h') or its centre ('c'). strap joins the gate ends with a
    poly bar above or below, kept Gat.d from the Activ and wide enough to make up Gat.c.
    extra widens each diffusion by (before, after) um around its contact, so that a contact can
    line up with a routing track or leave room for a wire beside it.
    """
    rule = lambda name: template.dbu_of(template.rule(name))
    grid = _grid(template)
    width, length = template.dbu_of(w), template.dbu_of(l)
    contacts = contacts or "c" * (fingers + 1)
    align = align or "c" * (fingers + 1)
    extra = [(template.dbu_of(before), template.dbu_of(after)) if before or after else (0, 0)
             for before, after in (extra or [(0, 0)] * (fingers + 1))]
    if len(extra) != fingers + 1 or any(value < 0 for pair in extra for value in pair):
        raise ValueError(f"extra {extra} is not one (before, after) pair per diffusion")
    if len(contacts) != fingers + 1 or set(contacts) - set("c-"):
        raise ValueError(f"contacts {contacts!r} does not describe {fingers + 1} diffusions")
    if len(align) != fingers + 1 or set(align) - set("clh"):
        raise ValueError(f"align {align!r} does not describe {fingers + 1} diffusions")
    if width < rule("Act.a") or length < rule("Gat.a"):
        raise ValueError(f"a {w} by {l} um channel is under the kit's least width")

    cut, cut_space = rule("Cnt.a"), rule("Cnt.b")
    to_gate, enclosure, extension = rule("Cnt.f"), rule("Cnt.c"), rule("Act.c")
    endcap, poly_space = rule("Gat.c"), rule("Gat.b")

    shapes = Shapes()
    shapes.diffusions, shapes.gates, shapes.cuts = [], [], []
    x = 0
    for index, kind in enumerate(contacts):
        outer = index in (0, fingers)
        if kind == "c":
            left = x + (enclosure if index == 0 else to_gate) + extra[index][0]
            cuts = _row_of_cuts(width, cut, cut_space, enclosure, grid)
            if not cuts:
                raise ValueError(f"a {w} um wide channel has no room for a contact")
            slack = cuts[0] - enclosure
            shift = {"c": 0, "l": -slack, "h": slack}[align[index]]
            column = [db.Box(left, y + shift, left + cut, y + shift + cut) for y in cuts]
            for box in column:
                shapes.add("Cont", box)
            shapes.diffusions.append(db.Box(left, 0, left + cut, width))
            shapes.cuts.append(column)
            x = left + cut + (enclosure if index == fingers else to_gate) + extra[index][1]
        else:
            step = (extension if outer else poly_space) + sum(extra[index])
            shapes.diffusions.append(db.Box(x, 0, x + step, width))
            shapes.cuts.append([])
            x += step
        if index < fingers:
            gate = db.Box(x, -endcap, x + length, width + endcap)
            shapes.add("GatPoly", gate)
            shapes.gates.append(gate)
            x += length

    shapes.activ = shapes.add("Activ", db.Box(0, 0, x, width))
    if strap in ("top", "bottom"):
        first, last = shapes.gates[0], shapes.gates[-1]
        near = rule("Gat.d")
        far = max(near + rule("Gat.a"), endcap)
        if strap == "top":
            bar = db.Box(first.left, width + near, last.right, width + far)
        else:
            bar = db.Box(first.left, -far, last.right, -near)
        shapes.strap = shapes.add("GatPoly", bar)
    elif strap != "none":
        raise ValueError(f"strap {strap!r} is not none, top or bottom")
    return shapes


# Contact and via arrays

CUTS = {
    "Cont": {"below": None, "above": "Metal1", "cut": "Cnt.a", "space": "Cnt.b",
             "enclosure": {"Activ": "Cnt.c", "GatPoly": "Cnt.d"}, "above_end": "M1.c1", "above_side": "M1.c"},
    "Via1": {"below": "Metal1", "above": "Metal2", "cut": "V1.a", "space": "V1.b",
             "enclosure": {"Metal1": "V1.c"}, "below_end": "V1.c1", "above_end": "Vn.c1", "above_side": "Vn.c"},
}


def cut_array(template, cut, below, columns=1, rows=1, along="x"):
    """An array of cuts centred on the origin, with the kit's least enclosures.

    Metal ends (the larger enclosure) go along 'along', so a Via1 landing along x is Via1_XX.
    """
    spec = CUTS[cut]
    rule = lambda name: template.dbu_of(template.rule(name))
    size, space = rule(spec["cut"]), rule(spec["space"])
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    grid = _grid(template)
    if (span_x // 2) % grid or (span_y // 2) % grid:
        raise ValueError(f"a {columns} by {rows} {cut} array does not centre on the grid")

    shapes = Shapes()
    x0, y0 = -span_x // 2, -span_y // 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            shapes.add(cut, db.Box(x, y, x + size, y + size))
    core = db.Box(x0, y0, x0 + span_x, y0 + span_y)

    def enclosed(end, side):
        return core.enlarged(end, side) if along == "x" else core.enlarged(side, end)

    if below not in spec["enclosure"]:
        raise ValueError(f"{cut} does not land on {below}")
    around = rule(spec["enclosure"][below])
    if cut == "Via1":
        shapes.landing = shapes.add("Metal1", enclosed(rule(spec["below_end"]), around))
    elif below == "GatPoly":
        shapes.landing = shapes.add("GatPoly", core.enlarged(around, around))
    else:
        shapes.landing = shapes.add("Activ", core.enlarged(around, around))
    shapes.top = shapes.add(spec["above"], enclosed(rule(spec["above_end"]), rule(spec["above_side"])))
    return shapes


# Rail frame

def rail_frame(template, sites, psd=True):
    """Outline, rails, NWell and (for logic) pSD of a cell that is `sites` wide."""
    width = sites * template.dbu_of(template.site_width)
    height = template.dbu_of(template.height)
    rail = template.dbu_of(template["metal1"]["rail_width"])
    wells = template["wells"]

    shapes = Shapes()
    shapes.outline = shapes.add("prBoundary.boundary", db.Box(0, 0, width, height))
    shapes.vss = shapes.add("Metal1", db.Box(0, -rail // 2, width, rail // 2))
    shapes.vdd = shapes.add("Metal1", db.Box(0, height - rail // 2, width, height + rail // 2))
    overhang = template.dbu_of(wells["nwell_overhang"])
    shapes.add("NWell", db.Box(-overhang, template.dbu_of(wells["nwell_bottom"]),
                               width + overhang, template.dbu_of(wells["nwell_top"])))
    if psd:
        shapes.add("pSD", db.Box(0, template.dbu_of(wells["psd_bottom"]), width, template.dbu_of(wells["psd_top"])))
    return shapes


# PCell declarations

def draw(layout, cell, shapes, template):
    for name, boxes in shapes.boxes.items():
        index = layout.layer(*tech.layer(template, name))
        for box in boxes:
            cell.shapes(index).insert(box)


class _Frill(db.PCellDeclarationHelper):
    template = None

    def produce_impl(self):
        draw(self.layout, self.cell, self.shapes(), self.template)


class MosStack(_Frill):
    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Channel width per finger (um)", default=0.5)
        self.param("l", self.TypeDouble, "Channel length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeString, "Contacted diffusions (c or -)", default="")
        self.param("strap", self.TypeString, "Gate strap (none, top, bottom)", default="none")
        self.param("align", self.TypeString, "Contact columns placed low, high or centred (l, h, c)", default="")
        self.param("extra", self.TypeString, "Extra width per diffusion (before/after um, comma separated)",
                   default="")

    def display_text_impl(self):
        return f"MosStack(w={self.w}, l={self.l}, fingers={self.fingers}, {self.contacts or 'all'})"

    def shapes(self):
        extra = [tuple(float(part) for part in pair.split("/")) for pair in self.extra.split(",")] \
            if self.extra else None
        return mos_stack(self.template, self.w, self.l, self.fingers, self.contacts or None, self.strap,
                         self.align or None, extra)


class CutArray(_Frill):
    def __init__(self):
        super().__init__()
        self.param("cut", self.TypeString, "Cut layer (Cont or Via1)", default="Cont")
        self.param("below", self.TypeString, "Layer below (Activ, GatPoly or Metal1)", default="GatPoly")
        self.param("columns", self.TypeInt, "Columns", default=1)
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("along", self.TypeString, "Direction of the metal ends (x or y)", default="x")

    def display_text_impl(self):
        return f"CutArray({self.cut} on {self.below}, {self.columns}x{self.rows})"

    def shapes(self):
        return cut_array(self.template, self.cut, self.below, self.columns, self.rows, self.along)


class RailFrame(_Frill):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("psd", self.TypeBoolean, "pSD over the PMOS half", default=True)

    def display_text_impl(self):
        return f"RailFrame({self.sites} sites)"

    def shapes(self):
        return rail_frame(self.template, self.sites, self.psd)


class FrillLibrary(db.Library):
    def __init__(self, template):
        super().__init__()
        self.description = "Frill PCells"
        for declaration in (MosStack, CutArray, RailFrame):
            subclass = type(declaration.__name__, (declaration,), {"template": template})
            self.layout().register_pcell(declaration.__name__, subclass())
        self.register(LIBRARY)


_current = {}


def register(template):
    """Makes this template's PCells the ones that the library name stands for.

    KLayout keeps one library per name, so a build with another template re-registers it.
    """
    if _current.get("template") is not template:
        _current["library"] = FrillLibrary(template)
        _current["template"] = template
    return _current["library"]
