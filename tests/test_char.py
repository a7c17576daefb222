# Characterisation: events, measurement on made-up waveforms, tables, failures and the views read from Liberty

import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES
from frill import char, liberty, provenance, rules, spice
from frill.char import Edge, Event, Point
from frill.char import __main__ as command
from frill.char import liberty as char_liberty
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


def test_each_side_state_gives_both_edges_once(xor3):
    point = Point(xor3.name, TT, ("B", "BB"), 0.02, 0.001)
    found = char.events(xor3, point)
    assert len(found) == len({(event.before, event.after) for event in found}) == 8
    assert {(event.before[0], event.before[2]) for event in found} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert sorted(event.after[1] for event in found) == [0] * 4 + [1] * 4
    for event in found:
        assert [a != b for a, b in zip(event.before, event.after)] == [False, True, False]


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


START = char.HELD_NS * 1e-9


def stop_of(point):
    return (char.HELD_NS + point.window) * 1e-9


def pulse(before, charge, after=None):
    """A current held at before, then charge (C) spread over the edge's first nanosecond, then after."""
    after = before if after is None else after
    return [(0, before), (START, before), (START + 1e-12, after + charge / 1e-9), (START + 1e-9, after + charge / 1e-9),
            (START + 1e-9 + 1e-12, after)]


def cell_waves(cell, point, given, taken=None, delay=50e-12, slew=30e-12, end_error=0.0, held=(0.0, 0.0)):
    """Outputs follow the function in every copy. In copy n, VDD gives given(n) of charge in the first
    nanosecond plus C V for every output that rises, and VSS takes back taken(n) plus C V for every output
    that falls, on top of a current that is held[0] (A) before the edge and held[1] after it."""
    taken = taken or given
    vdd, ramp, load, stop = TT.vdd, point.ramp * 1e-9, point.load * 1e-12, stop_of(point)
    columns = {}
    for copy, event in enumerate(char.events(cell, point)):
        before, after = cell.values(event.before), cell.values(event.after)
        for pin in cell.inputs:
            levels = [(0, vdd * before[pin]), (START, vdd * before[pin]), (START + ramp, vdd * after[pin])]
            columns[f"v({char.net(pin, copy)})"] = levels + [(stop, vdd * after[pin])]
            columns[f"i(vin_{char.net(pin, copy)})"] = [(0, 0.0), (stop, 0.0)]
        old, new = cell.evaluate(before), cell.evaluate(after)
        middle, full = START + ramp / 2 + delay, slew / (char.UPPER - char.LOWER)
        for output in cell.outputs:
            end = vdd * new[output] + end_error * vdd * (1 if new[output] == 0 else -1)
            levels = [(0, vdd * old[output])]
            if old[output] != new[output]:
                levels += [(middle - full / 2, vdd * old[output]), (middle + full / 2, vdd * new[output])]
            columns[f"v({char.net(output, copy)})"] = levels + [(stop, end)]
        rises = sum(new[output] > old[output] for output in cell.outputs)
        falls = sum(new[output] < old[output] for output in cell.outputs)
        columns[f"i(vsupply_{copy})"] = pulse(-held[0], -given(copy) - rises * load * vdd, -held[1]) + [(stop, -held[1])]
        columns[f"i(vground_{copy})"] = pulse(held[0], taken(copy) + falls * load * vdd, held[1]) + [(stop, held[1])]
    return Waves(columns)


def test_measured_delay_slew_and_energy(inverter):
    # Hand figures at 4 fF (C V = 4.8 fC at 1.2 V). Y rising: VDD gives 4.8 + 3 fC and VSS takes back 1 fC,
    # so 1.2 V times (7.8 + 1) / 2 fC less 2.88 fJ is 2.40 fJ. Y falling: VDD gives 0.5 fC and VSS takes
    # 4.8 + 0.5 fC, so 0.60 fJ. The 1 uA that both rails carry all along is leakage and comes off.
    point = Point(inverter.name, TT, ("A",), 0.06, 0.004)
    found = char.events(inverter, point)
    extra = {True: (3e-15, 1e-15), False: (0.5e-15, 0.5e-15)}
    y_rises = lambda copy: found[copy].after == (0,)
    waves = cell_waves(inverter, point, lambda copy: extra[y_rises(copy)][0], lambda copy: extra[y_rises(copy)][1],
                       held=(1e-6, 1e-6))
    edges = char.measure(inverter, point, waves)
    assert len(edges) == 2
    for edge in edges:
        assert edge.delays["Y"] == pytest.approx(50e-12, abs=1e-14)
        assert edge.slews["Y"] == pytest.approx(30e-12, abs=1e-14)
    energy = {edge.rising["Y"]: edge.energy * 1e15 for edge in edges}
    assert energy[True] == pytest.approx(2.40, rel=1e-3, abs=0)
    assert energy[False] == pytest.approx(0.60, rel=1e-3, abs=0)


@pytest.mark.parametrize("before, after", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_the_current_at_the_end_of_the_window_comes_off(inverter, before, after):
    # Both rails carry one current before the edge and another after it. The current of the window's last
    # fifth comes off over the whole window, so by hand only the 1 fC pulse each way is left: 1.2 fJ.
    point = Point(inverter.name, TT, ("A",), 0.06, 0.004)
    waves = cell_waves(inverter, point, lambda copy: 1e-15, held=(before, after))
    for edge in char.measure(inverter, point, waves):
        assert edge.energy == pytest.approx(TT.vdd * 1e-15, rel=2e-3, abs=0)


def pulses(waves, cell, point, charges):
    """Replace each input's current by charges(pin, event), a (C, A) pair: the charge of the edge's first
    nanosecond on top of a held current, both into the source, so negative where its driver gives."""
    stop = stop_of(point)
    for pin in charges:
        for copy, event in enumerate(char.events(cell, point)):
            charge, held = charges[pin](event)
            current = pulse(held, charge) + [(stop, held)]
            waves.columns[f"i(vin_{char.net(pin, copy)})"] = [Waves.value(current, time) for time in waves.time]


def test_static_pass_inputs_count_with_the_rail_at_their_level(xor3):
    # In every A edge VDD gives 1 fC and VSS takes back 1.5 fC. C or CB, whichever is high, gives 2 fC over a
    # held 1 uA, and the low one takes 3 fC over a held 0.5 uA. A and AB move 5 fC of their own, which is not
    # counted. By hand, 1.2 V times (1 + 2 + 1.5 + 3) / 2 fC is 4.50 fJ.
    point = Point(xor3.name, TT, ("A", "AB"), 0.06, 0.004)
    waves = cell_waves(xor3, point, lambda copy: 1e-15, lambda copy: 1.5e-15)

    def static(pin):
        def charges(event):
            return (-2e-15, -1e-6) if xor3.values(event.before)[pin] else (3e-15, 0.5e-6)
        return charges
    own = lambda event: (-5e-15, 0.0)
    pulses(waves, xor3, point, {"C": static("C"), "CB": static("CB"), "A": own, "AB": own})
    edges = char.measure(xor3, point, waves)
    assert len(edges) == 8
    for edge in edges:
        assert edge.energy * 1e15 == pytest.approx(4.50, rel=1e-3, abs=0)
        assert edge.charges == {"A": pytest.approx(5e-15, rel=1e-3), "AB": pytest.approx(5e-15, rel=1e-3)}


@pytest.mark.parametrize("name, group", [("frill_inv_1", ("A",)), ("frill_xor3_dcvspgb_1", ("C", "CB"))])
def test_half_the_load_comes_off_every_switching_output(name, group):
    # the copies differ, and VSS takes back other charge than VDD gives, so an edge cannot borrow another's
    cell = char.describe(name, TEMPLATE, LEF)
    point = Point(name, TT, group, 0.06, 0.004)
    given = lambda copy: (copy + 1) * 1e-15
    taken = lambda copy: (copy + 3) * 0.5e-15
    edges = char.measure(cell, point, cell_waves(cell, point, given, taken))
    for copy, edge in enumerate(edges):
        assert edge.event == char.events(cell, point)[copy]
        hand = (given(copy) + taken(copy)) / 2 * TT.vdd
        assert edge.energy * 1e15 == pytest.approx(hand * 1e15, rel=1e-3, abs=0)
    # every output rises in some measured edges and falls in others, so X and XB come in both orders
    for output in cell.outputs:
        assert {edge.rising[output] for edge in edges} == {True, False}


def test_deck_starts_each_copy_from_its_state_before_the_edge(xor3):
    point = Point(xor3.name, TT, ("C", "CB"), 0.06, 0.004)
    text, stop = char.deck(xor3, point, "cell.spice", "models.lib")
    assert stop == pytest.approx((char.HELD_NS + point.window) * 1e-9, rel=1e-12)
    assert ".ic" not in text and "uic" not in text
    for copy, event in enumerate(char.events(xor3, point)):
        before, after = xor3.values(event.before), xor3.values(event.after)
        for pin in xor3.inputs:
            line = next(line for line in text.splitlines() if line.startswith(f"vin_{char.net(pin, copy)} "))
            level = f"{TT.vdd * before[pin]:g}"
            if pin in point.group:
                assert " ".join(line.split()[3:]).startswith(f"pwl(0n {level} {char.HELD_NS:g}n {level} ")
                assert line.rstrip(")").split()[-1] == f"{TT.vdd * after[pin]:g}"
            else:
                assert line.split()[3:] == [level]


@pytest.mark.parametrize("error, settled", [(0.019, True), (0.021, False)])
def test_settle_limit(inverter, error, settled):
    point = Point(inverter.name, TT, ("A",), 0.06, 0.004)
    waves = cell_waves(inverter, point, lambda copy: 0.0, end_error=error)
    if settled:
        char.measure(inverter, point, waves)
    else:
        with pytest.raises(char.CharError, match="not settled"):
            char.measure(inverter, point, waves)


@pytest.mark.parametrize("error, started", [(0.019, True), (0.021, False)])
def test_start_limit(xor3, error, started):
    # the DC point must give every output the level of the state before the edge
    point = Point(xor3.name, TT, ("A", "AB"), 0.06, 0.004)
    waves = cell_waves(xor3, point, lambda copy: 0.0)
    vector = f"v({char.net('XB', 3)})"
    shift = error * TT.vdd * (1 if waves.columns[vector][0] == 0 else -1)
    waves.columns[vector] = [value + shift if time <= START else value
                             for time, value in zip(waves.time, waves.columns[vector])]
    if started:
        char.measure(xor3, point, waves)
    else:
        with pytest.raises(char.CharError, match="XB starts at .* not at its level before the edge"):
            char.measure(xor3, point, waves)


def edge(inverter, rising_input, delay, slew, energy):
    after = (1,) if rising_input else (0,)
    return Edge(Event((1 - after[0],), after), {"Y": delay}, {"Y": slew}, {"Y": not rising_input},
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
    assert arc.tables["cell_rise"][0][0] == pytest.approx(0.130, rel=1e-9, abs=0)
    assert arc.tables["rise_transition"][0][0] == pytest.approx(0.040, rel=1e-9, abs=0)
    assert arc.tables["rise_power"][0][0] == pytest.approx(3e-3, rel=1e-9, abs=0)
    assert arc.tables["fall_power"][0][0] == pytest.approx(-1e-3, rel=1e-9, abs=0)
    assert arc.tables["cell_fall"][0][0] == pytest.approx(0.090, rel=1e-9, abs=0)


def test_an_edge_that_moves_no_output_is_in_no_table(inverter):
    still = Edge(Event((0,), (1,)), {}, {}, {}, 50e-15, {"A": 1e-15})
    grid = {(slew, load): [edge(inverter, False, 100e-12, 40e-12, 2e-15), edge(inverter, True, 90e-12, 20e-12, 1e-15),
                           still] for slew in char.SLEWS for load in char.LOADS}
    arc, = char.tabulate(inverter, ("A",), grid)
    assert arc.tables["rise_power"][0][0] == pytest.approx(2e-3, rel=1e-9, abs=0)
    assert arc.tables["fall_power"][0][0] == pytest.approx(1e-3, rel=1e-9, abs=0)


def c_edges(xor3, c_rising, c_falling, cb_rising, cb_falling):
    """One edge of C each way in every side state, with the given charges in coulomb."""
    found = []
    for side in ((0, 0), (0, 1), (1, 0), (1, 1)):
        for bit in (1, 0):
            charges = {"C": c_rising, "CB": cb_falling} if bit else {"C": c_falling, "CB": cb_rising}
            found.append(Edge(Event(side + (1 - bit,), side + (bit,)), {}, {}, {}, 0.0, charges))
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_by_edge(xor3, order):
    grid = {(char.SLEWS[0], char.LOADS[0]): c_edges(xor3, 4.8e-15, 9.6e-15, 3.6e-15, 7.2e-15)[::order]}
    found = char.capacitance(xor3, ("C", "CB"), grid, 1.2)
    near = lambda picofarads: pytest.approx(picofarads, rel=1e-9, abs=0)
    assert (found["C"].rise, found["C"].fall) == (near(0.004), near(0.008))
    assert (found["CB"].rise, found["CB"].fall) == (near(0.003), near(0.006))
    assert found["C"].mean == near(0.006)
    assert found["CB"].mean == near(0.0045)


def test_pin_capacitance_needs_both_edges(xor3):
    rising = [edge for edge in c_edges(xor3, 1e-15, 2e-15, 1e-15, 2e-15) if edge.event.after[2] == 1]
    with pytest.raises(char.CharError, match="no falling edge of C"):
        char.capacitance(xor3, ("C", "CB"), {(char.SLEWS[0], char.LOADS[0]): rising}, 1.2)


def test_sense_of_a_pair(xor3):
    # X = A ^ B ^ C is non-unate in A and in AB
    def made(before, after, x_rises):
        return Edge(Event(before, after), {"X": 1e-10}, {"X": 1e-11}, {"X": x_rises}, 0.0, {})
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
    point = Point(xor3.name, TT, ("A", "AB"), 0.06, 0.004)
    with pytest.raises(char.CharError, match="missing.spice: no netlist"):
        char.simulate(xor3, point, spice.kit(*spice.corners()), tmp_path, netlist_path=tmp_path / "missing.spice")
    assert not list(tmp_path.iterdir())


def test_failed_run_writes_no_liberty(tmp_path, monkeypatch):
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
    pin = typical.find("cell", "frill_xor3_dcvspgb_1").find("pin", "C")
    rise, fall = (pin.number(f"{edge}_capacitance") * 1e3 for edge in ("rise", "fall"))
    section = text[text.index("## frill_xor3_dcvspgb_1"):]
    assert f"| C | {rise:.2f} | {fall:.2f} |" in section
    assert all(math.isfinite(float(value)) for value in re.findall(r"\| ([0-9.]+) \|", section))


LIBRARIES = sorted((rules.ROOT / "lib").glob("frill_*.lib"))


def negative_tables(path):
    """{(cell, output, related pin, kind): negative values} of one Liberty file."""
    found = {}
    for cell in liberty.read(path).all("cell"):
        for pin in cell.all("pin"):
            for power in pin.all("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    _, _, rows = power.all(kind)[0].table()
                    values = [value for row in rows for value in row if value < 0]
                    if values:
                        found[cell.args[0], pin.args[0], power.attributes["related_pin"], kind] = values
    return found


def test_every_corner_has_a_library():
    assert [path.stem for path in LIBRARIES] == sorted(f"frill_{corner.name}" for corner in CORNERS)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_internal_energy_is_never_negative(path):
    assert negative_tables(path) == {}


def test_negative_energy_is_found(tmp_path):
    text = TYPICAL.read_text()
    start = text.index("cell (frill_xor3_dcvspgb_1)")
    start = text.index("rise_power", start)
    start = text.index('"', text.index("values", start)) + 1
    path = tmp_path / "negative.lib"
    path.write_text(text[:start] + "-" + text[start:])
    assert ("frill_xor3_dcvspgb_1", "X", "A", "rise_power") in negative_tables(path)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_pin_capacitance_is_the_mean_of_both_edges(path):
    for cell in liberty.read(path).all("cell"):
        for pin in cell.all("pin"):
            if pin.attributes.get("direction") == "input":
                mean = (pin.number("rise_capacitance") + pin.number("fall_capacitance")) / 2
                assert pin.number("capacitance") == pytest.approx(mean, rel=1e-5, abs=0)


# Liberty header

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


def first_comment(text):
    assert text.startswith("/*")
    return text[:text.index("*/") + 2]


def test_header_names_its_sources():
    source = char_liberty.Provenance("python -m frill.char", "ngspice-45", MODELS, "0123456789abcdef")
    for corner in CORNERS:
        comment = first_comment("\n".join(char_liberty.header("frill_x", corner, source)))
        assert "python -m frill.char" in comment and "ngspice-45" in comment
        assert f"{MODELS}, section mos_{corner.process}." in comment
        assert "Source digest 0123456789abcdef." in comment


def generator_digest(names):
    """The digest as python -m frill.char takes it, in a process of its own."""
    script = ("import sys\n"
              "from frill import rules, spice\n"
              "from frill.char import describe\n"
              "from frill.char.__main__ import stamp\n"
              "names = sys.argv[1:]\n"
              "template = rules.load()\n"
              "for name in names:\n"
              "    describe(name, template, rules.ROOT / 'lef')\n"
              "print(stamp(spice.corners()[0], names).digest)\n")
    done = subprocess.run([sys.executable, "-c", script, *names], cwd=rules.ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(rules.ROOT)))
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_committed_liberty_names_its_sources():
    found = set()
    for corner in CORNERS:
        text = (rules.ROOT / "lib" / f"frill_{corner.name}.lib").read_text()
        comment = first_comment(text)
        assert f"Generated by {command.GENERATOR}; do not edit." in comment
        assert f"Simulated by {provenance.ngspice_version()} on {MODELS}, section mos_{corner.process}." in comment
        digest = re.search(r"Source digest ([0-9a-f]{16})\. \*/$", comment)
        assert digest
        found.add(digest[1])
    names = [cell.args[0] for cell in liberty.read(TYPICAL).all("cell")]
    assert found == {generator_digest(names)}


def test_digest_follows_every_input(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "ROOT", tmp_path)
    module = tmp_path / "frill" / "char.py"
    inputs = [tmp_path / "cells" / "frill_x.cdl", tmp_path / "rules" / "template.toml"]
    for path in [module] + inputs:
        path.parent.mkdir(exist_ok=True)
        path.write_text(f"{path.name}\n")
    monkeypatch.setattr(provenance, "loaded", lambda: {module})
    first = provenance.digest(inputs)
    assert re.fullmatch(r"[0-9a-f]{16}", first)
    assert provenance.digest(inputs[::-1]) == first
    for path in [module] + inputs:
        path.write_text(f"{path.name} changed\n")
        assert provenance.digest(inputs) != first
        path.write_text(f"{path.name}\n")
    assert provenance.digest(inputs) == first
    assert provenance.digest(inputs[:1]) != first


def test_digest_of_a_missing_or_outside_input_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "loaded", lambda: set())
    with pytest.raises(provenance.ProvenanceError, match="cannot read a source"):
        provenance.digest([rules.ROOT / "cells" / "frill_missing.cdl"])
    outside = tmp_path / "template.toml"
    outside.write_text("")
    with pytest.raises(provenance.ProvenanceError, match="outside the repository"):
        provenance.digest([outside])


# dont_use

def copied_cell(tmp_path, name, change=None):
    """A copy of a cell's schematic and script, the script edited by change(text)."""
    for suffix in ("cdl", "py"):
        text = (rules.ROOT / "cells" / f"{name}.{suffix}").read_text()
        (tmp_path / f"{name}.{suffix}").write_text(change(text) if change and suffix == "py" else text)
    return tmp_path


def written(cell, logic=True):
    """The cell's Liberty text, alone and in a library of its own."""
    if logic:
        caps = {pin: type("Capacitance", (), {"mean": 0.001, "rise": 0.001, "fall": 0.001}) for pin in cell.inputs}
        leak = {state: 10.0 for state in ("!A", "A")}
    else:
        caps, leak = {}, {}
    text = "\n".join(char_liberty.cell_text(cell, [], caps, leak))
    return text, "library (x) {\n" + text + "\n}\n"


def test_dont_use_reason_goes_into_the_liberty(tmp_path):
    reason = "q and qb reach VDD through NMOS alone, so the output PMOS leak"
    folder = copied_cell(tmp_path, "frill_inv_1", lambda text: text + f"\nDONT_USE = {reason!r}\n")
    cell = char.describe("frill_inv_1", TEMPLATE, LEF, folder)
    assert cell.dont_use == reason
    text, library = written(cell)
    assert f"    dont_use : true; /* {reason} */" in text.splitlines()
    (tmp_path / "x.lib").write_text(library)
    assert liberty.read(tmp_path / "x.lib").find("cell", "frill_inv_1").attributes["dont_use"] == "true"


def test_logic_cell_without_dont_use_is_usable(inverter):
    assert inverter.dont_use == ""
    assert "dont_use" not in written(inverter)[0]


@pytest.mark.parametrize("name, kind", [("frill_tap_1", "well tap"), ("frill_fill_2", "filler")])
def test_tap_and_fill_take_the_same_mechanism(name, kind):
    cell = char.describe(name, TEMPLATE, LEF)
    assert cell.dont_use.startswith(kind)
    lines = written(cell, logic=False)[0].splitlines()
    assert f"    dont_use : true; /* {cell.dont_use} */" in lines and "    dont_touch : true;" in lines


@pytest.mark.parametrize("value", ["3", "''", "'   '", "None", "'a */ b'", "'two\\nlines'", "['a reason']"])
def test_bad_dont_use_fails(tmp_path, value):
    folder = copied_cell(tmp_path, "frill_inv_1", lambda text: text + f"\nDONT_USE = {value}\n")
    with pytest.raises(char.CharError, match="DONT_USE = .* is not a reason on one line"):
        char.describe("frill_inv_1", TEMPLATE, LEF, folder)


def test_cell_without_output_needs_a_reason(tmp_path):
    folder = copied_cell(tmp_path, "frill_tap_1", lambda text: re.sub(r"\nDONT_USE = .*\n", "\n", text))
    with pytest.raises(char.CharError, match="a cell with no output needs DONT_USE"):
        char.describe("frill_tap_1", TEMPLATE, LEF, folder)
