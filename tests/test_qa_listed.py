# Findings of our own library against the expected findings of the profile and the listed misses of signoff/pending

import json
import re

import pytest

from frill import rules
from frill.qa import doc, listed


def report(folder, deck, findings, profile="frill"):
    folder.mkdir(exist_ok=True)
    (folder / f"{deck}.json").write_text(json.dumps({"deck": deck, "profile": profile, "findings": findings}))
    (folder / f"{deck}.md").write_text(f"## {deck.capitalize()} deck\n")


def pending(path, *keys):
    path.write_text("todo:other                  not a qa row\n" + "".join(f"{key}   a reason\n" for key in keys))
    return path


def toml_value(value):
    return json.dumps(value) if isinstance(value, str) else repr(value)


@pytest.fixture
def table(tmp_path):
    """A rule table whose frill profile lists the case cells and the given expected findings, and no other."""
    def made(*entries):
        text = re.sub(r"\[\[profile\.frill\.expected\]\]\n(?:[^\[\n][^\n]*\n)*\n?", "", rules.DEFAULT.read_text())
        text = text.replace("[profile.frill.dual_rail]\n", "[profile.frill.dual_rail]\nfrill_case = []\n"
                            "frill_other = []\n")
        text += "".join("\n[[profile.frill.expected]]\n" + "".join(f"{key} = {toml_value(value)}\n"
                                                                  for key, value in entry.items())
                        for entry in entries)
        path = tmp_path / f"table{len(list(tmp_path.glob('table*')))}.toml"
        path.write_text(text)
        return path
    return made


def compare(folder, rows, table, *decks):
    return listed.main([str(folder), str(rows), *decks, "--profile", "frill", "--rules", str(table)])


PAIR = {"cell": "frill_case", "rule": "pair_load", "pin": "XB"}
RAIL = {"cell": "frill_case", "rule": "rail_width"}


def test_every_finding_listed_passes(tmp_path, table):
    report(tmp_path / "qa", "pairing", [PAIR])
    report(tmp_path / "qa", "template", [RAIL])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB", "qa:template:frill_case:rail_width")
    assert compare(tmp_path / "qa", rows, table()) == 0


def test_clean_reports_and_no_rows_pass(tmp_path, table):
    report(tmp_path / "qa", "template", [])
    assert compare(tmp_path / "qa", pending(tmp_path / "pending"), table()) == 0


def test_unlisted_finding_fails(tmp_path, table, capsys):
    report(tmp_path / "qa", "pairing", [PAIR, dict(PAIR, pin="X")])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert compare(tmp_path / "qa", rows, table()) == 1
    assert "qa:pairing:frill_case:pair_load:X is a finding that signoff/pending does not list" in capsys.readouterr().out


def test_row_with_no_finding_fails(tmp_path, table, capsys):
    report(tmp_path / "qa", "pairing", [])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert compare(tmp_path / "qa", rows, table()) == 1
    assert "stands in signoff/pending with no finding" in capsys.readouterr().out


def test_missing_and_garbled_inputs_stop(tmp_path, table):
    rows = pending(tmp_path / "pending")
    assert compare(tmp_path / "none", rows, table()) == 2
    (tmp_path / "qa").mkdir()
    (tmp_path / "qa" / "pairing.json").write_text("{not json")
    assert compare(tmp_path / "qa", rows, table()) == 2
    report(tmp_path / "ok", "template", [])
    assert compare(tmp_path / "ok", tmp_path / "nopending", table()) == 2
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[profile.frill\n")
    assert compare(tmp_path / "ok", rows, garbled) == 2
    assert listed.main([str(tmp_path / "ok"), str(rows)]) == 2


def test_named_decks_only(tmp_path, table):
    report(tmp_path / "qa", "restoration", [])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert compare(tmp_path / "qa", rows, table(), "restoration") == 0
    assert compare(tmp_path / "qa", rows, table()) == 1
    assert compare(tmp_path / "qa", rows, table(), "nokit") == 2


def test_restoration_disagreements_are_findings(tmp_path, table):
    (tmp_path / "qa").mkdir()
    (tmp_path / "qa" / "restoration_spice.json").write_text(json.dumps(
        {"nets": [], "disagreements": [{"cell": "frill_case", "net": "q", "deck": "clean", "verdict": "flagged"}]}))
    assert compare(tmp_path / "qa", pending(tmp_path / "none"), table()) == 1
    rows = pending(tmp_path / "pending", "qa:restoration_spice:frill_case:disagreement:q")
    assert compare(tmp_path / "qa", rows, table()) == 0


# expected findings

EXPECTED = {"deck": "restoration", "cell": "frill_case", "rule": "weak_high", "pin": "q",
            "reason": "the paper's CPL gate", "static_na": 4.7, "run": "make qa-frill"}
WEAK = {"cell": "frill_case", "rule": "weak_high", "pin": "q"}


def net(cell="frill_case", name="q", verdict="flagged", currents=(1.2e-9, 4.7e-9), level="high"):
    vectors = [{"vector": f"A={index}", "dc": {"free": current, "clamped": 2e-11}} for index, current in
               enumerate(currents)]
    return {"cell": cell, "net": name, "level": level, "verdict": verdict, "deck": "flagged", "vectors": vectors}


def checked(folder, nets=(), not_judged=(), disagreements=()):
    folder.mkdir(exist_ok=True)
    (folder / "restoration_spice.json").write_text(json.dumps(
        {"nets": list(nets), "not_judged": list(not_judged), "disagreements": list(disagreements)}))


def run_expected(tmp_path, table, findings, nets, *entries, rows=()):
    report(tmp_path / "qa", "restoration", findings)
    checked(tmp_path / "qa", nets)
    return compare(tmp_path / "qa", pending(tmp_path / "pending", *rows), table(*entries))


def test_expected_finding_passes_and_prints_both_figures(tmp_path, table, capsys):
    assert run_expected(tmp_path, table, [WEAK], [net()], EXPECTED) == 0
    out = capsys.readouterr().out
    assert ("qa:restoration:frill_case:weak_high:q expected (the paper's CPL gate): deck found, ngspice flagged, "
            "static current in DC 4.7 nA measured, 4.7 nA in the table (make qa-frill)") in out
    assert "1 findings, 1 of them expected and 0 listed misses, 1 expected" in out


def test_expected_finding_that_does_not_fire_fails(tmp_path, table, capsys):
    assert run_expected(tmp_path, table, [], [net()], EXPECTED) == 1
    assert "weak_high:q is expected and the deck did not find it" in capsys.readouterr().out


@pytest.mark.parametrize("finding", [
    pytest.param(dict(WEAK, cell="frill_other"), id="same rule on another cell"),
    pytest.param(dict(WEAK, pin="qb"), id="another pin of the same cell"),
    pytest.param(dict(WEAK, rule="contention"), id="another rule on the same pin"),
    pytest.param({"cell": "frill_case", "rule": "weak_high"}, id="the same rule with no pin"),
])
def test_expected_finding_passes_no_other(tmp_path, table, capsys, finding):
    assert run_expected(tmp_path, table, [WEAK, finding], [net()], EXPECTED) == 1
    key = listed.keys(finding, "restoration")
    assert f"{key} is a finding that signoff/pending does not list and the profile does not expect" in \
        capsys.readouterr().out


@pytest.mark.parametrize("nets, not_judged, verdict", [
    ([net(verdict="clean")], [], "clean"),
    ([net(verdict="undecided")], [], "undecided"),
    ([], [{"cell": "frill_case", "net": "q", "level": "high"}], "not judged"),
    ([], [], "no candidate"),
    ([net(level="low")], [], "no candidate"),
    ([net(cell="frill_other")], [], "no candidate"),
])
def test_expected_finding_needs_the_ngspice_flag(tmp_path, table, capsys, nets, not_judged, verdict):
    report(tmp_path / "qa", "restoration", [WEAK])
    checked(tmp_path / "qa", nets, not_judged)
    assert compare(tmp_path / "qa", pending(tmp_path / "pending"), table(EXPECTED)) == 1
    assert f"weak_high:q is expected and ngspice gives its net {verdict}, not flagged" in capsys.readouterr().out


@pytest.mark.parametrize("measured, status", [(4.79, 0), (4.80, 1), (4.61, 0), (4.60, 1), (9.4, 1), (2.35, 1)])
def test_measured_figure_within_two_percent_of_the_table(tmp_path, table, capsys, measured, status):
    assert run_expected(tmp_path, table, [WEAK], [net(currents=(measured * 1e-9,))], EXPECTED) == status
    assert ("more than 2% from the table's 4.7 nA" in capsys.readouterr().out) == bool(status)


@pytest.mark.parametrize("currents", [(1.2e-9, 4.7e-9), (4.7e-9, 1.2e-9)])
def test_figure_is_the_greatest_vector(currents):
    assert listed.confirmation({"nets": [net(currents=currents)], "not_judged": []}, EXPECTED) == \
        ("flagged", pytest.approx(4.7, rel=1e-9, abs=0))


def test_expected_finding_also_listed_as_a_miss_fails(tmp_path, table, capsys):
    rows = ["qa:restoration:frill_case:weak_high:q"]
    assert run_expected(tmp_path, table, [WEAK], [net()], EXPECTED, rows=rows) == 1
    assert "weak_high:q is expected and also stands in signoff/pending as a miss" in capsys.readouterr().out


def test_expected_finding_of_a_deck_not_compared(tmp_path, table):
    report(tmp_path / "qa", "template", [])
    assert compare(tmp_path / "qa", pending(tmp_path / "pending"), table(EXPECTED), "template") == 0
    assert compare(tmp_path / "qa", pending(tmp_path / "pending"), table(EXPECTED)) == 2


@pytest.mark.parametrize("text", [None, "{not json", "[]", '{"nets": [{"cell": "frill_case"}], "not_judged": []}',
                                  json.dumps({"nets": [net(currents=())], "not_judged": []}),
                                  json.dumps({"nets": [net(currents=(float("nan"),))], "not_judged": []}),
                                  json.dumps({"nets": [net(currents=("4.7",))], "not_judged": []})])
def test_missing_or_garbled_ngspice_result_stops(tmp_path, table, capsys, text):
    report(tmp_path / "qa", "restoration", [WEAK])
    if text is not None:
        (tmp_path / "qa" / "restoration_spice.json").write_text(text)
    assert compare(tmp_path / "qa", pending(tmp_path / "pending"), table(EXPECTED)) == 2
    assert "restoration_spice.json" in capsys.readouterr().err


# the QA page

@pytest.fixture
def verdicts_left_out(monkeypatch):
    # the fake results hold only what the expected findings need, not the verdict table's figures
    monkeypatch.setattr(doc, "ngspice_table", lambda path: [])


def test_page_gives_expected_findings_with_both_figures(tmp_path, table, verdicts_left_out):
    report(tmp_path / "qa", "restoration", [WEAK])
    checked(tmp_path / "qa", [net(currents=(4.62e-9,))])
    text = doc.page("the case library", tmp_path / "qa", table(EXPECTED, dict(EXPECTED, pin="qb", static_na=4.6)))
    section = text[text.index("## Expected findings"):]
    assert ("| `frill_case` | restoration | weak_high | q | yes | flagged | 4.62 | 4.7 | make qa-frill | "
            "the paper's CPL gate |") in section
    assert "| `frill_case` | restoration | weak_high | qb | no | no candidate | none | 4.6 |" in section


def test_page_without_expected_findings_has_no_section(tmp_path, table, verdicts_left_out):
    report(tmp_path / "qa", "restoration", [])
    assert "Expected findings" not in doc.page("the case library", tmp_path / "qa", table())


def test_page_stops_without_the_ngspice_result(tmp_path, table):
    report(tmp_path / "qa", "restoration", [WEAK])
    with pytest.raises(SystemExit, match="restoration_spice.json: no result"):
        doc.page("the case library", tmp_path / "qa", table(EXPECTED))
    report(tmp_path / "mixed", "restoration", [WEAK])
    report(tmp_path / "mixed", "template", [], profile="sg13g2_stdcell")
    with pytest.raises(SystemExit, match="not one"):
        doc.page("the case library", tmp_path / "mixed", table(EXPECTED))
