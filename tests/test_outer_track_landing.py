# A Via1 landing on track 1 or 10 against the rail, measured on a drawn probe cell

import klayout.db as db
import pytest

from conftest import CASES, edited_template
from frill import layout, rules, tech


def rail_space(name, template):
    """Least Metal1 space between each landing and the rails, in um."""
    built = layout.build(name, template, CASES)
    index = built.find_layer(*tech.layer(template, "Metal1"))
    metal = db.Region(built.top_cell().begin_shapes_rec(index)).merged()
    pairs = list(metal.space_check(template.dbu_of(0.5)).each())
    assert pairs, "no Metal1 space under 0.5 um in the probe"
    return sorted(round(pair.distance() * built.dbu, 4) for pair in pairs)


def test_landing_clears_the_026_rail(template):
    spaces = rail_space("outer_landing", template)
    assert spaces == [0.185, 0.185]
    assert min(spaces) >= template.rule("M1.b")


@pytest.mark.parametrize("rail, space, clear", [
    (0.27, 0.18, True),    # one grid step past the rule's own rail: exactly M1.b
    (0.28, 0.175, False),  # the plan's first rail, as in the failing case of R1
])
def test_landing_against_wider_rails(tmp_path, rail, space, clear):
    template = rules.load(edited_template(tmp_path, "rail_width = 0.26", f"rail_width = {rail}"))
    spaces = rail_space("outer_landing", template)
    assert spaces == [space, space]
    assert (min(spaces) >= template.rule("M1.b")) is clear


def test_yx_landing_is_too_close(template):
    spaces = rail_space("outer_landing_yx", template)
    assert spaces == [0.145, 0.145]
    assert min(spaces) < template.rule("M1.b")
