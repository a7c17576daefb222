# The netlist reader of the decks: size scale, units, parameters that are not numbers, plausible channels

import pytest

from frill import rules
from frill.qa import QAError, netlist

CASES = rules.ROOT / "tests" / "cases" / "netlist"
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}


def sizes(path, cell):
    return {device.name: device.params for device in netlist.read([path], DEVICES)[cell].devices}


def test_scale_and_units_give_the_same_sizes():
    scaled, units = sizes(CASES / "scaled.cdl", "case_scaled"), sizes(CASES / "units.cdl", "case_units")
    for name in ("MN", "MP"):
        for key in units[name]:
            assert scaled[name][key] == pytest.approx(units[name][key], rel=1e-9, abs=0), (name, key)
    assert scaled["MN"]["w"] == pytest.approx(0.74e-6, rel=1e-9, abs=0)
    assert scaled["MN"]["as"] == pytest.approx(0.2516e-12, rel=1e-9, abs=0)
    assert scaled["MN"]["ps"] == pytest.approx(2.16e-6, rel=1e-9, abs=0)


def test_parameter_that_is_not_a_number_is_left_out():
    found = sizes(CASES / "scaled.cdl", "case_scaled")
    assert "topography" not in found["MN"] and set(found["MP"]) == {"w", "l"}


def edited(tmp_path, old, new, source="units.cdl"):
    path = tmp_path / source
    text = (CASES / source).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("w=0.74u", "w=wide", "w=wide, not a number"),
    ("l=0.13u", "l=short", "l=short, not a number"),
    ("w=1.12u l=0.13u", "l=0.13u", "no w or l"),
    ("w=0.74u", "w=0.74", r"0.74 m with a scale of 1, outside 1e-08 to 0.001 m"),
    ("l=0.13u", "l=0.0099u", "outside 1e-08 to 0.001 m"),
    ("w=1.12u", "w=1001u", "outside 1e-08 to 0.001 m"),
])
def test_bad_sizes_stop(tmp_path, old, new, message):
    with pytest.raises(QAError, match=message):
        netlist.read([edited(tmp_path, old, new)], DEVICES)


@pytest.mark.parametrize("width", ["0.01u", "1000u"])
def test_sizes_at_the_limits_pass(tmp_path, width):
    found = netlist.read([edited(tmp_path, "w=1.12u", f"w={width}")], DEVICES)["case_units"].devices
    assert found[1].params["w"] == pytest.approx(netlist.value(width), rel=1e-9, abs=0)


@pytest.mark.parametrize("option, message", [
    (".option scale=nothing", "scale=nothing is not a positive number"),
    (".options scale=-1u", "is not a positive number"),
    (".option scale=1u\n.option scale=1n", "scale is given as 1e-09 and 1e-06"),
])
def test_bad_scale_stops(tmp_path, option, message):
    with pytest.raises(QAError, match=message):
        netlist.read([edited(tmp_path, ".option scale=1u", option, "scaled.cdl")], DEVICES)


def test_scale_of_one_file_stays_in_it(tmp_path):
    library = netlist.read([CASES / "scaled.cdl", CASES / "units.cdl"], DEVICES)
    assert library["case_units"].devices[0].params["w"] == pytest.approx(0.74e-6, rel=1e-9, abs=0)
