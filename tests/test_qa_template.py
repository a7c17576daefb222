# Template deck run through its command line on synthetic cells drawn at test time

import json
import subprocess
import sys

import klayout.db as db
import pytest

from cases.template_cell import DUAL_RAIL, NAME, SITE, TAP, TemplateCell, block
from conftest import edited_template
from frill import rules, tech

ROOT = rules.ROOT
WIDTH = 5 * SITE
REPORTS = ("template.json", "template.md", "template.lyrdb")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("table")
    return edited_template(folder, "[profile.frill.dual_rail]\n", f"[profile.frill.dual_rail]\n{DUAL_RAIL}\n")


@pytest.fixture(scope="module")
def profile(table):
    return rules.load(table)


def deck(folder, gds, table, lef=(), profile="frill"):
    report = folder / "report"
    command = [sys.executable, "-m", "frill.qa", "template", "--profile", profile, "--rules", str(table),
               "--gds", *map(str, gds)]
    if lef:
        command += ["--lef", *map(str, lef)]
    command += ["--report", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), report


def findings(folder, gds, table, lef=()):
    run, report = deck(folder, gds, table, lef)
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "template.json").read_text())["findings"]
    assert run.returncode == (1 if found else 0)
    return found


def check(folder, cell, table, profile, lef=()):
    return findings(folder, [cell.write(folder / f"{cell.name}.gds", profile)], table, lef)


def rounded(value):
    return round(value, 6) if isinstance(value, float) else value


def summary(found):
    return sorted(((item["rule"], rounded(item["value"]), rounded(item["limit"])) for item in found), key=str)


def expect(*items):
    return sorted(((rule, rounded(value), rounded(limit)) for rule, value, limit in items), key=str)


def lef(path, macros, pins=("A", "AB"), supplies=(), body=()):
    """Macros of a size, each with the synthetic cell's signal pins, and supply pins as (name, USE) and
    body pins where given. A body pin carries no USE, as in a LEF that says nothing of it."""
    text = "VERSION 5.8 ;\n"
    for name, (width, height) in macros.items():
        text += f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\n"
        text += "".join(f"  PIN {pin}\n    USE SIGNAL ;\n  END {pin}\n" for pin in pins)
        text += "".join(f"  PIN {pin}\n    USE {use} ;\n  END {pin}\n" for pin, use in supplies)
        text += "".join(f"  PIN {pin}\n    DIRECTION INOUT ;\n  END {pin}\n" for pin in body)
        text += f"END {name}\n"
    path.write_text(text + "END LIBRARY\n")
    return path


def probe(cell, role, side, gap, height=130, y=600):
    """A 200 nm wide shape of one layer at a gap from one edge, clear of every other feature."""
    width, top = cell.box("boundary")[2], cell.box("boundary")[3]
    box = {"left": [gap, y, gap + 200, y + height],
           "right": [width - gap - 200, y, width - gap, y + height],
           "bottom": [1500, gap, 1700, gap + height],
           "top": [1500, top - gap - height, 1700, top - gap]}[side]
    return cell.add(f"{role}_{side}_{y}", (role,), box)


def test_synthetic_cell_is_clean(tmp_path, table, profile):
    assert check(tmp_path, TemplateCell(), table, profile) == []
    assert check(tmp_path, TemplateCell(TAP, width=2 * SITE, tap=True), table, profile) == []


# one grid step either side of every limit

CELL_CASES = {
    "height": [
        ("row height", lambda: TemplateCell(height=4620), []),
        ("no boundary", lambda: TemplateCell().remove("boundary"), [("height", None, None)]),
        ("5 nm low", lambda: TemplateCell(height=4615), [("height", 4.615, 4.62)]),
        ("5 nm high", lambda: TemplateCell(height=4625), [("height", 4.625, 4.62)]),
    ],
    "width": [
        ("five sites", lambda: TemplateCell(width=2400), []),
        ("5 nm narrow", lambda: TemplateCell(width=2395), [("width", 2.395, 0.48)]),
        ("5 nm wide", lambda: TemplateCell(width=2405), [("width", 2.405, 0.48)]),
    ],
    # a rail one step off its width cannot stay centred on the 5 nm grid
    "rail_width": [
        ("both at 0.26", lambda: TemplateCell(), []),
        ("VSS 5 nm narrow", lambda: TemplateCell().move("vss", top=125),
         [("rail_width", 0.255, 0.26), ("rail_centre", -0.0025, 0.0)]),
        ("VSS 5 nm wide", lambda: TemplateCell().move("vss", bottom=-135),
         [("rail_width", 0.265, 0.26), ("rail_centre", -0.0025, 0.0)]),
        ("VDD 5 nm narrow", lambda: TemplateCell().move("vdd", top=4745),
         [("rail_width", 0.255, 0.26), ("rail_centre", 4.6175, 4.62)]),
        ("VDD 5 nm wide", lambda: TemplateCell().move("vdd", bottom=4485),
         [("rail_width", 0.265, 0.26), ("rail_centre", 4.6175, 4.62)]),
        # with no band found, the VSS metal is measured against the edges like any other Metal1
        ("VSS stops 5 nm short", lambda: TemplateCell().move("vss", right=WIDTH - 5),
         [("rail_width", None, 0.26), ("edge_metal1", 0.0, 0.09), ("edge_metal1", 0.005, 0.09),
          ("edge_metal1", -0.13, 0.09)]),
        ("no VDD", lambda: TemplateCell().remove("vdd"), [("rail_width", None, 0.26)]),
    ],
    "rail_centre": [
        ("both on the edge", lambda: TemplateCell(), []),
        ("VSS 5 nm up", lambda: TemplateCell().move("vss", dy=5), [("rail_centre", 0.005, 0.0)]),
        ("VSS 5 nm down", lambda: TemplateCell().move("vss", dy=-5), [("rail_centre", -0.005, 0.0)]),
        ("VDD 5 nm up", lambda: TemplateCell().move("vdd", dy=5), [("rail_centre", 4.625, 4.62)]),
        ("VDD 5 nm down", lambda: TemplateCell().move("vdd", dy=-5), [("rail_centre", 4.615, 4.62)]),
    ],
    # A is 300 by 220 nm around a 290 by 210 nm landing, so it keeps 5 nm on every side
    "pin_access": [
        ("A 5 nm up", lambda: TemplateCell().move("A", dy=5), []),
        ("A 10 nm up", lambda: TemplateCell().move("A", dy=10), [("pin_access", -0.005, 0)]),
        ("A 10 nm down", lambda: TemplateCell().move("A", dy=-10), [("pin_access", -0.005, 0)]),
        ("A 5 nm right", lambda: TemplateCell().move("A", dx=5), []),
        ("A 10 nm right", lambda: TemplateCell().move("A", dx=10), [("pin_access", -0.005, 0)]),
        ("A 10 nm left", lambda: TemplateCell().move("A", dx=-10), [("pin_access", -0.005, 0)]),
        ("A upright on inner track 4", lambda: TemplateCell().move("A", left=1570, bottom=1530, right=1790, top=1830),
         []),
        ("A upright on outer track 1",
         lambda: TemplateCell().move("A", left=1570, bottom=270, right=1790, top=570),
         [("pin_access", -0.035, 0)]),
        ("A along on outer track 1, AB on track 2",
         lambda: TemplateCell().move("A", bottom=315, top=525).move("AB", bottom=735, top=945), []),
        ("AB label on no shape", lambda: TemplateCell().remove("AB").add("AB", (), [1530, 1990, 1830, 2210], "AB"),
         [("pin_access", None, 0)]),
    ],
    "pair_tracks": [
        ("AB on track 3", lambda: TemplateCell().move("AB", dy=-840), []),
        ("AB on track 6", lambda: TemplateCell().move("AB", dy=420), [("pair_tracks", 2, 1)]),
        ("AB on track 4 beside A", lambda: TemplateCell().move("AB", left=570, bottom=1570, right=870, top=1790),
         [("pair_tracks", 0, 1)]),
        ("AB upright on tracks 6 and 7",
         lambda: TemplateCell().move("AB", left=1570, bottom=2370, right=1790, top=3090), [("pair_tracks", 2, 1)]),
        ("AB upright on tracks 5 and 6",
         lambda: TemplateCell().move("AB", left=1570, bottom=1950, right=1790, top=2670), []),
        ("no AB", lambda: TemplateCell().remove("AB"), [("pair_tracks", None, 1)]),
    ],
    "nwell": [
        ("bottom 5 nm up", lambda: TemplateCell().move("nwell", bottom=2105), [("nwell", 2.105, 2.1)]),
        ("bottom 5 nm down", lambda: TemplateCell().move("nwell", bottom=2095), [("nwell", 2.095, 2.1)]),
        ("top 5 nm up", lambda: TemplateCell().move("nwell", top=5025), [("nwell", 5.025, 5.02)]),
        ("top 5 nm down", lambda: TemplateCell().move("nwell", top=5015), [("nwell", 5.015, 5.02)]),
        ("left 5 nm in", lambda: TemplateCell().move("nwell", left=-125), [("nwell", -0.125, -0.13)]),
        ("left 5 nm out", lambda: TemplateCell().move("nwell", left=-135), [("nwell", -0.135, -0.13)]),
        ("right 5 nm in", lambda: TemplateCell().move("nwell", right=WIDTH + 125), [("nwell", 2.525, 2.53)]),
        ("right 5 nm out", lambda: TemplateCell().move("nwell", right=WIDTH + 135), [("nwell", 2.535, 2.53)]),
        ("split", lambda: TemplateCell().move("nwell", right=2000).add("nwell_right", ("nwell",),
                                                                        [2100, 2100, WIDTH + 130, 5020]),
         [("nwell", None, None)]),
        ("no NWell", lambda: TemplateCell().remove("nwell"), [("nwell", None, None)]),
    ],
    "psd": [
        ("bottom 5 nm up", lambda: TemplateCell().move("psd", bottom=2105), [("psd", 2.105, 2.1)]),
        ("bottom 5 nm down", lambda: TemplateCell().move("psd", bottom=2095), [("psd", 2.095, 2.1)]),
        ("top 5 nm up", lambda: TemplateCell().move("psd", top=4470), [("psd", 4.47, 4.465)]),
        ("top 5 nm down", lambda: TemplateCell().move("psd", top=4460), [("psd", 4.46, 4.465)]),
        ("left 5 nm in", lambda: TemplateCell().move("psd", left=5), [("psd", 0.005, 0.0)]),
        ("left 5 nm out", lambda: TemplateCell().move("psd", left=-5), [("psd", -0.005, 0.0)]),
        ("right 5 nm in", lambda: TemplateCell().move("psd", right=WIDTH - 5), [("psd", 2.395, 2.4)]),
        ("right 5 nm out", lambda: TemplateCell().move("psd", right=WIDTH + 5), [("psd", 2.405, 2.4)]),
    ],
    "edge_activ": [
        (f"{side} at {gap} nm", lambda side=side, gap=gap: probe(TemplateCell(), "activ", side, gap,
                                                                  35 if side == "top" else 130),
         [] if gap >= 105 else [("edge_activ", gap / 1000, 0.105)])
        for side in ("left", "right", "bottom", "top") for gap in (110, 105, 100)
    ],
    "edge_gatpoly": [
        (f"{side} at {gap} nm", lambda side=side, gap=gap: probe(TemplateCell(), "gatpoly", side, gap),
         [] if gap >= 90 else [("edge_gatpoly", gap / 1000, 0.09)])
        for side in ("left", "right", "bottom", "top") for gap in (95, 90, 85)
    ],
    # Metal1 near the top or bottom edge joins the rail, so only the sides are probed
    "edge_metal1": [
        (f"{side} at {gap} nm", lambda side=side, gap=gap: probe(TemplateCell(), "metal1", side, gap),
         [] if gap >= 90 else [("edge_metal1", gap / 1000, 0.09)])
        for side in ("left", "right") for gap in (95, 90, 85)
    ],
    "pactiv_psd": [
        ("top 185 nm under pSD", lambda: TemplateCell().move("p_activ", top=4280), []),
        ("top 180 nm under pSD", lambda: TemplateCell().move("p_activ", top=4285), []),
        ("top 175 nm under pSD", lambda: TemplateCell().move("p_activ", top=4290), [("pactiv_psd", 0.175, 0.18)]),
        ("top on the pSD edge", lambda: TemplateCell().move("p_activ", top=4465), [("pactiv_psd", 0.0, 0.18)]),
        ("top 5 nm past pSD", lambda: TemplateCell().move("p_activ", top=4470),
         [("pactiv_psd", -0.005, 0.18), ("pactiv_psd", 0.0, 0.18)]),
        # at a side edge pSD.c and NW.c meet: 0.18 inside pSD is 0.31 inside NWell
        ("left at 180 nm", lambda: TemplateCell().move("p_activ", left=180), []),
        ("left at 175 nm", lambda: TemplateCell().move("p_activ", left=175),
         [("pactiv_psd", 0.175, 0.18), ("pactiv_nwell", 0.305, 0.31)]),
    ],
    "pgate_psd": [
        ("gate 305 nm under pSD", lambda: TemplateCell().move("p_gate", bottom=4030, top=4160), []),
        ("gate 300 nm under pSD", lambda: TemplateCell().move("p_gate", bottom=4035, top=4165), []),
        ("gate 295 nm under pSD", lambda: TemplateCell().move("p_gate", bottom=4040, top=4170),
         [("pgate_psd", 0.295, 0.3)]),
    ],
    "pactiv_nwell": [
        ("bottom 315 nm in", lambda: TemplateCell().move("p_activ", bottom=2415), []),
        ("bottom 310 nm in", lambda: TemplateCell().move("p_activ", bottom=2410), []),
        ("bottom 305 nm in", lambda: TemplateCell().move("p_activ", bottom=2405), [("pactiv_nwell", 0.305, 0.31)]),
        # the diffusion crosses the NWell and pSD bottom: it reaches 50 nm out of both, and the part inside
        # meets both edges
        ("bottom 50 nm past NWell", lambda: TemplateCell().move("p_activ", bottom=2050),
         [("pactiv_nwell", -0.05, 0.31), ("pactiv_nwell", 0.0, 0.31), ("pactiv_psd", -0.05, 0.18),
          ("pactiv_psd", 0.0, 0.18)]),
        # P+ Activ with no NWell under it reads as a substrate tie, so only the broken NWell is reported
        ("NWell split around the PMOS", lambda: TemplateCell().move("nwell", right=500).add(
            "nwell_right", ("nwell",), [1300, 2100, WIDTH + 130, 5020]), [("nwell", None, None)]),
    ],
}


def cell_cases():
    for rule, rows in CELL_CASES.items():
        for name, build, expected, *fault in rows:
            marks = [pytest.mark.xfail(strict=True, reason=fault[0])] if fault else []
            yield pytest.param(build, expected, id=f"{rule}: {name}", marks=marks)


@pytest.mark.parametrize("build, expected", list(cell_cases()))
def test_rule_limits(tmp_path, table, profile, build, expected):
    assert summary(check(tmp_path, build(), table, profile)) == expect(*expected)


# the tap cell's own implant

def tap():
    return TemplateCell(TAP, width=2 * SITE, tap=True)


# pSD raised to the top edge would cover the NWell tie, so that case drops the tie
TAP_CASES = [
    ("inset 160 nm", lambda: tap(), []),
    ("inset 165 nm", lambda: tap().move("psd", left=165, bottom=165, right=795), []),
    ("left 155 nm", lambda: tap().move("psd", left=155), [("tap_implant", 0.155, 0.16)]),
    ("right 155 nm", lambda: tap().move("psd", right=805), [("tap_implant", 0.155, 0.16)]),
    ("bottom 155 nm", lambda: tap().move("psd", bottom=155), [("tap_implant", 0.155, 0.16)]),
    ("top 160 nm", lambda: tap().remove("n_tie").move("psd", top=4460), []),
    ("top 155 nm", lambda: tap().remove("n_tie").move("psd", top=4465), [("tap_implant", 0.155, 0.16)]),
]


@pytest.mark.parametrize("build, expected", [pytest.param(build, expected, id=name)
                                             for name, build, expected in TAP_CASES])
def test_tap_implant(tmp_path, table, profile, build, expected):
    assert summary(check(tmp_path, build(), table, profile)) == expect(*expected)


@pytest.mark.parametrize("left, bottom, place", [(155, 150, (0.4775, 0.15)), (150, 155, (0.15, 0.355))])
def test_tap_implant_reports_the_nearer_edge(tmp_path, table, profile, left, bottom, place):
    found = check(tmp_path, tap().move("psd", left=left, bottom=bottom), table, profile)
    assert summary(found) == expect(("tap_implant", 0.15, 0.16))
    assert (found[0]["x"], found[0]["y"]) == pytest.approx(place, abs=0.001)


# worst and least values, in both orders

# shapes are placed 5 and 10 nm short of the layer's clearance

@pytest.mark.parametrize("role, limit", [("activ", 105), ("gatpoly", 90), ("metal1", 90)])
@pytest.mark.parametrize("first, second, y", [(5, 10, 1.065), (10, 5, 0.665)])
def test_nearer_shape_on_one_edge(tmp_path, table, profile, role, limit, first, second, y):
    cell = probe(probe(TemplateCell(), role, "left", limit - first), role, "left", limit - second, y=1000)
    found = check(tmp_path, cell, table, profile)
    gap = limit - max(first, second)
    assert summary(found) == expect((f"edge_{role}", gap / 1000, limit / 1000))
    assert found[0]["x"] == pytest.approx(gap / 1000) and found[0]["y"] == pytest.approx(y, abs=0.001)


@pytest.mark.parametrize("role, limit", [("activ", 105), ("gatpoly", 90), ("metal1", 90)])
@pytest.mark.parametrize("left, right", [(5, 10), (10, 5)])
def test_each_edge_at_its_nearest_shape(tmp_path, table, profile, role, limit, left, right):
    left, right = limit - left, limit - right
    cell = probe(probe(TemplateCell(), role, "left", left), role, "right", right, y=1000)
    found = sorted(check(tmp_path, cell, table, profile), key=lambda item: item["x"])
    assert [(item["rule"], item["value"], item["x"]) for item in found] == [
        (f"edge_{role}", left / 1000, left / 1000), (f"edge_{role}", right / 1000, (WIDTH - right) / 1000)]


@pytest.mark.parametrize("vss, vdd", [(250, 255), (255, 250)])
def test_each_rail_keeps_its_own_width(tmp_path, table, profile, vss, vdd):
    # VSS grows up from -130 and VDD down from 4750, so each rail's centre moves by half its shortfall
    cell = TemplateCell().move("vss", top=-130 + vss).move("vdd", bottom=4750 - vdd)
    found = check(tmp_path, cell, table, profile)
    measured = sorted((item["rule"], item["y"] > 2.31, rounded(item["value"])) for item in found)
    assert measured == [("rail_centre", False, rounded((vss - 260) / 2000)),
                        ("rail_centre", True, rounded(4.62 - (vdd - 260) / 2000)),
                        ("rail_width", False, vss / 1000), ("rail_width", True, vdd / 1000)]


# A spans Metal2 columns 720 and 1200 on track 4, and each landing sticks out of one end
@pytest.mark.parametrize("left, right, column", [(585, 1340, 1.2), (580, 1335, 0.72)])
def test_pin_access_takes_the_best_crossing(tmp_path, table, profile, left, right, column):
    cell = TemplateCell().move("A", left=left, right=right)
    found = check(tmp_path, cell, table, profile)
    assert summary(found) == expect(("pin_access", -0.005, 0))
    assert (found[0]["x"], found[0]["y"]) == pytest.approx((column, 1.68))


@pytest.mark.parametrize("top, island, place", [(4290, 4295, 1.6), (4295, 4290, 0.9)])
def test_pactiv_psd_reports_the_nearer_diffusion(tmp_path, table, profile, top, island, place):
    cell = TemplateCell().move("p_activ", top=top).add("p_island", ("activ",), [1500, 2700, 1700, island])
    found = check(tmp_path, cell, table, profile)
    assert summary(found) == expect(("pactiv_psd", 0.17, 0.18))
    assert found[0]["x"] == pytest.approx(place)


@pytest.mark.parametrize("bottom, island, place", [(2405, 2400, 1.6), (2400, 2405, 0.9)])
def test_pactiv_nwell_reports_the_nearer_diffusion(tmp_path, table, profile, bottom, island, place):
    cell = TemplateCell().move("p_activ", bottom=bottom).add("p_island", ("activ",), [1500, island, 1700, 3000])
    found = check(tmp_path, cell, table, profile)
    assert summary(found) == expect(("pactiv_nwell", 0.3, 0.31))
    assert found[0]["x"] == pytest.approx(place)


# placed blocks

def logic():
    return TemplateCell()


def fill():
    cell = TemplateCell("frill_fill_2", width=2 * SITE)
    for feature in ("p_activ", "p_gate", "n_activ", "n_gate", "A", "AB"):
        cell.remove(feature)
    return cell


# one row with a tap at 0 to 960 nm: the logic cell's right end is its farthest point
BLOCK_CASES = [
    ("5 nm inside the pitch", [[(tap(), 0), (logic(), 27355)]], []),
    ("at the pitch", [[(tap(), 0), (logic(), 27360)]], []),
    ("5 nm past the pitch", [[(tap(), 0), (logic(), 27365)]], [("tap_pitch", 28.805, 28.8, 29.765)]),
    ("fill past the pitch", [[(tap(), 0), (fill(), 40000)]], []),
    ("right end nearer the midpoint", [[(tap(), 0), (logic(), 27400), (tap(), 60000)]],
     [("tap_pitch", 28.84, 28.8, 29.8)]),
    ("left end nearer the midpoint", [[(tap(), 0), (logic(), 31150), (tap(), 60000)]],
     [("tap_pitch", 28.85, 28.8, 31.15)]),
    ("across the midpoint", [[(tap(), 0), (logic(), 29280), (tap(), 60000)]], [("tap_pitch", 29.52, 28.8, 30.48)]),
    ("row with no tap", [[(tap(), 0), (logic(), 960)], [(logic(), 0)]], [("tap_pitch", None, 28.8, 0.0)]),
    ("tap of the row below", [[(tap(), 0), (logic(), 960)], [(logic(), 0), (tap(), 31205)]],
     [("tap_pitch", 31.205, 28.8, 0.0)]),
    ("logic cells as an array", [[(tap(), 0), (logic(), 960, 13, 2400)]], [("tap_pitch", 31.2, 28.8, 32.16)]),
    ("taps as an array", [[(tap(), 0, 2, 60000), (logic(), 27400)]], [("tap_pitch", 28.84, 28.8, 29.8)]),
]


@pytest.mark.parametrize("rows, expected", [
    pytest.param(rows, expected, id=name, marks=[pytest.mark.xfail(strict=True, reason=fault[0])] if fault else [])
    for name, rows, expected, *fault in BLOCK_CASES])
def test_tap_pitch(tmp_path, table, profile, rows, expected):
    found = findings(tmp_path, [block(tmp_path / "block.gds", profile, rows)], table)
    assert [(item["rule"], item["value"], item["limit"], item["x"]) for item in found] == [
        tuple(rounded(value) for value in row) for row in expected]
    assert all(item["cell"] == "frill_case_block" for item in found)


# LEF sizes

@pytest.mark.parametrize("height, size, expected", [
    pytest.param(4620, (2.4, 4.62), [], id="LEF as drawn"),
    pytest.param(4620, (2.4, 4.625), [("height", 4.625, 4.62)], id="LEF 5 nm high"),
    pytest.param(4620, (2.405, 4.62), [("width", 2.405, 2.4)], id="LEF 5 nm wide"),
    pytest.param(4620, (2.395, 4.62), [("width", 2.395, 2.4)], id="LEF 5 nm narrow"),
    pytest.param(4625, (2.4, 4.62), [("height", 4.625, 4.62)], id="layout 5 nm high, LEF at the row"),
    pytest.param(4625, (2.4, 4.625), [("height", 4.625, 4.62), ("height", 4.625, 4.62)],
                 id="layout and LEF 5 nm high"),
])
def test_lef_size(tmp_path, table, profile, height, size, expected):
    library = lef(tmp_path / "case.lef", {NAME: size})
    assert summary(check(tmp_path, TemplateCell(height=height), table, profile, [library])) == expect(*expected)


# ties of the kit's own cells: Activ across the bottom edge under VSS

TIE = [0, -100, WIDTH, 200]


@pytest.mark.parametrize("across, tie, expected", [
    pytest.param(True, TIE, [], id="whole width, accepted"),
    pytest.param(False, TIE, [("edge_activ", 0.0, 0.105), ("edge_activ", 0.0, 0.105), ("edge_activ", -0.1, 0.105)],
                 id="whole width, not accepted"),
    pytest.param(True, [0, -100, WIDTH - 5, 200],
                 [("edge_activ", 0.0, 0.105), ("edge_activ", 0.005, 0.105), ("edge_activ", -0.1, 0.105)],
                 id="5 nm short of the right edge"),
])
def test_activ_across_rails(tmp_path, across, tie, expected):
    table = edited_template(tmp_path, "[profile.frill.dual_rail]\n", f"[profile.frill.dual_rail]\n{DUAL_RAIL}\n")
    if across:
        table.write_text(table.read_text().replace("pactiv = 0.18\n", "pactiv = 0.18\nactiv_across_rails = true\n", 1))
    profile = rules.load(table)
    cell = TemplateCell().add("tie", ("activ",), tie)
    assert summary(check(tmp_path, cell, table, profile)) == expect(*expected)


def test_diffusion_joined_to_a_tie(tmp_path):
    table = edited_template(tmp_path, "[profile.frill.dual_rail]\n", f"[profile.frill.dual_rail]\n{DUAL_RAIL}\n")
    table.write_text(table.read_text().replace("pactiv = 0.18\n", "pactiv = 0.18\nactiv_across_rails = true\n", 1))
    profile = rules.load(table)
    cell = TemplateCell().add("tie", ("activ",), TIE).add("finger", ("activ",), [50, 200, 250, 1000])
    assert summary(check(tmp_path, cell, table, profile)) == expect(("edge_activ", 0.05, 0.105))


def test_lef_without_the_macro(tmp_path, table, profile):
    library = lef(tmp_path / "case.lef", {"frill_inv_1": (0.96, 4.62)})
    assert summary(check(tmp_path, TemplateCell(), table, profile, [library])) == expect(("width", None, None))


# measured figures against hand arithmetic

def test_rail_width_by_hand(tmp_path, table, profile):
    # VDD drawn from 4.495 to 4.75 um: 4.75 - 4.495 = 0.255 um wide, centred at (4.495 + 4.75) / 2 = 4.6225 um
    found = check(tmp_path, TemplateCell().move("vdd", bottom=4495), table, profile)
    assert summary(found) == expect(("rail_width", 0.255, 0.26), ("rail_centre", 4.6225, 4.62))


def test_rail_centre_written_as_measured(tmp_path, table, profile):
    found = check(tmp_path, TemplateCell().move("vdd", bottom=4495), table, profile)
    assert sorted(item["value"] for item in found) == [0.255, 4.6225]


def test_edge_distance_by_hand(tmp_path, table, profile):
    # Activ from 2.105 to 2.305 um in a 2.4 um cell: 2.4 - 2.305 = 0.095 um from the right edge
    cell = TemplateCell().add("stray", ("activ",), [2105, 600, 2305, 730])
    found = check(tmp_path, cell, table, profile)
    assert summary(found) == expect(("edge_activ", 0.095, 0.105))
    assert found[0]["x"] == pytest.approx(2.305)


def test_track_offset_by_hand(tmp_path, table, profile):
    # A is 220 nm high and raised 25 nm, so it spans 1.595 to 1.815 um around track 4 at 1.68 um.
    # The landing along x spans 1.68 -/+ 0.105 = 1.575 to 1.785 um and leaves A by 1.595 - 1.575 = 0.02 um.
    # Turned, it spans 1.68 -/+ 0.145 = 1.535 to 1.825 um and leaves A by 0.06 um, so 0.02 um is the best.
    found = check(tmp_path, TemplateCell().move("A", dy=25), table, profile)
    assert summary(found) == expect(("pin_access", -0.02, 0))
    assert (found[0]["x"], found[0]["y"]) == pytest.approx((1.68, 1.68))


# inputs the deck cannot read

def gds_cases(folder, profile):
    clean = TemplateCell().write(folder / "clean.gds", profile)
    (folder / "empty.gds").write_bytes(b"")
    (folder / "text.gds").write_text("this is not a stream\n")
    (folder / "truncated.gds").write_bytes(clean.read_bytes()[:300])
    TemplateCell().remove("boundary").remove("vss").remove("vdd").remove("nwell").remove("psd").remove(
        "p_activ").remove("p_gate").remove("n_activ").remove("n_gate").remove("A").remove("AB").write(
        folder / "undrawn.gds", profile)
    TemplateCell("frill_case_2").write(folder / "unlisted.gds", profile)
    block(folder / "unlisted_block.gds", profile, [[(tap(), 0), (TemplateCell("frill_case_2"), 960)]])
    TemplateCell().add("metal5", ("Metal5",), [600, 2600, 800, 2800]).write(folder / "metal5.gds", profile)
    layout = db.Layout()
    layout.read(str(clean))
    label = layout.layer(*tech.layer(profile, "Metal5.text"))
    layout.top_cell().shapes(label).insert(db.Text("X", db.Trans(700, 2700)))
    layout.write(str(folder / "metal5_text.gds"))


@pytest.mark.parametrize("name, message", [
    ("missing.gds", "no such GDS"),
    ("empty.gds", "the GDS is empty"),
    ("text.gds", "not a readable GDS"),
    ("truncated.gds", "not a readable GDS"),
    ("undrawn.gds", "holds no drawn cell"),
    ("unlisted.gds", "cell frill_case_2 is not listed"),
    ("unlisted_block.gds", "cell frill_case_2 is not listed"),
    ("metal5.gds", "layer 67/0 is not named"),
    ("metal5_text.gds", "layer 67/25 is not named"),
])
def test_unreadable_gds(tmp_path, table, profile, name, message):
    gds_cases(tmp_path, profile)
    run, report = deck(tmp_path, [tmp_path / name], table)
    assert run.returncode == 2 and str(tmp_path / name) in run.stderr and message in run.stderr, run.stderr
    assert not any((report / file).exists() for file in REPORTS)


@pytest.mark.parametrize("name, text, message", [
    ("missing.lef", None, "cannot read the LEF"),
    ("empty.lef", "", "the LEF is empty"),
    ("binary.lef", b"\x00\x06\x00\x02\xff\xfe\x80", "cannot read the LEF"),
    ("text.lef", "this is not a LEF\n", "not a LEF"),
    ("unended.lef", f"MACRO {NAME}\n  SIZE 2.4 BY 4.62 ;\nEND LIBRARY\n", f"macro {NAME} has no END"),
    ("sizeless.lef", f"MACRO {NAME}\n  CLASS CORE ;\nEND {NAME}\n", "no single readable SIZE"),
    ("garbled_size.lef", f"MACRO {NAME}\n  SIZE 2.4x BY 4.62 ;\nEND {NAME}\n", "no single readable SIZE"),
])
def test_unreadable_lef(tmp_path, table, profile, name, text, message):
    path = tmp_path / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    gds = TemplateCell().write(tmp_path / "clean.gds", profile)
    run, report = deck(tmp_path, [gds], table, [path])
    assert run.returncode == 2 and str(path) in run.stderr and message in run.stderr, run.stderr
    assert not any((report / file).exists() for file in REPORTS)


@pytest.mark.parametrize("name, text, profile_name, message", [
    ("missing.toml", None, "frill", "cannot read the rule table"),
    ("empty.toml", "", "frill", "the rule table is empty"),
    ("garbled.toml", "[profile.frill.row\nheight = 4.62\n", "frill", "not a TOML rule table"),
    ("template.toml", "table", "nokit", "has no profile nokit"),
])
def test_unreadable_rule_table(tmp_path, table, profile, name, text, profile_name, message):
    path = table if text == "table" else tmp_path / name
    if text not in (None, "table"):
        path.write_text(text)
    gds = TemplateCell().write(tmp_path / "clean.gds", profile)
    run, report = deck(tmp_path, [gds], path, profile=profile_name)
    assert run.returncode == 2 and str(path) in run.stderr and message in run.stderr, run.stderr
    assert not any((report / file).exists() for file in REPORTS)


@pytest.mark.parametrize("old, new, cell", [
    pytest.param("height = 4.62", 'height = "tall"', None, id="row height a word"),
    pytest.param(f'{NAME} = [["A", "AB"]]', f'{NAME} = [["A"]]', None, id="pair of one pin"),
    pytest.param(f'{NAME} = [["A", "AB"]]', f'{NAME} = "A"', None, id="pairs a word"),
    pytest.param("implant_inset = 0.16", 'implant_inset = "wide"', TAP, id="tap inset a word"),
    pytest.param('cell = "frill_tap_1"\n', "", TAP, id="taps without a cell"),
])
def test_garbled_profile(tmp_path, table, profile, old, new, cell):
    text = table.read_text()
    assert old in text
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace(old, new))
    drawn = tap() if cell == TAP else TemplateCell()
    run, report = deck(tmp_path, [drawn.write(tmp_path / "clean.gds", profile)], path)
    assert run.returncode == 2 and str(path) in run.stderr, run.stderr
    assert not any((report / file).exists() for file in REPORTS)


def test_other_database_unit(tmp_path, table, profile):
    # the kit draws in 1 nm units; the same cell in 0.5 nm units must measure the same
    layout = db.Layout()
    layout.read(str(TemplateCell().move("vdd", bottom=4495).write(tmp_path / "nm.gds", profile)))
    options = db.SaveLayoutOptions()
    options.dbu = 0.0005
    layout.write(str(tmp_path / "half_nm.gds"), options)
    found = findings(tmp_path, [tmp_path / "half_nm.gds"], table)
    assert summary(found) == expect(("rail_width", 0.255, 0.26), ("rail_centre", 4.6225, 4.62))


# the library's own cells

def test_library_is_clean(tmp_path, template):
    gds = sorted((ROOT / "build" / "gds").glob("*.gds"))
    library = ROOT / "build" / "lef" / "frill.lef"
    assert gds and library.is_file(), "build/gds/*.gds and build/lef/frill.lef are not built (make layout views)"
    run, report = deck(tmp_path, gds, rules.DEFAULT, [library])
    assert run.returncode == 0, run.stdout + run.stderr
    result = json.loads((report / "template.json").read_text())
    assert result["findings"] == [] and sorted(result["cells"]) == sorted(template["dual_rail"])


# cases of the design review by unseen cases (P1 to P10 of doc/design_review.rst)

@pytest.mark.parametrize("old, new, message", [
    pytest.param('pactiv_nwell = "NW.c"', 'pactiv_nwell = "NW.zz"', "no rule NW.zz", id="unknown kit rule"),
    pytest.param("pactiv = 0.18\n", "pactiv = 0.18\nactiv_across_rail = true\n", "unknown key activ_across_rail",
                 id="misspelt key"),
    pytest.param("[profile.frill.metal2]\n", "[profile.frill.metal2]\nwidth = 0.2\n", "unknown key width",
                 id="key of no reader"),
    pytest.param("outer_tracks = [1, 10]", "outer_tracks = [1, 99]", "are not all signal tracks",
                 id="outer track past the row"),
])
def test_profile_typing_errors_stop_the_deck(tmp_path, table, profile, old, new, message):
    text = table.read_text()
    assert old in text
    path = tmp_path / "typo.toml"
    path.write_text(text.replace(old, new, 1))
    run, report = deck(tmp_path, [TemplateCell().write(tmp_path / "clean.gds", profile)], path)
    assert run.returncode == 2 and message in run.stderr and str(path) in run.stderr, run.stderr
    assert not any((report / file).exists() for file in REPORTS)


def test_block_without_taps_table_stops(tmp_path, table, profile):
    text = table.read_text()
    start = text.index("[profile.frill.taps]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "no_taps.toml"
    path.write_text(text[:start] + text[end + 1:])
    run, report = deck(tmp_path, [block(tmp_path / "block.gds", profile, [[(tap(), 0), (logic(), 960)]])], path)
    assert run.returncode == 2 and "has no taps table" in run.stderr, run.stderr


@pytest.mark.parametrize("dy, overhang", [(150, -0.145), (-200, -0.195)])
def test_pin_far_off_its_track(tmp_path, table, profile, dy, overhang):
    # A is 0.30 um wide and 0.22 um high, from 1.57 to 1.79 um around track 4 (1.68 um), and every
    # landing is at most 0.29 um wide, so only its height can stick out. Along x a landing spans
    # 0.105 um either side of its track, turned 0.145 um.
    # dy = 150: A spans 1.72 to 1.94 um. Track 4 along x (1.575 to 1.785) misses by 1.72 - 1.575 = 0.145,
    # turned (1.535 to 1.825) by 0.185, track 5 along x (1.995 to 2.205) by 2.205 - 1.94 = 0.265.
    # dy = -200: A spans 1.37 to 1.59 um. Track 4 along x misses by 1.785 - 1.59 = 0.195, turned by
    # 0.235, track 3 along x (1.155 to 1.365) by 1.37 - 1.155 = 0.215.
    found = check(tmp_path, TemplateCell().move("A", dy=dy), table, profile)
    assert summary(found) == expect(("pin_access", overhang, 0))


def test_layout_pin_missing_from_the_lef(tmp_path, table, profile):
    library = lef(tmp_path / "case.lef", {NAME: (2.4, 4.62)}, pins=("A",))
    found = check(tmp_path, TemplateCell(), table, profile, [library])
    assert [(item["rule"], item["text"]) for item in found] == [
        ("pin_access", "pin AB of the layout is not a signal pin of the LEF")]


# supplies named otherwise, body pins and a Metal1 track offset

SUPPLIES = 'power = ["VDD"]\nground = ["VSS"]\nbody = []\n'
RENAMED = {"VDD": "VPWR", "VSS": "VGND"}


def variant(folder, table, *edits):
    """A copy of the module's rule table with each (old, new) replaced."""
    text = table.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "template.toml"
    path.write_text(text)
    return path


def supplies(power="VDD", ground="VSS", body=()):
    return (SUPPLIES, f'power = ["{power}"]\nground = ["{ground}"]\nbody = {json.dumps(list(body))}\n')


def records(found, names=None):
    """Each finding without its text's supply names, so that two namings compare."""
    found = sorted(found, key=lambda item: (item["rule"], item["y"], item["x"]))
    for item in found:
        for old, new in (names or {}).items():
            item["text"] = item["text"].replace(new, old)
    return [(item["rule"], item["value"], item["limit"], item["x"], item["y"], item["text"]) for item in found]


@pytest.mark.parametrize("build", [
    pytest.param(lambda: TemplateCell(), id="clean"),
    pytest.param(lambda: TemplateCell().move("vdd", top=4745), id="VDD 5 nm narrow"),
    pytest.param(lambda: TemplateCell().move("vss", dy=5), id="VSS 5 nm up"),
    pytest.param(lambda: TemplateCell().remove("vdd"), id="no VDD"),
    pytest.param(lambda: TemplateCell().move("A", dy=10), id="A 10 nm up"),
    pytest.param(lambda: TemplateCell().move("AB", dy=420), id="AB on track 6"),
])
def test_other_supply_names_give_the_same_findings(tmp_path, table, profile, build):
    macros = {NAME: (2.4, 4.62)}
    for folder in ("plain", "renamed"):
        (tmp_path / folder).mkdir()
    plain = check(tmp_path / "plain", build(), table, profile,
                  [lef(tmp_path / "plain.lef", macros, supplies=(("VDD", "POWER"), ("VSS", "GROUND")))])
    cell = build()
    for feature, name in (("vdd", "VPWR"), ("vss", "VGND")):
        if feature in cell.features:
            cell.relabel(feature, name)
    renamed = check(tmp_path / "renamed", cell, variant(tmp_path / "rules", table, supplies("VPWR", "VGND")),
                    profile, [lef(tmp_path / "renamed.lef", macros, supplies=(("VPWR", "POWER"), ("VGND", "GROUND")))])
    assert records(renamed, RENAMED) == records(plain)


def test_supply_names_absent_from_the_cell(tmp_path, table, profile):
    # the cell says VDD and VSS where the profile says VPWR and VGND: both rails are found, and the
    # labels that the profile does not name are taken for signal pins
    found = check(tmp_path, TemplateCell(), variant(tmp_path / "rules", table, supplies("VPWR", "VGND")), profile)
    rails = [(item["rule"], item["y"], item["text"]) for item in found if item["rule"] == "rail_pin"]
    assert sorted(rails) == [("rail_pin", 0.0, "the bottom rail carries no label VGND, only VSS"),
                             ("rail_pin", 4.62, "the top rail carries no label VPWR, only VDD")]
    assert sorted(item["text"].split()[1] for item in found if item["rule"] == "pin_access") == ["VDD", "VSS"]


# the VDD rail spans 4.49 to 4.75 um and 0 to 2.4 um; a label one grid step off it misses
@pytest.mark.parametrize("x, y, on_rail", [
    (1200, 4490, True), (1200, 4485, False), (1200, 4750, True), (1200, 4755, False),
    (0, 4620, True), (-5, 4620, False), (2400, 4620, True), (2405, 4620, False),
])
def test_supply_label_on_its_rail(tmp_path, table, profile, x, y, on_rail):
    cell = TemplateCell().relabel("vdd", None).add("vdd_label", (), [x, y, x, y], "VDD")
    found = check(tmp_path, cell, table, profile)
    expected = [] if on_rail else [("rail_pin", None, None, 1.2, 4.62,
                                    "the top rail carries no label VDD; VDD is labelled off the rail")]
    assert records(found) == expected


@pytest.mark.parametrize("build, texts", [
    pytest.param(lambda: TemplateCell().relabel("vdd", "VSS").relabel("vss", "VDD"),
                 ["the bottom rail carries no label VSS, only VDD; VSS is labelled off the rail",
                  "the top rail carries no label VDD, only VSS; VDD is labelled off the rail"], id="rails swapped"),
    pytest.param(lambda: TemplateCell().relabel("vss", None), ["the bottom rail carries no label VSS"],
                 id="no VSS label"),
    pytest.param(lambda: TemplateCell().relabel("vdd", "VDDA"), ["the top rail carries no label VDD, only VDDA"],
                 id="VDD named otherwise"),
])
def test_rail_without_its_supply_label(tmp_path, table, profile, build, texts):
    found = check(tmp_path, build(), table, profile)
    assert sorted(item["text"] for item in found if item["rule"] == "rail_pin") == texts
    assert all(item["value"] is None for item in found if item["rule"] == "rail_pin")


BODY = ("VPB", "VNB")


def with_body_pins():
    metal = ("metal1", "pin")
    return TemplateCell().add("vpb", metal, [300, 2600, 400, 2700], "VPB").add("vnb", metal, [300, 600, 400, 700], "VNB")


@pytest.mark.parametrize("body, expected", [
    pytest.param(BODY, [], id="named as body pins"),
    # 0.1 um squares off every track, which no landing fits
    pytest.param((), [("pin_access", "VNB"), ("pin_access", "VPB")], id="not named"),
])
def test_body_pins_are_no_signals(tmp_path, table, profile, body, expected):
    rules_file = variant(tmp_path / "rules", table, supplies(body=body))
    library = lef(tmp_path / "case.lef", {NAME: (2.4, 4.62)}, supplies=(("VDD", "POWER"), ("VSS", "GROUND")),
                  body=BODY)
    found = check(tmp_path, with_body_pins(), rules_file, profile, [library])
    assert sorted((item["rule"], item["text"].split()[1]) for item in found) == expected


# tracks at 0.21 + 0.42 k: eleven of them from 0.21 to 4.41 um, and a landing on the first or the last
# would touch its rail (0.21 - 0.105 < 0.13), so the signal tracks are 1 to 9
OFFSET = [("tracks = 12\nrail_width = 0.26\n", "tracks = 11\noffset = 0.21\nrail_width = 0.26\n"),
          ("outer_tracks = [1, 10]", "outer_tracks = [1, 9]")]


def offset_cell(dy=210):
    """A on track 4 (1.89 um) and AB on track 5 (2.31 um) of the offset tracks, A moved by dy - 210 nm."""
    return TemplateCell().move("A", dy=dy).move("AB", dy=210)


@pytest.mark.parametrize("offset, build, expected", [
    pytest.param(True, lambda: offset_cell(), [], id="offset tracks, pins on them"),
    pytest.param(True, lambda: offset_cell(215), [], id="offset tracks, A 5 nm up"),
    pytest.param(True, lambda: offset_cell(220), [("pin_access", -0.005, 0)], id="offset tracks, A 10 nm up"),
    pytest.param(True, lambda: offset_cell(205), [], id="offset tracks, A 5 nm down"),
    pytest.param(True, lambda: offset_cell(200), [("pin_access", -0.005, 0)], id="offset tracks, A 10 nm down"),
    # 0.21 um off every track, the landing sticks out by 0.21 - 0.005 um
    pytest.param(False, lambda: offset_cell(), [("pin_access", -0.205, 0)] * 2, id="no offset, pins on offset tracks"),
    pytest.param(True, lambda: TemplateCell(), [("pin_access", -0.205, 0)] * 2, id="offset tracks, pins at pitch * k"),
    pytest.param(False, lambda: TemplateCell(), [], id="no offset, pins at pitch * k"),
    # tracks 1 and 2 are at 0.63 and 1.05 um: a turned landing is refused on the outer track 1 only
    pytest.param(True, lambda: TemplateCell().move("A", left=1570, bottom=480, right=1790, top=780).move(
        "AB", bottom=940, top=1160), [("pin_access", -0.035, 0)], id="offset tracks, A upright on outer track 1"),
    pytest.param(True, lambda: TemplateCell().move("A", left=1570, bottom=900, right=1790, top=1200).move(
        "AB", bottom=520, top=740), [], id="offset tracks, A upright on track 2, AB along on outer track 1"),
])
def test_metal1_track_offset(tmp_path, table, profile, offset, build, expected):
    rules_file = variant(tmp_path / "rules", table, *OFFSET) if offset else table
    assert summary(check(tmp_path, build(), rules_file, profile)) == expect(*expected)


def test_offset_tracks_pair_by_their_own_numbers(tmp_path, table, profile):
    # AB two offset tracks above A (2.73 um): pair_tracks counts tracks of the offset grid
    cell = offset_cell().move("AB", dy=420)
    found = check(tmp_path, cell, variant(tmp_path / "rules", table, *OFFSET), profile)
    assert [(item["rule"], item["value"], item["text"]) for item in found] == [
        ("pair_tracks", 2, "pair A/AB on tracks [4] and [6], 2 apart")]
