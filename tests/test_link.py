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
