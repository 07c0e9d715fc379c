import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/cs_double.patch"
SCHEMATIC = "cells/tick_inject.spice"
LAYOUT = "layout/core.py"


def cs_sides(folder):
    schematic = (folder / SCHEMATIC).read_text()
    drawn = (folder / LAYOUT).read_text()
    cs = re.search(r"^XCs out f sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", schematic, re.MULTILINE)
    side = re.search(r"^    cs_side = (\S+)$", drawn, re.MULTILINE)
    assert cs and side
    return float(cs.group(1)), float(cs.group(2)), float(side.group(1))


def test_patch_draws_cs_at_twice_its_side_in_schematic_and_layout(tmp_path):
    for name in (SCHEMATIC, LAYOUT):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    before = cs_sides(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    after = cs_sides(tmp_path)
    assert len(set(before)) == 1
    assert after == tuple(2 * side for side in before)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")
