import argparse
import os
import shlex
import sys
import time
from datetime import datetime
from pathlib import Path

from sizing import bench, study
from sizing.family import FAMILIES, family


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing",
                                     description="size an XOR3 cell on the fixed-driver bench")
    parser.add_argument("--family", default="dcvspgb",
                        help=f"the cell to size: {', '.join(FAMILIES)} (default: dcvspgb)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(),
                        help="ngspice runs at once (default: one per core)")
    parser.add_argument("--out", default="doc/sizing.md", help="report whose section of the family is written")
    parser.add_argument("--build", default="build/sizing", help="folder for the run folders")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        chosen_family = family(args.family)
    except bench.StudyError as error:
        parser.error(str(error))
    command = shlex.join(["python3", "-m", "sizing"] + (sys.argv[1:] if argv is None else list(argv)))

    try:
        kit_name, limits = bench.corners()
        corners = study.study_corners(chosen_family, limits)
        points = study.points(chosen_family, limits)
        kit = bench.kit(kit_name, corners)
        cell = bench.Cell(chosen_family)
        version = study.ngspice_version()
        sizes = study.sizes(chosen_family)
        out = Path(args.out)
        before = out.read_text() if out.exists() else ""
        study.merge(before, chosen_family.cell, "")
        started, began = datetime.now(), time.monotonic()

        # sweep
        runs = study.runs(sizes, points)
        step = max(len(runs) // 20, 1)

        def progress(done, total):
            if done % step == 0 or done == total:
                print(f"sizing: {done} of {total} runs", file=sys.stderr, flush=True)

        results = study.sweep(runs, cell, kit, args.build, args.jobs, progress)
        entries = study.collect(results, cell)
        tt = study.typical(limits)
        chosen, fastest = study.choose(entries, tt.name)

        # R5: true rails late by the skew of the block's input pairs
        skews = study.true_rail_late(limits)
        late_runs = [bench.Run(chosen.size, corner, load, skews[corner.name]) for corner in limits
                     for load in study.LOADS]
        late = {(run.corner.name, run.load): result
                for run, result in study.sweep(late_runs, cell, kit, args.build, args.jobs).items()}
        seconds = time.monotonic() - began

        text = study.report({
            "family": chosen_family, "command": command, "date": started.strftime("%Y-%m-%d %H:%M"),
            "points": points, "chosen": chosen, "fastest": fastest, "typical": tt, "cell": cell,
            "entries": entries, "late": late, "skews": skews, "runs": len(runs),
            "build": Path(args.build).as_posix(), "version": version, "kit": kit_name, "seconds": seconds,
            "jobs": args.jobs})
        merged = study.merge(before, chosen_family.cell, text)
    except bench.StudyError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    out.write_text(merged)
    print(f"sizing: chose {chosen.size.label} ({chosen.area:.2f} um of channel) from {len(entries)} sizes "
          f"in {seconds / 60:.1f} min, wrote the {chosen_family.cell} section of {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
