# Pin loads in ngspice on stand-in netlists whose loads are known by hand

import json
import math
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, edited_template
from frill import rules, spice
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
CASE_PAIRS = {CELL: PAIRS, "pinload_rc": [("A", "AB")], "pinload_creep": [("S", "SB"), ("Y", "YB")],
              "pinload_inverters": [("A", "AB"), ("Y", "YB")]}
WINDOW = "window_ns = 2\n"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("table")
    entries = "".join(f"{cell} = {json.dumps([list(pair) for pair in pairs])}\n" for cell, pairs in CASE_PAIRS.items())
    return edited_template(folder, "[profile.frill.dual_rail]\n", f"[profile.frill.dual_rail]\n{entries}")


def edited(table, folder, old, new):
    text = table.read_text()
    assert old in text
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "template.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def typical():
    return pin_load.typical()


@pytest.fixture(scope="module")
def window(template):
    return pin_load.window_of(template)


def case_runs(typical, window, cell, folder):
    corner, kit = typical
    netlist = pin_load.read_netlist(CASES / f"{cell.replace('pinload', 'pin_load')}.spice", cell,
                                    pin_load.Rails.of(rules.load()))
    runs = pin_load.plan(netlist, CASE_PAIRS[cell])
    return runs, pin_load.execute(runs, {cell: netlist}, corner, kit, folder, 2, window)


def netlists(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{CELL}.spice").write_text(text)
    return folder


def command(table, folder, out, build, cells=(CELL,)):
    return ["--profile", "frill", "--rules", str(table), "--netlists", str(folder), "--cells", *cells,
            "--out", str(out), "--jobs", "2", "--build", str(build)]


def test_both_methods_on_every_pin(typical, window, tmp_path):
    corner, kit = typical
    netlist = pin_load.read_netlist(CASES / "pin_load_caps.spice", CELL, pin_load.Rails.of(rules.load()))
    assert (netlist.inputs, netlist.outputs) == (["A", "AB", "B"], ["X", "XB"])
    runs = [run for pair in PAIRS for run in pin_load.charge_runs(netlist, PAIRS, pair)]
    runs += [run for pin in CHARGE for run in pin_load.ac_runs(netlist, PAIRS, pin)]
    results = pin_load.execute(runs, {CELL: netlist}, corner, kit, tmp_path, 2, window)
    found = {(entry["pin"], entry["method"]): entry for entry in pin_load.figures(runs, results)}
    for pin in CHARGE:
        for method, hand in ((pin_load.CHARGE, CHARGE[pin]), (pin_load.AC, SMALL_SIGNAL[pin])):
            measured = found[pin, method]["farad"] / FEMTO
            assert measured == pytest.approx(hand, rel=0.02, abs=0), f"{pin} by {method}"
    # B is the only free input beside A and AB; the outputs see both of its levels and both of the pair's
    assert found["A", pin_load.CHARGE]["states"] == 2
    assert found["X", pin_load.AC]["states"] == 4


def test_library_command_on_the_stand_in(table, tmp_path, capsys):
    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs", (CELL, "frill_inv_1"))) == 0
    written = json.loads(out.read_text())
    assert (written["corner"], written["window_ns"]) == ("tt_1p20V_25C", 2)
    assert written["cells"] == [{"cell": CELL, "pairs": [["A", "AB"], ["X", "XB"]]},
                                {"cell": "frill_inv_1", "pairs": []}]
    assert [(entry["pin"], entry["method"], entry["states"]) for entry in written["loads"]] == [
        ("A", "charge", 2), ("AB", "charge", 2), ("X", "ac", 4), ("XB", "ac", 4)]
    for entry in written["loads"]:
        hand = CHARGE if entry["method"] == "charge" else SMALL_SIGNAL
        assert entry["farad"] / FEMTO == pytest.approx(hand[entry["pin"]], rel=0.02, abs=0)
        assert entry["cell"] == CELL
        # capacitors take no current once the ramp is over
        if entry["method"] == "charge":
            assert entry["tail"]["farad_per_ns"] < 1e-6 * FEMTO
        else:
            assert entry["tail"] is None
    assert len(os.listdir(tmp_path / "runs")) == 2 + 4 + 4
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"{CELL} A: ") and ", tail 0.0000 fF/ns (0.00% of the load per ns) at 2 ns on the "
               in line for line in lines)


def test_mean_over_states_in_either_order():
    netlist = pin_load.Netlist(CASES / "pin_load_caps.spice", CELL, ["A", "AB", "B", "X", "XB", "VDD", "VSS"],
                               ["A", "AB", "B"], ["X", "XB"])
    charge = pin_load.charge_runs(netlist, PAIRS, ("A", "AB"))
    small_signal = pin_load.ac_runs(netlist, PAIRS, "X")
    edges = lambda *values: [pin_load.Figure(value * FEMTO, 0.0, index == 0) for index, value in enumerate(values)]
    results = {charge[0]: {"A": edges(1.1, 1.3), "AB": edges(0.9, 1.0)},
               charge[1]: {"A": edges(2.3, 0.7), "AB": edges(1.7, 1.9)}}
    results |= {run: {"X": [pin_load.Figure(value * FEMTO)]}
                for run, value in zip(small_signal, (0.1, 0.2, 0.7, 1.9))}
    runs = charge + small_signal

    forward = pin_load.figures(runs, results)
    backward = pin_load.figures(runs[::-1], results)
    assert sorted(forward, key=lambda entry: entry["pin"]) == sorted(backward, key=lambda entry: entry["pin"])
    means = {entry["pin"]: entry["farad"] / FEMTO for entry in forward}
    assert means == pytest.approx({"A": 5.4 / 4, "AB": 5.5 / 4, "X": 2.9 / 4}, rel=1e-12, abs=0)
    assert {entry["pin"]: entry["states"] for entry in forward} == {"A": 2, "AB": 2, "X": 4}


@pytest.mark.parametrize("tails, state, edge", [
    ([(0.01, 0.02), (0.05, 0.03)], "B1", "rising"),     # the later state's rising edge
    ([(0.05, 0.03), (0.01, 0.02)], "B0", "rising"),     # the same values, states swapped
    ([(0.01, 0.04), (0.03, 0.02)], "B0", "falling"),
    ([(0.03, 0.02), (0.01, 0.04)], "B1", "falling"),
    ([(0.02, 0.02), (0.02, 0.02)], "B0", "rising"),     # a tie goes to the first state, then the rising edge
])
def test_worst_tail_in_either_order(tails, state, edge):
    netlist = pin_load.Netlist(CASES / "pin_load_caps.spice", CELL, ["A", "AB", "B", "X", "XB", "VDD", "VSS"],
                               ["A", "AB", "B"], ["X", "XB"])
    runs = pin_load.charge_runs(netlist, PAIRS, ("A", "AB"))
    assert [run.state for run in runs] == ["B0", "B1"]
    results = {run: {"A": [pin_load.Figure(FEMTO, rise * FEMTO, True), pin_load.Figure(FEMTO, fall * FEMTO, False)]}
               for run, (rise, fall) in zip(runs, tails)}
    worst = max(value for pair in tails for value in pair)
    for order in (runs, runs[::-1]):
        (entry,) = pin_load.figures(order, results)
        assert entry["tail"] == {"farad_per_ns": pytest.approx(worst * FEMTO, rel=1e-12, abs=0), "edge": edge,
                                 "state": state}


def rc_edges(resistance, capacitance, window, vdd):
    """(charge over swing, tail in F per ns) of the first and second edge of a ramp into R and C."""
    tau, ramp, window = resistance * capacitance, pin_load.RAMP_NS * 1e-9, window * 1e-9
    # after the ramp the current decays from its value at the ramp's end, and what is still to flow
    # is tau times the current
    current = lambda time: capacitance * vdd / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-(time - ramp) / tau)
    charge = lambda time: capacitance * vdd - tau * current(time)
    # the second edge starts from the first one's remains: by superposition it takes the first edge's
    # charge back, less what the first edge still draws
    first = (charge(window) / vdd, current(window) / vdd * 1e-9)
    second = ((2 * charge(window) - charge(2 * window)) / vdd, (current(window) - current(2 * window)) / vdd * 1e-9)
    return first, second


def test_window_and_tail_by_hand(typical, window, tmp_path):
    # A charges 5 fF through 200 kohm (1 ns), AB through 100 kohm (0.5 ns), so neither settles in 2 ns
    corner, _ = typical
    runs, results = case_runs(typical, window, "pinload_rc", tmp_path)
    (run,) = runs
    for pin, resistance, rises in (("A", 200e3, True), ("AB", 100e3, False)):
        hand = rc_edges(resistance, 5 * FEMTO, window, corner.vdd)
        measured = results[run][pin]
        assert [edge.rising for edge in measured] == [rises, not rises]
        for edge, (farad, tail) in zip(measured, hand):
            assert edge.farad == pytest.approx(farad, rel=0.002, abs=0), pin
            assert edge.tail == pytest.approx(tail, rel=0.01, abs=0), pin
    # the worst tail is the first edge's, on A rising and on AB falling
    a, ab = pin_load.figures(runs, results)
    (first, _), (second, _) = rc_edges(200e3, 5 * FEMTO, window, corner.vdd)
    assert a["farad"] == pytest.approx((first + second) / 2, rel=0.002, abs=0)
    assert (a["tail"]["edge"], ab["tail"]["edge"]) == ("rising", "falling")


def test_creeping_node_is_measured_with_its_tail(typical, window, tmp_path):
    runs, results = case_runs(typical, window, "pinload_creep", tmp_path)
    found = {entry["pin"]: entry for entry in pin_load.figures(runs, results)}
    for pin in ("S", "SB"):
        tail = found[pin]["tail"]
        # The node keeps rising only with its pass device on (G high), after the pin's own rising edge. A
        # settling test of 2% of the edge's charge, current times window, would refuse this pin.
        assert (tail["state"], tail["edge"]) == ("G1", "rising")
        creeping = next(edge for run in runs if run.state == "G1" for edge in results[run][pin] if edge.rising)
        assert creeping.tail * window / creeping.farad > 0.02
        still = [edge.tail for run in runs if run.state == "G0" for edge in results[run][pin]]
        assert max(still) < tail["farad_per_ns"] / 100


@pytest.mark.parametrize("method, ringing", [("gear", False), ("trap", True)])
def test_inverter_pair_rings_only_in_trapezoidal_integration(typical, window, tmp_path, monkeypatch, method, ringing):
    # The trapezoidal rule rings on a plain inverter pair and leaves a tail of about 0.4% of the load per
    # ns, which gear integration does not (under 0.001%).
    header = pin_load.header
    monkeypatch.setattr(pin_load, "header", lambda *given: [
        line.replace("method=gear", f"method={method}") for line in header(*given)])
    runs, results = case_runs(typical, window, "pinload_inverters", tmp_path)
    for entry in pin_load.figures(runs, results):
        if entry["method"] == pin_load.CHARGE:
            assert (entry["tail"]["farad_per_ns"] > 1e-4 * entry["farad"]) == ringing, entry["pin"]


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


def test_pin_without_charge_stops_the_run(table, tmp_path, capsys):
    # AB reaches nothing: it draws only the shunt's femtoamps
    text = "".join(line for line in (CASES / "pin_load_caps.spice").read_text().splitlines(keepends=True)
                   if not line.startswith(("C2 ", "C3 ", "C5 ")))
    folder = netlists(tmp_path / "netlists", text)
    out = tmp_path / "loads.json"
    assert pin_load.main(command(table, folder, out, tmp_path / "runs")) == 2
    error = capsys.readouterr().err
    assert "no charge into the pin" in error and "AB" in error
    assert not out.exists()


def edge_waves(values):
    return spice.Waves("case", [0.0, 1e-9, 2e-9, 3e-9], {"i(va)": values})


@pytest.mark.parametrize("current, message", [
    (0.0, "no charge into the pin"),
    (1e-6, "no charge into the pin"),             # a rising edge that gives charge back
    (float("nan"), r"the charge \(nan C\) or the tail \(nan F/ns\) of the rising edge at 1 ns is not finite"),
    (float("inf"), "is not finite"),
])
def test_edge_without_a_figure_fails(current, message):
    with pytest.raises(pin_load.LoadError, match=message):
        pin_load.edge_figure(edge_waves([current] * 4), "i(va)", 1.0, 1.0, True, 1.2, "case")


@pytest.mark.parametrize("farad, fails", [(1.01e-18, False), (0.99e-18, True)])
def test_least_charge(farad, fails):
    # a constant current over 1 ns that carries the given charge over a 1.2 V swing
    current = -farad * 1.2 / 1e-9
    found = lambda: pin_load.edge_figure(edge_waves([current] * 4), "i(va)", 1.0, 1.0, True, 1.2, "case")
    if fails:
        with pytest.raises(pin_load.LoadError, match="no charge into the pin"):
            found()
    else:
        assert found().farad == pytest.approx(farad, rel=1e-9, abs=0)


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


@pytest.mark.parametrize("old, new, message", [
    (WINDOW, "", "has no window_ns"),
    (WINDOW, 'window_ns = "two"\n', "window_ns = 'two' is not a positive number"),
    (WINDOW, "window_ns = -2\n", "window_ns = -2 is not a positive number"),
    (WINDOW, "window_ns = inf\n", "window_ns = inf is not a number of ns"),
    (WINDOW, "window_ns = 0.033\n", "window_ns = 0.033 ends before the input ramp"),
])
def test_bad_window_stops_the_run(table, tmp_path, capsys, old, new, message):
    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    rules_file = edited(table, tmp_path / "rules", old, new)
    assert pin_load.main(command(rules_file, folder, out, tmp_path / "runs")) == 2
    error = capsys.readouterr().err
    assert message in error and str(rules_file) in error
    assert not out.exists()


def test_window_just_past_the_ramp(table, tmp_path):
    # the ramp takes 0.0333 ns, and 0.034 ns holds all of a capacitor's charge
    folder = netlists(tmp_path / "netlists", (CASES / "pin_load_caps.spice").read_text())
    out = tmp_path / "loads.json"
    rules_file = edited(table, tmp_path / "rules", WINDOW, "window_ns = 0.034\n")
    assert pin_load.main(command(rules_file, folder, out, tmp_path / "runs")) == 0
    written = json.loads(out.read_text())
    assert written["window_ns"] == 0.034
    for entry in written["loads"]:
        if entry["method"] == "charge":
            assert entry["farad"] / FEMTO == pytest.approx(CHARGE[entry["pin"]], rel=0.02, abs=0)


# supplies named otherwise and body pins

SUPPLIES = 'power = ["VDD"]\nground = ["VSS"]\nbody = []\n'
INVERTERS = "pinload_inverters"


def supplies_table(table, folder, power="VDD", ground="VSS", body=()):
    return edited(table, folder, SUPPLIES, f'power = ["{power}"]\nground = ["{ground}"]\nbody = {json.dumps(list(body))}\n')


def inverters(folder, names=None, pmos=None, nmos=None, extra=()):
    """The inverter pair's netlist with nets named otherwise, the bulk of each PMOS and NMOS on a port of
    its own where given, and extra ports that meet nothing."""
    text = (CASES / "pin_load_inverters.spice").read_text()
    for old, new in (names or {}).items():
        text = re.sub(rf"\b{old}\b", new, text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            line += "".join(f" {port}" for port in dict.fromkeys((pmos, nmos) if pmos else ()) | dict.fromkeys(extra))
        elif pmos and words and words[0].startswith("X"):
            words[4] = pmos if words[5] == "sg13_lv_pmos" else nmos
            line = " ".join(words)
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{INVERTERS}.spice").write_text("\n".join(lines) + "\n")
    return folder


def loads(table, folder, tmp_path, name):
    out = tmp_path / f"{name}.json"
    assert pin_load.main(command(table, folder, out, tmp_path / f"{name}_runs", (INVERTERS,))) == 0
    return json.loads(out.read_text())["loads"]


@pytest.fixture(scope="module")
def plain_loads(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return loads(table, inverters(folder / "netlists"), folder, "plain")


@pytest.mark.parametrize("names, pmos, nmos, body", [
    pytest.param({"VDD": "VPWR", "VSS": "VGND"}, None, None, (), id="VPWR and VGND"),
    pytest.param(None, "VPB", "VNB", ("VPB", "VNB"), id="body pins VPB and VNB"),
])
def test_other_supplies_give_the_same_loads(table, tmp_path, plain_loads, names, pmos, nmos, body):
    power, ground = (names or {}).get("VDD", "VDD"), (names or {}).get("VSS", "VSS")
    rules_file = supplies_table(table, tmp_path / "rules", power, ground, body)
    found = loads(rules_file, inverters(tmp_path / "netlists", names, pmos, nmos), tmp_path, "other")
    assert [(entry["pin"], entry["method"], entry["states"]) for entry in found] == [
        (entry["pin"], entry["method"], entry["states"]) for entry in plain_loads]
    for entry, plain in zip(found, plain_loads):
        assert entry["farad"] == pytest.approx(plain["farad"], rel=1e-9, abs=0), entry["pin"]


def test_body_pins_take_the_level_of_their_devices(table, tmp_path):
    rules_file = supplies_table(table, tmp_path / "rules", body=("VPB", "VNB"))
    folder = inverters(tmp_path / "netlists", pmos="VPB", nmos="VNB")
    netlist = pin_load.read_netlist(folder / f"{INVERTERS}.spice", INVERTERS, pin_load.Rails.of(rules.load(rules_file)))
    assert netlist.rails == {"VDD": "vdd", "VSS": "0", "VPB": "vdd", "VNB": "0"}
    assert (netlist.inputs, netlist.outputs) == (["A", "AB"], ["Y", "YB"])
    run = pin_load.plan(netlist, CASE_PAIRS[INVERTERS])[0]
    assert f"xdut a ab y yb vdd 0 vdd 0 {INVERTERS}" in pin_load.header(run, netlist, pin_load.typical()[0], "models")


@pytest.mark.parametrize("power, ground, body, netlist, message", [
    pytest.param("VPWR", "VGND", (), {}, f"the subcircuit {INVERTERS} has no power port VPWR",
                 id="neither supply named"),
    pytest.param("VDD", "VGND", (), {}, f"the subcircuit {INVERTERS} has no ground port VGND",
                 id="ground named otherwise"),
    pytest.param("VDD", "VSS", (), {"pmos": "VPB", "nmos": "VNB"}, "no input or output direction for VPB",
                 id="body pins not named"),
    pytest.param("VDD", "VSS", ("VB",), {"pmos": "VB", "nmos": "VB"},
                 f"the body port VB of {INVERTERS} is the bulk of both an NMOS and a PMOS",
                 id="one body pin under both types"),
    pytest.param("VDD", "VSS", ("VB",), {"extra": ("VB",)}, f"the body port VB of {INVERTERS} is the bulk of no device",
                 id="body pin under no device"),
    pytest.param("VPWR", "VGND", (), {"names": {"VDD": "VPWR", "VSS": "VGND", "A": "VDD"}},
                 f"the signal port VDD of {INVERTERS} would take the supply node vdd", id="signal named VDD"),
])
def test_supplies_the_run_cannot_place_stop(table, tmp_path, capsys, power, ground, body, netlist, message):
    rules_file = supplies_table(table, tmp_path / "rules", power, ground, body)
    folder = inverters(tmp_path / "netlists", **netlist)
    out = tmp_path / "loads.json"
    assert pin_load.main(command(rules_file, folder, out, tmp_path / "runs", (INVERTERS,))) == 2
    error = capsys.readouterr().err
    assert message in error and f"{INVERTERS}.spice" in error, error
    assert not out.exists()
