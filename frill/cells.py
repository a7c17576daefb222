"""A cell as its sources describe it: ports and their directions from the schematic, the logic
function from the cell script, and the dual-rail input pairs from the rule table.

frill.char and frill.views.verilog read cells through here.
"""

from dataclasses import dataclass, field
from pathlib import Path

from frill import logic, rules
from frill.layout import CELLS, LayoutError, _load_script, cdl
from frill.views.lef import AbstractError, directions

SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)   # output -> Liberty text
    trees: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)        # input [true, complement] pairs
    area: float = 0.0
    kind: str = "CORE"
    dont_use: str = ""                               # why synthesis must not pick the cell, or empty

    @property
    def logic(self):
        return bool(self.outputs)

    @property
    def groups(self):
        """Inputs that switch together: a dual-rail pair, or one single-rail pin."""
        paired = {pin for pair in self.pairs for pin in pair}
        found = [tuple(pair) for pair in self.pairs]
        found += [(pin,) for pin in self.inputs if pin not in paired]
        return sorted(found, key=lambda group: self.inputs.index(group[0]))

    def values(self, bits):
        """Pin values for one bit per group (the true rail's value)."""
        values = {}
        for group, bit in zip(self.groups, bits):
            values[group[0]] = bit
            if len(group) == 2:
                values[group[1]] = 1 - bit
        return values

    def evaluate(self, values):
        return {output: logic.evaluate(self.trees[output], values) for output in self.outputs}

    def states(self):
        count = len(self.groups)
        return [self.values([state >> bit & 1 for bit in range(count)]) for state in range(2 ** count)]


def read(name, template, folder=CELLS):
    """The Cell, without its area, from NAME.cdl, NAME.py and the rule table's dual-rail pairs."""
    folder = Path(folder)
    try:
        schematic = cdl.read(folder / f"{name}.cdl", name)
        pins = directions(folder / f"{name}.cdl")
        script = _load_script(folder / f"{name}.py")
        pairs = rules.dual_rail(template, name)
    except (cdl.SchematicError, AbstractError, LayoutError, rules.RuleTableError) as error:
        raise CellError(str(error)) from None
    signals = [port for port in schematic.ports if port not in SUPPLIES]
    undirected = [pin for pin in signals if pin not in pins]
    if undirected:
        raise CellError(f"{folder / name}.cdl: *.PININFO gives no direction for {undirected}")
    inputs = [pin for pin in signals if pins[pin] == "INPUT"]
    outputs = [pin for pin in signals if pins[pin] == "OUTPUT"]

    functions = getattr(script, "FUNCTION", {})
    if sorted(functions) != sorted(outputs):
        raise CellError(f"{folder / name}.py: FUNCTION covers {sorted(functions)}, the outputs are {sorted(outputs)}")
    trees = {}
    for output in outputs:
        try:
            trees[output] = logic.parse(functions[output], inputs, f"{name} {output}")
        except logic.ExpressionError as error:
            raise CellError(str(error)) from None

    missing = [pin for pair in pairs for pin in pair if pin not in signals]
    if missing:
        raise CellError(f"{name}: dual-rail pins {missing} are not ports of the cell")
    if any((true in inputs) != (complement in inputs) for true, complement in pairs):
        raise CellError(f"{name}: a dual-rail pair mixes an input and an output")
    input_pairs = [list(pair) for pair in pairs if pair[0] in inputs]
    return Cell(name, schematic.ports, inputs, outputs, {output: functions[output] for output in outputs},
                trees, input_pairs, kind=getattr(script, "LEF_CLASS", "CORE"),
                dont_use=dont_use(script, folder / f"{name}.py", outputs))


def dont_use(script, path, outputs):
    """The reason of the script's DONT_USE. The Liberty writes it beside dont_use in a comment, so it must be one
    line that cannot close the comment. A cell with no output must give one, because synthesis has no use
    for it."""
    if not hasattr(script, "DONT_USE"):
        if not outputs:
            raise CellError(f"{path}: a cell with no output needs DONT_USE, the reason why synthesis must not pick it")
        return ""
    reason = script.DONT_USE
    if not isinstance(reason, str) or not reason.strip() or "*/" in reason or "\n" in reason:
        raise CellError(f"{path}: DONT_USE = {reason!r} is not a reason on one line")
    return " ".join(reason.split())
