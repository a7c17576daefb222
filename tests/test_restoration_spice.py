# Restoration verdicts in ngspice on the CPL cases, against a single device and the deck's verdicts

import json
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
DUAL_RAIL = {"case_cpl_xor2": XOR2, "case_cpl_xor2_feedback": XOR2, "case_nand2": []}
CASE_FILES = [NETLISTS / f"{case}.cdl" for case in ("cpl_xor2", "cpl_xor2_feedback", "nand2")]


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
            "--out", str(out), "--jobs", "4", "--build", str(build)]


@pytest.fixture(scope="module")
def checked(tmp_path_factory, table, verdicts):
    folder = tmp_path_factory.mktemp("check")
    status = check.main(command(table, CASE_FILES, verdicts, folder / "check.json", folder / "runs"))
    return status, json.loads((folder / "check.json").read_text()), folder / "runs"


def entry(report, cell, net):
    found = [item for item in report["nets"] if (item["cell"], item["net"]) == (cell, net)]
    assert len(found) == 1, report["nets"]
    return found[0]


def test_cpl_cases_agree_with_the_deck(checked):
    status, report, runs = checked
    assert status == 0
    assert report["disagreements"] == []
    expected = {("case_cpl_xor2", "Q"): "flagged", ("case_cpl_xor2", "QB"): "flagged",
                ("case_cpl_xor2_feedback", "Q"): "clean", ("case_cpl_xor2_feedback", "QB"): "clean"}
    assert {(item["cell"], item["net"]): item["verdict"] for item in report["nets"]} == expected
    for (cell, net), verdict in expected.items():
        found = entry(report, cell, net)
        assert found["deck"] == verdict and found["agrees"] and found["level"] == "high"
        assert found["devices"] == ["MPXB" if net == "Q" else "MPX"]
    # each net is high in two of the four vectors, each vector in a folder of its own
    assert len(os.listdir(runs)) == 8
    assert [cell["candidates"] for cell in report["cells"] if cell["cell"] == "case_nand2"] == [[]]


def test_verdict_takes_the_worst_vector(checked):
    _, report, _ = checked
    for item in report["nets"]:
        # the specification's two figures: DC at the gated device, the whole supply at the settling time
        ratios = [max(figure["dc"]["ratio"], figure["supply"]["ratio"]) for figure in item["vectors"]]
        assert len(ratios) == 2
        assert item["ratio"] == max(ratios)
        assert item["vector"] == item["vectors"][ratios.index(max(ratios))]["vector"]
    flagged = entry(report, "case_cpl_xor2", "Q")
    assert flagged["dc"]["ratio"] >= 10 and flagged["supply"]["ratio"] >= 10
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
    # so the device alone at the gate voltage that the run found must carry the same current.
    _, report, _ = checked
    corner, kit = check.typical()
    found = entry(report, "case_cpl_xor2", "Q")
    weak = single_pmos(tmp_path / "weak", found["volts"]["dc"], corner, kit)
    off = single_pmos(tmp_path / "off", corner.vdd, corner, kit)
    assert found["dc"]["free"] == pytest.approx(weak, rel=0.05, abs=0)
    assert found["dc"]["clamped"] == pytest.approx(off, rel=0.05, abs=0)
    assert 1e-9 < found["dc"]["free"] < 3e-9


def figures(vector, dc, supply):
    run = check.Run("cell", "n", check.HIGH, vector, None, f"A={vector}", "")
    return check.Figures(run, None if dc is None else (dc, 1.0), (1.0, 1.0), (supply, 1.0), (1.2, 1.2))


@pytest.mark.parametrize("given, vector", [
    ([(3.0, 50.0), (120.0, 20.0), (1.0, 1.0)], 1),     # the DC ratio is the greater
    ([(3.0, 50.0), (12.0, 20.0), (1.0, 1.0)], 0),      # the whole supply's ratio at the settling time is
    ([(4.0, 4.0), (1.0, 4.0), (4.0, 1.0)], 0),         # a tie goes to the earlier vector
    ([(None, 4.0), (None, 9.0)], 1),                   # no device gated: the supply alone
])
def test_worst_in_either_order(given, vector):
    found = [figures(index, dc, settled) for index, (dc, settled) in enumerate(given)]
    assert check.worst(found).run.vector == vector
    assert check.worst(found[::-1]).run.vector == vector


@pytest.mark.parametrize("ratio, verdict", [(10.0, "flagged"), (9.99, "undecided"), (2.01, "undecided"),
                                            (2.0, "clean"), (0.5, "clean"), (None, "clean")])
def test_limits(template, ratio, verdict):
    limits, _ = check.limits_of(template)
    assert (limits["flagged"], limits["clean"], limits["settle_ns"]) == (10, 2, 5)
    assert check.verdict(ratio, limits) == verdict


def test_disagreement_is_kept(table, verdicts, tmp_path, capsys):
    # the deck's report with Q of the plain CPL case turned clean
    report = json.loads(verdicts.read_text())
    report["findings"] = [item for item in report["findings"] if item.get("pin") != "Q"]
    report["nets"].append({"cell": "case_cpl_xor2", "net": "Q", "restorer": "cross-coupled PMOS pair"})
    edited = tmp_path / "restoration.json"
    edited.write_text(json.dumps(report))
    out = tmp_path / "check.json"
    assert check.main(command(table, CASE_FILES[:1], edited, out, tmp_path / "runs")) == 1
    assert "disagreement: case_cpl_xor2 Q (high): ngspice flagged, deck clean" in capsys.readouterr().out
    written = json.loads(out.read_text())
    assert [(item["net"], item["verdict"], item["deck"]) for item in written["disagreements"]] == [
        ("Q", "flagged", "clean")]
    assert not entry(written, "case_cpl_xor2", "Q")["agrees"]


def test_undecided_ratio_fails(table, verdicts, tmp_path, capsys):
    limits = edited_template(tmp_path, "flagged = 10\n", "flagged = 1e9\n")
    text = limits.read_text().replace("[profile.frill.dual_rail]\n", "[profile.frill.dual_rail]\n" + "".join(
        f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items()))
    limits.write_text(text)
    out = tmp_path / "check.json"
    assert check.main(command(limits, CASE_FILES[:1], verdicts, out, tmp_path / "runs")) == 1
    assert "ngspice undecided, deck flagged" in capsys.readouterr().out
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
