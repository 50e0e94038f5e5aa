import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError


def test_decisions_known_bits_and_swapped_polarity():
    bits = [1, 0, 0, 1, 1, 0]
    t = np.linspace(0, 6, 601)
    level = np.array([bits[min(int(x), 5)] for x in t]) * 0.3
    vp = 2.2 + level
    vn = 2.5 - level
    instants = np.arange(6) + 0.5
    assert list(measure.decisions(t, vp, vn, instants)) == bits
    assert list(measure.decisions(t, vn, vp, instants)) == [1 - b for b in bits]


def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0])
    assert measure.crossings(t, v, 0.0, rising=True) == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.0, rising=False) == pytest.approx([2.75])
    assert measure.crossings(t, v, 2.0, rising=True) == pytest.approx([1.5])


def test_sample_outside_record_fails():
    with pytest.raises(MeasurementError):
        measure.sample([0, 1], [0, 1], [1.5])


def test_compare_counts_and_refuses_garbage():
    assert measure.bit_errors([0, 1, 1, 0], [0, 1, 0, 1]) == 2
    with pytest.raises(MeasurementError):
        measure.bit_errors([0, 1], [0, 1, 1])
    with pytest.raises(MeasurementError):
        measure.bit_errors([0, 2], [0, 1])
    with pytest.raises(MeasurementError):
        measure.bit_errors([], [])


def test_eye_heights_known_answer():
    symbols = np.array([-3, -1, 1, 3, -3, -1, 1, 3])
    samples = np.array([-0.25, -0.09, 0.07, 0.24, -0.21, -0.07, 0.09, 0.26])
    low, mid, high = measure.eye_heights(samples, symbols)
    assert low == pytest.approx(-0.09 - (-0.21))
    assert mid == pytest.approx(0.07 - (-0.07))
    assert high == pytest.approx(0.24 - 0.09)


def test_eye_heights_worst_sample_in_either_order():
    symbols = np.array([1, 1, 3, 3])
    for samples in ([0.05, 0.10, 0.30, 0.20], [0.10, 0.05, 0.20, 0.30]):
        padded_symbols = np.concatenate(([-3, -1], symbols))
        padded = np.concatenate(([-0.3, -0.1], samples))
        assert measure.eye_heights(padded, padded_symbols)[2] == pytest.approx(0.10)


def test_eye_heights_refuse_garbage():
    with pytest.raises(MeasurementError):
        measure.eye_heights([0.1, np.nan, 0.2, 0.3], [-3, -1, 1, 3])
    with pytest.raises(MeasurementError):
        measure.eye_heights([0.1, 0.2, 0.3, 0.4], [-3, -1, 1, 2])
    with pytest.raises(MeasurementError):
        measure.eye_heights([0.1, 0.2, 0.3], [-3, -1, 1])


def test_peak_to_peak_of_a_sine():
    t = np.linspace(0, 1e-9, 2001)
    v = 2.5 + 0.010 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.peak_to_peak(t, v, 0, 1e-9) == pytest.approx(0.020, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.peak_to_peak(t, v, 0, 2e-9)


def test_mean_current_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.5, 0.5001, 1.0, 2.0])
    i = np.array([1.0, 1.0, 1.0, 3.0, 3.0, 3.0])
    assert measure.mean_current(t, i, 0.0, 1.0) == pytest.approx(2.0, rel=1e-3)
    assert measure.mean_current(t, i, 0.6, 2.0) == pytest.approx(3.0)


def test_energy_per_bit_known_answer():
    blocks = [("slicer", 6, 2.5, 3e-3), ("deser8", 16, 1.2, 1e-3 / 1.2)]
    assert measure.energy_per_bit(blocks, 32e9) == pytest.approx((45e-3 + 16e-3) / 32e9 * 1e12)


def test_energy_refuses_negative_or_missing():
    with pytest.raises(MeasurementError):
        measure.energy_per_bit([("slicer", 1, 2.5, -1e-3)], 32e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit([("slicer", 1, 2.5, float("nan"))], 32e9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit([], 32e9)


def test_sampling_margin_takes_the_smaller_side_in_either_order():
    transitions = np.arange(0, 10) * 250.0
    early = transitions[1:-1] + 60.0
    late = transitions[1:-1] + 190.0
    assert measure.sampling_margin(early, transitions, 250.0) == pytest.approx(60.0)
    assert measure.sampling_margin(late, transitions, 250.0) == pytest.approx(60.0)
    assert measure.sampling_margin(transitions[1:-1] + 125.0, transitions, 250.0) == pytest.approx(125.0)


def test_sampling_margin_refuses_empty():
    with pytest.raises(MeasurementError):
        measure.sampling_margin([], [0.0, 1.0], 1.0)
