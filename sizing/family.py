"""The cells that the study sizes: device groups, sweep ranges and the nets of each pass tree."""

from dataclasses import dataclass, field

from benches import cold
from frill.spice import Corner, SpiceError

GRID = 5  # nm

# Where a two-deep NMOS pass node is lowest (R4). The Liberty has no such corner, so it is named here.
COLD = Corner("ss_1p08V_m40C", "ss", 1.08, -40.0)

# The cold corner is benched and not characterised, so a size is legal there when it passes what the cold
# bench signs off: every output within the band a bench window after each edge. The bench loads X and XB
# with C and CB of a following XOR3 (about 7 fF), so only the study's 10 fF load is run there.
COLD_PERIOD = round(cold.WINDOW * 1000)  # ps
COLD_LOADS = (10,)

PASS_DEVICES = ("MT1", "MT2", "MT3", "MT4", "MT5", "MT6", "MT7", "MT8")


@dataclass(frozen=True)
class Family:
    name: str
    cell: str
    groups: dict     # group -> (model, devices), in the order of the report
    labels: dict     # group -> (name in the tables, name in the text)
    sweep: dict      # swept group -> (letter in the run name, first nm, last nm, steps)
    columns: tuple   # (header, widths) of the sweep table, widths a format of um by group
    ratio: dict = field(default_factory=dict)  # group -> (group it follows, numerator, denominator)
    tree: tuple = ()  # (net, input bits, high when their parity is odd)
    cold: bool = False


# Nothing goes below 300 nm, the width of a straight diffusion that holds one contact
# (Cnt.a plus Cnt.c each side): a narrower device needs a dogbone diffusion and saves no area.
DCVSPGB = Family(
    name="dcvspgb",
    cell="frill_xor3_dcvspgb_1",
    groups={
        "pass": ("sg13_lv_nmos", PASS_DEVICES),
        "keeper": ("sg13_lv_pmos", ("MK1", "MK2")),
        "buffer_n": ("sg13_lv_nmos", ("MNX", "MNXB")),
        "buffer_p": ("sg13_lv_pmos", ("MPX", "MPXB")),
    },
    labels={"pass": ("pass devices", "pass devices"), "keeper": ("keepers", "keepers"),
            "buffer_n": ("buffer NMOS", "the buffer NMOS"), "buffer_p": ("buffer PMOS", "the buffer PMOS")},
    sweep={"pass": ("p", 300, 1000, 8), "keeper": ("k", 300, 700, 5), "buffer_n": ("n", 300, 1200, 10)},
    columns=(("Pass", "{pass}"), ("Keeper", "{keeper}"), ("Buffer N/P", "{buffer_n}/{buffer_p}")),
    ratio={"buffer_p": ("buffer_n", 3, 2)},
)

CPL = Family(
    name="cpl",
    cell="frill_xor3_cpl_1",
    groups={
        "pass": ("sg13_lv_nmos", PASS_DEVICES),
        "inverter_n": ("sg13_lv_nmos", ("MNX", "MNXB")),
        "inverter_p": ("sg13_lv_pmos", ("MPX", "MPXB")),
    },
    labels={"pass": ("pass devices", "pass devices"), "inverter_n": ("inverter NMOS", "the inverter NMOS"),
            "inverter_p": ("inverter PMOS", "the inverter PMOS")},
    sweep={"pass": ("p", 300, 2400, 8), "inverter_n": ("in", 300, 4200, 14), "inverter_p": ("ip", 300, 800, 6)},
    columns=(("Pass", "{pass}"), ("Inverter N/P", "{inverter_n}/{inverter_p}")),
    # P = B ^ C and Q = A ^ P, so Q is X and QB drives X
    tree=(("p", 0b110, True), ("pb", 0b110, False), ("q", 0b111, True), ("qb", 0b111, False)),
    cold=True,
)

FAMILIES = {family.name: family for family in (DCVSPGB, CPL)}


def family(name):
    try:
        return FAMILIES[name]
    except KeyError:
        raise SpiceError(f"no sizing family {name!r} (known: {', '.join(FAMILIES)})") from None


@dataclass(frozen=True, order=True)
class Size:
    """Widths in nm of a family's swept groups, in the family's order."""
    family: str
    widths: tuple

    def width(self, group):
        found = FAMILIES[self.family]
        if group in found.ratio:
            source, numerator, denominator = found.ratio[group]
            return self.width(source) * numerator // denominator
        return self.widths[list(found.sweep).index(group)]

    @property
    def label(self):
        letters = [letter for letter, *_ in FAMILIES[self.family].sweep.values()]
        return "_".join(f"{letter}{width:04d}" for letter, width in zip(letters, self.widths))

    def text(self):
        figures = {group: um(self.width(group)) for group in FAMILIES[self.family].groups}
        return ", ".join(f"{header.split()[0].lower()} {widths.format(**figures)}"
                         for header, widths in FAMILIES[self.family].columns) + " um"


def size(name, widths):
    """A Size of the family from {swept group: nm}."""
    found = family(name)
    if set(widths) != set(found.sweep):
        raise SpiceError(f"a {name} size needs the widths of {', '.join(found.sweep)}")
    return Size(name, tuple(widths[group] for group in found.sweep))


def um(nm):
    return f"{nm / 1000:.3f}"
