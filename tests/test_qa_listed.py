# Findings of our own library against the listed misses of signoff/pending

import json

from frill.qa import listed


def report(folder, deck, findings):
    folder.mkdir(exist_ok=True)
    (folder / f"{deck}.json").write_text(json.dumps({"deck": deck, "findings": findings}))


def pending(path, *keys):
    path.write_text("todo:other                  not a qa row\n" + "".join(f"{key}   a reason\n" for key in keys))
    return path


PAIR = {"cell": "frill_case", "rule": "pair_load", "pin": "XB"}
RAIL = {"cell": "frill_case", "rule": "rail_width"}


def test_every_finding_listed_passes(tmp_path):
    report(tmp_path / "qa", "pairing", [PAIR])
    report(tmp_path / "qa", "template", [RAIL])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB", "qa:template:frill_case:rail_width")
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 0


def test_clean_reports_and_no_rows_pass(tmp_path):
    report(tmp_path / "qa", "template", [])
    assert listed.main([str(tmp_path / "qa"), str(pending(tmp_path / "pending"))]) == 0


def test_unlisted_finding_fails(tmp_path, capsys):
    report(tmp_path / "qa", "pairing", [PAIR, dict(PAIR, pin="X")])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 1
    assert "qa:pairing:frill_case:pair_load:X is a finding" in capsys.readouterr().out


def test_row_with_no_finding_fails(tmp_path, capsys):
    report(tmp_path / "qa", "pairing", [])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 1
    assert "stands in signoff/pending with no finding" in capsys.readouterr().out


def test_missing_and_garbled_inputs_stop(tmp_path):
    rows = pending(tmp_path / "pending")
    assert listed.main([str(tmp_path / "none"), str(rows)]) == 2
    (tmp_path / "qa").mkdir()
    (tmp_path / "qa" / "pairing.json").write_text("{not json")
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 2
    report(tmp_path / "ok", "template", [])
    assert listed.main([str(tmp_path / "ok"), str(tmp_path / "nopending")]) == 2


def test_named_decks_only(tmp_path):
    report(tmp_path / "qa", "restoration", [])
    rows = pending(tmp_path / "pending", "qa:pairing:frill_case:pair_load:XB")
    assert listed.main([str(tmp_path / "qa"), str(rows), "restoration"]) == 0
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 1
    assert listed.main([str(tmp_path / "qa"), str(rows), "nokit"]) == 2


def test_restoration_disagreements_are_findings(tmp_path):
    (tmp_path / "qa").mkdir()
    (tmp_path / "qa" / "restoration_spice.json").write_text(json.dumps(
        {"nets": [], "disagreements": [{"cell": "frill_case", "net": "q", "deck": "clean", "verdict": "flagged"}]}))
    assert listed.main([str(tmp_path / "qa"), str(pending(tmp_path / "none"))]) == 1
    rows = pending(tmp_path / "pending", "qa:restoration_spice:frill_case:disagreement:q")
    assert listed.main([str(tmp_path / "qa"), str(rows)]) == 0
