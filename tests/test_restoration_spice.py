# Restoration verdicts in ngspice on small cases and the extracted XOR3, against single devices and the deck

import contextlib
import io
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, edited_template
from frill import rules, spice
from frill.qa import restoration_spice as check

ROOT = rules.ROOT
NETLISTS = CASES / "restoration"
XOR2 = [["A", "AB"], ["B", "BB"], ["X", "XB"]]
DUAL_RAIL = {"case_cpl_xor2": XOR2, "case_cpl_xor2_feedback": XOR2, "case_nand2": [],
             "case_pmos_pass": [["S", "SB"]], "case_mixed_path": [], "case_nmos_gate": XOR2[:2]}
CASE_FILES = [NETLISTS / f"{case}.cdl" for case in
              ("cpl_xor2", "cpl_xor2_feedback", "nand2", "pmos_pass", "mixed_path", "nmos_gate")]
XOR3 = "frill_xor3_dcvspgb_1"
XOR3_NETLIST = ROOT / "build" / "qa" / "netlists" / f"{XOR3}.spice"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    entries = "".join(f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items())
    return edited_template(tmp_path_factory.mktemp("table"), "[profile.frill.dual_rail]\n",
                           f"[profile.frill.dual_rail]\n{entries}")


def deck(folder, table, netlists):
    report = folder / "deck"
    command = [sys.executable, "-m", "frill.qa", "restoration", "--profile", "frill", "--rules", str(table),
               "--netlist", *map(str, netlists), "--report", str(report)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode in (0, 1), run.stderr
    return report / "restoration.json"


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory, table):
    return deck(tmp_path_factory.mktemp("deck"), table, CASE_FILES)


def command(table, netlists, verdicts, out, build):
    return ["--profile", "frill", "--rules", str(table), "--netlist", *map(str, netlists), "--deck", str(verdicts),
            "--out", str(out), "--jobs", "2", "--build", str(build)]


def printed(arguments):
    """(exit status, standard output) of one run of the check."""
    with contextlib.redirect_stdout(io.StringIO()) as output:
        status = check.main(arguments)
    return status, output.getvalue()


@pytest.fixture(scope="module")
def checked(tmp_path_factory, table, verdicts):
    folder = tmp_path_factory.mktemp("check")
    status, output = printed(command(table, CASE_FILES, verdicts, folder / "check.json", folder / "runs"))
    return status, json.loads((folder / "check.json").read_text()), folder / "runs", output


def entry(report, cell, net, key="nets"):
    found = [item for item in report[key] if (item["cell"], item["net"]) == (cell, net)]
    assert len(found) == 1, report[key]
    return found[0]


def test_cases_agree_with_the_deck(checked):
    status, report, runs, output = checked
    assert status == 0, output
    assert report["disagreements"] == []
    expected = {("case_cpl_xor2", "Q", "high"): "flagged", ("case_cpl_xor2", "QB", "high"): "flagged",
                ("case_cpl_xor2_feedback", "Q", "high"): "clean", ("case_cpl_xor2_feedback", "QB", "high"): "clean",
                ("case_mixed_path", "N", "high"): "flagged", ("case_nmos_gate", "Y", "high"): "flagged",
                ("case_pmos_pass", "N", "low"): "flagged"}
    assert {(item["cell"], item["net"], item["level"]): item["verdict"] for item in report["nets"]} == expected
    for (cell, net, _), verdict in expected.items():
        found = entry(report, cell, net)
        assert found["deck"] == verdict and found["agrees"]
    assert entry(report, "case_cpl_xor2", "Q")["devices"] == ["MPXB"]
    assert entry(report, "case_pmos_pass", "N")["devices"] == ["MN3"]
    assert entry(report, "case_nmos_gate", "Y")["devices"] == ["frill_inv_1 on Y"]
    # one folder per vector: 2 for each CPL net, 1 for N, 2 for Y and 4 for the low N
    assert len(os.listdir(runs)) == 15
    assert "case_pmos_pass: ngspice flagged N (low)" in output.splitlines()


def test_not_judged_is_neither_clean_nor_an_agreement(checked):
    status, report, _, output = checked
    reasons = {(item["cell"], item["net"]): (item["verdict"], item["deck"], item["reason"])
               for item in report["not_judged"]}
    assert reasons == {
        ("case_nand2", "n1"): ("not judged", "clean", "it gates no device and is no output"),
        ("case_nmos_gate", "S"): ("not judged", "clean", "it gates only NMOS devices and is no output, and no rule "
                                  "judges a weak high there yet (weak_pass_gate)"),
        ("case_nmos_gate", "SB"): ("not judged", "clean", "it gates only NMOS devices and is no output, and no rule "
                                   "judges a weak high there yet (weak_pass_gate)")}
    assert not any(item["net"] in ("S", "SB", "n1") for item in report["nets"])
    assert report["summary"] == {"judged": 7, "agree": 7, "disagreements": 0, "not_judged": 3}
    lines = output.splitlines()
    assert "case_nmos_gate: ngspice flagged Y; not judged S, SB" in lines
    assert "case_nmos_gate S (high): not judged, it gates only NMOS devices" in output
    assert lines[-1].startswith("frill.qa.restoration_spice: 15 ngspice runs on 2 workers")
    assert "7 nets judged, 7 agreeing with the deck, 0 disagreements, 3 not judged (case_nand2 n1; " \
           "case_nmos_gate S, SB)" in lines[-1]
    cell = [item for item in report["cells"] if item["cell"] == "case_nmos_gate"][0]
    assert cell["candidates"] == [{"net": "S", "level": "high", "judged": False},
                                  {"net": "SB", "level": "high", "judged": False},
                                  {"net": "Y", "level": "high", "judged": True}]


def test_verdict_takes_the_worst_vector(checked):
    _, report, _, _ = checked
    for item in report["nets"]:
        # both judged figures at the gated devices; the whole supply is left out
        ratios = [max(figure["dc"]["ratio"], figure["settled"]["ratio"]) for figure in item["vectors"]]
        assert item["ratio"] == max(ratios)
        assert item["vector"] == item["vectors"][ratios.index(max(ratios))]["vector"]
        supply = [figure["supply"]["ratio"] for figure in item["vectors"]]
        assert item["supply_greatest"]["ratio"] == max(supply)
    flagged = entry(report, "case_cpl_xor2", "Q")
    assert flagged["dc"]["ratio"] >= 10 and flagged["settled"]["ratio"] >= 10
    assert flagged["volts"]["dc"] < 1.1 and flagged["volts"]["settled"] < flagged["volts"]["dc"]


def single_pmos(folder, gate, corner, kit):
    """Drain current of the CPL case's MPXB alone, its drain at 0 V as the output inverter holds it."""
    models = kit.ngspice / "models" / spice.MODELS
    text = "\n".join([
        "* single PMOS", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
        f"vs s 0 {corner.vdd:g}", f"vg g 0 {gate:.6g}", "vd d 0 0",
        "x1 d g s s sg13_lv_pmos w=0.45u l=0.13u",
        ".control", "set num_threads=1", "op", 'echo "single $&i(vd)"', ".endc", ".end", ""])
    spice.run("single", folder, text, kit)
    words = [line.split() for line in (folder / "ngspice.log").read_text().splitlines() if line.startswith("single ")]
    return abs(float(words[0][1]))


def test_current_matches_a_single_device(checked, tmp_path):
    # Below threshold the drain current hardly moves with the drain voltage once it is past a few kT/q,
    # so the device alone at the gate voltage that the run found must carry the same current. 5 ns after
    # the edge the gate moves slowly enough for the same to hold.
    _, report, _, _ = checked
    corner, kit = check.typical()
    found = entry(report, "case_cpl_xor2", "Q")
    weak = single_pmos(tmp_path / "weak", found["volts"]["dc"], corner, kit)
    late = single_pmos(tmp_path / "late", found["volts"]["settled"], corner, kit)
    off = single_pmos(tmp_path / "off", corner.vdd, corner, kit)
    assert found["dc"]["free"] == pytest.approx(weak, rel=0.05, abs=0)
    assert found["settled"]["free"] == pytest.approx(late, rel=0.05, abs=0)
    assert found["dc"]["clamped"] == pytest.approx(off, rel=0.05, abs=0)
    assert found["settled"]["clamped"] == pytest.approx(off, rel=0.05, abs=0)
    assert 1e-9 < found["dc"]["free"] < 3e-9 and found["settled"]["free"] > 100 * found["dc"]["free"]


def test_supply_figure_holds_the_gated_current(checked):
    # In the plain CPL case the crowbar current of the output inverter that Q half opens is almost all that
    # the free copy draws 5 ns after the edge, while the clamped copy draws only leakage, more than MPXB's
    _, report, _, _ = checked
    found = entry(report, "case_cpl_xor2", "Q")
    assert found["supply"]["free"] == pytest.approx(found["settled"]["free"], rel=0.02, abs=0)
    assert found["supply"]["free"] > found["settled"]["free"]
    assert found["settled"]["clamped"] < found["supply"]["clamped"] < 1e-9


def figures(vector, dc, settled, supply):
    run = check.Run("cell", "n", check.HIGH, vector, None, f"A={vector}", "")
    return check.Figures(run, (dc, 1.0), (settled, 1.0), (supply, 1.0), (1.2, 1.2))


@pytest.mark.parametrize("given, vector", [
    ([(3.0, 1.0, 50.0), (120.0, 1.0, 20.0), (1.0, 1.0, 1.0)], 1),    # the DC ratio is the greater
    ([(3.0, 1.0, 50.0), (1.0, 12.0, 20.0), (1.0, 1.0, 1.0)], 1),     # the ratio at the settling time is
    ([(1.0, 1.0, 50.0), (1.5, 1.0, 1.0)], 1),                        # the whole supply is not judged
    ([(4.0, 1.0, 1.0), (1.0, 4.0, 1.0), (4.0, 1.0, 9.0)], 0),        # a tie goes to the earlier vector
])
def test_worst_in_either_order(given, vector):
    found = [figures(index, *ratios) for index, ratios in enumerate(given)]
    assert check.worst(found).run.vector == vector
    assert check.worst(found[::-1]).run.vector == vector


@pytest.mark.parametrize("dc, settled", [(3.0, 12.0), (12.0, 3.0)])
def test_judged_ratio_is_the_greater_figure(dc, settled):
    assert figures(0, dc, settled, 40.0).worst == 12.0


@pytest.mark.parametrize("ratio, verdict", [(10.0, "flagged"), (9.99, "undecided"), (2.01, "undecided"),
                                            (2.0, "clean"), (0.5, "clean")])
def test_limits(template, ratio, verdict):
    limits, _ = check.limits_of(template)
    assert (limits["flagged"], limits["clean"], limits["settle_ns"]) == (10, 2, 5)
    assert check.verdict(ratio, limits) == verdict


@pytest.mark.parametrize("ratio", [None, math.nan])
def test_judged_net_without_a_ratio_stops(template, ratio):
    limits, _ = check.limits_of(template)
    with pytest.raises(check.CheckError):
        check.verdict(ratio, limits)


# candidates at switch level

def switch_level(template, path, name, pairs):
    devices = template["kit"]["devices"]
    _, kit = check.typical()
    polarity = check.polarities(kit, devices)
    cell = check.read_netlists([path], set(devices))[name]
    _, supplies = check.limits_of(template)
    settings, found = check.candidates(cell, pairs, polarity, supplies)
    return cell, polarity, settings, found


def test_xor3_candidates_include_the_kept_nets(template):
    # q and qb are driven high by the pass tree and by the keeper at once, and each gates an output PMOS
    path = ROOT / "cells" / f"{XOR3}.cdl"
    assert {"MK1", "MK2"} <= {line.split()[0] for line in path.read_text().splitlines() if line.startswith("M")}
    cell, polarity, settings, found = switch_level(template, path, XOR3, template["dual_rail"][XOR3])
    assert sorted(found) == [("P", check.HIGH), ("PB", check.HIGH), ("Q", check.HIGH), ("QB", check.HIGH)]
    assert [len(found[net, check.HIGH]) for net in ("P", "PB", "Q", "QB")] == [4, 4, 4, 4]
    judged = {net: check.unjudged(cell, polarity, net, level) for net, level in found}
    assert judged == {"P": "it gates no device and is no output", "PB": "it gates no device and is no output",
                      "Q": None, "QB": None}
    assert [run.net for run in check.plan(cell, polarity, settings, found)] == ["Q"] * 4 + ["QB"] * 4


def test_path_through_a_pmos_then_an_nmos(template):
    cell, _, settings, found = switch_level(template, NETLISTS / "mixed_path.cdl", "case_mixed_path", [])
    assert sorted(found) == [("N", check.HIGH)]
    assert [settings[index].inputs for index in found["N", check.HIGH]] == [{"A": 0, "EN": 1}]


def test_net_that_drives_through_an_nmos_is_no_candidate(template):
    # in the NAND2 with A=1 B=0, Y drives n1 high through MN1: n1 is a candidate and Y is not
    _, _, settings, found = switch_level(template, NETLISTS / "nand2.cdl", "case_nand2", [])
    assert sorted(found) == [("n1", check.HIGH)]
    assert [settings[index].inputs for index in found["n1", check.HIGH]] == [{"A": 1, "B": 0}]


def gating(net, *kinds):
    """A cell whose net gates one device of each kind given, N on an NMOS, P on a PMOS, O for an output."""
    devices = [check.Element(f"M{index}", "m", ["d", net, "s", "b"], kind.lower(), [])
               for index, kind in enumerate(kinds) if kind != "O"]
    directions = {net: "O"} if "O" in kinds else {}
    return check.Cell("case", Path("case.cdl"), [net] if "O" in kinds else [], directions, devices)


@pytest.mark.parametrize("kinds, high, low", [
    ((), "gates no device", "gates no device"),
    (("N",), "gates only NMOS devices", None),
    (("P",), None, "gates only PMOS devices"),
    (("N", "P"), None, None),
    (("O",), None, None),
    (("N", "O"), None, None),
])
def test_judged_candidates(kinds, high, low):
    cell, polarity = gating("n", *kinds), {"n": False, "p": True}
    for level, reason in ((check.HIGH, high), (check.LOW, low)):
        found = check.unjudged(cell, polarity, "n", level)
        assert found is None if reason is None else reason in found


# the extracted XOR3

@pytest.fixture(scope="module")
def xor3(tmp_path_factory):
    assert XOR3_NETLIST.is_file() and check.LOAD.is_file(), \
        f"{XOR3_NETLIST} and {check.LOAD} are not built (make build/qa/netlists/{XOR3}.spice)"
    folder = tmp_path_factory.mktemp("xor3")
    report = deck(folder, rules.DEFAULT, [XOR3_NETLIST])
    status, output = printed(command(rules.DEFAULT, [XOR3_NETLIST], report, folder / "check.json", folder / "runs"))
    return status, json.loads((folder / "check.json").read_text()), output


def test_xor3_is_judged_at_the_gated_devices(xor3, template):
    # 5 ns after an edge the keeper still recharges the tree, so the whole supply reads past the flagged
    # limit on q while the PMOS that q gates stays within the clean limit
    status, report, output = xor3
    assert status == 0, output
    limits, _ = check.limits_of(template)
    assert [(item["net"], item["verdict"], item["deck"], item["agrees"]) for item in report["nets"]] == [
        ("q", "clean", "clean", True), ("qb", "clean", "clean", True)]
    q = entry(report, XOR3, "q")
    both = [figure for figure in q["vectors"] if figure["vector"] == "A=1 AB=0 B=1 BB=0 C=1 CB=0"]
    assert len(both) == 1
    assert check.verdict(both[0]["supply"]["ratio"], limits) == "flagged"
    assert max(both[0]["dc"]["ratio"], both[0]["settled"]["ratio"]) <= limits["clean"]
    assert q["supply_greatest"]["ratio"] >= limits["flagged"] and q["ratio"] <= limits["clean"]
    assert [(item["net"], item["reason"], item["deck"]) for item in report["not_judged"]] == [
        ("p", "it gates no device and is no output", "clean"), ("pb", "it gates no device and is no output", "clean")]
    assert f"{XOR3}: ngspice clean q, qb; not judged p, pb" in output.splitlines()


# the deck's verdicts and bad inputs

def test_disagreement_is_kept(table, verdicts, tmp_path):
    # the deck's report with Q of the plain CPL case turned clean
    report = json.loads(verdicts.read_text())
    report["findings"] = [item for item in report["findings"] if item.get("pin") != "Q"]
    report["nets"].append({"cell": "case_cpl_xor2", "net": "Q", "restorer": "cross-coupled PMOS pair"})
    edited = tmp_path / "restoration.json"
    edited.write_text(json.dumps(report))
    out = tmp_path / "check.json"
    status, output = printed(command(table, CASE_FILES[:1], edited, out, tmp_path / "runs"))
    assert status == 1
    assert "disagreement: case_cpl_xor2 Q (high): ngspice flagged, deck clean" in output
    written = json.loads(out.read_text())
    assert [(item["net"], item["verdict"], item["deck"]) for item in written["disagreements"]] == [
        ("Q", "flagged", "clean")]
    assert not entry(written, "case_cpl_xor2", "Q")["agrees"]


def test_deck_net_with_no_candidate_disagrees(table, verdicts, tmp_path):
    # the NAND2's output called clean by an edited deck report, though no NMOS drives it high
    report = json.loads(verdicts.read_text())
    report["nets"].append({"cell": "case_nand2", "net": "Y", "restorer": "static pull-up"})
    edited = tmp_path / "restoration.json"
    edited.write_text(json.dumps(report))
    out = tmp_path / "check.json"
    status, output = printed(command(table, [NETLISTS / "nand2.cdl"], edited, out, tmp_path / "runs"))
    assert status == 1
    assert "disagreement: case_nand2 Y (high): ngspice no candidate, deck clean" in output
    assert json.loads(out.read_text())["summary"] == {"judged": 0, "agree": 0, "disagreements": 1, "not_judged": 1}


def test_undecided_ratio_fails(table, verdicts, tmp_path):
    limits = edited_template(tmp_path, "flagged = 10\n", "flagged = 1e9\n")
    text = limits.read_text().replace("[profile.frill.dual_rail]\n", "[profile.frill.dual_rail]\n" + "".join(
        f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items()))
    limits.write_text(text)
    out = tmp_path / "check.json"
    status, output = printed(command(limits, CASE_FILES[:1], verdicts, out, tmp_path / "runs"))
    assert status == 1
    assert "ngspice undecided, deck flagged" in output
    assert {item["verdict"] for item in json.loads(out.read_text())["nets"]} == {"undecided"}


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "binary", "unclosed", "no directions"])
def test_unreadable_netlist_stops_the_run(table, verdicts, tmp_path, capsys, kind):
    netlist = tmp_path / "case.cdl"
    text = (NETLISTS / "cpl_xor2.cdl").read_text()
    if kind == "garbled":
        netlist = NETLISTS / "garbled.cdl"
    elif kind == "binary":
        netlist.write_bytes(bytes(range(128, 256)) * 4)
    elif kind != "missing":
        netlist.write_text({"empty": "", "unclosed": text.replace(".ENDS", ""),
                            "no directions": text.replace("*.PININFO", "* PININFO")}[kind])
    out = tmp_path / "check.json"
    assert check.main(command(table, [netlist], verdicts, out, tmp_path / "runs")) == 2
    assert str(netlist) in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("kind", ["missing", "garbled", "another deck"])
def test_unreadable_deck_report_stops_the_run(table, tmp_path, capsys, kind):
    report = tmp_path / "restoration.json"
    if kind == "garbled":
        report.write_text('{"deck": "restoration", "cells": [')
    elif kind == "another deck":
        report.write_text(json.dumps({"deck": "pairing", "cells": [], "findings": [], "nets": []}))
    out = tmp_path / "check.json"
    assert check.main(command(table, CASE_FILES[:1], report, out, tmp_path / "runs")) == 2
    assert str(report) in capsys.readouterr().err
    assert not out.exists()


def test_vector_without_convergence_stops_the_run(table, verdicts, tmp_path, capsys, monkeypatch):
    # tolerances that no operating point meets, so ngspice gives up on the first vector it meets
    monkeypatch.setattr(check, "OPTIONS", ".option reltol=1e-15 abstol=1e-30 vntol=1e-30 itl1=4 gminsteps=0 "
                                          "srcsteps=0 noopiter")
    out = tmp_path / "check.json"
    assert check.main(command(table, CASE_FILES[:1], verdicts, out, tmp_path / "runs")) == 2
    error = capsys.readouterr().err
    assert "ngspice failed" in error and "(vector A=" in error
    assert not out.exists()


def test_missing_model_file_stops_the_run(template, table, verdicts, tmp_path, capsys, monkeypatch):
    # a kit tree with the rule values and the ngspice start-up file, but no MOS corner file
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    rule_table = template["kit"]["rule_table"].removeprefix("$PDK_ROOT/ihp-sg13g2/")
    for name in (rule_table, "libs.tech/ngspice/.spiceinit"):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).symlink_to(real / name)
    (kit / "libs.tech/ngspice/models").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    out = tmp_path / "check.json"
    assert check.main(command(table, CASE_FILES[:1], verdicts, out, tmp_path / "runs")) == 2
    assert spice.MODELS in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("rule", ["contention", "floating", "undecided", "undecided_output"])
@pytest.mark.parametrize("listed", [True, False])
def test_deck_net_at_no_level_agrees_with_no_verdict(tmp_path, rule, listed):
    # a net that the deck also lists as restored in another vector still takes the finding's kind
    nets = [{"cell": "case", "net": "S"}] if listed else []
    findings = [{"cell": "case", "rule": rule, "pin": "S"}, {"cell": "case", "rule": "weak_high", "pin": "T"},
                {"cell": "case", "rule": rule, "pin": "T"}]
    path = tmp_path / "restoration.json"
    path.write_text(json.dumps({"deck": "restoration", "cells": ["case"], "nets": nets, "findings": findings}))
    verdicts, _ = check.deck_verdicts(path)
    assert [check.deck_verdict(verdicts, "case", "S", level) for level in (check.HIGH, check.LOW)] == [rule, rule]
    assert check.deck_verdict(verdicts, "case", "T", check.HIGH) == check.FLAGGED
    assert check.deck_verdict(verdicts, "case", "T", check.LOW) == rule
    assert check.deck_verdict(verdicts, "case", "U", check.HIGH) == check.CLEAN
