import math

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


def main_cursor_time(pulse_t, pulse_v, ui):
    """The sampling instant that maximises the main cursor less the ISI, on a 1 ps grid."""
    pulse_t = np.asarray(pulse_t, dtype=float)
    peak = pulse_t[np.argmax(pulse_v)]
    best, best_time = -np.inf, peak
    for offset in np.arange(-0.5 * ui, 0.5 * ui, 1e-12):
        try:
            h, pre = cursors(pulse_t, pulse_v, peak + offset, ui)
        except ModelError:
            continue
        opening = worst_eye(h, pre)
        if opening > best:
            best, best_time = opening, peak + offset
    return best_time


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

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def ber_estimate(eye_height, slope, noise_rms, jitter_rms, jitter_pp, offset):
    """BER of one eye edge from its height, Gaussian noise and jitter, and a fixed offset.

    The deterministic jitter and offset close the eye directly; random jitter turns into
    voltage through the slope of the pulse response at the sampling instant.
    """
    margin = eye_height / 2.0 - offset - slope * jitter_pp / 2.0
    sigma = math.hypot(noise_rms, slope * jitter_rms)
    if sigma <= 0:
        raise ModelError("the noise budget must be positive")
    if margin <= 0:
        return 0.5
    return q_function(margin / sigma)


def thresholds(h0, compression=(1.0, 1.0)):
    """Slicer thresholds midway between the settled levels."""
    outer, inner = compression
    top, middle = h0 * outer, h0 * inner / 3.0
    return (-(top + middle) / 2.0, 0.0, (top + middle) / 2.0)
