import math
from typing import NamedTuple

import numpy as np

LEVELS = np.array([-3.0, -1.0, 1.0, 3.0]) / 3.0


class ModelError(ValueError):
    pass


def cursors(pulse_t, pulse_v, sample_time, ui, pre=2, post=12):
    """Pulse response sampled at the sampling instant and whole UIs around it: h[-pre .. post]."""
    pulse_t = np.asarray(pulse_t, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    if pulse_t.shape != pulse_v.shape or pulse_t.size < 4 or not np.all(np.isfinite(pulse_v)):
        raise ModelError("pulse response missing or garbled")
    instants = sample_time + ui * np.arange(-pre, post + 1)
    if instants[0] < pulse_t[0] or instants[-1] > pulse_t[-1]:
        raise ModelError("pulse response too short for its cursors")
    return np.interp(instants, pulse_t, pulse_v), pre


def main_cursor_time(pulse_t, pulse_v, ui, jitter=0.0):
    """The instant of the pulse's own grid that maximises the main cursor less the ISI.

    With jitter (peak to peak) the instant maximises the smallest such eye over a window of that
    width around it. The best eye of a strongly peaked pulse sits on a cusp, where the first
    post-cursor crosses zero and the eye falls away steeply on the early side, so the window
    moves the instant to the gentler side.
    """
    pulse_t = np.asarray(pulse_t, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    if pulse_t.shape != pulse_v.shape or pulse_t.size < 4 or not np.all(np.isfinite(pulse_v)):
        raise ModelError("main_cursor_time: pulse response missing or garbled")
    step = pulse_t[1] - pulse_t[0]
    if not (step > 0 and np.allclose(np.diff(pulse_t), step)):
        raise ModelError("main_cursor_time: the time grid must be uniform")
    peak = int(np.argmax(pulse_v))
    half = int(round(jitter / 2 / step))
    reach = int(math.ceil(ui / 2 / step))
    indices = np.arange(peak - reach - half, peak + reach + half + 1)
    openings = np.full(indices.size, -np.inf)
    for i, index in enumerate(indices):
        if not 0 <= index < pulse_t.size:
            continue
        try:
            h, pre = cursors(pulse_t, pulse_v, pulse_t[index], ui)
        except ModelError:
            continue
        openings[i] = worst_eye(h, pre)
    if half:
        windows = np.lib.stride_tricks.sliding_window_view(openings, 2 * half + 1)
        openings = np.concatenate((np.full(half, -np.inf), windows.min(axis=1), np.full(half, -np.inf)))
    if not np.isfinite(openings).any():
        raise ModelError("main_cursor_time: the pulse is too short for its cursors")
    return float(pulse_t[indices[int(np.argmax(openings))]])


def fitted_pulse(time, responses, sequences, start, ui, compression=(1.0, 1.0), span=(-2, 20)):
    """Pulse response that best explains the responses to one or more symbol sequences, by least squares.

    responses holds one run a row, each on the grid of time, and sequences the symbols of each
    run. Symbol k of a run starts at start + k ui and weighs as in sequence_samples. The
    transmitter sends zero before the first symbol and holds the last one after the end, so
    every symbol after the end weighs as the last. The pulse p(tau), for tau from span[0] to
    span[1] unit intervals after a symbol's start, is solved at every sub-UI phase of the grid
    at once: sample n of a phase is the sum over j of the weight of symbol n - j times p at that
    phase plus j unit intervals, plus one offset common to every run. The rows of all runs go
    into one fit. Returns p on the grid of time, zero outside the span.
    """
    time = np.asarray(time, dtype=float)
    try:
        responses = np.asarray(responses, dtype=float)
        sequences = [np.asarray(symbols) for symbols in sequences]
    except (TypeError, ValueError):
        raise ModelError("fitted_pulse: responses or sequences missing or garbled") from None
    if (responses.ndim != 2 or time.ndim != 1 or responses.shape[1] != time.size or time.size < 4
            or not np.all(np.isfinite(responses))):
        raise ModelError("fitted_pulse: responses missing or garbled")
    if len(sequences) != responses.shape[0]:
        raise ModelError(f"fitted_pulse: {responses.shape[0]} responses for {len(sequences)} sequences")
    width = span[1] - span[0]
    for symbols in sequences:
        if symbols.ndim != 1 or symbols.size == 0 or not np.isin(symbols, (-3, -1, 1, 3)).all():
            raise ModelError("fitted_pulse: a sequence is empty or not PAM4 levels")
    if sum(symbols.size for symbols in sequences) < 4 * width:
        raise ModelError("fitted_pulse: too few symbols for the span")
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step) or abs(ui / step - round(ui / step)) > 1e-6:
        raise ModelError("fitted_pulse: the time grid must be uniform and divide the unit interval")
    outer, inner = compression
    per_ui = int(round(ui / step))
    offsets = np.arange(span[0], span[1])
    first = int(np.ceil((start - time[0]) / step))
    if not 0 <= first < time.size:
        raise ModelError("fitted_pulse: the first symbol starts outside the time grid")

    # ROWS: one a unit interval of each run, while the response lasts
    count = (time.size - first) // per_ui
    if count * len(sequences) < 2 * offsets.size:
        raise ModelError("fitted_pulse: the responses are too short for the sequences")
    rows = np.arange(count)
    matrices, samples = [], []
    for response, symbols in zip(responses, sequences):
        weight = np.where(np.abs(symbols) == 3, outer, inner) * symbols / 3.0
        index = rows[:, None] - offsets[None, :]
        matrices.append(np.where(index < 0, 0.0, weight[np.minimum(index, symbols.size - 1)]))
        samples.append(response[first + rows[:, None] * per_ui + np.arange(per_ui)[None, :]])
    matrix = np.vstack(matrices)
    matrix = np.hstack((matrix, np.ones((matrix.shape[0], 1))))
    solution, *_ = np.linalg.lstsq(matrix, np.vstack(samples), rcond=None)

    # BACK ONTO THE GRID
    pulse = np.zeros_like(time)
    for column, offset in enumerate(offsets):
        where = first + offset * per_ui + np.arange(per_ui)
        keep = (where >= 0) & (where < time.size)
        pulse[where[keep]] = solution[column][keep]
    return pulse


# PEAK DISTORTION

def worst_eye(h, pre):
    """Worst-case height of each PAM4 eye by peak distortion: 2/3 h0 less twice the sum of |ISI|.

    The levels are -1, -1/3, 1/3 and 1 of the outer level, so an ISI cursor moves a sample by up
    to |h_k| either way and each eye closes from both edges.
    """
    h = np.asarray(h, dtype=float)
    isi = np.sum(np.abs(np.delete(h, pre)))
    return 2.0 / 3.0 * h[pre] - 2.0 * isi


def sequence_samples(h, pre, symbols, compression=(1.0, 1.0)):
    """Slicer input at each symbol's sampling instant for a symbol sequence, by superposition.

    compression scales the outer and inner levels (the CTLE's large-signal gain at each level).
    """
    symbols = np.asarray(symbols)
    if not np.isin(symbols, (-3, -1, 1, 3)).all():
        raise ModelError("symbols must be -3, -1, 1 or 3")
    outer, inner = compression
    amplitude = np.where(np.abs(symbols) == 3, outer, inner) * symbols / 3.0
    count = symbols.size
    samples = np.zeros(count)
    for k, weight in enumerate(h):
        shift = k - pre
        if shift >= 0:
            samples[shift:] += weight * amplitude[:count - shift]
        else:
            samples[:shift] += weight * amplitude[-shift:]
    return samples


# BUDGET AND BER

class EyeRates(NamedTuple):
    lower: float
    middle: float
    upper: float

    @property
    def worst(self):
        return max(self)


def eye_openings(h, pre, compression=(1.0, 1.0)):
    """Worst-case height of the lower, middle and upper eye by peak distortion.

    compression scales the outer and inner levels. Every ISI cursor moves a sample by up to its
    size times the largest level, from both edges of each eye.
    """
    h = np.asarray(h, dtype=float)
    outer, inner = compression
    isi = max(outer, inner / 3.0) * np.sum(np.abs(np.delete(h, pre)))
    outer_eye = (outer - inner / 3.0) * h[pre] - 2.0 * isi
    middle_eye = 2.0 / 3.0 * inner * h[pre] - 2.0 * isi
    return np.array([outer_eye, middle_eye, outer_eye])


def checked_pulse(pulse_t, pulse_v, sample_time, ui):
    pulse_t = np.asarray(pulse_t, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    cursors(pulse_t, pulse_v, sample_time, ui)
    if not np.all(np.diff(pulse_t) > 0):
        raise ModelError("pulse response time does not rise")
    return pulse_t, pulse_v


WINDOW_STEP = 0.125e-12             # half the pulse grid


def window_instants(sample_time, jitter_pp, step=WINDOW_STEP):
    """Instants from sample_time - jitter_pp / 2 to sample_time + jitter_pp / 2, both ends included,
    at most step apart."""
    jitter_pp = float(np.asarray(jitter_pp, dtype=float))
    if not (np.isfinite(jitter_pp) and jitter_pp >= 0):
        raise ModelError("deterministic jitter must be finite and not negative")
    if not (np.isfinite(step) and step > 0):
        raise ModelError("the window step must be finite and positive")
    intervals = int(math.ceil(jitter_pp / step - 1e-9))
    return sample_time + np.linspace(-jitter_pp / 2.0, jitter_pp / 2.0, intervals + 1)


def window_eyes(pulse_t, pulse_v, sample_time, ui, jitter_pp, compression=(1.0, 1.0), step=WINDOW_STEP):
    """Peak-distortion height of each eye at every instant of the jitter window.

    Returns the instants and one row of lower, middle and upper eye for each.
    """
    pulse_t, pulse_v = checked_pulse(pulse_t, pulse_v, sample_time, ui)
    instants = window_instants(sample_time, jitter_pp, step)
    return instants, lattice_eyes(pulse_t, pulse_v, instants, ui, compression)


def window_openings(pulse_t, pulse_v, sample_time, ui, jitter_pp, compression=(1.0, 1.0), step=WINDOW_STEP):
    """Smallest height of each eye over the deterministic jitter window around the sampling instant."""
    _, eyes = window_eyes(pulse_t, pulse_v, sample_time, ui, jitter_pp, compression, step)
    return eyes.min(axis=0)


def lattice_eyes(pulse_t, pulse_v, instants, ui, compression=(1.0, 1.0), pre=2, post=12):
    """eye_openings at each of many instants at once, one row of three eyes an instant."""
    offsets = ui * np.arange(-pre, post + 1)
    points = np.asarray(instants, dtype=float)[:, None] + offsets[None, :]
    if points.min() < pulse_t[0] or points.max() > pulse_t[-1]:
        raise ModelError("pulse response too short for the cursors of every instant")
    h = np.interp(points, pulse_t, pulse_v)
    outer, inner = compression
    isi = max(outer, inner / 3.0) * (np.abs(h).sum(axis=1) - np.abs(h[:, pre]))
    outer_eye = (outer - inner / 3.0) * h[:, pre] - 2.0 * isi
    middle_eye = 2.0 / 3.0 * inner * h[:, pre] - 2.0 * isi
    return np.column_stack((outer_eye, middle_eye, outer_eye))


JITTER_REACH = 8.0                  # sigma either side
JITTER_POINTS = 4                   # points a sigma, at least


def jitter_lattice(jitter_rms, step=WINDOW_STEP):
    """Lattice step, offsets in lattice steps and weights of the random jitter's Gaussian.

    The lattice step divides step and puts at least JITTER_POINTS points in a sigma. The
    Gaussian is cut at JITTER_REACH sigma, where its density is below 1e-14 of its peak, since
    an instant that far out can still decide a rate near 1e-12. The weights sum to one.
    """
    try:
        jitter_rms = float(jitter_rms)
    except (TypeError, ValueError):
        raise ModelError("random jitter must be a number") from None
    if not (math.isfinite(jitter_rms) and jitter_rms >= 0):
        raise ModelError("random jitter must be finite and not negative")
    if jitter_rms == 0:
        return step, np.zeros(1, dtype=int), np.ones(1)
    lattice = step / max(1, math.ceil(step * JITTER_POINTS / jitter_rms - 1e-9))
    reach = int(math.ceil(JITTER_REACH * jitter_rms / lattice))
    offsets = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets * lattice / jitter_rms) ** 2)
    return lattice, offsets, weights / weights.sum()


_erfc = np.frompyfunc(math.erfc, 1, 1)


def phase_rates(pulse_t, pulse_v, sample_time, phases, ui, jitter_pp, noise_rms, jitter_rms, offset, supply=0.0,
                compression=(1.0, 1.0), step=WINDOW_STEP):
    """BER of each eye with the sampling instant moved by each of phases, in the time domain.

    The deterministic jitter puts the instant anywhere in a window of jitter_pp around
    sample_time + phase, and the random jitter spreads it as a Gaussian around that. At every
    instant of the window the rate of an eye is the mean over the random jitter of
    Q(margin / noise_rms), where the margin is half the peak-distortion eye at the jittered
    instant less the offset and the supply noise, and a closed eye reads 0.5. Each eye keeps the
    worst instant of its window. The rate is per symbol next to the eye. Gray coding flips one
    bit of two for such an error, so the rate per bit is up to a factor of 2 lower, which we
    keep as margin.

    Every instant lies on one lattice from sample_time, so the phases must be whole lattice
    steps (step, or a fraction of it for a small jitter_rms). Returns one row of lower, middle
    and upper rates a phase.
    """
    budget = np.array([noise_rms, offset, supply], dtype=float)
    if not np.all(np.isfinite(budget)) or np.any(budget < 0) or not noise_rms > 0:
        raise ModelError("BER: the noise must be positive and the budget finite and not negative")
    jitter_pp = float(np.asarray(jitter_pp, dtype=float))
    if not (np.isfinite(jitter_pp) and jitter_pp >= 0):
        raise ModelError("deterministic jitter must be finite and not negative")
    if not np.isfinite(sample_time):
        raise ModelError("BER: the sampling instant must be finite")
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ModelError("BER: the phases must be finite numbers")
    pulse_t, pulse_v = checked_pulse(pulse_t, pulse_v, sample_time, ui)
    lattice, jitter, weights = jitter_lattice(jitter_rms, step)
    where = phases / lattice
    if np.any(np.abs(where - np.round(where)) > 1e-6):
        raise ModelError(f"BER: the phases must be whole steps of {lattice * 1e12:.4g} ps")
    where = np.round(where).astype(int)
    half = int(math.ceil(jitter_pp / 2.0 / lattice - 1e-9))

    # Eyes on the lattice, mean over the random jitter
    first = where.min() - half - jitter[-1]
    last = where.max() + half + jitter[-1]
    instants = sample_time + lattice * np.arange(first, last + 1)
    margins = lattice_eyes(pulse_t, pulse_v, instants, ui, compression) / 2.0 - offset - supply
    q = 0.5 * _erfc(np.maximum(margins, 0.0) / (noise_rms * math.sqrt(2.0))).astype(float)
    mean = np.column_stack([np.convolve(q[:, eye], weights, mode="valid") for eye in range(3)])

    # Worst instant of each window
    windows = np.lib.stride_tricks.sliding_window_view(mean, 2 * half + 1, axis=0).max(axis=-1)
    return windows[where - where.min()]


def window_ber(pulse_t, pulse_v, sample_time, ui, jitter_pp, noise_rms, jitter_rms, offset, supply=0.0,
               compression=(1.0, 1.0), step=WINDOW_STEP):
    """BER of each eye at the sampling instant, by phase_rates."""
    rates = phase_rates(pulse_t, pulse_v, sample_time, [0.0], ui, jitter_pp, noise_rms, jitter_rms, offset, supply,
                        compression, step)
    return EyeRates(*rates[0])


def bathtub(pulse_t, pulse_v, sample_time, ui, jitter_pp, noise_rms, jitter_rms, offset, supply=0.0,
            compression=(1.0, 1.0), reach=None, step=0.5e-12):
    """BER of each eye against the sampling phase from sample_time, as the model's estimate is made there.

    The phases run in steps of step over at least reach either side (one unit interval by
    default) and include zero. Returns the phases and one row of lower, middle and upper rates
    for each.
    """
    reach = ui if reach is None else reach
    if not np.isfinite(sample_time):
        raise ModelError("bathtub: the sampling instant must be finite")
    if not (np.isfinite(step) and step > 0 and np.isfinite(reach) and reach > 0):
        raise ModelError("bathtub: the step and the reach must be finite and positive")
    count = int(math.ceil(reach / step - 1e-9))
    phases = step * np.arange(-count, count + 1)
    lattice = step / max(1, math.ceil(step / WINDOW_STEP - 1e-9))
    rates = phase_rates(pulse_t, pulse_v, sample_time, phases, ui, jitter_pp, noise_rms, jitter_rms, offset, supply,
                        compression, lattice)
    return phases, rates


def opening_centre(pulse_t, pulse_v, start, ui, jitter_pp, noise_rms, jitter_rms, offset, supply=0.0,
                   compression=(1.0, 1.0), limit=1e-12, step=WINDOW_STEP):
    """Centre of the worst eye's opening at limit near start, and the opening's edges from that centre.

    The opening is the one around start, or where start itself is not open, the one around the
    lowest rate within a unit interval of it. The centre lies on the lattice of step from start,
    so the opening is symmetric about it to within a step. This is where a bang-bang detector on
    the data edges settles, since its early and late votes balance there.
    """
    phases, rates = bathtub(pulse_t, pulse_v, start, ui, jitter_pp, noise_rms, jitter_rms, offset, supply,
                            compression, step=step)
    worst = rates.max(axis=1)
    zero = int(np.flatnonzero(phases == 0.0)[0])
    lowest = zero if worst[zero] <= limit else int(np.argmin(worst))
    if worst[lowest] > limit:
        raise ModelError(f"no opening: the worst eye stays above {limit:g} within a unit interval of the instant")
    early, late = open_span(phases - phases[lowest], rates, limit)
    centre = start + phases[lowest] + step * round((early + late) / 2.0 / step)
    return centre, (start + phases[lowest] + early - centre, start + phases[lowest] + late - centre)


def open_span(phases, rates, limit=1e-12):
    """First and last phase of the run around zero where the worst eye's rate is at or below limit.

    Returns None when the worst eye is above limit at zero. A run that reaches either end of
    the phases has no measured edge there, and is refused.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.ndim != 1 or rates.shape != (phases.size, 3) or not np.all(np.isfinite(rates)):
        raise ModelError("open_span: one row of three finite rates is needed for each phase")
    if not np.all(np.diff(phases) > 0) or np.count_nonzero(phases == 0.0) != 1:
        raise ModelError("open_span: the phases must rise and hold zero once")
    below = rates.max(axis=1) <= limit
    centre = int(np.flatnonzero(phases == 0.0)[0])
    if not below[centre]:
        return None
    first, last = centre, centre
    while first > 0 and below[first - 1]:
        first -= 1
    while last < phases.size - 1 and below[last + 1]:
        last += 1
    if first == 0 or last == phases.size - 1:
        raise ModelError("open_span: the open run reaches the end of the phases")
    return float(phases[first]), float(phases[last])
