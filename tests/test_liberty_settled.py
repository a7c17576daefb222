# frill_xor3_cpl_1 timing tables against ngspice edges that start from a settled cell

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from frill import liberty, logic, rules, spice
from test_char_spice import ports

ROOT = rules.ROOT
CELL = "frill_xor3_cpl_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
KIT, CORNERS = spice.corners()
PAIRS = (("A", "AB"), ("B", "BB"), ("C", "CB"))
INPUTS = [pin for pair in PAIRS for pin in pair]
OUTPUTS = ("X", "XB")
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# grid points of the tables: 20% to 80% input slew (ns), load on each output (pF)
POINTS = ((1.0, 0.001), (0.02, 0.001), (0.16, 0.012))
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# every input is held from t=0, so the operating point is the state before the edge
EDGE_NS = 0.2
SETTLE_NS = 3.0
MAX_STEP_NS = 0.005
BAND = 0.10   # of VDD, at both ends of the run


def levels(bits):
    """Pin values for one bit per pair (the true rail's value)."""
    return {pin: bit if rail == 0 else 1 - bit for pair, bit in zip(PAIRS, bits) for rail, pin in enumerate(pair)}


def edges():
    """(pair, before, after) for both edges of every pair in every state of the other two."""
    found = []
    for own, pair in enumerate(PAIRS):
        sides = [index for index in range(len(PAIRS)) if index != own]
        for state in range(2 ** len(sides)):
            bits = [0] * len(PAIRS)
            for shift, side in enumerate(sides):
                bits[side] = state >> shift & 1
            for up in (1, 0):
                before, after = list(bits), list(bits)
                before[own], after[own] = 1 - up, up
                found.append((pair, levels(before), levels(after)))
    return found


def functions(cell):
    return {output: logic.parse(cell.find("pin", output).attributes["function"].strip('"'), INPUTS,
                                f"{CELL} {output}") for output in OUTPUTS}


def deck(kit, corner, slew, load, trees):
    """The deck and the .meas names it prints, as {name: [(related, output, kind)]} and {name: (output, volts)}."""
    vdd, ramp = corner.vdd, slew / (UPPER - LOWER)
    settled = EDGE_NS + ramp + SETTLE_NS
    step = min(MAX_STEP_NS, ramp / 10)
    models = kit.ngspice / "models" / spice.MODELS
    order = ports(CELL)
    lines = [f"* {CELL} edges from settled states at {corner.name}, {slew:g} ns, {load * 1e3:g} fF",
             f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".include {NETLIST}"]
    measures, timing, rails = [], {}, {}
    for number, (pair, before, after) in enumerate(edges()):
        lines += ["", f"vvdd_{number} vdd_{number} 0 {vdd:g}"]
        for pin in INPUTS:
            if before[pin] == after[pin]:
                lines.append(f"v{pin}_{number} {pin}_{number} 0 {vdd * before[pin]:g}".lower())
            else:
                wave = spice.pwl([(0, vdd * before[pin]), (EDGE_NS, vdd * before[pin]),
                                  (EDGE_NS + ramp, vdd * after[pin])])
                lines.append(f"v{pin}_{number} {pin}_{number} 0 {wave}".lower())
        connect = {port: f"{port}_{number}".lower() for port in INPUTS + list(OUTPUTS)}
        connect.update(VDD=f"vdd_{number}", VSS="0")
        lines.append(f"xcell_{number} {' '.join(connect[port] for port in order)} {CELL}")
        lines += [f"c{output}_{number} {output}_{number} 0 {load:g}p".lower() for output in OUTPUTS]

        start, end = cell_levels(trees, before), cell_levels(trees, after)
        for output in OUTPUTS:
            node = connect[output]
            assert start[output] != end[output], f"{output} does not switch on {pair} from {before}"
            way = "rise" if end[output] else "fall"
            for pin in pair:
                name = f"d_{number}_{pin}_{output}".lower()
                measures.append(f"meas tran {name} trig v({connect[pin]}) val={MIDDLE * vdd:g} "
                                f"{'rise' if after[pin] else 'fall'}=1 targ v({node}) val={MIDDLE * vdd:g} {way}=last")
                timing[name] = [(pin, output, f"cell_{way}")]
            first, last = (LOWER, UPPER) if end[output] else (UPPER, LOWER)
            name = f"t_{number}_{output}".lower()
            measures.append(f"meas tran {name} trig v({node}) val={first * vdd:g} {way}=last "
                            f"targ v({node}) val={last * vdd:g} {way}=last")
            timing[name] = [(pin, output, f"{way}_transition") for pin in pair]
            for prefix, moment, level in (("s", EDGE_NS, start[output]), ("e", settled, end[output])):
                name = f"{prefix}_{number}_{output}".lower()
                measures.append(f"meas tran {name} find v({node}) at={moment:.6g}n")
                rails[name] = (output, vdd * level)

    # ngspice finds no value at the very end of the run, so the run goes on a little past the end check
    lines += ["", ".control", "set num_threads=1", f"tran {step:.4g}n {settled + 0.1:.6g}n 0 {step:.4g}n", *measures,
              ".endc", ".end", ""]
    return "\n".join(lines), timing, rails


def cell_levels(trees, values):
    return {output: logic.evaluate(tree, values) for output, tree in trees.items()}


def run(kit, folder, deck_text):
    """The batch log of one deck, run single-threaded with the kit's .spiceinit in its own folder."""
    folder.mkdir(parents=True)
    shutil.copy(kit.init, folder / ".spiceinit")
    (folder / "edges.sp").write_text(deck_text)
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.txt").write_text(log)
    assert done.returncode == 0, f"ngspice exit status {done.returncode}\n{log[-2000:]}"
    failures = [match[0].strip() for match in spice.FAILURES.finditer(log)]
    assert not failures, f"ngspice failed, see {folder / 'ngspice.txt'}:\n" + "\n".join(failures[:12])
    return log


def results(log, names):
    """The value of every named .meas result in an ngspice log; a missing or garbled one fails."""
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    missing = [name for name in names if name not in printed]
    assert not missing, f"no .meas result {' '.join(missing[:12])} ({len(missing)} in all)"
    found, garbled = {}, []
    for name in names:
        try:
            found[name] = float(printed[name])
        except ValueError:
            garbled.append(f"{name} = {printed[name]}")
            continue
        if not math.isfinite(found[name]):
            garbled.append(f"{name} = {printed[name]}")
    assert not garbled, f"cannot read .meas results: {', '.join(garbled)}"
    return found


def slowest(figures):
    """The largest figure of each arc over its side states, from (arc, figure) pairs."""
    found = {}
    for arc, figure in figures:
        found[arc] = max(found.get(arc, figure), figure)
    return found


def excess(table, simulated):
    """ps by which a table value lies off the ngspice figure beyond 5% of it or 2 ps, whichever is larger."""
    return max(abs(table - simulated) - max(0.05 * abs(simulated), 2.0), 0.0)


def stated(cell, output, related, kind, slew, load):
    """The table value (ps) of one arc at a grid point; a missing arc, table or grid point fails."""
    arcs = [group for group in cell.find("pin", output).all("timing") if group.attributes.get("related_pin") == related]
    assert len(arcs) == 1, f"{cell.args[0]} {output}: {len(arcs)} timing groups from {related}"
    tables = arcs[0].all(kind)
    assert len(tables) == 1, f"{cell.args[0]} {output} from {related}: {len(tables)} {kind} tables"
    slews, loads, rows = tables[0].table()
    row = [index for index, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-6)]
    column = [index for index, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
    assert row and column, f"{cell.args[0]} {output} from {related} {kind}: no grid point {slew:g} ns, {load:g} pF"
    return rows[row[0]][column[0]] * 1e3


def simulate(kit, folder, corner, slew, load, trees):
    """{(related, output, kind): ps} of the slowest side state at one table point."""
    text, timing, rails = deck(kit, corner, slew, load, trees)
    log = run(kit, folder, text)
    found = results(log, [*timing, *rails])

    unsettled = [f"{name} ({output}) {found[name]:.3f} V against {volts:g} V" for name, (output, volts) in rails.items()
                 if abs(found[name] - volts) > BAND * corner.vdd]
    assert not unsettled, f"outputs off their rail at the edge or the end of the run: {', '.join(unsettled)}"

    return slowest([(arc, found[name] * 1e12) for name, arcs in timing.items() for arc in arcs])


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_tables_match_settled_edges(tmp_path, corner):
    library = liberty.read(ROOT / "lib" / f"frill_{corner.name}.lib")
    cell = library.find("cell", CELL)
    trees = functions(cell)
    kit = spice.kit(KIT, [corner])
    # the three points run side by side, each ngspice single-threaded in its own folder
    with ThreadPoolExecutor(max_workers=min(len(POINTS), os.cpu_count() or 1)) as pool:
        runs = [pool.submit(simulate, kit, tmp_path / f"s{round(slew * 1000):04d}_l{round(load * 1e4):04d}",
                            corner, slew, load, trees) for slew, load in POINTS]
        found = [run.result() for run in runs]
    misses = []
    for (slew, load), worst in zip(POINTS, found):
        for related in INPUTS:
            for output in OUTPUTS:
                for kind in KINDS:
                    arc = (related, output, kind)
                    assert arc in worst, f"no ngspice figure for {output} {kind} from {related}"
                    table = stated(cell, output, related, kind, slew, load)
                    over = excess(table, worst[arc])
                    if over > 0:
                        side = "optimistic" if table < worst[arc] else "pessimistic"
                        misses.append(f"{related}->{output} {kind:<15} {corner.name} {slew * 1e3:4.0f} ps {load * 1e3:2.0f} fF"
                                      f": table {table:6.1f} ps, ngspice {worst[arc]:6.1f} ps, "
                                      f"excess {over:5.1f} ps ({side})")
    assert not misses, f"{len(misses)} table values off ngspice from a settled cell:\n" + "\n".join(misses)


# the measurement without ngspice

def test_slowest_keeps_the_larger_in_either_order():
    arc, other = ("B", "XB", "cell_rise"), ("A", "X", "cell_fall")
    assert slowest([(arc, 160.5), (arc, 208.0), (other, 90.0)]) == {arc: 208.0, other: 90.0}
    assert slowest([(arc, 208.0), (arc, 160.5), (other, 90.0)]) == {arc: 208.0, other: 90.0}


def test_tolerance_is_five_percent_or_two_picoseconds():
    assert excess(104.9, 100.0) == 0 and excess(95.1, 100.0) == 0
    assert excess(105.1, 100.0) > 0 and excess(94.9, 100.0) > 0
    assert excess(21.9, 20.0) == 0 and excess(18.1, 20.0) == 0
    assert excess(22.1, 20.0) > 0 and excess(17.9, 20.0) > 0


def test_missing_or_garbled_result_fails():
    log = "d_0_a_x             =  1.234e-10 targ=  3.2e-10 trig=  2.0e-10\ne_0_x               =  1.19e+00\n"
    assert results(log, ["d_0_a_x", "e_0_x"]) == {"d_0_a_x": 1.234e-10, "e_0_x": 1.19}
    with pytest.raises(AssertionError, match="no .meas result t_0_x"):
        results(log, ["d_0_a_x", "t_0_x"])
    with pytest.raises(AssertionError, match="cannot read"):
        results(log.replace("1.19e+00", "1.1.9e+00"), ["e_0_x"])
    with pytest.raises(AssertionError, match="cannot read"):
        results(log.replace("1.19e+00", "nan"), ["e_0_x"])


def test_missing_arc_or_grid_point_fails():
    table = {"index_1": ["0.02, 1"], "index_2": ["0.001, 0.012"], "values": ["0.1, 0.2", "0.3, 0.4"]}
    timing = liberty.Group("timing", [], {"related_pin": "A"}, [liberty.Group("cell_rise", ["delay_template"], table)])
    cell = liberty.Group("cell", [CELL], {}, [liberty.Group("pin", ["X"], {}, [timing])])
    assert stated(cell, "X", "A", "cell_rise", 1.0, 0.012) == pytest.approx(400.0, rel=1e-9, abs=0)
    with pytest.raises(AssertionError, match="0 timing groups from B"):
        stated(cell, "X", "B", "cell_rise", 1.0, 0.012)
    with pytest.raises(AssertionError, match="0 cell_fall tables"):
        stated(cell, "X", "A", "cell_fall", 1.0, 0.012)
    with pytest.raises(AssertionError, match="no grid point"):
        stated(cell, "X", "A", "cell_rise", 0.16, 0.012)
