import numpy as np
import pytest

from model import link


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
    small = link.ber_estimate(0.05, 1e9, 1.5e-3, 0.5e-12, 5e-12, 6e-3)
    large = link.ber_estimate(0.10, 1e9, 1.5e-3, 0.5e-12, 5e-12, 6e-3)
    assert large < small < 1e-3
    assert link.ber_estimate(0.01, 1e9, 1.5e-3, 0.5e-12, 5e-12, 6e-3) == 0.5
    with pytest.raises(link.ModelError):
        link.ber_estimate(0.05, 0.0, 0.0, 0.0, 0.0, 0.0)


def test_thresholds_midway_between_levels():
    low, middle, high = link.thresholds(0.3)
    assert (low, middle, high) == pytest.approx((-0.2, 0.0, 0.2))
    assert link.thresholds(0.3, (0.9, 1.0))[2] == pytest.approx((0.27 + 0.1) / 2)


def test_fitted_pulse_recovers_a_known_pulse():
    ui, step = 62.5e-12, 0.25e-12
    time = np.arange(0, 12e-9, step)
    symbols = np.array([3, -1, 1, -3, 3, 3, -1, 1, 1, -3, -1, 3, -3, 1, -1, 3] * 8)
    start = 100e-12
    tau = time - start
    pulse = np.where((tau > 0) & (tau < 1e-9), np.exp(-((tau - 200e-12) / 40e-12) ** 2)
                     - 0.2 * np.exp(-((tau - 290e-12) / 40e-12) ** 2), 0.0)
    weight = np.where(np.abs(symbols) == 3, 0.9, 1.0) * symbols / 3
    response = sum(w * np.interp(time - k * ui, time, pulse, left=0, right=0) for k, w in enumerate(weight))
    fitted = link.fitted_pulse(time, response, symbols, start, ui, compression=(0.9, 1.0))
    assert np.max(np.abs(fitted - pulse)) < 1e-3
    # a swapped sign of the sequence gives the pulse upside down
    flipped = link.fitted_pulse(time, -response, symbols, start, ui, compression=(0.9, 1.0))
    assert np.max(np.abs(flipped + pulse)) < 1e-3
    # a response delayed by one unit interval moves the pulse by one unit interval
    late = link.fitted_pulse(time, np.interp(time - ui, time, response, left=0), symbols, start, ui, compression=(0.9, 1.0))
    assert abs(time[np.argmax(late)] - time[np.argmax(pulse)] - ui) < 1e-12


def test_fitted_pulse_refuses_garbled_input():
    time = np.arange(0, 2e-9, 0.25e-12)
    with pytest.raises(link.ModelError):
        link.fitted_pulse(time, np.zeros(time.size - 1), [3] * 100, 0.0, 62.5e-12)
    with pytest.raises(link.ModelError):
        link.fitted_pulse(time, np.zeros(time.size), [3, 2] * 50, 0.0, 62.5e-12)
    with pytest.raises(link.ModelError):
        link.fitted_pulse(time, np.zeros(time.size), [3, -3] * 50, 0.0, 62.5e-12)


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
