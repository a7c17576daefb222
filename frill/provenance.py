"""Header lines for generated views: the ngspice version, the kit's model file and a digest of the
sources that made the view.

The digest covers the files themselves, never the commit, so that committing a view leaves it equal
to the rebuilt one.
"""

import hashlib
import subprocess
import sys
from pathlib import Path

from frill.rules import ROOT

PACKAGE = ROOT / "frill"


class ProvenanceError(Exception):
    pass


def loaded():
    """The files of the frill package that this process has imported."""
    found = set()
    for module in list(sys.modules.values()):
        path = getattr(module, "__file__", None)
        if not path:
            continue
        path = Path(path).resolve()
        if PACKAGE in path.parents and path.suffix == ".py":
            found.add(path)
    return found


def digest(inputs):
    """sha256 (first 16 hex digits) of the generator's own code and the given input files, by path
    relative to the repository and content."""
    paths = loaded() | {Path(path).resolve() for path in inputs}
    total = hashlib.sha256()
    for path in sorted(paths):
        try:
            content = path.read_bytes()
        except OSError as error:
            raise ProvenanceError(f"{path}: cannot read a source of the view ({error.strerror})") from None
        try:
            name = path.relative_to(ROOT).as_posix()
        except ValueError:
            raise ProvenanceError(f"{path}: a source of the view lies outside the repository") from None
        total.update(name.encode() + b"\0" + content + b"\0")
    return total.hexdigest()[:16]


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError:
        raise ProvenanceError("ngspice is not installed") from None
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    raise ProvenanceError(f"cannot read the ngspice version from {text.strip()[:80]!r}")
