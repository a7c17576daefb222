"""Cell builder: runs cells/CELL.py on our PCells and writes one flat GDS per cell."""

import importlib.util
from pathlib import Path

import klayout.db as db

from frill import pcells, rules, tech
from frill.layout import cdl

CELLS = rules.ROOT / "cells"


class LayoutError(Exception):
    pass


class CellDrawing:
    """What a cell script draws with: PCell placements, boxes, pins. Lengths are in um."""

    def __init__(self, name, template, schematic):
        self.name = name
        self.template = template
        self.schematic = schematic
        self.layout = db.Layout()
        self.layout.dbu = template.dbu
        self.top = self.layout.create_cell(name)
        self.library = pcells.register(template)
        self.pins = {}

    def um(self, value):
        return self.template.dbu_of(value)

    def layer(self, name):
        return self.layout.layer(*tech.layer(self.template, name))

    def _place(self, pcell, params, shapes, trans):
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, params)
        if variant is None:
            raise LayoutError(f"{self.name}: PCell {pcell} is not in library {pcells.LIBRARY}")
        self.top.insert(db.CellInstArray(variant.cell_index(), trans))
        dbu = self.template.dbu

        def moved(item):
            if isinstance(item, db.Box):
                return item.transformed(trans).to_dtype(dbu)
            if isinstance(item, list):
                return [moved(part) for part in item]
            return item

        placed = pcells.Shapes()
        for key, value in vars(shapes).items():
            if key == "boxes":
                placed.boxes = {layer: moved(boxes) for layer, boxes in value.items()}
            else:
                setattr(placed, key, moved(value))
        return placed

    def frame(self, sites, psd=True):
        shapes = pcells.rail_frame(self.template, sites, psd)
        placed = self._place("RailFrame", {"sites": sites, "psd": psd}, shapes, db.Trans())
        self.width_sites = sites
        self.pin("VSS", placed.vss)
        self.pin("VDD", placed.vdd)
        return placed

    def stack(self, devices, x, y=None, top=None, turned=False, contacts="", strap="none", align="", extra=None):
        """A MOS stack of schematic devices, one finger each (or one device with ng fingers).

        The lower left corner of its Activ goes to (x, y), or its upper left corner to (x, top).
        A turned stack is mirrored about the diagonal, so its gates run along x and its
        fingers follow upwards.
        """
        found = [self.schematic.device(name) for name in ([devices] if isinstance(devices, str) else devices)]
        first = found[0]
        if any((device.model, device.finger_width, device.l) != (first.model, first.finger_width, first.l)
               for device in found):
            raise LayoutError(f"{self.name}: {', '.join(d.name for d in found)} differ in model or size")
        fingers = sum(device.fingers for device in found)
        params = {"w": first.finger_width, "l": first.l, "fingers": fingers, "contacts": contacts,
                  "strap": strap, "align": align, "extra": ",".join(f"{before}/{after}" for before, after in extra or [])}
        shapes = pcells.mos_stack(self.template, first.finger_width, first.l, fingers,
                                  contacts or None, strap, align or None, extra)
        orientation = db.Trans.M45 if turned else db.Trans.R0
        activ = shapes.activ.transformed(db.Trans(orientation, 0, 0))
        if (y is None) == (top is None):
            raise LayoutError(f"{self.name}: place a stack by y or by top")
        dy = self.um(y) - activ.bottom if top is None else self.um(top) - activ.top
        trans = db.Trans(orientation, self.um(x) - activ.left, dy)
        return self._place("MosStack", params, shapes, trans)

    def cuts(self, cut, below, x, y, columns=1, rows=1, along="x"):
        """A contact or via array centred on (x, y)."""
        shapes = pcells.cut_array(self.template, cut, below, columns, rows, along)
        params = {"cut": cut, "below": below, "columns": columns, "rows": rows, "along": along}
        return self._place("CutArray", params, shapes, db.Trans(self.um(x), self.um(y)))

    def landing(self, column, track, grow=True):
        """The Via1_XX landing of a pin's access point, grown to the least Metal1 area.

        It grows across the track, except on an outer track, where only 0.21 um clears the rail.
        A landing that joins other metal of its net need not grow.
        """
        access, template = self.template["access"], self.template
        along, across = access["landing_along"], access["landing_across"]
        least = template.rule("M1.d")
        if grow and track in access["outer_tracks"]:
            along = max(along, 2 * template.on_grid(least / across / 2))
        elif grow:
            across = max(across, 2 * template.on_grid(least / along / 2))
        x, y = template.column_x(column), template.track_y(track)
        return db.DBox(x - along / 2, y - across / 2, x + along / 2, y + across / 2)

    def box(self, layer, *corners):
        """A box given as x1, y1, x2, y2 or as a DBox, in um; returns the DBox."""
        x1, y1, x2, y2 = (corners[0].left, corners[0].bottom, corners[0].right, corners[0].top) \
            if len(corners) == 1 else corners
        box = db.Box(self.um(x1), self.um(y1), self.um(x2), self.um(y2))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise LayoutError(f"{self.name}: an empty {layer} box at {corners}")
        self.top.shapes(self.layer(layer)).insert(box)
        return box.to_dtype(self.template.dbu)

    def pin(self, name, *boxes, layer="Metal1"):
        """Pin purpose shapes and one label; the drawn metal under them is the script's."""
        if not boxes:
            raise LayoutError(f"{self.name}: pin {name} has no shape")
        for box in boxes:
            self.top.shapes(self.layer(f"{layer}.pin")).insert(box)
        self.pins.setdefault(name, []).extend(boxes)
        centre = boxes[0].center()
        self.top.shapes(self.layer(f"{layer}.text")).insert(db.DText(name, db.DTrans(centre.x, centre.y)))

    def finish(self):
        """Flat, with no PCell left, and every port of the schematic labelled."""
        missing = [port for port in self.schematic.ports if port not in self.pins]
        extra = [pin for pin in self.pins if pin not in self.schematic.ports]
        if missing or extra:
            raise LayoutError(f"{self.name}: pins {missing or extra} differ from the schematic's ports")
        self.top.flatten(-1, True)
        left = [cell.name for cell in self.layout.each_cell() if cell.cell_index() != self.top.cell_index()]
        if left:
            raise LayoutError(f"{self.name}: cells {left} are left beside the top cell")
        return self.layout


def _load_script(path):
    spec = importlib.util.spec_from_file_location(f"frill_cells_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such cell script") from None
    if not hasattr(module, "draw"):
        raise LayoutError(f"{path}: the cell script has no draw(cell)")
    return module


def build(name, template=None, folder=CELLS):
    template = template or rules.load()
    folder = Path(folder)
    schematic = cdl.read(folder / f"{name}.cdl", name)
    drawing = CellDrawing(name, template, schematic)
    _load_script(folder / f"{name}.py").draw(drawing)
    return drawing.finish()


def write(name, out, template=None, folder=CELLS):
    layout = build(name, template, folder)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(out), options)
    return out
