# Pin loads in ngspice on a capacitor stand-in whose loads are known by hand

import json
import os
from pathlib import Path

import pytest

from conftest import CASES, edited_template
from frill import spice
from frill.qa import pin_load

CELL = "pinload_caps"
FEMTO = 1e-15

# By hand from tests/cases/pin_load_caps.spice. Charge over swing counts a capacitor between the two
# rails of a pair twice, because the complement moves the other way. On the small-signal source every
# other pin is AC ground, except a free output, which puts its own capacitance to ground in series.
CHARGE = {"A": 2 + 2 * 0.25 + 0.4, "AB": 1.5 + 2 * 0.25 + 0.1, "X": 3 + 2 * 0.5, "XB": 2 + 2 * 0.5}
SMALL_SIGNAL = {"A": 2 + 0.25 + 0.4, "AB": 1.5 + 0.25 + 0.1,
                "X": 3 + 0.5 * (2 + 1) / (0.5 + 2 + 1), "XB": 2 + 0.5 * (3 + 1) / (0.5 + 3 + 1)}
PAIRS = [("A", "AB"), ("X", "XB")]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("table")
    entry = f'{CELL} = [["A", "AB"], ["X", "XB"]]\n'
    return edited_template(folder, "[profile.frill.dual_rail]\n", f"[profile.frill.dual_rail]\n{entry}")


@pytest.fixture(scope="module")
def typical():
    return pin_load.typical()


def netlists(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{CELL}.spice").write_text(text)
    return folder


def command(table, folder, out, build, cells=(CELL,)):
    return ["--profile", "frill", "--rules", str(table), "--netlists", str(folder), "--cells", *cells,
            "--out", str(out), "--jobs", "4", "--build", str(build)]


def test_both_methods_on_every_pin(typical, tmp_path):
    corner, kit = typical
    netlist = pin_load.read_netlist(CASES / "pin_load_caps.spice", CELL)
    assert (netlist.inputs, netlist.outputs) == (["A", "AB", "B"], ["X", "XB"])
    runs = [run for pair in PAIRS for run in pin_load.charge_runs(netlist, PAIRS, pair)]
    runs += [run for pin in CHARGE for run in pin_load.ac_runs(netlist, PAIRS, pin)]
    results = pin_load.execute(runs, {CELL: netlist}, corner, kit, tmp_path, 4)
    found = {(entry["pin"], entry["method"]): entry for entry in pin_load.figures(runs, results)}
    for pin in CHARGE:
        for method, hand in ((pin_load.CHARGE, CHARGE[pin]), (pin_load.AC, SMALL_SIGNAL[pin])):
            measured = found[pin, method]["farad"] / FEMTO
            assert measured == pytest.approx(hand, rel=0.02, abs=0), f"{pin} by {method}"
    # B is the only free input beside A and AB; the outputs see both of its levels and both of the pair's
    assert found["A", pin_load.CHARGE]["states"] == 2
    assert found["X", pin_load.AC]["states"] == 4


def test_library_command_on_the_stand_in(table, tmp_path):
    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs", (CELL, "frill_inv_1"))) == 0
    written = json.loads(out.read_text())
    assert written["corner"] == "tt_1p20V_25C"
    assert written["cells"] == [{"cell": CELL, "pairs": [["A", "AB"], ["X", "XB"]]},
                                {"cell": "frill_inv_1", "pairs": []}]
    assert [(entry["pin"], entry["method"], entry["states"]) for entry in written["loads"]] == [
        ("A", "charge", 2), ("AB", "charge", 2), ("X", "ac", 4), ("XB", "ac", 4)]
    for entry in written["loads"]:
        hand = CHARGE if entry["method"] == "charge" else SMALL_SIGNAL
        assert entry["farad"] / FEMTO == pytest.approx(hand[entry["pin"]], rel=0.02, abs=0)
        assert entry["cell"] == CELL
    assert len(os.listdir(tmp_path / "runs")) == 2 + 4 + 4


def test_mean_over_states_in_either_order():
    netlist = pin_load.Netlist(CASES / "pin_load_caps.spice", CELL, ["A", "AB", "B", "X", "XB", "VDD", "VSS"],
                               ["A", "AB", "B"], ["X", "XB"])
    charge = pin_load.charge_runs(netlist, PAIRS, ("A", "AB"))
    small_signal = pin_load.ac_runs(netlist, PAIRS, "X")
    results = {charge[0]: {"A": [1.1e-15, 1.3e-15], "AB": [0.9e-15, 1.0e-15]},
               charge[1]: {"A": [2.3e-15, 0.7e-15], "AB": [1.7e-15, 1.9e-15]}}
    results |= {run: {"X": [value]} for run, value in zip(small_signal, (0.1e-15, 0.2e-15, 0.7e-15, 1.9e-15))}
    runs = charge + small_signal

    forward = pin_load.figures(runs, results)
    backward = pin_load.figures(runs[::-1], results)
    assert sorted(forward, key=lambda entry: entry["pin"]) == sorted(backward, key=lambda entry: entry["pin"])
    means = {entry["pin"]: entry["farad"] / FEMTO for entry in forward}
    assert means == pytest.approx({"A": 5.4 / 4, "AB": 5.5 / 4, "X": 2.9 / 4}, rel=1e-12, abs=0)
    assert {entry["pin"]: entry["states"] for entry in forward} == {"A": 2, "AB": 2, "X": 4}


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "binary", "unclosed", "other cell"])
def test_unreadable_netlist_stops_the_run(table, tmp_path, capsys, case):
    folder = tmp_path / "netlists"
    text = (CASES / "pin_load_caps.spice").read_text()
    written = {
        "missing": None,
        "empty": "",
        "garbled": (CASES / "pin_load_garbled.spice").read_text(),
        "binary": None,
        "unclosed": text.replace(f".ends {CELL}\n", ""),
        "other cell": text.replace(CELL, "another_cell"),
    }[case]
    folder.mkdir()
    if case == "binary":
        (folder / f"{CELL}.spice").write_bytes(bytes(range(256)) * 4)
    elif written is not None:
        (folder / f"{CELL}.spice").write_text(written)
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs")) == 2
    assert f"{CELL}.spice" in capsys.readouterr().err
    assert not out.exists()


def test_failed_run_stops_the_run(table, tmp_path, capsys):
    text = (CASES / "pin_load_caps.spice").read_text().replace("C8 X XB 0.5f", "X1 X XB no_such_cell")
    folder = netlists(tmp_path / "netlists", text)
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs")) == 2
    assert "ngspice failed" in capsys.readouterr().err
    assert not out.exists()


def test_cell_without_an_entry_stops_the_run(table, tmp_path, capsys):
    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs", (CELL, "frill_nand9_1"))) == 2
    error = capsys.readouterr().err
    assert "frill_nand9_1" in error and str(table) in error
    assert not out.exists()


def test_missing_model_file_stops_the_run(template, table, tmp_path, capsys, monkeypatch):
    # a kit tree with the rule values and the ngspice start-up file, but no MOS corner file
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    rule_table = template["kit"]["rule_table"].removeprefix("$PDK_ROOT/ihp-sg13g2/")
    for name in (rule_table, "libs.tech/ngspice/.spiceinit"):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).symlink_to(real / name)
    (kit / "libs.tech/ngspice/models").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs")) == 2
    assert spice.MODELS in capsys.readouterr().err
    assert not out.exists()
