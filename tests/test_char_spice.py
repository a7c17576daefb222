# Committed Liberty figures against ngspice decks of our own: supply charge and pin charge

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frill import cells, char, liberty, logic, rules, spice

ROOT = rules.ROOT
KIT, CORNERS = spice.corners()
TT = next(corner for corner in CORNERS if corner.process == "tt")
EXTRACTED = ROOT / "build" / "extracted"


def ports(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path}: no extracted netlist; run make first"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def measured(folder, name, deck):
    """Run deck in batch mode and return its .meas results."""
    kit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    folder.mkdir()
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    found = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    return found, log


def header(title, corner, name):
    models = f"{os.environ['PDK_ROOT']}/{KIT}/libs.tech/ngspice/models/{spice.MODELS}"
    return [f"* {title}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
            f".include {EXTRACTED / f'{name}.spice'}", f"vdd vdd 0 {corner.vdd:g}"]


def table(library, cell, output, kind, row, column):
    power = library.find("cell", cell).find("pin", output).all("internal_power")[0]
    return power.all(kind)[0].table()[2][row][column]


def test_inverter_energy_against_supply_charge(tmp_path):
    # the middle table point: 160 ps 20% to 80% slew, 12 fF
    slew, load, vdd = 0.16, 12e-15, TT.vdd
    ramp = slew / 0.6
    connect = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    lines = header("frill_inv_1 supply charge of one edge each way", TT, "frill_inv_1")
    lines += ["vss vss 0 0", f"va a 0 pwl(0 0 1n 0 {1 + ramp:g}n {vdd:g} 5n {vdd:g} {5 + ramp:g}n 0)",
              f"xdut {' '.join(connect[port] for port in ports('frill_inv_1'))} frill_inv_1",
              f"cy y 0 {load:g}",
              ".control", "set num_threads=1", "tran 1p 9n 0 2p"]
    for rail in ("vdd", "vss"):
        lines += [f"meas tran falling_{rail} integ i({rail}) from=1n to=5n",
                  f"meas tran falling_still_{rail} integ i({rail}) from=4n to=5n",
                  f"meas tran rising_{rail} integ i({rail}) from=5n to=9n",
                  f"meas tran rising_still_{rail} integ i({rail}) from=8n to=9n"]
    lines += [".endc", ".end", ""]
    found, log = measured(tmp_path / "inverter", "inverter", "\n".join(lines))
    keys = [f"{edge}{still}_{rail}" for edge in ("falling", "rising") for still in ("", "_still") for rail in ("vdd", "vss")]
    missing = [key for key in keys if key not in found]
    assert not missing, f"no .meas result {missing}\n{log[-2000:]}"

    # A rises and Y falls, then A falls and Y rises. Leakage is the last nanosecond's charge, four times. The
    # energy is the mean of what VDD gives and VSS takes back, less half the load's CV2.
    def energy(edge):
        given = -(found[f"{edge}_vdd"] - 4 * found[f"{edge}_still_vdd"])
        taken = found[f"{edge}_vss"] - 4 * found[f"{edge}_still_vss"]
        return vdd * (given + taken) / 2 - load * vdd ** 2 / 2
    library = liberty.read(ROOT / "lib" / f"frill_{TT.name}.lib")
    rise = table(library, "frill_inv_1", "Y", "rise_power", 2, 2) * 1e-12
    fall = table(library, "frill_inv_1", "Y", "fall_power", 2, 2) * 1e-12
    assert rise == pytest.approx(energy("rising"), rel=0.03, abs=0)
    assert fall == pytest.approx(energy("falling"), rel=0.03, abs=0)


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / KIT / "libs.ref" / "sg13g2_stdcell"


def kit_inverter(library):
    """sg13g2_inv_1 as frill.char reads a cell, from the kit's netlist and Liberty."""
    subcircuit = next(line.split() for line in (kit_cells() / "spice" / "sg13g2_stdcell.spice").read_text().splitlines()
                      if line.split()[:2] == [".subckt", "sg13g2_inv_1"])
    function = library.find("cell", "sg13g2_inv_1").find("pin", "Y").attributes["function"].strip('"')
    tree = logic.parse(function, ["A"], "sg13g2_inv_1 Y")
    return cells.Cell("sg13g2_inv_1", subcircuit[2:], ["A"], ["Y"], {"Y": function}, {"Y": tree})


def test_energy_convention_is_the_kits(tmp_path):
    # The kit's own inverter through frill.char's run and measurement must give the figures of the kit's
    # typical Liberty at one of its table points (96.6 ps, 23.4 fF) within 10%.
    library = liberty.read(kit_cells() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    assert (library.number("nom_voltage"), library.number("nom_temperature")) == (TT.vdd, TT.temp)
    cell = kit_inverter(library)
    power = library.find("cell", cell.name).find("pin", "Y").all("internal_power")[0]
    slews, loads, _ = power.all("rise_power")[0].table()
    point = char.Point(cell.name, TT, ("A",), slews[1], loads[1])
    edges = char.simulate(cell, point, spice.kit(KIT, [TT]), tmp_path,
                          netlist_path=kit_cells() / "spice" / "sg13g2_stdcell.spice")
    found = {edge.rising["Y"]: edge.energy * 1e12 for edge in edges}
    assert sorted(found) == [False, True]
    for up, kind in ((True, "rise_power"), (False, "fall_power")):
        stated = power.all(kind)[0].table()[2][1][1]
        assert found[up] == pytest.approx(stated, rel=0.10, abs=0), kind


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_xor3_c_capacitance_by_edge(tmp_path, corner):
    # one instance per state of A and B and per edge of C, each from its operating point, C switching at 1 ns
    # at the fastest slew and 1 fF
    vdd, ramp = corner.vdd, 0.02 / 0.6
    order = ports("frill_xor3_dcvspgb_1")
    lines = header(f"frill_xor3_dcvspgb_1 charge of C at {corner.name}", corner, "frill_xor3_dcvspgb_1")
    measures, names = [], []
    for state in range(4):
        a, b = state & 1, state >> 1
        for edge, c in (("rise", 1), ("fall", 0)):
            name = f"{edge}{state}"
            names.append(name)
            rail = lambda level: f"pwl(0 {vdd * (1 - level):g} 1n {vdd * (1 - level):g} {1 + ramp:g}n {vdd * level:g})"
            levels = {"a": a, "ab": 1 - a, "b": b, "bb": 1 - b}
            lines += [f"v{pin}{name} {pin}{name} 0 {vdd * level:g}" for pin, level in levels.items()]
            lines += [f"vc{name} c{name} 0 {rail(c)}", f"vcb{name} cb{name} 0 {rail(1 - c)}",
                      f"cx{name} x{name} 0 1f", f"cxb{name} xb{name} 0 1f"]
            connect = {"VDD": "vdd", "VSS": "0"} | {port: f"{port.lower()}{name}" for port in order
                                                     if port not in ("VDD", "VSS")}
            lines.append(f"x{name} {' '.join(connect[port] for port in order)} frill_xor3_dcvspgb_1")
            measures.append(f"meas tran {name} integ i(vc{name}) from=1n to=4n")
    lines += [".control", "set num_threads=1", "tran 1p 4n 0 2p", *measures, ".endc", ".end", ""]
    found, log = measured(tmp_path / "xor3", "xor3", "\n".join(lines))
    missing = [name for name in names if name not in found]
    assert not missing, f"no .meas result {missing}\n{log[-2000:]}"

    # charge over swing, the mean over the four states; the rising edge (about 4.2 fF) is half the falling one
    rise = sum(abs(found[f"rise{state}"]) for state in range(4)) / 4 / vdd
    fall = sum(abs(found[f"fall{state}"]) for state in range(4)) / 4 / vdd
    pin = liberty.read(ROOT / "lib" / f"frill_{corner.name}.lib").find("cell", "frill_xor3_dcvspgb_1").find("pin", "C")
    assert pin.number("rise_capacitance") * 1e3 == pytest.approx(rise * 1e15, rel=0.02, abs=0)
    assert pin.number("fall_capacitance") * 1e3 == pytest.approx(fall * 1e15, rel=0.02, abs=0)
