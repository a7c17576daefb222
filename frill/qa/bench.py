"""Time of each deck on a library, a few runs each, in this process; run it pinned to one core
(make qa-bench does). It prints figures and judges nothing."""

import argparse
import os
import sys
import time

from frill import rules
from frill.qa import QAError, inputs, restoration, template

RUNS = 3
KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"


def libraries(root):
    """{profile: (GDS, LEF, LVS netlists)}."""
    kit = rules.expand(KIT)
    gds = sorted(str(path) for path in (root / "build" / "gds").glob("*.gds"))
    netlists = sorted(str(path) for path in (root / "build" / "qa" / "netlists").glob("*.spice"))
    return {
        "sg13g2_stdcell": ([str(kit / "gds" / "sg13g2_stdcell.gds")], [str(kit / "lef" / "sg13g2_stdcell.lef")],
                           [str(kit / "cdl" / "sg13g2_stdcell.cdl")]),
        "frill": (gds, [str(root / "build" / "lef" / "frill.lef")], netlists),
    }


def timed(work):
    times = []
    for _ in range(RUNS):
        start = time.perf_counter()
        result = work()
        times.append(time.perf_counter() - start)
    return result, f"best {min(times):.2f} s and mean {sum(times) / len(times):.2f} s of {RUNS} runs"


def main(argv):
    options = argparse.ArgumentParser(prog="python -m frill.qa.bench")
    options.add_argument("--rules", default=str(rules.DEFAULT))
    options = options.parse_args(argv)
    cores = len(os.sched_getaffinity(0))
    for profile, (gds, lef, netlists) in libraries(rules.ROOT).items():
        try:
            table = inputs.profile(options.rules, profile, template.REQUIRED)
            (cells, findings, _), spent = timed(lambda: template.run(table, gds, lef))
            print(f"template deck on {profile}: {len(cells)} cells, {len(findings)} findings, {spent} on {cores} "
                  f"core{'s' if cores != 1 else ''}")
            (cells, findings, _, _, vectors), spent = timed(lambda: restoration.run(table, netlists))
            print(f"restoration deck on {profile}: {len(cells)} cells, {vectors} vectors, {len(findings)} findings, "
                  f"{spent} on {cores} core{'s' if cores != 1 else ''}")
        except QAError as error:
            print(f"frill.qa.bench: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
