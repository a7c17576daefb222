# Pass-input bench: the deck and its rows, its measurements on stand-in cells, the run's figures and the datasheet

import csv
import json
import re
import shutil
import subprocess
import tomllib

import pytest

from benches import pass_inputs as bench
from frill import liberty, rules, spice
from frill.views import datasheet

ROOT = rules.ROOT
_, CORNERS = spice.corners()
NAMES = [corner.name for corner in CORNERS]
Z0 = 100


def spec_rows():
    config = tomllib.loads((ROOT / "signoff" / "frill.toml").read_text())
    return {row["figure"].partition(".")[2]: row for row in config["spec"]
            if row["figure"].startswith(f"{bench.BENCH}.")}


# the deck and its rows

def test_committed_deck_is_the_generated_one():
    assert bench.DECK.read_text() == bench.deck()


def test_every_arc_takes_each_side_state_once():
    found = bench.arcs()
    assert len(found) == 16
    for (pin, output, edge), states in found.items():
        side = "b" if pin in ("a", "ab") else "a"
        assert sorted((event.before[side], level) for event, level in states) == [(0, 0), (0, 1), (1, 0), (1, 1)]
        for event, level in states:
            assert event.pair == pin[0] and event.before[pin[0]] != event.after[pin[0]]
            assert event.before[side] == event.after[side]
            assert bench.output_level(output, event.after, level) == (edge == "rise")


def test_events_start_settled_and_end_in_the_run():
    events = bench.timeline()
    assert events[0].start == pytest.approx(bench.WINDOW)
    assert events[-1].start + bench.WINDOW == pytest.approx(bench.STOP)
    assert bench.SLEW == 0.16 and bench.LOAD == 0.012
    assert bench.RAMP * 0.6 == pytest.approx(bench.SLEW)


def test_every_figure_has_its_row():
    rows = spec_rows()
    assert sorted(rows) == sorted(bench.figures())
    for figure, row in rows.items():
        assert row["name"] == bench.row(figure)
        if figure.endswith("_ps"):
            assert row["stretch"] and "max" not in row and "min" not in row and row["unit"] == "ps"
        elif figure.endswith("bounce_pct"):
            assert row["max"] == bench.BOUNCE_LIMIT == 10 and row["unit"] == "%"
        else:
            assert row["max"] == bench.CHANGE_LIMIT == 5 and row["unit"] == "%"
        # both real drives bind: the XOR3 at the root of parity9, the buffer pair at its first level
        if figure.endswith("_pct"):
            assert not row.get("stretch", False)


# measurements on stand-in cells of known delay

# (rise, fall) in ps of each copy's X and XB; C low is copy 0 and C high copy 1
DELAYS = {
    ("ideal", 0, "x"): (250, 300), ("ideal", 0, "xb"): (280, 260),
    ("ideal", 1, "x"): (260, 290), ("ideal", 1, "xb"): (270, 250),
    ("xor", 0, "x"): (300, 330), ("xor", 0, "xb"): (320, 290),
    ("xor", 1, "x"): (280, 350), ("xor", 1, "xb"): (300, 270),
    ("buf", 0, "x"): (255, 305), ("buf", 0, "xb"): (282, 261),
    ("buf", 1, "x"): (270, 291), ("buf", 1, "xb"): (275, 245),
}
# (time in ns, share of VDD) of one bump away from the rail; the one at 1 ns comes before the first edge
BUMPS = {
    ("xor", 0, "c"): [(6, 0.12)], ("xor", 1, "c"): [(1, 0.30), (12, 0.09)],
    ("xor", 0, "cb"): [(20, 0.07)], ("xor", 1, "cb"): [(9, 0.115)],
    ("buf", 0, "c"): [(7, 0.03)], ("buf", 1, "c"): [(15, 0.05)],
    ("buf", 0, "cb"): [(18, 0.06)], ("buf", 1, "cb"): [(24, 0.02)],
}


def stand_in(delays, bumps, stuck=(), inverted=()):
    """X and XB of every copy as delayed images of A ^ B ^ C, and C and CB with the given bumps."""
    lines = []
    share = "(v(a)/{vdd}+v(b)/{vdd}-2*v(a)/{vdd}*v(b)/{vdd})"
    for driver in bench.DRIVERS:
        for level in bench.LEVELS:
            name = bench.instance(driver, level)
            for rail in bench.RAILS:
                held = level if rail == "c" else 1 - level
                points = [(0, held)]
                for time, height in sorted(bumps.get((driver, level, rail), [])):
                    peak = held + height if held == 0 else held - height
                    points += [(time - 0.1, held), (time, peak), (time + 0.1, held)]
                text = " ".join(f"{time:g}n {{{value:g}*vdd}}" for time, value in points)
                lines.append(f"v{rail}_{name} {rail}_{name} 0 pwl({text})")
            for output in bench.OUTPUTS:
                node = f"{output}_{name}"
                if (driver, level, output) in stuck:
                    lines.append(f"v{node} {node} 0 0")
                    continue
                value = share if (level == 0) == (output == "x") else f"(1-{share})"
                if (driver, level, output) in inverted:
                    value = f"(1-{value})"
                rise, fall = delays[driver, level, output]
                lines.append(f"b{node} s{node} 0 v={{vdd}}*{value}")
                for edge, picoseconds in (("r", rise), ("f", fall)):
                    lines += [f"t{edge}{node} s{node} 0 {edge}{node} 0 z0={Z0} td={picoseconds}p",
                              f"r{edge}{node} {edge}{node} 0 {Z0}"]
                # a rising output follows the later copy under min, a falling one the earlier
                pick = "min" if rise >= fall else "max"
                lines.append(f"b{node}_out {node} 0 v={pick}(v(r{node}), v(f{node}))")
    return lines


def run(tmp_path, lines, log=False):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "deck.sp").write_text(bench.deck(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    return (values, done.stdout + done.stderr) if log else values


def number(values, name):
    return float(values[name])


def test_worst_side_state_of_each_arc(tmp_path):
    values = run(tmp_path, stand_in(DELAYS, BUMPS))
    tolerance = 0.1
    # by hand: X rises slowest at C high ideally, gains most at C low from the XOR3 and at C high from the buffer
    assert number(values, "ideal_a_x_rise_ps") == pytest.approx(260, abs=tolerance)
    assert number(values, "ideal_b_xb_rise_ps") == pytest.approx(280, abs=tolerance)
    assert number(values, "xor_a_x_rise_ps") == pytest.approx(50, abs=tolerance)
    assert number(values, "xor_a_x_fall_ps") == pytest.approx(60, abs=tolerance)
    assert number(values, "xor_ab_x_rise_pct") == pytest.approx(20, abs=0.05)
    assert number(values, "xor_bb_x_fall_pct") == pytest.approx(60 / 290 * 100, abs=0.05)
    assert number(values, "buf_b_x_rise_ps") == pytest.approx(10, abs=tolerance)
    # the buffer makes XB fall 5 ps early at C high: the change in % takes it, the added delay does not
    assert number(values, "buf_a_xb_fall_ps") == pytest.approx(1, abs=tolerance)
    assert number(values, "buf_a_xb_fall_pct") == pytest.approx(2, abs=0.05)
    for pin in ("a", "ab", "b", "bb"):
        for output in bench.OUTPUTS:
            for index, edge in enumerate(("rise", "fall")):
                ideal = {level: DELAYS["ideal", level, output][index] for level in bench.LEVELS}
                assert number(values, f"ideal_{pin}_{output}_{edge}_ps") == pytest.approx(max(ideal.values()), abs=tolerance)
                for driver in ("xor", "buf"):
                    added = [DELAYS[driver, level, output][index] - ideal[level] for level in bench.LEVELS]
                    change = [abs(delta) / ideal[level] * 100 for delta, level in zip(added, bench.LEVELS)]
                    assert number(values, f"{driver}_{pin}_{output}_{edge}_ps") == pytest.approx(max(added), abs=tolerance)
                    assert number(values, f"{driver}_{pin}_{output}_{edge}_pct") == pytest.approx(max(change), abs=0.05)


def test_bounce_from_the_first_edge_on(tmp_path):
    values = run(tmp_path, stand_in(DELAYS, BUMPS))
    assert number(values, "xor_c_bounce_pct") == pytest.approx(12, abs=0.01)
    assert number(values, "xor_cb_bounce_pct") == pytest.approx(11.5, abs=0.01)
    assert number(values, "buf_c_bounce_pct") == pytest.approx(5, abs=0.01)
    assert number(values, "buf_cb_bounce_pct") == pytest.approx(6, abs=0.01)


@pytest.mark.parametrize("driven, bump, past", [(263, 0.101, True), (262, 0.099, False)])
def test_just_past_and_within_the_limits(tmp_path, driven, bump, past):
    delays = {key: ((driven, driven) if key[0] == "xor" else (250, 250)) for key in DELAYS}
    bumps = {("xor", 1, "cb"): [(10, bump)]}
    values = run(tmp_path, stand_in(delays, bumps))
    rows = spec_rows()
    for figure in ("xor_a_x_rise_pct", "xor_bb_xb_fall_pct", "xor_cb_bounce_pct"):
        assert (number(values, figure) > rows[figure]["max"]) == past, figure
    assert number(values, "xor_a_x_rise_pct") == pytest.approx((driven - 250) / 2.5, abs=0.05)
    assert number(values, "buf_a_x_rise_pct") == pytest.approx(0, abs=0.05)


def resting_on(names):
    """The figures whose .meas line reads any of the given measures."""
    lines = [line for line in bench.deck().splitlines() if line.startswith(".meas tran ")]
    return [line.split()[2] for line in lines if " param=" in line and any(re.search(rf"\b{name}\b", line) for name in names)]


def broken(values, log, names):
    """Every measure of the broken output failed, and each figure on it failed or met an undefined parameter
    (ngspice may then print a number all the same, which is why such a run is void)."""
    failed = set(re.findall(r"(?m)^\s*\.meas tran (\w+) .*failed!", log))
    assert set(names) <= failed
    figures = resting_on(names)
    assert figures
    undefined = set(re.findall(r"Undefined parameter \[(\w+)\]", log))
    for figure in figures:
        assert values[figure] == "failed" or undefined & set(names), figure


def test_an_output_that_never_switches_fails_its_figures(tmp_path):
    values, log = run(tmp_path, stand_in(DELAYS, BUMPS, stuck={("xor", 1, "x")}), log=True)
    names = [f"t_x_xor1_{event.number}" for event in bench.timeline() if event.measured]
    broken(values, log, names)
    assert sorted(resting_on(names)) == sorted(f"xor_{pin}_x_{edge}_{unit}" for pin in ("a", "ab", "b", "bb")
                                               for edge in ("rise", "fall") for unit in ("ps", "pct"))
    assert number(values, "xor_a_xb_rise_ps") == pytest.approx(40, abs=0.1)


def test_an_output_of_the_wrong_sense_fails_its_figures(tmp_path):
    values, log = run(tmp_path, stand_in(DELAYS, BUMPS, inverted={("ideal", 0, "xb")}), log=True)
    broken(values, log, [f"t_xb_ideal0_{event.number}" for event in bench.timeline() if event.measured])
    assert number(values, "ideal_a_x_rise_ps") == pytest.approx(260, abs=0.1)


# the run's figures

def write_values(path, lines, header=bench.HEADER):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(lines)
    return path


def full(value=1.0):
    return [[bench.row(figure), corner, value, "%", "layout"] for figure in bench.figures() for corner in NAMES]


def test_values_of_a_whole_run(tmp_path):
    lines = full() + [["other_row", NAMES[0], "nan", "", "layout"]]
    found = bench.read_values(write_values(tmp_path / "values.csv", lines), NAMES)
    assert len(found) == len(bench.figures()) * len(NAMES)
    assert found["xor_a_x_rise_pct", NAMES[1]] == 1.0


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no value of pass_ideal_a_x_rise_ps at tt_1p20V_25C"),
    (lambda lines: lines[:5] + [lines[5][:2] + ["12.x"] + lines[5][3:]] + lines[6:], "is '12.x', not a number"),
    (lambda lines: lines + [["pass_xor_a_x_rise_pct", "tt_1p20V_25C", "nan", "%", "layout"]], "is 'nan', not a number"),
    (lambda lines: lines[:2] + [lines[2][:4] + ["schematic"]] + lines[3:], "on the schematic, not the extracted"),
    (lambda lines: lines + [lines[7]], "is given twice"),
    (lambda lines: lines + [["pass_xor_c_bounce_pct", "tt_1p20V_25C"]], "cannot read"),
])
def test_broken_values_fail(tmp_path, change, message):
    path = write_values(tmp_path / "values.csv", change(full()))
    with pytest.raises(bench.BenchError, match=message):
        bench.read_values(path, NAMES)


def test_missing_or_foreign_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no figures of the bench pass_inputs"):
        bench.read_values(tmp_path / "none.csv", NAMES)
    path = write_values(tmp_path / "values.csv", full(), header=["row", "value"])
    with pytest.raises(bench.BenchError, match="not a table of row, where, value, unit, netlist"):
        bench.read_values(path, NAMES)
    assert bench.main(["--result", str(tmp_path / "none.csv"), str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()
    assert bench.main(["--values"]) == 2


def test_written_result_holds_every_figure(tmp_path):
    lines = full(2.5)
    lines[0] = lines[0][:2] + [7.25] + lines[0][3:]
    out = tmp_path / "pass_inputs.json"
    assert bench.main(["--result", str(write_values(tmp_path / "values.csv", lines)), str(out)]) == 0
    found = json.loads(out.read_text())
    assert found["figures"][bench.figures()[0]][NAMES[0]] == 7.25
    assert found["figures"][bench.figures()[0]][NAMES[1]] == 2.5
    assert found["limits"] == {"change_pct": 5, "bounce_pct": 10}
    assert (found["slew_ps"], found["load_ff"]) == (160, 12)
    assert datasheet.read_bench(out, NAMES) == found


# the datasheet

def figures(xor, buf, bounce):
    """The bench's result with every figure, the given changes and XOR3 bounce (%) at ss and half of them at tt,
    so that a swap shows."""
    found = {}
    for corner, scale in zip(NAMES, (0.5, 1)):
        for pin, output, edge in bench.arcs():
            key = f"{pin}_{output}_{edge}"
            found[f"ideal_{key}_ps", corner] = 200.0 * scale
            for driver, change in (("xor", xor), ("buf", buf)):
                found[f"{driver}_{key}_pct", corner] = change * scale
                found[f"{driver}_{key}_ps", corner] = 2.0 * change * scale
        for rail in bench.RAILS:
            found[f"xor_{rail}_bounce_pct", corner] = bounce * scale
            found[f"buf_{rail}_bounce_pct", corner] = 1.0
    return bench.result(found, NAMES)


def placed(result, figure, corner, value):
    result["figures"][figure][corner] = value
    return result


def test_datasheet_section_puts_each_figure_in_its_place():
    values = placed(figures(24.0, 4.0, 8.0), "buf_b_xb_fall_ps", NAMES[1], 33.3)
    text = "\n".join(datasheet.pass_inputs(values, NAMES))
    typical, slow = text.index(f"| Arc at {NAMES[0]} |"), text.index(f"| Arc at {NAMES[1]} |")
    assert f"| Arc at {NAMES[0]} | Ideal (ps) | Added, XOR3 (ps) | Change, XOR3 (%) | Added, buffer (ps) |" in text
    assert "| A to X rise | 100.0 | 24.0 | 12.0 | 4.0 | 2.0 |" in text[typical:slow]
    assert "| B to XB fall | 200.0 | 48.0 | 24.0 | 33.3 | 4.0 |" in text[slow:]
    assert "| Another `frill_xor3_dcvspgb_1` | 4.0 | 4.0 | 8.0 | 8.0 |" in text
    assert "Only the drive by `frill_buf_1` on C and `frill_inv_1` on CB meets this." in text
    assert "move by 12.0% to 24.0%" in text and "signoff sim signoff/frill.toml pass_inputs" in text


@pytest.mark.parametrize("xor, buf, bounce, verdict", [
    (4.9, 4.9, 9.9, "Both drivers below meet this."),
    (5.1, 2.0, 1.0, "Only the drive by `frill_buf_1`"),
    (2.0, 2.0, 10.1, "Only the drive by `frill_buf_1`"),
    (2.0, 5.1, 1.0, "Only the drive by another `frill_xor3_dcvspgb_1` meets"),
    (5.1, 5.1, 1.0, "No cell of the library meets this."),
])
def test_datasheet_verdict_at_the_limits(xor, buf, bounce, verdict):
    assert verdict in "\n".join(datasheet.pass_inputs(figures(xor, buf, bounce), NAMES))


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("figures"), "no figures of the right kind"),
    (lambda result: result["figures"].pop("xor_c_bounce_pct"), "missing or not a number"),
    (lambda result: result["figures"]["buf_a_x_rise_pct"].update({NAMES[1]: "1.5"}), "missing or not a number"),
    (lambda result: result["figures"]["ideal_a_x_rise_ps"].pop(NAMES[0]), "missing or not a number"),
    (lambda result: result["limits"].pop("bounce_pct"), "missing or not a number"),
    (lambda result: result.update({"corners": NAMES[:1]}), f"no figures at {NAMES[1]}"),
    (lambda result: result.update({"bench": "ring"}), "not a result of the bench pass_inputs"),
    (lambda result: result.update({"arcs": [["a", "x"]]}), r"arcs are not \[pin, output, edge\]"),
])
def test_broken_bench_result_fails(tmp_path, change, message):
    result = figures(2.0, 2.0, 1.0)
    change(result)
    path = tmp_path / "pass_inputs.json"
    path.write_text(json.dumps(result))
    with pytest.raises(datasheet.BenchResultError, match=message):
        datasheet.read_bench(path, NAMES)


def test_missing_or_garbled_bench_result_fails(tmp_path):
    with pytest.raises(datasheet.BenchResultError, match="no result of the bench"):
        datasheet.read_bench(tmp_path / "none.json", NAMES)
    (tmp_path / "cut.json").write_text(json.dumps(figures(2.0, 2.0, 1.0))[:-40])
    with pytest.raises(datasheet.BenchResultError, match="not JSON"):
        datasheet.read_bench(tmp_path / "cut.json", NAMES)


def test_datasheet_does_not_import_the_benches():
    source = (ROOT / "frill" / "views" / "datasheet.py").read_text()
    assert not re.search(r"(?m)^\s*(from|import)\s+benches\b", source)


def test_ideal_delays_agree_with_the_liberty():
    """The bench's ideal copy against characterisation, a simulation of its own with another walk of side states."""
    text = (ROOT / "doc" / "datasheet.md").read_text()
    section = text[text.index("## Pass inputs"):]
    for corner in NAMES:
        cell = liberty.read(ROOT / "lib" / f"frill_{corner}.lib").find("cell", datasheet.XOR3)
        table = section[section.index(f"| Arc at {corner} |"):]
        for pin, output, edge in bench.arcs():
            found = re.search(rf"(?m)^\| {pin.upper()} to {output.upper()} {edge} \| ([0-9.]+) \|", table)
            timing = next(timing for timing in cell.find("pin", output.upper()).all("timing")
                          if timing.attributes["related_pin"] == pin.upper())
            expected = timing.all(f"cell_{edge}")[0].middle() * 1e3
            assert float(found[1]) == pytest.approx(expected, rel=0.025), (corner, pin, output, edge)
