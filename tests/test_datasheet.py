# Datasheet figures beyond the Liberty: static currents from the restoration check and the XOR3 cells beside the kit

import itertools
import json
import subprocess
import sys

import pytest

from conftest import CASES, edited_template
from frill import char, liberty, rules, spice
from frill.qa import listed
from frill.views import datasheet

ROOT = rules.ROOT
TEMPLATE = rules.load()
_, CORNERS = spice.corners()
NAMES = [corner.name for corner in CORNERS]
LIBRARIES = {name: liberty.read(ROOT / "lib" / f"frill_{name}.lib") for name in NAMES}
XOR3 = "frill_xor3_dcvspgb_1"
SLEW, LOAD = 0.16, 0.012

# a made-up kit XOR2 whose tables are value = a + b * slew + c * load, so that interpolation between its points
# is exact; the groups with no when condition are far off, so that using one shows
SLEWS, LOADS = (0.05, 0.5), (0.002, 0.022)
TIMING = {
    ("A", "!B", "positive_unate"): {"cell_rise": (0.05, 0.5, 10), "cell_fall": (0.04, 0.4, 8),
                                    "rise_transition": (0.02, 0.2, 20), "fall_transition": (0.01, 0.1, 12)},
    ("A", "B", "negative_unate"): {"cell_rise": (0.06, 0.6, 12), "cell_fall": (0.03, 0.3, 6),
                                   "rise_transition": (0.03, 0.1, 18), "fall_transition": (0.02, 0.1, 10)},
    ("B", "!A", "positive_unate"): {"cell_rise": (0.07, 0.5, 11), "cell_fall": (0.05, 0.4, 9),
                                    "rise_transition": (0.02, 0.2, 20), "fall_transition": (0.01, 0.1, 12)},
    ("B", "A", "negative_unate"): {"cell_rise": (0.08, 0.5, 10), "cell_fall": (0.04, 0.3, 7),
                                   "rise_transition": (0.03, 0.1, 18), "fall_transition": (0.02, 0.1, 10)},
}
POWER = {("A", "B"): {"rise_power": (0.001, 0.002, 0.05), "fall_power": (0.002, 0.001, 0.04)},
         ("A", "!B"): {"rise_power": (0.0015, 0.002, 0.05), "fall_power": (0.0025, 0.001, 0.04)},
         ("B", "A"): {"rise_power": (0.003, 0.002, 0.05), "fall_power": (0.001, 0.001, 0.04)},
         ("B", "!A"): {"rise_power": (0.002, 0.002, 0.05), "fall_power": (0.002, 0.001, 0.04)}}
CAPACITANCE = {"A": 0.004, "B": 0.005}
LEAKAGE = {"!A&!B&!X": 100.0, "A&B&!X": 200.0, "A&!B&X": 300.0, "!A&B&X": 400.0}


def linear(coefficients, slew, load):
    a, b, c = coefficients
    return a + b * slew + c * load


def table(kind, coefficients, indent="        "):
    rows = ", ".join('"' + ", ".join(f"{linear(coefficients, slew, load):.9g}" for load in LOADS) + '"'
                     for slew in SLEWS)
    return (f"{indent}{kind} (t) {{ index_1 (\"{SLEWS[0]}, {SLEWS[1]}\"); index_2 (\"{LOADS[0]}, {LOADS[1]}\"); "
            f"values ({rows}); }}\n")


def kit_library(voltage=1.2, temperature=25, timing_sense=None):
    text = f"library (kit) {{ nom_voltage : {voltage}; nom_temperature : {temperature};\n"
    text += f"  cell (sg13g2_xor2_1) {{ area : 14.5; cell_leakage_power : {sum(LEAKAGE.values()) / 4};\n"
    text += "".join(f'    leakage_power () {{ value : {value}; when : "{when}"; }}\n' for when, value in LEAKAGE.items())
    text += "    pin (X) { direction : output;\n"
    for (pin, when, sense), kinds in TIMING.items():
        text += (f'      timing () {{ related_pin : "{pin}"; timing_sense : {timing_sense or sense}; '
                 f'when : "{when}";\n' + "".join(table(kind, values) for kind, values in kinds.items()) + "      }\n")
    for pin in ("A", "B"):
        text += (f'      timing () {{ related_pin : "{pin}"; timing_sense : non_unate;\n'
                 + "".join(table(kind, (9, 0, 0)) for kind in TIMING[pin, "!B" if pin == "A" else "!A",
                                                                      "positive_unate"]) + "      }\n")
        text += (f'      internal_power () {{ related_pin : "{pin}";\n'
                 + "".join(table(kind, (9, 0, 0)) for kind in ("rise_power", "fall_power")) + "      }\n")
    for (pin, when), kinds in POWER.items():
        text += (f'      internal_power () {{ related_pin : "{pin}"; when : "{when}";\n'
                 + "".join(table(kind, values) for kind, values in kinds.items()) + "      }\n")
    text += "    }\n"
    text += "".join(f"    pin ({pin}) {{ direction : input; capacitance : {value}; }}\n"
                    for pin, value in CAPACITANCE.items())
    return text + "  }\n}\n"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit.lib"
    path.write_text(kit_library())
    return liberty.read(path).find("cell", "sg13g2_xor2_1")


def by_hand(inner):
    """The worst delay and mean event energy of the pair, from the coefficients, for the second cell taking the
    first one's X on inner: every arc of the first cell into every arc of the second that its output edge starts."""
    outer = "B" if inner == "A" else "A"
    inside = CAPACITANCE[inner]
    opposite = {"rise": "fall", "fall": "rise"}
    delays, energies = [], []
    for pin in ("A", "B"):
        slews = []
        for (first_pin, _, _), kinds in TIMING.items():
            if first_pin != pin:
                continue
            for edge in ("rise", "fall"):
                first = linear(kinds[f"cell_{edge}"], SLEW, inside)
                passed = linear(kinds[f"{edge}_transition"], SLEW, inside)
                slews.append(passed)
                for (second_pin, _, sense), later in TIMING.items():
                    if second_pin == inner:
                        out = edge if sense == "positive_unate" else opposite[edge]
                        delays.append(first + linear(later[f"cell_{out}"], passed, LOAD))
        passed = sum(slews) / len(slews)

        def energy(chosen, slew, load):
            found = [(linear(kinds["rise_power"], slew, load) + linear(kinds["fall_power"], slew, load)) / 2
                     for (power_pin, _), kinds in POWER.items() if power_pin == chosen]
            return sum(found) / len(found)

        energies.append(energy(pin, SLEW, inside) + energy(inner, passed, LOAD))
    delays += [linear(kinds[f"cell_{edge}"], SLEW, LOAD) for (pin, _, _), kinds in TIMING.items() if pin == outer
               for edge in ("rise", "fall")]
    energies.append(energy(outer, SLEW, LOAD))
    return max(delays), sum(energies) / 3


@pytest.mark.parametrize("inner", ["A", "B"])
def test_kit_pair_against_a_hand_calculation(kit, inner):
    delay, energy = datasheet.chain(kit, SLEW, LOAD)[inner]
    assert (delay, energy) == pytest.approx(by_hand(inner), rel=1e-9, abs=0)
    assert delay < 1 and energy < 0.1


def test_kit_arcs_and_energy_by_hand(kit):
    # Pin A at 160 ps and 12 fF: the slowest arc is the rise with B high, 0.06 + 0.6 * 0.16 + 12 * 0.012 = 0.3 ns,
    # and it starts from a falling A, because B high inverts. The energy is the mean of the two side states.
    stage = datasheet.Stage(kit)
    arcs = stage.arcs("A", SLEW, LOAD)
    assert max(delay for _, _, delay, _ in arcs) == pytest.approx(0.06 + 0.6 * 0.16 + 12 * 0.012, rel=1e-12, abs=0)
    assert ("fall", "rise") in [(given, edge) for given, edge, _, _ in arcs]
    assert stage.energy("A", SLEW, LOAD) == pytest.approx(
        ((0.001 + 0.002 * 0.16 + 0.05 * 0.012 + 0.002 + 0.001 * 0.16 + 0.04 * 0.012) / 2
         + (0.0015 + 0.002 * 0.16 + 0.05 * 0.012 + 0.0025 + 0.001 * 0.16 + 0.04 * 0.012) / 2) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("inner, greatest, state", [("A", 700.0, (0, 1, 0)), ("B", 800.0, (0, 1, 0))])
def test_kit_leakage_of_the_path_by_hand(kit, inner, greatest, state):
    # X on A: (0,0,0) 100+100, (0,0,1) 100+400, (0,1,0) 400+300, (0,1,1) 400+200, (1,0,0) 300+300,
    # (1,0,1) 300+200, (1,1,0) 200+100, (1,1,1) 200+400, 4000 pW in all. X on B swaps the second cell's pins.
    assert datasheet.path_leakage(kit, inner) == (pytest.approx(500.0, rel=1e-12, abs=0), greatest, state)


@pytest.mark.parametrize("when, levels", [("!A&!B&!X", {"A": 0, "B": 0, "X": 0}), ("A & !B", {"A": 1, "B": 0})])
def test_when_conditions(when, levels):
    assert datasheet.states(when) == levels


@pytest.mark.parametrize("when", ["A|B", "!!A", "A&A", "", "A&(B)"])
def test_garbled_when_condition_fails(when):
    with pytest.raises(liberty.LibertyError, match="cannot read the when condition"):
        datasheet.states(when)


def test_interpolation_stays_inside_the_table(kit):
    group = kit.find("pin", "X").all("timing")[0].all("cell_rise")[0]
    assert datasheet.interpolate(group, 0.5, 0.022) == pytest.approx(0.05 + 0.5 * 0.5 + 10 * 0.022, rel=1e-12, abs=0)
    assert datasheet.interpolate(group, 0.2, 0.012) == pytest.approx(0.05 + 0.5 * 0.2 + 10 * 0.012, rel=1e-12, abs=0)
    for slew, load in ((0.51, 0.012), (0.045, 0.012), (0.2, 0.0225), (0.2, 0.0015)):
        with pytest.raises(liberty.LibertyError, match="outside the table"):
            datasheet.interpolate(group, slew, load)


def test_kit_arc_that_is_not_unate_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_library(timing_sense="non_unate"))
    with pytest.raises(liberty.LibertyError, match="is non_unate, not unate"):
        datasheet.chain(liberty.read(path).find("cell", "sg13g2_xor2_1"), SLEW, LOAD)


def test_kit_files_follow_our_corners(tmp_path, monkeypatch):
    assert [datasheet.kit_path(name).rsplit("/", 1)[1] for name in NAMES] == \
        ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"]
    with pytest.raises(datasheet.ResultError, match="no Liberty file for the corner nokit_1p20V_25C"):
        datasheet.kit_path("nokit_1p20V_25C")
    (tmp_path / "typ_1p20V_25C.lib").write_text(kit_library(1.2, 25))
    (tmp_path / "slow_1p08V_125C.lib").write_text(kit_library(1.08, 25))
    monkeypatch.setattr(datasheet, "KIT_LIBERTY", str(tmp_path / "{process}_{conditions}.lib"))
    with pytest.raises(datasheet.ResultError, match="is at 1.08 V and 25 C, not at ss_1p08V_125C"):
        datasheet.read_kits(CORNERS)
    (tmp_path / "slow_1p08V_125C.lib").unlink()
    with pytest.raises(liberty.LibertyError, match="cannot read the Liberty file"):
        datasheet.read_kits(CORNERS)


# our own cells

def test_own_figures_by_hand():
    cell = char.describe(XOR3, TEMPLATE, ROOT / "lef")
    group = LIBRARIES[NAMES[0]].find("cell", XOR3)
    worst = max(timing.all(kind)[0].middle() for output in ("X", "XB") for timing in group.find("pin", output).all("timing")
                for kind in ("cell_rise", "cell_fall"))

    def energy(pin, output):
        power = [power for power in group.find("pin", output).all("internal_power")
                 if power.attributes["related_pin"] == pin][0]
        return (power.all("rise_power")[0].middle() + power.all("fall_power")[0].middle()) / 2

    events = [energy(pin, "X") + energy(pin, "XB") for pin in ("A", "B", "C")]
    delay, mean, leak = datasheet.own_figures(LIBRARIES[NAMES[0]], cell)
    assert delay == pytest.approx(worst * 1e3, rel=1e-12, abs=0)
    assert mean == pytest.approx(sum(events) / 3 * 1e3, rel=1e-12, abs=0)
    assert leak == group.number("cell_leakage_power")


# the restoration check's static current

def net(name, verdict, currents, cell=XOR3):
    pair = lambda free: {"free": free, "clamped": 2e-11, "ratio": free / 2e-11}
    vectors = [{"vector": f"v{index}", "dc": pair(current), "settled": pair(current * 100),
                "volts": {"dc": 1.0, "settled": 0.7}} for index, current in enumerate(currents)]
    return {"cell": cell, "net": name, "level": "high", "verdict": verdict, "deck": verdict, "devices": ["X4"],
            "vector": "v0", "dc": pair(currents[0] if currents else 1e-9),
            "settled": pair(100 * currents[0] if currents else 1e-9), "vectors": vectors}


def result(*nets, cells=(XOR3,)):
    return {"corner": NAMES[0], "limits": {"settle_ns": 5}, "cells": [{"cell": name} for name in cells],
            "nets": list(nets), "not_judged": []}


@pytest.mark.parametrize("currents", [(1e-9, 4.7e-9), (4.7e-9, 1e-9)])
def test_static_current_is_the_greatest_vector(currents):
    lines = "\n".join(datasheet.static_section(result(net("q", "flagged", currents)), XOR3, LIBRARIES[NAMES[0]]))
    assert "| q | X4 | v0 |" in lines and lines.rstrip().endswith("| 4.7 |")
    assert "At 1.2 V, 4.7 nA is 5640.0 pW" in lines


def test_clean_cell_has_no_static_section():
    assert datasheet.static_section(result(net("q", "clean", (3e-11,))), XOR3, LIBRARIES[NAMES[0]]) == []


def write(path, data):
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("data, message", [
    (None, "no result of python -m frill.qa.restoration_spice"),
    ("{not json", "not JSON"),
    ({"cells": []}, "not a result"),
    (result(net("q", "flagged", ())), "not a result"),
    (result(net("q", "flagged", (float("nan"),))), "not a result"),
    (result(net("q", "flagged", (-1e-9,))), "not a result"),
    (result(dict(net("q", "flagged", (1e-9,)), verdict=None)), "not a result"),
    (result(cells=("frill_inv_1",)), f"no verdicts for {XOR3}"),
])
def test_missing_or_garbled_restoration_result_fails(tmp_path, data, message):
    path = tmp_path / "restoration_spice.json"
    if data is not None:
        write(path, data)
    with pytest.raises(datasheet.ResultError, match=message):
        datasheet.read_restoration(path, [XOR3])


def test_comparison_puts_each_figure_in_its_place(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_library())
    kits = {name: liberty.read(path) for name in NAMES}
    cell = char.describe(XOR3, TEMPLATE, ROOT / "lef")
    found = result(net("q", "flagged", (4.7e-9,)), net("qb", "clean", (3e-11,)))
    text = "\n".join(datasheet.comparison([cell], LIBRARIES, kits, found))
    delay, energy, leak = datasheet.own_figures(LIBRARIES[NAMES[1]], cell)
    assert f"| {delay:.1f} | {energy:.2f} | " in text.split(f"| `{XOR3}` |")[1].split("\n")[0]
    assert "| 4.7 (q, flagged) |" in text
    chains = datasheet.chain(kits[NAMES[0]].find("cell", "sg13g2_xor2_1"), SLEW, LOAD)
    inner = max(chains, key=lambda pin: chains[pin][0])
    row = text.split("| two `sg13g2_xor2_1` in series |")[1].split("\n")[0]
    assert row.startswith(f" 29 | {chains[inner][0] * 1e3:.1f} | {chains[inner][1] * 1e3:.2f} |")
    assert row.endswith("| 500.0 | 500.0 | not run |")
    greatest = {"A": "700.0", "B": "800.0"}[inner]
    assert f"| the pair in series, the greatest input state | {greatest} (A=0 B=1 C=0) | {greatest} (A=0 B=1 C=0) |" \
        in text
    assert datasheet.comparison([char.describe("frill_inv_1", TEMPLATE, ROOT / "lef")], LIBRARIES, kits, found) == []


# the static current against a second ngspice run

XOR2 = [["A", "AB"], ["B", "BB"], ["X", "XB"]]


def single_pmos(folder, gate, corner, kit):
    """Drain current of the CPL case's MPXB (0.45/0.13 um) alone, its source at VDD and its drain at 0 V."""
    text = "\n".join([
        "* single PMOS", f".lib {kit.ngspice / 'models' / spice.MODELS} mos_{corner.process}", f".temp {corner.temp:g}",
        f"vs s 0 {corner.vdd:g}", f"vg g 0 {gate:.6g}", "vd d 0 0", "x1 d g s s sg13_lv_pmos w=0.45u l=0.13u",
        ".control", "set num_threads=1", "op", 'echo "single $&i(vd)"', ".endc", ".end", ""])
    spice.run("single", folder, text, kit)
    words = [line.split() for line in (folder / "ngspice.log").read_text().splitlines() if line.startswith("single ")]
    return abs(float(words[0][1]))


def test_static_current_against_a_single_device(tmp_path):
    # The CPL case's Q is high through NMOS alone in two vectors and gates MPXB. The datasheet and the
    # expected-finding check both take the greatest DC current over those vectors, which must be what the
    # PMOS alone carries at the gate voltage that the run found there.
    netlist = CASES / "restoration" / "cpl_xor2.cdl"
    table = edited_template(tmp_path, "[profile.frill.dual_rail]\n",
                            f"[profile.frill.dual_rail]\ncase_cpl_xor2 = {json.dumps(XOR2)}\n")
    deck = subprocess.run([sys.executable, "-m", "frill.qa", "restoration", "--profile", "frill", "--rules", str(table),
                           "--netlist", str(netlist), "--report", str(tmp_path / "deck")], cwd=ROOT,
                          capture_output=True, text=True)
    assert deck.returncode == 1, deck.stderr
    out = tmp_path / "check.json"
    check = subprocess.run([sys.executable, "-m", "frill.qa.restoration_spice", "--profile", "frill", "--rules",
                            str(table), "--netlist", str(netlist), "--deck", str(tmp_path / "deck" / "restoration.json"),
                            "--out", str(out), "--jobs", "2", "--build", str(tmp_path / "runs")], cwd=ROOT,
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
    found = datasheet.read_restoration(out, ["case_cpl_xor2"])
    nets = {net["net"]: net for net in datasheet.judged_nets(found, "case_cpl_xor2")}
    chosen = max(nets["Q"]["vectors"], key=lambda vector: vector["dc"]["free"])
    corner, kit = spice.corner(found["corner"])
    alone = single_pmos(tmp_path / "single", chosen["volts"]["dc"], corner, kit)
    assert nets["Q"]["static"] == pytest.approx(alone, rel=0.05, abs=0)
    entry = {"deck": "restoration", "cell": "case_cpl_xor2", "rule": "weak_high", "pin": "Q"}
    assert listed.confirmation(found, entry) == ("flagged", pytest.approx(alone * 1e9, rel=0.05, abs=0))
    assert 1e-9 < alone < 3e-9
