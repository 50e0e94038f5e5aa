import math

UNIT_INTERVAL = 62.5e-12
EDGE = 20e-12
SWING = 0.8                   # volts peak to peak differential at a matched load
SOURCE_OHMS = 50.0
COUPLING_FARADS = 10e-9       # 1 us with the 100 ohm loop, so a 30 ns run sees no droop
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}

# Package network, each value for one pin or one bond wire
PIN_OHMS = 0.05               # lead or ball with its substrate trace
PIN_HENRIES = 0.4e-9
PIN_FARADS = 0.25e-12
BOND_OHMS = 0.1               # about 0.5 mm of 25 um gold wire
BOND_HENRIES = 0.5e-9
WIRES = {"vcc": 6, "vdd": 2, "vss": 8}


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be a positive number, got {value!r}")
    return float(value)


def _time(seconds):
    return f"{seconds:.10g}"


def _pwl(times, volts):
    pairs = [f"{_time(t)} {v:.7g}" for t, v in zip(times, volts)]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


# PRBS AND GRAY CODE

def prbs7(count, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) bits. The first seven bits are the seed, MSB first."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed must be an integer from 1 to 127, got {seed!r}")
    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def gray_symbols(bits):
    """PAM4 levels (-3, -1, +1, +3) from bit pairs, MSB first."""
    bits = list(bits)
    if len(bits) % 2:
        raise ValueError(f"an even number of bits is needed, got {len(bits)}")
    symbols = []
    for msb, lsb in zip(bits[0::2], bits[1::2]):
        if (msb, lsb) not in GRAY:
            raise ValueError(f"bits must be 0 or 1, got {(msb, lsb)!r}")
        symbols.append(GRAY[(msb, lsb)])
    return symbols


def gray_bits(symbols):
    """Bit pairs, MSB first, from PAM4 levels."""
    inverse = {level: pair for pair, level in GRAY.items()}
    bits = []
    for symbol in symbols:
        if isinstance(symbol, bool) or symbol not in inverse:
            raise ValueError(f"a PAM4 level must be -3, -1, 1 or 3, got {symbol!r}")
        bits += inverse[symbol]
    return bits


# TRANSMITTER

def _levels_pwl(levels, ui, swing, edge, delay):
    ui, swing, edge = _positive("ui", ui), _positive("swing", swing), _positive("edge", edge)
    if not isinstance(delay, (int, float)) or not math.isfinite(delay):
        raise ValueError(f"delay must be a number, got {delay!r}")
    if edge >= ui:
        raise ValueError("edge must be shorter than the unit interval")
    if delay < edge / 2:
        raise ValueError("delay must leave room for the first half edge")

    times, volts, previous = [0.0], [0.0], 0.0
    for k, symbol in enumerate(levels):
        level = swing / 2 * symbol / 3
        if level == previous:
            continue
        boundary = delay + k * ui
        if boundary - edge / 2 > times[-1]:
            times.append(boundary - edge / 2)
            volts.append(previous)
        times.append(boundary + edge / 2)
        volts.append(level)
        previous = level
    return times, volts


def transmitter_pwl(symbols, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12):
    """Differential voltage at a matched load: symbol k is centred on delay + (k + 1/2) ui,
    with linear edges of edge seconds centred on the symbol boundaries. Zero before delay."""
    symbols = list(symbols)
    for symbol in symbols:
        if isinstance(symbol, bool) or symbol not in (-3, -1, 1, 3):
            raise ValueError(f"a PAM4 level must be -3, -1, 1 or 3, got {symbol!r}")
    return _levels_pwl(symbols, ui, swing, edge, delay)


def pulse_pwl(ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12, step=False):
    """One symbol at the top level in a field of zeros, or a step to the top level."""
    return _levels_pwl([3] if step else [3, 0], ui, swing, edge, delay)


def _driver(name, outp, outn, times, volts):
    # Each side swings by the whole differential level open circuit, so a matched load sees that level
    lines = [f"* TRANSMITTER {name.upper()}"]
    for side, out, sign in (("p", outp, 1), ("n", outn, -1)):
        source, drive = f"{name}_source{side}", f"{name}_drive{side}"
        lines.append(f"v{name}{side} {source} 0 {_pwl(times, [sign * v + 0.0 for v in volts])}")
        lines.append(f"r{name}{side} {source} {drive} {SOURCE_OHMS:g}")
        lines.append(f"c{name}{side} {drive} {out} {COUPLING_FARADS:g}")
    return "\n".join(lines) + "\n"


def transmitter(name, outp, outn, symbols, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12):
    """PAM4 transmitter, 50 ohm a side, AC coupled to outp and outn. The DC level of outp and
    outn is set at the receiver."""
    return _driver(name, outp, outn, *transmitter_pwl(symbols, ui, swing, edge, delay))


def transmitter_pulse(name, outp, outn, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12,
                      step=False):
    return _driver(name, outp, outn, *pulse_pwl(ui, swing, edge, delay, step))


# CLOCK

def clock(name, outp, outn, freq=8e9, *, delay, swing, common_mode, edge=EDGE, source_ohms=SOURCE_OHMS):
    """Differential clock through source_ohms a side. Swing is differential peak to peak, open
    circuit. The differential output rises through zero at delay + k / freq; a delay shorter
    than half an edge moves on by a period. common_mode is volts or a parameter expression
    such as "vdd-0.3"."""
    freq, swing = _positive("freq", freq), _positive("swing", swing)
    edge, source_ohms = _positive("edge", edge), _positive("source_ohms", source_ohms)
    if not isinstance(delay, (int, float)) or not math.isfinite(delay):
        raise ValueError(f"delay must be a number, got {delay!r}")
    period = 1 / freq
    if edge >= period / 2:
        raise ValueError("edge must be shorter than half a period")

    first = delay % period
    if first < edge / 2:
        first += period

    if isinstance(common_mode, str):
        if not common_mode.strip() or any(c in common_mode for c in "{}"):
            raise ValueError(f"common_mode expression is garbled: {common_mode!r}")
        low, high = f"{{({common_mode})-{swing / 4:g}}}", f"{{({common_mode})+{swing / 4:g}}}"
    else:
        common_mode = _positive("common_mode", common_mode)
        low, high = f"{common_mode - swing / 4:.6g}", f"{common_mode + swing / 4:.6g}"

    timing = f"{_time(first - edge / 2)} {_time(edge)} {_time(edge)} {_time(period / 2 - edge)} {_time(period)}"
    lines = [f"* CLOCK {name.upper()}"]
    for side, out, start, end in (("p", outp, low, high), ("n", outn, high, low)):
        source = f"{name}_source{side}"
        lines.append(f"v{name}{side} {source} 0 pulse({start} {end} {timing})")
        lines.append(f"r{name}{side} {source} {out} {source_ohms:g}")
    return "\n".join(lines) + "\n"


# RAILS

def rails(vcc="vcc", vdd="vdd", vss="vss", wires=None, ground=True):
    """VCC at {vdd} and VDD at {vcmos} from ideal board sources, each through its pins and
    bond wires to a die net. The ground returns through its own pins and wires unless ground
    is false, when vss is tied to node 0 by a zero-volt source. Returns the text and the die
    nets (vcc, vdd, vss)."""
    counts = dict(WIRES, **(wires or {}))
    for key, count in counts.items():
        if key not in WIRES or isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"wire count for {key} must be a positive integer, got {count!r}")
    names = {"vcc": vcc, "vdd": vdd, "vss": vss}
    for net in names.values():
        if not isinstance(net, str) or not net or " " in net or net == "0":
            raise ValueError(f"die net name is garbled: {net!r}")

    lines = ["* RAILS"]
    for key, value in (("vcc", "{vdd}"), ("vdd", "{vcmos}"), ("vss", None)):
        net, count = names[key], counts[key]
        if key == "vss" and not ground:
            lines.append(f"v{net} {net} 0 0")
            continue
        board = "0" if value is None else f"{net}_board"
        if value is not None:
            lines.append(f"v{net} {board} 0 {value}")

        # Pins and wires in parallel, mutual inductance left out
        pin, package, bond = f"{net}_pin", f"{net}_package", f"{net}_bond"
        lines.append(f"r{net}_pin {board} {pin} {PIN_OHMS / count:.6g}")
        lines.append(f"l{net}_pin {pin} {package} {PIN_HENRIES / count:.6g}")
        if value is not None:
            lines.append(f"c{net}_pin {package} 0 {PIN_FARADS * count:.6g}")
        lines.append(f"r{net}_bond {package} {bond} {BOND_OHMS / count:.6g}")
        lines.append(f"l{net}_bond {bond} {net} {BOND_HENRIES / count:.6g}")
    return "\n".join(lines) + "\n", [vcc, vdd, vss]
