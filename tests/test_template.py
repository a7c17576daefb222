# Template rules shown on small placements of the library's own cells

import klayout.db as db
import pytest

from conftest import edited_template
from frill import layout, rules, tech


def placed(template, rows):
    """A layout of rows of (cell, x in sites); every second row is flipped about the shared rail."""
    out = db.Layout()
    out.dbu = template.dbu
    top = out.create_cell("rows")
    cells = {}
    height = template.dbu_of(template.height)
    site = template.dbu_of(template.site_width)
    for number, row in enumerate(rows):
        for name, sites in row:
            if name not in cells:
                built = layout.build(name, template)
                cells[name] = out.create_cell(name)
                cells[name].copy_tree(built.top_cell())
            if number % 2:
                trans = db.Trans(db.Trans.M0, sites * site, 2 * height * ((number + 1) // 2))
            else:
                trans = db.Trans(sites * site, height * number)
            top.insert(db.CellInstArray(cells[name].cell_index(), trans))
    index = out.find_layer(*tech.layer(template, "pSD"))
    return db.Region(top.begin_shapes_rec(index)).merged()


STAGGERED = [[("frill_fill_2", 0), ("frill_tap_1", 2), ("frill_fill_2", 4)],
             [("frill_fill_2", 0), ("frill_fill_2", 2), ("frill_tap_1", 4)]]


@pytest.mark.parametrize("psd_top, clear", [("4.465", True), ("4.47", False)])
def test_psd_of_staggered_taps(tmp_path, psd_top, clear):
    # taps one tap width apart in neighbouring rows: pSD of the two rows must keep pSD.b
    template = rules.load(edited_template(tmp_path, "psd_top = 4.465", f"psd_top = {psd_top}"))
    psd = placed(template, STAGGERED)
    limit = template.dbu_of(template.rule("pSD.b"))
    faults = psd.space_check(limit).count() + psd.width_check(template.dbu_of(template.rule("pSD.a"))).count()
    assert (faults == 0) is clear


def test_psd_reaching_the_rail_touches_at_a_corner(tmp_path):
    template = rules.load(edited_template(tmp_path, "psd_top = 4.465", "psd_top = 4.62"))
    psd = placed(template, STAGGERED)
    assert psd.width_check(template.dbu_of(template.rule("pSD.a"))).count() > 0
