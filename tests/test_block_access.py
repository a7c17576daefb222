# The library's check that every Via1 on an outer Metal1 track has the 0.21 um landing (R1), on parity9

import re
import shutil
import subprocess

import pytest

from frill import rules

ROOT = rules.ROOT
BLOCK = ROOT / "build" / "block"
TEMPLATE = rules.load()
HEIGHT = TEMPLATE.dbu_of(TEMPLATE.height)
OUTER = tuple(TEMPLATE.dbu_of(TEMPLATE.track_y(track)) for track in TEMPLATE["access"]["outer_tracks"])
SCRIPT = """read_lef {technology}
read_lef {root}/lef/frill.lef
read_def {define}
source {root}/flow/check_outer_via1.tcl
"""


def run_access(tmp_path, define):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    assert (BLOCK / "parity9.def").is_file(), "the routed block is missing: run make block first"
    script = tmp_path / "access.tcl"
    script.write_text(SCRIPT.format(technology=rules.expand(TEMPLATE["kit"]["technology_lef"]), root=ROOT,
                                    define=define))
    done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def outer_vias(text):
    rows = [int(match) for match in re.findall(r"^ROW \S+ \S+ \d+ (\d+) ", text, re.M)]
    assert rows, "the DEF has no rows"
    vias = []
    for match in re.finditer(r"\( (\d+) (\d+) \) (Via1_\w+)", text):
        if (int(match[2]) - min(rows)) % HEIGHT in OUTER:
            vias.append(match)
    return vias


def test_routed_block_passes(tmp_path):
    code, log = run_access(tmp_path, BLOCK / "parity9.def")
    assert code == 0, log
    checked = int(re.search(r"outer Via1: (\d+) Via1 on outer Metal1 tracks", log)[1])
    assert checked == len(outer_vias((BLOCK / "parity9.def").read_text())) > 0


def test_tall_landing_on_an_outer_track_fails(tmp_path):
    text = (BLOCK / "parity9.def").read_text()
    first = outer_vias(text)[0]
    planted = tmp_path / "planted.def"
    planted.write_text(text[:first.start(3)] + "Via1_YX" + text[first.end(3):])
    code, log = run_access(tmp_path, planted)
    assert code != 0
    assert "Via1 with a tall landing on an outer track" in log and "Via1_YX" in log


def test_short_landing_of_another_name_passes(tmp_path):
    # Via1_XY has the Metal1 landing of Via1_XX, so the check must judge the shape, not the name
    text = (BLOCK / "parity9.def").read_text()
    vias = outer_vias(text)
    planted = tmp_path / "planted.def"
    for match in reversed(vias):
        text = text[:match.start(3)] + "Via1_XY" + text[match.end(3):]
    planted.write_text(text)
    code, log = run_access(tmp_path, planted)
    assert code == 0, log
    assert f"outer Via1: {len(vias)} Via1 on outer Metal1 tracks, all with the 0.21 um landing" in log


def test_block_without_template_rows_fails(tmp_path):
    text = (BLOCK / "parity9.def").read_text()
    planted = tmp_path / "rowless.def"
    planted.write_text(re.sub(r"^ROW .*\n", "", text, flags=re.M))
    code, log = run_access(tmp_path, planted)
    assert code != 0 and "the block has no FrillSite rows" in log
