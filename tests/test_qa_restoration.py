# Restoration deck run through its command line on small cells of each pass-transistor family, on latches and
# flip-flops, and on the kit's cells

import json
import re
import subprocess
import sys

import pytest

from conftest import CASES, edited_template
from frill import rules
from frill.qa import restoration
from frill.qa import restoration_spice as check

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
    "case_tg_latch": [],
    "case_tg_latch_no_keeper": [],
    "case_tg_dff": [],
    "case_tg_feedback_latch": [],
    "case_clocked_latch": [],
    "case_tristate_inv": [],
    "case_ring": [],
    "case_ring_even": [],
    "case_tristate_inv_held": [],
    "case_tie_hi": [],
    "case_tie_hi_no_diode": [],
    "case_spare": [],
    "case_spare_inv": [],
    "case_spare_mux": [["S", "SB"]],
    "case_body_inv": [],
    "case_body_channel": [],
    "case_topography": [],
    "case_untyped": [],
    "case_loops": [],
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
    "tg_latch": (0, {}, {"S": "parallel PMOS pass device"}),
    "tg_latch_no_keeper": (1, {("floating", "S"): ("D=0 G=0",)}, {"S": "parallel PMOS pass device"}),
    "tg_dff": (0, {}, {"M": "parallel PMOS pass device"}),
    "tg_feedback_latch": (0, {}, {"S": "parallel PMOS pass device"}),
    "clocked_latch": (0, {}, {}),
    "tristate_inv": (1, {("undecided_output", "Z"): ("A=0 EN=0",)}, {}),
    "ring": (1, {("undecided", "n1"): ("EN=1",), ("undecided", "n2"): ("EN=1",),
                 ("undecided_output", "Y"): ("EN=1",)}, {}),
    "tristate_inv_held": (0, {}, {}),
    "ring_even": (0, {}, {}),
    "tie_hi": (0, {}, {}),
    # with n1 at 1 nothing drives n2, and with n2 at 0 nothing drives n3, so each is tried in turn
    "tie_hi_no_diode": (1, {("floating", "n1"): ("",), ("floating", "n2"): ("",), ("floating", "n3"): ("",),
                            ("undecided_output", "HI"): ("",)}, {}),
    "spare": (1, {("weak_high", "Y"): mux(1)}, {}),
    "topography": (0, {}, {}),
}

# Each case's coverage, counted by hand from its schematic: vectors, vectors settled by trying levels,
# states judged, nets settled by trying levels, nets held only as charge, undecided nets and vectors
COVERAGE = {
    "tg_latch": (4, 2, 6, ["Q", "S", "SB"], [], [], []),
    "tg_latch_no_keeper": (4, 2, 6, ["Q", "SB"], ["S"], [], []),
    "tg_dff": (4, 4, 8, ["M", "MB", "Q", "S", "SB"], [], [], []),
    "tg_feedback_latch": (4, 2, 6, ["Q", "S", "SB"], [], [], []),
    "clocked_latch": (4, 2, 6, ["Q", "S", "SB"], [], [], []),
    "tristate_inv": (4, 0, 4, [], [], ["Z"], ["A=0 EN=0", "A=1 EN=0"]),
    "ring": (2, 0, 2, [], [], ["Y", "n1", "n2"], ["EN=1"]),
    "tristate_inv_held": (4, 2, 6, ["Z", "ZB"], [], [], []),
    "ring_even": (2, 1, 3, ["Y", "n1"], [], [], []),
    "tie_hi": (1, 1, 1, ["HI", "n1", "n2", "n3"], [], [], []),
    "tie_hi_no_diode": (1, 1, 4, [], ["n1", "n2", "n3"], ["HI"], ["no input"]),
    "nand2": (4, 0, 4, [], [], [], []),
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
    named = [(item["rule"], item["pin"], item["text"]) for item in report["findings"]]
    assert sorted({(rule, pin) for rule, pin, _ in named}) == sorted(expected)
    for rule, pin, text in named:
        given = re.search(r" with ((?:\w+=[01] ?)*)", text)
        assert given, text
        assert vector(given[1]) in [vector(allowed) for allowed in expected[rule, pin]], text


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


@pytest.mark.parametrize("case", COVERAGE)
def test_coverage(verdicts, case):
    vectors, tried, states, settled, charge, undecided, undecided_vectors = COVERAGE[case]
    _, report = verdicts(case)
    row, = report["coverage"]
    assert (row["vectors"], row["vectors_tried"], row["states"]) == (vectors, tried, states)
    assert row["settled_by_trying"] == settled
    assert row["held_as_charge"] == charge
    assert row["undecided"] == undecided
    assert row["undecided_vectors"] == undecided_vectors
    assert row["judged_in_full"] == (not undecided)


def test_storage_node_without_keeper(verdicts):
    # S is tried at both levels while G is low: high, it reaches the PMOS of SB's inverter, low its NMOS
    _, report = verdicts("tg_latch_no_keeper")
    texts = sorted(item["text"] for item in report["findings"])
    assert texts == ["S is joined to no supply or input with D=0 G=0, S tried at 0, so it holds 0 only as charge, "
                     "and it is an NMOS gate",
                     "S is joined to no supply or input with D=0 G=0, S tried at 1, so it holds 1 only as charge, "
                     "and it is a PMOS gate"]


def test_report_names_what_is_left(verdicts):
    _, report = verdicts("tristate_inv")
    assert "1 net of 1 cell settled at no level in 2 vectors, so those cells were not judged in full: " \
           "case_tristate_inv (Z)." in report["notes"]
    _, report = verdicts("tg_dff")
    assert "In 4 vectors of 1 cell some nets had no level until each level that they can hold was tried, which " \
           "settled 5 nets and gave 8 states to judge in those cells." in report["notes"]
    assert "Every net that gates a device or is an output settled at a level in every vector and state." \
           in report["notes"]


def test_markdown_lists_the_cells_not_plainly_settled(tmp_path, table):
    run, report = deck(tmp_path, table, [NETLISTS / f"{case}.cdl" for case in ("nand2", "tg_dff", "tristate_inv")])
    assert run.returncode == 1, run.stderr
    text = (report / "restoration.md").read_text()
    assert "| `case_tg_dff` | 4 | 4 | 8 | M, MB, Q, S, SB | none | none | 0 | judged in full |" in text
    assert "| `case_tristate_inv` | 4 | 0 | 4 | none | none | Z | 2 | not judged in full |" in text
    assert "`case_nand2` |" not in text.split("| Cell | Vectors |")[1]


def loops(folder, count):
    """A cell of count cross-coupled inverter pairs and no input."""
    lines = [f".SUBCKT case_loops VDD VSS", "*.PININFO VDD:B VSS:B"]
    for index in range(count):
        for net, other in ((f"a{index}", f"b{index}"), (f"b{index}", f"a{index}")):
            lines += [f"MP{net} {net} {other} VDD VDD sg13_lv_pmos w=0.45u l=0.13u",
                      f"MN{net} {net} {other} VSS VSS sg13_lv_nmos w=0.3u l=0.13u"]
    path = folder / f"loops_{count}.cdl"
    path.write_text("\n".join(lines + [".ENDS", ""]))
    return path


def test_storage_nets_up_to_the_bound(tmp_path, table):
    run, report = deck(tmp_path, table, [loops(tmp_path, restoration.STORAGE_NETS)])
    assert run.returncode == 0, run.stderr
    row, = json.loads((report / "restoration.json").read_text())["coverage"]
    assert row["states"] == 2 ** restoration.STORAGE_NETS
    assert len(row["settled_by_trying"]) == 2 * restoration.STORAGE_NETS


def test_storage_nets_past_the_bound(tmp_path, table):
    netlist = loops(tmp_path, restoration.STORAGE_NETS + 1)
    run, report = deck(tmp_path, table, [netlist])
    assert run.returncode == 2, run.stdout
    assert f"{netlist}: case_loops with no input leaves more than {restoration.STORAGE_NETS} storage nets without " \
           f"a level, and the deck tries at most {restoration.STORAGE_NETS} in one vector" in run.stderr
    assert not report.exists()


def reordered(folder, case):
    """The case's netlist with its device lines in the opposite order."""
    lines = (NETLISTS / f"{case}.cdl").read_text().splitlines()
    devices = [line for line in lines if line.startswith("M")]
    others = [line for line in lines if not line.startswith("M")]
    path = folder / f"{case}.cdl"
    path.write_text("\n".join(others[:-1] + devices[::-1] + others[-1:]) + "\n")
    return path


def verdict_of(report):
    drop = lambda record: {key: value for key, value in record.items() if key != "command"}
    return drop(report)


@pytest.mark.parametrize("case", ["tg_dff", "tg_latch_no_keeper", "clocked_latch", "tie_hi_no_diode", "ring"])
def test_device_order_changes_nothing(tmp_path, table, verdicts, case):
    run, report = deck(tmp_path, table, [reordered(tmp_path, case)])
    assert run.returncode in (0, 1), run.stderr
    assert verdict_of(json.loads((report / "restoration.json").read_text())) == verdict_of(verdicts(case)[1])


@pytest.mark.parametrize("case", ["tg_latch", "tg_latch_no_keeper", "tg_dff"])
def test_supplies_marked_as_inputs(tmp_path, table, verdicts, case):
    text = (NETLISTS / f"{case}.cdl").read_text()
    assert "VDD:B VSS:B" in text
    path = tmp_path / f"{case}.cdl"
    path.write_text(text.replace("VDD:B VSS:B", "VDD:I VSS:I"))
    run, report = deck(tmp_path, table, [path])
    assert run.returncode in (0, 1), run.stderr
    found = json.loads((report / "restoration.json").read_text())
    alone = verdicts(case)[1]
    for key in ("findings", "nets", "coverage"):
        assert found[key] == alone[key]
    cell = f"case_{case}"
    assert found["overrides"] == [{"cell": cell, "pin": pin, "pininfo": "I", "taken_as": "supply"}
                                  for pin in ("VDD", "VSS")]
    assert f"*.PININFO gives VDD, VSS the direction I in 1 cell ({cell}); they were taken as the supplies that " \
           "[profile.frill.supplies] names." in found["notes"]
    assert alone["overrides"] == []


def test_placed_cells_are_judged_on_their_own(verdicts):
    _, report = verdicts("spare")
    assert report["cells"] == ["case_spare", "case_spare_inv", "case_spare_mux"]
    assert [(item["cell"], item["rule"], item["pin"]) for item in report["findings"]] == \
           [("case_spare_mux", "weak_high", "Y")]
    vectors = {row["cell"]: row["vectors"] for row in report["coverage"]}
    assert vectors == {"case_spare": 1, "case_spare_inv": 2, "case_spare_mux": 8}


@pytest.fixture(scope="module")
def body_table(tmp_path_factory, table):
    text = table.read_text()
    assert 'body = []' in text
    path = tmp_path_factory.mktemp("body") / "template.toml"
    path.write_text(text.replace('body = []', 'body = ["VNW", "VPW"]'))
    return path


def test_body_pins(tmp_path, table, body_table):
    run, report = deck(tmp_path / "body", body_table, [NETLISTS / "body_inv.cdl"])
    assert run.returncode == 0, run.stderr
    found = json.loads((report / "restoration.json").read_text())
    assert found["coverage"][0]["vectors"] == 2
    assert "*.PININFO gives VNW, VPW the direction I in 1 cell (case_body_inv); they were taken as the body pins " \
           "that [profile.frill.supplies] names." in found["notes"]
    # without the profile's body pins, *.PININFO makes both wells inputs
    run, report = deck(tmp_path / "plain", table, [NETLISTS / "body_inv.cdl"])
    assert run.returncode == 0, run.stderr
    assert json.loads((report / "restoration.json").read_text())["coverage"][0]["vectors"] == 8


def test_body_pin_on_a_channel(tmp_path, body_table):
    netlist = NETLISTS / "body_channel.cdl"
    run, report = deck(tmp_path, body_table, [netlist])
    assert run.returncode == 2, run.stdout
    assert f"{netlist}: MN1 of case_body_channel has its source on VPW, which [profile.frill.supplies] names as a " \
           "body pin" in run.stderr
    assert not report.exists()


def test_runs_without_the_model_file(tmp_path, table, verdicts):
    text = table.read_text()
    models = 'models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"'
    assert models in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(models, 'models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/nokit.lib"'))
    run, report = deck(tmp_path, path, [NETLISTS / "tg_dff.cdl"])
    assert run.returncode == 0, run.stderr
    assert verdict_of(json.loads((report / "restoration.json").read_text())) == verdict_of(verdicts("tg_dff")[1])


@pytest.mark.parametrize("case", ["untyped_instance", "untyped_device"])
def test_device_the_profile_does_not_type(tmp_path, table, case):
    run, report = deck(tmp_path, table, [NETLISTS / f"{case}.cdl"])
    assert run.returncode == 2, run.stdout
    assert "sg13_hv_nmos" in run.stderr
    assert not report.exists()


def test_profile_without_a_device_type(tmp_path, table):
    text = table.read_text()
    assert text.count('sg13_lv_pmos = "pmos"\n') == 2
    path = tmp_path / "template.toml"
    path.write_text(text.replace('sg13_lv_pmos = "pmos"\n', ""))
    run, report = deck(tmp_path, path, [NETLISTS / "nand2.cdl"])
    assert run.returncode == 2, run.stdout
    assert "sg13_lv_pmos" in run.stderr
    assert not report.exists()


def test_ngspice_check_takes_the_profile_supplies(tmp_path, table):
    # no simulation: the cells as the ngspice check reads them, and its legal vectors
    template = rules.load(table, "frill", rules.PROFILE)
    supplies = {name: int(high) for name, high in rules.supplies(template)[0].items()}
    devices = set(template["kit"]["devices"])
    path = tmp_path / "tg_latch.cdl"
    path.write_text((NETLISTS / "tg_latch.cdl").read_text().replace("VDD:B VSS:B", "VDD:I VSS:I"))
    marked = check.read_netlists([path], devices)
    plain = check.read_netlists([NETLISTS / "tg_latch.cdl"], devices)
    assert len(check.vectors(marked["case_tg_latch"], [])) == 16
    assert check.override(marked, supplies, []) == [("case_tg_latch", "VDD", "I"), ("case_tg_latch", "VSS", "I")]
    assert check.override(plain, supplies, []) == []
    cell = marked["case_tg_latch"]
    assert check.vectors(cell, []) == check.vectors(plain["case_tg_latch"], [])
    assert [sorted(vector) for vector in check.vectors(cell, [])] == [["D", "G"]] * 4
    with pytest.raises(check.CheckError, match="VNW of case_body_inv is a body pin, which this run cannot bias"):
        check.override(check.read_netlists([NETLISTS / "body_inv.cdl"], devices), supplies, ["VNW", "VPW"])


def test_kit_latches_and_flip_flops(tmp_path):
    # counted by hand from the kit's schematics: with RESET_B high, each clock level leaves one latch holding
    kit = rules.expand("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
    report = tmp_path / "report"
    run = subprocess.run([sys.executable, "-m", "frill.qa", "restoration", "--profile", "sg13g2_stdcell",
                          "--netlist", str(kit), "--report", str(report)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    found = json.loads((report / "restoration.json").read_text())
    rows = {row["cell"]: row for row in found["coverage"]}
    counts = lambda cell: (rows[cell]["vectors"], rows[cell]["vectors_tried"], rows[cell]["states"],
                           rows[cell]["settled_by_trying"], rows[cell]["undecided"])
    assert counts("sg13g2_dlhq_1") == (4, 2, 6, ["Q", "qint", "qint_b"], [])
    assert counts("sg13g2_dfrbp_1") == (8, 4, 12, ["Q", "Q_N", "net1", "net2", "net4", "net5", "net6"], [])
    assert counts("sg13g2_tiehi") == (1, 1, 1, ["L_HI", "net1", "net2", "net3"], [])
    assert counts("sg13g2_ebufn_2") == (4, 0, 4, [], ["Z"])
    assert rows["sg13g2_ebufn_2"]["undecided_vectors"] == ["A=0 TE_B=1", "A=1 TE_B=1"]
    assert {item["rule"] for item in found["findings"]} == {"undecided_output"}
