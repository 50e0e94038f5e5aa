import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from time import monotonic

import numpy as np

from model import slicer_measure, sources, spice
from model.spice import ROOT, settings

UI = sources.UNIT_INTERVAL
PERIOD = 2 * UI                     # 8 GHz clock
CLOCK_EDGE = 20e-12
DECK = ROOT / "benches" / "lane.sp"

# SYMBOLS AND TIMING
# The rails ramp up in 1.5 ns, and the bias cell and the rail settle within about 4 ns more
# (slowest at the fast corner). The 2 GHz dividers leave reset at 4.5 ns, the first divider 0.36 to
# 0.68 ns later through the reset delay, and the word divider at 7.0 ns (benches/lane.sp), late
# enough that the first word read lies wholly inside the compared symbols at every corner.
# Symbol 0 of each part is centred on TX_DELAY + UI/2 at the transmitter, so its compared window
# starts once every tail draws its steady current.
TX_DELAY = 5.0e-9
WORD_RELEASE = 7.0e-9               # word_reset_release of the deck
PREAMBLE = 16                       # symbols before each part's compared window
CTLE_CODE = 2


@dataclass(frozen=True)
class Part:
    """One part of the compared window, run as a lane deck of its own: the PRBS index of its first
    compared symbol, its compared symbols, the whole sampling periods that each table compares
    in it, and the deck's stop time."""
    first: int
    window: int
    stream4: int
    stream2: int
    branch: int
    stop: float


# The compared window runs in two parts side by side. The PRBS runs on across them, and each
# part sends the PREAMBLE symbols before its own window, so every symbol is compared once with
# its own history. The first part carries two words of the branch, whose second is read about
# 3.9 ns after its last symbol is sent, and the second part one.
PARTS = (
    Part(first=PREAMBLE, window=152, stream4=36, stream2=18, branch=2, stop=19.0e-9),
    Part(first=PREAMBLE + 152, window=120, stream4=28, stream2=14, branch=1, stop=16.5e-9),
)
SYMBOLS = PARTS[-1].first + PARTS[-1].window

# The start run ramps the rails, which settle within about 4 ns, and then runs on while the HBTs
# heat with a time constant of about 14 ns. Its steps are held to START_STEP: at 20 ps a converter
# at the fast corner stopped the run with a time step too small at 1.7 ns. The steady rise of each thermal node is extrapolated
# from its means over three windows. The lane then holds each thermal node at that rise through
# a conductance of THERMAL_GAIN watts a kelvin, about 1 ps against the device's own thermal
# capacitance.
START_STOP = 14.5e-9
START_STEP = 5e-12
START_SAMPLES = (6e-9, 10e-9, 14e-9)
START_WINDOW = 1e-9
START_SETTLED = 1e-3                # kelvin between the last two windows
START_COLD = 0.1                    # kelvin, a rise too small to extrapolate or to matter
START_RATIO_LIMIT = 0.95
THERMAL_GAIN = 1.0
THERMAL_RISE_LIMIT = 200.0

SLICERS = [(phase, level) for phase in ("i", "q") for level in ("low", "mid", "high")]
STREAMS = [(phase, bit) for phase in ("i", "q") for bit in ("msb", "lsb")]
BRANCH = ("i", "msb", 0, 0)         # the 2 GHz output carried to 250 MHz
DEMUX4_CLOCK = {"i": "c4q", "q": "c4i"}
DEMUX2_CLOCK = {"i": "c2i", "q": "c2q"}
DESER_INPUT = {"i": "b_s2_i_msb_00", "q": "b_s2_q_msb_00"}
DESER_DATA = "xdeser.d12"           # data at the branch deser8's first flip-flop
DESER_CLOCK = "xdeser.fa"           # its shift clock there

# HEADROOM
# One instance of each CML block of the deck, and the bases of its tails. The deck saves the
# internal nodes of these instances (saves.sp) and the lane prints each one's worst
# collector-base forward bias and least tail Vce.
HEADROOM = {
    "clock8": ("xck8", {"vbt"}),
    "slicer": ("xs_i_high", {"vbt"}),
    "xor": ("xx_i_lsb", {"vbt"}),
    "divider4": ("xd4", {"xd4.abase", "xd4.bbase"}),
    "divider2": ("xd2q", {"xd2q.abase", "xd2q.bbase"}),
    "clock4": ("xcb4q", {"vbt"}),
    "clock2": ("xcb2q", {"vbt"}),
    "demux4": ("xm4_i_lsb", {"vbt"}),
    "demux2": ("xm2_q_lsb_0", {"vbt"}),
}

# Least slicer input swing, as a share of h0, and front-end current before a compare is made
SWING_SHARE = 0.5
FRONT_END_AMPS = 6e-3

# COUNTS IN THE SLICE
# The energy sum multiplies each block's measured current by its count in the slice over its
# count in benches/lane.sp.
SLICE = {"frontend": 1, "bias": 1, "clkbuf_cml": 5, "slicer": 6, "xor_cml": 4, "div2_cml": 3,
         "demux_cml": 12, "cml2cmos": 16, "cml2cmos_clock": 1, "clkbuf_cmos": 2, "div_cmos": 1,
         "deser8": 16}


@dataclass
class Codes:
    """Threshold DAC codes of the six slicers as signed integers, and the CTLE code."""
    slicer: dict = field(default_factory=dict)
    ctle: int = CTLE_CODE


def lane_symbols(count=SYMBOLS):
    return sources.gray_symbols(sources.prbs7(2 * count))


def stream4(phase, bit, j):
    return f"s4_{phase}_{bit}_{j}"


def stream2(phase, bit, j, k):
    return f"s2_{phase}_{bit}_{j}{k}"


def streams4():
    return [stream4(phase, bit, j) for phase, bit in STREAMS for j in (0, 1)]


def streams2():
    return [stream2(phase, bit, j, k) for phase, bit in STREAMS for j in (0, 1) for k in (0, 1)]


def part_symbols(part, symbols):
    """The symbols that a part sends: its preamble, then its compared window."""
    if part.first < PREAMBLE or part.first + part.window > len(symbols):
        raise ValueError(f"part from symbol {part.first}: outside the {len(symbols)} symbols sent")
    return symbols[part.first - PREAMBLE:part.first + part.window]


# SETTINGS AND STIMULUS

def clock_delay(delay):
    """The bench clock's first rising crossing, moved by whole periods to leave room for half an edge."""
    first = delay % PERIOD
    return first + PERIOD if first < CLOCK_EDGE / 2 else first


def code(value):
    if isinstance(value, bool) or not isinstance(value, int) or not -63 <= value <= 63:
        raise ValueError(f"DAC code {value!r} is beyond the 7-bit signed range")
    return value


def code_settings(codes):
    values = {"ctle_code": codes.ctle}
    if not 0 <= codes.ctle <= 7:
        raise ValueError(f"CTLE code {codes.ctle} is beyond 3 bits")
    for phase, level in SLICERS:
        values[f"code_{phase}_{level}"] = code(codes.slicer.get((phase, level), 0))
    return values


def headroom_devices(netlist, text=None):
    """npn13G2 devices of each block in HEADROOM, with the lane deck's node names."""
    text = DECK.read_text() if text is None else text
    placed = {name: (nodes, cell) for name, nodes, cell in instances(text)}
    devices = {}
    for block, (instance, _) in HEADROOM.items():
        if instance not in placed:
            raise ValueError(f"lane deck: no instance {instance} for the headroom of {block}")
        nodes, cell = placed[instance]
        devices[block] = slicer_measure.transistors(netlist, cell, instance, nodes)
    return devices


def saves(devices):
    """.save lines for every node that the headroom reads."""
    nodes = sorted({node for found in devices.values() for _, *pins in found for node in pins if node not in ("0", "gnd")})
    return "".join(f".save v({node})\n" for node in nodes)


# WARM START

def run_start(header, netlist, folder, codes, delay, pad_common_mode):
    """Steady temperature of every HBT's thermal node, from the lane deck's start run (rails up,
    resets held, the clock stopped after 3 ns, no transmitter or channel), and the nodes that were
    still heating too steadily to extrapolate."""
    nodes = thermal_nodes(netlist)
    values = code_settings(codes)
    values.update(start_run=1, clock_delay=clock_delay(delay), pad_common_mode=pad_common_mode,
                  stop=START_STOP, max_step=START_STEP)
    generated = {"stimulus.sp": sources.static_sources("tx"), "settings.sp": settings(values),
                 "saves.sp": "".join(f".save v({node})\n" for node in nodes), "thermal.sp": ""}
    spice.run_deck("lane", folder, header, netlist, generated)
    vectors = spice.read_raw(folder / "start.raw")
    found = {node: steady_temperature(vectors["time"], vectors[f"v({node})"], node) for node in nodes}
    return {node: value for node, (value, _) in found.items()}, [node for node, (_, settled) in found.items()
                                                                   if not settled]


def thermal_nodes(netlist, text=None):
    """Thermal node of every npn13G2 in the lane deck, by its flattened name."""
    nodes = []
    for name, ports, cell in instances(DECK.read_text() if text is None else text):
        if cell.startswith("sg13_") or cell in ("cparasitic", "code_word", "package", "channel"):
            continue
        try:
            found = slicer_measure.transistors(netlist, cell, name, ports)
        except slicer_measure.MeasureError:
            continue
        nodes += [f"{device}.t" for device, *_ in found]
    if not nodes:
        raise ValueError("lane deck: no npn13G2 found for the start run")
    return nodes


def steady_temperature(time, rise, node="thermal node"):
    """Steady rise of a thermal node and whether it was extrapolated, from its means over three
    equally spaced windows of START_SAMPLES.

    A node that settles as one exponential takes the Aitken extrapolation of the three means. A
    node still rising as fast at the end (its dissipation follows the bias cell, which heats more
    slowly) keeps its last mean, and one that barely heats keeps its last mean too.
    """
    time = np.asarray(time, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if time.shape != rise.shape or time.size < 2 or not np.all(np.isfinite(rise)):
        raise ValueError(f"start run: {node} missing or garbled")
    means = []
    for instant in START_SAMPLES:
        window = np.abs(time - instant) <= START_WINDOW / 2
        if not window.any():
            raise ValueError(f"start run: no point of {node} near {instant * 1e9:g} ns")
        means.append(float(rise[window].mean()))
    first, second, third = means
    if abs(third - second) < START_SETTLED or max(abs(value) for value in means) < START_COLD:
        return max(third, 0.0), True
    ratio = (third - second) / (second - first) if second != first else 1.0
    if not 0 < ratio < START_RATIO_LIMIT:
        return max(third, 0.0), False
    value = third + (third - second) * ratio / (1 - ratio)
    if not value < THERMAL_RISE_LIMIT:
        raise ValueError(f"start run: {node} extrapolates to {value:.4g} K")
    return max(value, 0.0), True


def thermal_clamps(targets):
    """Behavioural sources that hold each thermal node at its target until start_release."""
    lines = []
    for index, (node, value) in enumerate(sorted(targets.items())):
        if not re.fullmatch(r"[a-z0-9_.]+\.t", node):
            raise ValueError(f"thermal node name {node!r} is garbled")
        lines.append(f"bwarm{index} 0 {node} i = {THERMAL_GAIN:g} * ({value:.6g} - v({node})) * (time < {{start_release}})")
    return "\n".join(lines) + "\n"


# LANE RUN

LANE_STEP = 3e-12                   # step cap, checked against a run at 2 ps (README)


def run_part(header, netlist, folder, part, symbols, values, targets, max_step=LANE_STEP):
    """One part of the lane: the vectors of its run, its ngspice CPU seconds and its wall time."""
    sent = part_symbols(part, symbols)
    values = dict(values, stop=part.stop, max_step=max_step)
    generated = {"stimulus.sp": sources.transmitter_sources("tx", sent, delay=TX_DELAY),
                 "settings.sp": settings(values), "saves.sp": saves(headroom_devices(netlist)),
                 "thermal.sp": thermal_clamps(targets)}
    started = monotonic()
    log = spice.run_deck("lane", folder, header, netlist, generated)
    return spice.read_raw(folder / "lane.raw"), spice.cpu_seconds(log), monotonic() - started


def run_lane(header, netlist, folder, codes, delay, pad_common_mode, targets, max_step=LANE_STEP):
    """Every part of the lane side by side, each in a folder of its own: the symbols sent, and for
    each part its vectors, CPU seconds and wall time."""
    symbols = lane_symbols()
    values = code_settings(codes)
    values.update(start_run=0, clock_delay=clock_delay(delay), pad_common_mode=pad_common_mode)
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        runs = [pool.submit(run_part, header, netlist, folder / f"part{number}", part, symbols, values, targets,
                            max_step)
                for number, part in enumerate(PARTS, 1)]
        return symbols, [run.result() for run in runs]


# BLOCK COUNTS

def instances(text):
    """Cell instances of a deck as (name, nodes, cell), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        found.append((words[0].lower(), nodes[:-1], nodes[-1]))
    return found


def supplies(text=None):
    """Each ammeter of the lane deck, as (group, rail, count): the count is how many times its
    current stands in the slice, from the cells it feeds."""
    text = DECK.read_text() if text is None else text
    ammeters = re.findall(r"(?m)^vi_(\w+?)_(vcc|vdd) (vcc|vdd)_die (vcc|vdd)_(\w+) 0\s*$", text)
    if not ammeters:
        raise ValueError("lane deck: no block ammeters")
    cells = instances(text)
    carried = {}
    for _, _, cell in cells:
        carried[cell] = carried.get(cell, 0) + 1
    result = []
    for group, rail, _, _, _ in ammeters:
        fed = {cell for _, nodes, cell in cells if f"{rail}_{group}" in nodes}
        if not fed:
            raise ValueError(f"lane deck: ammeter vi_{group}_{rail} feeds no cell")
        counts = set()
        for cell in fed:
            if cell not in SLICE:
                raise ValueError(f"lane deck: cell {cell} has no count in the slice")
            if SLICE[cell] % carried[cell]:
                raise ValueError(f"lane deck: {carried[cell]} {cell} do not divide the slice's {SLICE[cell]}")
            counts.add(SLICE[cell] // carried[cell])
        if len(counts) != 1:
            raise ValueError(f"lane deck: ammeter vi_{group}_{rail} feeds cells of unequal counts")
        result.append((group, rail, counts.pop()))
    return result
