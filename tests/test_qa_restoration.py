# Restoration deck run through its command line on small cells of each pass-transistor family

import json
import re
import subprocess
import sys

import pytest

from conftest import CASES, edited_template
from frill import rules

ROOT = rules.ROOT
NETLISTS = CASES / "restoration"
XOR2 = [["A", "AB"], ["B", "BB"]]
DUAL_RAIL = {
    "case_dcvspg_xor2": XOR2 + [["X", "XB"]],
    "case_dcvspg_xor2_open": XOR2 + [["X", "XB"]],
    "case_cpl_xor2": XOR2 + [["X", "XB"]],
    "case_cpl_xor2_feedback": XOR2 + [["X", "XB"]],
    "case_dpl_xor2": XOR2 + [["X", "XB"]],
    "case_dpl_xor2_open": XOR2 + [["X", "XB"]],
    "case_dpl_xor2_crossed": XOR2 + [["X", "XB"]],
    "case_tg_xor2": XOR2,
    "case_nmos_output": [["S", "SB"]],
    "case_pmos_pass": [["S", "SB"]],
    "case_nand2": [],
    "case_garbled": [],
}

# XOR2 vectors by the level of A ^ B
ONE = ("A=1 AB=0 B=0 BB=1", "A=0 AB=1 B=1 BB=0")
ZERO = ("A=1 AB=0 B=1 BB=0", "A=0 AB=1 B=0 BB=1")


def mux(level):
    """Vectors of S ? D1 : D0 that put the level on the output."""
    return tuple(f"S={select} SB={1 - select} D0={d0} D1={d1}" for select in (0, 1) for d0 in (0, 1)
                 for d1 in (0, 1) if (d1 if select else d0) == level)


# Each case: its netlist, the exit status, its findings as {(rule, net): vectors that may be named}
# and the restorer of every net that an NMOS pass device drives
VERDICTS = {
    "dcvspg_xor2": (0, {}, {"X": "cross-coupled PMOS pair", "XB": "cross-coupled PMOS pair"}),
    "dcvspg_xor2_open": (1, {("weak_high", "X"): ONE, ("weak_high", "XB"): ZERO}, {}),
    "cpl_xor2": (1, {("weak_high", "Q"): ONE, ("weak_high", "QB"): ZERO}, {}),
    "cpl_xor2_feedback": (0, {}, {"Q": "feedback PMOS from an inverter", "QB": "feedback PMOS from an inverter"}),
    "dpl_xor2": (0, {}, {"X": "parallel PMOS pass device", "XB": "parallel PMOS pass device"}),
    "dpl_xor2_open": (1, {("weak_high", "X"): ("A=0 AB=1 B=1 BB=0",)}, {"XB": "parallel PMOS pass device"}),
    "dpl_xor2_crossed": (1, {("contention", "X"): ONE + ZERO}, {"XB": "parallel PMOS pass device"}),
    "nmos_output": (1, {("weak_high", "Y"): mux(1)}, {}),
    "tg_xor2": (0, {}, {"X": "parallel PMOS pass device"}),
    "nand2": (0, {}, {}),
    "pmos_pass": (1, {("weak_low", "N"): mux(0)}, {}),
}

RESTORER_MARKS = {}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    entries = "".join(f"{cell} = {json.dumps(pairs)}\n" for cell, pairs in DUAL_RAIL.items())
    return edited_template(tmp_path_factory.mktemp("table"), "[profile.frill.dual_rail]\n",
                           f"[profile.frill.dual_rail]\n{entries}")


def deck(folder, table, netlists):
    report = folder / "report"
    command = [sys.executable, "-m", "frill.qa", "restoration", "--profile", "frill", "--rules", str(table),
               "--netlist", *map(str, netlists), "--report", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True), report


def vector(text):
    return dict(re.findall(r"(\w+)=([01])", text))


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory, table):
    """{case: (exit status, report)}, one deck run per case, made when first asked for."""
    found = {}

    def verdict(case):
        if case not in found:
            run, report = deck(tmp_path_factory.mktemp(case), table, [NETLISTS / f"{case}.cdl"])
            assert run.returncode in (0, 1), run.stderr
            found[case] = run.returncode, json.loads((report / "restoration.json").read_text())
        return found[case]

    return verdict


@pytest.mark.parametrize("case", VERDICTS)
def test_findings(verdicts, case):
    status, expected, _ = VERDICTS[case]
    code, report = verdicts(case)
    assert code == status
    named = {(item["rule"], item["pin"]): item["text"] for item in report["findings"]}
    assert sorted(named) == sorted(expected)
    for key, text in named.items():
        given = re.search(r" with ((?:\w+=[01] ?)+)", text)
        assert given, text
        assert vector(given[1]) in [vector(allowed) for allowed in expected[key]], text


@pytest.mark.parametrize("case", [pytest.param(case, marks=RESTORER_MARKS.get(case, ())) for case in VERDICTS])
def test_restorers(verdicts, case):
    _, _, expected = VERDICTS[case]
    _, report = verdicts(case)
    assert {row["net"]: row["restorer"] for row in report["nets"]} == expected


@pytest.mark.parametrize("case, count", [("dpl_xor2_crossed", 4), ("pmos_pass", 8), ("nand2", 4)])
def test_vector_count(verdicts, case, count):
    _, report = verdicts(case)
    assert re.match(rf"{count} legal vectors were evaluated over 1 cell", report["notes"][0]), report["notes"]


def test_cases_together(tmp_path, table, verdicts):
    run, report = deck(tmp_path, table, [NETLISTS / f"{case}.cdl" for case in VERDICTS])
    assert run.returncode == 1, run.stderr
    together = json.loads((report / "restoration.json").read_text())
    alone = [verdicts(case)[1] for case in VERDICTS]
    assert sorted(together["cells"]) == sorted(cell for found in alone for cell in found["cells"])
    key = lambda item: (item["cell"], item["rule"], item.get("pin"))
    assert sorted(map(key, together["findings"])) == sorted(key(item) for found in alone for item in found["findings"])
    assert "| Cell | Net driven by an NMOS pass device | Restored by |" in (report / "restoration.md").read_text()


def unreadable(folder, kind):
    path = folder / f"{kind}.cdl"
    if kind == "missing":
        return path
    if kind == "garbled":
        return NETLISTS / "garbled.cdl"
    if kind == "unlisted":
        return NETLISTS / "unlisted.cdl"
    contents = {"empty": b"", "comments": b"* nothing but a title\n\n", "binary": bytes(range(128, 256)) * 4}
    path.write_bytes(contents[kind])
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "comments", "garbled", "binary",
                                  "unlisted"])
def test_cannot_run(tmp_path, table, kind):
    netlist = unreadable(tmp_path, kind)
    run, report = deck(tmp_path, table, [NETLISTS / "nand2.cdl", netlist])
    assert run.returncode == 2, run.stdout + run.stderr
    assert str(netlist) in run.stderr
    assert not report.exists()
