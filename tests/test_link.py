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


def estimate(pulse, compression=(1.0, 1.0), sample=SAMPLE, supply=0.0):
    return link.window_ber(TIME, pulse, sample, UI, JITTER_PP, compression=compression, supply=supply, **BUDGET)


def mirrored(pulse):
    """The pulse reversed in time about the sampling instant."""
    return np.interp(2 * SAMPLE - TIME, TIME, pulse)


def q_of(margin, sigma):
    return 0.5 * math.erfc(margin / sigma / math.sqrt(2))


def flat_top(height, half_width=20e-12, slope=0.0):
    """Main cursor only: height at the sampling instant, rising at slope volts a second, for
    half_width either side of it, and nothing elsewhere."""
    offset = TIME - SAMPLE
    return np.where(np.abs(offset) < half_width, height * (1.0 + slope * offset), 0.0)


def test_one_cursor_with_no_isi_reads_q_of_its_margin():
    # 2/3 of 81 mV is a 54 mV eye: a margin of 27 - 6 - 3 = 18 mV against 1.5 mV, twelve sigma,
    # at every instant that the jitter reaches
    pulse = flat_top(0.081)
    expected = q_of(0.018, 1.5e-3)
    rates = estimate(pulse, supply=3e-3)
    assert rates == pytest.approx([expected] * 3, rel=0.01)

    # a doubled noise or a missed supply term reads far off, a swapped sign reads closed
    assert link.window_ber(TIME, pulse, SAMPLE, UI, JITTER_PP, 3e-3, 0.5e-12, 6e-3, 3e-3).worst > 1e6 * expected
    assert estimate(pulse).worst < 1e-6 * expected
    assert estimate(-pulse, supply=3e-3) == pytest.approx([0.5] * 3)

    # the supply noise closes each edge as the offset does
    shared = link.window_ber(TIME, pulse, SAMPLE, UI, JITTER_PP, 1.5e-3, 0.5e-12, 3e-3, 6e-3)
    assert shared == pytest.approx(rates, rel=1e-12)

    # outer levels at 0.9: the outer eyes are (0.9 - 1/3) of the main cursor
    rates = estimate(pulse, (0.9, 1.0), supply=3e-3)
    assert rates.lower == pytest.approx(q_of((0.9 - 1 / 3) * 0.081 / 2 - 9e-3, 1.5e-3), rel=0.01)
    assert rates.middle == pytest.approx(expected, rel=0.01)
    assert rates.upper == rates.lower


def test_random_jitter_on_a_ramp_adds_in_quadrature():
    # The margin rises at 3 mV/ps through the instant, so the mean over Gaussian jitter of
    # Q(margin / noise) is Q(margin / sqrt(noise^2 + (3 mV/ps x jitter)^2)) exactly.
    height, rise = 0.06, 1.5e11
    margin, sigma = height / 3 - 6e-3, math.hypot(1.5e-3, height / 3 * rise * 0.5e-12)
    expected = q_of(margin, sigma)
    assert 1e-12 < expected < 1e-9
    for sign in (1, -1):
        pulse = flat_top(height, slope=sign * rise)
        rates = link.window_ber(TIME, pulse, SAMPLE, UI, 0.0, **BUDGET)
        assert rates == pytest.approx([expected] * 3, rel=0.01)
        assert rates.worst > 1e3 * q_of(margin, 1.5e-3)

    # with deterministic jitter the worst instant is the window's low edge, early on a rising
    # margin and late on a falling one
    low = q_of((height * (1 - rise * JITTER_PP / 2)) / 3 - 6e-3, sigma)
    assert low > 1e3 * expected
    for sign in (1, -1):
        assert estimate(flat_top(height, slope=sign * rise)) == pytest.approx([low] * 3, rel=0.01)


def estimates_at_every_phase(pulse, noise=2e-3):
    return link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, noise, 0.5e-12, 6e-3, 3e-3)


def test_a_pulse_whose_eye_is_nowhere_larger_never_reads_better():
    # A main lobe and a post-cursor tail of one sign, both shrunk by 0.9 or given a larger third
    # post-cursor: the eye is nowhere larger over the instants that the bathtub reaches (a closed
    # eye reads closed however far).
    main = 0.2 * np.exp(-((TIME - SAMPLE) / 30e-12) ** 2)
    tail = np.where(TIME > SAMPLE + 1.5 * UI, -0.006 * np.exp(-(TIME - SAMPLE - 1.5 * UI) / 150e-12), 0.0)
    pulse = main + tail
    bump = -0.004 * np.exp(-((TIME - SAMPLE - 3 * UI) / 45e-12) ** 2)
    phases, rates = estimates_at_every_phase(pulse)
    span = link.open_span(phases, rates)
    assert span is not None and span[1] - span[0] > 10e-12
    reached = SAMPLE + link.WINDOW_STEP * np.arange(-int((UI + 7e-12) / link.WINDOW_STEP),
                                                   int((UI + 7e-12) / link.WINDOW_STEP) + 1)
    eyes = link.lattice_eyes(TIME, pulse, reached, UI)
    for smaller in (0.9 * pulse, pulse + bump):
        smaller_eyes = link.lattice_eyes(TIME, smaller, reached, UI)
        assert np.all(np.maximum(smaller_eyes, 0.0) <= np.maximum(eyes, 0.0) + 1e-15)
        _, smaller_rates = estimates_at_every_phase(smaller)
        assert np.all(smaller_rates >= rates)
        assert np.any(smaller_rates.max(axis=1) > 10 * rates.max(axis=1))
        smaller_span = link.open_span(phases, smaller_rates)
        assert smaller_span[0] >= span[0] and smaller_span[1] <= span[1]
        assert smaller_span[1] - smaller_span[0] < span[1] - span[0]

        # in the other order the check fails
        assert not np.all(rates >= smaller_rates)


def test_opening_centre_in_both_orders():
    # A flat pulse from 8 ps late of the half UI before the instant to the half UI after it: the
    # opening is centred 4 ps late, and mirrored 4 ps early.
    pulse = rectangle(-UI / 2 + 8e-12, UI / 2, height=0.081)
    for sign in (1, -1):
        shaped = pulse if sign == 1 else mirrored(pulse)
        centre, (early, late) = link.opening_centre(TIME, shaped, SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)
        assert centre == pytest.approx(SAMPLE + sign * 4e-12, abs=0.13e-12)
        assert early < 0 < late
        assert late == pytest.approx(-early, abs=0.13e-12)
        assert (late - early) == pytest.approx(UI - 8e-12 - JITTER_PP - 2 * 0.5e-12 * 7, abs=4e-12)
    with pytest.raises(link.ModelError):
        link.opening_centre(TIME, -pulse, SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)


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
            link.window_ber(time, values, SAMPLE, UI, JITTER_PP, **BUDGET)
    with pytest.raises(link.ModelError):
        link.window_openings(TIME, pulse, SAMPLE, UI, np.nan)
    for budget in ({**BUDGET, "noise_rms": np.nan}, {**BUDGET, "noise_rms": 0.0}, {**BUDGET, "noise_rms": -1.5e-3},
                   {**BUDGET, "offset": -1e-3}, {**BUDGET, "offset": np.nan}, {**BUDGET, "jitter_rms": None},
                   {**BUDGET, "jitter_rms": -0.5e-12}, {**BUDGET, "jitter_rms": np.nan},
                   {**BUDGET, "supply": -1e-3}):
        with pytest.raises(link.ModelError):
            link.window_ber(TIME, pulse, SAMPLE, UI, JITTER_PP, **budget)
    for phases in ([0.1e-12], [], [np.nan], [[0.0]]):
        with pytest.raises(link.ModelError):
            link.phase_rates(TIME, pulse, SAMPLE, phases, UI, JITTER_PP, **BUDGET)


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


# BATHTUB

def rectangle(early, late, height=0.054):
    """Flat pulse from early to late around the sampling instant, nothing elsewhere."""
    return np.where((TIME >= SAMPLE + early) & (TIME < SAMPLE + late), height, 0.0)


def test_bathtub_of_a_rectangle_has_a_flat_floor_and_closed_sides():
    # 54 mV gives a margin of 18 - 9 mV against 1.5 mV of noise, six sigma, on a pulse with no
    # slope at any cursor. The pulse starts 8 ps late, so the floor is not centred. The floor
    # ends where the window and 8 sigma of random jitter reach an edge of the pulse.
    pulse = rectangle(-UI / 2 + 8e-12, UI / 2)
    phases, rates = link.bathtub(TIME, pulse, SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)
    assert phases[0] <= -UI and phases[-1] >= UI
    assert np.count_nonzero(phases == 0.0) == 1
    assert np.allclose(np.diff(phases), 0.5e-12)
    assert rates.shape == (phases.size, 3)

    floor = 0.5 * math.erfc(6.0 / math.sqrt(2))
    spread = JITTER_PP / 2 + link.JITTER_REACH * 0.5e-12
    early, late = -UI / 2 + 8e-12, UI / 2
    inside = (phases > early + spread + 0.5e-12) & (phases < late - spread - 0.5e-12)
    outside = (phases < early - spread - 0.5e-12) | (phases > late + spread + 0.5e-12)
    assert inside.sum() > 30 and outside.sum() > 100
    assert rates[inside] == pytest.approx(np.full((inside.sum(), 3), floor), rel=1e-9)
    assert np.all(rates[outside] == pytest.approx(0.5))
    edge = (phases > early - spread) & (phases < early + spread)
    assert np.all(rates[edge].max(axis=1) > floor)

    # the same pulse 8 ps early moves the floor by 8 ps the other way
    _, moved = link.bathtub(TIME, rectangle(-UI / 2, UI / 2 - 8e-12), SAMPLE, UI, JITTER_PP, supply=3e-3, **BUDGET)
    inside = (phases > early + spread - 7.5e-12) & (phases < late - spread - 8.5e-12)
    outside = (phases < early - spread - 8.5e-12) | (phases > late + spread - 7.5e-12)
    assert moved[inside] == pytest.approx(np.full((inside.sum(), 3), floor), rel=1e-9)
    assert np.all(moved[outside] == pytest.approx(0.5))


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
    middle[phases == 3e-12, 1] = 1.01e-12
    assert link.open_span(phases, middle) == pytest.approx((-2e-12, 2e-12))
    middle[phases == 3e-12, 1] = 1e-12
    assert link.open_span(phases, middle) == pytest.approx((-2e-12, 3e-12))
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
