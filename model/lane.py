import json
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
# 0.68 ns later through the reset delay, and the word divider at 7.6 ns (benches/lane.sp), late
# enough that the first word read lies wholly inside the compared symbols at every corner and
# midway between two edges of the word divider's clock (doc/lane.md).
# Symbol 0 of each part is centred on TX_DELAY + UI/2 at the transmitter, so its compared window
# starts once every tail draws its steady current.
TX_DELAY = 5.0e-9
WORD_RELEASE = 7.6e-9               # word_reset_release of the deck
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

# The start run is the lane as it runs, up to START_STOP, without the thermal hold. Each device's
# mean power over START_WINDOW, whole 2 GHz periods once every clock runs, times its thermal
# resistance gives its steady rise. Its steps are capped no finer than the lane's. The lane then
# holds each thermal node at that rise through a conductance of THERMAL_GAIN watts a kelvin,
# about 1 ps against the device's own thermal capacitance.
START_WINDOW = (6.0e-9, 10.0e-9)
START_STOP = 10.0e-9
START_STEP = 5e-12
START_NEGATIVE = 0.05               # kelvin below ambient still taken as an off device
THERMAL_GAIN = 1.0
THERMAL_RISE_LIMIT = 200.0

# npn13G2 thermal network, from the kit's model card. ngspice's VBIC never takes a thermal
# capacitance below 1 pF, so the smallest devices settle slower than rth * cth
# (doc/failures/lane-thermal-transient.md).
RTH_UNIT = 3260.0
CTH_UNIT = 1.6e-12
CTH_FLOOR = 1e-12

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
    """Steady rise of every HBT's thermal node, from the lane deck's start run (the lane as it runs,
    without the thermal hold), and the figures of the run."""
    devices = thermal_devices(netlist)
    values = code_settings(codes)
    values.update(start_run=1, clock_delay=clock_delay(delay), pad_common_mode=pad_common_mode,
                  stop=START_STOP, max_step=START_STEP)
    generated = {"stimulus.sp": sources.transmitter_sources("tx", lane_symbols(), delay=TX_DELAY),
                 "settings.sp": settings(values), "saves.sp": "".join(f".save v({node})\n" for node, *_ in devices),
                 "thermal.sp": ""}
    spice.run_deck("lane", folder, header, netlist, generated)
    targets, figures, record = start_targets(spice.read_raw(folder / "start.raw"), devices)
    (folder / "targets.json").write_text(json.dumps(record, indent=0) + "\n")
    return targets, figures


def start_targets(vectors, devices):
    """Targets from the start run's vectors, the figures it prints and a record of each node."""
    window = {}
    for node, _, _, nx, _ in devices:
        if f"v({node})" not in vectors:
            raise ValueError(f"start run: no thermal node {node} in start.raw")
        window[node] = steady_rise(vectors["time"], vectors[f"v({node})"], time_constant(nx), node=node)
    cells = {parent: cell for _, parent, cell, _, _ in devices}
    bases = {node: base for node, _, _, _, base in devices}
    targets, kept = balance(window, cells, bases)
    split, pair = split_max(targets, cells)
    figures = {"split_max_k": split, "split_pair": pair, "balanced_nodes": len(kept),
               "balanced_shift_max_k": max(abs(new - old) for old, new in kept.values())}
    record = {"window_ns": [edge * 1e9 for edge in START_WINDOW], **figures, "window": window, "kept": kept}
    return targets, figures, record


def time_constant(nx):
    """Thermal time constant of an npn13G2 of Nx emitters in ngspice."""
    if isinstance(nx, bool) or not isinstance(nx, (int, float)) or not 1 <= nx <= 10:
        raise ValueError(f"npn13G2 Nx={nx!r} is beyond the kit's 1 to 10")
    rth = RTH_UNIT * (4 / nx) ** 0.9
    cth = CTH_UNIT * (nx / 4) ** 0.95
    return rth * max(cth, CTH_FLOOR)


def steady_rise(time, rise, tau, window=START_WINDOW, node="thermal node"):
    """Mean power over the window times the thermal resistance, from the thermal node alone.

    The node is Rth parallel Cth driven by the device's power, so P * Rth = T + tau * dT/dt, and
    over the window mean(P) * Rth = mean(T) + tau * (T(t2) - T(t1)) / (t2 - t1), whatever the
    power's waveform.
    """
    time = np.asarray(time, dtype=float)
    rise = np.asarray(rise, dtype=float)
    first, last = window
    if time.ndim != 1 or time.shape != rise.shape or time.size < 2 or not np.all(np.isfinite(rise)):
        raise ValueError(f"start run: {node} missing or garbled")
    if not (np.all(np.diff(time) > 0) and time[0] <= first < last <= time[-1]):
        raise ValueError(f"start run: {node} does not cover {first * 1e9:g} to {last * 1e9:g} ns")
    if not tau > 0:
        raise ValueError(f"start run: time constant {tau!r} of {node}")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    values = np.interp(grid, time, rise)
    mean = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (last - first))
    value = mean + tau * (values[-1] - values[0]) / (last - first)
    if not -START_NEGATIVE < value < THERMAL_RISE_LIMIT:
        raise ValueError(f"start run: {node} comes out at {value:.4g} K")
    return max(value, 0.0)


def thermal_devices(netlist, text=None):
    """Every npn13G2 of the lane deck as (thermal node, parent instance, parent cell, Nx, base), by
    its flattened name, with Nx evaluated from the parameters of each instance and the base net as
    the parent cell names it."""
    subcircuits = subcircuit_table(netlist)
    found = []

    def walk(cell, prefix, values):
        for words in subcircuits[cell]["lines"]:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            name = f"{prefix}.{words[0]}" if prefix else words[0]
            if model == "npn13g2":
                found.append((f"{name}.t", prefix, cell, evaluate(given.get("nx", "1"), values, name), nodes[1]))
            elif model in subcircuits:
                inner = {key: evaluate(value, {}, name) for key, value in subcircuits[model]["defaults"].items()}
                inner.update({key: evaluate(value, values, name) for key, value in given.items()})
                walk(model, name, inner)

    joined = re.sub(r"\n\+", " ", DECK.read_text() if text is None else text)
    top = re.sub(r"(?ims)^\s*\.subckt\b.*?^\s*\.ends\b[^\n]*$", "", joined)
    subcircuits["lane deck"] = subcircuit_table(".subckt lane_deck\n" + top + "\n.ends\n")["lane_deck"]
    walk("lane deck", "", {})
    if not found:
        raise ValueError("lane deck: no npn13G2 found for the start run")
    return found


def subcircuit_table(netlist):
    """Subcircuits of a netlist by name: their default parameters and their instance lines."""
    table, current = {}, None
    for raw in netlist.splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.split(";")[0].split(" $")[0]).strip().lower()
        if not line or line.startswith("*"):
            continue
        words = re.findall(r"\S+=\{[^}]*\}|\S+", line)
        if words[0] == ".subckt":
            current = words[1]
            table[current] = {"defaults": dict(word.split("=", 1) for word in words[2:] if "=" in word), "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            table[current]["lines"].append(words)
    return table


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def evaluate(text, values, where):
    """A parameter value: a number, a name or a {expression} of names, comparisons and a ? b : c."""
    if isinstance(text, (int, float)):
        return text
    number = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text)
    if number:
        return float(number.group(1)) * SCALE[number.group(2) or ""]
    expression = text.strip("{}")
    if "?" in expression:
        condition, _, choices = expression.partition("?")
        when, _, otherwise = choices.partition(":")
        expression = f"({when}) if ({condition}) else ({otherwise})"
    if re.search(r"[^\w\s.+\-*/()=<>!]|__", expression.replace(" if ", " ").replace(" else ", " ")):
        raise ValueError(f"{where}: parameter {text!r} not understood")
    try:
        value = eval(expression, {"__builtins__": {}}, dict(values))
    except (NameError, SyntaxError, TypeError) as error:
        raise ValueError(f"{where}: parameter {text!r} not understood") from error
    return float(value) if not isinstance(value, bool) else value


def thermal_nodes(netlist, text=None):
    return [node for node, *_ in thermal_devices(netlist, text)]


# PAIRS
# Halves of each differential and follower pair, by cell, for the start run's split. The clock
# pairs and followers on clocks run at half duty in operation, so their halves are equal, while
# data pairs follow the decisions.
PAIRS = {
    "clkbuf_cml": [("xq1", "xq2"), ("xq5", "xq6"), ("xq7", "xq8")],
    "div2_cml": [("xqa1", "xqa2"), ("xqa3", "xqa4"), ("xqa5", "xqa6"), ("xqb1", "xqb2"), ("xqb3", "xqb4"),
                 ("xqb5", "xqb6"), ("xqo1", "xqo2"), ("xqo3", "xqo4"), ("xqo5", "xqo6"), ("xqo7", "xqo8")],
    "demux_cml_latch": [("xqcp", "xqcn"), ("xqdp", "xqdn"), ("xqhp", "xqhn")],
    "slicer": [("xqmtrack", "xqmhold"), ("xqstrack", "xqshold"), ("xqinpa", "xqinna"), ("xqinpb", "xqinnb"),
               ("xqinpc", "xqinnc"), ("xqtrackpa", "xqtrackna"), ("xqtrackpb", "xqtracknb"),
               ("xqlatchpa", "xqlatchna"), ("xqlatchpb", "xqlatchnb"), ("xqslavep", "xqslaven"),
               ("xqslatchp", "xqslatchn"), ("xqoutp", "xqoutn")],
    "xor_cml": [("xq2", "xq4"), ("xq5", "xq6"), ("xqfp", "xqfn"), ("xqsp", "xqsn")],
    "cml2cmos": [("xqfp", "xqfn")],
    "frontend": [("xqp", "xqn")],
}


def pairs(nodes, cells):
    """Both halves' thermal nodes of every pair in PAIRS that the nodes hold, from the cell of each
    device's parent (cells: parent instance to cell name, as thermal_devices finds them)."""
    found = []
    for parent, cell in sorted(cells.items()):
        for first, second in PAIRS.get(cell, []):
            halves = (f"{parent}.{first}.t", f"{parent}.{second}.t")
            if all(half in nodes for half in halves):
                found.append(halves)
    return found


# BALANCED PAIRS
# The window holds only about 32 symbols of each phase, whose decisions are not balanced (the Q
# middle slicer decides high in 34% of them). Pairs whose data is balanced in operation (the
# front end, the middle slicers, the MSB XORs, every demultiplexer and converter) therefore take
# the mean of their two halves. The outer slicers and the LSB XORs keep the window's decisions.
BALANCED = {
    "frontend": ("", [("xqp", "xqn"), ("xqneutralp", "xqneutraln")]),
    "slicer": ("_mid", [("xqinpa", "xqinna"), ("xqinpb", "xqinnb"), ("xqinpc", "xqinnc"),
                        ("xqtrackpa", "xqtrackna"), ("xqtrackpb", "xqtracknb"), ("xqneutmpa", "xqneutmna"),
                        ("xqneutmpb", "xqneutmnb"), ("xqlatchpa", "xqlatchna"), ("xqlatchpb", "xqlatchnb"),
                        ("xqslavep", "xqslaven"), ("xqneutp", "xqneutn"), ("xqslatchp", "xqslatchn"),
                        ("xqoutp", "xqoutn")]),
    "xor_cml": ("_msb", [("xq2", "xq4"), ("xq5", "xq6"), ("xqfp", "xqfn"), ("xqsp", "xqsn")]),
    "demux_cml_latch": ("", [("xqdp", "xqdn"), ("xqhp", "xqhn")]),
    "cml2cmos": ("", [("xqfp", "xqfn")]),
}


# The extraction names the front end's tails anew, since the two on each emitter can be swapped.
# They are found by their base net instead, and all four, balanced in operation, take their mean.
BALANCED_BASES = {"frontend": ["vbt"]}


def balance(targets, cells, bases):
    """Targets with the halves of each balanced pair, and the devices of each balanced base net, at
    their mean, and each node so kept as (window target, kept target). bases: thermal node to the
    base net as its parent cell names it."""
    result, kept = dict(targets), {}
    for parent, cell in sorted(cells.items()):
        for base in BALANCED_BASES.get(cell, []):
            group = sorted(node for node in targets
                           if node[:-2].rpartition(".")[0] == parent and bases.get(node) == base)
            if len(group) < 2:
                raise ValueError(f"start run: {len(group)} thermal node on {parent}.{base}")
            mean = sum(targets[node] for node in group) / len(group)
            for node in group:
                result[node] = mean
                kept[node] = (targets[node], mean)
        suffix, found = BALANCED.get(cell, (None, []))
        if suffix is None or not parent.split(".")[0].endswith(suffix):
            continue
        for first, second in found:
            halves = (f"{parent}.{first}.t", f"{parent}.{second}.t")
            if not all(half in targets for half in halves):
                raise ValueError(f"start run: no thermal node for {' and '.join(halves)}")
            mean = (targets[halves[0]] + targets[halves[1]]) / 2
            for half in halves:
                result[half] = mean
                kept[half] = (targets[half], mean)
    return result, kept


def split_max(targets, cells):
    """Largest difference between the halves of any pair, and that pair."""
    found = pairs(targets, cells)
    if not found:
        raise ValueError("start run: no pair of thermal nodes")
    worst = max(found, key=lambda halves: abs(targets[halves[0]] - targets[halves[1]]))
    return abs(targets[worst[0]] - targets[worst[1]]), worst


def thermal_clamps(targets):
    """Behavioural sources that hold each thermal node at its target until start_release."""
    lines = []
    for index, (node, value) in enumerate(sorted(targets.items())):
        if not re.fullmatch(r"[a-z0-9_.]+\.t", node):
            raise ValueError(f"thermal node name {node!r} is garbled")
        lines.append(f"bwarm{index} 0 {node} i = {THERMAL_GAIN:g} * ({value:.6g} - v({node})) * (time < {{start_release}})")
    return "\n".join(lines) + "\n"


# LANE RUN

LANE_STEP = 4e-12                   # step cap, checked against runs at 2 ps at typical and fast (README)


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
