"""ngspice on the kit's models: corners, model files, runs in their own folders and their output."""

import bisect
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "frill.limits.toml"
MODELS = "cornerMOSlv.lib"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pwl(points):
    """A piecewise-linear source of (ns, V) points."""
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def workers(text):
    """A count of ngspice workers from the command line."""
    count = int(text)
    if count < 1:
        raise ValueError(f"{text} is not a number of workers")
    return count


def corner(name, path=LIMITS):
    """(Corner, Kit) of one corner of the locked limits."""
    kit_name, found = corners(path)
    chosen = [item for item in found if item.name == name]
    if not chosen:
        raise SpiceError(f"{path}: no corner {name}")
    return chosen[0], kit(kit_name, chosen)


def corners(path=LIMITS):
    """The kit's name and the corners of the locked limits."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: cannot read the corners ({error})") from None
    found = []
    for number, entry in enumerate(limits.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"{path}: corner {number} has no {missing[0]}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    if "kit" not in limits:
        raise SpiceError(f"{path}: no kit")
    return limits["kit"], found


@dataclass(frozen=True)
class Kit:
    name: str
    ngspice: Path

    @property
    def init(self):
        return self.ngspice / ".spiceinit"


def kit(name, corners, models=MODELS):
    """The kit's ngspice folder, with the model file and a section for every corner's process."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the models of the kit cannot be found")
    ngspice = Path(root) / name / "libs.tech" / "ngspice"
    found = Kit(name, ngspice)
    models = ngspice / "models" / models
    for path in (found.init, models):
        if not path.is_file():
            raise SpiceError(f"{path}: missing from the kit {name}")
    sections = set(re.findall(r"^\s*\.lib\s+(\S+)", models.read_text(errors="replace"), re.I | re.M))
    for corner in corners:
        if f"mos_{corner.process}" not in sections:
            raise SpiceError(f"{models}: no section mos_{corner.process} for the corner {corner.name}")
    return found


FAILURES = re.compile(r"^.*(error|timestep too small|aborted|singular matrix|no convergence).*$", re.I | re.M)


def check_log(name, path, code):
    text = path.read_text(errors="replace")
    failure = FAILURES.search(text)
    if code != 0 or failure:
        reason = failure[0].strip() if failure else f"ngspice exit status {code}"
        raise SpiceError(f"run {name}: ngspice failed ({reason}), see {path}")


class Waves:
    def __init__(self, name, time, columns):
        self.name, self.time, self.columns = name, time, columns

    def at(self, vector, time):
        values = self.columns[vector]
        index = bisect.bisect_left(self.time, time)
        if index == 0:
            return values[0]
        if index == len(self.time):
            return values[-1]
        t0, t1 = self.time[index - 1], self.time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    def crossing(self, vector, level, start, stop, rising):
        """Time of the last crossing of level in the given direction between start and stop, or None."""
        values, last = self.columns[vector], None
        first = max(bisect.bisect_left(self.time, start) - 1, 0)
        for index in range(first, len(self.time) - 1):
            t0, t1 = self.time[index], self.time[index + 1]
            if t0 > stop:
                break
            v0, v1 = values[index], values[index + 1]
            if (v0 < level <= v1) if rising else (v0 > level >= v1):
                time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= time <= stop:
                    last = time
        return last

    def integral(self, vector, start, stop):
        values, total = self.columns[vector], 0.0
        points = [start] + [time for time in self.time if start < time < stop] + [stop]
        samples = [self.at(vector, time) for time in points]
        for index in range(len(points) - 1):
            total += (samples[index] + samples[index + 1]) / 2 * (points[index + 1] - points[index])
        return total


def read_waves(name, path, vectors, stop):
    """wrdata output in seconds, holding exactly the given vectors up to stop (s)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SpiceError(f"run {name}: no ngspice output {path}") from None
    if not lines:
        raise SpiceError(f"run {name}: empty ngspice output {path}")
    header = lines[0].split()
    if header[:1] != ["time"] or sorted(header[1:]) != sorted(vectors):
        raise SpiceError(f"run {name}: {path}:1: unexpected vectors {' '.join(header)}")
    time, columns = [], {vector: [] for vector in header[1:]}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if not all(map(math.isfinite, values)):
            values = []
        if len(values) != len(header) or (time and values[0] <= time[-1]):
            raise SpiceError(f"run {name}: {path}:{number}: cannot read {line.strip()[:60]!r}")
        time.append(values[0])
        for vector, value in zip(header[1:], values[1:]):
            columns[vector].append(value)
    if not time or time[-1] < stop - 1e-12:
        end = f"{time[-1] * 1e9:.3f} ns" if time else "no time point"
        raise SpiceError(f"run {name}: {path} stops at {end} of {stop * 1e9:g} ns")
    return Waves(name, time, columns)


def run(name, folder, deck, kit):
    """Run deck in folder, single-threaded, and raise on any failure that the log shows."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.init, folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        with open(folder / "ngspice.log", "w") as log:
            finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                      stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    check_log(name, folder / "ngspice.log", finished.returncode)
    return folder
