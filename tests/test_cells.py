import shutil

import pytest

from conftest import edited_template
from frill import cells, char, rules
from frill.layout import CELLS, _load_script
from frill.views import lef, verilog

LEF = rules.ROOT / "lef"


def copied(tmp_path, name, suffix, old, new):
    """A copy of a cell's schematic and script with one text changed in NAME.SUFFIX."""
    for ending in ("cdl", "py"):
        shutil.copy(CELLS / f"{name}.{ending}", tmp_path / f"{name}.{ending}")
    path = tmp_path / f"{name}.{suffix}"
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new))
    return tmp_path


def test_xor3_reads(template):
    cell = cells.read("frill_xor3_dcvspgb_1", template)
    assert cell.inputs == ["A", "AB", "B", "BB", "C", "CB"]
    assert cell.outputs == ["X", "XB"]
    assert cell.pairs == [["A", "AB"], ["B", "BB"], ["C", "CB"]]
    assert len(cell.states()) == 8
    assert cell.evaluate(cell.values([1, 1, 0])) == {"X": 0, "XB": 1}


def test_cpl_xor3_reads(template):
    cell = cells.read("frill_xor3_cpl_1", template)
    assert cell.inputs == ["A", "AB", "B", "BB", "C", "CB"]
    assert cell.outputs == ["X", "XB"]
    assert cell.pairs == [["A", "AB"], ["B", "BB"], ["C", "CB"]]
    for state in cell.states():
        parity = state["A"] ^ state["B"] ^ state["C"]
        assert cell.evaluate(state) == {"X": parity, "XB": 1 - parity}


def test_cpl_xor3_gives_its_dont_use_reason():
    script = _load_script(CELLS / "frill_xor3_cpl_1.py")
    assert isinstance(script.DONT_USE, str) and "static current" in script.DONT_USE
    assert not hasattr(_load_script(CELLS / "frill_xor3_dcvspgb_1.py"), "DONT_USE")


@pytest.mark.parametrize("suffix, old, new, message", [
    ("cdl", "A:I", "A:Q", "'A:Q' is not PIN:I, PIN:O or PIN:B"),
    ("cdl", "A:I", "A", "'A' is not PIN:I"),
    ("cdl", "A:I ", "", r"gives no direction for \['A'\]"),
    ("cdl", "*.PININFO", "* PININFO", "no \\*.PININFO"),
    ("py", 'FUNCTION = {"Y": "!A"}', "FUNCTION = {}", r"FUNCTION covers \[\], the outputs are \['Y'\]"),
    ("py", '"!A"', '"!B"', "reads B, which is no input"),
])
def test_bad_sources_fail(tmp_path, template, suffix, old, new, message):
    folder = copied(tmp_path, "frill_inv_1", suffix, old, new)
    with pytest.raises(cells.CellError, match=message):
        cells.read("frill_inv_1", template, folder)
    with pytest.raises(char.CharError, match=message):
        char.describe("frill_inv_1", template, LEF, folder)
    with pytest.raises(lef.AbstractError, match=message):
        verilog.model("frill_inv_1", folder, template)


def test_missing_sources_fail(tmp_path, template):
    with pytest.raises(cells.CellError, match="cannot read the schematic"):
        cells.read("frill_inv_1", template, tmp_path)
    shutil.copy(CELLS / "frill_inv_1.cdl", tmp_path)
    with pytest.raises(cells.CellError, match="no such cell script"):
        cells.read("frill_inv_1", template, tmp_path)


@pytest.mark.parametrize("pairs, message", [
    ('[["A", "AB"]]', r"dual-rail pins \['AB'\] are not ports"),
    ('[["A", "Y"]]', "mixes an input and an output"),
    ('[["Y", "A"]]', "mixes an input and an output"),
])
def test_bad_pairs_fail(tmp_path, pairs, message):
    template = rules.load(edited_template(tmp_path, "frill_inv_1 = []", f"frill_inv_1 = {pairs}"))
    with pytest.raises(cells.CellError, match=message):
        cells.read("frill_inv_1", template)


def test_cell_without_pairs_entry_fails(tmp_path):
    template = rules.load(edited_template(tmp_path, "frill_inv_1 = []\n", ""))
    with pytest.raises(cells.CellError, match="dual_rail has no entry for frill_inv_1"):
        cells.read("frill_inv_1", template)
