"""Template conformance: every cell against the row, rails, tracks, wells and edge clearances of a
profile, and every placed block against the tap pitch. Geometry is measured in klayout.db on the
flattened cell, in database units, and compared exactly."""

import klayout.db as db

from frill import rules
from frill.qa import Finding, QAError, inputs

DECK = "template"
REQUIRED = rules.PROFILE
# the power rail runs along the top edge, the ground rail along the bottom one
TOP, BOTTOM = "top", "bottom"


class Cell:
    """One cell's flattened layers, with lengths of the profile in the layout's units."""

    def __init__(self, layout, cell, template, roles):
        self.layout, self.cell, self.template, self.name = layout, cell, template, cell.name
        self.dbu = layout.dbu
        self.regions = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            role = roles.get((info.layer, info.datatype))
            if role:
                self.regions.setdefault(role, db.Region())
                self.regions[role] += db.Region(cell.begin_shapes_rec(index))
        self.labels = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if roles.get((info.layer, info.datatype)) == "label":
                for text in db.Texts(cell.begin_shapes_rec(index)).each():
                    self.labels.append((text.string, text.position()))
        boundary = self.region("boundary")
        self.box = None if boundary.is_empty() else boundary.bbox()
        levels, body = rules.supplies(template)
        self.rail_names = {TOP: [name for name, high in levels.items() if high],
                           BOTTOM: [name for name, high in levels.items() if not high]}
        self.reserved = set(levels) | set(body)

    def region(self, role):
        return self.regions.get(role, db.Region()).merged()

    def units(self, um):
        return round(um / self.dbu)

    def um(self, units):
        return round(units * self.dbu, 6)

    def finding(self, rule, x, y, value, limit, text, box=None, unit="um"):
        value = self.um(value) if isinstance(value, int) and unit == "um" else value
        limit = self.um(limit) if isinstance(limit, int) and unit == "um" else limit
        return Finding(rule, self.name, self.um(x), self.um(y), value, limit, unit, text,
                       tuple(self.um(side) for side in box) if box else None)


# the row

def size(cell, macros):
    template, box, found = cell.template, cell.box, []
    height, site = cell.units(template["row"]["height"]), cell.units(template["row"]["site_width"])
    if box.height() != height:
        found.append(cell.finding("height", box.center().x, box.top, box.height(), height,
                                  f"the cell is {cell.um(box.height())} um high, the row {cell.um(height)} um"))
    if box.width() % site:
        found.append(cell.finding("width", box.right, box.center().y, box.width(), site,
                                  f"the cell is {cell.um(box.width())} um wide, not a whole number of "
                                  f"{cell.um(site)} um sites"))
    if macros is not None:
        if cell.name not in macros:
            found.append(cell.finding("width", box.left, box.bottom, None, None, "the LEF has no macro of this cell"))
        else:
            width, height_lef = (cell.units(side) for side in macros[cell.name])
            if height_lef != height:
                found.append(cell.finding("height", box.center().x, box.top, height_lef, height,
                                          f"the LEF SIZE is {cell.um(height_lef)} um high, the row {cell.um(height)} um"))
            if width != box.width():
                found.append(cell.finding("width", box.right, box.center().y, width, box.width(),
                                          f"the LEF SIZE is {cell.um(width)} um wide, the layout "
                                          f"{cell.um(box.width())} um"))
    return found


def band(metal, left, right, centre, reach):
    """(bottom, top) of the stretch of y around centre where metal covers all of left to right, or None."""
    window = db.Box(left, centre - reach, right, centre + reach)
    open_spans = sorted((polygon.bbox().bottom, polygon.bbox().top)
                        for polygon in (db.Region(window) - metal).merged().each())
    covered, start = [], window.bottom
    for bottom, top in open_spans:
        if bottom > start:
            covered.append((start, bottom))
        start = max(start, top)
    if start < window.top:
        covered.append((start, window.top))
    if not covered:
        return None
    return min(covered, key=lambda span: 0 if span[0] <= centre <= span[1] else min(abs(span[0] - centre),
                                                                                       abs(span[1] - centre)))


def rail_bands(cell):
    box = cell.box
    reach = box.height() // 2
    return {side: band(cell.region("metal1"), box.left, box.right, edge, reach)
            for side, edge in ((BOTTOM, box.bottom), (TOP, box.top))}


def rails(cell):
    found, box = [], cell.box
    width = cell.units(cell.template["metal1"]["rail_width"])
    for side, edge in ((BOTTOM, box.bottom), (TOP, box.top)):
        name = " or ".join(cell.rail_names[side])
        span = rail_bands(cell)[side]
        if span is None:
            found.append(cell.finding("rail_width", box.center().x, edge, None, width,
                                      f"no {name} rail: Metal1 never covers the whole width near the edge"))
            continue
        bottom, top = span
        place = (box.left, bottom, box.right, top)
        if top - bottom != width:
            found.append(cell.finding("rail_width", box.center().x, (bottom + top) // 2, top - bottom, width,
                                      f"the {name} rail is {cell.um(top - bottom)} um wide", place))
        if bottom + top != 2 * edge:
            found.append(cell.finding("rail_centre", box.center().x, (bottom + top) // 2,
                                      round((bottom + top) / 2 * cell.dbu, 6), cell.um(edge), f"the {name} rail is centred at "
                                      f"{cell.um(bottom + top) / 2:g} um, not on the edge", place))
        found += rail_pin(cell, side, span)
    return found


def rail_pin(cell, side, span):
    """The rail must carry the label of one of the profile's supply pins of its side."""
    box, names = cell.box, cell.rail_names[side]
    bottom, top = span
    on_rail = [name for name, position in cell.labels
               if box.left <= position.x <= box.right and bottom <= position.y <= top]
    if set(on_rail) & set(names):
        return []
    elsewhere = sorted({name for name, _ in cell.labels if name in names})
    text = f"the {side} rail carries no label {' or '.join(names)}"
    if on_rail:
        text += f", only {', '.join(sorted(set(on_rail)))}"
    if elsewhere:
        text += f"; {', '.join(elsewhere)} is labelled off the rail"
    return [cell.finding("rail_pin", box.center().x, (bottom + top) // 2, None, None, text,
                         (box.left, bottom, box.right, top))]


# pins and tracks

def pins(cell):
    """{name: region} of every labelled pin shape but the rails."""
    shapes = cell.region("pin")
    found = {}
    for name, position in cell.labels:
        if name in cell.reserved:
            continue
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        found.setdefault(name, db.Region())
        found[name] += shapes.interacting(probe)
    return {name: region.merged() for name, region in found.items()}


def margin(landing, shape, step, most):
    """How far the landing clears the pin shape (counted up to most grid steps), or, negative, the
    least growth of the pin shape that would take the landing in."""
    inside = lambda grown: (db.Region(landing.enlarged(step * grown, step * grown)) - shape).is_empty()
    if inside(0):
        low, high = 0, most + 1
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if inside(middle) else (low, middle)
        return low * step
    outside = lambda grown: not (db.Region(landing) - shape.sized(step * grown)).is_empty()
    low, high = 0, 1
    while outside(high) and high < 1 << 14:
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if outside(middle) else (low, middle)
    return -high * step


def access(cell, shape):
    """{track k: best margin} over the track crossings in the pin shape's reach."""
    template = cell.template
    step = cell.units(template["kit"]["grid"])
    pitch_x, offset = cell.units(template["metal2"]["pitch"]), cell.units(template["metal2"]["offset"])
    along, across = cell.units(template["access"]["landing_along"]), cell.units(template["access"]["landing_across"])
    outer = set(template["access"]["outer_tracks"])
    bbox, origin = shape.bbox(), cell.box
    best = {}
    for k in template.signal_tracks:
        y = origin.bottom + cell.units(template.track_y(k))
        if not bbox.bottom - along <= y <= bbox.top + along:
            continue
        first = -(-(bbox.left - along - origin.left - offset) // pitch_x)
        j = first
        while origin.left + offset + pitch_x * j <= bbox.right + along:
            x = origin.left + offset + pitch_x * j
            shapes = [(along, across)] if k in outer else [(along, across), (across, along)]
            for width, height in shapes:
                landing = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
                value = margin(landing, shape, step, 4)
                if value > best.get(k, (None, -10 ** 9))[1]:
                    best[k] = ((x, y), value)
            j += 1
    return best


def pin_rules(cell, macros):
    found = []
    tracks = {}
    shapes = pins(cell)
    if macros and cell.name in macros:
        signals = macros[cell.name].pins - cell.reserved
        for name in sorted(signals - set(shapes)):
            found.append(cell.finding("pin_access", cell.box.left, cell.box.bottom, None, 0,
                                      f"pin {name} of the LEF has no label in the layout"))
        for name in sorted(set(shapes) - signals):
            bbox = shapes[name].bbox() if not shapes[name].is_empty() else cell.box
            found.append(cell.finding("pin_access", bbox.center().x, bbox.center().y, None, 0,
                                      f"pin {name} of the layout is not a signal pin of the LEF"))
    for name, shape in sorted(shapes.items()):
        if shape.is_empty():
            found.append(cell.finding("pin_access", cell.box.left, cell.box.bottom, None, 0,
                                      f"the label {name} stands on no pin shape"))
            continue
        crossings = access(cell, shape)
        tracks[name] = sorted(k for k, (_, value) in crossings.items() if value >= 0)
        if not tracks[name]:
            bbox = shape.bbox()
            if crossings:
                k, ((x, y), value) = max(crossings.items(), key=lambda item: item[1][1])
                text = (f"pin {name} has no Via1 landing on a track crossing; the best, on Metal1 track {k}, "
                        f"sticks out by {cell.um(-value)} um")
                found.append(cell.finding("pin_access", x, y, value, 0, text, (bbox.left, bbox.bottom, bbox.right, bbox.top)))
            else:
                found.append(cell.finding("pin_access", bbox.center().x, bbox.center().y, None, 0,
                                          f"pin {name} reaches no signal track crossing",
                                          (bbox.left, bbox.bottom, bbox.right, bbox.top)))
    pairs = cell.template["dual_rail"][cell.name]
    for true, complement in pairs:
        missing = [pin for pin in (true, complement) if pin not in shapes]
        if missing:
            found.append(cell.finding("pair_tracks", cell.box.left, cell.box.bottom, None, 1,
                                      f"pair {true}/{complement}: pin {missing[0]} is not in the layout", unit="tracks"))
            continue
        if not tracks.get(true) or not tracks.get(complement):
            continue
        distances = {abs(a - b) for a in tracks[true] for b in tracks[complement]}
        if 1 not in distances:
            nearest = min(distances - {0} or distances)
            shape = shapes[complement].bbox()
            found.append(cell.finding("pair_tracks", shape.center().x, shape.center().y, nearest, 1,
                                      f"pair {true}/{complement} on tracks {tracks[true]} and {tracks[complement]}, "
                                      f"{nearest} apart", (shape.left, shape.bottom, shape.right, shape.top),
                                      unit="tracks"))
    return found


# wells and implants

def edges_at(cell, rule, region, expected, what):
    found = []
    if region.is_empty():
        return [cell.finding(rule, cell.box.center().x, cell.box.center().y, None, None, f"the cell has no {what}")]
    bbox = region.bbox()
    place = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    for side, value, limit, x, y in (("bottom", bbox.bottom, expected[1], bbox.center().x, bbox.bottom),
                                     ("top", bbox.top, expected[3], bbox.center().x, bbox.top),
                                     ("left", bbox.left, expected[0], bbox.left, bbox.center().y),
                                     ("right", bbox.right, expected[2], bbox.right, bbox.center().y)):
        if value != limit:
            found.append(cell.finding(rule, x, y, value, limit,
                                      f"{what} {side} edge at {cell.um(value)} um, the template's at {cell.um(limit)} um",
                                      place))
    if not (db.Region(bbox) - region).is_empty():
        found.append(cell.finding(rule, bbox.center().x, bbox.center().y, None, None,
                                  f"{what} is not one rectangle", place))
    return found


def across_rails(cell, region):
    """The part of a region that runs over the whole cell width and out across the top or bottom edge:
    the kit's ties and their implant, which a profile may accept (D8). Shapes joined to a tie keep the
    rest of their outline."""
    box, ties = cell.box, db.Region()
    if not cell.template["edges"].get("activ_across_rails"):
        return ties
    for edge in (box.bottom, box.top):
        span = band(region, box.left, box.right, edge, box.height() // 2)
        if span and span[0] < edge < span[1]:
            ties += region & db.Region(db.Box(box.left - box.width(), span[0], box.right + box.width(), span[1]))
    return ties


def wells(cell):
    template, box = cell.template, cell.box
    wells = template["wells"]
    overhang = cell.units(wells["nwell_overhang"])
    found = edges_at(cell, "nwell", cell.region("nwell"),
                     (box.left - overhang, box.bottom + cell.units(wells["nwell_bottom"]),
                      box.right + overhang, box.bottom + cell.units(wells["nwell_top"])), "NWell")
    taps = template.data.get("taps")
    psd = cell.region("psd")
    if taps and cell.name == taps["cell"]:
        inset = cell.units(taps["implant_inset"])
        for polygon in psd.each():
            bbox = polygon.bbox()
            gaps = [(bbox.left - box.left, "left", bbox.left, bbox.center().y),
                    (box.right - bbox.right, "right", bbox.right, bbox.center().y),
                    (bbox.bottom - box.bottom, "bottom", bbox.center().x, bbox.bottom),
                    (box.top - bbox.top, "top", bbox.center().x, bbox.top)]
            gap, side, x, y = min(gaps)
            if gap < inset:
                found.append(cell.finding("tap_implant", x, y, gap, inset,
                                          f"the tap's pSD is {cell.um(gap)} um from the {side} edge",
                                          (bbox.left, bbox.bottom, bbox.right, bbox.top)))
    else:
        past = cell.units(wells.get("psd_overhang", 0))
        found += edges_at(cell, "psd", psd - across_rails(cell, psd),
                          (box.left - past, box.bottom + cell.units(wells["psd_bottom"]),
                           box.right + past, box.bottom + cell.units(wells["psd_top"])), "pSD")
    return found


# clearance from the cell edges

def nearest_edges(cell, rule, region, limit, what):
    """One finding for each edge that a shape comes nearer to than the limit, at the nearest shape."""
    box, found = cell.box, []
    worst = {}
    for polygon in region.each():
        bbox = polygon.bbox()
        for side, gap, x, y in (("left", bbox.left - box.left, bbox.left, bbox.center().y),
                                ("right", box.right - bbox.right, bbox.right, bbox.center().y),
                                ("bottom", bbox.bottom - box.bottom, bbox.center().x, bbox.bottom),
                                ("top", box.top - bbox.top, bbox.center().x, bbox.top)):
            if side not in worst or gap < worst[side][0]:
                worst[side] = (gap, x, y, bbox)
    for side in ("left", "right", "bottom", "top"):
        if side in worst and worst[side][0] < limit:
            gap, x, y, bbox = worst[side]
            found.append(cell.finding(rule, x, y, gap, limit, f"{what} is {cell.um(gap)} um from the {side} edge",
                                      (bbox.left, bbox.bottom, bbox.right, bbox.top)))
    return found


def clearances(cell):
    template, box = cell.template, cell.box
    edges = template["edges"]
    activ = cell.region("activ")
    activ -= across_rails(cell, activ)
    metal = cell.region("metal1")
    for span in rail_bands(cell).values():
        if span:
            metal -= db.Region(db.Box(box.left - box.width(), span[0], box.right + box.width(), span[1]))
    found = nearest_edges(cell, "edge_activ", activ, cell.units(edges["activ"]), "Activ")
    found += nearest_edges(cell, "edge_gatpoly", cell.region("gatpoly"), cell.units(edges["gatpoly"]), "GatPoly")
    found += nearest_edges(cell, "edge_metal1", metal.merged(), cell.units(edges["metal1"]), "Metal1 off the rails")
    return found


def enclosure(cell, rule, outer, inner, limit, what, around):
    found = []
    if inner.is_empty():
        return found
    outside = inner - outer
    for polygon in outside.merged().each():
        bbox = polygon.bbox()
        found.append(cell.finding(rule, bbox.center().x, bbox.center().y, -min(bbox.width(), bbox.height()), limit,
                                  f"{what} reaches outside the cell's own {around}",
                                  (bbox.left, bbox.bottom, bbox.right, bbox.top)))
    pairs = outer.enclosing_check(inner & outer, limit, False, db.Metrics.Projection)
    if pairs.count():
        pair = min(pairs.each(), key=lambda pair: pair.distance())
        bbox = pair.bbox()
        found.append(cell.finding(rule, bbox.center().x, bbox.center().y, pair.distance(), limit,
                                  f"{what} is {cell.um(pair.distance())} um inside the cell's own {around}",
                                  (bbox.left, bbox.bottom, bbox.right, bbox.top)))
    return found


def pmos(cell):
    template = cell.template
    activ, psd, nwell = cell.region("activ"), cell.region("psd"), cell.region("nwell")
    diffusion = (activ & psd).interacting(nwell)
    gates = cell.region("gatpoly") & diffusion
    # a tie across the rail that is butted to the diffusion carries on as N+ where the pSD stops, so that
    # edge needs no enclosure; any other Activ out of pSD is the diffusion reaching past its implant
    butted = (activ - psd).interacting(diffusion).interacting(across_rails(cell, activ))
    diffusion = (diffusion + (activ - psd).interacting(diffusion) - butted).merged()
    found = enclosure(cell, "pactiv_psd", psd + butted, diffusion, cell.units(template.length("edges", "pactiv")),
                      "PMOS diffusion", "pSD")
    found += enclosure(cell, "pgate_psd", psd, gates, cell.units(template.length("edges", "pgate")),
                       "PMOS gate", "pSD")
    found += enclosure(cell, "pactiv_nwell", nwell, diffusion, cell.units(template.length("edges", "pactiv_nwell")),
                       "PMOS diffusion", "NWell")
    return found


# placed blocks

def tap_pitch(layout, top, template):
    """Each row of a placed block: the farthest point of a logic cell from the nearest tap of its row."""
    taps = template.data.get("taps")
    dbu = layout.dbu
    if not taps:
        raise QAError(f"{top.name} is a placed block, and [profile.{template.profile}] has no taps table to judge "
                      f"its tap pitch by")
    limit = round(taps["pitch_sites"] * template["row"]["site_width"] / dbu)
    index = {role: layout.find_layer(*layer) for layer, role in inputs.layer_map(template).items()
             if role in ("boundary", "activ")}
    rows = {}
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        outline = child.bbox_per_layer(index["boundary"])
        if outline.empty():
            continue
        has_devices = index["activ"] is not None and not child.bbox_per_layer(index["activ"]).empty()
        kind = "tap" if child.name == taps["cell"] else ("logic" if has_devices else "fill")
        # an array places each member on its own
        for trans in instance.cell_inst.each_cplx_trans():
            bbox = outline.transformed(trans)
            rows.setdefault(bbox.bottom, []).append((kind, bbox, child.name))
    found = []
    for bottom, members in sorted(rows.items()):
        tapped = sorted((bbox.left, bbox.right) for kind, bbox, _ in members if kind == "tap")
        for kind, bbox, name in members:
            if kind != "logic":
                continue
            if not tapped:
                found.append(Finding("tap_pitch", top.name, round(bbox.left * dbu, 6), round(bottom * dbu, 6), None,
                                     round(limit * dbu, 6), "um", f"{name} stands in a row with no tap",
                                     tuple(round(side * dbu, 6) for side in (bbox.left, bbox.bottom, bbox.right, bbox.top))))
                continue
            points = [bbox.left, bbox.right] + [(a[1] + b[0]) // 2 for a, b in zip(tapped, tapped[1:])
                                                if bbox.left <= (a[1] + b[0]) // 2 <= bbox.right]
            distance = lambda x: min(0 if left <= x <= right else min(abs(x - left), abs(x - right))
                                     for left, right in tapped)
            far = max(points, key=distance)
            if distance(far) > limit:
                found.append(Finding("tap_pitch", top.name, round(far * dbu, 6), round(bbox.center().y * dbu, 6),
                                     round(distance(far) * dbu, 6), round(limit * dbu, 6), "um",
                                     f"{name} reaches {round(distance(far) * dbu, 6)} um from the nearest tap of its row",
                                     tuple(round(side * dbu, 6) for side in (bbox.left, bbox.bottom, bbox.right, bbox.top))))
    return found, None


def check_cell(cell, macros):
    if cell.box is None:
        return [cell.finding("height", 0, 0, None, None, "the cell has no boundary shape, so nothing else was measured")]
    return size(cell, macros) + rails(cell) + pin_rules(cell, macros) + wells(cell) + clearances(cell) + pmos(cell)


def run(template, gds_files, lef_files):
    """(checked cells, findings, notes)."""
    macros = None
    if lef_files:
        macros = {}
        for path in lef_files:
            macros.update(inputs.read_lef(path))
    roles = inputs.layer_map(template)
    listed = template["dual_rail"]
    cells, findings, notes = [], [], []
    for path in gds_files:
        layout = inputs.read_gds(path, template)
        for top in layout.top_cells():
            if top.name in listed:
                cells.append(top.name)
                findings += check_cell(Cell(layout, top, template, roles), macros)
                continue
            # placed cells carry a boundary; via cells of the routing do not
            boundary = next((layout.find_layer(*layer) for layer, role in roles.items() if role == "boundary"), None)
            children = {layout.cell(instance.cell_index).name for instance in top.each_inst()
                        if boundary is not None and not layout.cell(instance.cell_index).bbox_per_layer(boundary).empty()}
            strangers = sorted(children - set(listed))
            if not children or strangers:
                name = top.name if not children else strangers[0]
                raise QAError(f"{path}: cell {name} is not listed by [profile.{template.profile}.dual_rail] "
                              f"of {template.path}")
            cells.append(top.name)
            found, note = tap_pitch(layout, top, template)
            findings += found
            notes.append(note or f"`{top.name}` is a placed block: only tap_pitch was run on it, over the "
                                 f"instances of {len(children)} cells of the library.")
    return cells, findings, notes
