"""python -m frill.layout OUT_FOLDER CELL ...: one GDS per cell."""

import sys
from pathlib import Path

from frill import rules
from frill.layout import write


def main(argv):
    if len(argv) < 2:
        print("usage: python -m frill.layout OUT_FOLDER CELL ...", file=sys.stderr)
        return 2
    template = rules.load()
    for name in argv[1:]:
        print(write(name, Path(argv[0]) / f"{name}.gds", template))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
