"""The sweep of an XOR3 family's sizes, the choice among them and its section of doc/sizing.md."""

import re
import subprocess
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from frill import liberty
from frill.rules import ROOT
from frill.views.datasheet import skew

from benches import cold
from sizing.bench import BAND, EDGES, PERIOD, RAMP, STEP, Run, StudyError, inputs_text, simulate
from sizing.family import COLD, COLD_LOADS, COLD_PERIOD, FAMILIES, GRID, Size, um

LOADS = (10, 50)
MARGIN = 0.10

COUNTS = {2: "both", 3: "all three"}


def true_rail_late(corners, folder=ROOT / "lib"):
    """{corner: (ps late when the input rises, when it falls)} of the block's true rail, from the
    committed Liberty as the datasheet gives it: frill_buf_1 against frill_inv_1."""
    found = {}
    for corner in corners:
        path = Path(folder) / f"frill_{corner.name}.lib"
        try:
            rising, falling = skew(liberty.read(path))
        except liberty.LibertyError as error:
            raise StudyError(f"{path}: cannot read the skew of the input pair ({error})") from None
        if rising <= 0 or falling <= 0:
            raise StudyError(f"{path}: the true rail is not the late one ({rising:.1f} and {falling:.1f} ps)")
        found[corner.name] = (round(rising, 1), round(falling, 1))
    return found


def steps(first, last, count):
    values = [first + (last - first) * index // (count - 1) for index in range(count)]
    if any((last - first) * index % (count - 1) for index in range(count)):
        raise StudyError(f"{count} steps from {first} to {last} nm do not fall on whole nm")
    off = [value for value in values if value % GRID]
    if off:
        raise StudyError(f"{off[0]} nm is off the {GRID} nm grid")
    return values


def sizes(family):
    found = [Size(family.name, widths)
             for widths in product(*(steps(first, last, count) for _, first, last, count in family.sweep.values()))]
    for group, (source, numerator, denominator) in family.ratio.items():
        off = [size for size in found if size.width(source) * numerator % denominator or size.width(group) % GRID]
        if off:
            raise StudyError(f"{family.labels[group][0]} of {off[0].label} is off the {GRID} nm grid")
    return found


def study_corners(family, limits):
    """The Liberty's corners, and the cold corner where the family has no keeper to lift its tree."""
    return list(limits) + ([COLD] if family.cold else [])


def points(family, limits):
    """(corner, load, ps per step) of every run of a size: both loads at the Liberty's corners, and the
    cold corner at the cold bench's load and window."""
    found = [(corner, load, PERIOD) for corner in limits for load in LOADS]
    if family.cold:
        found += [(COLD, load, COLD_PERIOD) for load in COLD_LOADS]
    return found


def runs(sizes, found):
    return [Run(size, corner, load, period=period) for size in sizes for corner, load, period in found]


@dataclass
class Entry:
    size: Size
    area: float
    results: dict = field(default_factory=dict)  # (corner name, load) -> Result

    @property
    def legal(self):
        return all(result.legal for result in self.results.values())

    def delay(self, corner, load):
        return self.results[corner, load].delay()


def sweep(runs, cell, kit, build, jobs, progress=None):
    """Results by run; the first run that fails stops the sweep."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, cell, kit, build): run for run in runs}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                run = futures[future]
                try:
                    results[run] = future.result()
                except StudyError:
                    raise
                except Exception as error:
                    raise StudyError(f"run {run.name}: {error}") from error
                if progress:
                    progress(done, len(runs))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


def collect(results, cell):
    found = {}
    for run, result in results.items():
        entry = found.setdefault(run.size, Entry(run.size, cell.area(run.size)))
        entry.results[run.corner.name, run.load] = result
    return [found[size] for size in sorted(found)]


def choose(entries, corner, load=LOADS[0]):
    """The least area among legal sizes within MARGIN of the fastest, and that fastest delay."""
    legal = [entry for entry in entries if entry.legal]
    if not legal:
        closest = min(entries, key=lambda entry: (worst(entry)[1].worst_settle.error, entry.area, entry.size))
        where, result = worst(closest)
        raise StudyError(f"every one of the {len(entries)} sizes is illegal, so no size is chosen; the closest is "
                         f"{closest.size.text()}, with {settle_text(result)} at {where[0]} and {where[1]} fF")
    fastest = min(entry.delay(corner, load) for entry in legal)
    near = [entry for entry in legal if entry.delay(corner, load) <= fastest * (1 + MARGIN)]
    return min(near, key=lambda entry: (entry.area, entry.delay(corner, load), entry.size)), fastest


def worst(entry):
    """((corner name, load), result) of the entry's run that ends farthest from a rail."""
    return max(entry.results.items(), key=lambda item: item[1].worst_settle.error)


def typical(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if not found:
        raise StudyError("the limits have no tt corner to choose the size at")
    return found[0]


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        raise StudyError("ngspice is not installed") from None
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    raise StudyError(f"cannot read the ngspice version from {text.strip()[:80]!r}")


# doc/sizing.md holds one section per family, each from its own run

SECTION = re.compile(r"^<!-- Generated by .*?-->\n# Sizing of (\S+)\n", re.M)


def sections(text):
    """{cell: section text} of a sizing report, in the file's order."""
    starts = list(SECTION.finditer(text))
    if text.strip() and (not starts or starts[0].start() != 0):
        raise StudyError("doc/sizing.md does not begin with a generated section, so it cannot be merged")
    found = {}
    for number, start in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        if start[1] in found:
            raise StudyError(f"doc/sizing.md has two sections for {start[1]}")
        found[start[1]] = text[start.start():end]
    return found


def merge(text, cell, section):
    """The report with the section of cell replaced or added, sections in the order of FAMILIES."""
    found = sections(text)
    found[cell] = section
    order = [family.cell for family in FAMILIES.values()]
    unknown = [name for name in found if name not in order]
    if unknown:
        raise StudyError(f"doc/sizing.md has a section for {unknown[0]}, which is no sizing family")
    return "".join(found[name] for name in order if name in found)


# report

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def fj(joules):
    return f"{joules * 1e15:.2f}"


def settle_text(result):
    worst = result.worst_settle
    slewing = ", still slewing" if worst.moving else ""
    return f"{worst.output} {worst.error * 100:.0f}% off at {inputs_text(worst.state)}{slewing}"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def table(header, rows, align=None):
    align = align or ["---"] * len(header)
    return "\n".join([row(header), row(align)] + [row(cells) for cells in rows])


def short_names(corners):
    """The process of each corner, with the temperature where two corners share a process."""
    shared = Counter(corner.process for corner in corners)
    return {corner.name: corner.process if shared[corner.process] == 1 else f"{corner.process} {corner.temp:g} C"
            for corner in corners}


def listing(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def report(study):
    family, found, chosen, fastest, tt = (study["family"], study["points"], study["chosen"], study["fastest"],
                                          study["typical"])
    cell, entries, late = study["cell"], study["entries"], study["late"]
    corners = list(dict.fromkeys(corner for corner, _, _ in found))
    name, size, short = family.cell, chosen.size, short_names(corners)
    first = corners[0]
    fastest_entry = min((entry for entry in entries if entry.legal),
                        key=lambda entry: (entry.delay(tt.name, LOADS[0]), entry.area, entry.size))
    example = Run(size, first, LOADS[0]).name
    liberty_corners = [corner for corner in corners if corner != COLD]
    counted = COUNTS.get(len(liberty_corners), f"all {len(liberty_corners)}")
    of_liberty = " of the Liberty" if family.cold else ""
    lines = [
        f"<!-- Generated by `{study['command']}` on {study['date']}. Rerun it rather than edit this file. -->",
        f"# Sizing of {name}",
        "",
        f"The widths of `{name}` come from this study. Every size is simulated on the fixed-driver bench of "
        "\"A Comparison Of Dual-Rail Pass Transistor Logic Families In 1.5V, 0.18 um CMOS Technology For Low "
        "Power Applications\" (Section 3). A `frill_inv_1` drives each of A, AB, B, BB, C and CB from an ideal "
        f"straight ramp of {RAMP} ps (0 to 100%), the true and complement rails of a pair switch together, and X and "
        f"XB carry equal loads of {LOADS[0]} fF or {LOADS[1]} fF. The widths are set by device group over the "
        f"topology read from `cells/{name}.cdl`.",
        "",
        f"One transient per size, corner and load walks the inputs through all {len(EDGES)} edges (A, B and C, "
        f"rising and falling, in each of the four states of the other two inputs), one edge every {PERIOD / 1000:g} ns "
        f"from A = B = C = 0, with a maximum time step of {STEP} ps. A size is legal when, at {counted} corners"
        f"{of_liberty} and both loads, X and XB end every step within {BAND * 100:.0f}% of VDD of the right rail, so an output "
        f"that is still slewing {PERIOD / 1000:g} ns after its edge makes the size illegal too. Delay is the worst "
        "50% to 50% delay from the ramp at a driver's input to X or XB over all edges. Energy is the mean energy "
        "per input edge drawn from VDD, which also supplies the drivers. Area is the total channel width of the "
        "cell, the measure of area in the same comparison (Section 3). Among the legal sizes we take the least "
        f"area whose {tt.name} delay at {LOADS[0]} fF is within {MARGIN * 100:.0f}% of the fastest legal size.",
        "",
    ]
    if family.cold:
        lines += [
            "The cell has no keeper, so a tree node that should be high rises only to about a threshold below VDD, "
            "and the output inverter that it drives must switch from there. That is why the inverters are skewed, "
            "with the NMOS and PMOS widths swept apart. The third corner, "
            f"`{COLD.name}` (ss, {COLD.vdd:g} V, {COLD.temp:g} C), is where that node is lowest (R4 in "
            "`doc/design_review.rst`). It is not a corner of the Liberty. It is benched and not characterised, "
            "because what R4 asks there is that the cell switches, and the figure signed off there is the cold "
            f"bench's (`benches/cold.py`): every output within {cold.BAND}% of its rail {cold.WINDOW:g} ns after "
            "each edge, with C and CB of a following XOR3 (about 7 fF) on X and XB.",
            "",
            f"So at the cold corner a size is legal when X and XB end every step of the same walk within "
            f"{BAND * 100:.0f}% of VDD of the right rail, with steps of {COLD_PERIOD / 1000:g} ns and the "
            f"{listing([f'{load} fF' for load in COLD_LOADS])} load, the study's load nearest the block's. "
            f"A {PERIOD / 1000:g} ns step there would judge the cell's speed where only its switching is "
            "specified. There the high tree node ends only a little above the threshold of the inverter NMOS "
            "that it drives (see the output and tree levels below), so that NMOS is barely on and pulls its "
            "output down slowly. The cell is slow at the cold corner, not broken. The cold delays play no part "
            "in the choice.",
            "",
        ]
    lines += ["## Chosen size", ""]

    schematic = {}
    for device_name, device in cell.cell.devices.items():
        schematic.setdefault(cell.group[device_name], set()).add(round(device.w * 1000))
    group_rows = []
    for group, (model, names) in family.groups.items():
        now = ", ".join(um(width) for width in sorted(schematic[group]))
        group_rows.append([family.labels[group][0], f"{names[0]} to {names[-1]}" if len(names) > 2
                           else " and ".join(names), f"`{model}`", um(size.width(group)), now])
    ratios = [f"{family.labels[group][1]} is {numerator / denominator:g} times {family.labels[source][1]}"
              for group, (source, numerator, denominator) in family.ratio.items()]
    length = (listing(ratios) + ", and every device keeps" if ratios else "every device keeps")
    lines += [table(["Group", "Devices", "Model", "W (um)", "W in the schematic at this run (um)"], group_rows),
              "",
              f"{length[0].upper()}{length[1:]} the schematic's length. The total channel width is "
              f"{chosen.area:.2f} um. The fastest legal "
              f"size ({fastest_entry.size.text()}, channel width {fastest_entry.area:.2f} um) reached {ps(fastest)} ps "
              f"at {tt.name} and {LOADS[0]} fF, so the limit for the choice was {ps(fastest * (1 + MARGIN))} ps.",
              ""]

    figure_rows = []
    for corner, load, _ in found:
        result = chosen.results[corner.name, load]
        figure_rows.append([corner.name, str(load), ps(result.delay()), ps(result.delay(True)),
                            ps(result.delay(False)), fj(result.energy)])
    lines += [table(["Corner", "Load (fF)", "Delay (ps)", "Worst output rise (ps)", "Worst output fall (ps)",
                     "Energy per edge (fJ)"], figure_rows),
              "",
              f"Each figure comes from its own run folder under `{study['build']}/`, named by size, corner and load "
              f"(`{example}` for the first row).",
              ""]

    if family.tree:
        lines += levels_section(family, found, chosen)

    lines += ["## True inputs late by the buffer's skew (R5)",
              "",
              "In the parity block each input pair is driven by `frill_buf_1` on the true rail and `frill_inv_1` on "
              "the complement rail, so the true rail arrives later by the skew that `doc/datasheet.md` gives at each "
              "corner (read here from the committed Liberty at its middle table point). The chosen size was run "
              "again with the ramp into each true rail's driver late by that skew, the rising or the falling figure "
              "by the edge of the true rail, and its delay is measured from the ramp of the complement rail, which "
              "is on time. Until the late rail arrives, both pass devices of each pair conduct, so the true and "
              "complement nets they pass are shorted together.",
              ""]
    late_rows = []
    for corner in corners:
        if corner.name not in study["skews"]:
            continue
        rising, falling = study["skews"][corner.name]
        for load in LOADS:
            matched, skewed = chosen.results[corner.name, load], late[corner.name, load]
            if skewed.legal:
                figures = [ps(skewed.delay()), ps(skewed.delay() - matched.delay()), fj(skewed.energy),
                           f"{(skewed.energy / matched.energy - 1) * 100:+.1f}%"]
            else:
                figures = [f"illegal ({settle_text(skewed)})", "-", "-", "-"]
            late_rows.append([corner.name, str(load), f"{rising:.1f}/{falling:.1f}", ps(matched.delay()), figures[0],
                              figures[1], fj(matched.energy), figures[2], figures[3]])
    lines += [table(["Corner", "Load (fF)", "Skew rising/falling (ps)", "Delay matched (ps)", "Delay late (ps)",
                     "Added (ps)", "Energy matched (fJ)", "Energy late (fJ)", "Added"], late_rows),
              "",
              "These runs are the folders ending in `_truelate`.",
              "",
              "## Sweep",
              ""]

    legal = sum(entry.legal for entry in entries)
    failures = Counter()
    for entry in entries:
        for corner, load, _ in found:
            result = entry.results[corner.name, load]
            if not result.legal:
                failures[run_label(short, corner, load), result.worst_settle.moving] += 1
    failure_text = ", ".join(f"{count} at {label} ({'still slewing' if moving else 'settled outside the band'})"
                             for (label, moving), count in sorted(failures.items()))
    ranges = [f"{family.labels[group][1]} from {um(first)} to {um(last)} um in {count} steps"
              for group, (_, first, last, count) in family.sweep.items()]
    ranges[0] = ranges[0].replace(" from ", " went from ", 1)
    lines += [f"{ranges[0][0].upper()}{listing(ranges)[1:]}, all on the {GRID} nm grid. No width "
              "goes below 0.300 um, the width of a straight diffusion that holds one contact (Cnt.a and Cnt.c on "
              "each side), because a narrower device would need a dogbone diffusion and save no area. That is "
              f"{len(entries)} sizes and {study['runs']} runs, of which {legal} sizes are legal. "
              + (f"The illegal runs are {failure_text}. " if failures else "")
              + "Delays are in ps and energies in fJ per input edge, and a figure is left out where the run did "
              "not settle.",
              ""]
    header = [title for title, _ in family.columns] + ["Area (um)", "Legal"]
    header += [f"{run_label(short, corner, load)} delay" for corner, load, _ in found]
    header += [f"{run_label(short, corner, load)} energy" for corner, load, _ in found]
    sweep_rows = []
    for entry in entries:
        results = [entry.results[corner.name, load] for corner, load, _ in found]
        illegal = [(run_label(short, corner, load), result) for (corner, load, _), result in zip(found, results)
                   if not result.legal]
        verdict = "yes" if not illegal else f"no, {illegal[0][0]} {settle_text(illegal[0][1])}"
        if entry is chosen:
            verdict += ", chosen"
        figures = {group: um(entry.size.width(group)) for group in family.groups}
        cells = [widths.format(**figures) for _, widths in family.columns] + [f"{entry.area:.2f}", verdict]
        cells += [ps(result.delay()) if result.legal else "-" for result in results]
        cells += [fj(result.energy) if result.legal else "-" for result in results]
        sweep_rows.append(cells)
    lines += [table(header, sweep_rows,
                    ["--:"] * (len(family.columns) + 1) + ["---"] + ["--:"] * (len(header) - len(family.columns) - 2)),
              "",
              "## Run",
              "",
              f"This section was written by `{study['command']}` from the repository root on {study['date']}, with "
              f"{study['version']} and the `{study['kit']}` models under `$PDK_ROOT`. The {study['runs']} sweep runs "
              f"and {len(late)} late-true-rail runs took {study['seconds'] / 60:.1f} minutes on {study['jobs']} "
              f"workers, each ngspice single-threaded in its own folder under `{study['build']}/`.",
              ""]
    return "\n".join(lines) + "\n"


def levels_section(family, found, chosen):
    rows = []
    for corner, load, _ in found:
        result = chosen.results[corner.name, load]
        worst, lowest = result.worst_settle, result.lowest_level
        rows.append([corner.name, str(load), f"{worst.output} at {inputs_text(worst.state)}",
                     f"{worst.error * 100:.1f}", f"{(BAND - worst.error) * 100:.1f}",
                     f"{lowest.net} at {inputs_text(lowest.state)}", f"{lowest.volts:.3f}",
                     f"{lowest.volts / corner.vdd * 100:.0f}"])
    nets = listing([net.upper() for net, *_ in family.tree])
    return [
        "## Output and tree levels",
        "",
        f"At the end of every step the bench also reads the tree nets {nets}. For the chosen size the table "
        "gives the output that ends farthest from its right rail, with what is left of the band "
        f"({BAND * 100:.0f}% of VDD), and the lowest level that a tree net which should be high reaches. "
        f"The `{COLD.name}` {'row is' if len(COLD_LOADS) == 1 else 'rows are'} the margin at the cold corner, "
        f"read {COLD_PERIOD / 1000:g} ns after each edge.",
        "",
        table(["Corner", "Load (fF)", "Worst output", "Off its rail (% of VDD)", "Left of the band (% of VDD)",
               "Lowest high tree net", "Level (V)", "Level (% of VDD)"], rows),
        "",
    ]


def run_label(short, corner, load):
    return f"{short[corner.name]} {load} fF"
