"""The sweep of frill_xor3_dcvspgb_1 sizes, the choice among them and doc/sizing.md."""

import subprocess
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from frill import liberty
from frill.rules import ROOT
from frill.views.datasheet import skew

from sizing.bench import (BAND, BUFFER_RATIO, CELL, EDGES, GROUPS, PERIOD, RAMP, STEP, Run, Size, StudyError,
                          inputs_text, simulate, um)

GRID = 5  # nm

# sweep in nm: first, last, number of steps
# Nothing goes below 300 nm, the width of a straight diffusion that holds one contact
# (Cnt.a plus Cnt.c each side): a narrower device needs a dogbone diffusion and saves no area.
PASSES = (300, 1000, 8)
KEEPERS = (300, 700, 5)
BUFFERS = (300, 1200, 10)

LABELS = {"pass": "pass devices", "keeper": "keepers", "buffer_n": "buffer NMOS", "buffer_p": "buffer PMOS"}

LOADS = (10, 50)
MARGIN = 0.10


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


def sizes():
    found = [Size(passes, keeper, buffer) for passes in steps(*PASSES) for keeper in steps(*KEEPERS)
             for buffer in steps(*BUFFERS)]
    off = [size for size in found if size.buffer * BUFFER_RATIO[0] % BUFFER_RATIO[1] or size.buffer_p % GRID]
    if off:
        raise StudyError(f"buffer PMOS of {off[0].label} is off the {GRID} nm grid")
    return found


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
        raise StudyError(f"every one of the {len(entries)} sizes is illegal, so no size is chosen")
    fastest = min(entry.delay(corner, load) for entry in legal)
    near = [entry for entry in legal if entry.delay(corner, load) <= fastest * (1 + MARGIN)]
    return min(near, key=lambda entry: (entry.area, entry.delay(corner, load), entry.size)), fastest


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


def report(study):
    corners, chosen, fastest, tt = study["corners"], study["chosen"], study["fastest"], study["typical"]
    cell, entries, late = study["cell"], study["entries"], study["late"]
    size = chosen.size
    first = corners[0]
    fastest_entry = min((entry for entry in entries if entry.legal),
                        key=lambda entry: (entry.delay(tt.name, LOADS[0]), entry.area, entry.size))
    example = Run(size, first, LOADS[0]).name
    lines = [
        f"<!-- Generated by `{study['command']}` on {study['date']}. Rerun it rather than edit this file. -->",
        f"# Sizing of {CELL}",
        "",
        f"The widths of `{CELL}` come from this study. Every size is simulated on the fixed-driver bench of "
        "\"A Comparison Of Dual-Rail Pass Transistor Logic Families In 1.5V, 0.18 um CMOS Technology For Low "
        "Power Applications\" (Section 3). A `frill_inv_1` drives each of A, AB, B, BB, C and CB from an ideal "
        f"straight ramp of {RAMP} ps (0 to 100%), the true and complement rails of a pair switch together, and X and "
        f"XB carry equal loads of {LOADS[0]} fF or {LOADS[1]} fF. The widths are set by device group over the "
        f"topology read from `cells/{CELL}.cdl`.",
        "",
        f"One transient per size, corner and load walks the inputs through all {len(EDGES)} edges (A, B and C, "
        f"rising and falling, in each of the four states of the other two inputs), one edge every {PERIOD / 1000:g} ns "
        f"from A = B = C = 0, with a maximum time step of {STEP} ps. A size is legal when, at both corners and "
        f"both loads, X and XB end every step within {BAND * 100:.0f}% of VDD of the right rail, so an output that "
        f"is still slewing {PERIOD / 1000:g} ns after its edge makes the size illegal too. Delay is the worst "
        "50% to 50% delay from the ramp at a driver's input to X or XB over all edges. Energy is the mean energy "
        "per input edge drawn from VDD, which also supplies the drivers. Area is the total channel width of the "
        "cell, the measure of area in the same comparison (Section 3). Among the legal sizes we take the least "
        f"area whose {tt.name} delay at {LOADS[0]} fF is within {MARGIN * 100:.0f}% of the fastest legal size.",
        "",
        "## Chosen size",
        "",
    ]

    schematic = {}
    for name, device in cell.cell.devices.items():
        schematic.setdefault(cell.group[name], set()).add(round(device.w * 1000))
    group_rows = []
    for group, (model, names) in GROUPS.items():
        now = ", ".join(um(width) for width in sorted(schematic[group]))
        group_rows.append([LABELS[group], f"{names[0]} to {names[-1]}" if len(names) > 2
                           else " and ".join(names), f"`{model}`", um(size.width(group)), now])
    lines += [table(["Group", "Devices", "Model", "W (um)", "W in the schematic at this run (um)"], group_rows),
              "",
              f"The buffer PMOS is {BUFFER_RATIO[0] / BUFFER_RATIO[1]:g} times the buffer NMOS, and every device "
              f"keeps the schematic's length. The total channel width is {chosen.area:.2f} um. The fastest legal "
              f"size ({size_text(fastest_entry)}, channel width {fastest_entry.area:.2f} um) reached {ps(fastest)} ps "
              f"at {tt.name} and {LOADS[0]} fF, so the limit for the choice was {ps(fastest * (1 + MARGIN))} ps.",
              ""]

    figure_rows = []
    for corner in corners:
        for load in LOADS:
            result = chosen.results[corner.name, load]
            figure_rows.append([corner.name, str(load), ps(result.delay()), ps(result.delay(True)),
                                ps(result.delay(False)), fj(result.energy)])
    lines += [table(["Corner", "Load (fF)", "Delay (ps)", "Worst output rise (ps)", "Worst output fall (ps)",
                     "Energy per edge (fJ)"], figure_rows),
              "",
              f"Each figure comes from its own run folder under `{study['build']}/`, named by size, corner and load "
              f"(`{example}` for the first row).",
              "",
              "## True inputs late by the buffer's skew (R5)",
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
        for corner in corners:
            for load in LOADS:
                result = entry.results[corner.name, load]
                if not result.legal:
                    failures[run_label(corner, load), result.worst_settle.moving] += 1
    failure_text = ", ".join(f"{count} at {label} ({'still slewing' if moving else 'settled outside the band'})"
                             for (label, moving), count in sorted(failures.items()))
    lines += [f"Pass devices went from {um(PASSES[0])} to {um(PASSES[1])} um in {PASSES[2]} steps, keepers from "
              f"{um(KEEPERS[0])} to {um(KEEPERS[1])} um in {KEEPERS[2]} steps and the buffer NMOS from "
              f"{um(BUFFERS[0])} to {um(BUFFERS[1])} um in {BUFFERS[2]} steps, all on the {GRID} nm grid. No width "
              "goes below 0.300 um, the width of a straight diffusion that holds one contact (Cnt.a and Cnt.c on "
              "each side), because a narrower device would need a dogbone diffusion and save no area. That is "
              f"{len(entries)} sizes and {study['runs']} runs, of which {legal} sizes are legal. "
              + (f"The illegal runs are {failure_text}. " if failures else "")
              + "Delays are in ps and energies in fJ per input edge, and a figure is left out where the run did "
              "not settle.",
              ""]
    header = ["Pass", "Keeper", "Buffer N/P", "Area (um)", "Legal"]
    for corner in corners:
        header += [f"{corner.process} {load} fF delay" for load in LOADS]
    for corner in corners:
        header += [f"{corner.process} {load} fF energy" for load in LOADS]
    sweep_rows = []
    for entry in entries:
        results = [entry.results[corner.name, load] for corner in corners for load in LOADS]
        illegal = [(run_label(corner, load), entry.results[corner.name, load]) for corner in corners
                   for load in LOADS if not entry.results[corner.name, load].legal]
        verdict = "yes" if not illegal else f"no, {illegal[0][0]} {settle_text(illegal[0][1])}"
        if entry is chosen:
            verdict += ", chosen"
        cells = [um(entry.size.passes), um(entry.size.keeper), f"{um(entry.size.buffer)}/{um(entry.size.buffer_p)}",
                 f"{entry.area:.2f}", verdict]
        cells += [ps(result.delay()) if result.legal else "-" for result in results]
        cells += [fj(result.energy) if result.legal else "-" for result in results]
        sweep_rows.append(cells)
    lines += [table(header, sweep_rows, ["--:"] * 4 + ["---"] + ["--:"] * (len(header) - 5)),
              "",
              "## Run",
              "",
              f"This file was written by `{study['command']}` from the repository root on {study['date']}, with "
              f"{study['version']} and the `{study['kit']}` models under `$PDK_ROOT`. The {study['runs']} sweep runs "
              f"and {len(late)} late-true-rail runs took {study['seconds'] / 60:.1f} minutes on {study['jobs']} "
              f"workers, each ngspice single-threaded in its own folder under `{study['build']}/`.",
              ""]
    return "\n".join(lines) + "\n"


def run_label(corner, load):
    return f"{corner.process} {load} fF"


def size_text(entry):
    size = entry.size
    return f"pass {um(size.passes)}, keeper {um(size.keeper)}, buffer {um(size.buffer)}/{um(size.buffer_p)} um"
