# Characterisation: events, measurement on made-up waveforms, tables, failures and the views read from Liberty

import math
import re

import pytest

from conftest import CASES
from frill import char, liberty, rules, spice
from frill.char import Edge, Event, Point
from frill.views import datasheet, verilog

TEMPLATE = rules.load()
_, CORNERS = spice.corners()
TT = next(corner for corner in CORNERS if corner.process == "tt")
LEF = rules.ROOT / "lef"
TYPICAL = rules.ROOT / "lib" / f"frill_{TT.name}.lib"


@pytest.fixture(scope="module")
def inverter():
    return char.describe("frill_inv_1", TEMPLATE, LEF)


@pytest.fixture(scope="module")
def xor3():
    return char.describe("frill_xor3_dcvspgb_1", TEMPLATE, LEF)


def test_groups_follow_the_pairs(xor3, inverter):
    assert xor3.groups == [("A", "AB"), ("B", "BB"), ("C", "CB")]
    assert inverter.groups == [("A",)]
    assert xor3.values([1, 0, 1]) == {"A": 1, "AB": 0, "B": 0, "BB": 1, "C": 1, "CB": 0}
    assert len(xor3.states()) == 8


def test_walk_takes_each_side_state_and_edge_once(xor3):
    point = Point(xor3.name, TT, ("B", "BB"), 0.02, 0.001)
    found = char.events(xor3, point)
    measured = [(event.before, event.after) for event in found if event.measured]
    assert len(measured) == len(set(measured)) == 8
    sides = {(event.before[0], event.before[2]) for event in found if event.measured}
    assert sides == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for event in found:
        assert sum(a != b for a, b in zip(event.before, event.after)) == 1
    for first, second in zip(found, found[1:]):
        assert first.after == second.before
        assert second.start - first.start == pytest.approx(point.window)


class Waves:
    """Straight-line waveforms in the form of frill.spice.Waves."""

    def __init__(self, columns):
        self.time = sorted({time for points in columns.values() for time, _ in points})
        self.columns = {name: [self.value(points, time) for time in self.time] for name, points in columns.items()}

    @staticmethod
    def value(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1] if time > points[-1][0] else points[0][1]

    at = spice.Waves.at
    crossing = spice.Waves.crossing
    integral = spice.Waves.integral


def inverter_waves(inverter, point, delay, slew, end_error=0.0, supply=-1e-4):
    """Y crosses 50% delay after A's midpoint with a 20% to 80% slew, and VDD gives 1 ns of supply."""
    vdd, ramp = TT.vdd, point.ramp * 1e-9
    a, y, current = [(0, 0.0)], [(0, vdd)], [(0, 0.0)]
    for event in char.events(inverter, point):
        start = event.start * 1e-9
        rising = event.after[0] == 1
        a += [(start, vdd * (not rising)), (start + ramp, vdd * rising)]
        mid = start + ramp / 2 + delay
        full = slew / 0.6
        low, high = (vdd, 0.0) if rising else (0.0, vdd)
        y += [(mid - full / 2, low), (mid + full / 2, high)]
        current += [(start, 0.0), (start + 1e-12, supply), (start + 1e-9, supply), (start + 1e-9 + 1e-12, 0.0)]
    stop = (char.events(inverter, point)[-1].start + point.window) * 1e-9
    last = y[-1][1]
    y.append((stop, last + end_error * vdd * (1 if last == 0 else -1)))
    a.append((stop, a[-1][1]))
    current.append((stop, 0.0))
    return Waves({"v(a)": a, "v(y)": y, "i(vdd)": current, "i(va)": [(0, 0.0), (stop, 0.0)]})


def test_measured_delay_slew_and_energy(inverter):
    point = Point(inverter.name, TT, ("A",), 0.06, 0.004)
    edges = char.measure(inverter, point, inverter_waves(inverter, point, 50e-12, 30e-12))
    assert len(edges) == 2
    for edge in edges:
        assert edge.delays["Y"] == pytest.approx(50e-12, abs=1e-14)
        assert edge.slews["Y"] == pytest.approx(30e-12, abs=1e-14)
        # 0.1 mA for 1 ns from 1.2 V, less half of C V^2 of the switching output
        assert edge.energy == pytest.approx(1.2e-13 - 0.004e-12 * TT.vdd ** 2 / 2, rel=1e-3)
    assert {edge.rising["Y"] for edge in edges} == {True, False}


@pytest.mark.parametrize("error, settled", [(0.019, True), (0.021, False)])
def test_settle_limit(inverter, error, settled):
    point = Point(inverter.name, TT, ("A",), 0.06, 0.004)
    waves = inverter_waves(inverter, point, 50e-12, 30e-12, end_error=error)
    if settled:
        char.measure(inverter, point, waves)
    else:
        with pytest.raises(char.CharError, match="not settled"):
            char.measure(inverter, point, waves)


def edge(inverter, rising_input, delay, slew, energy):
    after = (1,) if rising_input else (0,)
    return Edge(Event(0, (1 - after[0],), after, True), {"Y": delay}, {"Y": slew}, {"Y": not rising_input},
                energy, {"A": 1e-15})


@pytest.mark.parametrize("order", [1, -1])
def test_tables_take_the_worst_delay_and_slew_and_the_mean_energy(inverter, order):
    grid = {}
    for slew in char.SLEWS:
        for load in char.LOADS:
            found = [edge(inverter, False, 100e-12, 40e-12, 2e-15), edge(inverter, False, 130e-12, 30e-12, 4e-15),
                     edge(inverter, True, 90e-12, 20e-12, -1e-15)]
            grid[slew, load] = found[:2][::order] + found[2:]
    arc, = char.tabulate(inverter, ("A",), grid)
    assert arc.sense == "negative_unate"
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.130)
    assert arc.tables["rise_transition"][0][0] == pytest.approx(0.040)
    assert arc.tables["rise_power"][0][0] == pytest.approx(3e-3)
    assert arc.tables["cell_fall"][0][0] == pytest.approx(0.090)


def test_sense_of_a_pair(xor3):
    # X = A ^ B ^ C is non-unate in A and in AB
    def made(before, after, x_rises):
        return Edge(Event(0, before, after, True), {"X": 1e-10}, {"X": 1e-11}, {"X": x_rises}, 0.0, {})
    edges = [made((0, 0, 0), (1, 0, 0), True), made((0, 1, 0), (1, 1, 0), False)]
    assert char.sense_of(edges, "A", "X", xor3) == "non_unate"
    assert char.sense_of(edges[:1], "A", "X", xor3) == "positive_unate"
    assert char.sense_of(edges[:1], "AB", "X", xor3) == "negative_unate"
    with pytest.raises(char.CharError, match="never switches"):
        char.sense_of(edges, "A", "XB", xor3)


def test_garbled_and_missing_output_fail(xor3, tmp_path):
    with pytest.raises(spice.SpiceError, match="char_garbled.txt:4: cannot read"):
        spice.read_waves("garbled", CASES / "char_garbled.txt", ["v(a)", "v(y)"], 3e-12)
    with pytest.raises(spice.SpiceError, match="unexpected vectors"):
        spice.read_waves("other", CASES / "char_garbled.txt", ["v(a)"], 3e-12)
    with pytest.raises(spice.SpiceError, match="no ngspice output"):
        spice.read_waves("missing", tmp_path / "waves.txt", ["v(a)"], 1e-9)
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.netlist(xor3.name, tmp_path)


def test_failed_run_writes_no_liberty(tmp_path, monkeypatch):
    from frill.char import __main__ as command

    def broken(*args, **kwargs):
        raise char.CharError("run made up: ngspice failed")
    monkeypatch.setattr(command, "simulate", broken)
    with pytest.raises(char.CharError, match="ngspice failed"):
        command.main([str(tmp_path / "lib"), "frill_inv_1", "--jobs", "1", "--build", str(tmp_path / "build")])
    assert not list(tmp_path.glob("lib/*.lib"))


def test_leakage_needs_every_current(inverter, tmp_path, monkeypatch):
    kit = spice.kit(*spice.corners())

    def half(name, folder, text, kit):
        folder.mkdir(parents=True)
        (folder / "ngspice.log").write_text("i(vdd_0) = -1.0e-10\n")
        return folder
    monkeypatch.setattr(spice, "run", half)
    with pytest.raises(char.CharError, match="no operating point current for va_0"):
        char.leakage(inverter, TT, kit, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (a) { area : 1; }", "ends inside a group"),
    ("library (x) { cell (a) { area 1; } }", "expected"),
    ("cell (a) { area : 1; }", "no library group"),
    ("library (x) { } extra", "after the library group"),
    ("library (x) { a : @; }", "cannot read"),
])
def test_bad_liberty_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(path)
    with pytest.raises(liberty.LibertyError, match="cannot read the Liberty file"):
        liberty.read(tmp_path / "none.lib")


def test_specify_is_the_middle_of_the_typical_tables():
    typical = liberty.read(TYPICAL)
    text = verilog.model("frill_inv_1", typical=typical)
    rise, fall = map(float, re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text).groups())
    timing = typical.find("cell", "frill_inv_1").find("pin", "Y").all("timing")[0]
    assert rise == pytest.approx(timing.all("cell_rise")[0].middle(), abs=5e-4)
    assert fall == pytest.approx(timing.all("cell_fall")[0].middle(), abs=5e-4)


def test_datasheet_figures_are_the_liberty_figures():
    text = (rules.ROOT / "doc" / "datasheet.md").read_text()
    typical = liberty.read(TYPICAL)
    cap = typical.find("cell", "frill_inv_1").find("pin", "A").number("capacitance") * 1e3
    section = text[text.index("## frill_inv_1"):text.index("## frill_tap_1")]
    assert f"| A | {cap:.2f} |" in section
    assert all(math.isfinite(float(value)) for value in re.findall(r"\| ([0-9.]+) \|", section))
