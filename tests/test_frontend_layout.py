import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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


# DC CURRENT DENSITY

def test_widths_follow_the_density_of_each_metal():
    from layout import density
    assert density.width("M1", 5.16) == 5.16
    assert density.width("M4", 5.16) == 2.58
    assert density.width("M2", 2.58) == 1.29
    assert density.width("M3", 2.001) == 1.01        # rounded up, never down
    assert density.width("TM1", 30.0) == 2.0
    assert density.width("TM1", 5.87) == 1.64        # the metal's own minimum
    assert density.width("M5", 0.0) == 0.2


def test_cut_counts_follow_the_density_of_each_via():
    from layout import density
    assert density.cut_count("Via1", 5.16) == 13
    assert density.cut_count("Via4", 2.58) == 7
    assert density.cut_count("Via3", 0.4) == 1
    assert density.cut_count("Via3", 0.41) == 2
    assert density.cut_count("TopVia1", 5.16) == 4
    assert density.cut_count("Via2", 0.0) == 1


def test_margin_is_added_to_the_fast_corner():
    from layout import density
    assert density.rated(4.294) == pytest.approx(5.1528)
    assert density.width("M4", density.rated(4.294)) == 2.58


@pytest.mark.parametrize("current", [-0.1, float("nan"), float("inf"), "5.16", None, True])
def test_a_garbled_or_negative_current_fails(current):
    from layout import density
    with pytest.raises(ValueError):
        density.width("M4", current)
    with pytest.raises(ValueError):
        density.cut_count("Via1", current)
    with pytest.raises(ValueError):
        density.rated(current)


def test_a_layer_outside_the_table_fails():
    from layout import density
    for metal in ("Via1", "Metal4", "TopMetal2"):
        with pytest.raises(ValueError):
            density.width(metal, 1.0)
    for cut in ("M1", "TopVia2", "via1"):
        with pytest.raises(ValueError):
            density.cut_count(cut, 1.0)


def draw(folder, edit=None):
    """Run the layout script from a copy in folder, with edit applied to its text."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    (folder / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "density.py", folder / "layout" / "density.py")
    text = LAYOUT.read_text()
    if edit:
        assert text.count(edit[0]) == 1
        text = text.replace(*edit)
    (folder / "layout" / "frontend.py").write_text(text)
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", "layout/frontend.py"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


def test_layout_draws_every_dc_path_to_the_kit_density(tmp_path):
    from layout import density
    result = draw(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = re.findall(r"^(.+?)\s+(?:p n\s+)?([\d.]+) (\w+)\s+([\d.]+) (um|cuts)\s+([\d.]+) (?:um|cuts)\s*$",
                      result.stdout, re.M)
    table = result.stdout.split("\n")
    start = next(k for k, line in enumerate(table) if line.startswith("path "))
    end = next(k for k, line in enumerate(table) if line.startswith("spiral footprint"))
    assert len(rows) == end - start - 1 > 50
    paths = {row[0] for row in rows}
    for expected in ("vcc rail", "vss rail", "vss spine", "CTLE emitter line, to the upper tail",
                     "load to dummy collector", "dummy emitter to CTLE emitter line",
                     "main lower tail ground line", "divider to vcc", "termination to cm"):
        assert expected in paths
    for path, current, layer, drawn, unit, needed in rows:
        size = density.width if unit == "um" else density.cut_count
        assert float(needed) == size(layer, float(current)), path
        assert float(drawn) >= float(needed), path


def test_a_short_wire_fails_the_layout(tmp_path):
    narrow = ('    line = density.width("M3", TAIL)\n', "    line = 0.8\n")
    result = draw(tmp_path, narrow)
    assert result.returncode != 0
    assert re.search(r"^main upper tail ground line .* 0.8 um\s+1.32 um\s+short$", result.stdout, re.M)
    assert "DC check failed" in result.stdout
    assert not (tmp_path / "build" / "layout" / "frontend.gds").exists()
