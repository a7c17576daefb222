# The antenna step of the parity9 flow on the routed block, with the committed LEF and planted copies

import re
import shutil
import subprocess

from frill import rules

ROOT = rules.ROOT
BLOCK = ROOT / "build" / "block"
TEMPLATE = rules.load()
SCRIPT = """set run {run}
read_lef {technology}
read_lef {lef}
read_def {define}
source {root}/block/parity9/antenna.tcl
"""


def run_antenna(tmp_path, lef):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    assert (BLOCK / "parity9.def").is_file(), "the routed block is missing: run make block first"
    script = tmp_path / "antenna.tcl"
    script.write_text(SCRIPT.format(run=tmp_path, technology=rules.expand(TEMPLATE["kit"]["technology_lef"]),
                                    lef=lef, define=BLOCK / "parity9.def", root=ROOT))
    done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def planted(tmp_path, change):
    path = tmp_path / "frill.lef"
    path.write_text(change((ROOT / "lef" / "frill.lef").read_text()))
    return path


def gate_nets():
    """Nets of parity9 that reach a pin with a gate area in the committed LEF, read from the netlist."""
    text = (ROOT / "lef" / "frill.lef").read_text()
    gated = set()
    for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
            if "ANTENNAGATEAREA" in pin_body:
                gated.add((macro, pin))
    nets = set()
    netlist = (ROOT / "block" / "parity9" / "parity9.v").read_text()
    for master, connections in re.findall(r"^\s*(frill_\w+) \w+ \((.*?)\);", netlist, re.M):
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", connections):
            if (master, pin) in gated:
                nets.add(net)
    return nets


def test_routed_block_is_judged(tmp_path):
    code, log = run_antenna(tmp_path, ROOT / "lef" / "frill.lef")
    assert code == 0, log
    found = re.search(r"antenna: (\d+) of (\d+) signal nets reach a gate pin, check_antennas judged (\d+) and found "
                      r"(\d+) violations", log)
    assert found, log
    gated, signals, judged, violations = map(int, found.groups())
    assert gated == judged == len(gate_nets()) > 0
    assert signals > gated and violations == 0


def test_small_gate_area_fails(tmp_path):
    # a thousandth of each gate area puts the routed Metal2 far over the kit's ratio
    def shrink(text):
        return re.sub(r"ANTENNAGATEAREA ([0-9.]+)", lambda match: f"ANTENNAGATEAREA {float(match[1]) / 1000:.7f}",
                      text)
    code, log = run_antenna(tmp_path, planted(tmp_path, shrink))
    assert code != 0
    assert re.search(r"check_antennas found [1-9]\d* antenna violations", log), log


def test_lef_without_antenna_data_fails(tmp_path):
    def strip(text):
        return re.sub(r"^\s*ANTENNA.*\n", "", text, flags=re.M)
    code, log = run_antenna(tmp_path, planted(tmp_path, strip))
    assert code != 0
    assert "check_antennas judged nothing" in log, log
