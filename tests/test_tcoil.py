import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import spice, tcoil

C_LOAD = 250e-15
R_TERM = 50.0
BAND = np.logspace(8, math.log10(20e9), 121)
PATCH = tcoil.ROOT / "tests" / "faults" / "tcoil_dot.patch"


# HELPERS

def nominal():
    coil = tcoil.spiral(C_LOAD * R_TERM ** 2)
    return tcoil.size(C_LOAD, R_TERM, tcoil.series_resistance(coil), tcoil.interwinding_capacitance(coil))


def lossless():
    # The substrate capacitance is left out, because the sizing equations know nothing of it.
    design = tcoil.size(C_LOAD, R_TERM, 0.0, 3e-15)
    return design, tcoil.network(design, substrate=False, kit_bridge=False)


def ngspice(folder, design, net):
    """Operating point and .ac impedance into a, from the written netlist without kit models."""
    (folder / "tcoil.sp").write_text(tcoil.netlist(design, net))
    (folder / "run.sp").write_text(f"""tcoil input impedance
.include tcoil.sp
x1 a x b 0 tcoil
iin 0 a dc 1 ac 1
cl x 0 {design.c_load!r}
rt b 0 {design.r_termination!r}
.control
set filetype=binary
op
write op.raw v(a)
ac dec 30 0.1g 20g
write ac.raw v(a)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"(?i)error", log), log
    dc = spice.read_raw(folder / "op.raw")["v(a)"][0]
    ac = spice.read_raw(folder / "ac.raw")
    return dc, ac["frequency"].real, ac["v(a)"]


# SIZING

def test_sizing_known_values():
    design = tcoil.size(250e-15, 50.0, 0.9, 3e-15)
    assert design.l_half == pytest.approx(208.333e-12, rel=1e-5)
    assert design.k == 0.5
    assert design.c_bridge == pytest.approx(17.8333e-15, rel=1e-5)
    assert design.r_termination == pytest.approx(48.2)

    larger = tcoil.size(300e-15, 40.0, 0.0, 0.0)
    assert larger.l_half == pytest.approx(160e-12)
    assert larger.c_bridge == pytest.approx(25e-15)
    assert larger.r_termination == 40.0


def test_sections_sum_to_the_halves():
    first, second, k = tcoil.half_inductances(tcoil.network(nominal()))
    assert first == pytest.approx(208.333e-12, rel=1e-5)
    assert second == pytest.approx(first)
    assert k == pytest.approx(0.5)


# LOSSLESS COIL

def test_lossless_flat_by_own_solve():
    design, net = lossless()
    impedance = tcoil.input_impedance(net, BAND, C_LOAD, design.r_termination)
    assert np.max(np.abs(impedance / R_TERM - 1)) < 0.01


def test_lossless_flat_by_ngspice(tmp_path):
    design, net = lossless()
    _, frequencies, impedance = ngspice(tmp_path, design, net)
    assert frequencies[0] == pytest.approx(0.1e9) and frequencies[-1] == pytest.approx(20e9)
    assert np.max(np.abs(impedance / R_TERM - 1)) < 0.01


def test_flatness_needs_the_bridge():
    design, net = lossless()
    net.bridge = ("cb", "a", "b", 2 * design.c_bridge, None)
    impedance = tcoil.input_impedance(net, BAND, C_LOAD, design.r_termination)
    assert np.max(np.abs(impedance / R_TERM - 1)) > 0.02


# SERIES RESISTANCE

def test_series_resistance_lowers_termination(tmp_path):
    design = tcoil.size(C_LOAD, R_TERM, 1.5, 3e-15)
    assert design.r_termination == pytest.approx(47.0)

    net = tcoil.network(design, kit_bridge=False)
    assert tcoil.input_impedance(net, [0.0], C_LOAD, design.r_termination)[0] == pytest.approx(R_TERM, rel=1e-9)
    assert tcoil.input_impedance(net, [0.0], C_LOAD, R_TERM)[0] == pytest.approx(53.0, rel=1e-9)

    dc, frequencies, impedance = ngspice(tmp_path, design, net)
    assert dc == pytest.approx(R_TERM, rel=1e-6)
    own = tcoil.input_impedance(net, frequencies, C_LOAD, design.r_termination)
    assert np.max(np.abs(impedance / own - 1)) < 1e-3


# REFUSED INPUTS

@pytest.mark.parametrize("share", [1.0, 1.5])
def test_interwinding_of_a_twelfth_refused(share):
    with pytest.raises(ValueError, match="interwinding capacitance .* is not below C_L/12"):
        tcoil.size(C_LOAD, R_TERM, 0.5, share * C_LOAD / 12)


def test_interwinding_just_below_a_twelfth_accepted():
    assert tcoil.size(C_LOAD, R_TERM, 0.5, 0.99 * C_LOAD / 12).c_bridge > 0


@pytest.mark.parametrize("r_series", [25.0, 30.0])
def test_no_termination_left_refused(r_series):
    with pytest.raises(ValueError, match="leaves no termination"):
        tcoil.size(C_LOAD, R_TERM, r_series, 3e-15)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [None, "250f", float("nan"), float("inf"), -1.0, True])
def test_garbled_input_refused(position, bad):
    values = [C_LOAD, R_TERM, 0.5, 3e-15]
    values[position] = bad
    with pytest.raises(ValueError):
        tcoil.size(*values)


@pytest.mark.parametrize("position", [0, 1])
def test_zero_load_or_termination_refused(position):
    values = [C_LOAD, R_TERM, 0.5, 3e-15]
    values[position] = 0.0
    with pytest.raises(ValueError, match="positive"):
        tcoil.size(*values)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        tcoil.size(C_LOAD, R_TERM, 0.5)


# FOOTPRINT

def test_footprint_sanity():
    coil = nominal().spiral
    assert 60e-6 < coil.outer < 75e-6
    assert coil.footprint < (85e-6) ** 2
    assert coil.inner > 2 * coil.width

    # modified Wheeler back from the geometry
    rho = (coil.outer - coil.inner) / (coil.outer + coil.inner)
    back = 2.34 * tcoil.MU0 * coil.turns ** 2 * coil.average / (1 + 2.75 * rho)
    assert back == pytest.approx(625e-12, rel=1e-9)

    assert tcoil.spiral(2 * 625e-12).outer > coil.outer
    with pytest.raises(ValueError, match="no hole"):
        tcoil.spiral(625e-12, turns=8)


# COMMITTED FILES

def test_committed_cell_is_current(tmp_path):
    tcoil.main(["--output", str(tmp_path / "tcoil.sp")])
    committed = tcoil.CELL.read_text()
    assert committed.startswith("* Generated by model/tcoil.py, do not edit.")
    assert committed == (tmp_path / "tcoil.sp").read_text()


def test_committed_digits_hold_against_rounding():
    # The cell is closed-form, so another numpy or libm can move a value by a few ulp and no more.
    # A nudge ten thousand times larger must leave the text alone, and a visible one must not.
    def text(nudge):
        coil = tcoil.spiral(C_LOAD * nudge * (R_TERM * nudge) ** 2)
        design = tcoil.size(C_LOAD * nudge, R_TERM * nudge, tcoil.series_resistance(coil),
                            tcoil.interwinding_capacitance(coil))
        return tcoil.netlist(design, tcoil.network(design))

    committed = tcoil.CELL.read_text()
    for nudge in (1 - 1e-12, 1 + 1e-12):
        assert text(nudge) == committed
    assert text(1 + 1e-4) != committed


def test_dot_patch_applies_and_flips_the_halves(tmp_path):
    text = PATCH.read_text()
    assert text.startswith("# Deliberate test bug")
    (tmp_path / "cells").mkdir()
    shutil.copy(tcoil.CELL, tmp_path / "cells" / "tcoil.sp")
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *extra], input=text, cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    design = nominal()
    good = tcoil.read_netlist(tcoil.CELL.read_text())
    bad = tcoil.read_netlist((tmp_path / "cells" / "tcoil.sp").read_text())
    assert tcoil.half_inductances(bad)[2] == pytest.approx(-0.5)

    band = np.linspace(0.1e9, 8e9, 80)

    def worst_return_loss(net):
        impedance = tcoil.input_impedance(net, band, C_LOAD, design.r_termination)
        return 20 * np.log10(np.max(np.abs((impedance - R_TERM) / (impedance + R_TERM))))

    assert worst_return_loss(good) < -30
    assert worst_return_loss(bad) > -15
