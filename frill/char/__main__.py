"""python -m frill.char OUT_FOLDER CELL ... [--jobs N]: one Liberty file per corner of the locked limits."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from frill import provenance, rules, spice
from frill.char import LOADS, SLEWS, CharError, Point, capacitance, describe, leakage, liberty, simulate, tabulate
from frill.layout import CELLS

LIBRARY = "frill"
GENERATOR = "python -m frill.char from the netlists of signoff extract"


def sources(names):
    """The files that the Liberty is made from, besides the frill modules."""
    template = Path(os.environ.get("FRILL_TEMPLATE") or rules.DEFAULT)
    return [CELLS / f"{name}.{suffix}" for name in names for suffix in ("py", "cdl")] + [template, spice.LIMITS]


def stamp(kit_name, names):
    models = f"$PDK_ROOT/{kit_name}/libs.tech/ngspice/models/{spice.MODELS}"
    return liberty.Provenance(GENERATOR, provenance.ngspice_version(), models, provenance.digest(sources(names)))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m frill.char")
    parser.add_argument("out")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--lef", default=str(rules.ROOT / "build" / "lef"))
    parser.add_argument("--build", default=str(rules.ROOT / "build" / "char"))
    options = parser.parse_args(argv)

    began = time.monotonic()
    template = rules.load()
    kit_name, corners = spice.corners()
    kit = spice.kit(kit_name, corners)
    cells = [describe(name, template, options.lef) for name in options.cells]
    logic = [cell for cell in cells if cell.logic]

    # after describe(), which has imported the cell scripts and every frill module they use
    source = stamp(kit_name, options.cells)

    points = [Point(cell.name, corner, group, slew, load) for corner in corners for cell in logic
              for group in cell.groups for slew in SLEWS for load in LOADS]
    by_name = {cell.name: cell for cell in cells}
    def timed(point):
        started = time.monotonic()
        found = simulate(by_name[point.cell], point, kit, options.build)
        return found, time.monotonic() - started

    results, edges, spent = {}, 0, {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(timed, point): point for point in points}
        leaks = {pool.submit(leakage, cell, corner, kit, options.build): (cell.name, corner.name)
                 for corner in corners for cell in logic}
        try:
            for future in as_completed(futures):
                point = futures[future]
                results[point], seconds = future.result()
                edges += len(results[point])
                total = spent.setdefault(point.cell, [0, 0.0])
                total[0] += len(results[point])
                total[1] += seconds
            leaked = {key: future.result() for future, key in leaks.items()}
        except (CharError, spice.SpiceError):
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    elapsed = time.monotonic() - began

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"{LIBRARY}_{corner.name}"
        lines = liberty.header(name, corner, source)
        for cell in cells:
            arcs, caps = [], {}
            for group in cell.groups if cell.logic else []:
                grid = {(point.slew, point.load): edges_found for point, edges_found in results.items()
                        if (point.cell, point.corner, point.group) == (cell.name, corner, group)}
                arcs += tabulate(cell, group, grid)
                caps |= capacitance(cell, group, grid, corner.vdd)
            lines += liberty.cell_text(cell, arcs, caps, leaked.get((cell.name, corner.name), {}))
        lines += ["}", ""]
        (out / f"{name}.lib").write_text("\n".join(lines))
    for name, (count, seconds) in spent.items():
        print(f"frill.char: {name}: {count} measured edges, {seconds / count:.3f} s of a worker per edge")
    print(f"frill.char: {len(points)} transients, {edges} measured edges, {elapsed:.0f} s on {options.jobs} workers "
          f"and {os.cpu_count()} cores")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CharError, spice.SpiceError, rules.RuleTableError, provenance.ProvenanceError) as error:
        print(f"frill.char: {error}", file=sys.stderr)
        sys.exit(1)
