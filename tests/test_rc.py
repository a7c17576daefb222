# Wiring resistance: squares, kit values, net matching, the worst net, the split netlist, the limit and the delay

import re

import klayout.db as db
import pytest

from conftest import CASES
from frill import char, layout, liberty, rc, rules, spice, tech

TEMPLATE = rules.load()
KIT_NAME, CORNERS = spice.corners()
TT = rc.typical(CORNERS)
BUILD = rules.ROOT / "build"
LIBRARY = ["frill_inv_1", "frill_buf_1", "frill_tap_1", "frill_fill_1", "frill_fill_2", "frill_fill_4",
           "frill_xor3_dcvspgb_1"]


@pytest.fixture(scope="module")
def kit():
    return rc.resistances(KIT_NAME)


@pytest.fixture(scope="module")
def strap(tmp_path_factory):
    return layout.write("rc_strap", tmp_path_factory.mktemp("strap") / "rc_strap.gds", TEMPLATE, CASES)


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# kit values

def test_kit_values_agree_with_magic(kit):
    # Magic's extraction rules give the same Metal1 and contact values, in milliohms
    magic = (rules.expand("$PDK_ROOT") / KIT_NAME / "libs.tech" / "magic" / f"{KIT_NAME}-extract.tech").read_text()
    typical = re.split(r"^variants \(\),\(lvs\)$", magic, flags=re.M)[1].split("variants")[0]
    milliohms = lambda pattern: float(re.search(pattern, typical, re.M)[1]) / 1000
    assert kit.sheet["Metal1"] == pytest.approx(milliohms(r"^\s*resist \(allm1\)/metal1\s+(\d+)"))
    assert kit.contact["GatPoly"] == pytest.approx(milliohms(r"^\s*contact pc\s+(\d+)"))
    assert kit.contact["Activ"] == pytest.approx(milliohms(r"^\s*contact alldiffcont\s+(\d+)"))
    assert kit.sheet["GatPoly"] > 10 * kit.sheet["Metal1"]


def test_interconnect_file_without_poly_fails(tmp_path, kit):
    path = tmp_path / "typ.itf"
    path.write_text("\n".join(line for line in kit.path.read_text().splitlines()
                              if not line.startswith("CONDUCTOR GatPoly")))
    with pytest.raises(rc.WiringError, match="no RPSQ for CONDUCTOR GatPoly"):
        rc.resistances(KIT_NAME, path)


def test_interconnect_file_with_a_garbled_value_fails(tmp_path, kit):
    path = edited(tmp_path, kit.path, "RPV=15.0", "RPV=fifteen")
    with pytest.raises(rc.WiringError, match="VIA Cont has RPV=fifteen, not a number"):
        rc.resistances(KIT_NAME, path)


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(rc.WiringError, match="cannot read the kit's interconnect file"):
        rc.resistances(KIT_NAME, tmp_path / "none.itf")


# squares and one net's figures

def test_l_shaped_strap_against_a_hand_count(strap, kit):
    found = rc.extract(strap, "rc_strap", TEMPLATE).nets
    # pad, arm from the pad to the corner, and the upright arm with the corner square
    assert found["A"][1].squares["GatPoly"] == pytest.approx(1 + (2.17 - 0.30) / 0.13 + (1.385 - 0.085) / 0.13)
    assert found["B"][1].squares["GatPoly"] == pytest.approx(1 + (1.60 - 0.30) / 0.13)
    assert found["A"][1].squares["Metal1"] == pytest.approx(1)
    assert found["A"][1].cuts == {"GatPoly": 1, "Activ": 0}

    rows = {row.net: row for row in rc.measure("rc_strap", strap, CASES / "rc_strap.spice", TEMPLATE, kit)[0]}
    ohms = 25.384615 * kit.sheet["GatPoly"] + 1 * kit.sheet["Metal1"] + kit.contact["GatPoly"]
    assert rows["A"].ohms == pytest.approx(ohms, rel=1e-6)
    assert rows["A"].farads == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert rows["A"].picoseconds == pytest.approx(ohms * 0.5e-3, rel=1e-6)
    assert rows["B"].farads == pytest.approx(0.3e-15, rel=1e-6, abs=0)


def test_slanted_poly_fails():
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(0, 1000)]))
    with pytest.raises(rc.WiringError, match="is not a rectangle"):
        rc.squares(triangle)
    assert rc.squares(db.Region()) == 0


def test_worst_net_in_both_orders(tmp_path, strap, kit):
    rows = {row.net: row for row in rc.measure("rc_strap", strap, CASES / "rc_strap.spice", TEMPLATE, kit)[0]}
    assert rows["A"].picoseconds > rows["B"].picoseconds
    assert rc.worst([rows["A"], rows["B"]]).net == "A"
    assert rc.worst([rows["B"], rows["A"]]).net == "A"

    larger = edited(tmp_path, CASES / "rc_strap.spice", "Cw2 B untied_substrate 2e-16", "Cw2 B untied_substrate 2e-15")
    rows = {row.net: row for row in rc.measure("rc_strap", strap, larger, TEMPLATE, kit)[0]}
    assert rows["B"].picoseconds > rows["A"].picoseconds
    assert rc.worst([rows["A"], rows["B"]]).net == "B"
    assert rc.worst([rows["B"], rows["A"]]).net == "B"


def test_diffusion_without_a_contact_is_named(tmp_path, kit):
    gds = layout.write("rc_stack", tmp_path / "rc_stack.gds", TEMPLATE, CASES)
    rows, bare = rc.measure("rc_stack", gds, CASES / "rc_stack.spice", TEMPLATE, kit)
    inner = next(row for row in rows if row.net == "m")
    assert inner.ohms == 0 and inner.farads == pytest.approx(1e-17, rel=1e-6, abs=0)
    assert len(bare) == 1
    assert "`rc_stack` at (1.06, 1.25) um" in rc.diffusion({"rc_stack": bare, "frill_inv_1": []})
    assert "Every source and drain piece" in rc.diffusion({"frill_inv_1": []})


def test_supplies_are_never_the_worst_net():
    supply = rc.Row("c", "VDD", "supply", {}, {}, 1000.0, 1e-14)
    signal = rc.Row("c", "A", "signal", {}, {}, 1.0, 1e-16)
    assert rc.worst([supply, signal]).net == "A"
    with pytest.raises(rc.WiringError, match="no signal net"):
        rc.worst([supply])


# failures

def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(rc.WiringError, match="no GDS of rc_strap; run make layout first"):
        rc.measure("rc_strap", tmp_path / "rc_strap.gds", CASES / "rc_strap.spice", TEMPLATE, kit)


def test_command_stops_on_a_missing_gds(tmp_path):
    with pytest.raises(rc.WiringError, match="no GDS of frill_inv_1"):
        rc.main([str(tmp_path / "doc"), "frill_inv_1", "--gds", str(tmp_path), "--build", str(tmp_path / "build")])
    assert not (tmp_path / "doc" / "rc.md").exists()


def test_missing_netlist_fails(tmp_path, strap, kit):
    with pytest.raises(rc.WiringError, match="no extracted netlist; run signoff extract first"):
        rc.measure("rc_strap", strap, tmp_path / "rc_strap.spice", TEMPLATE, kit)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 A untied_substrate 4e-16", "Cw1 A untied_substrate four", r"rc_strap.spice:4: cannot read 'Cw1 A"),
    ("Cw0 A B 1e-16", "Cw0 A B", r"rc_strap.spice:3: cannot read 'Cw0 A B'"),
    (".ends rc_strap", "", "no .ends, the netlist is cut short"),
    (".subckt rc_strap A B", ".subckt other A B", "the subcircuit is other, not rc_strap"),
])
def test_garbled_netlist_fails(tmp_path, strap, kit, old, new, message):
    path = edited(tmp_path, CASES / "rc_strap.spice", old, new)
    with pytest.raises(rc.WiringError, match=message):
        rc.measure("rc_strap", strap, path, TEMPLATE, kit)


def test_layout_net_with_no_match_fails(tmp_path, strap, kit):
    path = edited(tmp_path, CASES / "rc_strap.spice", ".subckt rc_strap A B", ".subckt rc_strap A Z")
    path.write_text(path.read_text().replace(" B ", " Z "))
    with pytest.raises(rc.WiringError, match=r"the layout net B at \(0.8, 2.15\) um has no net in"):
        rc.measure("rc_strap", strap, path, TEMPLATE, kit)


def test_two_nets_of_one_name_fail(tmp_path):
    built = db.Layout()
    built.dbu = TEMPLATE.dbu
    top = built.create_cell("rc_open")
    metal, text = built.layer(*tech.layer(TEMPLATE, "Metal1")), built.layer(*tech.layer(TEMPLATE, "Metal1.text"))
    for x in (0, 2000):
        top.shapes(metal).insert(db.Box(x, 0, x + 300, 300))
        top.shapes(text).insert(db.Text("A", db.Trans(x + 150, 150)))
    built.write(str(tmp_path / "rc_open.gds"))
    with pytest.raises(rc.WiringError, match=r"two nets of rc_open are named A, at \(0.15, 0.15\) and \(2.15, 0.15\) um"):
        rc.extract(tmp_path / "rc_open.gds", "rc_open", TEMPLATE)


def test_every_library_net_finds_its_extracted_net(kit):
    rows, bare = rc.measure("frill_buf_1", BUILD / "gds" / "frill_buf_1.gds",
                            BUILD / "extracted" / "frill_buf_1.spice", TEMPLATE, kit)
    assert bare == []
    assert sorted(row.net for row in rows) == ["A", "VDD", "VSS", "X", "n"]
    # n joins the first stage's three drains and the second stage's gates, through one poly contact
    inner = next(row for row in rows if row.net == "n")
    assert inner.squares["GatPoly"] > 0 and inner.cuts == {"GatPoly": 1, "Activ": 3}


# the split netlist

def split_case(net):
    netlist = rc.read_netlist(CASES / "rc_split.spice", "rc_split")
    return netlist, rc.split(netlist, net, ["A"], ["Y"], 100.0)


def nodes_of(text, name):
    return next(line.split()[1:] for line in text.splitlines() if line.split()[:1] == [name])


def test_split_of_an_input_moves_every_end(tmp_path):
    _, cut = split_case("A")
    assert (cut.near, cut.far) == ("A", "A_rc")
    assert nodes_of(cut.text, "X0")[:4] == ["n", "A_rc", "VDD", "VDD"]
    assert nodes_of(cut.text, "Cw0") == ["A_rc", "VSS", "3e-16"]
    assert nodes_of(cut.text, "Rwiring") == ["A", "A_rc", "100"]
    path = tmp_path / "rc_split.spice"
    path.write_text(cut.text)
    assert rc.read_netlist(path, "rc_split").ports == ["A", "Y", "VDD", "VSS"]


def test_split_of_an_inner_net_moves_the_gates():
    _, cut = split_case("n")
    assert nodes_of(cut.text, "X0")[:3] == ["n", "A", "VDD"]
    assert nodes_of(cut.text, "X2")[:3] == ["Y", "n_rc", "VDD"]
    assert nodes_of(cut.text, "X4")[:3] == ["m", "Y", "n"]
    assert nodes_of(cut.text, "Cw1")[:2] == ["n_rc", "VSS"]
    assert nodes_of(cut.text, "Rwiring")[:2] == ["n", "n_rc"]


def test_split_of_an_output_moves_the_drivers():
    _, cut = split_case("Y")
    assert nodes_of(cut.text, "X2")[:3] == ["Y_rc", "n", "VDD"]
    assert nodes_of(cut.text, "X4")[:3] == ["m", "Y", "n"]
    assert nodes_of(cut.text, "Cw2")[:2] == ["Y", "VDD"]
    assert nodes_of(cut.text, "Rwiring")[:2] == ["Y_rc", "Y"]


def test_split_of_a_net_with_no_far_side_fails():
    with pytest.raises(rc.WiringError, match="net m drives no gate and no output pin"):
        split_case("m")
    with pytest.raises(rc.WiringError, match="no net k"):
        split_case("k")


# the limit

@pytest.mark.parametrize("plain, added, passed", [
    (20.0, 2.0, True), (20.0, 2.01, False),       # 5% is 1 ps, so 2 ps holds
    (100.0, 5.0, True), (100.0, 5.01, False),     # 5% is 5 ps
])
def test_limit_is_five_percent_or_two_ps(tmp_path, plain, added, passed):
    pending = tmp_path / "pending"
    pending.write_text("todo:other  not built\n")
    arcs = [rc.Arc(("A",), "Y", True, plain, plain + added), rc.Arc(("A",), "Y", False, plain, plain)]
    assert rc.verdict(arcs, pending)[0] is passed
    assert rc.verdict(list(reversed(arcs)), pending)[0] is passed


def test_listed_miss_passes_and_a_stale_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{rc.MISS}  3 ps over on the XOR3\n")
    over = [rc.Arc(("A",), "Y", True, 100.0, 106.0)]
    assert rc.verdict(over, pending) == (True, f"MISS least margin on A to Y rise, 6.00 ps (6.0%) added against a "
                                               f"limit of 5.00 ps, listed in {pending} as {rc.MISS}")
    passed, text = rc.verdict([rc.Arc(("A",), "Y", True, 100.0, 101.0)], pending)
    assert not passed and "remove the row" in text
    with pytest.raises(rc.WiringError, match="cannot read the pending list"):
        rc.verdict(over, tmp_path / "none")


# the worst net of the library in ngspice

@pytest.fixture(scope="module")
def library(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("library")
    rows = []
    for name in LIBRARY:
        rows += rc.measure(name, BUILD / "gds" / f"{name}.gds", BUILD / "extracted" / f"{name}.spice", TEMPLATE, kit)[0]
    chosen = rc.worst(rows)
    cell = char.describe(chosen.cell, TEMPLATE, rules.ROOT / "lef")
    netlist = rc.read_netlist(BUILD / "extracted" / f"{chosen.cell}.spice", chosen.cell)
    cut = rc.split(netlist, chosen.net, cell.inputs, cell.outputs, chosen.ohms)
    (folder / "wired").mkdir()
    (folder / "wired" / f"{chosen.cell}.spice").write_text(cut.text)
    arcs = rc.simulate(cell, TT, {"plain": BUILD / "extracted", "wired": folder / "wired"},
                       spice.kit(KIT_NAME, [TT]), folder / "runs", jobs=2)
    return rows, chosen, cell, netlist, cut, arcs


def test_plain_run_repeats_the_liberty(library):
    _, chosen, cell, _, _, arcs = library
    group = liberty.read(rules.ROOT / "lib" / f"frill_{TT.name}.lib").find("cell", chosen.cell)
    for arc in arcs:
        timing = next(timing for timing in group.find("pin", arc.output).all("timing")
                      if timing.attributes["related_pin"] == arc.group[0])
        table = timing.all("cell_rise" if arc.rising else "cell_fall")[0].middle() * 1e3
        assert arc.plain == pytest.approx(table, abs=0.5)


def test_added_delay_against_a_hand_estimate(library):
    """R times the far side's capacitance: the net's wiring and the gates beyond the resistor.

    Gate capacitance per um of width is frill_inv_1's Liberty pin capacitance, less the wiring on
    its input, over its total gate width. Arcs to an output whose inverter the far side gates
    follow the far node directly.
    """
    _, chosen, cell, netlist, cut, arcs = library
    typical = liberty.read(rules.ROOT / "lib" / f"frill_{TT.name}.lib")
    inverter = rc.read_netlist(BUILD / "extracted" / "frill_inv_1.spice", "frill_inv_1")
    pin = typical.find("cell", "frill_inv_1").find("pin", "A").number("capacitance") * 1e-12
    widths = sum(rc.parameter(device, "w") for device in inverter.devices) * 1e6
    per_um = (pin - inverter.capacitance("A")) / widths

    far = [device for device in netlist.devices if device.name in cut.moved and device.nodes[1] == chosen.net]
    driven = {device.nodes[0] for device in far} | {device.nodes[2] for device in far}
    outputs = [output for output in cell.outputs if output in driven]
    assert far and outputs, f"{chosen.net} of {chosen.cell} gates no output inverter; the estimate needs redoing"
    gates = sum(rc.parameter(device, "w") for device in far) * 1e6
    estimate = chosen.ohms * (chosen.farads + gates * per_um) * 1e12

    followed = [arc.added for arc in arcs if arc.output in outputs]
    mean = sum(followed) / len(followed)
    assert 0.7 * estimate < mean < 1.4 * estimate
    assert all(arc.added > -0.05 for arc in arcs)
