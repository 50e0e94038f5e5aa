import math
import re

import numpy as np
import pytest

from model import bench, link, sources


def test_worst_eye_known_answer():
    h = np.array([0.01, 0.30, 0.05, -0.02])
    assert link.worst_eye(h, 1) == pytest.approx(2 / 3 * 0.30 - 2 * 0.08)


def test_sequence_samples_superposition_and_sign():
    h = np.array([0.0, 0.3, 0.1])
    samples = link.sequence_samples(h, 1, [3, -3, 1])
    assert samples == pytest.approx([0.3, -0.3 + 0.1, 0.1 - 0.1])
    assert link.sequence_samples(h, 1, [-3, 3, -1]) == pytest.approx(-samples)


def test_sequence_samples_refuse_garbage():
    with pytest.raises(link.ModelError):
        link.sequence_samples([0.3], 0, [2, 3])


def test_cursors_from_a_known_pulse():
    t = np.arange(0, 1e-9, 1e-12)
    pulse = np.exp(-((t - 300e-12) / 40e-12) ** 2)
    h, pre = link.cursors(t, pulse, 300e-12, 62.5e-12, pre=1, post=2)
    assert pre == 1
    assert h[1] == pytest.approx(1.0)
    assert h[0] == pytest.approx(h[2])
    with pytest.raises(link.ModelError):
        link.cursors(t, pulse, 990e-12, 62.5e-12)


def test_ber_falls_with_margin_and_refuses_zero_noise():
    small = link.ber_estimate([0.05, 0.05, 0.05], 1e9, 1.5e-3, 0.5e-12, 6e-3)
    large = link.ber_estimate([0.10, 0.10, 0.10], 1e9, 1.5e-3, 0.5e-12, 6e-3)
    assert large.worst < small.worst < 1e-3
    assert link.ber_estimate([0.01, 0.05, 0.05], 1e9, 1.5e-3, 0.5e-12, 6e-3).lower == 0.5
    with pytest.raises(link.ModelError):
        link.ber_estimate([0.05, 0.05, 0.05], 0.0, 0.0, 0.0, 0.0)


def test_ber_refuses_garbled_eyes_and_budget():
    for eyes in ([0.05, 0.05], [0.05, np.nan, 0.05], None):
        with pytest.raises(link.ModelError):
            link.ber_estimate(eyes, 1e9, 1.5e-3, 0.5e-12, 6e-3)
    for budget in ((np.nan, 1.5e-3, 0.5e-12, 6e-3), (1e9, -1.5e-3, 0.5e-12, 6e-3), (1e9, 1.5e-3, None, 6e-3)):
        with pytest.raises(link.ModelError):
            link.ber_estimate([0.05, 0.05, 0.05], *budget)


def test_eye_openings_with_compressed_levels():
    h = np.array([0.01, 0.30, 0.05, -0.02])
    assert link.eye_openings(h, 1) == pytest.approx([2 / 3 * 0.30 - 2 * 0.08] * 3)
    outer, middle = (0.9 - 1 / 3) * 0.30 - 2 * 0.9 * 0.08, 2 / 3 * 0.30 - 2 * 0.9 * 0.08
    assert link.eye_openings(h, 1, (0.9, 1.0)) == pytest.approx([outer, middle, outer])
    outer, middle = (1.2 - 1 / 3) * 0.30 - 2 * 1.2 * 0.08, 2 / 3 * 0.30 - 2 * 1.2 * 0.08
    assert link.eye_openings(h, 1, (1.2, 1.0)) == pytest.approx([outer, middle, outer])


def test_worst_rate_in_both_orders():
    assert link.EyeRates(1e-9, 1e-12, 1e-15).worst == 1e-9
    assert link.EyeRates(1e-15, 1e-12, 1e-9).worst == 1e-9
    assert link.EyeRates(1e-15, 1e-9, 1e-12).worst == 1e-9


# PULSES WITH KNOWN SLOPES

UI = 62.5e-12
SAMPLE = 300e-12
TIME = np.arange(0, 1.5e-9, 0.25e-12)
BUDGET = {"noise_rms": 1.5e-3, "jitter_rms": 0.5e-12, "offset": 6e-3}
JITTER_PP = 5e-12


def piecewise_pulse(values, slopes):
    """Linear for 5 ps either side of each cursor instant, with the given value and slope there."""
    knots_t, knots_v = [0.0], [0.0]
    for k in range(-2, 13):
        centre = SAMPLE + k * UI
        value, slope = values.get(k, 0.0), slopes.get(k, 0.0)
        knots_t += [centre - 5e-12, centre + 5e-12]
        knots_v += [value - 5e-12 * slope, value + 5e-12 * slope]
    knots_t.append(TIME[-1])
    knots_v.append(0.0)
    return np.interp(TIME, knots_t, knots_v)


def estimate(pulse, compression=(1.0, 1.0), sample=SAMPLE):
    return link.window_ber(TIME, pulse, sample, UI, JITTER_PP, compression=compression, **BUDGET)


def q_by_hand(eye, slope):
    sigma = np.hypot(1.5e-3, 0.5e-12 * slope)
    return 0.5 * math.erfc((eye / 2 - 6e-3) / sigma / math.sqrt(2))


def test_ber_of_one_cursor_on_a_falling_edge():
    # main cursor 50 mV, falling at 2.5 mV/ps, no other cursor: the window's worst instant is
    # the late one, and the eye there is 2/3 of the main cursor
    main, fall = 0.05, -2.5e9
    pulse = piecewise_pulse({0: main}, {0: fall})
    eyes = link.window_openings(TIME, pulse, SAMPLE, UI, JITTER_PP)
    assert eyes == pytest.approx(np.full(3, 2 / 3 * (main + fall * JITTER_PP / 2)), rel=1e-9)
    assert link.window_openings(TIME, pulse, SAMPLE, UI, 0.0) == pytest.approx(np.full(3, 2 / 3 * main), rel=1e-9)
    assert link.slope_rms(TIME, pulse, SAMPLE, UI) == pytest.approx(math.sqrt(5 / 9) * 2.5e9, rel=1e-9)
    expected = q_by_hand(2 / 3 * (main + fall * JITTER_PP / 2), math.sqrt(5 / 9) * 2.5e9)
    assert 1e-8 < expected < 1e-5
    assert estimate(pulse) == pytest.approx([expected] * 3, rel=1e-9)

    # outer levels at 0.9: the outer eyes and the mean square level follow
    rates = estimate(pulse, (0.9, 1.0))
    slope = math.sqrt((0.81 + 1 / 9) / 2) * 2.5e9
    assert rates.lower == pytest.approx(q_by_hand((0.9 - 1 / 3) * (main + fall * JITTER_PP / 2), slope), rel=1e-9)
    assert rates.middle == pytest.approx(q_by_hand(2 / 3 * (main + fall * JITTER_PP / 2), slope), rel=1e-9)
    assert rates.upper == rates.lower


def capped_parabola(curvature, late=None):
    """Main cursor only: 60 mV at the sampling instant, falling as curvature (t - SAMPLE)^2 before it
    and after it too, or linearly at late volts a second after it."""
    offset = TIME - SAMPLE
    pulse = 0.06 - curvature * offset ** 2
    if late is not None:
        pulse = np.where(offset > 0, 0.06 - late * offset, pulse)
    return np.maximum(pulse, 0.0) * (np.abs(offset) < 20e-12)


def mirrored(pulse):
    """The pulse reversed in time about the sampling instant."""
    return np.interp(2 * SAMPLE - TIME, TIME, pulse)


def test_ber_takes_each_instant_with_its_own_slope():
    # Flat at the centre, 4 mV/ps at either edge of the window, where the eye is 2/3 of 55 mV
    curvature = 4e9 / (2 * JITTER_PP / 2)
    pulse = capped_parabola(curvature)
    edge = 2 / 3 * (0.06 - curvature * (JITTER_PP / 2) ** 2)
    expected = q_by_hand(edge, math.sqrt(5 / 9) * 4e9)
    assert 1e-9 < expected < 1e-8
    assert estimate(pulse) == pytest.approx([expected] * 3, rel=1e-6)

    # the slope at the centre with the eye at the edge reads seven decades better
    centre_slope = link.slope_rms(TIME, pulse, SAMPLE, UI)
    assert centre_slope == pytest.approx(0.0, abs=1e3)
    assert q_by_hand(edge, centre_slope) < 1e-7 * expected


def test_ber_worst_instant_in_both_orders():
    # Early edge: 55 mV at 4 mV/ps. Late edge: 54 mV at 2.4 mV/ps. The steeper edge is worse
    # although its eye is larger.
    curvature = 4e9 / JITTER_PP
    early = q_by_hand(2 / 3 * 0.055, math.sqrt(5 / 9) * 4e9)
    late = q_by_hand(2 / 3 * 0.054, math.sqrt(5 / 9) * 2.4e9)
    assert early > 100 * late
    pulse = capped_parabola(curvature, late=2.4e9)
    assert estimate(pulse) == pytest.approx([early] * 3, rel=1e-6)
    assert estimate(mirrored(pulse)) == pytest.approx([early] * 3, rel=1e-6)

    # with the late edge steeper, it is the worst
    steep = capped_parabola(curvature / 10, late=6e9)
    expected = q_by_hand(2 / 3 * (0.06 - 6e9 * JITTER_PP / 2), math.sqrt(5 / 9) * 6e9)
    assert estimate(steep) == pytest.approx([expected] * 3, rel=1e-6)
    assert estimate(mirrored(steep)) == pytest.approx([expected] * 3, rel=1e-6)


def test_window_instants_cover_the_window():
    instants = link.window_instants(SAMPLE, JITTER_PP)
    assert instants[0] == pytest.approx(SAMPLE - JITTER_PP / 2, abs=1e-18)
    assert instants[-1] == pytest.approx(SAMPLE + JITTER_PP / 2, abs=1e-18)
    assert np.max(np.diff(instants)) <= link.WINDOW_STEP * (1 + 1e-9)
    assert link.window_instants(SAMPLE, 0.0) == pytest.approx([SAMPLE])
    for jitter, step in ((np.nan, link.WINDOW_STEP), (-1e-12, link.WINDOW_STEP), (JITTER_PP, 0.0),
                         (JITTER_PP, np.nan)):
        with pytest.raises(link.ModelError):
            link.window_instants(SAMPLE, jitter, step)


def test_worst_eye_follows_the_compression():
    pulse = piecewise_pulse({0: 0.05}, {0: -2.5e9})
    compressed = estimate(pulse, (0.8, 1.0))
    assert compressed.lower > compressed.middle
    assert compressed.worst == compressed.lower
    expanded = estimate(pulse, (1.2, 1.0))
    assert expanded.middle > expanded.lower
    assert expanded.worst == expanded.middle


def test_more_isi_never_lowers_the_ber():
    # The main pulse is narrow, so the post-cursor of either sign starts from nothing. A wider
    # one has a post-cursor of its own, which a small negative bump would cancel.
    pulse = 0.05 * np.exp(-((TIME - SAMPLE) / 20e-12) ** 2)
    for sign in (1, -1):
        rates = []
        for size in np.linspace(0.0, 0.006, 13):
            bump = sign * size * np.exp(-((TIME - SAMPLE - UI) / 20e-12) ** 2)
            rates.append(estimate(pulse + bump))
        rates = np.array(rates)
        assert np.all(np.diff(rates, axis=0) >= 0)
        assert np.all(rates[-1] > 1e3 * rates[0])


def test_sharper_pulse_with_the_same_eye_is_not_worse_for_its_slope_sum():
    # slow: the main cursor sits on an edge of 2.5 mV/ps. fast: a flat top and four ringing
    # post-cursors that cross zero at a third of that slope, with the main cursor raised so
    # that the eye over the jitter window is the same
    main, fall = 0.06, -2.5e9
    slow = piecewise_pulse({0: main}, {0: fall})
    ringing = {k: (-1) ** k * fall / 3 for k in range(1, 5)}
    fast = piecewise_pulse({0: main - 1.5 * fall * JITTER_PP}, ringing)
    slow_eyes = link.window_openings(TIME, slow, SAMPLE, UI, JITTER_PP)
    fast_eyes = link.window_openings(TIME, fast, SAMPLE, UI, JITTER_PP)
    assert fast_eyes == pytest.approx(slow_eyes, rel=1e-9)

    derivative = np.gradient(fast, TIME), np.gradient(slow, TIME)
    instants = SAMPLE + UI * np.arange(-2, 13)
    assert np.sum(np.abs(np.interp(instants, TIME, derivative[0]))) > np.sum(np.abs(np.interp(instants, TIME, derivative[1])))
    assert estimate(fast).worst < estimate(slow).worst


def test_ber_refuses_missing_or_garbled_pulses():
    pulse = piecewise_pulse({0: 0.05}, {0: -2.5e9})
    garbled = pulse.copy()
    garbled[1200] = np.nan
    shuffled = TIME.copy()
    shuffled[[1000, 1001]] = shuffled[[1001, 1000]]
    for time, values in ((TIME, None), (TIME, pulse[:-1]), (TIME, garbled), (TIME[:3], pulse[:3]),
                         (TIME[:2000], pulse[:2000]), (TIME[::-1], pulse), (shuffled, pulse)):
        with pytest.raises(link.ModelError):
            link.window_openings(time, values, SAMPLE, UI, JITTER_PP)
        with pytest.raises(link.ModelError):
            link.slope_rms(time, values, SAMPLE, UI)
        with pytest.raises(link.ModelError):
            link.window_ber(time, values, SAMPLE, UI, JITTER_PP, **BUDGET)
    with pytest.raises(link.ModelError):
        link.window_openings(TIME, pulse, SAMPLE, UI, np.nan)
    for budget in ({**BUDGET, "noise_rms": np.nan}, {**BUDGET, "offset": -1e-3}, {**BUDGET, "jitter_rms": None}):
        with pytest.raises(link.ModelError):
            link.window_ber(TIME, pulse, SAMPLE, UI, JITTER_PP, **budget)


def held_response(time, pulse, symbols, start, ui, compression=(1.0, 1.0)):
    """Response to symbols from start, zero before them and the last one held to the end of time."""
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    first = int(round((start - time[0]) / step))
    response = np.zeros(time.size)
    for k in range(int(np.ceil((time.size - first) / per_ui))):
        level = symbols[min(k, len(symbols) - 1)]
        weight = (compression[0] if abs(level) == 3 else compression[1]) * level / 3
        place = first + k * per_ui
        response[place:] += weight * pulse[:time.size - place]
    return response


def test_fitted_pulse_recovers_a_known_pulse():
    ui, step = 62.5e-12, 0.25e-12
    time = np.arange(0, 10e-9, step)
    symbols = np.array([3, -1, 1, -3, 3, 3, -1, 1, 1, -3, -1, 3, -3, 1, -1, 3] * 8)
    start = 100e-12
    pulse = np.exp(-((time - 200e-12) / 40e-12) ** 2) - 0.2 * np.exp(-((time - 290e-12) / 40e-12) ** 2)
    pulse[time >= 1e-9] = 0.0
    response = held_response(time, pulse, symbols, start, ui, (0.9, 1.0))
    expected = np.interp(time - start, time, pulse, left=0.0)
    fitted = link.fitted_pulse(time, [response], [symbols], start, ui, compression=(0.9, 1.0))
    assert np.max(np.abs(fitted - expected)) < 1e-3
    # a swapped sign of the sequence gives the pulse upside down
    flipped = link.fitted_pulse(time, [-response], [symbols], start, ui, compression=(0.9, 1.0))
    assert np.max(np.abs(flipped + expected)) < 1e-3
    # a response delayed by one unit interval moves the pulse by one unit interval
    late = np.interp(time - ui, time, response, left=0)
    late = link.fitted_pulse(time, [late], [symbols], start, ui, compression=(0.9, 1.0))
    assert abs(time[np.argmax(late)] - time[np.argmax(expected)] - ui) < 1e-12


def test_fitted_pulse_stacks_runs_of_different_sequences():
    ui, step = 62.5e-12, 0.25e-12
    time = np.arange(0, 3.6e-9, step)
    pulse = np.where(time < 1e-9, 0.2 * np.exp(-((time - 250e-12) / 30e-12) ** 2), 0.0)
    runs = [np.array([3, -1, 1, -3, 3, 3, -1, 1, 1, -3, -1, 3, -3, 1, -1, 3] * 3),
            np.array([-3, -3, 1, 3, -1, 1, 3, -3, 1, 1, -1, -1, 3, -1, -3, 3] * 3)]
    responses = [held_response(time, pulse, symbols, 100e-12, ui) for symbols in runs]
    fitted = link.fitted_pulse(time, responses, runs, 100e-12, ui)
    assert np.max(np.abs(fitted - np.interp(time - 100e-12, time, pulse, left=0.0))) < 1e-4

    # each run keeps its own sequence: swapped, the fit no longer explains them
    swapped = link.fitted_pulse(time, responses, runs[::-1], 100e-12, ui)
    assert np.max(np.abs(swapped - fitted)) > 0.02


def test_fitted_pulse_refuses_garbled_input():
    time = np.arange(0, 2e-9, 0.25e-12)
    for responses, sequences in (([np.zeros(time.size - 1)], [[3] * 100]), ([np.zeros(time.size)], [[3, 2] * 50]),
                                 ([np.zeros(time.size)], [[3, -3] * 10]), ([np.zeros(time.size)] * 2, [[3, -3] * 50]),
                                 ([np.full(time.size, np.nan)], [[3, -3] * 50]), (None, [[3, -3] * 50]),
                                 ([np.zeros(time.size)], [[]]), ([np.zeros(time.size), np.zeros(10)], [[3] * 50] * 2)):
        with pytest.raises(link.ModelError):
            link.fitted_pulse(time, responses, sequences, 0.0, 62.5e-12)
    with pytest.raises(link.ModelError):
        link.fitted_pulse(time, [np.zeros(time.size)], [[3, -3] * 50], 3e-9, 62.5e-12)


# KNOWN IMPULSE THROUGH THE TRANSMITTER

def matched_load(text, grid):
    """Differential level at a matched load, on grid, from the PWL of sources.transmitter_sources."""
    joined = re.sub(r"\n\+\s*", " ", text)
    numbers = [float(word) for word in re.search(r"(?m)^vtxp \S+ \S+ pwl\(([^)]*)\)", joined).group(1).split()]
    # Each side swings by the whole level open circuit, so the matched load sees the p side's level
    return np.interp(grid, numbers[0::2], numbers[1::2])


def convolved(signal, impulse, step):
    size = 2 * signal.size
    return np.fft.irfft(np.fft.rfft(signal, size) * np.fft.rfft(impulse, size), size)[:signal.size] * step


def test_fit_recovers_a_known_impulse_through_the_transmitter():
    # Runs as the model stage makes them: the fit sequences from STEP_DELAY, zero before them,
    # the last level held through FIT_TAIL unit intervals
    ui, step = sources.UNIT_INTERVAL, bench.GRID
    grid = np.arange(0.0, bench.STEP_DELAY + (bench.FIT_SYMBOLS + bench.FIT_TAIL) * ui, step)
    delayed = np.maximum(grid - 50e-12, 0.0)
    shape = lambda t, tau: t / tau ** 2 * np.exp(-t / tau)
    impulse = (shape(delayed, 22e-12) - 0.25 * shape(np.maximum(delayed - 90e-12, 0.0), 22e-12)
               + 0.15 * np.where(delayed > 0, np.exp(-delayed / 120e-12) / 120e-12, 0.0))
    sequences = sources.fit_sequences(bench.FIT_RUNS, bench.FIT_SYMBOLS)
    responses = [convolved(matched_load(sources.transmitter_sources("tx", symbols, delay=bench.STEP_DELAY), grid),
                           impulse, step) + 3e-3 for symbols in sequences]

    # One symbol at the top level, weight 1
    one = np.interp(grid, *sources.pulse_pwl(delay=bench.STEP_DELAY))
    known = convolved(one, impulse, step)
    assert 0.2 < known.max() < 0.4 and known.min() < -0.01
    assert responses[0][-1] == pytest.approx(3e-3 + 0.4 * sequences[0][-1] / 3 * 0.9, abs=2e-3)

    fitted = link.fitted_pulse(grid, responses, sequences, bench.STEP_DELAY, ui)
    assert np.max(np.abs(fitted - known)) < 1e-3


def test_main_cursor_time_moves_off_a_cusp_with_jitter():
    # A pulse with a sharp fall after its peak: the best eye lies where the first post-cursor
    # crosses zero, and a window of jitter moves the instant later, where the eye falls slowly.
    ui = 62.5e-12
    t = np.arange(0, 2e-9, 0.25e-12)
    rise = 1 / (1 + np.exp(-(t - 300e-12) / 8e-12))
    fall = 1 / (1 + np.exp(-(t - 300e-12 - ui) / 8e-12))
    pulse = rise - 1.3 * fall + 0.3 / (1 + np.exp(-(t - 300e-12 - 2 * ui) / 20e-12))
    plain = link.main_cursor_time(t, pulse, ui)
    windowed = link.main_cursor_time(t, pulse, ui, jitter=6e-12)
    assert windowed > plain
    h, pre = link.cursors(t, pulse, windowed, ui)
    for offset in (-3e-12, 3e-12):
        shifted, _ = link.cursors(t, pulse, windowed + offset, ui)
        assert link.worst_eye(shifted, pre) > 0


def test_main_cursor_time_keeps_a_symmetric_peak():
    ui = 62.5e-12
    t = np.arange(0, 2e-9, 0.25e-12)
    pulse = np.exp(-((t - 600e-12) / 30e-12) ** 2)
    assert link.main_cursor_time(t, pulse, ui) == pytest.approx(600e-12, abs=0.5e-12)
    assert link.main_cursor_time(t, pulse, ui, jitter=6e-12) == pytest.approx(600e-12, abs=0.5e-12)
    with pytest.raises(link.ModelError):
        link.main_cursor_time(t[:100], pulse[:100], ui)


def test_supply_noise_closes_each_edge_like_offset():
    base = link.ber_estimate([0.05, 0.06, 0.05], 1e9, 1.5e-3, 0.5e-12, 6e-3)
    supplied = link.ber_estimate([0.05, 0.06, 0.05], 1e9, 1.5e-3, 0.5e-12, 3e-3, supply=3e-3)
    assert supplied == pytest.approx(base, rel=1e-12)
    assert link.ber_estimate([0.05, 0.06, 0.05], 1e9, 1.5e-3, 0.5e-12, 6e-3, supply=3e-3).worst > base.worst
    with pytest.raises(link.ModelError):
        link.ber_estimate([0.05, 0.06, 0.05], 1e9, 1.5e-3, 0.5e-12, 6e-3, supply=-1e-3)


# BATHTUB

def rectangle(early, late, height=0.054):
    """Flat pulse from early to late around the sampling instant, nothing elsewhere."""
    return np.where((TIME >= SAMPLE + early) & (TIME < SAMPLE + late), height, 0.0)


def test_bathtub_of_a_rectangle_has_a_flat_floor_and_closed_sides():
    # 54 mV gives a margin of 18 - 9 mV against 1.5 mV of noise, six sigma, on a pulse with no
    # slope at any cursor. The pulse starts 8 ps late, so the floor is not centred.
    pulse = rectangle(-UI / 2 + 8e-12, UI / 2)
    phases, rates = link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)
    assert phases[0] <= -UI / 2 and phases[-1] >= UI / 2
    assert np.count_nonzero(phases == 0.0) == 1
    assert np.allclose(np.diff(phases), 0.5e-12)
    assert rates.shape == (phases.size, 3)

    floor = 0.5 * math.erfc(6.0 / math.sqrt(2))
    early, late = -UI / 2 + 8e-12 + JITTER_PP / 2, UI / 2 - JITTER_PP / 2
    inside = (phases > early + 0.5e-12) & (phases < late - 0.5e-12)
    outside = (phases < early - 0.5e-12) | (phases > late + 0.5e-12)
    assert inside.sum() > 40 and outside.sum() > 8
    assert rates[inside] == pytest.approx(np.full((inside.sum(), 3), floor), rel=1e-9)
    assert np.all(rates[outside] == 0.5)

    # the same pulse 8 ps early moves the floor by 8 ps the other way
    _, moved = link.bathtub(TIME, rectangle(-UI / 2, UI / 2 - 8e-12), SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)
    inside = (phases > early - 7.5e-12) & (phases < late - 8.5e-12)
    outside = (phases < early - 8.5e-12) | (phases > late - 7.5e-12)
    assert moved[inside] == pytest.approx(np.full((inside.sum(), 3), floor), rel=1e-9)
    assert np.all(moved[outside] == 0.5)


def test_bathtub_at_zero_is_the_model_estimate():
    pulse = piecewise_pulse({0: 0.08, 1: 0.004, -1: -0.002}, {0: -2.5e9, 1: 1e9})
    phases, rates = link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, compression=(0.9, 1.0), step=1e-12, **BUDGET)
    centre = rates[phases == 0.0][0]
    assert centre == pytest.approx(estimate(pulse, (0.9, 1.0)), rel=1e-12)
    assert 1e-9 < centre[0] == centre[2] < 1e-4
    assert centre[1] < centre[0]
    for phase in (-8e-12, 2e-12):
        assert rates[phases == phase][0] == pytest.approx(estimate(pulse, (0.9, 1.0), SAMPLE + phase), rel=1e-12)

    # the pulse falls after the instant, so a later phase reads worse and an earlier one better
    assert rates[phases == 2e-12][0][0] > centre[0] > rates[phases == -2e-12][0][0]


def test_bathtub_refuses_missing_or_garbled_input():
    pulse = rectangle(-UI / 2, UI / 2)
    garbled = pulse.copy()
    garbled[1200] = np.nan
    for time, values in ((TIME, None), (TIME, pulse[:-1]), (TIME, garbled), (TIME[::-1], pulse)):
        with pytest.raises(link.ModelError):
            link.bathtub(time, values, SAMPLE, UI, JITTER_PP, **BUDGET)
    for settings in ({"step": 0.0}, {"step": np.nan}, {"reach": -UI}, {"reach": 4 * UI}):
        with pytest.raises(link.ModelError):
            link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, **settings, **BUDGET)
    for sample, jitter in ((np.nan, JITTER_PP), (SAMPLE, -1e-12), (SAMPLE, None)):
        with pytest.raises(link.ModelError):
            link.bathtub(TIME, pulse, sample, UI, jitter, **BUDGET)
    with pytest.raises(link.ModelError):
        link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, 1.5e-3, None, 6e-3)


def test_open_span_around_zero_in_both_orders():
    phases = np.arange(-6, 7) * 1e-12
    worst = np.full(phases.size, 0.5)
    worst[(phases >= -2e-12) & (phases <= 3e-12)] = 1e-20
    worst[phases == 5e-12] = 1e-20
    rates = np.column_stack((worst, worst / 10, worst))
    assert link.open_span(phases, rates) == pytest.approx((-2e-12, 3e-12))
    assert link.open_span(-phases[::-1], rates[::-1]) == pytest.approx((-3e-12, 2e-12))

    # the worst of the three eyes decides, wherever it is
    middle = rates.copy()
    middle[phases == 3e-12, 1] = 1e-12
    assert link.open_span(phases, middle) == pytest.approx((-2e-12, 2e-12))
    closed = rates.copy()
    closed[phases == 0.0, 2] = 1e-3
    assert link.open_span(phases, closed) is None


def test_open_span_refuses_garbled_or_short_scans():
    phases = np.arange(-3, 4) * 1e-12
    rates = np.full((phases.size, 3), 1e-20)
    rates[[0, -1]] = 0.5
    assert link.open_span(phases, rates) == pytest.approx((-2e-12, 2e-12))
    garbled = rates.copy()
    garbled[2, 1] = np.nan
    for bad_phases, bad_rates in ((phases, garbled), (phases, rates[:, :2]), (phases[:-1], rates),
                                  (phases + 0.5e-12, rates), (phases[::-1], rates), (phases, None)):
        with pytest.raises(link.ModelError):
            link.open_span(bad_phases, bad_rates)
    with pytest.raises(link.ModelError):
        link.open_span(phases, np.full((phases.size, 3), 1e-20))
