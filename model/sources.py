import math

UNIT_INTERVAL = 62.5e-12
EDGE = 20e-12
SWING = 0.8                   # volts peak to peak differential at a matched load
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}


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

TAPS = {7: 6, 9: 5, 11: 9, 15: 14}     # x^order + x^tap + 1


def prbs(order, count, seed=None):
    """PRBS bits of the polynomial x^order + x^tap + 1. The first order bits are the seed, MSB
    first, all ones by default."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order!r}, only {sorted(TAPS)}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    seed = (1 << order) - 1 if seed is None else seed
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 1 << order:
        raise ValueError(f"seed must be an integer from 1 to {(1 << order) - 1}, got {seed!r}")
    tap = TAPS[order]
    bits = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    while len(bits) < count:
        bits.append(bits[-order] ^ bits[-tap])
    return bits[:count]


def prbs7(count, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) bits. The first seven bits are the seed, MSB first."""
    return prbs(7, count, seed)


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


def fit_sequences(runs, count, order=9):
    """Consecutive stretches of count symbols of Gray PRBS-9, one for each run of the pulse fit.

    The lane sends Gray PRBS-7, whose whole period its compared window covers, so the fit takes
    another polynomial to stay out of sample.
    """
    for label, value in (("runs", runs), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{label} must be a positive integer, got {value!r}")
    symbols = gray_symbols(prbs(order, 2 * runs * count))
    return [symbols[run * count:(run + 1) * count] for run in range(runs)]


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


def _sources(name, times, volts):
    # Each side swings by the whole differential level open circuit, so a matched load sees that level
    lines = [f"* TRANSMITTER {name.upper()}"]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"v{name}{side} {name}_source{side} 0 {_pwl(times, [sign * v + 0.0 for v in volts])}")
    return "\n".join(lines) + "\n"


def transmitter_sources(name, symbols, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12):
    """Open-circuit sources of the PAM4 transmitter on nets NAME_sourcep and NAME_sourcen. The
    deck adds the 50 ohm source resistance and the coupling capacitors."""
    return _sources(name, *transmitter_pwl(symbols, ui, swing, edge, delay))


def pulse_sources(name, ui=UNIT_INTERVAL, swing=SWING, edge=EDGE, delay=100e-12, step=False):
    return _sources(name, *pulse_pwl(ui, swing, edge, delay, step))
