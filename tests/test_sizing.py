# Sizing study of frill_xor3_dcvspgb_1: failures, limits, choice and an independent check of the chosen size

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
from sizing.bench import EDGES, PERIOD, RAMP, Arc, Result, Run, Settle, Size, StudyError

KIT, CORNERS = bench.corners()
TT = study.typical(CORNERS)
DOC = bench.ROOT / "doc" / "sizing.md"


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
    run = Run(Size(300, 150, 250), TT, 10)
    with pytest.raises(StudyError, match=f"run {run.name}: ngspice failed"):
        bench.simulate(run, bench.Cell(), kit, tmp_path / "build")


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

def ideal_waves(run, settle=None):
    """Inputs as the bench drives them and outputs switching 100 ps after each edge.

    settle = (output, edge number, fraction of VDD) moves where that output ends after that edge.
    """
    vdd, points = run.corner.vdd, {}
    state_levels = []
    for number, state in enumerate([0] + [edge.after for edge in EDGES]):
        levels = {"X": vdd * bench.parity(state), "XB": vdd * (1 - bench.parity(state))}
        if settle and settle[1] == number - 1:
            levels[settle[0]] = vdd * settle[2]
        state_levels.append(levels)

    def inputs(state):
        values = {}
        for bit, name in enumerate(bench.INPUTS):
            high = state >> bit & 1
            values[f"v(in_{name.lower()})"] = vdd * (1 - high)
            values[f"v(in_{name.lower()}b)"] = vdd * high
        return values

    def sample(time, state, levels):
        points[time] = dict(inputs(state), **{f"v({output.lower()})": level for output, level in levels.items()},
                            **{"i(vdd)": -1e-5})

    sample(0, 0, state_levels[0])
    for number, edge in enumerate(EDGES):
        before, after = state_levels[number], state_levels[number + 1]
        sample(edge.start, edge.before, before)
        sample(edge.start + RAMP, edge.after, before)
        sample(edge.start + 100, edge.after, before)
        sample(edge.start + 120, edge.after, after)
    sample(bench.STOP, EDGES[-1].after, state_levels[-1])
    times = sorted(points)
    columns = {vector: [points[time][vector] for time in times] for vector in bench.VECTORS}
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
    run = Run(Size(300, 150, 250), TT, 10)
    result = bench.measure(run, ideal_waves(run, (output, high_edge(), level)))
    assert result.legal is legal
    assert result.worst_settle.output == output
    assert result.worst_settle.error == pytest.approx(1 - level if output == "X" else level)
    if legal:
        assert len(result.arcs) == 2 * len(EDGES)


def test_slewing_output_is_flagged():
    run = Run(Size(300, 150, 250), TT, 10)
    number = high_edge()
    waves = ideal_waves(run, ("X", number, 0.89))
    # X still on its way up at the end of the step: half way 120 ps after the edge, 0.89 VDD at its end
    index = waves.time.index((EDGES[number].start + 120) * 1e-12)
    waves.columns["v(x)"][index] = 0.5 * TT.vdd
    result = bench.measure(run, waves)
    assert not result.legal and result.worst_settle.moving
    assert not bench.measure(run, ideal_waves(run, ("X", number, 0.89))).worst_settle.moving


def test_ideal_delay_and_energy():
    run = Run(Size(300, 150, 250), TT, 10)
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
    entries = [fake_entry(Size(300, 150, 250), 5.0, 105), fake_entry(Size(400, 150, 250), 6.0, 100)]
    chosen, fastest = study.choose(entries[::-1] if reverse else entries, TT.name)
    assert chosen.area == 5.0 and fastest * 1e12 == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("delay, chosen_area", [(111, 9.0), (109, 5.0)])
def test_delay_margin(delay, chosen_area):
    entries = [fake_entry(Size(1000, 150, 250), 9.0, 100), fake_entry(Size(300, 150, 250), 5.0, delay)]
    assert study.choose(entries, TT.name)[0].area == chosen_area


def test_illegal_sizes_are_not_chosen():
    entries = [fake_entry(Size(300, 150, 250), 5.0, 90, error=0.11), fake_entry(Size(400, 150, 250), 6.0, 100)]
    assert study.choose(entries, TT.name)[0].area == 6.0


def test_every_size_illegal_fails():
    entries = [fake_entry(Size(300, 150, 250), 5.0, 100, error=0.11),
               fake_entry(Size(400, 150, 250), 6.0, 100, error=0.5)]
    with pytest.raises(StudyError, match="every one of the 2 sizes is illegal"):
        study.choose(entries, TT.name)


def test_one_illegal_corner_makes_the_size_illegal():
    entry = fake_entry(Size(300, 150, 250), 5.0, 100)
    entry.results[CORNERS[-1].name, study.LOADS[-1]] = fake_result(None, [100], [0.11])
    assert not entry.legal


def test_walk_takes_every_edge_once():
    assert len(EDGES) == 24
    assert {(edge.input, edge.before) for edge in EDGES} == {(bit, state) for bit in range(3) for state in range(8)}
    assert EDGES[0].before == 0 and EDGES[-1].after == 0


# the chosen size against an independent deck and a hand calculation

def chosen_size():
    assert DOC.is_file(), f"{DOC} is missing, so the chosen size cannot be checked"
    text = DOC.read_text()
    widths = {}
    for label, group in (("pass devices", "pass"), ("keepers", "keeper"), ("buffer NMOS", "buffer_n"),
                         ("buffer PMOS", "buffer_p")):
        match = re.search(rf"^\| {label} \|[^|]*\|[^|]*\| ([0-9.]+) \|", text, re.M)
        assert match, f"{DOC} has no chosen width for the {label}"
        widths[group] = round(float(match[1]) * 1000)
    size = Size(widths["pass"], widths["keeper"], widths["buffer_n"])
    assert size.buffer_p == widths["buffer_p"]
    return size, text


def recorded(text, corner, load):
    section = text[text.index("## Chosen size"):]
    section = section[:section.index("\n## ", 1)]
    match = re.search(rf"^\| {corner} \| {load} \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$", section, re.M)
    assert match, f"{DOC} has no figures for {corner} at {load} fF"
    return [float(value) for value in match.groups()]


def independent(tmp_path, kit, size, corner, load):
    folder = tmp_path / f"check_{load}f"
    folder.mkdir()
    shutil.copy(CASES / "sizing_check.sp", folder)
    shutil.copy(kit.init, folder)
    (folder / "params.sp").write_text(
        f".lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n"
        f".param supply={corner.vdd:g} wpass={size.passes}n wkeep={size.keeper}n wbn={size.buffer}n "
        f"wbp={size.buffer_p}n load={load}f\n")
    done = subprocess.run(["ngspice", "-b", "sizing_check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    names = ("x_rise", "xb_fall", "x_fall", "xb_rise", "charge_rise", "charge_fall")
    missing = [name for name in names if name not in found]
    assert not missing, f"the check deck measured no {missing[0]}"
    return {name: float(found[name]) for name in names}


def arc(result, rising_input, output):
    before = 0 if rising_input else 1
    edge = next(edge for edge in EDGES if edge.input == 0 and edge.before == before and edge.after == 1 - before)
    return next(arc for arc in result.arcs if arc.edge == edge and arc.output == output)


def test_chosen_size_against_independent_deck(tmp_path):
    size, text = chosen_size()
    kit, cell = bench.kit(KIT, CORNERS), bench.Cell()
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


def test_schematic_holds_the_chosen_size():
    # the widths written into the CDL by hand are the study's choice
    from frill.layout import cdl
    size, _ = chosen_size()
    schematic = cdl.read(bench.ROOT / "cells" / "frill_xor3_dcvspgb_1.cdl")
    groups = {"pass": [f"MT{n}" for n in range(1, 9)], "keeper": ["MK1", "MK2"],
              "buffer_n": ["MNX", "MNXB"], "buffer_p": ["MPX", "MPXB"]}
    wanted = {"pass": size.passes, "keeper": size.keeper, "buffer_n": size.buffer, "buffer_p": size.buffer_p}
    for group, names in groups.items():
        for name in names:
            assert round(schematic.device(name).w * 1000) == wanted[group], name


# R5: the true rail late by the skew of the block's input pairs

def ramp_starts(text, rail):
    """Start times (ps) of each ramp of a PWL source in the deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"vin_{rail} "))
    points = [(float(time), float(volts)) for time, volts in re.findall(r"([-0-9.e]+)p ([-0-9.e]+)", line)]
    return [start for (start, before), (_, after) in zip(points, points[1:]) if before != after]


@pytest.mark.parametrize("late", [(13.5, 24.0), (24.0, 13.5)])
def test_true_rail_late_by_its_own_edge(late):
    size = Size(400, 300, 300)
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
