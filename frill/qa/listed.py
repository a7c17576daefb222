"""Findings of our own library against the profile's expected findings and the listed misses of
signoff/pending: every finding in the deck reports of a folder must be expected, with its net flagged by
ngspice too, or stand as a row keyed qa:DECK:CELL:RULE[:PIN], and every expected finding and every row
must still have its finding. Given decks, only theirs are compared."""

import argparse
import json
import math
import sys
from pathlib import Path

from frill import rules

DECKS = ("template", "pairing", "restoration", "restoration_spice")
# how far the measured static current may lie from the table's figure, which is rounded when it is written
FIGURE_BAND = 0.02
LEVELS = {"weak_high": "high", "weak_low": "low"}


class ReportError(Exception):
    pass


def keys(finding, deck):
    key = f"qa:{deck}:{finding['cell']}:{finding['rule']}"
    return key + (f":{finding['pin']}" if finding.get("pin") else "")


def confirmation(report, entry):
    """(ngspice verdict, static current in nA or None) of an expected finding's net in the written result
    of python -m frill.qa.restoration_spice. The current is the DC figure through the devices that the net
    gates, the greatest over the vectors in which the net is driven to its level."""
    level = LEVELS[entry["rule"]]
    try:
        for net in report["nets"]:
            if (net["cell"], net["net"], net["level"]) != (entry["cell"], entry["pin"], level):
                continue
            currents = [vector["dc"]["free"] for vector in net["vectors"]]
            if not currents or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                       and math.isfinite(value) and value >= 0 for value in currents):
                raise ReportError(f"no DC figure for {entry['pin']} of {entry['cell']}")
            if not isinstance(net["verdict"], str):
                raise ReportError(f"no verdict for {entry['pin']} of {entry['cell']}")
            return net["verdict"], max(currents) * 1e9
        for net in report["not_judged"]:
            if (net["cell"], net["net"], net["level"]) == (entry["cell"], entry["pin"], level):
                return "not judged", None
    except (KeyError, TypeError) as error:
        raise ReportError(f"not a result of python -m frill.qa.restoration_spice ({error!r})") from None
    return "no candidate", None


def read_reports(folder, decks):
    """({finding key}, number of reports read)."""
    found, reports = set(), 0
    for deck in decks:
        path = folder / f"{deck}.json"
        if not path.is_file():
            continue
        reports += 1
        try:
            data = json.loads(path.read_text())
            # the ngspice check of the restoration deck lists its disagreements with the deck
            findings = data["findings"] if deck != "restoration_spice" else [
                {"cell": item["cell"], "rule": "disagreement", "pin": item["net"]} for item in data["disagreements"]]
            found |= {keys(finding, deck) for finding in findings}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReportError(f"{path}: not a deck report ({error})") from None
    return found, reports


def read_checked(folder):
    path = folder / "restoration_spice.json"
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise ReportError(f"{path}: no result of python -m frill.qa.restoration_spice, so no expected finding "
                          "of the restoration deck can be confirmed") from None
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a result of python -m frill.qa.restoration_spice")
    return path, data


def judge(entry, fired, checked):
    """The problems of one expected finding, and its printed line."""
    key = rules.expected_key(entry)
    path, report = checked
    try:
        verdict, current = confirmation(report, entry)
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None
    problems = []
    if not fired:
        problems.append(f"{key} is expected and the deck did not find it")
    if verdict != "flagged":
        problems.append(f"{key} is expected and ngspice gives its net {verdict}, not flagged")
    tabled = entry["static_na"]
    if current is not None and abs(current - tabled) > FIGURE_BAND * tabled:
        problems.append(f"{key} draws {current:.4g} nA in DC, more than {FIGURE_BAND:.0%} from the table's "
                        f"{tabled:g} nA")
    measured = f"{current:.4g} nA" if current is not None else "none"
    line = (f"{key} expected ({entry['reason']}): deck {'found' if fired else 'not found'}, ngspice {verdict}, "
            f"static current in DC {measured} measured, {tabled:g} nA in the table ({entry['run']})")
    return problems, line


def parser():
    found = argparse.ArgumentParser(prog="python -m frill.qa.listed")
    found.add_argument("folder", help="the folder of the deck reports")
    found.add_argument("pending", help="signoff/pending")
    found.add_argument("decks", nargs="*", help=f"decks to compare, of {', '.join(DECKS)}; all by default")
    found.add_argument("--profile", required=True)
    found.add_argument("--rules", default=str(rules.DEFAULT))
    return found


def main(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    if any(deck not in DECKS for deck in options.decks):
        print(f"frill.qa.listed: decks are {', '.join(DECKS)}", file=sys.stderr)
        return 2
    folder, pending = Path(options.folder), Path(options.pending)
    decks = options.decks or DECKS
    try:
        template = rules.load(options.rules, options.profile, rules.PROFILE)
    except rules.RuleTableError as error:
        print(f"frill.qa.listed: {error}", file=sys.stderr)
        return 2
    expected = [entry for entry in rules.expected(template) if entry["deck"] in decks]
    try:
        rows = {line.split()[0] for line in pending.read_text().splitlines()
                if line.strip() and line.split()[0].split(":")[:2] in [["qa", deck] for deck in decks]}
    except OSError as error:
        print(f"frill.qa.listed: {pending}: cannot read the pending list ({error.strerror})", file=sys.stderr)
        return 2
    try:
        found, reports = read_reports(folder, decks)
        if not reports:
            raise ReportError(f"{folder}: no deck report")
        checked = read_checked(folder) if expected else None
        judged = [judge(entry, rules.expected_key(entry) in found, checked) for entry in expected]
    except ReportError as error:
        print(f"frill.qa.listed: {error}", file=sys.stderr)
        return 2

    wanted = {rules.expected_key(entry) for entry in expected}
    problems = [problem for entry_problems, _ in judged for problem in entry_problems]
    problems += [f"{key} is expected and also stands in signoff/pending as a miss" for key in sorted(wanted & rows)]
    unlisted = sorted(found - rows - wanted)
    problems += [f"{key} is a finding that signoff/pending does not list and the profile does not expect"
                 for key in unlisted]
    problems += [f"{key} stands in signoff/pending with no finding under it" for key in sorted(rows - found)]
    for _, line in judged:
        print(f"frill.qa.listed: {line}")
    for problem in problems:
        print(f"frill.qa.listed: {problem}")
    listed = len(found & rows)
    print(f"frill.qa.listed: {len(found)} findings, {len(found & wanted)} of them expected and {listed} listed "
          f"misses, {len(expected)} expected")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
