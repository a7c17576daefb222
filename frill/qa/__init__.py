"""QA decks for dual-rail pass-transistor libraries. Each deck reads a library's own files and a
profile of the rule table, and returns findings; a deck that cannot read its inputs stops."""

from dataclasses import dataclass, field


class QAError(Exception):
    """The deck cannot run: its message names the file."""


@dataclass
class Finding:
    rule: str
    cell: str
    x: float            # um, in the cell's (or block's) own coordinates
    y: float
    value: object       # the measured figure, or None where nothing was there to measure
    limit: object
    unit: str
    text: str
    box: tuple = field(default=None, repr=False)   # (left, bottom, right, top) in um, for the marker

    def record(self):
        found = {"rule": self.rule, "cell": self.cell, "x": self.x, "y": self.y, "value": self.value,
                 "limit": self.limit, "unit": self.unit, "text": self.text}
        if getattr(self, "pin", None):
            found["pin"] = self.pin
        return found
