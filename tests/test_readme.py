# The cell table of the README against the committed LEF, and the kit's inverter against the kit's LEF

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def lef_size(path, macro):
    text = Path(path).read_text()
    block = text[text.index(f"MACRO {macro}\n"):]
    width, height = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", block).groups()
    return float(width), float(height)


def readme_rows():
    """The cell table, the one whose header is Cell, Function, Size and Area."""
    rows = {}
    text = (ROOT / "README.md").read_text()
    table = text[text.index("| Cell | Function | Size (um) | Area (um2) |"):].split("\n\n")[0]
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[0].startswith("`frill_"):
            names = re.findall(r"`(frill_\w+)`", cells[0])
            widths = re.findall(r"[0-9.]+", cells[2].split("by")[0])
            height = float(cells[2].split("by")[1])
            areas = re.findall(r"[0-9.]+", cells[3])
            for name, width, area in zip(names, widths, areas):
                rows[name] = (float(width), height, float(area))
    return rows


def test_readme_cells_match_the_lef():
    rows = readme_rows()
    assert set(rows) == {"frill_inv_1", "frill_buf_1", "frill_tap_1", "frill_fill_1", "frill_fill_2", "frill_fill_4",
                         "frill_xor3_dcvspgb_1", "frill_xor3_cpl_1"}
    for name, (width, height, area) in rows.items():
        assert lef_size(ROOT / "lef" / "frill.lef", name) == (width, height)
        assert area == pytest.approx(width * height, abs=1e-4)


def test_kit_inverter_figure():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    width, height = lef_size(kit, "sg13g2_inv_1")
    text = (ROOT / "README.md").read_text()
    assert f"`sg13g2_inv_1` is {width:.2f} um by {height:.2f} um ({width * height:.2f} um2)" in text
    ours = readme_rows()["frill_inv_1"]
    saving = round(100 * (1 - ours[2] / (width * height)))
    assert f"is {saving}% smaller" in text


def test_kit_xor3_figure():
    # the XOR3 against two sg13g2_xor2_1, both from their LEF
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    width, height = lef_size(kit, "sg13g2_xor2_1")
    text = (ROOT / "README.md").read_text()
    assert f"2 times {width:.2f} um by {height:.2f} um ({2 * width * height:.2f} um2)" in text
    ours = readme_rows()["frill_xor3_dcvspgb_1"][2]
    assert f"is {round(100 * (1 - ours / (2 * width * height)))}% smaller" in text


def test_cpl_xor3_figures():
    # the CPL XOR3 against the DCVSPGB XOR3 and two sg13g2_xor2_1, all from their LEF
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    width, height = lef_size(kit, "sg13g2_xor2_1")
    rows = readme_rows()
    cpl, dcvspgb = rows["frill_xor3_cpl_1"][2], rows["frill_xor3_dcvspgb_1"][2]
    text = (ROOT / "README.md").read_text()
    assert (f"{100 * (cpl / dcvspgb - 1):.1f}% larger than `frill_xor3_dcvspgb_1` and "
            f"{100 * (cpl / (2 * width * height) - 1):.1f}% larger than two `sg13g2_xor2_1`") in text
