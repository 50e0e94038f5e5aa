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
CASES = tcoil.ROOT / "tests" / "cases"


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


# CENTRE TAP

# Compared in femtofarads, because pytest.approx would pass any two values within 1e-12 of each other.
@pytest.mark.parametrize("case, expected", [("frontend_centre_120f.sp", 120),
                                            ("frontend_centre_240f.sp", 240),
                                            ("frontend_centre_across.sp", 120)])
def test_centre_tap_known_loads(tmp_path, case, expected):
    assert tcoil.centre_tap_load(CASES / case, tmp_path) * 1e15 == pytest.approx(expected, rel=1e-4)


def test_centre_tap_sizes_the_cell(tmp_path):
    measured, given = tmp_path / "measured.sp", tmp_path / "given.sp"
    tcoil.main(["--centre-tap", str(CASES / "frontend_centre_240f.sp"), "--output", str(measured),
                "--dir", str(tmp_path / "run")])
    tcoil.main(["--c-load", "2.4e-13", "--output", str(given)])
    first, *body = measured.read_text().splitlines()
    assert first.endswith(f"--centre-tap {CASES / 'frontend_centre_240f.sp'}, which measured C_L = 240 fF at typical.")
    assert body == given.read_text().splitlines()[1:]
    assert "C_L/12 less the interwinding capacitance, 16.16 fF" in measured.read_text()


def test_schematic_load_sizes_as_given(tmp_path, capsys):
    measured, given = tmp_path / "measured.sp", tmp_path / "given.sp"
    tcoil.main(["--centre-tap", str(tcoil.ROOT / "cells" / "frontend.sp"), "--output", str(measured),
                "--dir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    whole = int(re.search(r"which measured C_L = (\d+) fF at typical\.$", measured.read_text().splitlines()[0]).group(1))
    assert 150 < whole < 350
    assert re.search(rf"(?m)^C_L +{whole}\.0 fF$", printed) and re.search(r"(?m)^C_B +[\d.]+ fF$", printed)

    tcoil.main(["--c-load", f"{whole}e-15", "--output", str(given)])
    assert measured.read_text().splitlines()[1:] == given.read_text().splitlines()[1:]


def test_ports_read_by_name():
    text = ".subckt frontend_core a b\n.SUBCKT frontend xp xn bp bn outp outn ctle2\n+ ctle1 ctle0 trim vbt vcc vdd vss\n.ends\n"
    assert tcoil.frontend_ports(text, "netlist") == list(tcoil.FRONTEND_PORTS)
    with pytest.raises(tcoil.CentreTapError, match="holds 2 .subckt frontend"):
        tcoil.frontend_ports(text + text, "netlist")
    with pytest.raises(tcoil.CentreTapError, match="frontend has the ports"):
        tcoil.frontend_ports(text.replace(" vdd ", " vdd vdd "), "netlist")


def test_load_rounds_to_whole_femtofarads():
    assert tcoil.whole_femtofarads(233.905e-15) == float("2.34e-13")
    assert tcoil.whole_femtofarads(234.49e-15) == tcoil.whole_femtofarads(233.5001e-15) == 234e-15
    assert tcoil.whole_femtofarads(234.51e-15) == 235e-15


@pytest.mark.parametrize("case, message", [
    ("frontend_absent.sp", "cannot read the front end netlist"),
    ("frontend_no_subckt.sp", "holds no .subckt frontend"),
    ("frontend_garbled.sp", "ngspice failed on the centre tap deck"),
])
def test_bad_netlist_refused(tmp_path, case, message):
    with pytest.raises(tcoil.CentreTapError, match=message):
        tcoil.centre_tap_load(CASES / case, tmp_path)


@pytest.mark.parametrize("change, message", [
    ((" trim ", " "), "frontend has the ports"),
    (("cxp xp vss 120f\ncxn xn vss 120f\n", ""), "not a positive capacitance"),
    (("cxp xp vss 120f\ncxn xn vss 120f\n", "cxp xp vss -120f\ncxn xn vss -120f\n"), "not a positive capacitance"),
])
def test_unusable_frontend_refused(tmp_path, change, message):
    text = (CASES / "frontend_centre_120f.sp").read_text()
    assert change[0] in text
    (tmp_path / "frontend.sp").write_text(text.replace(*change))
    with pytest.raises(tcoil.CentreTapError, match=message):
        tcoil.centre_tap_load(tmp_path / "frontend.sp", tmp_path / "run")


@pytest.mark.parametrize("log", ["cl_ff = nan\n", "cl_ff = inf\n", "cl_ff = -12.5\n", "cl_ff = 0\n",
                                 "cl_ff = \n", "cl_ff = 1e2e3\n", "cl_ff = 120\ncl_ff = 120\n", ""])
def test_printed_load_refused(log):
    with pytest.raises(tcoil.CentreTapError):
        tcoil.printed_load(log, "centre_tap.log")


def test_printed_load_read():
    assert tcoil.printed_load("Note: run\ncl_ff = 233.905\n", "centre_tap.log") * 1e15 == pytest.approx(233.905)


def test_failed_measurement_writes_no_cell(tmp_path):
    output = tmp_path / "tcoil.sp"
    with pytest.raises(SystemExit, match="holds no .subckt frontend"):
        tcoil.main(["--centre-tap", str(CASES / "frontend_no_subckt.sp"), "--output", str(output),
                    "--dir", str(tmp_path / "run")])
    assert not output.exists()
    with pytest.raises(SystemExit):
        tcoil.main(["--centre-tap", str(CASES / "frontend_centre_120f.sp"), "--c-load", "2.5e-13",
                    "--output", str(output)])
    assert not output.exists()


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

def committed_load():
    """C_L that the committed cell was sized for, from its first line."""
    first = tcoil.CELL.read_text().splitlines()[0]
    found = re.search(r"measured C_L = (\d+) fF at typical\.$", first)
    assert found, first
    return float(f"{found.group(1)}e-15")


def test_committed_cell_is_current(tmp_path):
    # The cell is sized on the C_L measured at the extracted centre tap, which only the build
    # measures. Given that C_L, the sizing must give the committed cell below its first line.
    tcoil.main(["--c-load", f"{committed_load():g}", "--output", str(tmp_path / "tcoil.sp")])
    committed = tcoil.CELL.read_text()
    assert committed.startswith("* Generated by model/tcoil.py, do not edit.")
    assert committed.split("\n", 1)[1] == (tmp_path / "tcoil.sp").read_text().split("\n", 1)[1]


def test_committed_digits_hold_against_rounding():
    # The cell is closed-form, so another numpy or libm can move a value by a few ulp and no more.
    # A nudge ten thousand times larger must leave the text alone, and a visible one must not.
    load = committed_load()

    def text(nudge):
        coil = tcoil.spiral(load * nudge * (R_TERM * nudge) ** 2)
        design = tcoil.size(load * nudge, R_TERM * nudge, tcoil.series_resistance(coil),
                            tcoil.interwinding_capacitance(coil))
        return tcoil.netlist(design, tcoil.network(design), measured=True).split("\n", 1)[1]

    committed = tcoil.CELL.read_text().split("\n", 1)[1]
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

    load = committed_load()
    coil = tcoil.spiral(load * R_TERM ** 2)
    design = tcoil.size(load, R_TERM, tcoil.series_resistance(coil), tcoil.interwinding_capacitance(coil))
    good = tcoil.read_netlist(tcoil.CELL.read_text())
    bad = tcoil.read_netlist((tmp_path / "cells" / "tcoil.sp").read_text())
    assert tcoil.half_inductances(bad)[2] == pytest.approx(-0.5)

    band = np.linspace(0.1e9, 8e9, 80)

    def worst_return_loss(net):
        impedance = tcoil.input_impedance(net, band, load, design.r_termination)
        return 20 * np.log10(np.max(np.abs((impedance - R_TERM) / (impedance + R_TERM))))

    assert worst_return_loss(good) < -30
    assert worst_return_loss(bad) > -15
