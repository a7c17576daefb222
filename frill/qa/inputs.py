"""A library's files as the decks read them: GDS top cells, LEF macros and the rule table's profile."""

import re
from pathlib import Path

import klayout.db as db

from frill import rules, tech
from frill.qa import QAError


def profile(path, name, required):
    try:
        template = rules.load(path, name, required)
    except rules.RuleTableError as error:
        raise QAError(str(error)) from None
    if not isinstance(template.data.get("dual_rail"), dict) or not template.data["dual_rail"]:
        raise QAError(f"{template.path}: [profile.{name}.dual_rail] lists no cell")
    try:
        for cell in template["dual_rail"]:
            rules.dual_rail(template, cell, name)
        if "taps" in template.data:
            rules.check_tables(template.path, template.data, name, rules.TAPS)
        for key in template["edges"]:
            if key != "activ_across_rails":
                try:
                    template.length("edges", key)
                except rules.RuleTableError as error:
                    raise rules.RuleTableError(f"{template.path}: [profile.{name}.edges] {key}: {error}") from None
    except rules.RuleTableError as error:
        raise QAError(str(error)) from None
    return template


def layer_map(template):
    """{(layer, datatype): role} of every layer the profile names; roles of `other` are None."""
    found = {}
    names = [(role, name) for role, name in template["layers"].items() if role != "other"]
    names += [(None, name) for name in template["layers"]["other"]]
    for role, name in names:
        try:
            found[tech.layer(template, name)] = role
        except (tech.LayerError, rules.RuleTableError) as error:
            raise QAError(f"{template.path}: [profile.{template.profile}.layers] {error}") from None
    return found


def read_gds(path, template):
    """The layout of one GDS, with every layer it holds named by the profile."""
    path = Path(path)
    if not path.is_file():
        raise QAError(f"{path}: no such GDS")
    if path.stat().st_size == 0:
        raise QAError(f"{path}: the GDS is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise QAError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if not tops or all(top.bbox().empty() for top in tops):
        raise QAError(f"{path}: the GDS holds no drawn cell")
    named = layer_map(template)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in named and not all(top.bbox_per_layer(index).empty() for top in tops):
            raise QAError(f"{path}: layer {info.layer}/{info.datatype} is not named by "
                          f"[profile.{template.profile}.layers] of {template.path}")
    return layout


class Macro(tuple):
    """(width, height) in um, with the macro's signal pins by name and their directions."""

    def __new__(cls, width, height, pins, directions=None, supplies=None):
        macro = super().__new__(cls, (width, height))
        macro.pins = pins
        macro.directions = directions or {}
        macro.supplies = supplies or {}     # pin: 1 for USE POWER, 0 for USE GROUND
        return macro


def read_lef(path):
    """{macro: Macro} of one LEF file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QAError(f"{path}: cannot read the LEF ({getattr(error, 'strerror', None) or error})") from None
    if not text.strip():
        raise QAError(f"{path}: the LEF is empty")
    macros = {}
    starts = list(re.finditer(r"^\s*MACRO\s+(\S+)\s*$", text, re.M))
    for match in starts:
        name = match[1]
        end = re.search(rf"^\s*END\s+{re.escape(name)}\s*$", text[match.end():], re.M)
        if not end:
            raise QAError(f"{path}: macro {name} has no END {name}")
        body = text[match.end():match.end() + end.start()]
        sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        pins, directions, supplies = set(), {}, {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            supply = re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", pin[2], re.M)
            if supply:
                supplies[pin[1]] = 1 if supply[1] == "POWER" else 0
            else:
                pins.add(pin[1])
                direction = re.search(r"^\s*DIRECTION\s+(\w+)", pin[2], re.M)
                directions[pin[1]] = direction[1].upper() if direction else None
        try:
            (width, height), = sizes
            macros[name] = Macro(float(width), float(height), pins, directions, supplies)
        except ValueError:
            raise QAError(f"{path}: macro {name} has no single readable SIZE") from None
    if not macros and not re.search(r"^\s*(SITE|LAYER|VIA)\s+\S+", text, re.M):
        raise QAError(f"{path}: not a LEF (no MACRO, SITE or LAYER)")
    return macros
