# Cold bench: the decks and their rows, the measurements on stand-in cells, and the CPL schematic in plain ngspice

import re
import shutil
import subprocess
import tomllib

import pytest

from benches import cold
from frill import rules, spice

ROOT = rules.ROOT
CELL = "frill_xor3_dcvspgb_1"
CPL = "frill_xor3_cpl_1"


def config():
    return tomllib.loads((ROOT / "signoff" / "frill.toml").read_text())


# the decks and their rows

@pytest.mark.parametrize("cell", cold.XOR3)
def test_committed_deck_is_the_generated_one(cell):
    assert cold.deck_path(cell).read_text() == cold.deck(cell)


def test_walk_takes_every_vector_by_one_edge():
    vectors = cold.VECTORS
    assert sorted(set(vectors)) == [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert vectors[0] == vectors[-1] and len(vectors) == 9
    for before, after in zip(vectors, vectors[1:]):
        assert sum(x != y for x, y in zip(before, after)) == 1
    for index in range(3):
        bits = [vector[index] for vector in vectors]
        assert any(x < y for x, y in zip(bits, bits[1:])) and any(x > y for x, y in zip(bits, bits[1:]))
    assert cold.STOP == pytest.approx(45, rel=1e-9, abs=0)


def test_tree_node_and_outputs_follow_the_parity():
    # Q = A ^ B ^ C in the schematics, and X is the inverse of QB
    assert [cold.level("q", vector) for vector in cold.VECTORS] == [0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert [cold.level("xb", vector) for vector in cold.VECTORS] == [1, 0, 1, 0, 1, 0, 1, 0, 1]
    text = cold.deck(CELL)
    assert ".meas tran tree_buf_0 find v(xdut_buf.qb) at=5n" in text
    assert ".meas tran tree_xor_5 find v(xdut_xor.q) at=30n" in text


def test_committed_rows_are_the_generated_ones():
    text = (ROOT / "signoff" / "frill.toml").read_text()
    assert cold.rows(CELL) in text
    found = config()
    benches = {entry["name"]: entry["deck"] for entry in found["bench"]}
    assert benches[cold.bench(CELL)] == f"benches/{cold.bench(CELL)}.sp"
    for cell in cold.XOR3:
        if cold.bench(cell) in benches:
            assert cold.rows(cell) in text, cell


def test_every_figure_has_its_row_at_the_cold_point_only():
    rows = {row["figure"]: row for row in config()["spec"] if row["figure"].startswith(f"{cold.bench(CELL)}.")}
    assert sorted(rows) == sorted(f"{cold.bench(CELL)}.{figure}" for figure in cold.figures())
    for figure, row in rows.items():
        assert row["corners"] == ["ss_1p08V_125C"] and row["at"] == {"temp": -40, "vdd": 1.08}
        assert row["reason"]
        if figure.endswith("_pct"):
            assert row["max"] == cold.BAND == 10 and "min" not in row and not row.get("stretch", False)
        elif figure.endswith("_tree_v"):
            assert row["stretch"] and "max" not in row and "min" not in row
        elif figure.endswith("temp_c"):
            assert row["min"] == row["max"] == -40
        else:
            assert row["min"] == row["max"] == 1.08
    corner = next(entry for entry in tomllib.loads(spice.LIMITS.read_text())["corner"]
                  if entry["name"] == "ss_1p08V_125C")
    assert (corner["process"], corner["vdd"]) == ("ss", 1.08)


def test_a_cell_without_the_ports_of_an_xor3_stops(tmp_path):
    for name in (cold.BUFFER, cold.INVERTER):
        shutil.copy(ROOT / "cells" / f"{name}.cdl", tmp_path)
    (tmp_path / "frill_xor3_odd_1.cdl").write_text(
        ".SUBCKT frill_xor3_odd_1 A AB B BB C X XB VDD VSS\n.ENDS\n")
    with pytest.raises(cold.BenchError, match="not those of an XOR3"):
        cold.deck("frill_xor3_odd_1", tmp_path)
    with pytest.raises(cold.BenchError, match="cannot read the schematic"):
        cold.deck("frill_xor3_none_1", tmp_path)
    assert cold.main(["--rows", "frill_xor3_none_1"]) == 1
    assert cold.main(["--plain"]) == 2


# measurements on stand-in cells of known levels

K = 0.5   # share of C's lost swing that a stand-in XOR3 adds to every shortfall
# a stand-in buffer's share of VDD, steep about half the supply
SOFT = "0.5*(1+tanh(50*(2*v(a,vss)-v(vdd,vss))/v(vdd,vss)))"


def weights(terms):
    base, a, b, c = terms
    return f"({base:g}+{a:g}*v(la)+{b:g}*v(lb)+{c:g}*v(lc))"


def stand_in_xor3(high, low, tree, tree_nodes=True, inverted=False):
    """An XOR3 whose outputs miss their rails by a share linear in the input bits, plus K times the swing that
    C and CB lack, and whose high tree node misses VDD the same way."""
    extra = f"+{K:g}*(1-abs(v(c)-v(cb))/v(vdd,vss))"
    lines = [f".subckt {CELL} A AB B BB C CB X XB VDD VSS"]
    for pin in ("a", "b", "c"):
        lines.append(f"bl{pin} l{pin} 0 v=0.5*(1+tanh(50*(v({pin})-v({pin}b))/v(vdd,vss)))")
    lines += ["bp p 0 v=v(la)+v(lb)-2*v(la)*v(lb)", "bparity parity 0 v=v(p)+v(lc)-2*v(p)*v(lc)"]
    for output, bit in (("x", "v(parity)"), ("xb", "(1-v(parity))")):
        if inverted:
            bit = f"(1-{bit})"
        lines.append(f"b{output} {output} vss v=v(vdd,vss)*({bit}*(1-({weights(high[output])}{extra}))"
                     f"+(1-{bit})*({weights(low[output])}{extra}))")
    if tree_nodes:
        for node, bit in (("q", "v(parity)"), ("qb", "(1-v(parity))")):
            lines.append(f"b{node} {node} vss v=v(vdd,vss)*({bit}*(1-({weights(tree[node])}{extra}))"
                         f"+(1-{bit})*0.02)")
    lines.append(".ends")
    return lines


def stand_in_drivers():
    return [f".subckt {cold.BUFFER} A X VDD VSS", f"bx x vss v=v(vdd,vss)*{SOFT}",
            ".ends", f".subckt {cold.INVERTER} A Y VDD VSS",
            f"by y vss v=v(vdd,vss)*(1-{SOFT})", ".ends"]


def share(terms, bits):
    return terms[0] + sum(weight * bit for weight, bit in zip(terms[1:], bits))


def walk(high, low, tree, inverted=False):
    """By hand, for each figure, its value in every vector of the walk: the distance of each copy's outputs
    from their rails (%) and its high tree node (share of VDD)."""
    found = {}
    for drive in cold.DRIVES:
        lost = []
        for vector in cold.VECTORS:
            if drive == "buf":
                lost.append(0.0)
                continue
            # C and CB come from a stand-in XOR3 with A = C's bit and B = C = 0
            bit = (vector[2], 0, 0)
            if vector[2]:
                lost.append(share(high["x"], bit) + share(low["xb"], bit))
            else:
                lost.append(share(low["x"], bit) + share(high["xb"], bit))
        for output in cold.OUTPUTS:
            distances = []
            for vector, missing in zip(cold.VECTORS, lost):
                right = cold.level(output, vector) == 1
                if inverted:
                    distances.append(100 * (1 - share(low[output] if right else high[output], vector) - K * missing))
                else:
                    table = high if right else low
                    distances.append(100 * (share(table[output], vector) + K * missing))
            found[f"{drive}_{output}_pct"] = distances
        levels = []
        for vector, missing in zip(cold.VECTORS, lost):
            node = next(node for node in cold.TREE if cold.level(node, vector))
            levels.append(1 - share(tree[node], vector) - K * missing)
        found[f"{drive}_tree_v"] = levels
    return found


def expected(high, low, tree, inverted=False):
    return {figure: (min if figure.endswith("_tree_v") else max)(values)
            for figure, values in walk(high, low, tree, inverted).items()}


def worst_window(values, figure):
    pick = min if figure.endswith("_tree_v") else max
    return values.index(pick(values))


def run(tmp_path, cells, temp=-40, vdd=1.08):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    title, _, body = cold.deck(CELL).partition("\n")
    # stand-ins hold their levels between edges, so a coarser step moves no figure and runs five times faster
    body = re.sub(r"(?m)^\.tran .*$", f".tran 20p {cold.STOP:g}n 0 20p", body)
    text = "\n".join([title, f".temp {temp:g}", f".param vdd={vdd:g}", *cells, body])
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


# (base, A, B, C) shares of VDD; the worst vector of each output differs, and the second set turns the order over
HIGH = {"x": (0.04, 0.005, -0.015, -0.01), "xb": (0.05, -0.015, 0.01, 0.005)}
LOW = {"x": (0.045, 0.02, -0.01, -0.02), "xb": (0.035, -0.005, 0.01, -0.01)}
TREE = {"q": (0.30, -0.02, 0.005, -0.015), "qb": (0.25, 0.005, 0.01, -0.01)}


def turned(table):
    return {key: (sum(terms), -terms[1], -terms[2], -terms[3]) for key, terms in table.items()}


@pytest.mark.parametrize("high, low, tree", [(HIGH, LOW, TREE), (turned(HIGH), turned(LOW), turned(TREE))])
def test_worst_vector_of_each_figure(tmp_path, high, low, tree):
    log = run(tmp_path, stand_in_xor3(high, low, tree) + stand_in_drivers())
    values = cold.read_figures(log, cold.figures())
    hand = expected(high, low, tree)
    for figure in cold.figures():
        if figure.endswith("_pct"):
            assert values[figure] == pytest.approx(hand[figure], rel=0, abs=1e-3), figure
        elif figure.endswith("_tree_v"):
            assert values[figure] == pytest.approx(hand[figure] * 1.08, rel=0, abs=1e-5), figure
    # the root copy loses what its drivers' X and XB lack, so a swap of the two copies shows
    assert hand["xor_x_pct"] > hand["buf_x_pct"] + 1 and hand["xor_tree_v"] < hand["buf_tree_v"] - 0.01
    # the worst vector of each figure stands clear of the next, so a wrong pick shows
    for figure, values in walk(high, low, tree).items():
        ranked = sorted(set(values), reverse=not figure.endswith("_tree_v"))
        assert abs(ranked[0] - ranked[1]) >= 0.004 * (100 if figure.endswith("_pct") else 1), figure


def test_the_two_sets_turn_the_worst_vector_over():
    first, second = walk(HIGH, LOW, TREE), walk(turned(HIGH), turned(LOW), turned(TREE))
    for figure in first:
        assert worst_window(first[figure], figure) != worst_window(second[figure], figure), figure


@pytest.mark.parametrize("short, past", [(0.101, True), (0.099, False)])
def test_just_past_and_within_the_band_either_way(tmp_path, short, past):
    flat = {"x": (short, 0, 0, 0), "xb": (0.001, 0, 0, 0)}
    other = {"x": (0.001, 0, 0, 0), "xb": (short, 0, 0, 0)}
    # X short of VDD when high and XB off VSS when low
    values = cold.read_figures(run(tmp_path, stand_in_xor3(flat, other, TREE) + stand_in_drivers()), cold.figures())
    limit = next(row["max"] for row in config()["spec"] if row["name"] == cold.row(CELL, "buf_x_pct"))
    assert (values["buf_x_pct"] > limit) == past and (values["buf_xb_pct"] > limit) == past
    assert values["buf_x_pct"] == pytest.approx(100 * short, rel=0, abs=1e-3)
    assert values["buf_xb_pct"] == pytest.approx(100 * short, rel=0, abs=1e-3)


def test_an_output_of_the_wrong_sense_reads_near_the_whole_supply(tmp_path):
    log = run(tmp_path, stand_in_xor3(HIGH, LOW, TREE, inverted=True) + stand_in_drivers())
    values = cold.read_figures(log, cold.figures())
    hand = expected(HIGH, LOW, TREE, inverted=True)
    assert values["buf_x_pct"] == pytest.approx(hand["buf_x_pct"], rel=0, abs=1e-3)
    assert values["buf_x_pct"] > 85


@pytest.mark.parametrize("temp, vdd", [(-40, 1.08), (27, 1.2)])
def test_temperature_and_supply_are_those_of_the_run(tmp_path, temp, vdd):
    values = cold.read_figures(run(tmp_path, stand_in_xor3(HIGH, LOW, TREE) + stand_in_drivers(), temp, vdd),
                               cold.figures())
    assert values["temp_c"] == pytest.approx(temp, rel=0, abs=1e-9)
    assert values["supply_v"] == pytest.approx(vdd, rel=0, abs=1e-9)
    hand = expected(HIGH, LOW, TREE)
    assert values["buf_xb_pct"] == pytest.approx(hand["buf_xb_pct"], rel=0, abs=1e-3)
    assert values["buf_tree_v"] == pytest.approx(hand["buf_tree_v"] * vdd, rel=0, abs=1e-5)


def test_a_cell_without_the_tree_nodes_fails_its_figures(tmp_path):
    log = run(tmp_path, stand_in_xor3(HIGH, LOW, TREE, tree_nodes=False) + stand_in_drivers())
    assert "no such vector as v(xdut_buf.qb)" in log
    assert re.search(r"(?m)^buf_tree_v\s+=\s+failed$", log) and re.search(r"(?m)^xor_tree_v\s+=\s+failed$", log)
    with pytest.raises(cold.BenchError, match="buf_tree_v"):
        cold.read_figures(log, cold.figures())
    values = cold.read_figures(log, ["buf_x_pct", "temp_c"])
    assert values["temp_c"] == -40


# the printed figures

def printed(values):
    return "\n".join(f"{name:<20}=  {value}" for name, value in values) + "\n"


def test_printed_figures_are_read():
    text = "Note: no compatibility mode\n" + printed([(name, "1.250000e+00") for name in cold.figures()])
    assert cold.read_figures(text, cold.figures()) == {name: 1.25 for name in cold.figures()}


@pytest.mark.parametrize("values, message", [
    ([("buf_x_pct", "1.0")], "no value of buf_xb_pct"),
    ([(name, "failed" if name == "xor_tree_v" else "1.0") for name in cold.figures()], "xor_tree_v is 'failed'"),
    ([(name, "nan" if name == "temp_c" else "1.0") for name in cold.figures()], "temp_c is 'nan'"),
    ([(name, "1.0") for name in cold.figures()] + [("supply_v", "1.08")], "supply_v is printed twice"),
])
def test_missing_or_garbled_figures_fail(values, message):
    with pytest.raises(cold.BenchError, match=message):
        cold.read_figures(printed(values), cold.figures())


# the CPL schematic at the cold point, against a lone cell from ideal sources

def driven_cell(cell, kit):
    """The bench's first-level copy written again by hand: each input pair from frill_buf_1 and frill_inv_1 on
    ideal ramps along the bench's walk, X and XB into C and CB of one more cell, q and qb written out."""
    lines = [f"{cell} from its block drivers", f".lib {kit.ngspice / 'models' / spice.MODELS} mos_ss",
             f".temp {cold.TEMP}"]
    for name in (cell, "frill_buf_1", "frill_inv_1"):
        for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("m"):
                lines.append("X" + line)
            elif words and not line.startswith("*"):
                lines.append(line)
    lines.append(f"vdd vdd 0 {cold.VDD}")
    for index, pin in enumerate(("a", "b", "c")):
        points = [(0.0, cold.VDD * cold.VECTORS[0][index])]
        for window in range(1, len(cold.VECTORS)):
            before, after = cold.VECTORS[window - 1][index], cold.VECTORS[window][index]
            if before != after:
                start = 5.0 * window
                points += [(start, cold.VDD * before), (start + cold.RAMP, cold.VDD * after)]
        lines += [f"v{pin} in_{pin} 0 {spice.pwl(points)}",
                  f"xbuf_{pin} in_{pin} {pin} vdd 0 frill_buf_1", f"xinv_{pin} in_{pin} {pin}b vdd 0 frill_inv_1"]
    lines += [f"vhi hi 0 {cold.VDD}",
              f"xdut a ab b bb c cb x xb vdd 0 {cell}",
              f"xload 0 hi 0 hi x xb xl xbl vdd 0 {cell}", ".control", "set num_threads=1",
              "tran 5p 45n 0 5p", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(xdut.q) v(xdut.qb)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def test_cpl_tree_node_agrees_with_a_second_deck(tmp_path):
    corner, kit = spice.corner(cold.CORNER)
    figures = cold.plain(CPL, tmp_path / "bench")
    assert figures["temp_c"] == -40 and figures["supply_v"] == 1.08
    folder = spice.run("driven", tmp_path / "driven", driven_cell(CPL, kit), kit)
    waves = spice.read_waves("driven", folder / "waves.txt", ["v(xdut.q)", "v(xdut.qb)"], 45e-9)
    levels = []
    for window, vector in enumerate(cold.VECTORS):
        node = "q" if sum(vector) % 2 else "qb"
        levels.append(waves.at(f"v(xdut.{node})", 5e-9 * (window + 1)))
    # the same circuit as the bench's first-level copy, so the two agree closely; a swapped node reads near 0 V
    assert figures["buf_tree_v"] == pytest.approx(min(levels), rel=0.01, abs=0)
    # the root copy's inputs come from cells that stall at this corner, so its tree sits no higher
    assert 0.3 < figures["xor_tree_v"] <= figures["buf_tree_v"] * 1.01
