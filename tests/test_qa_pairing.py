# Pairing deck run through its command line on small dual-rail cells, the library and the kit

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, edited_template
from frill import rules

ROOT = rules.ROOT
SPICE = CASES / "pairing" / "cells.spice"
CDL = CASES / "pairing" / "cells.cdl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
EPSILON_0 = 8.8541878128e-12
LIMIT = 1.10
BAND = 0.25
# one capacitor step of the ratio cases, finer than Magic's extraction prints
STEP = 1e-18

# LEF pins of the case cells as (inputs, outputs); every cell also has VDD and VSS
CELLS = {
    "case_pair": (("P", "PB"), ("Y", "YB")),
    "case_pass": (("P", "PB", "S", "SB"), ("Y", "Z")),
    "case_weights": (("P", "PB"), ("X", "XB")),
    "case_misnamed": (("A", "AN"), ("X", "Y")),
    "case_unlisted_b": (("P", "PB"), ("X", "Y")),
    "case_unlisted_n": (("P", "P_N"), ("X", "Y")),
    "case_no_entry": (("A",), ("Y",)),
    "case_lef_short": (("S",), ("X", "Y")),
    "case_netlist_short": (("S", "SB"), ("X",)),
    "case_no_netlist": (("A",), ("Y",)),
}
DUAL_RAIL = {
    "case_pair": [["P", "PB"], ["Y", "YB"]],
    "case_pass": [["P", "PB"], ["S", "SB"]],
    "case_weights": [["P", "PB"], ["X", "XB"]],
    "case_misnamed": [["A", "AB"]],
    "case_unlisted_b": [],
    "case_unlisted_n": [],
    "case_lef_short": [["S", "SB"]],
    "case_netlist_short": [["S", "SB"]],
    "case_no_netlist": [],
}
BALANCED = ("case_pair", "case_pass", "case_weights")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    entries = "".join(f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items())
    return edited_template(tmp_path_factory.mktemp("table"), "[profile.frill.dual_rail]\n",
                           f"[profile.frill.dual_rail]\n{entries}")


def lef(path, cells):
    """Macros of the case cells, each pin a Metal1 rectangle on its own track."""
    text = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    for name in cells:
        inputs, outputs = CELLS[name]
        signals = [(pin, "INPUT") for pin in inputs] + [(pin, "OUTPUT") for pin in outputs]
        width = 0.48 * (len(signals) + 1)
        text += f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {width:.2f} BY 4.62 ;\n"
        text += "  SYMMETRY X Y ;\n  SITE FrillSite ;\n"
        for index, (pin, direction) in enumerate(signals, 1):
            x = 0.48 * index
            text += (f"  PIN {pin}\n    DIRECTION {direction} ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                     f"        RECT {x - 0.15:.2f} 1.57 {x + 0.15:.2f} 1.79 ;\n    END\n  END {pin}\n")
        for pin, use, y in (("VDD", "POWER", 4.62), ("VSS", "GROUND", 0.0)):
            text += (f"  PIN {pin}\n    DIRECTION INOUT ;\n    USE {use} ;\n    PORT\n      LAYER Metal1 ;\n"
                     f"        RECT 0.00 {y - 0.13:.2f} {width:.2f} {y + 0.13:.2f} ;\n    END\n  END {pin}\n")
        text += f"END {name}\n\n"
    path.write_text(text + "END LIBRARY\n")
    return path


def deck(folder, table, cells=(), netlists=(SPICE,), lef_files=None, measured=None, profile="frill", gds=()):
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "report"
    if lef_files is None:
        lef_files = [lef(folder / "cases.lef", cells)]
    command = [sys.executable, "-m", "frill.qa", "pairing", "--profile", profile, "--rules", str(table),
               "--lef", *map(str, lef_files), "--netlist", *map(str, netlists)]
    if gds:
        command += ["--gds", *map(str, gds)]
    if measured:
        command += ["--measured", str(measured)]
    command += ["--report", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), report


def result(folder, table, cells=(), netlists=(SPICE,), **options):
    run, report = deck(folder, table, cells, netlists, **options)
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert run.returncode == (1 if found["findings"] else 0), run.stdout
    return found


def pairs_of(found):
    return {(row["cell"], row["true"], row["complement"]): row for row in found["pairs"]}


def summary(found):
    return sorted((item["cell"], item["rule"], item["value"], item["limit"]) for item in found["findings"])


def netlist_copy(folder, source, cell, extra):
    """A copy of a case netlist with more element lines at the end of one subcircuit."""
    text = source.read_text()
    start = re.search(rf"^\.subckt {cell} ", text, re.M | re.I).start()
    end = re.compile(r"^\.ends", re.M | re.I).search(text, start).start()
    path = folder / source.name
    path.write_text(text[:end] + "".join(line + "\n" for line in extra) + text[end:])
    return path


def bare(folder, source, wiring, junctions):
    """A copy of a case netlist without its wiring capacitors, its AD, AS, PD and PS, or both."""
    text = source.read_text()
    if not wiring:
        text = re.sub(r"^C\w* .*\n", "", text, flags=re.M)
    if not junctions:
        text = re.sub(r" (ad|as|pd|ps)=\S+", "", text)
    path = folder / f"{'wired' if wiring else 'bare'}_{'junctions' if junctions else 'drawn'}{source.suffix}"
    path.write_text(text)
    return path


def loads_json(path, rows):
    path.write_text(json.dumps({"corner": "tt", "loads": [{"cell": cell, "pin": pin, "farad": farad}
                                                          for (cell, pin), farad in rows.items()]}))
    return path


# the kit's typical parameters, by hand

def card(kind, pre_layout):
    """toxo ... cjorgat of the kit's lv PSP card of one kind (nmos, pmos) in mos_tt, in SI units."""
    corner = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", corner, re.M | re.S)[1]
    names = {key.lower(): float(value) for key, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", section)}
    names["pre_layout"] = pre_layout
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    start = text.index(f".model sg13g2_lv_{kind}_psp ")
    model = text[start:text.index(".model", start + 1)].replace("\n+", " ")
    found = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", model)}
    keys = ("toxo", "epsroxo", "toxovo", "lov", "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat",
            "pbot", "psti", "pgat")
    return {key: eval(found[key].strip("'"), {"__builtins__": {}}, names) for key in keys}


# the swing of [profile.frill.pairing], over which a junction's reverse bias runs
SWING = 1.20


def swing_share(built_in, grading):
    """Mean of (1 + V/built_in)^-grading for V from 0 to SWING: the integral is
    built_in / (1 - grading) * ((1 + SWING/built_in)^(1 - grading) - 1), over SWING."""
    return built_in / (SWING * (1 - grading)) * ((1 + SWING / built_in) ** (1 - grading) - 1)


def geometry(kind):
    """z1, z2 and wmin of the kit's device subcircuit."""
    text = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    line = re.search(rf"^\.subckt sg13_lv_{kind} .*\n\+(.*)$", text, re.M)[1]
    return {key: float(value) for key, value in re.findall(r"(z1|z2|wmin)=(\S+)", line)}


def gate(kind, width, length, pre_layout, count=1):
    """(channel, overlap) in F."""
    values = card(kind, pre_layout)
    oxide = values["epsroxo"] * EPSILON_0 / values["toxo"]
    overlap = values["epsroxo"] * EPSILON_0 / values["toxovo"]
    return count * width * length * oxide, count * width * 2 * values["lov"] * overlap


def junction(kind, width, area, perimeter, count=1):
    """Each part of the junction at its mean over the swing."""
    values = card(kind, 1)
    share = {part: swing_share(values[f"vbir{part}"], values[f"p{part}"]) for part in ("bot", "sti", "gat")}
    return count * (area * values["cjorbot"] * share["bot"] + max(perimeter - width, 0) * values["cjorsti"]
                    * share["sti"] + width * values["cjorgat"] * share["gat"])


def drawn(kind, width, fingers, side):
    """(area, perimeter) of a drain or source that the kit's subcircuit works out where none is given."""
    z1, z2, wmin = (geometry(kind)[key] for key in ("z1", "z2", "wmin"))
    finger = max(width / fingers, wmin)
    if fingers % 2:
        half = (fingers - 1) / 2
        return finger * (z1 + half * z2), 2 * (finger * (half + 1) + z1 + half * z2)
    if side == "drain":
        return finger * z2 / 2 * fingers, (finger + z2) * fingers
    return (finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
            2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2))


def hand_loads(form, wiring, junctions):
    """{(cell, pin): F} of three pins of the case netlists, worked out from the kit's cards.

    mos_tt sets every multiplier to 1. NMOS: toxo = toxovo = 2.2404 nm and epsroxo = 3.9, so
    Cox = Cov = 3.9 * 8.854e-12 / 2.2404e-9 = 15.41 fF/um2, and lov = 29.423 nm - (1 - pre_layout) * 9 nm.
    PMOS: 1.9704 nm, so 17.53 fF/um2, and lov = 25.254 nm - (1 - pre_layout) * 8.85 nm.
    Junctions: cjorbot 0.976 and 0.863 fF/um2, cjorsti 0.0253 and 0.0319 fF/um, cjorgat 0.0300 and
    0.0275 fF/um (NMOS, PMOS), on the area A, the perimeter P less the gate edge W, and W.

    case_pair P, gate only: the NMOS (0.5 um) and PMOS (0.75 um) of one inverter, both with a rail on
    their source, so both channels count whole. Extracted (pre_layout = 0, lov 20.4 and 16.4 nm):
    0.5 * (0.13 * 15.41 + 2 * 0.0204 * 15.41) + 0.75 * (0.13 * 17.53 + 2 * 0.0164 * 17.53)
    = 1.002 + 0.315 + 1.709 + 0.431 = 3.457 fF, and the wiring 0.21 + 0.08 + 2 * 0.042 (P to PB
    twice) = 0.374 fF, 3.831 fF in all. The CDL draws the NMOS as m = 2 of 0.25 um and the PMOS
    with ng = 2, and leaves pre_layout at 1 (lov 29.4 and 25.3 nm): 1.002 + 0.453 + 1.709 + 0.664.

    Junctions are taken at their mean over a reverse bias from 0 to the 1.2 V swing: with vbirbot 0.708,
    pbot 0.313, vbirsti 0.794, psti 0.274, vbirgat 2.0 and pgat 0.542 (NMOS), the shares are 0.838,
    0.867 and 0.874.

    case_pass P, a pass input with a junction: the drain of X0 (0.4 um, gate S) is on P. With S low
    P carries its wiring 0.18 + 2 * 0.02 fF and that drain, 0.076 * 0.976 * 0.838 + (1.18 - 0.4)
    * 0.0253 * 0.867 + 0.4 * 0.0300 * 0.874 = 0.090 fF, with half of X0's gate overlap,
    0.4 * 0.0204 * 15.41 = 0.126 fF, 0.436 fF in all. With S high it also carries Y: 0.24 fF of
    wiring, the sources of X0 and X1 (0.216 fF each, junction and half overlap) and the inverter on Y
    (0.3 and 0.45 um, both channels whole), 0.790 + 1.284 = 2.074 fF of gate, 3.181 fF in all. The
    load is the mean of the two states, 1.808 fF. The CDL draws X0 as m = 2 of 0.4 um with ng = 2, so its drain is the shared
    middle one, and each junction counts twice.

    case_weights P, gate only: XB's NMOS reaches VSS (channel whole), the NMOS between VDD and VDD
    and the PMOS between VSS and VSS never invert (overlap only), and the floating NMOS counts half.
    """
    cdl = form == "cdl"
    pre_layout = 1 if cdl else 0
    loads = {}

    # case_pair P
    if cdl:
        nmos, pmos = gate("nmos", 0.25e-6, 0.13e-6, 1, 2), gate("pmos", 0.75e-6, 0.13e-6, 1)
    else:
        nmos, pmos = gate("nmos", 0.5e-6, 0.13e-6, 0), gate("pmos", 0.75e-6, 0.13e-6, 0)
    loads["case_pair", "P"] = sum(nmos) + sum(pmos) + wiring * (0.21e-15 + 0.08e-15 + 2 * 0.042e-15)

    # case_pass P
    width, fingers, count = (0.4e-6, 2, 2) if cdl else (0.4e-6, 1, 1)
    given = {"drain": (58e-15, 0.98e-6), "source": (76e-15, 1.56e-6)} if cdl else \
        {"drain": (76e-15, 1.18e-6), "source": (76e-15, 1.18e-6)}

    def pass_side(which):
        # the junction, and the half of the gate overlap that the drain or source carries
        area, perimeter = given[which] if junctions else drawn("nmos", width, fingers, which)
        return junction("nmos", width, area, perimeter, count) + gate("nmos", width, 0.13e-6, pre_layout, count)[1] / 2

    inverter = sum(gate("nmos", 0.3e-6, 0.13e-6, pre_layout)) + sum(gate("pmos", 0.45e-6, 0.13e-6, pre_layout))
    low = wiring * (0.18e-15 + 2 * 0.02e-15) + pass_side("drain")
    high = low + wiring * 0.24e-15 + 2 * pass_side("source") + inverter
    loads["case_pass", "P"] = (low + high) / 2

    # case_weights P
    channel, overlap = gate("nmos", 0.5e-6, 0.13e-6, pre_layout)
    loads["case_weights", "P"] = (3 * overlap + channel * (1 + 0 + 0.5) + gate("pmos", 0.75e-6, 0.13e-6, pre_layout)[1]
                                  + wiring * 0.15e-15)
    return loads


FORMS = [pytest.param(source, wiring, junctions, id=f"{source.suffix[1:]}-{'wired' if wiring else 'bare'}-"
                                                     f"{'ad' if junctions else 'no_ad'}")
         for source in (SPICE, CDL) for wiring in (True, False) for junctions in (True, False)]


@pytest.fixture(scope="module")
def base(tmp_path_factory, table):
    """The balanced case_pair of the extracted netlist, as the deck reports it."""
    found = result(tmp_path_factory.mktemp("base"), table, ["case_pair"])
    return pairs_of(found)["case_pair", "P", "PB"]


# balanced cells and the forms of a netlist

@pytest.mark.parametrize("source, wiring, junctions", FORMS)
def test_every_form_by_hand(tmp_path, table, source, wiring, junctions):
    netlist = bare(tmp_path, source, wiring, junctions)
    found = result(tmp_path, table, BALANCED, [netlist])
    assert found["findings"] == []
    rows = pairs_of(found)
    assert sorted(rows) == sorted((cell, *pair) for cell in BALANCED for pair in DUAL_RAIL[cell])
    for row in rows.values():
        assert row["ratio"] == 1.0 and row["true_F"] > 0 and row["measured"] is None
    for (cell, pin), farad in hand_loads(source.suffix[1:], wiring, junctions).items():
        assert rows[cell, pin, pin + "B"]["true_F"] == pytest.approx(farad, rel=0.01, abs=0), (cell, pin)


def test_hand_figures_in_the_docstring():
    # the sums written out in hand_loads, so the arithmetic there stays honest
    assert hand_loads("spice", True, True)["case_pair", "P"] == pytest.approx(3.831e-15, rel=1e-3, abs=0)
    nmos, pmos = gate("nmos", 0.5e-6, 0.13e-6, 0), gate("pmos", 0.75e-6, 0.13e-6, 0)
    assert [round(part * 1e15, 3) for part in (*nmos, *pmos)] == [1.002, 0.315, 1.709, 0.431]
    assert junction("nmos", 0.4e-6, 76e-15, 1.18e-6) == pytest.approx(0.0898e-15, rel=5e-3, abs=0)
    inverter = sum(gate("nmos", 0.3e-6, 0.13e-6, 0)) + sum(gate("pmos", 0.45e-6, 0.13e-6, 0))
    assert inverter == pytest.approx(2.074e-15, rel=1e-3, abs=0)
    assert hand_loads("spice", True, True)["case_pass", "P"] == pytest.approx(1.808e-15, rel=1e-3, abs=0)


def test_wiring_is_the_only_difference(tmp_path, table):
    wired = pairs_of(result(tmp_path / "wired", table, BALANCED, [SPICE]))
    drawn_only = pairs_of(result(tmp_path / "bare", table, BALANCED, [bare(tmp_path, SPICE, False, True)]))
    # P carries 0.21 + 0.08 fF and twice the 0.042 fF to PB, which its pair swings the other way; Y carries
    # 0.15 fF and the 0.03 fF to YB once, an output's complement being still in the small-signal measurement
    for key, farad in ((("case_pair", "P", "PB"), 0.374e-15), (("case_pair", "Y", "YB"), 0.18e-15)):
        for side in ("true_F", "complement_F"):
            assert wired[key][side] - drawn_only[key][side] == pytest.approx(farad, rel=1e-9, abs=0)


def test_wiring_to_the_complement_counts_twice(tmp_path, table, base):
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", ["Cw8 P PB 1e-16"])
    row = pairs_of(result(tmp_path, table, ["case_pair"], [netlist]))["case_pair", "P", "PB"]
    assert row["true_F"] - base["true_F"] == pytest.approx(2e-16, rel=1e-9, abs=0)
    assert row["complement_F"] - base["complement_F"] == pytest.approx(2e-16, rel=1e-9, abs=0)


# one capacitor step either side of the ratio, the heavier side on each pin in turn

def extra_wiring(base, over):
    """A capacitor of whole steps that puts the ratio one step under or over the limit."""
    steps = math.ceil((LIMIT - 1) * base["true_F"] / STEP) - (0 if over else 1)
    return steps, (base["true_F"] + steps * STEP) / base["true_F"]


@pytest.mark.parametrize("heavier", ["P", "PB"])
@pytest.mark.parametrize("over", [False, True], ids=["under", "over"])
def test_ratio_one_step_from_the_limit(tmp_path, table, base, heavier, over):
    assert base["true_F"] == base["complement_F"]
    steps, ratio = extra_wiring(base, over)
    assert (ratio > LIMIT) == over and abs(ratio - LIMIT) < STEP / base["true_F"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 {heavier} VSS {steps}e-18"])
    found = result(tmp_path, table, ["case_pair"], [netlist])
    row = pairs_of(found)["case_pair", "P", "PB"]
    assert row["ratio"] == round(ratio, 4)
    assert row["true_F" if heavier == "P" else "complement_F"] == pytest.approx(base["true_F"] + steps * STEP, abs=0)
    assert row["complement_F" if heavier == "P" else "true_F"] == pytest.approx(base["true_F"], abs=0)
    if over:
        assert summary(found) == [("case_pair", "pair_load", round(ratio, 6), LIMIT)]
        assert f"{heavier} is {ratio:.4f} times" in found["findings"][0]["text"]
    else:
        assert found["findings"] == []
    assert pairs_of(found)["case_pair", "Y", "YB"]["ratio"] == 1.0


# pins of the pairs

PIN_CASES = {
    "case_misnamed": [("pair_pins", "the LEF has no pin AB"), ("pair_pins", "the netlist has no pin AB")],
    "case_unlisted_b": [("pair_unlisted", "P and PB look like a pair")],
    "case_unlisted_n": [("pair_unlisted", "P and P_N look like a pair")],
    "case_no_entry": [("pair_entry", "case_no_entry has no entry")],
    "case_lef_short": [("pair_pins", "the LEF has no pin SB")],
    "case_netlist_short": [("pair_pins", "the netlist has no pin SB")],
    "case_no_netlist": [("pair_pins", "no netlist holds a subcircuit case_no_netlist")],
}


@pytest.mark.parametrize("source", [SPICE, CDL], ids=["spice", "cdl"])
@pytest.mark.parametrize("cell", PIN_CASES)
def test_pins_of_the_pairs(tmp_path, table, source, cell):
    found = result(tmp_path, table, [cell], [source])
    assert sorted((item["rule"], item["cell"]) for item in found["findings"]) == \
        sorted((rule, cell) for rule, _ in PIN_CASES[cell])
    for rule, words in PIN_CASES[cell]:
        assert sum(words in item["text"] for item in found["findings"] if item["rule"] == rule) == 1, words
    assert found["pairs"] == []


def test_every_case_in_one_run(tmp_path, table):
    found = result(tmp_path, table, CELLS, [SPICE])
    assert sorted(found["cells"]) == sorted(CELLS)
    assert sorted((item["cell"], item["rule"]) for item in found["findings"]) == \
        sorted((cell, rule) for cell, cases in PIN_CASES.items() for rule, _ in cases)
    assert len(found["pairs"]) == 6


# inputs that stop the deck

def broken_netlist(folder, kind):
    path = folder / "broken.spice"
    if kind == "missing":
        return path
    text = {"empty": "",
            "truncated": SPICE.read_text()[:SPICE.read_text().index("Cw0 P VSS")],
            "prose": "These are the case cells, see the extracted netlists.\n",
            "width": SPICE.read_text().replace("w=0.5u", "w=wide", 1),
            "terminals": SPICE.read_text().replace("X0 YB P VSS VSS", "X0 YB P VSS", 1)}[kind]
    path.write_text(text)
    return path


def broken_lef(folder, kind):
    path = folder / "broken.lef"
    good = lef(folder / "good.lef", ["case_pair"]).read_text()
    if kind == "missing":
        return path
    text = {"empty": "",
            "prose": "The case cells are four sites wide.\n",
            "truncated": good[:good.index("END case_pair")],
            "size": good.replace("SIZE 2.40 BY 4.62 ;", "SIZE 2.40 ;")}[kind]
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "truncated", "prose", "width", "terminals"])
def test_unreadable_netlist_stops(tmp_path, table, kind):
    path = broken_netlist(tmp_path, kind)
    run, report = deck(tmp_path, table, ["case_pair"], [SPICE, path])
    assert run.returncode == 2 and str(path) in run.stderr, run.stderr
    assert not report.exists()


@pytest.mark.parametrize("kind", ["missing", "empty", "prose", "truncated", "size"])
def test_unreadable_lef_stops(tmp_path, table, kind):
    path = broken_lef(tmp_path, kind)
    run, report = deck(tmp_path, table, lef_files=[path])
    assert run.returncode == 2 and str(path) in run.stderr, run.stderr
    assert not report.exists()


def test_rule_table_without_pairing_limits_stops(tmp_path, table):
    text = table.read_text()
    start = text.index("[profile.frill.pairing]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "no_pairing.toml"
    path.write_text(text[:start] + text[end + 1:])
    run, report = deck(tmp_path, path, ["case_pair"])
    assert run.returncode == 2 and str(path) in run.stderr and "pairing" in run.stderr, run.stderr
    assert not report.exists()


# the loads that ngspice measured

def measured_rows(rows, scale=None):
    scale = scale or {}
    found = {}
    for (cell, true, complement), row in rows.items():
        found[cell, true] = row["true_F"] * scale.get(true, 1.0)
        found[cell, complement] = row["complement_F"] * scale.get(complement, 1.0)
    return found


@pytest.fixture(scope="module")
def balanced_rows(tmp_path_factory, table):
    return pairs_of(result(tmp_path_factory.mktemp("balanced"), table, ["case_pair"]))


def test_measured_loads_that_agree(tmp_path, table, balanced_rows):
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows))
    found = result(tmp_path, table, ["case_pair"], measured=measured)
    assert found["findings"] == []
    row = pairs_of(found)["case_pair", "P", "PB"]
    assert row["measured"] == {"true_F": row["true_F"], "complement_F": row["complement_F"], "ratio": 1.0}
    assert str(measured) in found["notes"][0]
    assert "| `case_pair` | P/PB |" in (tmp_path / "report" / "pairing.md").read_text()


@pytest.mark.parametrize("heavier", ["P", "PB"])
def test_ngspice_over_the_ratio_where_the_deck_is_not(tmp_path, table, balanced_rows, heavier):
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows, {heavier: 1.2}))
    found = result(tmp_path, table, ["case_pair"], measured=measured)
    assert summary(found) == [("case_pair", "pair_agreement", 1.2, LIMIT)]
    assert "ngspice gives a ratio of 1.200" in found["findings"][0]["text"]


@pytest.mark.parametrize("heavier", ["P", "PB"])
def test_deck_over_the_ratio_where_ngspice_is_not(tmp_path, table, base, balanced_rows, heavier):
    steps, ratio = extra_wiring(base, over=True)
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 {heavier} VSS {steps}e-18"])
    measured = loads_json(tmp_path / "loads.json", measured_rows(balanced_rows))
    found = result(tmp_path, table, ["case_pair"], [netlist], measured=measured)
    assert summary(found) == sorted([("case_pair", "pair_agreement", 1.0, LIMIT),
                                     ("case_pair", "pair_load", round(ratio, 6), LIMIT)])


@pytest.mark.parametrize("share, outside", [(0.24, False), (0.26, True), (-0.24, False), (-0.26, True),
                                            (1.0, True), (-0.5, True)])
def test_band_both_ways(tmp_path, table, balanced_rows, share, outside):
    # the deck's load is 1 + share times the ngspice figure, on both pins of Y/YB
    rows = measured_rows(balanced_rows, {"Y": 1 / (1 + share), "YB": 1 / (1 + share)})
    found = result(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    expected = [("case_pair", "pair_agreement", round(share, 4), BAND)] * 2 if outside else []
    assert summary(found) == expected


def test_one_load_outside_the_band(tmp_path, table, balanced_rows):
    # ngspice puts YB at 1.5 times the deck's load: off the band, and a ratio of 1.5 too
    rows = measured_rows(balanced_rows, {"YB": 1.5})
    found = result(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    assert summary(found) == sorted([("case_pair", "pair_agreement", 1.5, LIMIT),
                                     ("case_pair", "pair_agreement", round(1 / 1.5 - 1, 4), BAND)])
    assert any(item["text"].startswith("YB: the deck's") for item in found["findings"])


@pytest.mark.parametrize("kind", ["prose", "no loads", "no farad", "farad in words", "pin left out", "zero load"])
def test_unreadable_measured_loads_stop(tmp_path, table, balanced_rows, kind):
    rows = [{"cell": cell, "pin": pin, "farad": farad} for (cell, pin), farad in measured_rows(balanced_rows).items()]
    if kind == "no farad":
        del rows[0]["farad"]
    elif kind == "farad in words":
        rows[0]["farad"] = "about two femtofarad"
    elif kind == "pin left out":
        rows = rows[1:]
    elif kind == "zero load":
        rows[0]["farad"] = 0.0
    text = {"prose": "ngspice did not converge\n", "no loads": json.dumps({"corner": "tt"})}.get(
        kind, json.dumps({"corner": "tt", "loads": rows}))
    path = tmp_path / "loads.json"
    path.write_text(text)
    run, report = deck(tmp_path, table, ["case_pair"], measured=path)
    assert run.returncode == 2, run.stdout + run.stderr
    assert not report.exists()


# the library's own cells and the kit

def test_library_pairs(tmp_path, template):
    netlists = sorted((ROOT / "build" / "extracted").glob("*.spice"))
    library = ROOT / "build" / "lef" / "frill.lef"
    gds = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert netlists and gds and library.is_file(), \
        "build/extracted/*.spice, build/gds/*.gds and build/lef/frill.lef are not built (make layout views extract)"
    run, report = deck(tmp_path, rules.DEFAULT, netlists=netlists, lef_files=[library], gds=gds)
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert sorted(found["cells"]) == sorted(template["dual_rail"])
    # the XOR3 is being rebalanced, so its verdicts are not asserted here
    assert {item["rule"] for item in found["findings"]} <= {"pair_load"}
    rows = pairs_of(found)
    assert sorted(rows) == [("frill_xor3_dcvspgb_1", true, complement)
                            for true, complement in template["dual_rail"]["frill_xor3_dcvspgb_1"]]
    for row in rows.values():
        loads = row["true_F"], row["complement_F"]
        assert min(loads) > 0 and row["ratio"] == round(max(loads) / min(loads), 4)
    assert (report / "pairing.lyrdb").is_file()
    for item in found["findings"]:
        assert (item["x"], item["y"]) != (0.0, 0.0), item


def test_kit_pairs(tmp_path):
    run, report = deck(tmp_path, rules.DEFAULT, profile="sg13g2_stdcell",
                       netlists=[STDCELL / "cdl" / "sg13g2_stdcell.cdl"],
                       lef_files=[STDCELL / "lef" / "sg13g2_stdcell.lef"])
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "pairing.json").read_text())
    assert len(found["cells"]) == 84
    listed = tomllib.loads(rules.DEFAULT.read_text())["profile"]["sg13g2_stdcell"]["dual_rail"]
    expected = sorted((cell, *pair) for cell, pairs in listed.items() for pair in pairs)
    assert ["Q", "Q_N"] in listed["sg13g2_dfrbp_1"] and sorted(pairs_of(found)) == expected
    assert not (report / "pairing.lyrdb").exists()


# cases that showed the deck wrong, fixed since

def test_equal_figures_just_over_the_limit_agree(tmp_path, table, base):
    # 0.1 + 2.5e-5 of the load: a ratio of 1.100025, over the limit before rounding and not after
    farad = (LIMIT - 1 + 2.5e-5) * base["true_F"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pair", [f"Cw8 P VSS {farad:.9e}"])
    rows = pairs_of(result(tmp_path / "first", table, ["case_pair"], [netlist]))
    measured = loads_json(tmp_path / "loads.json", measured_rows(rows))
    found = result(tmp_path / "second", table, ["case_pair"], [netlist], measured=measured)
    assert [item["rule"] for item in found["findings"]] == ["pair_load"]


def test_wiring_inside_a_pass_tree_counts_at_most_once(tmp_path, table):
    before = pairs_of(result(tmp_path / "before", table, ["case_pass"]))["case_pass", "P", "PB"]
    netlist = netlist_copy(tmp_path, SPICE, "case_pass", ["Cw7 P Y 1e-16"])
    after = pairs_of(result(tmp_path / "after", table, ["case_pass"], [netlist]))["case_pass", "P", "PB"]
    # With S high both ends move together and the capacitor holds no charge. With S low Y follows PB,
    # the other way, so it counts twice. Once on the mean, and never more.
    assert after["true_F"] - before["true_F"] <= 1e-16 * (1 + 1e-9)


def test_negative_measured_load_stops(tmp_path, table, balanced_rows):
    rows = measured_rows(balanced_rows)
    rows = {key: -farad for key, farad in rows.items()}
    run, report = deck(tmp_path, table, ["case_pair"], measured=loads_json(tmp_path / "loads.json", rows))
    assert run.returncode == 2, run.stdout
