"""doc/datasheet.md from the committed Liberty files and LEF, with a picture of each layout."""

import json
import math
import os
import sys
from pathlib import Path

from frill import liberty, rules, spice
from frill.char import LOADS, SLEWS, CharError, describe
from frill.views import lef

ROOT = rules.ROOT
SOURCE = "python -m frill.views.datasheet"
XOR3 = "frill_xor3_dcvspgb_1"
BENCH_RESULT = ROOT / "build" / "bench" / "pass_inputs.json"


class BenchResultError(Exception):
    pass


def read_bench(path, corners):
    """The written result of the bench pass_inputs (python -m benches.pass_inputs --result), with every figure
    that the section prints present and finite at every corner."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError:
        raise BenchResultError(f"{path}: no result of the bench pass_inputs; run make doc") from None
    except ValueError as error:
        raise BenchResultError(f"{path}: not JSON ({error})") from None
    kinds = {"bench": str, "run": str, "cell": str, "slew_ps": (int, float), "load_ff": (int, float),
             "limits": dict, "drivers": list, "rails": list, "corners": list, "arcs": list, "figures": dict}
    if not isinstance(found, dict) or found.get("bench") != "pass_inputs":
        raise BenchResultError(f"{path}: not a result of the bench pass_inputs")
    for key, kind in kinds.items():
        if not isinstance(found.get(key), kind):
            raise BenchResultError(f"{path}: no {key} of the right kind")
    if found["cell"] != XOR3 or sorted(found["drivers"]) != ["buf", "xor"]:
        raise BenchResultError(f"{path}: a result for {found['cell']} with drivers {found['drivers']}, not {XOR3}")
    missing = [corner for corner in corners if corner not in found["corners"]]
    if missing:
        raise BenchResultError(f"{path}: no figures at {missing[0]}")
    if not all(isinstance(arc, list) and len(arc) == 3 and all(isinstance(word, str) for word in arc)
               for arc in found["arcs"]) or not found["arcs"]:
        raise BenchResultError(f"{path}: arcs are not [pin, output, edge]")
    names = [f"ideal_{pin}_{output}_{edge}_ps" for pin, output, edge in found["arcs"]]
    for driver in found["drivers"]:
        names += [f"{driver}_{pin}_{output}_{edge}_{unit}" for pin, output, edge in found["arcs"]
                  for unit in ("ps", "pct")]
        names += [f"{driver}_{rail}_bounce_pct" for rail in found["rails"]]
    numbers = [found["limits"].get("change_pct"), found["limits"].get("bounce_pct")]
    numbers += [found["figures"].get(name, {}).get(corner) for name in names for corner in corners]
    if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
               for number in numbers):
        raise BenchResultError(f"{path}: a limit or figure is missing or not a number")
    return found


def figures(library, cell):
    """Pin capacitance rise/fall (fF), leakage (pW), and per arc: delay rise/fall (ps), energy per transition (fJ)."""
    group = library.find("cell", cell.name)
    caps = {pin: tuple(group.find("pin", pin).number(f"{edge}_capacitance") * 1e3 for edge in ("rise", "fall"))
            for pin in cell.inputs}
    leak = group.number("cell_leakage_power")
    arcs = {}
    for output in cell.outputs:
        pin = group.find("pin", output)
        energy = {power.attributes["related_pin"]: (power.all("rise_power")[0].middle() + power.all("fall_power")[0].middle())
                  / 2 * 1e3 for power in pin.all("internal_power")}
        for timing in pin.all("timing"):
            related = timing.attributes["related_pin"]
            arcs[related, output] = (timing.all("cell_rise")[0].middle() * 1e3, timing.all("cell_fall")[0].middle() * 1e3,
                                     energy.get(related, float("nan")))
    return caps, leak, arcs


def skew(library):
    """(true rail late when the input rises, when it falls) in ps: frill_buf_1 against frill_inv_1."""
    def delay(cell, pin, kind):
        timing = library.find("cell", cell).find("pin", pin).all("timing")[0]
        return timing.all(kind)[0].middle() * 1e3
    rising = delay("frill_buf_1", "X", "cell_rise") - delay("frill_inv_1", "Y", "cell_fall")
    falling = delay("frill_buf_1", "X", "cell_fall") - delay("frill_inv_1", "Y", "cell_rise")
    return rising, falling


def pass_inputs(result, corners):
    """The section on C and CB of the XOR3, from the written result of the bench pass_inputs."""
    drivers = {"xor": f"another `{XOR3}`", "buf": "`frill_buf_1` on C and `frill_inv_1` on CB"}
    arcs = [tuple(arc) for arc in result["arcs"]]
    rails = result["rails"]
    change_limit, bounce_limit = result["limits"]["change_pct"], result["limits"]["bounce_pct"]
    values = {(figure, corner): value for figure, by_corner in result["figures"].items()
              for corner, value in by_corner.items()}

    def spread(driver, unit):
        numbers = [values[f"{driver}_{pin}_{output}_{edge}_{unit}", corner]
                   for pin, output, edge in arcs for corner in corners]
        return min(numbers), max(numbers)

    def bounce(driver):
        return max(values[f"{driver}_{rail}_bounce_pct", corner] for rail in rails for corner in corners)

    meets = [driver for driver in drivers
             if spread(driver, "pct")[1] <= change_limit and bounce(driver) <= bounce_limit]
    verdict = ("Both drivers below meet this." if len(meets) == len(drivers) else
               f"Only the drive by {drivers[meets[0]]} meets this." if meets else "No cell of the library meets this.")
    lines = ["", "## Pass inputs", "",
             f"C and CB of `{XOR3}` feed its pass tree, so they carry the current that moves the internal nodes, and "
             "the cell that drives them sets how fast A and B get through. The Liberty and static timing take C and "
             "CB from ideal sources. A real driver adds delay to every A and B arc that neither of them holds, "
             f"because the net that drives C does not switch. An arc may move by at most {change_limit}% of its "
             "ideal delay, the tolerance to which signoff holds the Liberty arcs to ngspice, and a static C or CB "
             f"must stay within {bounce_limit}% of its rail, which signoff's logic check calls settled.", "",
             verdict]
    for driver, words in drivers.items():
        low, high = spread(driver, "pct")
        lines[-1] += (f" Driven by {words}, the A and B arcs move by {low:.1f}% to {high:.1f}% and the static rail "
                      f"bounces by up to {bounce(driver):.1f}% of VDD.")
    if len(meets) < len(drivers):
        lines[-1] += (" When a block is timed, the added delay below must be budgeted on the A and B arcs of every "
                      "XOR3 whose C and CB come from a cell.")
    lines += ["",
              f"The figures come from `{result['run']}`, which `make doc` runs on the extracted netlists at both corners "
              f"(`{result['deck']}`). Three copies of the cell see the same A, AB, B and BB ramps at the middle "
              f"table point ({result['slew_ps']:g} ps, {result['load_ff']:g} fF on X and XB), each with C low and with C "
              "high. The first takes C and CB from ideal sources, the second from the X and XB of another "
              f"`{XOR3}` (as at the root of `parity9`) and the third from `frill_buf_1` and `frill_inv_1`. In each "
              "side state the added delay is the driven copy's delay less the ideal copy's. The tables give the "
              "largest added delay over the side states, the largest change of either sign as a share of the ideal "
              "delay, and the ideal delay of the slowest side state, which `tests/test_pass_inputs.py` holds within 2.5% "
              "of the Liberty."]
    for corner in corners:
        lines += ["", f"| Arc at {corner} | Ideal (ps) | Added, XOR3 (ps) | Change, XOR3 (%) | Added, buffer (ps) "
                      "| Change, buffer (%) |", "| --- | --- | --- | --- | --- | --- |"]
        for pin, output, edge in arcs:
            key = f"{pin}_{output}_{edge}"
            cells_text = [f"{values[f'ideal_{key}_ps', corner]:.1f}"]
            cells_text += [f"{values[f'{driver}_{key}_{unit}', corner]:.1f}" for driver in drivers for unit in ("ps", "pct")]
            lines.append(f"| {pin.upper()} to {output.upper()} {edge} | " + " | ".join(cells_text) + " |")
    lines += ["", "| Driver of C and CB | " + " | ".join(f"{rail.upper()} bounce {corner} (%)" for corner in corners
                                                      for rail in rails) + " |",
              "| --- |" + " --- |" * (len(corners) * len(rails))]
    for driver, words in drivers.items():
        lines.append(f"| {words[0].upper() + words[1:]} | " + " | ".join(
            f"{values[f'{driver}_{rail}_bounce_pct', corner]:.1f}" for corner in corners for rail in rails) + " |")
    return lines


def picture(name, gds, out):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 480, 480)


def datasheet(names, libraries, lef_folder, bench_result=None):
    template = rules.load()
    cells = [describe(name, template, lef_folder) for name in names]
    corners = list(libraries)
    lines = [f"<!-- Generated by `{SOURCE}` from {', '.join(f'lib/frill_{corner}.lib' for corner in corners)} "
             "and lef/frill.lef" + (f", with the figures of `{bench_result['run']}`" if bench_result is not None else "")
             + "; do not edit. -->",
             "# Frill datasheet", "",
             "Every figure below is read from the committed Liberty files, which `python -m frill.char` wrote from "
             "ngspice runs on the netlists of `signoff extract`, and every area from the committed `lef/frill.lef`, "
             "except those of the Pass inputs section, which come from a bench of their own. Delays and "
             f"energies are at the middle table point, an input slew of {SLEWS[len(SLEWS) // 2] * 1e3:g} ps (20% to 80%) "
             f"and a load of {LOADS[len(LOADS) // 2] * 1e3:g} fF on every output. Energy is the internal energy of a "
             "transition, the mean of the rising and the falling table. Both tables count the mean of what VDD "
             "gives and what VSS takes back, less half the load's CV2 on every edge of an output, as the kit's own "
             "Liberty does. A pass input held high (C or CB) counts with VDD and one held low with VSS during an A or "
             "B edge. Where two outputs switch together (X and XB), each carries half "
             "of the event's energy. Pin capacitance is charge over swing on the pin's own rising and falling edges, "
             "at the fastest slew and the lightest load, and the Liberty `capacitance` is the mean of the two. "
             "The pictures are drawn from the cell GDS by KLayout.", "",
             "| Cell | Function | Size (um) | Area (um2) |", "| --- | --- | --- | --- |"]
    for cell in cells:
        width, height = lef.size(Path(lef_folder) / lef.LIBRARY, cell.name)
        function = ", ".join(f"{output} = {cell.functions[output]}" for output in cell.outputs) or "no logic"
        lines.append(f"| `{cell.name}` | {function} | {lef.number(width)} by {lef.number(height)} | {cell.area:g} |")
    names = [cell.name for cell in cells]
    if "frill_buf_1" in names and "frill_inv_1" in names:
        lines += ["", "## Input pairs", "",
                  "A dual-rail input of the parity block is driven by `frill_buf_1` on its true rail and `frill_inv_1` "
                  "on its complement rail, so the true rail arrives later by the buffer's first stage. The skew below is "
                  "the buffer's delay less the inverter's, at the middle table point, for the same input edge.", "",
                  "| Corner | Input rising (ps) | Input falling (ps) |", "| --- | --- | --- |"]
        for corner, library in libraries.items():
            rising, falling = skew(library)
            lines.append(f"| {corner} | {rising:.1f} | {falling:.1f} |")
    for cell in cells:
        lines += ["", f"## {cell.name}", "", f"![{cell.name}](img/{cell.name}.png)", ""]
        if not cell.logic:
            lines.append("A cell with no logic: it has an area and no arc, capacitance or leakage figure.")
            continue
        found = {corner: figures(library, cell) for corner, library in libraries.items()}
        lines += ["| Pin | " + " | ".join(f"Rising {corner} (fF) | Falling {corner} (fF)" for corner in corners) + " |",
                  "| --- |" + " --- | --- |" * len(corners)]
        for pin in cell.inputs:
            lines.append(f"| {pin} | " + " | ".join(f"{found[corner][0][pin][0]:.2f} | {found[corner][0][pin][1]:.2f}"
                                                   for corner in corners) + " |")
        lines += ["", "| Arc | " + " | ".join(f"Rise {corner} (ps) | Fall {corner} (ps) | Energy {corner} (fJ)"
                                              for corner in corners) + " |",
                  "| --- |" + " --- | --- | --- |" * len(corners)]
        for key in found[corners[0]][2]:
            cells_text = []
            for corner in corners:
                rise, fall, energy = found[corner][2][key]
                cells_text.append(f"{rise:.1f} | {fall:.1f} | {energy:.2f}")
            lines.append(f"| {key[0]} to {key[1]} | " + " | ".join(cells_text) + " |")
        lines += ["", "Leakage, the mean of every legal input state: " + ", ".join(
            f"{found[corner][1]:.1f} pW at {corner}" for corner in corners) + "."]
    if bench_result is not None:
        lines += pass_inputs(bench_result, corners)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: python -m frill.views.datasheet OUT_FOLDER CELL ...", file=sys.stderr)
        return 2
    out = Path(argv[0])
    _, corners = spice.corners()
    libraries = {corner.name: liberty.read(ROOT / "lib" / f"frill_{corner.name}.lib") for corner in corners}
    result = read_bench(BENCH_RESULT, list(libraries)) if XOR3 in argv[1:] else None
    text = datasheet(argv[1:], libraries, ROOT / "lef", result)
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.md").write_text(text)
    for name in argv[1:]:
        picture(name, ROOT / "build" / "gds" / f"{name}.gds", out / "img" / f"{name}.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (liberty.LibertyError, CharError, rules.RuleTableError, spice.SpiceError, BenchResultError,
            lef.AbstractError, OSError) as error:
        print(f"frill.views.datasheet: {error}", file=sys.stderr)
        sys.exit(1)
