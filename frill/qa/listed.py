"""Findings of our own library against its listed misses: every finding of the deck reports in a folder
must stand as a row of signoff/pending keyed qa:DECK:CELL:RULE (and :PIN where the finding names a
pin), and every such row must still have its finding; given decks, only theirs are compared. Anything else fails, so a new fault is never
hidden by an old miss."""

import json
import sys
from pathlib import Path

DECKS = ("template", "pairing", "restoration", "restoration_spice")


def keys(finding, deck):
    key = f"qa:{deck}:{finding['cell']}:{finding['rule']}"
    return key + (f":{finding['pin']}" if finding.get("pin") else "")


def main(argv):
    if len(argv) < 2 or any(deck not in DECKS for deck in argv[2:]):
        print(f"usage: python -m frill.qa.listed REPORT_FOLDER PENDING [DECK...], decks of {', '.join(DECKS)}",
              file=sys.stderr)
        return 2
    folder, pending = Path(argv[0]), Path(argv[1])
    decks = argv[2:] or DECKS
    try:
        rows = {line.split()[0] for line in pending.read_text().splitlines()
                if line.strip() and line.split()[0].split(":")[:2] in [["qa", deck] for deck in decks]}
    except OSError as error:
        print(f"frill.qa.listed: {pending}: cannot read the pending list ({error.strerror})", file=sys.stderr)
        return 2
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
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"frill.qa.listed: {path}: not a deck report ({error})", file=sys.stderr)
            return 2
        found |= {keys(finding, deck) for finding in findings}
    if not reports:
        print(f"frill.qa.listed: {folder}: no deck report", file=sys.stderr)
        return 2
    unlisted, stale = sorted(found - rows), sorted(rows - found)
    for key in unlisted:
        print(f"frill.qa.listed: {key} is a finding that signoff/pending does not list")
    for key in stale:
        print(f"frill.qa.listed: {key} stands in signoff/pending with no finding under it")
    print(f"frill.qa.listed: {len(found)} findings, {len(found) - len(unlisted)} of them listed misses")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
