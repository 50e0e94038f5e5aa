import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import spice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "tcoil.sp"
WORK = ROOT / "build" / "work" / "tcoil" / "centre_tap"

MU0 = 4e-7 * math.pi
EPSILON_OXIDE = 4.1 * 8.854e-12

# TOPMETAL2
SHEET_RESISTANCE = 0.011        # ohm/sq
THICKNESS = 3.0e-6
HEIGHT = 11.2e-6                # dielectrics between TopMetal2 and the substrate
MINIMUM_WIDTH = 2.0e-6
MINIMUM_SPACING = 2.0e-6

# Each turn-to-turn crossing of the symmetric spiral dips to TopMetal1 through two 3 x 3 TopVia2
# arrays, which adds about 0.3 ohm (0.05 ohm of underpass and 0.12 ohm a via array).
CROSSING_RESISTANCE = 0.3

# SECTION MODEL
SECTIONS = 8
COUPLING_WITHIN = 0.5           # between sections of one half
SKIN_FREQUENCY = 10e9
SKIN_EXCESS = 0.5               # extra loss at SKIN_FREQUENCY, as a share of the DC resistance

# CAP_CMIM
CMIM_AREA = 1.5e-3              # F/m^2
CMIM_PERIMETER = 40e-12         # F/m
CMIM_MINIMUM = 1.14e-6


@dataclass(frozen=True)
class Spiral:
    turns: float
    width: float
    spacing: float
    outer: float
    inner: float

    @property
    def average(self):
        return (self.outer + self.inner) / 2

    @property
    def length(self):
        return 4 * self.turns * self.average

    @property
    def footprint(self):
        return self.outer ** 2


@dataclass(frozen=True)
class Tcoil:
    c_load: float
    r_term: float
    r_series: float
    c_interwinding: float
    l_half: float
    k: float
    c_bridge: float
    r_termination: float
    spiral: Spiral
    c_substrate: float


@dataclass
class Network:
    resistors: list = field(default_factory=list)      # (name, node, node, ohm)
    capacitors: list = field(default_factory=list)     # (name, node, node, farad)
    inductors: list = field(default_factory=list)      # (name, node, node, henry)
    couplings: list = field(default_factory=list)      # (name, inductor, inductor, k)
    bridge: tuple = None                                # (name, node, node, farad, side) with side for cap_cmim


# CHECKS

def _number(name, value, zero=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be {'non-negative' if zero else 'positive'}, got {value!r}")
    return value


# SPIRAL ESTIMATES

def spiral(inductance, turns=3, width=5e-6, spacing=2e-6):
    """Square spiral of the given inductance between its ends, solved for its outer diameter.

    Modified Wheeler formula (Mohan et al., "Simple Accurate Expressions for Planar Spiral
    Inductances"): L = K1 mu0 n^2 d_avg / (1 + K2 rho), with K1 = 2.34 and K2 = 2.75 for a square,
    d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in) and
    d_in = d_out - 2 (n w + (n - 1) s).
    """
    inductance = _number("inductance", inductance)
    turns = _number("turns", turns)
    width = _number("width", width)
    spacing = _number("spacing", spacing)
    if width < MINIMUM_WIDTH or spacing < MINIMUM_SPACING:
        raise ValueError(f"TopMetal2 needs width and spacing of at least {MINIMUM_WIDTH * 1e6:g} um")

    # d_avg^2 - a d_avg - a K2 delta = 0, with delta = (d_out - d_in) / 2
    delta = turns * width + (turns - 1) * spacing
    a = inductance / (2.34 * MU0 * turns ** 2)
    average = (a + math.sqrt(a * a + 4 * a * 2.75 * delta)) / 2
    inner = average - delta
    if inner < 2 * width:
        raise ValueError(f"{turns:g} turns of {width * 1e6:g} um leave no hole for {inductance * 1e12:.0f} pH")
    return Spiral(turns, width, spacing, average + delta, inner)


def series_resistance(coil):
    """DC resistance of one half: its share of the winding plus its share of the crossings."""
    winding = SHEET_RESISTANCE * coil.length / coil.width
    crossings = CROSSING_RESISTANCE * max(math.ceil(coil.turns) - 1, 0)
    return (winding + crossings) / 2


def interwinding_capacitance(coil):
    """Turn-to-turn capacitance seen between the ends, for an even voltage along the spiral.

    Sidewall plate capacitance of facing turns plus a fringe term of epsilon per metre, run along
    4 (n - 1) d_avg, and weighted by (1/n)^2 because adjacent turns differ by 1/n of V_AB.
    """
    per_length = EPSILON_OXIDE * (THICKNESS / coil.spacing + 1)
    facing = 4 * (coil.turns - 1) * coil.average
    return per_length * facing / coil.turns ** 2


def substrate_capacitance(coil):
    """Plate capacitance of the winding ring to the substrate plus a fringe term on its outer edge."""
    ring = coil.outer ** 2 - coil.inner ** 2
    return EPSILON_OXIDE * (ring / HEIGHT + 4 * coil.outer)


# SIZING

def size(c_load, r_term, r_series, c_interwinding, turns=3, width=5e-6, spacing=2e-6):
    """Bridged T-coil for maximally flat delay, after "Broadband ESD Protection Circuits in CMOS
    Technology" (section on the T-coil network): L1 = L2 = C_L R_T^2 / 3, k = 1/2 and
    C_B = C_L / 12, less the spiral's own interwinding capacitance."""
    c_load = _number("C_L", c_load)
    r_term = _number("R_T", r_term)
    r_series = _number("r", r_series, zero=True)
    c_interwinding = _number("interwinding capacitance", c_interwinding, zero=True)

    c_bridge = c_load / 12 - c_interwinding
    if c_bridge <= 0:
        raise ValueError(f"interwinding capacitance {c_interwinding * 1e15:.2f} fF is not below "
                         f"C_L/12 = {c_load / 12 * 1e15:.2f} fF, so no bridge capacitor is left")
    r_termination = r_term - 2 * r_series
    if r_termination <= 0:
        raise ValueError(f"r = {r_series:g} ohm in each half leaves no termination of R_T = {r_term:g} ohm")

    l_half = c_load * r_term ** 2 / 3
    k = 0.5
    coil = spiral(2 * l_half * (1 + k), turns, width, spacing)
    return Tcoil(c_load, r_term, r_series, c_interwinding, l_half, k, c_bridge, r_termination,
                 coil, substrate_capacitance(coil))


def cmim_side(capacitance):
    """Side of a square cap_cmim of the given capacitance, area and perimeter terms both counted."""
    side = (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    if side < CMIM_MINIMUM:
        raise ValueError(f"C_B of {capacitance * 1e15:.2f} fF is below the smallest cap_cmim")
    return side


def cmim_capacitance(side):
    return CMIM_AREA * side ** 2 + CMIM_PERIMETER * 4 * side


# SECTION MODEL

def network(tcoil, substrate=True, kit_bridge=True):
    """Eight-section model of the spiral from a to b with the centre tap x after section 4."""
    half = SECTIONS // 2
    nodes = ["a"] + [f"n{i}" for i in range(1, SECTIONS)] + ["b"]
    nodes[half] = "x"
    result = Network()

    # Uniform coupling k_in inside a half and k_out across gives
    # L1 = Ls (4 + 12 k_in) and M = 16 k_out Ls = k L1.
    own = tcoil.l_half / (half + half * (half - 1) * COUPLING_WITHIN)
    across = tcoil.k * tcoil.l_half / (half * half * own)
    r_section = tcoil.r_series / half

    # The parallel resistance sees the flux of every section, so it is set from the section's
    # share of L_AB rather than from Ls, which would make the loss 14 times too high.
    through = own * (1 + (half - 1) * COUPLING_WITHIN + half * across)
    for i in range(SECTIONS):
        start, end = nodes[i], nodes[i + 1]
        if r_section > 0:
            middle = f"m{i + 1}"
            result.resistors.append((f"rs{i + 1}", start, middle, r_section))
            parallel = (2 * math.pi * SKIN_FREQUENCY * through) ** 2 / (SKIN_EXCESS * r_section)
            result.resistors.append((f"rp{i + 1}", middle, end, parallel))
            start = middle
        result.inductors.append((f"l{i + 1}", start, end, own))

    if substrate and tcoil.c_substrate > 0:
        for i, node in enumerate(nodes):
            share = 1 if i in (0, SECTIONS) else 2
            result.capacitors.append((f"cs{i}", node, "vss", tcoil.c_substrate * share / (2 * SECTIONS)))

    # Each capacitor spans two sections, so it sees V_AB/4 and seven of them store the energy
    # of c_interwinding between a and b.
    if tcoil.c_interwinding > 0:
        spans = SECTIONS - 1
        each = tcoil.c_interwinding * 16 / spans
        for i in range(spans):
            result.capacitors.append((f"ci{i + 1}", nodes[i], nodes[i + 2], each))

    for i in range(SECTIONS):
        for j in range(i + 1, SECTIONS):
            same = (i < half) == (j < half)
            result.couplings.append((f"k{i + 1}_{j + 1}", f"l{i + 1}", f"l{j + 1}",
                                     COUPLING_WITHIN if same else across))

    if kit_bridge:
        side = cmim_side(tcoil.c_bridge)
        result.bridge = ("xcb", "a", "b", cmim_capacitance(side), side)
    else:
        result.bridge = ("cb", "a", "b", tcoil.c_bridge, None)
    return result


def inductance_matrix(net):
    values = np.array([value for _, _, _, value in net.inductors])
    index = {name: i for i, (name, _, _, _) in enumerate(net.inductors)}
    matrix = np.diag(values)
    for _, first, second, k in net.couplings:
        i, j = index[first], index[second]
        matrix[i, j] = matrix[j, i] = k * math.sqrt(values[i] * values[j])
    return matrix


def half_inductances(net):
    """L1, L2 and k of the two halves, from the section matrix."""
    matrix = inductance_matrix(net)
    half = len(matrix) // 2
    first = matrix[:half, :half].sum()
    second = matrix[half:, half:].sum()
    mutual = matrix[:half, half:].sum()
    return first, second, mutual / math.sqrt(first * second)


# NETWORK SOLVE

def input_impedance(net, frequencies, c_load, r_termination):
    """Impedance into a, with C_L from x and the termination from b to vss, by modified nodal analysis.

    Inductor currents are unknowns of their own, so the solve also holds at 0 Hz.
    """
    c_load = _number("C_L", c_load, zero=True)
    r_termination = _number("termination", r_termination)
    capacitors = list(net.capacitors) + [net.bridge[:4], ("cl", "x", "vss", c_load)]
    resistors = list(net.resistors) + [("rt", "b", "vss", r_termination)]

    names = []
    for _, first, second, _ in resistors + capacitors + net.inductors:
        for node in (first, second):
            if node != "vss" and node not in names:
                names.append(node)
    index = {node: i for i, node in enumerate(names)}
    node_count = len(names)
    inductance = inductance_matrix(net)
    total = node_count + len(net.inductors)

    def stamp(matrix, first, second, admittance):
        for node, sign in ((first, 1), (second, -1)):
            if node == "vss":
                continue
            matrix[index[node], index[node]] += admittance
            other = second if sign == 1 else first
            if other != "vss":
                matrix[index[node], index[other]] -= admittance

    conductance = np.zeros((total, total), dtype=complex)
    capacitance = np.zeros((total, total), dtype=complex)
    for _, first, second, value in resistors:
        stamp(conductance, first, second, 1 / value)
    for _, first, second, value in capacitors:
        stamp(capacitance, first, second, value)
    for k, (_, first, second, _) in enumerate(net.inductors):
        row = node_count + k
        for node, sign in ((first, 1), (second, -1)):
            if node != "vss":
                conductance[index[node], row] += sign
                conductance[row, index[node]] += sign

    excitation = np.zeros(total, dtype=complex)
    excitation[index["a"]] = 1
    result = []
    for frequency in np.atleast_1d(np.asarray(frequencies, dtype=float)):
        omega = 2j * math.pi * frequency
        system = conductance + omega * capacitance
        system[node_count:, node_count:] -= omega * inductance
        result.append(np.linalg.solve(system, excitation)[index["a"]])
    return np.array(result)


# NETLIST

def _spice(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def netlist(tcoil, net, options="", measured=False):
    half = SECTIONS // 2
    command = "python3 -m model.tcoil" + (f" {options}" if options else "")
    if measured:
        command += f", which measured C_L = {tcoil.c_load * 1e15:.0f} fF at typical"
    lines = [f"* Generated by model/tcoil.py, do not edit. Regenerate with {command}.",
             ".subckt tcoil a x b vss", ""]

    def element(item):
        name, first, second, value = item[:4]
        return f"{name} {first} {second} {_spice(value)}"

    def sections(first, last):
        items = []
        for i in range(first, last):
            number = str(i + 1)
            items += [element(item) for item in net.resistors if item[0][2:] == number]
            items += [element(item) for item in net.inductors if item[0][1:] == number]
        return items

    lines.append("* HALF FROM A TO X")
    lines.append(f"* Four sections of {net.inductors[0][3] * 1e12:.2f} pH coupled at {COUPLING_WITHIN:g} "
                 f"sum to L1 = {tcoil.l_half * 1e12:.1f} pH.")
    if tcoil.r_series > 0:
        lines.append(f"* Each takes a quarter of r = {tcoil.r_series:.3f} ohm, and its parallel resistance "
                     f"adds {SKIN_EXCESS:g} of that again")
        lines.append(f"* at {SKIN_FREQUENCY / 1e9:g} GHz for skin effect.")
    lines += sections(0, half) + [""]
    lines.append("* HALF FROM X TO B")
    lines += sections(half, SECTIONS) + [""]

    substrate = [item for item in net.capacitors if item[0].startswith("cs")]
    if substrate:
        lines.append("* SUBSTRATE")
        lines.append(f"* {tcoil.c_substrate * 1e15:.1f} fF of winding over the substrate, spread evenly along the spiral")
        lines += [element(item) for item in substrate] + [""]

    windings = [item for item in net.capacitors if item[0].startswith("ci")]
    if windings:
        lines.append("* INTERWINDING")
        lines.append(f"* Seven capacitors over two sections each hold {tcoil.c_interwinding * 1e15:.2f} fF between a and b")
        lines += [element(item) for item in windings] + [""]

    within = [c for c in net.couplings if (int(c[1][1:]) <= half) == (int(c[2][1:]) <= half)]
    across = [c for c in net.couplings if c not in within]
    lines.append("* COUPLING WITHIN HALVES")
    lines += [f"{n} {p} {q} {v:.6g}" for n, p, q, v in within] + [""]
    lines.append("* COUPLING BETWEEN HALVES")
    lines.append(f"* Sixteen pairs at {across[0][3]:.6g} give k = {tcoil.k:g} between L1 and L2")
    lines += [f"{n} {p} {q} {v:.6g}" for n, p, q, v in across] + [""]

    name, first, second, value, side = net.bridge
    lines.append("* BRIDGE")
    if side is None:
        lines.append(element(net.bridge))
    else:
        lines.append(f"* C_L/12 less the interwinding capacitance, {tcoil.c_bridge * 1e15:.2f} fF "
                     "with the edge term of cap_cmim")
        lines.append(f"{name} {first} {second} cap_cmim w={_spice(side)} l={_spice(side)}")
    lines.append(".ends tcoil")
    return "\n".join(lines) + "\n"


def read_netlist(text):
    """Network back from a written tcoil subcircuit, with cap_cmim at its nominal value."""
    net = Network()
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1:] != ["tcoil", "a", "x", "b", "vss"]:
                raise ValueError(f"unexpected subcircuit line: {line}")
            inside = True
            continue
        if keyword == ".ends":
            break
        if not inside:
            continue
        if keyword.startswith("k"):
            net.couplings.append((keyword, fields[1].lower(), fields[2].lower(), float(fields[3])))
        elif keyword.startswith("x") and fields[3] == "cap_cmim":
            size = dict(field.split("=") for field in fields[4:])
            width, length = (_parse(size[key]) for key in ("w", "l"))
            value = CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)
            net.bridge = (keyword, fields[1], fields[2], value, width)
        elif keyword == "cb":
            net.bridge = (keyword, fields[1], fields[2], _parse(fields[3]), None)
        elif keyword[0] in "rcl":
            item = (keyword, fields[1], fields[2], _parse(fields[3]))
            {"r": net.resistors, "c": net.capacitors, "l": net.inductors}[keyword[0]].append(item)
        else:
            raise ValueError(f"unexpected element: {line}")
    if not net.inductors or net.bridge is None:
        raise ValueError("no tcoil subcircuit found")
    return net


def _parse(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


def report(tcoil):
    coil = tcoil.spiral
    rows = [
        ("C_L", f"{tcoil.c_load * 1e15:.1f} fF"),
        ("R_T", f"{tcoil.r_term:.2f} ohm"),
        ("L1 = L2", f"{tcoil.l_half * 1e12:.1f} pH"),
        ("k", f"{tcoil.k:g}"),
        ("L_AB", f"{2 * tcoil.l_half * (1 + tcoil.k) * 1e12:.1f} pH"),
        ("interwinding", f"{tcoil.c_interwinding * 1e15:.2f} fF"),
        ("C_B", f"{tcoil.c_bridge * 1e15:.2f} fF"),
        ("r a half", f"{tcoil.r_series:.3f} ohm"),
        ("termination", f"{tcoil.r_termination:.2f} ohm"),
        ("substrate", f"{tcoil.c_substrate * 1e15:.1f} fF"),
        ("turns", f"{coil.turns:g}"),
        ("width, spacing", f"{coil.width * 1e6:g} um, {coil.spacing * 1e6:g} um"),
        ("outer, inner", f"{coil.outer * 1e6:.1f} um, {coil.inner * 1e6:.1f} um"),
        ("footprint", f"{coil.outer * 1e6:.1f} um x {coil.outer * 1e6:.1f} um"),
    ]
    return "\n".join(f"{name:16s} {value}" for name, value in rows)


# CENTRE TAP

FRONTEND_PORTS = ("xp", "xn", "bp", "bn", "outp", "outn", "ctle2", "ctle1", "ctle0", "trim", "vbt", "vcc", "vdd", "vss")

# Each x takes its DC level from b through 1 H, as it does through the coil, so the clamps see their
# operating voltage. The current into x and the voltage at x are both measured, so neither the 1 H
# nor the 10 nF of the drive enters C_L. Keep the 10 nF: 1 F lost digits in the solve and moved C_L
# by 0.08%. The 1 Gohm gives b a DC path in a netlist that has no termination.
CENTRE_TAP_BENCH = """
* SUPPLIES
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}

* CONTROLS
* Default CTLE code 2, trim low.
vctle2 ctle2 0 0
vctle1 ctle1 0 {vcmos}
vctle0 ctle0 0 0
vtrim trim 0 0

* CENTRE TAPS
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
ccouplep drivep feedp 10n
ccouplen driven feedn 10n
lfeedp bp feedp 1
lfeedn bn feedn 1
rholdp bp 0 1g
rholdn bn 0 1g
vsensep feedp xp dc 0
vsensen feedn xn dc 0

.control
option noinit
ac lin 1 1e9 1e9
let y_centre = (i(vsensep)-i(vsensen))/(v(xp)-v(xn))
let cl = imag(y_centre)/(2*pi*real(frequency))*1e15
echo "cl_ff = $&cl"
.endc
.end
"""


class CentreTapError(Exception):
    pass


def frontend_ports(text, source):
    """Ports of the one .subckt frontend in a netlist, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.findall(r"(?im)^[ \t]*\.subckt[ \t]+frontend\b(.*)$", joined)
    if not found:
        raise CentreTapError(f"{source} holds no .subckt frontend")
    if len(found) > 1:
        raise CentreTapError(f"{source} holds {len(found)} .subckt frontend")
    ports = []
    for word in found[0].lower().split():
        if word == "params:" or "=" in word:
            break
        ports.append(word)
    if sorted(ports) != sorted(FRONTEND_PORTS) or len(set(ports)) != len(ports):
        raise CentreTapError(f"{source}: frontend has the ports {' '.join(ports)}, "
                             f"not {' '.join(FRONTEND_PORTS)}")
    return ports


def centre_tap_load(path, folder=WORK):
    """C_L per side at x of the frontend in a netlist, at typical with the bias cell and CTLE code 2.

    As in benches/frontend.sp, it is the differential current into x over the differential voltage
    at x, imaginary part over omega at 1 GHz.
    """
    path, folder = Path(path), Path(folder)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CentreTapError(f"cannot read the front end netlist {path}: {error}") from None
    ports = frontend_ports(text, path)
    nodes = ["0" if port == "vss" else port for port in ports]

    try:
        deck = "\n".join([
            "tcoil centre tap load",
            spice.corner_header("typical"),
            text,
            (ROOT / "cells" / "bias.sp").read_text(),
            "* FRONT END",
            "xbias vcc 0 vbt bias",
            f"xfrontend {' '.join(nodes)} frontend",
            CENTRE_TAP_BENCH,
        ])
        log = spice.run(deck, folder, "centre_tap")
    except spice.SimulationError as error:
        raise CentreTapError(f"ngspice failed on the centre tap deck of {path}: {error}") from None

    return printed_load(log, folder / "centre_tap.log")


def printed_load(log, source):
    """C_L in farads from the cl_ff line of the centre tap log, which must be finite and positive."""
    found = re.findall(r"(?m)^cl_ff = (\S+)\s*$", log)
    if len(found) != 1:
        raise CentreTapError(f"{source}: no single cl_ff in the ngspice log")
    try:
        value = float(found[0])
    except ValueError:
        raise CentreTapError(f"{source}: cl_ff = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CentreTapError(f"{source}: C_L at x measures {found[0]} fF, not a positive capacitance")
    return value * 1e-15


def whole_femtofarads(capacitance):
    """To whole femtofarads, parsed from text so that it is the same float as --c-load with that number."""
    return float(f"{round(capacitance * 1e15)}e-15")


# COMMAND

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.tcoil")
    load = parser.add_mutually_exclusive_group()
    load.add_argument("--c-load", type=float, default=250e-15, help="capacitance at x, F")
    load.add_argument("--centre-tap", type=Path, default=None,
                      help="front end netlist whose C_L at x is measured at typical")
    parser.add_argument("--r-term", type=float, default=50.0, help="ohm")
    parser.add_argument("--r-series", type=float, default=None, help="ohm a half, estimated from the spiral if left out")
    parser.add_argument("--c-interwinding", type=float, default=None, help="F, estimated from the spiral if left out")
    parser.add_argument("--turns", type=float, default=3)
    parser.add_argument("--width", type=float, default=5e-6)
    parser.add_argument("--spacing", type=float, default=2e-6)
    parser.add_argument("--output", type=Path, default=CELL)
    parser.add_argument("--dir", type=Path, default=WORK, help="run folder of the centre tap deck")
    args = parser.parse_args(argv)

    # MEASURED LOAD
    # C_L is rounded to whole femtofarads, so that the last digits of ngspice can't move the cell.
    if args.centre_tap is not None:
        try:
            measured = centre_tap_load(args.centre_tap, args.dir)
        except CentreTapError as error:
            raise SystemExit(f"model.tcoil: {error}") from None
        args.c_load = whole_femtofarads(measured)
        print(f"{'C_L measured':16s} {measured * 1e15:.2f} fF at x, typical, sized for {args.c_load * 1e15:.0f} fF")

    options = [f"--centre-tap {args.centre_tap}"] if args.centre_tap is not None else []
    for name in ("c_load", "r_term", "r_series", "c_interwinding", "turns", "width", "spacing"):
        value = getattr(args, name)
        if name == "c_load" and args.centre_tap is not None:
            continue
        if value is not None and value != parser.get_default(name):
            options.append(f"--{name.replace('_', '-')} {value:g}")

    # The spiral depends only on C_L R_T^2, so its estimates can be taken before sizing.
    coil = spiral(args.c_load * args.r_term ** 2, args.turns, args.width, args.spacing)
    r_series = series_resistance(coil) if args.r_series is None else args.r_series
    c_interwinding = interwinding_capacitance(coil) if args.c_interwinding is None else args.c_interwinding
    tcoil = size(args.c_load, args.r_term, r_series, c_interwinding, args.turns, args.width, args.spacing)

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(tcoil, network(tcoil), " ".join(options), args.centre_tap is not None))
    print(report(tcoil))
    print(f"written {args.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
