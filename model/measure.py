import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise MeasurementError(f"{name}: time and value must be 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return t, v


# SAMPLING

def sample(t, v, instants, name="waveform"):
    """Values of a waveform at the given instants, linearly interpolated."""
    t, v = _trace(t, v, name)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError(f"{name}: no instants")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasurementError(f"{name}: instant outside the simulated time")
    return np.interp(instants, t, v)


def decisions(t, vp, vn, instants, name="stream"):
    """Bits of a differential CML stream at the instants; 1 where p is above n."""
    t, vp = _trace(t, vp, name)
    _, vn = _trace(t, vn, name)
    return (sample(t, vp - vn, instants, name) > 0).astype(int)


def crossings(t, v, level=0.0, rising=True, name="waveform"):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t, v = _trace(t, v, name)
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# COMPARE

def bit_errors(sent, received):
    """Count of differing bits of two equal-length 0/1 sequences."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.shape != received.shape or sent.size == 0:
        raise MeasurementError("compare: sequences differ in length or are empty")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise MeasurementError("compare: not bits")
    return int(np.count_nonzero(sent != received))


# EYE

def eye_heights(samples, symbols):
    """Vertical opening of the three PAM4 eyes at the sampling instant, in the unit of samples.

    symbols are the levels sent (-3, -1, 1, 3) and samples the slicer input at each symbol's
    sampling instant. Eye n lies between level 2n-3 and 2n-1: its height is the lowest sample
    of the upper level less the highest sample of the lower level.
    """
    samples = np.asarray(samples, dtype=float)
    symbols = np.asarray(symbols)
    if samples.shape != symbols.shape or samples.ndim != 1:
        raise MeasurementError("eye: samples and symbols differ in shape")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("eye: samples not finite")
    if not np.isin(symbols, (-3, -1, 1, 3)).all():
        raise MeasurementError("eye: symbols must be -3, -1, 1 or 3")
    heights = []
    for lower, upper in ((-3, -1), (-1, 1), (1, 3)):
        low = samples[symbols == lower]
        high = samples[symbols == upper]
        if low.size == 0 or high.size == 0:
            raise MeasurementError(f"eye: level {lower} or {upper} never sent")
        heights.append(float(high.min() - low.max()))
    return heights


# RAILS AND ENERGY

def peak_to_peak(t, v, start, stop, name="rail"):
    t, v = _trace(t, v, name)
    window = (t >= start) & (t <= stop)
    if start < t[0] or stop > t[-1] or np.count_nonzero(window) < 2:
        raise MeasurementError(f"{name}: window outside the simulated time")
    return float(v[window].max() - v[window].min())


def mean_current(t, i, start, stop, name="supply"):
    """Time average of a current over a window, by the trapezoidal rule on the simulator's own steps."""
    t, i = _trace(t, i, name)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"{name}: window outside the simulated time")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, i)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def energy_per_bit(blocks, bit_rate):
    """Sum over blocks of count x volts x mean current, per bit, in pJ.

    blocks is a list of (name, count, volts, amps) with amps the block's mean supply current
    drawn from its rail (positive into the block).
    """
    if bit_rate <= 0 or not blocks:
        raise MeasurementError("energy: no blocks or no bit rate")
    power = 0.0
    for name, count, volts, amps in blocks:
        if not all(np.isfinite(x) for x in (count, volts, amps)) or count < 1 or volts <= 0:
            raise MeasurementError(f"energy: block {name} has no valid count, rail or current")
        if amps < 0:
            raise MeasurementError(f"energy: block {name} gives current back to its rail")
        power += count * volts * amps
    return power / bit_rate * 1e12


# TIMING MARGIN

def sampling_margin(edges, transitions, period):
    """Smallest distance in time from a sampling edge to the nearest data transition.

    For each edge the transitions are taken modulo nothing: the nearest one before and the nearest
    one after must both exist, so an edge at either end of the record is skipped.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if edges.size == 0 or transitions.size < 2 or period <= 0:
        raise MeasurementError("margin: no edges or transitions")
    after = np.searchsorted(transitions, edges)
    inside = (after > 0) & (after < transitions.size)
    if not inside.any():
        raise MeasurementError("margin: no edge lies between two transitions")
    setup = edges[inside] - transitions[after[inside] - 1]
    hold = transitions[after[inside]] - edges[inside]
    return float(min(setup.min(), hold.min()))
