"""Deck reports: a KLayout marker database, a JSON list of findings and a short Markdown page."""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from frill.qa import QAError

# What each rule of each deck measures and why it matters to a user of the library. A profile's
# [reasons] table adds the cause found on its own library.
REASONS = {
    "template": {
        "height": "The cell must be exactly one row high, in its prBoundary and its LEF SIZE, or it cannot be "
                  "placed in a row.",
        "width": "The cell must be a whole number of sites wide, with the LEF equal to the layout, or placement "
                 "leaves gaps or overlaps.",
        "rail_width": "The power and ground rails must have the template's width, or the rails of abutted "
                      "cells step or fail to join.",
        "rail_centre": "A rail must be centred on its cell edge, so that the rails of flipped rows line up.",
        "rail_pin": "The top rail must carry the label of a power pin of the profile and the bottom rail that of "
                    "a ground pin, or the cell's supplies are named otherwise than the profile says and the LEF "
                    "and netlists cannot be tied to the rails.",
        "pin_access": "A router reaches a pin through a Via1 landing centred on a Metal2 and Metal1 track "
                      "crossing inside the pin, and a pin with no such landing cannot be reached on the grid.",
        "pair_tracks": "The two pins of a dual-rail pair must land on neighbouring Metal1 tracks, so that the "
                       "pair can be routed side by side and see the same coupling.",
        "nwell": "NWell must follow the template's heights and overhang, so that the wells of neighbours merge "
                 "into one band with no gap or notch.",
        "psd": "pSD must follow the template's band across the whole cell, so that the implants of neighbours "
               "merge with no gap or corner contact.",
        "tap_implant": "The tap cell's pSD must keep its inset from every edge, so that it never meets a "
                       "neighbour's pSD at a corner.",
        "edge_activ": "Activ must keep half the kit's spacing from every edge, so that cells abut in any flip "
                      "without a DRC error.",
        "edge_gatpoly": "GatPoly must keep half the kit's spacing from every edge, so that cells abut in any "
                        "flip without a DRC error.",
        "edge_metal1": "Metal1 off the rails must keep half the kit's spacing from every edge, so that cells "
                       "abut in any flip without a DRC error.",
        "pactiv_psd": "A PMOS diffusion must lie inside its own cell's pSD by pSD.c, because a tapless "
                      "neighbour gives it no implant.",
        "pgate_psd": "A PMOS gate must lie inside its own cell's pSD by pSD.i, because a tapless neighbour "
                     "gives it no implant.",
        "pactiv_nwell": "A PMOS diffusion must lie inside its own cell's NWell by NW.c, so that a cell at a row "
                        "end is DRC clean.",
        "tap_pitch": "Every logic cell of a placed block must lie within the tap pitch of a tap in its row, or "
                     "its wells are not tied closely enough against latch-up.",
    },
    "pairing": {
        "pair_entry": "The profile lists no pairs for this macro, so its dual-rail pins were not checked at all.",
        "pair_pins": "A pin of a listed pair is missing from the LEF or the netlist, so the pair cannot be "
                     "routed or characterised as a pair.",
        "pair_unlisted": "A pin and its apparent complement are not listed as a pair, so the pairing checks and "
                         "the legal input states pass them by.",
        "pair_load": "The two pins of a pair carry loads further apart than the ratio allows, so the rails of "
                     "the pair that drives them arrive with skew.",
        "pair_agreement": "The deck's load of a pin lies outside the band of its ngspice figure, or the two give "
                          "the pair opposite verdicts, so the deck's estimate cannot be trusted for that pin.",
    },
    "restoration": {
        "weak_high": "A net that is high only through an NMOS sits a threshold below VDD, so a PMOS that it "
                     "gates stays partly on and leaks, and an output that it drives is slow and weak.",
        "weak_low": "A net that is low only through a PMOS sits a threshold above VSS, so an NMOS that it gates "
                    "stays partly on and leaks, and an output that it drives is slow and weak.",
        "contention": "A net is driven high and low at once in a legal state, so it draws static current and "
                      "settles at neither level.",
        "restorer": "A PMOS pull-up on a pass node is none of the restorers that the deck knows, so the node's "
                    "level rests on a device that the deck cannot judge.",
        "floating": "A net that gates a device is joined to no supply or input in a legal state, as the storage "
                    "node of a latch without a keeper is, so it keeps its level only as charge. Leakage moves it "
                    "until the PMOS that a high gates, or the NMOS that a low gates, turns partly on.",
        "undecided": "A net that gates a device settles at no level in a legal state, because its loop holds "
                     "neither level or the state never settles, so the deck could not judge the devices that "
                     "it gates there and the cell is not judged in full.",
        "undecided_output": "An output settles at no level in a legal state: nothing drives it (a disabled "
                            "tristate output does this by design), it is held only as charge, or its loop holds "
                            "neither level. Whatever the output drives sees no defined level in that state.",
    },
}


def reason(deck, rule, profile_reasons=None):
    """The reason for a rule, with the profile's own cause after it. A rule with no reason stops the
    report, so that no finding goes out unexplained."""
    general = REASONS.get(deck, {}).get(rule)
    if not general:
        raise QAError(f"the {deck} deck has no reason for its rule {rule}")
    specific = (profile_reasons or {}).get(rule)
    return f"{general} {specific}" if specific else general


def number(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.4f}".rstrip("0").rstrip(".") or "0"
    return str(value)


def markers(path, deck, cells, findings):
    database = rdb.ReportDatabase(deck)
    database.generator = f"python -m frill.qa {deck}"
    categories, places = {}, {}
    for name in cells:
        places[name] = database.create_cell(name)
    for finding in findings:
        if finding.rule not in categories:
            categories[finding.rule] = database.create_category(finding.rule)
        cell = places.get(finding.cell) or places.setdefault(finding.cell, database.create_cell(finding.cell))
        item = database.create_item(cell.rdb_id(), categories[finding.rule].rdb_id())
        left, bottom, right, top = finding.box or (finding.x - 0.01, finding.y - 0.01, finding.x + 0.01, finding.y + 0.01)
        item.add_value(db.DBox(left, bottom, right, top))
        item.add_value(finding.text)
    database.save(str(path))


def write(folder, deck, profile, cells, findings, command, notes=(), reasons=None, pairs=None, layout=True,
          extra=None):
    """DECK.lyrdb (where there is a layout to mark), DECK.json and DECK.md in the report folder."""
    folder = Path(folder)
    findings = sorted(findings, key=lambda finding: (finding.cell, finding.rule, finding.y, finding.x, finding.text))
    text = markdown(deck, profile, cells, findings, command, notes, reasons or {})
    folder.mkdir(parents=True, exist_ok=True)
    if layout:
        markers(folder / f"{deck}.lyrdb", deck, cells, findings)
    record = {"deck": deck, "profile": profile, "command": command, "cells": list(cells), "notes": list(notes)}
    if pairs is not None:
        record["pairs"] = pairs
    record.update(extra or {})
    record["findings"] = [finding.record() for finding in findings]
    (folder / f"{deck}.json").write_text(json.dumps(record, indent=1) + "\n")
    if pairs:
        text = text.rstrip("\n") + "\n\n" + pair_table(pairs)
    if extra and extra.get("nets"):
        text = text.rstrip("\n") + "\n\n" + restorer_table(extra["nets"])
    if extra and extra.get("coverage"):
        text = text.rstrip("\n") + coverage_table(extra["coverage"])
    (folder / f"{deck}.md").write_text(text)


def restorer_table(nets):
    lines = ["| Cell | Net driven by an NMOS pass device | Restored by |", "| --- | --- | --- |"]
    lines += [f"| `{row['cell']}` | {row['net']} | {row['restorer']} |" for row in nets]
    return "\n".join(lines) + "\n"


def coverage_table(cells):
    """The cells whose nets took more than a plain settle, or that were not judged in full."""
    rows = [row for row in cells if row["vectors_tried"] or row["held_as_charge"] or row["undecided"]]
    if not rows:
        return "\n"
    names = lambda nets: ", ".join(nets) or "none"
    verdict = lambda row: "judged in full" if row["judged_in_full"] else "not judged in full"
    lines = ["", "", "These cells had nets without a level until each level that they can hold was tried, or were "
             "not judged in full. Every other cell settled in every vector.", "",
             "| Cell | Vectors | Vectors settled by trying levels | States judged | Nets settled by trying levels | "
             "Held only as charge | Undecided nets | Undecided vectors | Verdict |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| `{row['cell']}` | {row['vectors']} | {row['vectors_tried']} | {row['states']} | "
              f"{names(row['settled_by_trying'])} | {names(row['held_as_charge'])} | {names(row['undecided'])} | "
              f"{len(row['undecided_vectors'])} | {verdict(row)} |" for row in rows]
    return "\n".join(lines) + "\n"


def pair_table(pairs):
    femto = lambda farad: f"{farad * 1e15:.3f}"
    lines = ["| Cell | Pair | Load (fF) | Ratio | ngspice load (fF) | ngspice ratio |", "| --- | --- | --- | --- | --- | --- |"]
    for row in pairs:
        measured = row.get("measured")
        ngspice = (f"{femto(measured['true_F'])} / {femto(measured['complement_F'])} | {measured['ratio']:.3f}"
                   if measured else "not run | not run")
        lines.append(f"| `{row['cell']}` | {row['true']}/{row['complement']} | {femto(row['true_F'])} / "
                     f"{femto(row['complement_F'])} | {row['ratio']:.3f} | {ngspice} |")
    return "\n".join(lines) + "\n"


def markdown(deck, profile, cells, findings, command, notes, reasons):
    counts = Counter(finding.rule for finding in findings)
    flagged = {finding.cell for finding in findings}
    lines = [f"## {deck.capitalize()} deck, profile {profile}", "",
             f"`{command}` checked {len(cells)} cells and found {len(findings)} "
             f"{'finding' if len(findings) == 1 else 'findings'} in {len(flagged)} of them.", ""]
    lines += [f"{note}" for note in notes]
    if notes:
        lines.append("")
    if counts:
        lines += ["| Rule | Findings | Cells | Why it fires |", "| --- | --- | --- | --- |"]
        for rule, count in sorted(counts.items()):
            cells_of_rule = len({finding.cell for finding in findings if finding.rule == rule})
            lines.append(f"| {rule} | {count} | {cells_of_rule} | {reason(deck, rule, reasons)} |")
        lines += ["", "| Cell | Rule | Place (um) | Measured | Limit | Finding |", "| --- | --- | --- | --- | --- | --- |"]
        for finding in findings:
            unit = f" {finding.unit}" if finding.value is not None and finding.unit else ""
            lines.append(f"| `{finding.cell}` | {finding.rule} | {number(finding.x)}, {number(finding.y)} | "
                         f"{number(finding.value)}{unit} | {number(finding.limit)} | {finding.text} |")
    return "\n".join(lines) + "\n"
