# Sizing study of the XOR3 families: failures, limits, choice and independent checks of its figures

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from frill import spice
from sizing import __main__ as command
from sizing import bench, study
from sizing.bench import EDGES, PERIOD, RAMP, Arc, Result, Run, Settle, StudyError
from sizing.family import COLD, COLD_LOADS, COLD_PERIOD, CPL, DCVSPGB, FAMILIES, size

KIT, CORNERS = bench.corners()
TT = study.typical(CORNERS)
DOC = bench.ROOT / "doc" / "sizing.md"


def dcvspgb(passes, keeper, buffer):
    return size("dcvspgb", {"pass": passes, "keeper": keeper, "buffer_n": buffer})


def cpl(passes, inverter_n, inverter_p):
    return size("cpl", {"pass": passes, "inverter_n": inverter_n, "inverter_p": inverter_p})


def fake_kit(tmp_path, sections=("mos_tt", "mos_ss"), models=True):
    """A kit folder with the real .spiceinit and a models file holding only empty sections."""
    real = bench.kit(KIT, CORNERS)
    ngspice = tmp_path / "pdk" / KIT / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    shutil.copy(real.init, ngspice / ".spiceinit")
    if models:
        text = "".join(f".LIB {section}\n.ENDL {section}\n" for section in sections)
        (ngspice / "models" / spice.MODELS).write_text(text)
    return tmp_path / "pdk"


# model files

def test_missing_model_file_stops_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, models=False)))
    out = tmp_path / "sizing.md"
    assert command.main(["--jobs", "1", "--out", str(out), "--build", str(tmp_path / "build")]) == 1
    assert "cornerMOSlv.lib: missing from the kit ihp-sg13g2" in capsys.readouterr().err
    assert not out.exists()


def test_missing_corner_section(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, sections=("mos_tt",))))
    with pytest.raises(StudyError, match="no section mos_ss for the corner ss_1p08V_125C"):
        bench.kit(KIT, CORNERS)


def test_unknown_kit():
    with pytest.raises(StudyError, match="missing from the kit nokit"):
        bench.kit("nokit", CORNERS)


def test_ngspice_error_names_the_run(tmp_path, monkeypatch):
    # the fake kit has empty model sections and no OSDI libraries, so ngspice fails
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    kit = bench.kit(KIT, CORNERS)
    run = Run(dcvspgb(300, 150, 250), TT, 10)
    with pytest.raises(StudyError, match=f"run {run.name}: ngspice failed"):
        bench.simulate(run, bench.Cell(DCVSPGB), kit, tmp_path / "build")


# ngspice output

def test_no_convergence_in_the_log():
    with pytest.raises(StudyError, match="run sizing_no_convergence: ngspice failed .*[Tt]imestep too small"):
        bench.check_log("sizing_no_convergence", CASES / "sizing_no_convergence.txt", 0)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: * bench\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    bench.check_log("clean", log, 0)
    with pytest.raises(StudyError, match="exit status 1"):
        bench.check_log("clean", log, 1)


def test_garbled_output():
    with pytest.raises(StudyError, match=r"run garbled: .*sizing_garbled.txt:5: cannot read"):
        bench.read_waves("garbled", CASES / "sizing_garbled.txt")


def test_truncated_output():
    with pytest.raises(StudyError, match=r"run truncated: .*stops at 0.030 ns of 50 ns"):
        bench.read_waves("truncated", CASES / "sizing_truncated.txt")


def test_missing_and_empty_output(tmp_path):
    with pytest.raises(StudyError, match="run missing: no ngspice output"):
        bench.read_waves("missing", tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text("")
    with pytest.raises(StudyError, match="run empty: empty ngspice output"):
        bench.read_waves("empty", tmp_path / "waves.txt")


# synthetic waveforms for the limits

def ideal_waves(run, settle=None, tree=None):
    """Inputs as the bench drives them and outputs switching 100 ps after each edge.

    settle = (output, edge number, fraction of VDD) moves where that output ends after that edge.
    tree = {(net, edge number): fraction of VDD} moves where a tree net ends after that edge. Tree nets
    that should be high end at 0.6 VDD otherwise.
    """
    family, edges = FAMILIES[run.size.family], run.edges
    vdd, points = run.corner.vdd, {}
    state_levels = []
    for number, state in enumerate([0] + [edge.after for edge in edges]):
        levels = {"v(x)": vdd * bench.parity(state), "v(xb)": vdd * (1 - bench.parity(state))}
        if settle and settle[1] == number - 1:
            levels[f"v({settle[0].lower()})"] = vdd * settle[2]
        for net, bits, odd in family.tree:
            high = bench.parity(state & bits) == odd
            levels[f"v(xcell.{net})"] = vdd * (tree or {}).get((net, number - 1), 0.6 if high else 0.0)
        state_levels.append(levels)

    def inputs(state):
        values = {}
        for bit, name in enumerate(bench.INPUTS):
            high = state >> bit & 1
            values[f"v(in_{name.lower()})"] = vdd * (1 - high)
            values[f"v(in_{name.lower()}b)"] = vdd * high
        return values

    def sample(time, state, levels):
        points[time] = dict(inputs(state), **levels, **{"i(vdd)": -1e-5})

    sample(0, 0, state_levels[0])
    for number, edge in enumerate(edges):
        before, after = state_levels[number], state_levels[number + 1]
        sample(edge.start, edge.before, before)
        sample(edge.start + RAMP, edge.after, before)
        sample(edge.start + 100, edge.after, before)
        sample(edge.start + 120, edge.after, after)
    sample(run.stop, edges[-1].after, state_levels[-1])
    times = sorted(points)
    columns = {vector: [points[time][vector] for time in times] for vector in bench.vectors(family)}
    return bench.Waves("ideal", [time * 1e-12 for time in times], columns)


def high_edge():
    return next(number for number, edge in enumerate(EDGES) if bench.parity(edge.after))


@pytest.mark.parametrize("output, level, legal", [
    ("X", 0.89, False),   # 1% outside the band under VDD
    ("X", 0.91, True),
    ("XB", 0.11, False),  # 1% outside the band over ground
    ("XB", 0.09, True),
])
def test_settle_band(output, level, legal):
    run = Run(dcvspgb(300, 150, 250), TT, 10)
    result = bench.measure(run, ideal_waves(run, (output, high_edge(), level)))
    assert result.legal is legal
    assert result.worst_settle.output == output
    assert result.worst_settle.error == pytest.approx(1 - level if output == "X" else level)
    if legal:
        assert len(result.arcs) == 2 * len(EDGES)


def test_slewing_output_is_flagged():
    run = Run(dcvspgb(300, 150, 250), TT, 10)
    number = high_edge()
    waves = ideal_waves(run, ("X", number, 0.89))
    # X still on its way up at the end of the step: half way 120 ps after the edge, 0.89 VDD at its end
    index = waves.time.index((EDGES[number].start + 120) * 1e-12)
    waves.columns["v(x)"][index] = 0.5 * TT.vdd
    result = bench.measure(run, waves)
    assert not result.legal and result.worst_settle.moving
    assert not bench.measure(run, ideal_waves(run, ("X", number, 0.89))).worst_settle.moving


def test_ideal_delay_and_energy():
    run = Run(dcvspgb(300, 150, 250), TT, 10)
    result = bench.measure(run, ideal_waves(run))
    # the ramp crosses half way 25 ps in, the output 110 ps in
    # in ps and fJ, because approx allows 1e-12 absolute
    assert result.delay() * 1e12 == pytest.approx(85, abs=0.01)
    assert result.energy * 1e15 == pytest.approx(TT.vdd * 1e-5 * PERIOD * 1e3, rel=1e-3)


# picking a worst and a least

def fake_result(run, delays, errors=(0.0,)):
    edge = EDGES[0]
    settles = [Settle(0, "X", error) for error in errors]
    arcs = [Arc(edge, "X", True, delay * 1e-12, 1e-14) for delay in delays]
    return Result(run, settles, arcs)


def fake_entry(size, area, delay, error=0.0):
    entry = study.Entry(size, area)
    for corner in CORNERS:
        for load in study.LOADS:
            entry.results[corner.name, load] = fake_result(Run(size, corner, load), [delay], [error])
    return entry


@pytest.mark.parametrize("delays", [(100, 120), (120, 100)])
def test_worst_delay_in_both_orders(delays):
    assert fake_result(None, delays).delay() * 1e12 == pytest.approx(120, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_settle_in_both_orders(errors):
    result = fake_result(None, [100], errors)
    assert result.worst_settle.error == 0.2 and not result.legal


@pytest.mark.parametrize("reverse", [False, True])
def test_least_area_in_both_orders(reverse):
    entries = [fake_entry(dcvspgb(300, 150, 250), 5.0, 105), fake_entry(dcvspgb(400, 150, 250), 6.0, 100)]
    chosen, fastest = study.choose(entries[::-1] if reverse else entries, TT.name)
    assert chosen.area == 5.0 and fastest * 1e12 == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("delay, chosen_area", [(111, 9.0), (109, 5.0)])
def test_delay_margin(delay, chosen_area):
    entries = [fake_entry(dcvspgb(1000, 150, 250), 9.0, 100), fake_entry(dcvspgb(300, 150, 250), 5.0, delay)]
    assert study.choose(entries, TT.name)[0].area == chosen_area


def test_illegal_sizes_are_not_chosen():
    entries = [fake_entry(dcvspgb(300, 150, 250), 5.0, 90, error=0.11), fake_entry(dcvspgb(400, 150, 250), 6.0, 100)]
    assert study.choose(entries, TT.name)[0].area == 6.0


def test_every_size_illegal_fails():
    entries = [fake_entry(dcvspgb(300, 150, 250), 5.0, 100, error=0.11),
               fake_entry(dcvspgb(400, 150, 250), 6.0, 100, error=0.5)]
    with pytest.raises(StudyError, match="every one of the 2 sizes is illegal"):
        study.choose(entries, TT.name)


def test_one_illegal_corner_makes_the_size_illegal():
    entry = fake_entry(dcvspgb(300, 150, 250), 5.0, 100)
    entry.results[CORNERS[-1].name, study.LOADS[-1]] = fake_result(None, [100], [0.11])
    assert not entry.legal


def test_walk_takes_every_edge_once():
    assert len(EDGES) == 24
    assert {(edge.input, edge.before) for edge in EDGES} == {(bit, state) for bit in range(3) for state in range(8)}
    assert EDGES[0].before == 0 and EDGES[-1].after == 0


# the chosen size against an independent deck and a hand calculation

def section(family):
    assert DOC.is_file(), f"{DOC} is missing, so the chosen size cannot be checked"
    found = study.sections(DOC.read_text())
    assert family.cell in found, f"{DOC} has no section for {family.cell}"
    return found[family.cell]


def chosen_size(family):
    text = section(family)
    widths = {}
    for group, (label, _) in family.labels.items():
        match = re.search(rf"^\| {label} \|[^|]*\|[^|]*\| ([0-9.]+) \|", text, re.M)
        assert match, f"{DOC} has no chosen width for the {label} of {family.cell}"
        widths[group] = round(float(match[1]) * 1000)
    found = size(family.name, {group: widths[group] for group in family.sweep})
    assert {group: found.width(group) for group in family.groups} == widths
    return found, text


def recorded(text, corner, load):
    part = text[text.index("## Chosen size"):]
    part = part[:part.index("\n## ", 1)]
    match = re.search(rf"^\| {corner} \| {load} \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$", part, re.M)
    assert match, f"{DOC} has no figures for {corner} at {load} fF"
    return [float(value) for value in match.groups()]


def check_deck(tmp_path, kit, deck, folder, corner, parameters, names):
    """Figures of a hand-written check deck from tests/cases, run in plain ngspice with the given .params."""
    folder = tmp_path / folder
    folder.mkdir()
    shutil.copy(CASES / deck, folder)
    shutil.copy(kit.init, folder)
    (folder / "params.sp").write_text(f".lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n"
                                      f".param supply={corner.vdd:g} {parameters}\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    missing = [name for name in names if name not in found]
    assert not missing, f"the check deck measured no {missing[0]}"
    return {name: float(found[name]) for name in names}


def independent(tmp_path, kit, size, corner, load):
    return check_deck(tmp_path, kit, "sizing_check.sp", f"check_{load}f", corner,
                      f"wpass={size.width('pass')}n wkeep={size.width('keeper')}n wbn={size.width('buffer_n')}n "
                      f"wbp={size.width('buffer_p')}n load={load}f",
                      ("x_rise", "xb_fall", "x_fall", "xb_rise", "charge_rise", "charge_fall"))


def arc(result, rising_input, output):
    before = 0 if rising_input else 1
    edge = next(edge for edge in EDGES if edge.input == 0 and edge.before == before and edge.after == 1 - before)
    return next(arc for arc in result.arcs if arc.edge == edge and arc.output == output)


def test_chosen_size_against_independent_deck(tmp_path):
    size, text = chosen_size(DCVSPGB)
    kit, cell = bench.kit(KIT, CORNERS), bench.Cell(DCVSPGB)
    results = {load: bench.simulate(Run(size, TT, load), cell, kit, tmp_path / "build") for load in study.LOADS}

    # the committed figures are this simulation's
    small = results[study.LOADS[0]]
    delay, rise, fall, energy = recorded(text, TT.name, study.LOADS[0])
    assert small.legal
    assert small.delay() * 1e12 == pytest.approx(delay, abs=0.1)
    assert small.delay(True) * 1e12 == pytest.approx(rise, abs=0.1)
    assert small.delay(False) * 1e12 == pytest.approx(fall, abs=0.1)
    assert small.energy * 1e15 == pytest.approx(energy, abs=0.01)

    tolerance = {"delay": 0.02, "energy": 0.03}
    swings = []
    for load, result in results.items():
        check = independent(tmp_path, kit, size, TT, load)
        for name, rising, output in (("x_rise", True, "X"), ("xb_fall", True, "XB"), ("x_fall", False, "X"),
                                     ("xb_rise", False, "XB")):
            found = arc(result, rising, output)
            assert found.rising == name.endswith("rise")
            assert found.delay * 1e12 == pytest.approx(check[name] * 1e12, rel=tolerance["delay"]), \
                f"{name} at {load} fF"
        assert arc(result, True, "X").energy * 1e15 == pytest.approx(-TT.vdd * check["charge_rise"] * 1e15,
                                                                     rel=tolerance["energy"])
        assert arc(result, False, "X").energy * 1e15 == pytest.approx(-TT.vdd * check["charge_fall"] * 1e15,
                                                                      rel=tolerance["energy"])
        swings.append(max(abs(check["x_rise"] - check["x_fall"]), abs(check["xb_rise"] - check["xb_fall"]))
                      / max(check["x_rise"], check["x_fall"], check["xb_rise"], check["xb_fall"]))

    # a swapped edge must move some delay by more than the tolerance, or this check cannot see it
    assert max(swings) > 2 * tolerance["delay"]

    # by hand: one of X and XB charges from the supply on every edge, so 40 fF more load costs 40 fF * VDD^2
    extra = (results[study.LOADS[1]].energy - results[study.LOADS[0]].energy)
    hand = (study.LOADS[1] - study.LOADS[0]) * 1e-15 * TT.vdd ** 2
    assert extra * 1e15 == pytest.approx(hand * 1e15, rel=0.03)


SCHEMATIC_GROUPS = {
    "dcvspgb": {"pass": [f"MT{n}" for n in range(1, 9)], "keeper": ["MK1", "MK2"], "buffer_n": ["MNX", "MNXB"],
                "buffer_p": ["MPX", "MPXB"]},
    "cpl": {"pass": [f"MT{n}" for n in range(1, 9)], "inverter_n": ["MNX", "MNXB"], "inverter_p": ["MPX", "MPXB"]},
}


def test_schematic_holds_the_chosen_size():
    # the widths written into the CDL by hand are the study's choice
    from frill.layout import cdl
    found, _ = chosen_size(DCVSPGB)
    schematic = cdl.read(bench.ROOT / "cells" / "frill_xor3_dcvspgb_1.cdl")
    for group, names in SCHEMATIC_GROUPS["dcvspgb"].items():
        for name in names:
            assert round(schematic.device(name).w * 1000) == found.width(group), name


# R5: the true rail late by the skew of the block's input pairs

def ramp_starts(text, rail):
    """Start times (ps) of each ramp of a PWL source in the deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"vin_{rail} "))
    points = [(float(time), float(volts)) for time, volts in re.findall(r"([-0-9.e]+)p ([-0-9.e]+)", line)]
    return [start for (start, before), (_, after) in zip(points, points[1:]) if before != after]


@pytest.mark.parametrize("late", [(13.5, 24.0), (24.0, 13.5)])
def test_true_rail_late_by_its_own_edge(late):
    size = dcvspgb(400, 300, 300)
    text = bench.sources(Run(size, TT, 10, late))
    on_time = bench.sources(Run(size, TT, 10))
    for bit, name in enumerate(bench.INPUTS):
        edges = [edge for edge in EDGES if edge.input == bit]
        expected = [edge.start + (late[0] if edge.rising else late[1]) for edge in edges]
        assert ramp_starts(text, name.lower()) == pytest.approx(expected)
        assert ramp_starts(text, name.lower() + "b") == ramp_starts(on_time, name.lower() + "b")


def test_skew_comes_from_the_committed_liberty():
    from frill import liberty
    from frill.views.datasheet import skew
    found = study.true_rail_late(CORNERS)
    for corner in CORNERS:
        rising, falling = skew(liberty.read(bench.ROOT / "lib" / f"frill_{corner.name}.lib"))
        assert found[corner.name] == (round(rising, 1), round(falling, 1))
        assert all(value > 0 for value in found[corner.name])


def test_missing_and_garbled_liberty_stop_the_skew(tmp_path):
    with pytest.raises(StudyError, match="cannot read the skew"):
        study.true_rail_late(CORNERS, tmp_path)
    for corner in CORNERS:
        (tmp_path / f"frill_{corner.name}.lib").write_text("library (frill) { cell (frill_inv_1) {\n")
    with pytest.raises(StudyError, match="cannot read the skew"):
        study.true_rail_late(CORNERS, tmp_path)


@pytest.mark.parametrize("figures", [(-5.0, 20.0), (20.0, -5.0)])
def test_true_rail_early_stops_the_skew(monkeypatch, figures):
    monkeypatch.setattr(study, "skew", lambda library: figures)
    with pytest.raises(StudyError, match="not the late one"):
        study.true_rail_late(CORNERS)


# families

def test_default_family_is_dcvspgb(tmp_path, monkeypatch):
    seen = []

    def stop(family):
        seen.append(family)
        raise StudyError("stopped before the sweep")

    monkeypatch.setattr(study, "sizes", stop)
    arguments = ["--jobs", "1", "--out", str(tmp_path / "sizing.md"), "--build", str(tmp_path / "build")]
    assert command.main(arguments) == 1
    assert command.main(["--family", "cpl"] + arguments) == 1
    assert seen == [DCVSPGB, CPL]
    assert not (tmp_path / "sizing.md").exists()


@pytest.mark.parametrize("name", ["nokit", "CPL", "", "cpl "])
def test_unknown_family_fails(tmp_path, capsys, name):
    out = tmp_path / "sizing.md"
    with pytest.raises(SystemExit) as stop:
        command.main(["--family", name, "--out", str(out), "--build", str(tmp_path / "build")])
    assert stop.value.code == 2
    assert f"no sizing family {name!r}" in capsys.readouterr().err
    assert not out.exists()


def test_size_needs_every_swept_group():
    with pytest.raises(StudyError, match="a cpl size needs the widths of pass, inverter_n, inverter_p"):
        size("cpl", {"pass": 400, "inverter_n": 600})
    with pytest.raises(StudyError, match="a cpl size needs"):
        size("cpl", {"pass": 400, "keeper": 300, "buffer_n": 300})


def test_run_names_differ_by_family():
    assert Run(dcvspgb(400, 300, 300), TT, 10).name == "p0400_k0300_n0300_tt_1p20V_25C_10f"
    assert Run(cpl(400, 600, 300), COLD, 50).name == "p0400_in0600_ip0300_ss_1p08V_m40C_50f"


def test_cpl_groups_are_swept_apart():
    found = study.sizes(CPL)
    steps = {group: count for group, (_, _, _, count) in CPL.sweep.items()}
    assert len(found) == steps["pass"] * steps["inverter_n"] * steps["inverter_p"]
    pairs = {(entry.width("inverter_n"), entry.width("inverter_p")) for entry in found}
    assert len(pairs) == steps["inverter_n"] * steps["inverter_p"]
    widths = [entry.width(group) for entry in found for group in CPL.groups]
    assert min(widths) == 300 and all(width % 5 == 0 for width in widths)


def test_cell_takes_only_its_own_sizes(tmp_path):
    cell = bench.Cell(CPL)
    assert cell.area(cpl(400, 600, 300)) == pytest.approx(8 * 0.4 + 2 * 0.6 + 2 * 0.3, rel=1e-9, abs=0)
    with pytest.raises(StudyError, match="a dcvspgb size given to frill_xor3_cpl_1"):
        cell.subcircuits(dcvspgb(400, 300, 300))


def cpl_schematic(tmp_path, *changes):
    text = (bench.CELLS / "frill_xor3_cpl_1.cdl").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "frill_xor3_cpl_1.cdl").write_text(text)
    shutil.copy(bench.CELLS / "frill_inv_1.cdl", tmp_path)
    return tmp_path


def test_schematic_without_a_tree_net_stops_the_study(tmp_path):
    cells = cpl_schematic(tmp_path, ("MT5 Q A", "MT5 QQ A"), ("MT6 Q AB", "MT6 QQ AB"), ("XB Q VSS", "XB QQ VSS"),
                          ("XB Q VDD", "XB QQ VDD"))
    with pytest.raises(StudyError, match="frill_xor3_cpl_1: no tree net Q in the schematic"):
        bench.Cell(CPL, cells)


def test_schematic_with_a_keeper_stops_the_cpl_study(tmp_path):
    cells = cpl_schematic(tmp_path, (".ENDS", "MK1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n.ENDS"))
    with pytest.raises(StudyError, match="frill_xor3_cpl_1: device MK1 is in no sizing group"):
        bench.Cell(CPL, cells)


# the cold corner

def cold_run(found, load=COLD_LOADS[0]):
    return Run(found, COLD, load, period=COLD_PERIOD)


def test_cold_corner_only_for_cpl():
    assert study.study_corners(CPL, CORNERS) == CORNERS + [COLD]
    assert study.study_corners(DCVSPGB, CORNERS) == CORNERS
    assert (COLD.process, COLD.vdd, COLD.temp) == ("ss", 1.08, -40)


def test_cold_corner_is_judged_as_the_cold_bench():
    from benches import cold
    assert COLD_PERIOD == cold.WINDOW * 1000 == 5000
    assert bench.BAND * 100 == pytest.approx(cold.BAND, rel=1e-9, abs=0)
    assert (cold.CORNER.split("_")[0], cold.VDD, cold.TEMP) == (COLD.process, COLD.vdd, COLD.temp)
    # 10 fF is the study's load nearest the block's, C and CB of a following XOR3 (about 7 fF)
    assert COLD_LOADS == (10,) and min(study.LOADS) == 10


def test_runs_of_a_size():
    found = study.points(CPL, CORNERS)
    assert [(corner.name, load, period) for corner, load, period in found] == \
        [(corner.name, load, PERIOD) for corner in CORNERS for load in study.LOADS] + [(COLD.name, 10, 5000)]
    assert study.points(DCVSPGB, CORNERS) == [(corner, load, PERIOD) for corner in CORNERS for load in study.LOADS]
    runs = study.runs([cpl(400, 600, 300), cpl(400, 900, 300)], found)
    assert len(runs) == 2 * len(found) and len({run.name for run in runs}) == len(runs)
    assert [run.period for run in runs if run.corner == COLD] == [5000, 5000]


def test_cold_run_walks_in_steps_of_its_own_period():
    size = cpl(400, 600, 300)
    slow, fast = cold_run(size), Run(size, COLD, 10)
    assert [edge.start for edge in slow.edges] == [5000 * number for number in range(1, len(EDGES) + 1)]
    assert [(edge.input, edge.before, edge.after) for edge in slow.edges] == \
        [(edge.input, edge.before, edge.after) for edge in EDGES]
    assert (slow.stop, fast.stop) == (125000, 50000)
    for name in ("a", "ab", "c"):
        assert ramp_starts(bench.sources(slow), name) == pytest.approx(
            [start * 2.5 for start in ramp_starts(bench.sources(fast), name)], rel=1e-12, abs=0)
    deck = bench.deck(slow, bench.Cell(CPL))
    assert re.search(r"^tran 10p 125000p 0 10p$", deck, re.M)


@pytest.mark.parametrize("output, level, legal", [
    ("X", 0.89, False),   # 1% outside the band under VDD
    ("X", 0.91, True),
    ("XB", 0.11, False),  # 1% outside the band over ground
    ("XB", 0.09, True),
])
def test_cold_settle_band(output, level, legal):
    run = cold_run(cpl(400, 600, 300))
    result = bench.measure(run, ideal_waves(run, (output, high_edge(), level)), CPL.tree)
    assert result.legal is legal
    assert result.worst_settle.output == output
    assert result.worst_settle.error == pytest.approx(1 - level if output == "X" else level, rel=1e-9, abs=0)


def slow_output(run, number, level):
    """Waves whose X is only half way 2 ns after the given edge and at level (of VDD) when the step ends."""
    waves = ideal_waves(run, ("X", number, level))
    start = run.edges[number].start
    points = sorted(set(waves.time) | {(start + 2000) * 1e-12})
    columns = {vector: [waves.at(vector, time) for time in points] for vector in waves.columns}
    columns["v(x)"][points.index((start + 2000) * 1e-12)] = 0.5 * run.corner.vdd
    return bench.Waves("slow", points, columns)


@pytest.mark.parametrize("level, legal", [(0.89, False), (0.91, True)])
def test_cold_output_is_judged_at_the_end_of_its_5ns_step(level, legal):
    run = cold_run(cpl(400, 600, 300))
    number = high_edge()
    result = bench.measure(run, slow_output(run, number, level), CPL.tree)
    assert result.legal is legal
    assert result.worst_settle.state == run.edges[number].after
    assert result.worst_settle.error == pytest.approx(1 - level, rel=1e-9, abs=0)


def cold_entry(size, area, delay, cold_error):
    entry = fake_entry(size, area, delay)
    for load in COLD_LOADS:
        entry.results[COLD.name, load] = fake_result(cold_run(size, load), [delay * 3], [cold_error])
    return entry


@pytest.mark.parametrize("cold_error, chosen_area", [(0.11, 9.0), (0.09, 3.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_cold_corner_decides_legality(cold_error, chosen_area, reverse):
    entries = [cold_entry(cpl(300, 300, 300), 3.0, 100, cold_error), cold_entry(cpl(1000, 1200, 300), 9.0, 100, 0.0)]
    assert study.choose(entries[::-1] if reverse else entries, TT.name)[0].area == chosen_area


def test_every_size_illegal_names_the_closest():
    entries = [cold_entry(cpl(300, 300, 300), 3.0, 100, 0.5), cold_entry(cpl(1000, 1200, 300), 9.0, 100, 0.2)]
    with pytest.raises(StudyError, match=r"every one of the 2 sizes is illegal.*closest is pass 1.000, "
                                         r"inverter 1.200/0.300 um, with X 20% off at ABC = 000 at ss_1p08V_m40C"):
        study.choose(entries, TT.name)


def edge_after(p, q):
    """The number of the first edge after which P and Q are at the given levels."""
    return next(number for number, edge in enumerate(EDGES)
                if (bench.parity(edge.after & 0b110), bench.parity(edge.after)) == (p, q))


@pytest.mark.parametrize("levels", [(0.45, 0.50), (0.50, 0.45)])
def test_lowest_tree_level_in_both_orders(levels):
    run = cold_run(cpl(400, 600, 300))
    q_edge, p_edge = edge_after(0, 1), edge_after(1, 0)
    # QB is low after the Q edge, so its 0.02 VDD is no high level at all
    tree = {("q", q_edge): levels[0], ("p", p_edge): levels[1], ("qb", q_edge): 0.02}
    lowest = bench.measure(run, ideal_waves(run, tree=tree), CPL.tree).lowest_level
    low = min(levels)
    assert lowest.volts == pytest.approx(low * COLD.vdd, rel=1e-9, abs=0)
    assert lowest.net == ("Q" if levels[0] == low else "P")
    assert lowest.state == EDGES[q_edge if levels[0] == low else p_edge].after


def test_tree_levels_count_only_high_nets():
    run = cold_run(cpl(400, 600, 300))
    result = bench.measure(run, ideal_waves(run), CPL.tree)
    # two of P, PB, Q and QB are high in every state, at every step end
    assert len(result.levels) == 2 * (len(EDGES) + 1)
    assert result.lowest_level.volts == pytest.approx(0.6 * COLD.vdd, rel=1e-9, abs=0)


def test_run_without_tree_levels_has_no_lowest_level():
    run = Run(dcvspgb(400, 300, 300), TT, 10)
    with pytest.raises(StudyError, match="no tree net was measured"):
        bench.measure(run, ideal_waves(run)).lowest_level


def test_missing_tree_vector_stops_the_run(tmp_path):
    run = cold_run(cpl(400, 600, 300))
    waves = ideal_waves(run)
    vectors = [vector for vector in bench.vectors(CPL) if vector != "v(xcell.qb)"]
    lines = [" ".join(["time"] + vectors)]
    for index, time in enumerate(waves.time):
        lines.append(" ".join([f"{time:.6e}"] + [f"{waves.columns[vector][index]:.6e}" for vector in vectors]))
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="run short: .*:1: unexpected vectors"):
        bench.read_waves("short", tmp_path / "waves.txt", bench.vectors(CPL), run.stop)


def test_cold_output_that_stops_early_fails(tmp_path):
    # a 2 ns walk is too short for a cold run's 5 ns one
    run = cold_run(cpl(400, 600, 300))
    waves = ideal_waves(Run(run.size, COLD, 10))
    vectors = bench.vectors(CPL)
    lines = [" ".join(["time"] + vectors)]
    for index, time in enumerate(waves.time):
        lines.append(" ".join([f"{time:.6e}"] + [f"{waves.columns[vector][index]:.6e}" for vector in vectors]))
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=r"run early: .*stops at 50.000 ns of 125 ns"):
        bench.read_waves("early", tmp_path / "waves.txt", vectors, run.stop)


# the cold figures against an independent deck

def cold_check(tmp_path, kit, found, load):
    return check_deck(tmp_path, kit, "sizing_check_cpl.sp", f"check_cpl_{load}f", COLD,
                      f"wpass={found.width('pass')}n wn={found.width('inverter_n')}n "
                      f"wp={found.width('inverter_p')}n load={load}f",
                      ("x_c_high", "xb_c_high", "p_c_high", "q_c_high", "x_c_low", "xb_c_low", "pb_c_low", "qb_c_low"))


# one size that switches at the cold corner and one that does not
@pytest.mark.parametrize("widths", [(10000, 5000, 300), (400, 600, 300)])
def test_cold_levels_against_independent_deck(tmp_path, widths):
    found = cpl(*widths)
    kit = bench.kit(KIT, [COLD])
    result = bench.simulate(cold_run(found), bench.Cell(CPL), kit, tmp_path / "build")
    check = cold_check(tmp_path, kit, found, COLD_LOADS[0])

    # the first two edges of the walk are C rising and falling from ABC = 000, at 5 and 10 ns
    assert [(edge.input, edge.before, edge.after, edge.start) for edge in cold_run(found).edges[:2]] == \
        [(2, 0, 4, 5000), (2, 4, 0, 10000)]
    settles = {(settle.state, settle.output): settle.error for settle in result.settles[2:6]}
    levels = {(level.state, level.net): level.volts for level in result.levels[2:6]}
    vdd = COLD.vdd
    expected_settles = {(4, "X"): (vdd - check["x_c_high"]) / vdd, (4, "XB"): check["xb_c_high"] / vdd,
                        (0, "X"): check["x_c_low"] / vdd, (0, "XB"): (vdd - check["xb_c_low"]) / vdd}
    expected_levels = {(4, "P"): check["p_c_high"], (4, "Q"): check["q_c_high"],
                       (0, "PB"): check["pb_c_low"], (0, "QB"): check["qb_c_low"]}
    assert settles.keys() == expected_settles.keys() and levels.keys() == expected_levels.keys()
    for key, error in expected_settles.items():
        assert settles[key] == pytest.approx(abs(error), rel=0, abs=0.002), key
    for key, volts in expected_levels.items():
        assert levels[key] == pytest.approx(volts, rel=0.005, abs=0), key

    # the tree level is well away from both rails, so a swapped net or a halved level would show
    assert all(0.3 * vdd < volts < 0.8 * vdd for volts in expected_levels.values())


# one section of doc/sizing.md per family

def generated(cell, body="Figures.\n"):
    return (f"<!-- Generated by `python3 -m sizing` on 2026-12-01 00:00. Rerun it rather than edit this file. -->\n"
            f"# Sizing of {cell}\n\n{body}\n")


def test_committed_report_merges_unchanged():
    text = DOC.read_text()
    found = study.sections(text)
    assert list(found)[0] == DCVSPGB.cell
    for cell, part in found.items():
        assert study.merge(text, cell, part) == text


@pytest.mark.parametrize("reverse", [False, True])
def test_sections_keep_the_family_order(reverse):
    first, second = generated(DCVSPGB.cell), generated(CPL.cell)
    if reverse:
        text = study.merge(study.merge("", CPL.cell, second), DCVSPGB.cell, first)
    else:
        text = study.merge(study.merge("", DCVSPGB.cell, first), CPL.cell, second)
    assert text == first + second
    rewritten = study.merge(text, CPL.cell, generated(CPL.cell, "Other figures.\n"))
    assert rewritten == first + generated(CPL.cell, "Other figures.\n")


@pytest.mark.parametrize("text, message", [
    ("# Sizing notes\n\n" + generated("frill_xor3_cpl_1"), "does not begin with a generated section"),
    ("Figures.\n", "does not begin with a generated section"),
    (generated("frill_xor3_cpl_1") * 2, "two sections for frill_xor3_cpl_1"),
    (generated("frill_xor3_nokit_1"), "section for frill_xor3_nokit_1, which is no sizing family"),
])
def test_garbled_report_is_not_merged(text, message):
    with pytest.raises(StudyError, match=message):
        study.merge(text, DCVSPGB.cell, generated(DCVSPGB.cell))


def test_garbled_report_stops_the_study_before_the_sweep(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sizing.md"
    out.write_text("Figures.\n")
    monkeypatch.setattr(study, "sweep", lambda *args, **kwargs: pytest.fail("the sweep ran"))
    assert command.main(["--family", "cpl", "--out", str(out), "--build", str(tmp_path / "build")]) == 1
    assert "does not begin with a generated section" in capsys.readouterr().err
    assert out.read_text() == "Figures.\n"


# the CPL choice

def test_cpl_schematic_holds_the_chosen_size():
    from frill.layout import cdl
    found, _ = chosen_size(CPL)
    schematic = cdl.read(bench.ROOT / "cells" / "frill_xor3_cpl_1.cdl")
    for group, names in SCHEMATIC_GROUPS["cpl"].items():
        for name in names:
            assert round(schematic.device(name).w * 1000) == found.width(group), name


def test_cpl_cold_margin_is_the_bench_figure(tmp_path):
    found, text = chosen_size(CPL)
    kit = bench.kit(KIT, [COLD])
    for load in COLD_LOADS:
        match = re.search(rf"^\| {COLD.name} \| {load} \| (X|XB) at ABC = ([01]{{3}}) \| ([0-9.]+) \| ([-0-9.]+) \| "
                          rf"(P|PB|Q|QB) at ABC = ([01]{{3}}) \| ([0-9.]+) \|", text, re.M)
        assert match, f"{DOC} has no cold margin at {load} fF"
        output, output_state, error, left, net, net_state, volts = match.groups()
        result = bench.simulate(cold_run(found, load), bench.Cell(CPL), kit, tmp_path / "build")
        worst, lowest = result.worst_settle, result.lowest_level
        assert result.legal
        assert (worst.output, bench.inputs_text(worst.state)) == (output, f"ABC = {output_state}")
        assert worst.error * 100 == pytest.approx(float(error), rel=0, abs=0.05)
        assert float(left) == pytest.approx(study.BAND * 100 - float(error), rel=0, abs=0.051)
        assert (lowest.net, bench.inputs_text(lowest.state)) == (net, f"ABC = {net_state}")
        assert lowest.volts == pytest.approx(float(volts), rel=0, abs=0.0005)
