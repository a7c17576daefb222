import re
import shutil

import klayout.db as db
import pytest

from conftest import CASES, edited_template
from frill import layout, pcells, rules, tech
from frill.layout import cdl

LIBRARY = ["frill_inv_1", "frill_tap_1", "frill_fill_1", "frill_fill_2", "frill_fill_4", "frill_xor3_cpl_1"]


def region(built, template, name):
    index = built.find_layer(*tech.layer(template, name))
    return db.Region(built.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()


@pytest.mark.parametrize("name", LIBRARY)
def test_cell_is_flat_on_the_site_grid(template, name):
    built = layout.build(name, template)
    assert [cell.name for cell in built.each_cell()] == [name]
    outline = region(built, template, "prBoundary.boundary").bbox()
    assert outline.height() == template.dbu_of(template.height)
    assert outline.width() % template.dbu_of(template.site_width) == 0


def test_inverter_reads_its_sizes_from_the_schematic(template):
    built = layout.build("frill_inv_1", template)
    gates = region(built, template, "GatPoly") & region(built, template, "Activ")
    widths = sorted(polygon.bbox().width() * built.dbu for polygon in gates.merged().each())
    assert widths == pytest.approx([0.36] * 3 + [0.39] * 2)
    schematic = cdl.read(layout.CELLS / "frill_inv_1.cdl")
    assert schematic.device("MN0").w == pytest.approx(0.78)
    assert schematic.device("MP0").w == pytest.approx(1.08)


def test_layer_the_kit_lacks_fails(template):
    with pytest.raises(tech.LayerError, match="Metal9"):
        layout.build("bad_layer", template, CASES)


def test_pins_must_match_the_schematic(template):
    with pytest.raises(layout.LayoutError, match="differ from the schematic"):
        layout.build("pin_mismatch", template, CASES)


def test_missing_cell_script_fails(template):
    with pytest.raises(cdl.SchematicError, match="cannot read the schematic"):
        layout.build("no_such_cell", template, CASES)


def test_off_grid_placement_fails(template):
    drawing = layout.CellDrawing("probe", template, cdl.Subcircuit("probe", []))
    with pytest.raises(rules.RuleTableError, match="off the 0.005 um grid"):
        drawing.box("Metal1", 0.1, 0.1, 0.302, 0.3)


def test_stack_geometry_keeps_the_kit_rules(template):
    stack = pcells.mos_stack(template, 0.74, 0.13, 2, "c-c")
    um = lambda units: units * template.dbu
    gates = stack.gates
    assert um(gates[1].left - gates[0].right) == pytest.approx(template.rule("Gat.b"))
    first = stack.cuts[0][0]
    assert um(gates[0].left - first.right) == pytest.approx(template.rule("Cnt.f"))
    assert um(first.left - stack.activ.left) == pytest.approx(template.rule("Cnt.c"))
    assert um(gates[0].top - stack.activ.top) == pytest.approx(template.rule("Gat.c"))
    with pytest.raises(ValueError, match="does not describe 3 diffusions"):
        pcells.mos_stack(template, 0.74, 0.13, 2, "cc")
    with pytest.raises(ValueError, match="under the kit's least width"):
        pcells.mos_stack(template, 0.14, 0.13, 1)


def test_strap_makes_up_the_end_cap(template):
    stack = pcells.mos_stack(template, 0.39, 0.13, 2, strap="top")
    um = lambda units: units * template.dbu
    assert um(stack.strap.bottom - stack.activ.top) == pytest.approx(template.rule("Gat.d"))
    assert um(stack.strap.top - stack.activ.top) >= template.rule("Gat.c")


@pytest.mark.parametrize("text, message", [
    (".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n m=2\n.ENDS\n", "repeat the device"),
    (".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos l=130n\n.ENDS\n", "has no w or l"),
    (".SUBCKT c A Y VDD VSS\nMN0 Y A VSS nokit_nmos w=1u l=130n\n.ENDS\n", "is not a MOS device"),
    (".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1q l=130n\n.ENDS\n", "cannot read the length"),
    (".SUBCKT c A Y VDD VSS\nR1 Y A 1k\n.ENDS\n", "cannot read R1"),
    ("* nothing\n", "no .SUBCKT"),
    ("", "no .SUBCKT"),
])
def test_bad_schematic_fails(tmp_path, text, message):
    path = tmp_path / "c.cdl"
    path.write_text(text)
    with pytest.raises(cdl.SchematicError, match=message):
        cdl.read(path)


def test_schematic_units(tmp_path):
    path = tmp_path / "c.cdl"
    path.write_text(".SUBCKT c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos\n+ w=780n l=0.13u ng=2\n.ENDS\n")
    device = cdl.read(path).device("MN0")
    assert (device.w, device.l, device.fingers, device.finger_width) == (0.78, 0.13, 2, 0.39)


def pmos_nwell_space(built, template):
    """Least NWell enclosure of P+ Activ over the cell alone, in um (as at a row end)."""
    um = lambda units: units * built.dbu
    nwell = region(built, template, "NWell")
    pactiv = region(built, template, "Activ") & region(built, template, "pSD") & nwell
    assert not pactiv.is_empty()
    pairs = list(nwell.enclosing_check(pactiv, template.dbu_of(1.0)).each())
    return min(um(pair.distance()) for pair in pairs)


@pytest.mark.parametrize("overhang, clear", [("0.13", True), ("0.125", False)])
def test_pmos_keeps_nw_c_at_a_row_end(tmp_path, overhang, clear):
    # D1 of the design review: the cell's own NWell must enclose its PMOS where no neighbour is
    template = rules.load(edited_template(tmp_path, "nwell_overhang = 0.13", f"nwell_overhang = {overhang}"))
    built = layout.build("pmos_at_edge", template, CASES)
    space = pmos_nwell_space(built, template)
    assert space == pytest.approx(template["edges"]["pactiv"] + float(overhang))
    assert (space >= template.rule("NW.c") - 1e-9) is clear


def test_inverter_pmos_keeps_nw_c(template):
    # tightest at the NWell's lower edge now, not at the sides (0.30 + 0.13)
    built = layout.build("frill_inv_1", template)
    assert pmos_nwell_space(built, template) == pytest.approx(0.355)


def test_each_template_draws_with_its_own_pcells(tmp_path, template):
    # KLayout keeps one library per name: a build after another template's must not reuse its PCells
    wide = rules.load(edited_template(tmp_path, "rail_width = 0.26", "rail_width = 0.28"))
    rails = []
    for each in (wide, template, wide):
        built = layout.build("frill_fill_1", each)
        rails.append(region(built, each, "Metal1").merged().bbox().height() * built.dbu)
    assert rails == pytest.approx([4.62 + 0.28, 4.62 + 0.26, 4.62 + 0.28])


def cpl_copy(tmp_path, widths):
    """The CPL XOR3's script and schematic in tmp_path, with device widths set by name prefix."""
    shutil.copy(layout.CELLS / "frill_xor3_cpl_1.py", tmp_path)
    text = (layout.CELLS / "frill_xor3_cpl_1.cdl").read_text()
    for prefix, width in widths.items():
        text = re.sub(rf"^({prefix}\w* .* w=)[0-9.]+u", rf"\g<1>{width}u", text, flags=re.M)
    (tmp_path / "frill_xor3_cpl_1.cdl").write_text(text)
    return tmp_path


def channel_widths(built, template):
    # every gate of the cell runs along y, so a channel's width is its height
    gates = region(built, template, "GatPoly") & region(built, template, "Activ")
    return sorted(round(polygon.bbox().height() * built.dbu, 3) for polygon in gates.merged().each())


def test_cpl_reads_its_widths_from_the_schematic(tmp_path, template):
    # the inverter NMOS fold into three fingers each
    folder = cpl_copy(tmp_path, {"MT": 1.48, "MN": 3.0, "MP": 0.5})
    built = layout.build("frill_xor3_cpl_1", template, folder)
    assert channel_widths(built, template) == [0.5] * 2 + [1.0] * 6 + [1.48] * 8
    outline = region(built, template, "prBoundary.boundary").bbox()
    assert outline.width() * built.dbu == pytest.approx(18 * template.site_width, rel=0, abs=1e-9)


@pytest.mark.parametrize("widths, message", [
    ({"MT": 1.52}, None),
    ({"MT": 1.525}, "1.525 um wide do not fit under NW.d"),
    ({"MT": 1.46}, None),
    ({"MT": 1.455}, "the Q and QB pads come within Gat.b"),
    ({"MN": 3.63}, None),
    ({"MN": 3.635}, "take 4 fingers each"),
    ({"MN": 2.43}, None),
    ({"MN": 2.42}, "take 2 fingers each"),
])
def test_cpl_widths_at_the_limits_of_its_rows(tmp_path, template, widths, message):
    folder = cpl_copy(tmp_path, widths)
    if message is None:
        layout.build("frill_xor3_cpl_1", template, folder)
    else:
        with pytest.raises(ValueError, match=message):
            layout.build("frill_xor3_cpl_1", template, folder)
