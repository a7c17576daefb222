"""Time of each deck on a library, a few runs each, in this process; run it pinned to one core
(make qa-bench does). It prints figures and judges nothing."""

import argparse
import os
import sys
import time

from frill import rules
from frill.qa import QAError, inputs, template

RUNS = 3
KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"


def libraries(root):
    kit = rules.expand(KIT)
    gds = sorted(str(path) for path in (root / "build" / "gds").glob("*.gds"))
    return {
        "sg13g2_stdcell": ([str(kit / "gds" / "sg13g2_stdcell.gds")], [str(kit / "lef" / "sg13g2_stdcell.lef")]),
        "frill": (gds, [str(root / "build" / "lef" / "frill.lef")]),
    }


def main(argv):
    options = argparse.ArgumentParser(prog="python -m frill.qa.bench")
    options.add_argument("--rules", default=str(rules.DEFAULT))
    options = options.parse_args(argv)
    cores = len(os.sched_getaffinity(0))
    for profile, (gds, lef) in libraries(rules.ROOT).items():
        try:
            table = inputs.profile(options.rules, profile, template.REQUIRED)
            times = []
            for _ in range(RUNS):
                start = time.perf_counter()
                cells, findings, _ = template.run(table, gds, lef)
                times.append(time.perf_counter() - start)
        except QAError as error:
            print(f"frill.qa.bench: {error}", file=sys.stderr)
            return 2
        print(f"template deck on {profile}: {len(cells)} cells, {len(findings)} findings, "
              f"best {min(times):.2f} s and mean {sum(times) / len(times):.2f} s of {RUNS} runs on {cores} core"
              f"{'s' if cores != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
