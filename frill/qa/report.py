"""Deck reports: a KLayout marker database, a JSON list of findings and a short Markdown page."""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb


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
    folder.mkdir(parents=True, exist_ok=True)
    findings = sorted(findings, key=lambda finding: (finding.cell, finding.rule, finding.y, finding.x, finding.text))
    if layout:
        markers(folder / f"{deck}.lyrdb", deck, cells, findings)
    record = {"deck": deck, "profile": profile, "command": command, "cells": list(cells), "notes": list(notes)}
    if pairs is not None:
        record["pairs"] = pairs
    record.update(extra or {})
    record["findings"] = [finding.record() for finding in findings]
    (folder / f"{deck}.json").write_text(json.dumps(record, indent=1) + "\n")
    text = markdown(deck, profile, cells, findings, command, notes, reasons or {})
    if pairs:
        text += "\n" + pair_table(pairs)
    if extra and extra.get("nets"):
        text += "\n" + restorer_table(extra["nets"])
    (folder / f"{deck}.md").write_text(text)


def restorer_table(nets):
    lines = ["| Cell | Net driven by an NMOS pass device | Restored by |", "| --- | --- | --- |"]
    lines += [f"| `{row['cell']}` | {row['net']} | {row['restorer']} |" for row in nets]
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
            lines.append(f"| {rule} | {count} | {cells_of_rule} | {reasons.get(rule, 'not explained yet')} |")
        lines += ["", "| Cell | Rule | Place (um) | Measured | Limit | Finding |", "| --- | --- | --- | --- | --- | --- |"]
        for finding in findings:
            unit = f" {finding.unit}" if finding.value is not None and finding.unit else ""
            lines.append(f"| `{finding.cell}` | {finding.rule} | {number(finding.x)}, {number(finding.y)} | "
                         f"{number(finding.value)}{unit} | {number(finding.limit)} | {finding.text} |")
    return "\n".join(lines) + "\n"
