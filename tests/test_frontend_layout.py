import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "frontend.py"
SCHEMATIC = ROOT / "cells" / "frontend.sp"
PATCH = ROOT / "tests" / "faults" / "termination_length.patch"


def termination_length(text):
    return re.search(r'term = resistor\("rppd", "20u", "([0-9.]+)u"', text).group(1)


def test_termination_patch_applies_and_lengthens_the_termination(tmp_path):
    text = PATCH.read_text()
    assert text.startswith("# Deliberate test bug")
    (tmp_path / "layout").mkdir()
    shutil.copy(LAYOUT, tmp_path / "layout" / "frontend.py")
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *extra], input=text, cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    schematic = re.search(r"^xrtermp .* l=([0-9.]+)u", SCHEMATIC.read_text(), re.M).group(1)
    assert termination_length(LAYOUT.read_text()) == schematic == "3.43"
    assert termination_length((tmp_path / "layout" / "frontend.py").read_text()) == "4.43"


def test_floorplan_reserves_the_footprint_of_the_committed_spiral():
    from model import tcoil
    first = tcoil.CELL.read_text().splitlines()[0]
    load = float(re.search(r"measured C_L = (\d+) fF", first).group(1)) * 1e-15
    outer = tcoil.spiral(load * 50.0 ** 2).outer * 1e6
    drawn = float(re.search(r"^SPIRAL = ([0-9.]+)", LAYOUT.read_text(), re.M).group(1))
    assert drawn == round(outer, 1)
