import json
import os
import re

import pytest

from conftest import edited_template
from frill import rules, tech
from frill.views import flow


def test_template_holds_the_r1_rail(template):
    assert template["metal1"]["rail_width"] == 0.26
    assert template.height == pytest.approx(11 * 0.42)
    assert template.track_y(10) == pytest.approx(4.20)
    assert template.column_x(1) == pytest.approx(0.72)


def test_kit_rules_come_from_the_kit(template):
    assert template.rule("M1.b") == 0.18
    assert template.rule("V1.c1") == 0.05
    with pytest.raises(rules.RuleTableError, match="no rule M1.zz"):
        template.rule("M1.zz")


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the rule table"),
    ("", "the rule table is empty"),
    ("[row\nheight = 4.62", "not a TOML rule table"),
    ("[row]\nheight = 4.62\n", "has no profile frill"),
    ("[profile.frill.row]\nheight = 4.62\n", "table \\[kit\\] is missing"),
])
def test_bad_rule_table_names_the_file(tmp_path, text, message):
    path = tmp_path / "template.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rules.RuleTableError, match=message) as caught:
        rules.load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("rail_width = 0.26", "rail_width = \"wide\"", "rail_width = 'wide' is not a length"),
    ("rail_width = 0.26", "rail_width = -0.26", "is not a length"),
    ("tracks = 12", "tracks = 11", "is not 10 Metal1 pitches"),
    ("site_width = 0.48", "site_width = 0.46", "site width is not the Metal2 pitch"),
    ("pitch_sites = 60", "pitch_sites = 60.5", "pitch_sites = 60.5 is not a count"),
])
def test_bad_value_names_the_file(tmp_path, old, new, message):
    path = edited_template(tmp_path, old, new)
    with pytest.raises(rules.RuleTableError, match=message) as caught:
        rules.load(path)
    assert str(path) in str(caught.value)


def test_missing_profile_table_names_it(tmp_path):
    path = edited_template(tmp_path, "[profile.frill.metal2]", "[profile.frill.metal9]")
    with pytest.raises(rules.RuleTableError, match=r"table \[profile.frill.metal2\] is missing"):
        rules.load(path)


def test_profile_length_by_kit_rule(template, tmp_path):
    assert template.length("edges", "pactiv_nwell") == template.rule("NW.c") == 0.31
    assert template.length("edges", "pactiv") == 0.18
    edited = rules.load(edited_template(tmp_path, 'pactiv_nwell = "NW.c"', 'pactiv_nwell = "NW.zz"'))
    with pytest.raises(rules.RuleTableError, match="no rule NW.zz"):
        edited.length("edges", "pactiv_nwell")


def test_grid(template):
    assert template.dbu_of(0.105) == 105
    with pytest.raises(rules.RuleTableError, match="off the 0.005 um grid"):
        template.dbu_of(0.1051)
    with pytest.raises(rules.RuleTableError, match="off the 0.005 um grid"):
        template.dbu_of(0.107)
    assert template.on_grid(0.3103) == pytest.approx(0.315)
    assert template.on_grid(0.3103, up=False) == pytest.approx(0.31)


def test_unknown_kit_fails(tmp_path):
    path = edited_template(tmp_path, "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc",
                           "$PDK_ROOT/nokit/libs.tech/klayout/tech/drc")
    with pytest.raises(rules.RuleTableError, match="nokit"):
        rules.load(path)
    path = edited_template(tmp_path, "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
                           "$PDK_ROOT/nokit/libs.tech/klayout/tech/nokit.lyp")
    with pytest.raises(rules.RuleTableError, match="nokit"):
        tech.layer(rules.load(path), "Metal1")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleTableError, match="PDK_ROOT is not set"):
        rules.load()


def test_layers_by_kit_name(template):
    assert tech.layer(template, "Metal1") == (8, 0)
    assert tech.layer(template, "Metal1.pin") == (8, 2)
    assert tech.layer(template, "prBoundary.boundary") == (189, 4)
    with pytest.raises(tech.LayerError, match="has no layer Metal9.drawing"):
        tech.layer(template, "Metal9")


def test_dual_rail_pairs(template):
    assert rules.dual_rail(template, "frill_inv_1") == []
    assert rules.dual_rail(template, "frill_xor3_dcvspgb_1")[0] == ("A", "AB")
    with pytest.raises(rules.RuleTableError, match="no entry for nokit_cell"):
        rules.dual_rail(template, "nokit_cell")


@pytest.mark.parametrize("entry, message", [
    ('frill_inv_1 = [["A"]]', "not a list of \\[true, complement\\] pairs"),
    ('frill_inv_1 = "A AB"', "not a list of \\[true, complement\\] pairs"),
    ('frill_inv_1 = [["A", "AB"], ["A", "Y"]]', "names a pin twice"),
])
def test_bad_dual_rail_entry_fails(tmp_path, entry, message):
    path = edited_template(tmp_path, "frill_inv_1 = []", entry)
    with pytest.raises(rules.RuleTableError, match=message):
        rules.dual_rail(rules.load(path), "frill_inv_1")


def test_legal_pairs_follow_the_list(template):
    # the sign-off configuration's legal expression is the rule table's, not a second copy
    import tomllib
    config = tomllib.loads((rules.ROOT / "signoff" / "frill.toml").read_text())
    stated = {cell["name"]: cell["legal"] for cell in config.get("cell", []) if "legal" in cell}
    for name in config["library"]["cells"]:
        inputs = {"A", "AB", "B", "BB", "C", "CB"}
        expected = rules.legal(rules.dual_rail(template, name), inputs)
        assert stated.get(name, "") == expected, name


def test_supplies_and_device_types(template):
    power, body = rules.supplies(template)
    assert power == {"VDD": True, "VSS": False} and body == []
    assert rules.device_types(template) == {"sg13_lv_nmos": False, "sg13_lv_pmos": True}


FRILL_SUPPLIES = 'power = ["VDD"]\nground = ["VSS"]\nbody = []\n\n# Each MOS'


@pytest.mark.parametrize("old, new, message", [
    (FRILL_SUPPLIES, 'power = []\nground = ["VSS"]\nbody = []\n\n# Each MOS', "names no power or no ground pin"),
    (FRILL_SUPPLIES, 'power = ["VDD"]\nground = ["VSS"]\nbody = ["VDD"]\n\n# Each MOS', "names a pin twice"),
    (FRILL_SUPPLIES, 'power = ["VDD"]\nground = ["VSS"]\n\n# Each MOS', r"\[profile.frill.supplies\] has no body"),
    (FRILL_SUPPLIES, 'power = "VDD"\nground = ["VSS"]\nbody = []\n\n# Each MOS', "power = 'VDD' is not a list of names"),
    ('sg13_lv_nmos = "nmos"\nsg13_lv_pmos = "pmos"\n\n# The pairing', 'sg13_lv_nmos = "nfet"\nsg13_lv_pmos = "pmos"\n\n# The pairing',
     "sg13_lv_nmos = 'nfet' is not nmos or pmos"),
    ('[profile.frill.devices]\nsg13_lv_nmos = "nmos"\nsg13_lv_pmos = "pmos"\n', '',
     r"\[profile.frill.devices\] gives no device subcircuit its type"),
])
def test_bad_supplies_or_devices_fail(tmp_path, old, new, message):
    path = edited_template(tmp_path, old, new)
    with pytest.raises(rules.RuleTableError, match=message):
        rules.load(path)


# the Metal1 track offset

OFFSET = ("tracks = 12\nrail_width = 0.26\n", "tracks = 11\noffset = 0.21\nrail_width = 0.26\n")


def offset_table(tmp_path, *edits):
    text = rules.DEFAULT.read_text()
    for old, new in (OFFSET, ("outer_tracks = [1, 10]", "outer_tracks = [1, 9]")) + edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def test_tracks_without_an_offset(template):
    assert template.track_y(0) == 0 and template.track_y(11) == pytest.approx(4.62)
    assert template.signal_tracks == list(range(1, 11))
    assert rules.load(None, "sg13g2_stdcell", rules.PROFILE).signal_tracks == list(range(1, 9))


def test_tracks_at_an_offset(tmp_path):
    # 0.21 + 0.42 k for k = 0 to 10; a 0.21 um landing on track 0 spans 0.105 to 0.315 um and touches
    # the 0.26 um rail (up to 0.13 um), as one on track 10 does at the top
    template = rules.load(offset_table(tmp_path))
    assert [template.track_y(k) for k in (0, 1, 10)] == pytest.approx([0.21, 0.63, 4.41])
    assert template.signal_tracks == list(range(1, 10))


# track 0 at 0.21 um takes a landing from 0.105 um up, so it is a signal track only under a rail that
# ends below 0.105 um
@pytest.mark.parametrize("rail, first", [("0.20", 0), ("0.21", 1), ("0.22", 1)])
def test_signal_tracks_clear_the_rail(tmp_path, rail, first):
    edit = ("rail_width = 0.26\n", f"rail_width = {rail}\n")
    template = rules.load(offset_table(tmp_path, edit))
    assert template.signal_tracks == list(range(first, 11 - first))


@pytest.mark.parametrize("edits, message", [
    pytest.param([("offset = 0.21", "offset = 0.205")], "offset 0.205 is neither 0 nor half the pitch",
                 id="5 nm under half a pitch"),
    pytest.param([("offset = 0.21", "offset = 0.215")], "offset 0.215 is neither 0 nor half the pitch",
                 id="5 nm over half a pitch"),
    pytest.param([("offset = 0.21", "offset = 0.42")], "offset 0.42 is neither 0 nor half the pitch",
                 id="a whole pitch"),
    pytest.param([("tracks = 11", "tracks = 12")], "is not 11 Metal1 pitches of 0.42 and twice the offset 0.21",
                 id="one track too many"),
    pytest.param([("tracks = 11", "tracks = 10")], "is not 9 Metal1 pitches of 0.42 and twice the offset 0.21",
                 id="one track too few"),
    pytest.param([("offset = 0.21", "offset = -0.21")], "offset = -0.21 is not a length or 0", id="negative"),
    pytest.param([("offset = 0.21", 'offset = "half"')], "offset = 'half' is not a length or 0", id="a word"),
    pytest.param([("outer_tracks = [1, 9]", "outer_tracks = [0, 9]")], r"are not all signal tracks \(1 to 9\)",
                 id="outer track under the rail"),
])
def test_bad_offset_fails(tmp_path, edits, message):
    path = offset_table(tmp_path, *edits)
    with pytest.raises(rules.RuleTableError, match=message) as caught:
        rules.load(path)
    assert str(path) in str(caught.value)


def test_flow_tracks_follow_the_offset(tmp_path, template):
    # our own tracks start at 0; a profile's offset moves Metal1 alone
    layers = flow.routing_layers(rules.expand(template["kit"]["technology_lef"]))
    assert "Metal1 Y 0 0.42\n" in flow.tracks_info(template, layers)
    moved = flow.tracks_info(rules.load(offset_table(tmp_path)), layers)
    assert "Metal1 Y 0.21 0.42\n" in moved and "Metal2 X 0.24 0.48\n" in moved
    assert moved.replace("Metal1 Y 0.21", "Metal1 Y 0").replace("Metal2 Y 0.21", "Metal2 Y 0") == \
        flow.tracks_info(template, layers)


# expected findings

KIT_PROFILE = "# The kit's own standard cells (sg13g2_stdcell) as delivered"
ENTRY = {"deck": "restoration", "cell": "frill_xor3_dcvspgb_1", "rule": "weak_high", "pin": "q",
         "reason": "the paper's CPL gate", "static_na": 4.7, "run": "make qa-frill"}


def toml_value(value):
    """A TOML value: text as a string, unless it starts with raw: (raw:inf is the float inf)."""
    if isinstance(value, str):
        return value[4:].strip() if value.startswith("raw:") else json.dumps(value)
    return repr(value)


def expected_table(tmp_path, *entries):
    """The rule table with expected findings added to the frill profile."""
    text = "".join("[[profile.frill.expected]]\n" + "".join(f"{key} = {toml_value(value)}\n"
                                                           for key, value in entry.items()) + "\n"
                   for entry in entries)
    return edited_template(tmp_path, KIT_PROFILE, text + KIT_PROFILE)


def test_expected_findings_read(tmp_path):
    other = dict(ENTRY, pin="qb", static_na=4)
    template = rules.load(expected_table(tmp_path, ENTRY, other))
    found = [entry for entry in rules.expected(template) if entry["cell"] == "frill_xor3_dcvspgb_1"]
    assert found == [ENTRY, other]
    assert rules.expected_key(ENTRY) == "qa:restoration:frill_xor3_dcvspgb_1:weak_high:q"


@pytest.mark.parametrize("change, message", [
    ({"note": "more"}, "has an unknown key note"),
    ({"reason": None}, "has no reason"),
    ({"reason": ""}, "reason = '' is not a text"),
    ({"reason": "raw: 3"}, "reason = 3 is not a text"),
    ({"static_na": None}, "has no static_na"),
    ({"static_na": 0}, "static_na = 0 is not a positive number"),
    ({"static_na": -4.7}, "static_na = -4.7 is not a positive number"),
    ({"static_na": "raw:nan"}, "static_na = nan is not a positive number"),
    ({"static_na": "raw:inf"}, "static_na = inf is not a positive number"),
    ({"static_na": "4.7"}, "static_na = '4.7' is not a positive number"),
    ({"run": None}, "has no run"),
    ({"pin": None}, "has no pin"),
    ({"deck": None}, "has no deck"),
    ({"cell": "frill_case"}, r"names frill_case, which \[profile.frill.dual_rail\] does not list"),
    ({"deck": "pairing", "rule": "pair_load"}, "expects pair_load of the pairing deck; only weak_high"),
    ({"rule": "contention"}, "expects contention of the restoration deck; only weak_high"),
    ({"deck": "restoration_spice", "rule": "disagreement"}, "expects disagreement of the restoration_spice deck"),
])
def test_bad_expected_finding_fails(tmp_path, change, message):
    entry = {key: value for key, value in (ENTRY | change).items() if value is not None}
    path = expected_table(tmp_path, entry)
    with pytest.raises(rules.RuleTableError, match=message) as caught:
        rules.load(path)
    assert str(path) in str(caught.value) and "[[profile.frill.expected]] entry" in str(caught.value)


def test_expected_finding_twice_fails(tmp_path):
    with pytest.raises(rules.RuleTableError, match="repeats qa:restoration:frill_xor3_dcvspgb_1:weak_high:q"):
        rules.load(expected_table(tmp_path, ENTRY, dict(ENTRY, reason="again")))
    assert rules.load(expected_table(tmp_path, ENTRY, dict(ENTRY, rule="weak_low")))


def test_expected_table_must_be_an_array(tmp_path):
    # the committed entries go first, because TOML will not hold a table and an array of the same name
    text = re.sub(r"(?ms)^\[\[profile\.frill\.expected\]\].*?\n\n", "", rules.DEFAULT.read_text())
    assert not re.search(r"(?m)^\[\[profile\.frill\.expected\]\]", text)
    path = tmp_path / "template.toml"
    path.write_text(text.replace(KIT_PROFILE, '[profile.frill.expected]\ncell = "frill_inv_1"\n\n' + KIT_PROFILE))
    with pytest.raises(rules.RuleTableError, match="is not an array of tables"):
        rules.load(path)
