import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.measure import crossings

# BENCH SETTINGS

PERIOD = 125e-12
CLOCK_EDGE = 25e-12            # 0 to 100 %, at the source
CLOCK_SWING = 0.3              # differential peak
CLOCK_SOURCE_OHMS = 50.0
DATA_HEADROOM = 0.35           # data common mode below the HBT rail
DATA_SOURCE_OHMS = 200.0       # about one CTLE collector load
DATA_STEP_PS = 20.0
INPUT_DELAY = PERIOD / 4       # data moves midway to the other phase's sampling edge
SAMPLE_FRACTION = 0.9          # decision is read this far into the held period
RESOLVED = 0.05                # smallest output difference taken as a decision, V
TIME_STEP = "2p"
CODE_MAX = 63
TAIL_ON = 0.6                  # Vbe above which a tail or DAC source conducts, V
CODE_PINS = [f"code{bit}" for bit in range(7)]


class MeasureError(RuntimeError):
    pass


# LEVELS

def levels(header, netlist, folder):
    """Rails of the corner and the slicer input levels: data at vcc less 0.35 V, clock one Vbe lower."""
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
    return {"vcc": rail, "vcmos": cmos, "vbe": vbe, "data": data, "clock": data - vbe}


# STIMULUS

def code_bits(code):
    """Sign-magnitude pins for a threshold code, code6 set for a positive threshold."""
    if not isinstance(code, (int, np.integer)) or abs(code) > CODE_MAX:
        raise MeasureError(f"code {code!r} outside -{CODE_MAX}..{CODE_MAX}")
    magnitude = abs(int(code))
    bits = {f"code{bit}": (magnitude >> bit) & 1 for bit in range(6)}
    bits["code6"] = 1 if code > 0 else 0
    return bits


def edge_time(k):
    """Nominal k-th rising clock crossing at the source."""
    return PERIOD + CLOCK_EDGE / 2 + k * PERIOD


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e12:.4f}p {v:.6f}" for t, v in points) + ")"


def segments_to_points(values):
    """Piecewise-constant levels, the one for edge k starting INPUT_DELAY after edge k - 1."""
    points = [(0.0, values[0])]
    for i, value in enumerate(values[1:], start=1):
        start = edge_time(i - 1) + INPUT_DELAY
        points.append((start, points[-1][1]))
        points.append((start + DATA_STEP_PS * 1e-12, value))
    return points


def bench(header, netlist, level, differential, codes, stop, name):
    """Deck for one run: differential input as (time, V) points, codes[k] applied for the sample at edge k."""
    data, clock, swing = level["data"], level["clock"], CLOCK_SWING / 2
    positive = [(t, data + v / 2) for t, v in differential]
    negative = [(t, data - v / 2) for t, v in differential]
    lines = [f"slicer {name}", header, netlist]
    lines += [
        "vcc vcc 0 {vdd}",
        "vdd vdd 0 {vcmos}",
        "xbias vcc 0 vbt bias",
        "vsupply vcc vcc_slicer 0",
        f"vinp inp_source 0 {pwl(positive)}",
        f"vinn inn_source 0 {pwl(negative)}",
        f"rinp inp_source inp {DATA_SOURCE_OHMS}",
        f"rinn inn_source inn {DATA_SOURCE_OHMS}",
    ]

    # CLOCK
    delay = PERIOD
    width = PERIOD / 2 - CLOCK_EDGE
    low, high = clock - swing, clock + swing
    lines += [
        f"vclkp clkp_source 0 PULSE({low:.5f} {high:.5f} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.3f}p "
        f"{CLOCK_EDGE * 1e12:.3f}p {width * 1e12:.3f}p {PERIOD * 1e12:.3f}p)",
        f"vclkn clkn_source 0 PULSE({high:.5f} {low:.5f} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:.3f}p "
        f"{CLOCK_EDGE * 1e12:.3f}p {width * 1e12:.3f}p {PERIOD * 1e12:.3f}p)",
        f"rclkp clkp_source clkp {CLOCK_SOURCE_OHMS}",
        f"rclkn clkn_source clkn {CLOCK_SOURCE_OHMS}",
    ]

    # CODES
    pins = {pin: [] for pin in CODE_PINS}
    for code in codes:
        for pin, bit in code_bits(code).items():
            pins[pin].append(bit * level["vcmos"])
    for pin, values in pins.items():
        lines.append(f"v{pin} {pin} 0 {pwl(segments_to_points(values))}")

    # SLICER AND ITS LOAD
    # The XOR input is its follower at 0.25 mA plus 20 fF, and the wire is 30 fF.
    lines += [
        "xslicer inp inn clkp clkn code6 code5 code4 code3 code2 code1 code0 qp qn vbt vcc_slicer vdd 0 slicer",
        "xqloadp vcc qp follow_p 0 npn13G2 Nx=1",
        "xqloadn vcc qn follow_n 0 npn13G2 Nx=1",
        "xqsinkp follow_p vbt sink_p 0 npn13G2 Nx=1",
        "xqsinkn follow_n vbt sink_n 0 npn13G2 Nx=1",
        "xrsinkp sink_p 0 0 rppd w=1u l=1.27u",
        "xrsinkn sink_n 0 0 rppd w=1u l=1.27u",
        "xcxorp qp 0 cparasitic c=20f",
        "xcxorn qn 0 cparasitic c=20f",
        "xcwirep qp 0 cparasitic c=30f",
        "xcwiren qn 0 cparasitic c=30f",
        ".control",
        f"tran {TIME_STEP} {stop * 1e12:.3f}p 0 {TIME_STEP}",
        "set filetype=binary",
        f"write {name}.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder, name, level, inputs, codes, points=None):
    """Run one bench and return its vectors; the last sample is held to SAMPLE_FRACTION past its edge.

    inputs[k] is the differential input for the sample at edge k, unless explicit
    (time, V) points are given, in which case inputs only sets the number of samples.
    """
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise MeasureError(f"{name}: inputs and codes must be equal lists of two or more")
    stop = edge_time(len(inputs) - 1) + SAMPLE_FRACTION * PERIOD + 10e-12
    differential = points if points is not None else segments_to_points(list(inputs))
    deck = bench(header, netlist, level, differential, codes, stop, name)
    spice.run(deck, folder, name)
    return spice.read_raw(Path(folder) / f"{name}.raw")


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


def run_decisions(header, netlist, folder, name, level, inputs, codes, points=None):
    vectors = simulate(header, netlist, folder, name, level, inputs, codes, points)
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


def first_passing(passes, low, high, count):
    """Smallest value in [low, high] for which passes() holds, to (high - low) / 2**count."""
    if not high > low or count < 1:
        raise MeasureError("first_passing: need low < high and one or more steps")
    seen = set()
    for _ in range(count):
        middle = (low + high) / 2
        outcome = passes(middle)
        if outcome not in (True, False):
            raise MeasureError(f"first_passing: outcome {outcome!r} is not True or False")
        seen.add(outcome)
        if outcome:
            high = middle
        else:
            low = middle
    if seen != {True, False}:
        raise MeasureError("first_passing: the edge lies outside the search interval")
    return (low + high) / 2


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
    """Smaller reach of the two signs from code 0; a sign that moves the wrong way fails."""
    up = threshold_top - threshold_zero
    down = threshold_zero - threshold_bottom
    if not (up > 0 and down > 0):
        raise MeasureError(f"dac_range: end thresholds on the wrong side of code 0 ({up:.4g}, {down:.4g} V)")
    return min(up, down)


# RUNS

def offset(header, netlist, folder, level, span=0.03, count=11, kick=0.1):
    """Threshold at code 0 from two bisections, one after a high and one after a low decision.

    Each run samples +kick, level_a, -kick, level_b. The offset is the mean of the two
    thresholds and the hysteresis their difference.
    """
    runs = iter(range(count))

    def decide_pair(after_high, after_low):
        inputs = [0.0, kick, after_high, -kick, after_low]
        outcome, _ = run_decisions(header, netlist, folder, f"offset{next(runs)}", level, inputs, [0] * 5)
        if outcome[1] != 1 or outcome[3] != 0:
            raise MeasureError(f"offset: a {kick * 1e3:.0f} mV input was not decided correctly")
        return outcome[2], outcome[4]

    after_high, after_low = paired_bisection(decide_pair, span, count)
    return (after_high + after_low) / 2, after_low - after_high


def ramp_threshold(header, netlist, folder, level, code, centre, width, resolution, settle=2):
    """Threshold of one code by a rising ramp across centre +- width, in a run of its own.

    Each code gets its own run, which starts from the operating point at that code,
    because a DAC source switched off in mid-run takes about a nanosecond to die away.
    """
    steps = int(round(2 * width / resolution)) + 1
    ramp = centre - width + resolution * np.arange(steps)
    inputs = [ramp[0]] * (1 + settle) + list(ramp)
    outcome, _ = run_decisions(header, netlist, folder, f"code{code:+d}", level, inputs, [code] * len(inputs))
    return step_threshold(ramp, outcome[1 + settle:])


def code_thresholds(header, netlist, folder, level, codes, resolution=0.001, width=0.006):
    """Ramp thresholds for every code, centred from a coarse run of code 0 and the end codes."""
    # The end codes move about 25 % over the corners with the present bias cell.
    coarse = {code: ramp_threshold(header, netlist, folder, level, code, guess, width, 0.008)
              for code, guess, width in ((0, 0.0, 0.04), (CODE_MAX, 0.265, 0.12), (-CODE_MAX, -0.265, 0.12))}
    slope = (coarse[CODE_MAX] - coarse[-CODE_MAX]) / (2 * CODE_MAX)
    found = {}
    for code in sorted(set(codes) | {0, CODE_MAX, -CODE_MAX}):
        centre = coarse[0] + slope * code
        try:
            found[code] = ramp_threshold(header, netlist, folder, level, code, centre, width, resolution)
        except MeasureError:
            found[code] = ramp_threshold(header, netlist, folder, level, code, centre, 4 * width, resolution)
    return found


def step_points(changes):
    """PWL points for an input that holds each level until its change time, with DATA_STEP_PS edges."""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        half = DATA_STEP_PS * 1e-12 / 2
        points += [(time - half, points[-1][1]), (time + half, value)]
    return points


def setup_time(header, netlist, folder, level, small=0.005, large=0.1, count=7):
    """Least time before the sampling edge at which a step from -large to +small is still caught."""
    runs = iter(range(count))
    shift = []

    def passes(lead):
        change = edge_time(3) - lead
        changes = [(0.0, 0.0), (edge_time(0) + INPUT_DELAY, -large), (change, small),
                   (edge_time(3) + INPUT_DELAY, -large)]
        outcome, edges = run_decisions(header, netlist, folder, f"setup{next(runs)}", level,
                                       [0.0] * 5, [0] * 5, step_points(changes))
        shift.append(edges[3] - edge_time(3))
        return bool(outcome[3] == 1)

    lead = first_passing(passes, -PERIOD / 8, PERIOD / 2, count)
    return lead + float(np.mean(shift))


def hold_time(header, netlist, folder, level, small=0.005, large=0.1, count=7):
    """Least time after the sampling edge for which +small must stay before a step to -large."""
    runs = iter(range(count))
    shift = []

    def passes(lag):
        change = edge_time(3) + lag
        changes = [(0.0, 0.0), (edge_time(0) + INPUT_DELAY, -large), (edge_time(2) + INPUT_DELAY, small),
                   (change, -large)]
        outcome, edges = run_decisions(header, netlist, folder, f"hold{next(runs)}", level,
                                       [0.0] * 5, [0] * 5, step_points(changes))
        shift.append(edges[3] - edge_time(3))
        return bool(outcome[3] == 1)

    lag = first_passing(passes, -PERIOD / 8, PERIOD / 2, count)
    return lag - float(np.mean(shift))


def clock_to_q(header, netlist, folder, level, swing=0.1):
    """Delay from the rising clock crossing to the output crossing, alternating +-swing inputs."""
    inputs = [swing if k % 2 else -swing for k in range(8)]
    vectors = simulate(header, netlist, folder, "clock_to_q", level, inputs, [0] * len(inputs))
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
        line = raw.split(";")[0].strip()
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

    A tail counts only while it conducts, since a DAC source switched off lets its emitter float.
    """
    forward, tail = [], []
    for name, collector, base, emitter in devices:
        vc = voltage(vectors, collector)
        if base == bias:
            vbe = voltage(vectors, base) - voltage(vectors, emitter)
            on = vbe > TAIL_ON
            if np.any(on):
                tail.append((float(np.min((vc - voltage(vectors, emitter))[on])), name))
        else:
            forward.append((float(np.max(voltage(vectors, base) - vc)), name))
    if not forward or not tail:
        raise MeasureError("headroom: no switching or no tail devices found")
    return max(forward), min(tail)


def largest_swing(header, netlist, folder, level, codes=(0, CODE_MAX, -CODE_MAX), swing=0.3):
    """Worst forward bias, least tail Vce and mean supply over full-scale inputs, one run per code."""
    ports = ["inp", "inn", "clkp", "clkn", *[f"code{b}" for b in range(6, -1, -1)],
             "qp", "qn", "vbt", "vcc_slicer", "vdd", "0"]
    devices = transistors(netlist, ports=ports)
    forward, tail, currents = [], [], []
    for code in codes:
        inputs = [0.0] + [swing, -swing] * 3
        vectors = simulate(header, netlist, folder, f"swing{code:+d}", level, inputs, [code] * len(inputs))
        window = vectors["time"] >= edge_time(1)
        trimmed = {key: value[window] for key, value in vectors.items()}
        worst_forward, least_tail = headroom(trimmed, devices)
        forward.append(worst_forward)
        tail.append(least_tail)
        currents.append(supply(vectors, 1, len(inputs) - 2))
    return max(forward), min(tail), max(currents)


# ALL FIGURES

def measure(header, netlist, folder, codes=None):
    """Figures of one slicer at the corner of header: offset, DAC step and range, delay, headroom, supply."""
    folder = Path(folder)
    level = levels(header, netlist, folder)
    offset_volts, hysteresis = offset(header, netlist, folder, level)
    if codes is None:
        codes = [c for c in range(-CODE_MAX, CODE_MAX + 1) if c != 0]
    found = code_thresholds(header, netlist, folder, level, codes)
    fitted = [c for c in codes if c != 0]
    step = step_fit(fitted, [found[c] for c in fitted])
    reach = dac_range(found[0], found[CODE_MAX], found[-CODE_MAX])
    delay = clock_to_q(header, netlist, folder, level)
    (forward, forward_device), (tail, tail_device), current = largest_swing(header, netlist, folder, level)
    return {
        "offset_mv": offset_volts * 1e3,
        "step_mv": step * 1e3,
        "range_mv": reach * 1e3,
        "clk_to_q_ps": delay * 1e12,
        "vbc_fwd_mv": forward * 1e3,
        "supply_ma": current * 1e3,
        "hysteresis_mv": hysteresis * 1e3,
        "tail_vce_mv": tail * 1e3,
        "thresholds_mv": {code: value * 1e3 for code, value in sorted(found.items())},
        "worst_forward_device": forward_device,
        "worst_tail_device": tail_device,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="slicer figures at one corner")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--codes", default="all", help="all, or a comma list of codes")
    parser.add_argument("--aperture", action="store_true", help="also setup, hold and a 4 mV clock-to-output delay")
    args = parser.parse_args(argv)
    header = spice.corner_header(args.corner)
    netlist = spice.netlist(["bias", "slicer"])
    folder = Path(args.dir or spice.ROOT / "build" / "work" / "slicer" / args.corner)
    codes = None if args.codes == "all" else [int(c) for c in args.codes.split(",")]
    figures = measure(header, netlist, folder, codes)
    if args.aperture:
        level = levels(header, netlist, folder)
        figures["setup_ps"] = setup_time(header, netlist, folder, level) * 1e12
        figures["hold_ps"] = hold_time(header, netlist, folder, level) * 1e12
        figures["clk_to_q_4mv_ps"] = clock_to_q(header, netlist, folder, level, swing=0.004) * 1e12
    for key, value in figures.items():
        if isinstance(value, float):
            print(f"{key} = {value:.4g}")
    print("thresholds_mv: " + " ".join(f"{c}:{v:.2f}" for c, v in figures["thresholds_mv"].items()))
    print(f"worst forward bias in {figures['worst_forward_device']}, least tail Vce in {figures['worst_tail_device']}")


if __name__ == "__main__":
    main(sys.argv[1:])
