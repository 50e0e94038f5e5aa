import argparse
import math
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.optimize import brentq, least_squares, nnls
from scipy.sparse.linalg import splu

from model import spice

NETLIST = spice.ROOT / "benches" / "channel.sp"
WORK = spice.ROOT / "build" / "work" / "channel"

# TARGET

LOSS_DB = 6.0                 # Sdd21 loss at LOSS_HZ
LOSS_HZ = 8e9
Z_ODD = 50.0                  # 100 ohm differential
FIT_BAND = (0.1e9, 20e9)
SECTION_DELAY = 2.5e-12       # ladder cutoff near 130 GHz
SKIN_CELLS = 4
DIELECTRIC_BRANCHES = 4
NEPER_DB = 8.685889638065035   # 20 / ln(10), typed in to keep libm out of the netlist


@dataclass(frozen=True)
class Part:
    name: str
    title: str
    delay: float              # physical delay
    ladder_delay: float       # share carried by the ladder, the rest goes to the T line
    skin_db: float            # conductor loss at LOSS_HZ before the common scale
    dielectric_db: float      # dielectric loss at LOSS_HZ before the common scale
    dc_ohms: float            # per side
    coupling: float           # inductive k between the two sides


PARTS = (
    Part("connector", "edge connector", 20e-12, 15e-12, 0.30, 0.20, 0.02, 0.20),
    Part("trace", "module trace", 150e-12, 75e-12, 3.00, 1.20, 0.80, 0.10),
    Part("package", "package", 30e-12, 20e-12, 1.00, 0.30, 0.30, 0.15),
)


def total_delay(parts=PARTS):
    return math.fsum(part.delay for part in parts)


def check_loss(loss_db):
    if not isinstance(loss_db, (int, float)) or not math.isfinite(loss_db) or loss_db <= 0:
        raise ValueError(f"loss target must be a positive number of dB, got {loss_db!r}")
    return float(loss_db)


# BRANCH FITS

@lru_cache(maxsize=None)
def fit_branches(power, count, band=FIT_BAND):
    """Corners and weights of first-order high-pass cells whose sum follows (f / LOSS_HZ) ** power.

    A cell is a resistor in parallel with an inductor (series loss) or a resistor in series with
    a capacitor (shunt loss). Both have the real part w x^2 / (1 + x^2) with x = f / corner.
    """
    freqs = np.geomspace(band[0], band[1], 160)
    target = (freqs / LOSS_HZ) ** power

    def response(corners, weights):
        x = (freqs[:, None] / corners) ** 2
        return (x / (1 + x)) @ weights

    # Start from fixed geometric corners, then free them
    corners = np.geomspace(band[0] / 3, band[1], count)
    x = (freqs[:, None] / corners) ** 2
    weights, _ = nnls((x / (1 + x)) / target[:, None], np.ones_like(freqs))
    start = np.log(np.concatenate([corners, np.maximum(weights, 1e-4)]))
    fit = least_squares(lambda p: response(np.exp(p[:count]), np.exp(p[count:])) / target - 1,
                        start, method="lm", xtol=1e-12, ftol=1e-12)
    corners, weights = np.exp(fit.x[:count]), np.exp(fit.x[count:])
    order = np.argsort(corners)
    corners, weights = corners[order], weights[order]
    error = np.abs(response(corners, weights) / target - 1).max()
    return tuple(corners), tuple(weights), float(error)


def branch_error(branches, power, band=FIT_BAND):
    """Worst relative error of (corner, weight) pairs against (f / LOSS_HZ) ** power over the band."""
    freqs = np.geomspace(band[0], band[1], 160)
    corners, weights = (np.array(values, dtype=float) for values in zip(*branches))
    x = (freqs[:, None] / corners) ** 2
    return float(np.abs((x / (1 + x)) @ weights / (freqs / LOSS_HZ) ** power - 1).max())


# FITTED TABLE

@dataclass(frozen=True)
class Fit:
    skin: tuple               # (corner Hz, weight) of each skin cell
    dielectric: tuple         # (corner Hz, weight) of each dielectric branch
    scale: float              # common factor on skin_db and dielectric_db


# The netlist is written from these digits alone, because a fresh fit moves in its 7th digit
# between numpy and scipy builds. After a change to the parts or the fits, paste the table
# that python3 -m model.channel --fit prints.
FITTED = Fit(
    skin=(
        (61169905.17, 0.1399515345),
        (483133678.0, 0.1856044786),
        (2512758573.0, 0.415919503),
        (14578457390.0, 1.259885631),
    ),
    dielectric=(
        (98347141.41, 0.0190382596),
        (622320386.2, 0.08191628162),
        (3213778628.0, 0.4230309693),
        (20336127180.0, 3.936712996),
    ),
    scale=1.014566981,
)
FIT_DIGITS = 10
FIT_TOLERANCE = 1e-5          # committed table against a fresh fit, relative


def _rounded(number):
    return float(f"{number:.{FIT_DIGITS}g}")


def fit(loss_db=LOSS_DB, parts=PARTS):
    """A fresh table: the branch fits, then the scale that puts the ladder's loss on target."""
    loss_db = check_loss(loss_db)
    fits = []
    for power, count in ((0.5, SKIN_CELLS), (1.0, DIELECTRIC_BRANCHES)):
        corners, weights, _ = fit_branches(power, count)
        fits.append(tuple((_rounded(corner), _rounded(weight)) for corner, weight in zip(corners, weights)))
    branches = Fit(*fits, scale=1.0)
    return replace(branches, scale=_rounded(loss_scale(loss_db, branches, parts)))


@lru_cache(maxsize=8)
def loss_scale(loss_db=LOSS_DB, branches=FITTED, parts=PARTS):
    """Common factor on the skin and dielectric terms that puts the ladder's loss on target."""
    loss_db = check_loss(loss_db)

    def miss(scale):
        circuit = parse(_text(replace(branches, scale=scale), parts))
        return -20 * math.log10(abs(_solve(circuit, [LOSS_HZ])[0][0])) - loss_db

    # Keep the bracket narrow. Near five times the loss the dielectric branches of the short
    # ladders outgrow the line capacitance and the netlist cannot be built.
    try:
        return brentq(miss, 0.3, 2.0, xtol=1e-12)
    except ValueError:
        raise ValueError(f"loss target {loss_db} dB is out of the ladder's reach") from None


def table_difference(table, fresh):
    """Largest relative difference between two tables, entry by entry."""
    if len(table.skin) != len(fresh.skin) or len(table.dielectric) != len(fresh.dielectric):
        raise ValueError("the tables have different numbers of branches")
    pairs = [(table.scale, fresh.scale)]
    for ours, theirs in zip(table.skin + table.dielectric, fresh.skin + fresh.dielectric):
        pairs += zip(ours, theirs)
    for ours, theirs in pairs:
        if not (math.isfinite(ours) and math.isfinite(theirs) and ours > 0 and theirs > 0):
            raise ValueError(f"table entry {ours!r} or {theirs!r} is not a positive number")
    return max(abs(ours - theirs) / min(ours, theirs) for ours, theirs in pairs)


def table_source(table):
    """The table as it is written in this file."""
    lines = ["FITTED = Fit("]
    for label, branches in (("skin", table.skin), ("dielectric", table.dielectric)):
        lines.append(f"    {label}=(")
        lines += [f"        ({corner!r}, {weight!r})," for corner, weight in branches]
        lines.append("    ),")
    lines += [f"    scale={table.scale!r},", ")"]
    return "\n".join(lines) + "\n"


# NETLIST TEXT

def _value(number):
    return f"{number:.7g}"


def _sections(part):
    return max(1, math.ceil(part.ladder_delay / SECTION_DELAY - 1e-9))


def _part_lines(part, table, start, end):
    """One coupled ladder of pi sections between boundary nodes start[side] and end[side]."""
    count = _sections(part)
    tau = part.ladder_delay / count
    k = part.coupling

    # Per-section odd-mode values
    inductance = Z_ODD * tau / (1 - k)
    capacitance = tau / Z_ODD
    ground_share = (1 - k) / (1 + k)                      # equal odd and even velocities
    series_ohms = part.skin_db / NEPER_DB * 2 * Z_ODD * table.scale / count
    shunt_siemens = part.dielectric_db / NEPER_DB * 2 / Z_ODD * table.scale / count
    skin_corners, skin_weights = zip(*table.skin)
    loss_corners, loss_weights = zip(*table.dielectric)

    # The dielectric branches add capacitance below their corners, so the line
    # capacitance is trimmed to hold the odd-mode impedance at LOSS_HZ.
    branch_capacitances = [shunt_siemens * w / (2 * math.pi * fc) for fc, w in zip(loss_corners, loss_weights)]
    dispersion = math.fsum(c / (1 + (LOSS_HZ / fc) * (LOSS_HZ / fc))
                           for c, fc in zip(branch_capacitances, loss_corners))
    line_capacitance = capacitance - dispersion
    if line_capacitance <= 0:
        raise ValueError(f"{part.name}: dielectric loss too high for the section capacitance")

    def node(side, j):
        if j == 0:
            return start[side]
        if j == count:
            return end[side]
        return f"{part.name}_{side}{j}"

    lines = []

    # Series branches
    for j in range(count):
        for side in "pn":
            a, b = node(side, j), node(side, j + 1)
            chain = [a] + [f"{part.name}_{side}{j}_{i}" for i in range(1, SKIN_CELLS + 2)] + [b]
            lines.append(f"l{part.name}_{side}{j} {chain[0]} {chain[1]} {_value(inductance)}")
            lines.append(f"r{part.name}_{side}{j}dc {chain[1]} {chain[2]} {_value(part.dc_ohms / count)}")
            for i, (fc, w) in enumerate(zip(skin_corners, skin_weights)):
                ohms = series_ohms * w
                henries = ohms / (2 * math.pi * fc)
                x, y = chain[2 + i], chain[3 + i]
                lines.append(f"r{part.name}_{side}{j}skin{i} {x} {y} {_value(ohms)}")
                lines.append(f"l{part.name}_{side}{j}skin{i} {x} {y} {_value(henries)}")
        lines.append(f"k{part.name}{j} l{part.name}_p{j} l{part.name}_n{j} {_value(k)}")

    # Shunt branches, halved at the ends of the part
    for j in range(count + 1):
        weight = 0.5 if j in (0, count) else 1.0
        for side, other, share in (("p", "0", ground_share), ("n", "0", ground_share),
                                   ("pn", None, (1 - ground_share) / 2)):
            a = node("n", j) if side == "n" else node("p", j)
            b = node("n", j) if side == "pn" else other
            fraction = weight * share
            lines.append(f"c{part.name}_{side}{j} {a} {b} {_value(line_capacitance * fraction)}")
            for i, (fc, w) in enumerate(zip(loss_corners, loss_weights)):
                siemens = shunt_siemens * w * fraction
                middle = f"{part.name}_{side}{j}loss{i}"
                lines.append(f"r{part.name}_{side}{j}loss{i} {a} {middle} {_value(1 / siemens)}")
                lines.append(f"c{part.name}_{side}{j}loss{i} {middle} {b} "
                             f"{_value(siemens / (2 * math.pi * fc))}")
    return lines


def _text(table, parts=PARTS, delay=True):
    boundaries = [{"p": "inp", "n": "inn"}]
    for part in parts[1:]:
        boundaries.append({"p": f"{part.name}_p0", "n": f"{part.name}_n0"})
    if delay:
        boundaries.append({"p": "ladder_p", "n": "ladder_n"})
    else:
        boundaries.append({"p": "outp", "n": "outn"})

    lines = ["* Generated by model/channel.py from its fitted table. Regenerate with python3 -m model.channel --write.",
             ".subckt channel inp inn outp outn"]
    for part, start, end in zip(parts, boundaries, boundaries[1:]):
        lines.append(f"* {part.title.upper()}")
        lines += _part_lines(part, table, start, end)

    if delay:
        behind = total_delay(parts) - math.fsum(part.ladder_delay for part in parts)
        lines.append("* DELAY")
        for side in "pn":
            lines.append(f"tdelay_{side} ladder_{side} 0 out{side} 0 z0={_value(Z_ODD)} "
                         f"td={_value(behind)} rel=10")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def netlist_text(table=FITTED):
    return _text(table)


def write_netlist(path=NETLIST, table=FITTED):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(table))
    return path


# PARSING

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(token):
    token = token.lower()
    value = None
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if token.endswith(suffix):
            try:
                value = float(token[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                pass
            break
    if value is None:
        value = float(token)
    if not math.isfinite(value):
        raise ValueError(f"not a finite value: {token}")
    return value


@dataclass
class Circuit:
    ports: tuple
    elements: list            # (kind, name, nodes, values)


def parse(text):
    """The channel subcircuit as a list of R, L, C, K and T elements."""
    ports, elements, closed = None, [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        try:
            if fields[0] == ".subckt":
                if ports is not None or len(fields) != 6 or fields[1] != "channel":
                    raise ValueError("expected .subckt channel inp inn outp outn")
                ports = tuple(fields[2:])
            elif fields[0] == ".ends":
                closed = True
            elif ports is None or closed:
                raise ValueError("element outside the channel subcircuit")
            elif fields[0][0] in "rlc":
                if len(fields) != 4:
                    raise ValueError("expected name, two nodes and a value")
                value = _number(fields[3])
                if value <= 0:
                    raise ValueError("value must be positive")
                elements.append((fields[0][0], fields[0], tuple(fields[1:3]), value))
            elif fields[0][0] == "k":
                if len(fields) != 4:
                    raise ValueError("expected name, two inductors and a coupling")
                value = _number(fields[3])
                if not 0 <= value < 1:
                    raise ValueError("coupling must lie in [0, 1)")
                elements.append(("k", fields[0], tuple(fields[1:3]), value))
            elif fields[0][0] == "t":
                options = dict(field.split("=", 1) for field in fields[5:])
                if len(fields) < 7 or "z0" not in options or "td" not in options:
                    raise ValueError("expected four nodes, z0 and td")
                values = (_number(options["z0"]), _number(options["td"]))
                elements.append(("t", fields[0], tuple(fields[1:5]), values))
            else:
                raise ValueError(f"unsupported element {fields[0]}")
        except (ValueError, IndexError) as problem:
            raise ValueError(f"channel netlist line {number}: {problem}: {raw!r}") from None
    if ports is None or not closed or not elements:
        raise ValueError("channel netlist has no complete .subckt channel")
    return Circuit(ports, elements)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"channel netlist missing: {path}")
    return parse(path.read_text())


# NODAL SOLVE

def _solve(circuit, freqs, source_ohms=Z_ODD, load_ohms=Z_ODD):
    """Sdd21 and Sdd11 of the subcircuit between 50 ohm per side ports, by modified nodal analysis."""
    inp, inn, outp, outn = circuit.ports
    index = {}

    def unknown(name):
        if name == "0":
            return None
        return index.setdefault(name, len(index))

    static, dynamic, lines, inductors = [], [], [], {}

    def stamp(target, row, column, value):
        if row is not None and column is not None:
            target.append((row, column, value))

    def admittance(target, a, b, value):
        stamp(target, a, a, value)
        stamp(target, b, b, value)
        stamp(target, a, b, -value)
        stamp(target, b, a, -value)

    for kind, name, nodes, value in circuit.elements:
        if kind in "rc":
            a, b = unknown(nodes[0]), unknown(nodes[1])
            if kind == "r":
                admittance(static, a, b, 1 / value)
            else:
                admittance(dynamic, a, b, value)
    for kind, name, nodes, value in circuit.elements:
        if kind == "l":
            a, b = unknown(nodes[0]), unknown(nodes[1])
            branch = unknown(f"#{name}")
            inductors[name] = (branch, value)
            stamp(static, a, branch, 1.0)
            stamp(static, b, branch, -1.0)
            stamp(static, branch, a, 1.0)
            stamp(static, branch, b, -1.0)
            stamp(dynamic, branch, branch, -value)
    for kind, name, nodes, value in circuit.elements:
        if kind == "k":
            try:
                (first, l1), (second, l2) = inductors[nodes[0]], inductors[nodes[1]]
            except KeyError:
                raise ValueError(f"{name} couples an unknown inductor") from None
            mutual = value * math.sqrt(l1 * l2)
            stamp(dynamic, first, second, -mutual)
            stamp(dynamic, second, first, -mutual)
        elif kind == "t":
            a, ra, b, rb = (unknown(n) for n in nodes)
            near, far = unknown(f"#{name}.1"), unknown(f"#{name}.2")
            for node, sign, current in ((a, 1, near), (ra, -1, near), (b, 1, far), (rb, -1, far)):
                stamp(static, node, current, sign)
            stamp(static, near, a, 1.0)
            stamp(static, near, ra, -1.0)
            stamp(static, far, near, 1.0)
            lines.append((a, ra, b, rb, near, far) + value)

    for port, ohms in ((inp, source_ohms), (inn, source_ohms), (outp, load_ohms), (outn, load_ohms)):
        if port not in index:
            raise ValueError(f"port {port} is not connected")
        admittance(static, index[port], None, 1 / ohms)

    size = len(index)

    def matrix(entries):
        if not entries:
            return sparse.csc_matrix((size, size))
        rows, columns, values = zip(*entries)
        return sparse.csc_matrix((values, (rows, columns)), shape=(size, size), dtype=complex)

    base, slope = matrix(static), matrix(dynamic)
    drive = np.zeros(size, dtype=complex)
    drive[index[inp]] = 0.5 / source_ohms
    drive[index[inn]] = -0.5 / source_ohms

    # Line terms: V1 - cos(theta) V2 + j Z0 sin(theta) I2 = 0 and I1 - j sin(theta) V2 / Z0 + cos(theta) I2 = 0
    forward, reflected = [], []
    for f in np.atleast_1d(np.asarray(freqs, dtype=float)):
        omega = 2 * math.pi * f
        entries = []
        for a, ra, b, rb, near, far, z0, td in lines:
            cos, sin = math.cos(omega * td), math.sin(omega * td)
            stamp(entries, near, b, -cos)
            stamp(entries, near, rb, cos)
            stamp(entries, near, far, 1j * z0 * sin)
            stamp(entries, far, b, -1j * sin / z0)
            stamp(entries, far, rb, 1j * sin / z0)
            stamp(entries, far, far, cos)
        system = base + 1j * omega * slope
        if entries:
            system = system + matrix(entries)
        solution = splu(sparse.csc_matrix(system)).solve(drive)
        forward.append(2 * (solution[index[outp]] - solution[index[outn]]))
        reflected.append(2 * (solution[index[inp]] - solution[index[inn]]) - 1)
    return np.array(forward), np.array(reflected)


def _circuit(netlist):
    if netlist is None:
        return parse(netlist_text())
    return read_netlist(netlist)


def sdd21(freqs, netlist=None):
    """Sdd21 of the channel as written (the generated text, or the netlist file given)."""
    return _solve(_circuit(netlist), freqs)[0]


def sdd11(freqs, netlist=None):
    return _solve(_circuit(netlist), freqs)[1]


def part_sdd21(part, freqs, table=FITTED):
    """One part's ladder alone, delay removed, at the scale of the whole channel."""
    circuit = parse(_text(table, parts=(part,), delay=False))
    return _solve(circuit, freqs)[0] * np.exp(2j * np.pi * np.asarray(freqs) * part.ladder_delay)


# DISTRIBUTED TARGET

DEBYE_BAND = (1e6, 1e12)


def wideband_debye(freqs):
    """Permittivity shape with a nearly constant loss tangent between the DEBYE_BAND corners."""
    low, high = DEBYE_BAND
    freqs = np.asarray(freqs, dtype=float)
    return np.log10((high + 1j * freqs) / (low + 1j * freqs))


def target_sdd21(freqs, table=FITTED, parts=PARTS):
    """The distributed lines that the ladder stands for, at their full delay.

    Conductor loss follows (1 + j) sqrt(f) and the dielectric is a wideband Debye
    (Djordjevic-Sarkar) medium, so the target is causal like the ladder.
    """
    scale = table.scale
    freqs = np.asarray(freqs, dtype=float)
    omega = 2 * np.pi * freqs
    debye, reference = wideband_debye(freqs), wideband_debye(LOSS_HZ)
    chain = np.broadcast_to(np.eye(2, dtype=complex), freqs.shape + (2, 2)).copy()
    for part in parts:
        skin = part.skin_db / NEPER_DB * 2 * Z_ODD * scale
        shunt = part.dielectric_db / NEPER_DB * 2 / Z_ODD * scale
        capacitance = part.delay / Z_ODD
        series = part.dc_ohms + skin * np.sqrt(freqs / LOSS_HZ) * (1 + 1j) + 1j * omega * Z_ODD * part.delay
        strength = -shunt / (2 * np.pi * LOSS_HZ * capacitance * reference.imag)
        parallel = 1j * omega * capacitance * (1 + strength * (debye - reference.real))
        with np.errstate(divide="ignore", invalid="ignore"):
            gamma = np.sqrt(series * parallel)
            impedance = np.where(freqs > 0, np.sqrt(series / np.where(parallel == 0, 1, parallel)), Z_ODD)
        section = np.empty(freqs.shape + (2, 2), dtype=complex)
        section[..., 0, 0] = np.cosh(gamma)
        section[..., 0, 1] = impedance * np.sinh(gamma)
        section[..., 1, 0] = np.where(freqs > 0, np.sinh(gamma) / impedance, 0)
        section[..., 1, 1] = np.cosh(gamma)
        chain = chain @ section
    a, b, c, d = chain[..., 0, 0], chain[..., 0, 1], chain[..., 1, 0], chain[..., 1, 1]
    return 2 / (a + b / Z_ODD + c * Z_ODD + d)


# PULSE RESPONSE

def trapezoid_spectrum(freqs, unit_interval, edge, amplitude, start):
    """Fourier transform of a pulse with linear edges, unit_interval wide at half height."""
    centre = start + (edge + unit_interval) / 2
    return (amplitude * unit_interval * np.sinc(freqs * unit_interval) * np.sinc(freqs * edge)
            * np.exp(-2j * np.pi * freqs * centre))


def pulse_response(unit_interval=62.5e-12, edge=20e-12, amplitude=1.0, start=100e-12,
                   step=0.25e-12, span=8e-9, top=200e9, netlist=None):
    """Differential voltage at the 50 ohm a side load, by an inverse FFT of Sdd21. The pulse
    has the given amplitude at a matched load and its first edge starts at start."""
    for label, number in (("unit_interval", unit_interval), ("edge", edge), ("step", step),
                          ("span", span), ("top", top)):
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{label} must be positive, got {number!r}")
    if edge >= unit_interval:
        raise ValueError("edge must be shorter than the unit interval")

    count = int(round(span / step))
    freqs = np.fft.rfftfreq(count, step)
    inside = freqs <= top
    response = np.zeros(freqs.size, dtype=complex)
    response[inside] = sdd21(freqs[inside], netlist)

    # Beyond top the ladder is in its stop band and the pulse spectrum is small, so it is cut.
    spectrum = trapezoid_spectrum(freqs, unit_interval, edge, amplitude, start) * response
    voltage = np.fft.irfft(spectrum / step, n=count)
    return np.arange(count) * step, voltage


def group_delay(freq=1e9, netlist=None):
    offsets = np.array([-1e6, 1e6])
    phase = np.unwrap(np.angle(sdd21(freq + offsets, netlist)))
    return -(phase[1] - phase[0]) / (2 * np.pi * (offsets[1] - offsets[0]))


# NGSPICE

def _bench(netlist, sources, control):
    return "\n".join([
        "channel bench",
        f".include {Path(netlist).resolve()}",
        "xchannel inp inn outp outn channel",
        *sources,
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def ngspice_ac(start=0.1e9, stop=20e9, points=51, netlist=NETLIST, folder=WORK / "ac"):
    """Sdd21 of the written netlist by ngspice .ac, points evenly spaced from start to stop."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"channel netlist missing: {netlist}")
    sweep = f"ac lin {1 if start == stop else points} {start:g} {stop:g}"
    deck = _bench(netlist, ["vsourcep sourcep 0 dc 0 ac 0.5", "vsourcen sourcen 0 dc 0 ac 0.5 180"],
                  [sweep, "write ac.raw v(outp) v(outn)"])
    spice.run(deck, folder, "ac")
    vectors = spice.read_raw(Path(folder) / "ac.raw")
    return vectors["frequency"].real, 2 * (vectors["v(outp)"] - vectors["v(outn)"])


def ngspice_pulse(unit_interval=62.5e-12, edge=20e-12, amplitude=1.0, start=100e-12,
                  stop=3e-9, step=0.25e-12, netlist=NETLIST, folder=WORK / "pulse"):
    """Differential load voltage of the written netlist for the pulse of pulse_response."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"channel netlist missing: {netlist}")
    corners = [0, start, start + edge, start + unit_interval, start + unit_interval + edge]
    levels = [0, 0, amplitude, amplitude, 0]

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:.6g} {sign * v:.6g}" for t, v in zip(corners, levels)) + ")"

    # Open-circuit source of +-amplitude a side gives amplitude differential at a matched load
    deck = _bench(netlist, [f"vsourcep sourcep 0 {pwl(1)}", f"vsourcen sourcen 0 {pwl(-1)}"],
                  [f"tran {step:g} {stop:g} 0 {step:g}", "write pulse.raw v(outp) v(outn)"])
    spice.run(deck, folder, "pulse")
    vectors = spice.read_raw(Path(folder) / "pulse.raw")
    return vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]


# REPORT AND PLOT

def report():
    freqs = np.geomspace(*FIT_BAND, 400)
    ladder, target = sdd21(freqs), target_sdd21(freqs)
    delay = total_delay()
    ladder_db, target_db = 20 * np.log10(abs(ladder)), 20 * np.log10(abs(target))
    omega = 2 * np.pi * freqs
    phase = np.unwrap(np.angle(ladder / target))
    lead = -np.sum(phase * omega) / np.sum(omega ** 2)
    residual = phase + omega * lead
    rows = [f"scale = {FITTED.scale:.4f}",
            f"loss_db = {-20 * math.log10(abs(sdd21([LOSS_HZ])[0])):.3f}",
            f"return_loss_db = {20 * np.log10(abs(sdd11(freqs))).max():.1f}",
            f"fit_error_db = {np.abs(ladder_db - target_db).max():.3f}",
            f"fit_lead_ps = {-lead * 1e12:.2f}",
            f"fit_phase_deg = {np.degrees(np.abs(residual)).max():.2f}",
            f"group_delay_ps = {group_delay() * 1e12:.1f}",
            f"nominal_delay_ps = {delay * 1e12:.1f}"]
    for power, branches in ((0.5, FITTED.skin), (1.0, FITTED.dielectric)):
        rows.append(f"branch_fit_{power:g} = {branch_error(branches, power) * 100:.2f} % corners "
                    + " ".join(f"{corner / 1e9:.3g}" for corner, _ in branches) + " GHz")
    for part in PARTS:
        alone = part_sdd21(part, [LOSS_HZ])[0]
        rows.append(f"{part.name}_loss_db = {-20 * math.log10(abs(alone)):.3f} "
                    f"sections {_sections(part)}")
    return "\n".join(rows)


def plot(path, folder=WORK / "plot"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    netlist = write_netlist(Path(folder) / "channel.sp")
    points, simulated = ngspice_ac(netlist=netlist, folder=folder)
    _, at_loss = ngspice_ac(LOSS_HZ, LOSS_HZ, netlist=netlist, folder=Path(folder) / "point")
    freqs = np.linspace(*FIT_BAND, 400)
    fitted = 20 * np.log10(abs(sdd21(freqs, netlist)))
    target = 20 * np.log10(abs(target_sdd21(freqs)))
    loss = 20 * math.log10(abs(at_loss[0]))

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(freqs / 1e9, target, color="0.6", linestyle="--", label="distributed lines")
    axes.plot(freqs / 1e9, fitted, color="tab:blue", label="ladder, nodal solve")
    axes.plot(points / 1e9, 20 * np.log10(abs(simulated)), "o", markersize=3.5,
              color="tab:orange", label="ngspice .ac")
    axes.plot([LOSS_HZ / 1e9], [loss], "s", markersize=8, markerfacecolor="none", color="tab:red")
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (LOSS_HZ / 1e9, loss), xytext=(12, 8),
                  textcoords="offset points", color="tab:red")
    axes.set_xlim(0, FIT_BAND[1] / 1e9)
    axes.set_ylim(top=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return loss


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    parser.add_argument("--write", nargs="?", const=str(NETLIST), help="write the netlist")
    parser.add_argument("--plot", help="write the loss plot (PNG)")
    parser.add_argument("--report", action="store_true", help="print loss, fit and delay")
    parser.add_argument("--fit", action="store_true", help="fit the table again and print it for this file")
    args = parser.parse_args(argv)
    if args.fit:
        fresh = fit()
        print(table_source(fresh), end="")
        try:
            difference = f"{table_difference(FITTED, fresh):.2g}"
        except ValueError as problem:
            difference = str(problem)
        print(f"largest difference from the committed table: {difference} "
              f"(tolerance {FIT_TOLERANCE:g})", file=sys.stderr)
    if args.write:
        print(f"wrote {write_netlist(args.write)}")
    if args.plot:
        print(f"ngspice Sdd21 at 8 GHz {plot(args.plot):.3f} dB, plot in {args.plot}")
    if args.report:
        print(report())


if __name__ == "__main__":
    main(sys.argv[1:])
