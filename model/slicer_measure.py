import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.measure import crossings

# BENCH SETTINGS

PERIOD = 125e-12
CLOCK_EDGE = 25e-12            # 0 to 100 %, at the source
CLOCK_SWING = 0.3              # differential peak
DATA_HEADROOM = 0.35           # data common mode below the HBT rail
CLOCK_LIFT = 0.12              # slicer clock above one Vbe below the data, as the 8 GHz buffer sets it
DATA_STEP_PS = 20.0
INPUT_DELAY = PERIOD / 4       # data moves midway to the other phase's sampling edge
SAMPLE_FRACTION = 0.9          # decision is read this far into the held period
RESOLVED = 0.05                # smallest output difference taken as a decision, V
CODE_MAX = 63
TAIL_ON = 0.6                  # Vbe above which a tail or DAC source conducts, V


class MeasureError(RuntimeError):
    pass


# LEVELS

def levels(header, netlist, folder):
    """Rails of the corner and the slicer input levels: data at vcc less 0.35 V, clock one Vbe
    lower and lifted by CLOCK_LIFT.

    The lift is the mean of the slicer clock lines in benches/clock.sp less that Vbe level, 0.11 to
    0.13 V at the typical, cold and fast corners.
    """
    deck = "\n".join([
        "slicer levels",
        header,
        "vrail rail 0 {vdd}",
        "vcmos cmos 0 {vcmos}",
        "idiode 0 diode 0.5m",
        "xqdiode diode diode 0 0 npn13G2 Nx=1",
        ".control",
        "op",
        "let rail = v(rail)",
        "let cmos = v(cmos)",
        "let vbe = v(diode)",
        "print rail cmos vbe",
        ".endc",
        ".end",
    ]) + "\n"
    values = spice.measures(spice.run(deck, folder, "levels"))
    try:
        rail, cmos, vbe = values["rail"], values["cmos"], values["vbe"]
    except KeyError as missing:
        raise MeasureError(f"levels: {missing} not printed") from None
    if not (2.0 < rail < 3.0 and 1.0 < cmos < 1.4 and 0.6 < vbe < 1.1):
        raise MeasureError(f"levels: implausible rails or Vbe ({rail}, {cmos}, {vbe})")
    data = rail - DATA_HEADROOM
    return {"vcc": rail, "vcmos": cmos, "vbe": vbe, "data": data, "clock": data - vbe + CLOCK_LIFT}


# STIMULUS

def code_bits(code):
    """Sign-magnitude pins for a threshold code, code6 set for a positive threshold."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > CODE_MAX:
        raise MeasureError(f"code {code!r} outside -{CODE_MAX}..{CODE_MAX}")
    magnitude = abs(int(code))
    bits = {f"code{bit}": (magnitude >> bit) & 1 for bit in range(6)}
    bits["code6"] = 1 if code > 0 else 0
    return bits


def edge_time(k):
    """Nominal k-th rising clock crossing at the source."""
    return PERIOD + CLOCK_EDGE / 2 + k * PERIOD


def pwl(points):
    pairs = [f"{t:.9g} {v:.7g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def segments_to_points(values):
    """Piecewise-constant levels, the one for edge k starting INPUT_DELAY after edge k - 1."""
    points = [(0.0, values[0])]
    for i, value in enumerate(values[1:], start=1):
        start = edge_time(i - 1) + INPUT_DELAY
        points.append((start, points[-1][1]))
        points.append((start + DATA_STEP_PS * 1e-12, value))
    return points


def stimulus(differential, code):
    """stimulus.sp: the data sources around the common mode, and the code pins held at one code."""
    times = [t for t, _ in differential]
    values = [v for _, v in differential]
    if len(differential) < 1 or times[0] != 0.0:
        raise MeasureError("stimulus: the input must start at time 0")
    if np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times + values)):
        raise MeasureError("stimulus: input times must rise and every point must be finite")
    lines = [
        f"vinp inp_source data_common {pwl([(t, v / 2) for t, v in differential])}",
        f"vinn inn_source data_common {pwl([(t, -v / 2 + 0.0) for t, v in differential])}",
    ]
    for pin, bit in sorted(code_bits(code).items(), reverse=True):
        lines.append(f"v{pin} {pin} 0 {'{vcmos}' if bit else 0}")
    return "\n".join(lines) + "\n"


def settings(level, stop):
    """settings.sp: input levels, clock and stop time."""
    return spice.settings({
        "data_common": level["data"],
        "clock_common": level["clock"],
        "clock_swing": CLOCK_SWING,
        "clock_period": PERIOD,
        "clock_edge": CLOCK_EDGE,
        "clock_delay": PERIOD,
        "stop": stop,
    })


def simulate(header, netlist, folder, name, level, inputs, code, points=None):
    """Run benches/slicer.sp once at one code and return its vectors.

    inputs[k] is the differential input for the sample at edge k, unless explicit (time, V)
    points are given, in which case inputs only sets the number of samples. The run ends
    SAMPLE_FRACTION past the last edge.
    """
    if len(inputs) < 2:
        raise MeasureError(f"{name}: two or more samples are needed")
    stop = edge_time(len(inputs) - 1) + SAMPLE_FRACTION * PERIOD + 10e-12
    differential = points if points is not None else segments_to_points(list(inputs))
    generated = {"stimulus.sp": stimulus(differential, code), "settings.sp": settings(level, stop)}
    run = Path(folder) / name
    spice.run_deck("slicer", run, header, netlist, generated)
    return spice.read_raw(run / "slicer.raw")


# DECISIONS

def clock_edges(vectors):
    """Rising crossings of clkp over clkn at the slicer pins."""
    time = vectors["time"]
    return crossings(time, vectors["v(clkp)"] - vectors["v(clkn)"], rising=True)


def decisions(time, output, edges, count):
    """Decision after each of the first count edges: 1, 0, or nan when the output is unresolved."""
    if len(edges) < count:
        raise MeasureError(f"decisions: {len(edges)} clock edges for {count} samples")
    samples = np.interp(edges[:count] + SAMPLE_FRACTION * PERIOD, time, output)
    if edges[count - 1] + SAMPLE_FRACTION * PERIOD > time[-1]:
        raise MeasureError("decisions: run ends before the last sample")
    result = np.where(samples > 0, 1.0, 0.0)
    result[np.abs(samples) < RESOLVED] = np.nan
    return result


def run_decisions(header, netlist, folder, name, level, inputs, code, points=None):
    vectors = simulate(header, netlist, folder, name, level, inputs, code, points)
    edges = clock_edges(vectors)
    return decisions(vectors["time"], vectors["v(qp)"] - vectors["v(qn)"], edges, len(inputs)), edges


# THRESHOLDS

def step_threshold(inputs, outcomes):
    """Input level that best splits 0 decisions below from 1 decisions above, unresolved ones left out.

    A clean ramp gives the midpoint between its last 0 and first 1. A stray decision
    moves the cut to the split that disagrees with the fewest samples.
    """
    inputs, outcomes = np.asarray(inputs, float), np.asarray(outcomes, float)
    if inputs.shape != outcomes.shape or inputs.ndim != 1:
        raise MeasureError("step_threshold: inputs and decisions must be equal 1-D arrays")
    keep = ~np.isnan(outcomes)
    if np.any(~np.isfinite(inputs)):
        raise MeasureError("step_threshold: input levels must be finite")
    inputs, outcomes = inputs[keep], outcomes[keep]
    if np.any((outcomes != 0) & (outcomes != 1)):
        raise MeasureError("step_threshold: decisions must be 0, 1 or nan")
    if not (np.any(outcomes == 0) and np.any(outcomes == 1)):
        raise MeasureError("step_threshold: no crossing inside the swept inputs")
    order = np.argsort(inputs, kind="stable")
    inputs, outcomes = inputs[order], outcomes[order]
    ones_below = np.concatenate([[0], np.cumsum(outcomes)])
    zeros_above = np.concatenate([np.cumsum((1 - outcomes)[::-1])[::-1], [0]])
    errors = ones_below + zeros_above
    best = np.flatnonzero(errors == errors.min())
    if best[0] == 0 or best[-1] == inputs.size:
        raise MeasureError("step_threshold: crossing lies at the end of the swept inputs")
    cuts = [(inputs[i - 1] + inputs[i]) / 2 for i in best]
    return float(np.mean(cuts))


def paired_bisection(decide_pair, span, count):
    """Two thresholds searched side by side between -span and 1.1 span, one run per step.

    decide_pair(level_a, level_b) returns the two decisions of one run, each 0, 1 or nan.
    An output still unresolved at the sampling time sits on the threshold, so a nan stops
    that search at its level.
    """
    if not span > 0 or count < 1:
        raise MeasureError("paired_bisection: need a positive span and one or more steps")
    # The bracket is a little lopsided so that no tried level is exactly 0, where a
    # symmetric circuit is metastable and the search would stop on a round figure.
    bounds = [[-span, 1.1 * span], [-span, 1.1 * span]]
    seen = [set(), set()]
    for _ in range(count):
        middle = [sum(pair) / 2 for pair in bounds]
        outcome = decide_pair(*middle)
        for search in range(2):
            if bounds[search][0] == bounds[search][1]:
                continue
            if isinstance(outcome[search], float) and math.isnan(outcome[search]):
                bounds[search] = [middle[search], middle[search]]
                seen[search] = {0, 1}
                continue
            if outcome[search] not in (0, 1):
                raise MeasureError(f"paired_bisection: decision {outcome[search]!r} is not 0, 1 or nan")
            seen[search].add(int(outcome[search]))
            bounds[search][1 if outcome[search] else 0] = middle[search]
        if all(pair[0] == pair[1] for pair in bounds):
            break
    if any(found != {0, 1} for found in seen):
        raise MeasureError(f"paired_bisection: threshold outside -{span * 1e3:.1f} to {1.1 * span * 1e3:.1f} mV")
    return tuple(sum(pair) / 2 for pair in bounds)


def first_passing_pair(passes_pair, low, high, count):
    """Two searches side by side, one run per step, each for the least value in [low, high] that passes.

    passes_pair(value_a, value_b) returns the two outcomes of one run, each True or False.
    Both results are good to (high - low) / 2**count.
    """
    if not high > low or count < 1:
        raise MeasureError("first_passing_pair: need low < high and one or more steps")
    bounds = [[low, high], [low, high]]
    seen = [set(), set()]
    for _ in range(count):
        middle = [sum(pair) / 2 for pair in bounds]
        outcome = passes_pair(*middle)
        for search in range(2):
            if not isinstance(outcome[search], (bool, np.bool_)):
                raise MeasureError(f"first_passing_pair: outcome {outcome[search]!r} is not True or False")
            seen[search].add(bool(outcome[search]))
            bounds[search][1 if outcome[search] else 0] = middle[search]
    if any(found != {True, False} for found in seen):
        raise MeasureError("first_passing_pair: an edge lies outside the search interval")
    return tuple(sum(pair) / 2 for pair in bounds)


def window_centre(setup, hold):
    """Sampling instant after the clock crossing, as the centre of the setup and hold window."""
    for name, value in (("setup", setup), ("hold", hold)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"window_centre: {name} must be a finite number, got {value!r}")
    if not setup + hold > 0:
        raise MeasureError(f"window_centre: setup {setup * 1e12:.3g} ps and hold {hold * 1e12:.3g} ps leave no window")
    return (hold - setup) / 2


def step_fit(codes, thresholds):
    """Least-squares threshold step per code, V."""
    codes, thresholds = np.asarray(codes, float), np.asarray(thresholds, float)
    if codes.shape != thresholds.shape or codes.ndim != 1:
        raise MeasureError("step_fit: codes and thresholds must be equal 1-D arrays")
    if np.any(~np.isfinite(thresholds)) or np.any(~np.isfinite(codes)):
        raise MeasureError("step_fit: thresholds must be finite")
    if np.unique(codes).size < 2:
        raise MeasureError("step_fit: two or more distinct codes are needed")
    slope, _ = np.polyfit(codes, thresholds, 1)
    return float(slope)


def dac_range(threshold_zero, threshold_top, threshold_bottom):
    """Smaller reach of the two signs from code 0, in magnitude, for a DAC running either way round.

    The two end codes must move the threshold in opposite directions from code 0, or the DAC
    is not monotonic and the range fails.
    """
    up = threshold_top - threshold_zero
    down = threshold_zero - threshold_bottom
    if not ((up > 0 and down > 0) or (up < 0 and down < 0)):
        raise MeasureError(f"dac_range: end thresholds on the same side of code 0 ({up:.4g}, {down:.4g} V)")
    return min(abs(up), abs(down))


# RUNS

def offset(header, netlist, folder, level, span=0.03, count=9, kick=0.1):
    """Threshold at code 0 from two bisections, one after a high and one after a low decision.

    Each run samples +kick, level_a, -kick, level_b. The offset is the mean of the two
    thresholds and the hysteresis their difference.
    """
    runs = iter(range(count))

    def decide_pair(after_high, after_low):
        inputs = [0.0, kick, after_high, -kick, after_low]
        outcome, _ = run_decisions(header, netlist, folder, f"offset{next(runs)}", level, inputs, 0)
        if outcome[1] != 1 or outcome[3] != 0:
            raise MeasureError(f"offset: a {kick * 1e3:.0f} mV input was not decided correctly")
        return outcome[2], outcome[4]

    after_high, after_low = paired_bisection(decide_pair, span, count)
    return (after_high + after_low) / 2, after_low - after_high


def ramp_threshold(header, netlist, folder, level, code, centre, width, resolution, name, settle=2):
    """Threshold of one code by a rising ramp across centre +- width, in a run of its own.

    Each code gets its own run, which starts from the operating point at that code,
    because a DAC source switched off in mid-run takes about a nanosecond to die away.
    """
    steps = int(round(2 * width / resolution)) + 1
    ramp = centre - width + resolution * np.arange(steps)
    inputs = [ramp[0]] * (1 + settle) + list(ramp)
    outcome, _ = run_decisions(header, netlist, folder, name, level, inputs, code)
    return step_threshold(ramp, outcome[1 + settle:])


def code_thresholds(header, netlist, folder, level, zero, codes=(), resolution=0.001, width=0.006):
    """Ramp thresholds of the end codes and of codes, with zero as the threshold of code 0.

    The top end takes a coarse ramp and then a fine one. The coarse ramp is placed on the side
    that the sign of the code should move the threshold to, and on the other side only if that
    misses. The bottom end is tried first around the mirror image of the top about code 0, and
    searched the same way only if that misses. Every other code is centred on the line between
    the two ends.
    """
    def fine(code, centre, tag=""):
        name = f"code{code:+d}{tag}"
        try:
            return ramp_threshold(header, netlist, folder, level, code, centre, width, resolution, name)
        except MeasureError:
            return ramp_threshold(header, netlist, folder, level, code, centre, 4 * width, resolution, name + "_wide")

    def coarse_then_fine(code):
        # The end codes moved about 25 % over the corners with an earlier bias cell.
        # A reversed DAC is measured rather than refused, so the model bench can go on with a
        # negative step.
        expected = zero + math.copysign(0.265, code)
        for guess, tag in ((expected, ""), (2 * zero - expected, "_reversed")):
            try:
                coarse = ramp_threshold(header, netlist, folder, level, code, guess, 0.12, 0.008,
                                        f"code{code:+d}_coarse{tag}")
            except MeasureError:
                continue
            return fine(code, coarse)
        raise MeasureError(f"code_thresholds: code {code:+d} has no threshold within 120 mV of "
                           f"{(expected - zero) * 1e3:+.0f} mV from code 0 on either side")

    top = coarse_then_fine(CODE_MAX)
    try:
        bottom = ramp_threshold(header, netlist, folder, level, -CODE_MAX, 2 * zero - top, width, resolution,
                                f"code{-CODE_MAX:+d}_mirror")
    except MeasureError:
        bottom = coarse_then_fine(-CODE_MAX)
    found = {0: zero, CODE_MAX: top, -CODE_MAX: bottom}
    slope = (top - bottom) / (2 * CODE_MAX)
    for code in sorted(set(codes) - set(found)):
        found[code] = fine(code, zero + slope * code)
    return found


def step_points(changes):
    """PWL points for an input that holds each level until its change time, with DATA_STEP_PS edges."""
    half = DATA_STEP_PS * 1e-12 / 2
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        if time - half <= points[-1][0]:
            raise MeasureError(f"step_points: change at {time * 1e12:.1f} ps overlaps the one before")
        points += [(time - half, points[-1][1]), (time + half, value)]
    return points


def data_crossing(time, differential, before, after, near):
    """Time at which the pin input passes midway from level before to level after, nearest to near."""
    found = crossings(time, differential, (before + after) / 2, rising=after > before, name="data at the pins")
    found = found[np.abs(found - near) < PERIOD / 4]
    if found.size == 0:
        raise MeasureError(f"data_crossing: no step from {before * 1e3:.0f} to {after * 1e3:.0f} mV "
                           f"within {PERIOD / 4 * 1e12:.0f} ps of {near * 1e12:.1f} ps")
    return float(found[np.argmin(np.abs(found - near))])


def sampling_window(header, netlist, folder, level, small=0.005, large=0.1, count=7):
    """Setup and hold of a small input next to a large one, from the data crossing at the slicer
    pins to the clock crossing at the slicer pins.

    Each run carries a setup test sampled at edge 3 (a step from -large to +small, lead before
    the edge) and a hold test sampled at edge 6 (+small from three quarters of a period before,
    then a step to -large, lag after the edge). Edges 4 and 5 sample -large between them.
    """
    runs = iter(range(count))
    setup_shift, hold_shift = [], []

    def passes_pair(lead, lag):
        setup_change, hold_change = edge_time(3) - lead, edge_time(6) + lag
        changes = [(0.0, 0.0), (edge_time(0) + INPUT_DELAY, -large), (setup_change, small),
                   (edge_time(3) + INPUT_DELAY, -large), (edge_time(5) + INPUT_DELAY, small),
                   (hold_change, -large)]
        vectors = simulate(header, netlist, folder, f"window{next(runs)}", level, [0.0] * 7, 0,
                           step_points(changes))
        time, edges = vectors["time"], clock_edges(vectors)
        outcome = decisions(time, vectors["v(qp)"] - vectors["v(qn)"], edges, 7)
        if any(outcome[k] != 0 for k in (2, 4, 5)):
            raise MeasureError(f"sampling_window: a {-large * 1e3:.0f} mV input was not decided correctly")
        pins = vectors["v(inp)"] - vectors["v(inn)"]
        setup_data = data_crossing(time, pins, -large, small, setup_change) - setup_change
        hold_data = data_crossing(time, pins, small, -large, hold_change) - hold_change
        setup_shift.append(edges[3] - edge_time(3) - setup_data)
        hold_shift.append(hold_data - (edges[6] - edge_time(6)))
        return bool(outcome[3] == 1), bool(outcome[6] == 1)

    lead, lag = first_passing_pair(passes_pair, -PERIOD / 8, PERIOD / 2, count)
    return lead + float(np.mean(setup_shift)), lag + float(np.mean(hold_shift))


def clock_to_q(header, netlist, folder, level, swing=0.1):
    """Delay from the rising clock crossing to the output crossing, alternating +-swing inputs."""
    inputs = [swing if k % 2 else -swing for k in range(8)]
    vectors = simulate(header, netlist, folder, f"clock_to_q{swing * 1e3:.0f}mv", level, inputs, 0)
    time = vectors["time"]
    edges = clock_edges(vectors)
    output = vectors["v(qp)"] - vectors["v(qn)"]
    delays = []
    for k in range(3, len(inputs)):
        window = (time > edges[k]) & (time < edges[k] + PERIOD)
        rising = inputs[k] > 0
        cross = crossings(time[window], output[window], rising=rising)
        if cross.size != 1:
            raise MeasureError(f"clock_to_q: {cross.size} output crossings after edge {k}")
        delays.append(cross[0] - edges[k])
    return float(np.mean(delays))


def supply(vectors, first, count):
    """Mean slicer supply current over count whole clock periods from edge first, A."""
    edges = clock_edges(vectors)
    if len(edges) < first + count + 1:
        raise MeasureError("supply: run too short for the averaging window")
    time, current = vectors["time"], vectors["i(vsupply)"]
    start, stop = edges[first], edges[first + count]
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


# HEADROOM

def transistors(netlist, cell="slicer", instance="xslicer", ports=None):
    """npn13G2 devices of a cell, flattened, as (name, collector, base, emitter) of raw node names."""
    subcircuits, current = {}, None
    for raw in netlist.splitlines():
        line = re.sub(r"\{[^}]*\}", "0", raw.split(";")[0].split(" $")[0]).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append([w.lower() for w in words])
    if cell not in subcircuits:
        raise MeasureError(f"transistors: no subcircuit {cell}")
    found = []

    def walk(name, prefix, mapping):
        for words in subcircuits[name][1]:
            if not words[0].startswith("x"):
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1]

            def full(node):
                if node in mapping:
                    return mapping[node]
                return node if node in ("0", "gnd") else f"{prefix}.{node}"

            if model == "npn13g2":
                found.append((f"{prefix}.{words[0]}", *[full(n) for n in nodes[:3]]))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                inner = dict(zip(inner_ports, [full(n) for n in nodes[:-1]]))
                walk(model, f"{prefix}.{words[0]}", inner)

    outer = subcircuits[cell][0]
    mapping = dict(zip(outer, ports if ports else outer))
    walk(cell, instance, mapping)
    if not found:
        raise MeasureError(f"transistors: no npn13G2 in {cell}")
    return found


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    key = f"v({node})"
    if key not in vectors:
        raise MeasureError(f"headroom: node {node} missing from the run")
    return vectors[key]


def headroom(vectors, devices, bias="vbt"):
    """Worst collector-base forward bias of the switching devices and least Vce of the tails, V.

    Tails are the devices whose base is bias (a node or a set of nodes). A tail counts only while
    it conducts, since a DAC source switched off lets its emitter float.
    """
    tails = {bias} if isinstance(bias, str) else set(bias)
    forward, tail = [], []
    for name, collector, base, emitter in devices:
        vc = voltage(vectors, collector)
        if base in tails:
            vbe = voltage(vectors, base) - voltage(vectors, emitter)
            on = vbe > TAIL_ON
            if np.any(on):
                tail.append((float(np.min((vc - voltage(vectors, emitter))[on])), name))
        else:
            forward.append((float(np.max(voltage(vectors, base) - vc)), name))
    if not forward or not tail:
        raise MeasureError("headroom: no switching or no tail devices found")
    return max(forward), min(tail)


def largest_swing(header, netlist, folder, level, codes=(CODE_MAX, -CODE_MAX), swing=0.3):
    """Worst forward bias, least tail Vce and mean supply over full-scale inputs, one run per code.

    Code 0 is left out because the input pair at an end code is always the worst.
    """
    ports = ["inp", "inn", "clkp", "clkn", *[f"code{b}" for b in range(6, -1, -1)],
             "qp", "qn", "vbt", "vcc_slicer", "vdd", "0"]
    devices = transistors(netlist, ports=ports)
    forward, tail, currents = [], [], []
    for code in codes:
        inputs = [0.0] + [swing, -swing] * 3
        vectors = simulate(header, netlist, folder, f"swing{code:+d}", level, inputs, code)
        window = vectors["time"] >= edge_time(1)
        trimmed = {key: value[window] for key, value in vectors.items()}
        worst_forward, least_tail = headroom(trimmed, devices)
        forward.append(worst_forward)
        tail.append(least_tail)
        currents.append(supply(vectors, 1, len(inputs) - 2))
    return max(forward), min(tail), max(currents)


# ALL FIGURES

def measure(header, netlist, folder, codes=None):
    """Figures of one slicer at the corner of header: offset, DAC step and range, delay, sampling
    instant, headroom and supply.

    The step is fitted over the end codes and any further codes given.
    """
    folder = Path(folder)
    for code in codes or ():
        code_bits(code)
    extra = sorted(set(codes or ()) - {0})

    level = levels(header, netlist, folder)
    offset_volts, hysteresis = offset(header, netlist, folder, level)
    found = code_thresholds(header, netlist, folder, level, offset_volts, extra)
    fitted = [code for code in sorted(found) if code != 0]
    step = step_fit(fitted, [found[code] for code in fitted])
    reach = dac_range(found[0], found[CODE_MAX], found[-CODE_MAX])
    delay = clock_to_q(header, netlist, folder, level)
    setup, hold = sampling_window(header, netlist, folder, level)
    (forward, forward_device), (tail, tail_device), current = largest_swing(header, netlist, folder, level)
    return figures(offset_volts, hysteresis, found, step, reach, delay, (setup, hold),
                   (forward, forward_device), (tail, tail_device), current)


def figures(offset_volts, hysteresis, found, step, reach, delay, window, forward, tail, current):
    """The slicer's figures in the units they are printed in."""
    setup, hold = window
    return {
        "offset_mv": offset_volts * 1e3,
        "step_mv": step * 1e3,
        "range_mv": reach * 1e3,
        "clk_to_q_ps": delay * 1e12,
        "aperture_ps": window_centre(setup, hold) * 1e12,
        "vbc_fwd_mv": forward[0] * 1e3,
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "supply_ma": current * 1e3,
        "hysteresis_mv": hysteresis * 1e3,
        "tail_vce_mv": tail[0] * 1e3,
        "thresholds_mv": {code: value * 1e3 for code, value in sorted(found.items())},
        "worst_forward_device": forward[1],
        "worst_tail_device": tail[1],
    }


def main(argv):
    parser = argparse.ArgumentParser(description="slicer figures at one corner")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--codes", default="all", help="all, none, or a comma list of codes for the step fit")
    parser.add_argument("--small-input", action="store_true", help="also the clock-to-output delay of a 4 mV input")
    args = parser.parse_args(argv)
    header = spice.corner_header(args.corner)
    netlist = spice.netlist(["bias", "slicer"])
    folder = Path(args.dir or spice.ROOT / "build" / "work" / "slicer" / args.corner)
    if args.codes == "all":
        codes = [c for c in range(-CODE_MAX, CODE_MAX + 1) if c != 0]
    elif args.codes == "none":
        codes = None
    else:
        codes = [int(c) for c in args.codes.split(",")]
    figures = measure(header, netlist, folder, codes)
    if args.small_input:
        level = levels(header, netlist, folder)
        figures["clk_to_q_4mv_ps"] = clock_to_q(header, netlist, folder, level, swing=0.004) * 1e12
    for key, value in figures.items():
        if isinstance(value, float):
            print(f"{key} = {value:.4g}")
    print("thresholds_mv: " + " ".join(f"{c}:{v:.2f}" for c, v in figures["thresholds_mv"].items()))
    print(f"worst forward bias in {figures['worst_forward_device']}, least tail Vce in {figures['worst_tail_device']}")


if __name__ == "__main__":
    main(sys.argv[1:])
