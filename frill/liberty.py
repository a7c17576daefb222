"""A reader for Liberty files: groups, simple and complex attributes, and tables."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\[\]]+)|(\\\n)|([(){}:;,]))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)   # name -> value (simple) or list (complex)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        found = [group for group in self.all(kind) if group.args[:1] == [name]]
        if not found:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has no {kind} {name}")
        return found[0]

    def number(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, ValueError):
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has no number {name}") from None

    def table(self):
        """(index_1, index_2, rows) of a table group."""
        def numbers(text):
            return [float(value) for value in text.replace('"', "").replace(",", " ").split()]
        try:
            first = numbers(" ".join(self.attributes["index_1"]))
            second = numbers(" ".join(self.attributes["index_2"]))
            rows = [numbers(row) for row in self.attributes["values"]]
        except (KeyError, ValueError):
            raise LibertyError(f"{self.kind} {' '.join(self.args)} is not a two-index table") from None
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyError(f"{self.kind}: its values are not {len(first)} by {len(second)}")
        return first, second, rows

    def middle(self):
        """The value of a table group at the middle index of both axes."""
        first, second, rows = self.table()
        return rows[len(first) // 2][len(second) // 2]


def tokens(text, path):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{path}:{line}: cannot read {rest[:30]!r}")
        position = match.end()
        comment, string, word, _, symbol = match.groups()
        if string is not None:
            found.append(("string", string[1:-1]))
        elif word is not None:
            found.append(("word", word))
        elif symbol is not None:
            found.append(("symbol", symbol))
    return found


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    items, at = tokens(text, path), 0

    def expect(symbol):
        nonlocal at
        if at >= len(items) or items[at] != ("symbol", symbol):
            got = items[at][1] if at < len(items) else "the end"
            raise LibertyError(f"{path}: expected {symbol!r} at token {at}, found {got!r}")
        at += 1

    def statement():
        nonlocal at
        kind, name = items[at]
        if kind not in ("word", "string"):
            raise LibertyError(f"{path}: a statement starts with {name!r}")
        at += 1
        if items[at] == ("symbol", ":"):
            at += 1
            value = items[at][1]
            at += 1
            expect(";")
            return name, value, None
        expect("(")
        args = []
        while items[at] != ("symbol", ")"):
            if items[at] != ("symbol", ","):
                args.append(items[at][1])
            at += 1
        expect(")")
        if at < len(items) and items[at] == ("symbol", "{"):
            at += 1
            group = Group(name, args)
            while items[at] != ("symbol", "}"):
                key, value, child = statement()
                if child is not None:
                    group.groups.append(child)
                else:
                    group.attributes[key] = value
            expect("}")
            return name, None, group
        if at < len(items) and items[at] == ("symbol", ";"):
            at += 1
        return name, args, None

    try:
        _, _, library = statement()
    except IndexError:
        raise LibertyError(f"{path}: the file ends inside a group") from None
    if library is None or library.kind != "library":
        raise LibertyError(f"{path}: no library group")
    if at != len(items):
        raise LibertyError(f"{path}: text after the library group")
    return library
