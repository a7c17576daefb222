"""The cell template of rules/template.toml and the kit's own rule values."""

import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "rules" / "template.toml"

# every key of a profile, with its type; [kit] is shared by every profile of the file
LENGTH, COUNT, TEXT, TRACKS, RULE, NAMES, OFFSET = ("length", "count", "text", "tracks", "length or kit rule",
                                                 "list of names", "length or 0")
NUMBER = "positive number"
KIT = {"name": TEXT, "layer_properties": TEXT, "rule_table": TEXT, "technology_lef": TEXT, "dbu": LENGTH,
       "grid": LENGTH}
PROFILE = {
    "row": {"height": LENGTH, "site": TEXT, "site_width": LENGTH},
    "metal1": {"pitch": LENGTH, "tracks": COUNT, "rail_width": LENGTH},
    "metal2": {"pitch": LENGTH, "offset": OFFSET},
    "access": {"landing_along": LENGTH, "landing_across": LENGTH, "outer_tracks": TRACKS},
    "wells": {"nwell_bottom": LENGTH, "nwell_top": LENGTH, "nwell_overhang": OFFSET, "psd_bottom": LENGTH,
              "psd_top": LENGTH},
    "edges": {"activ": LENGTH, "gatpoly": LENGTH, "metal1": LENGTH, "pactiv": LENGTH, "pgate": LENGTH,
              "pactiv_nwell": RULE},
    "layers": {"boundary": TEXT, "activ": TEXT, "gatpoly": TEXT, "metal1": TEXT, "pin": TEXT, "label": TEXT,
               "psd": TEXT, "nwell": TEXT, "other": NAMES},
    "supplies": {"power": NAMES, "ground": NAMES, "body": NAMES},
}
# the types that [profile.NAME.devices] may give a device subcircuit
DEVICE_TYPES = ("nmos", "pmos")
# keys a profile may leave out: the Metal1 track offset, pSD past the side edges, the kit's ties across the
# rails (D8), and the limits of the pairing and restoration decks
OPTIONAL = [("metal1", "offset", OFFSET), ("wells", "psd_overhang", OFFSET),
            ("edges", "activ_across_rails", "true or false"),
            ("pairing", "ratio", LENGTH), ("pairing", "band", LENGTH), ("pairing", "swing", LENGTH),
            ("pairing", "window_ns", NUMBER),
            ("restoration", "flagged", NUMBER),
            ("restoration", "clean", NUMBER), ("restoration", "settle_ns", NUMBER)]
# tables whose keys are the library's own (cells, rules, device subcircuits)
FREE = ("dual_rail", "reasons", "devices")
# [[profile.NAME.expected]]: a finding that is a deck's intended result on a cell. Only the restoration deck's
# weak levels can be expected, because their figure, the DC current through the devices that the net gates in
# python -m frill.qa.restoration_spice, is the one that the table holds.
EXPECTED = {"deck": TEXT, "cell": TEXT, "rule": TEXT, "pin": TEXT, "reason": TEXT, "static_na": NUMBER, "run": TEXT}
EXPECTED_RULES = {"restoration": ("weak_high", "weak_low")}
TAPS = {"taps": {"cell": TEXT, "pitch_sites": COUNT, "implant_inset": LENGTH}}
# the template that the library's own cells are drawn to
REQUIRED = PROFILE | TAPS


class RuleTableError(Exception):
    pass


def expand(text):
    """A path with $PDK_ROOT and other variables filled in; an unset variable is an error."""
    missing = [name for name in ("PDK_ROOT",) if f"${name}" in text and not os.environ.get(name)]
    if missing:
        raise RuleTableError(f"{text}: {missing[0]} is not set")
    return Path(os.path.expandvars(text))


@dataclass
class Template:
    path: Path
    data: dict
    kit_rules: dict
    profile: str = "frill"

    def __getitem__(self, key):
        return self.data[key]

    def rule(self, name):
        """A kit rule value in um, by its name in the kit's table (M1.b or M1_b)."""
        key = name.replace(".", "_")
        if key not in self.kit_rules:
            raise RuleTableError(f"{self.data['kit']['rule_table']}: the kit has no rule {name}")
        return float(self.kit_rules[key])

    @property
    def dbu(self):
        return self.data["kit"]["dbu"]

    def dbu_of(self, um):
        """um to database units, which must land on the manufacturing grid."""
        units = round(um / self.dbu)
        grid = round(self.data["kit"]["grid"] / self.dbu)
        if abs(units * self.dbu - um) > 1e-9 or units % grid:
            raise RuleTableError(f"{self.path}: {um} um is off the {self.data['kit']['grid']} um grid")
        return units

    def on_grid(self, um, up=True):
        """um rounded up (or down) to the manufacturing grid."""
        grid = round(self.data["kit"]["grid"] / self.dbu)
        units = um / self.dbu
        steps = -(-units // grid) if up else units // grid
        return round(steps * grid * self.dbu, 6)

    @property
    def height(self):
        return self.data["row"]["height"]

    @property
    def site_width(self):
        return self.data["row"]["site_width"]

    @property
    def pactiv_top(self):
        """Highest top of a PMOS diffusion (pSD.c under the pSD's top edge)."""
        return round(self.data["wells"]["psd_top"] - self.data["edges"]["pactiv"], 6)

    @property
    def pgate_top(self):
        """Highest top of a PMOS gate over its diffusion (pSD.i under the pSD's top edge)."""
        return round(self.data["wells"]["psd_top"] - self.data["edges"]["pgate"], 6)

    def length(self, table, key):
        """A length of the profile, which may be given as the name of a kit rule."""
        value = self.data[table][key]
        return self.rule(value) if isinstance(value, str) else float(value)

    def track_y(self, k):
        tracks = self.data["metal1"]["tracks"]
        if not 0 <= k < tracks:
            raise RuleTableError(f"{self.path}: Metal1 track {k} is outside 0 to {tracks - 1}")
        return round(self.data["metal1"].get("offset", 0) + self.data["metal1"]["pitch"] * k, 6)

    @property
    def signal_tracks(self):
        return signal_tracks(self.data)

    def column_x(self, j):
        return round(self.data["metal2"]["offset"] + self.data["metal2"]["pitch"] * j, 6)


def signal_tracks(data):
    """The Metal1 tracks k of a row on which a Via1 landing clears both rails, bottom up. The rails are
    centred on the cell edges whatever the offset."""
    metal1, height = data["metal1"], data["row"]["height"]
    reach = (metal1["rail_width"] + data["access"]["landing_across"]) / 2
    found = []
    for k in range(metal1["tracks"]):
        y = metal1.get("offset", 0) + metal1["pitch"] * k
        if reach + 1e-9 < y < height - reach - 1e-9:
            found.append(k)
    return found


def _fits(value, kind):
    length = isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
    return {
        LENGTH: length,
        NUMBER: length,
        COUNT: isinstance(value, int) and not isinstance(value, bool) and value > 0,
        TEXT: isinstance(value, str) and value.strip() != "",
        TRACKS: isinstance(value, list) and all(isinstance(item, int) and not isinstance(item, bool)
                                                for item in value),
        RULE: length or (isinstance(value, str) and value.strip() != ""),
        NAMES: isinstance(value, list) and all(isinstance(item, str) and item.strip() for item in value),
        OFFSET: length or (value == 0 and not isinstance(value, bool)),
        "true or false": isinstance(value, bool),
    }[kind]


def check_tables(path, data, profile, tables):
    """Every key of the given tables present and of its type."""
    for table, keys in tables.items():
        where = "[kit]" if table == "kit" else f"[profile.{profile}.{table}]"
        if not isinstance(data.get(table), dict):
            raise RuleTableError(f"{path}: table {where} is missing")
        for key, kind in keys.items():
            if key not in data[table]:
                raise RuleTableError(f"{path}: {where} has no {key}")
            if not _fits(data[table][key], kind):
                raise RuleTableError(f"{path}: {where} {key} = {data[table][key]!r} is not a {kind}")


def _unknown(path, profiles, profile):
    """A key or table that no reader knows is a typing error, never a default."""
    known = {table: set(keys) for table, keys in (PROFILE | TAPS).items()}
    for table, key, _ in OPTIONAL:
        known.setdefault(table, set()).add(key)
    for table, value in profiles[profile].items():
        if table in FREE or table == "expected":
            continue
        if table not in known:
            raise RuleTableError(f"{path}: [profile.{profile}.{table}] is not a table of a profile")
        if not isinstance(value, dict):
            raise RuleTableError(f"{path}: [profile.{profile}.{table}] is not a table")
        for key in value:
            if key not in known[table]:
                raise RuleTableError(f"{path}: [profile.{profile}.{table}] has an unknown key {key}")


def _check(path, data, profile, required):
    check_tables(path, data, profile, {"kit": KIT} | required)
    _unknown(path, data["profile"], profile)
    for table, key, kind in OPTIONAL:
        if key in data.get(table, {}) and not _fits(data[table][key], kind):
            raise RuleTableError(f"{path}: [profile.{profile}.{table}] {key} = {data[table][key]!r} is not a {kind}")
    height = data["row"]["height"]
    pitch, offset = data["metal1"]["pitch"], data["metal1"].get("offset", 0)
    # Rows are flipped about the shared rails, so the tracks must lie alike from both edges, and stacked
    # rows share one track grid only if the offset is 0 or half a pitch.
    if min(abs(offset), abs(offset - pitch / 2)) > 1e-9:
        raise RuleTableError(f"{path}: [profile.{profile}.metal1] offset {offset} is neither 0 nor half the pitch "
                             f"{pitch}, so the tracks of a flipped row would miss those of the row beside it")
    if abs(2 * offset + pitch * (data["metal1"]["tracks"] - 1) - height) > 1e-9:
        ends = f" and twice the offset {offset}" if offset else ""
        raise RuleTableError(f"{path}: [profile.{profile}] the row height {height} is not "
                             f"{data['metal1']['tracks'] - 1} Metal1 pitches of {pitch}{ends}")
    if abs(data["metal2"]["pitch"] - data["row"]["site_width"]) > 1e-9:
        raise RuleTableError(f"{path}: [profile.{profile}] the site width is not the Metal2 pitch")
    supplies = data["supplies"]
    if not supplies["power"] or not supplies["ground"]:
        raise RuleTableError(f"{path}: [profile.{profile}.supplies] names no power or no ground pin")
    names = supplies["power"] + supplies["ground"] + supplies["body"]
    if len(set(names)) != len(names):
        raise RuleTableError(f"{path}: [profile.{profile}.supplies] names a pin twice")
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise RuleTableError(f"{path}: [profile.{profile}.devices] gives no device subcircuit its type")
    odd = [name for name, kind in devices.items() if kind not in DEVICE_TYPES]
    if odd:
        raise RuleTableError(f"{path}: [profile.{profile}.devices] {odd[0]} = {devices[odd[0]]!r} is not "
                             f"{' or '.join(DEVICE_TYPES)}")
    _expected(path, data, profile)
    signals = signal_tracks(data)
    if not signals:
        raise RuleTableError(f"{path}: [profile.{profile}.metal1] every Metal1 track lies under a rail")
    if any(track not in signals for track in data["access"]["outer_tracks"]):
        raise RuleTableError(f"{path}: [profile.{profile}.access] outer_tracks {data['access']['outer_tracks']} "
                             f"are not all signal tracks ({signals[0]} to {signals[-1]})")


def _expected(path, data, profile):
    entries = data.get("expected", [])
    where = f"{path}: [[profile.{profile}.expected]]"
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RuleTableError(f"{where} is not an array of tables")
    cells = data.get("dual_rail") if isinstance(data.get("dual_rail"), dict) else {}
    seen = set()
    for number, entry in enumerate(entries, 1):
        place = f"{where} entry {number}"
        for key in entry:
            if key not in EXPECTED:
                raise RuleTableError(f"{place} has an unknown key {key}")
        for key, kind in EXPECTED.items():
            if key not in entry:
                raise RuleTableError(f"{place} has no {key}")
            if not _fits(entry[key], kind) or (kind == NUMBER and not math.isfinite(entry[key])):
                raise RuleTableError(f"{place} {key} = {entry[key]!r} is not a {kind}")
        if entry["rule"] not in EXPECTED_RULES.get(entry["deck"], ()):
            allowed = ", ".join(f"{rule} of the {deck} deck" for deck, names in EXPECTED_RULES.items()
                                for rule in names)
            raise RuleTableError(f"{place} expects {entry['rule']} of the {entry['deck']} deck; only {allowed} "
                                 "can be expected")
        if entry["cell"] not in cells:
            raise RuleTableError(f"{place} names {entry['cell']}, which [profile.{profile}.dual_rail] does not list")
        key = expected_key(entry)
        if key in seen:
            raise RuleTableError(f"{place} repeats {key}")
        seen.add(key)


def expected_key(entry):
    """The finding's key, as signoff/pending writes it: qa:DECK:CELL:RULE:PIN."""
    return f"qa:{entry['deck']}:{entry['cell']}:{entry['rule']}:{entry['pin']}"


def expected(template):
    """The expected findings of the profile, as the rule table lists them (checked when it was loaded)."""
    return [dict(entry) for entry in template.data.get("expected", [])]


def load(path=None, profile="frill", required=REQUIRED):
    """The [kit] table and one library profile of a rule table, the profile's tables at the top."""
    path = Path(path or os.environ.get("FRILL_TEMPLATE") or DEFAULT)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleTableError(f"{path}: cannot read the rule table ({error.strerror})") from None
    if not text.strip():
        raise RuleTableError(f"{path}: the rule table is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleTableError(f"{path}: not a TOML rule table ({error})") from None
    profiles = data.get("profile")
    if not isinstance(profiles, dict) or not isinstance(profiles.get(profile), dict):
        raise RuleTableError(f"{path}: the rule table has no profile {profile}")
    data = {key: value for key, value in data.items() if key != "profile"} | profiles[profile] | {"profile": profiles}
    _check(path, data, profile, required)

    table = expand(data["kit"]["rule_table"])
    try:
        kit_rules = json.loads(table.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleTableError(f"{table}: cannot read the kit's rule values ({error})") from None
    return Template(path, data, kit_rules, profile)


def dual_rail(template, cell, profile="frill"):
    """The [true, complement] pin pairs of a cell in a library profile; a cell with no entry is an error."""
    table = template.data.get("profile", {}).get(profile)
    if not isinstance(table, dict) or not isinstance(table.get("dual_rail"), dict):
        raise RuleTableError(f"{template.path}: [profile.{profile}] has no dual_rail table")
    pairs = table["dual_rail"].get(cell)
    if pairs is None:
        raise RuleTableError(f"{template.path}: [profile.{profile}] dual_rail has no entry for {cell}")
    if not isinstance(pairs, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(pin, str) and pin for pin in pair)
            for pair in pairs):
        raise RuleTableError(f"{template.path}: dual_rail of {cell} is not a list of [true, complement] pairs")
    pins = [pin for pair in pairs for pin in pair]
    if len(set(pins)) != len(pins):
        raise RuleTableError(f"{template.path}: dual_rail of {cell} names a pin twice")
    return [tuple(pair) for pair in pairs]


def supplies(template):
    """({pin: True for power, False for ground}, body pins) of the profile."""
    table = template.data["supplies"]
    return {name: True for name in table["power"]} | {name: False for name in table["ground"]}, list(table["body"])


def device_types(template):
    """{device subcircuit: True for a PMOS} of the profile."""
    return {name: kind == "pmos" for name, kind in template.data["devices"].items()}


def legal(pairs, inputs):
    """signoff's legal expression: every input pair complementary."""
    return " & ".join(f"({true} ^ {complement})" for true, complement in pairs if true in inputs)
