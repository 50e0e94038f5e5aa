import numpy as np
import pytest

from model import compare, lane, measure

LATENCY = 200e-12
START = lane.TX_DELAY + lane.PREAMBLE * lane.UI
LEVELS = {-3: -0.30, -1: -0.12, 1: 0.10, 3: 0.33}   # eyes of 180, 220 and 230 mV


def centres(count):
    return lane.TX_DELAY + (np.arange(count) + 0.5) * lane.UI + LATENCY


def slicer_vectors(symbols, waveform, crossing_rise, crossing_fall):
    """Slicer input and a slicer clock whose rising crossings lie crossing_rise after the centres
    of the even symbols and whose falling crossings lie crossing_fall after the odd ones."""
    t = np.arange(0.0, lane.TX_DELAY + (len(symbols) + 16) * lane.UI, 0.25e-12)
    centre = centres(len(symbols))
    rises = centre[0::2] + crossing_rise
    falls = centre[1::2] + crossing_fall
    edges = np.sort(np.concatenate((rises, falls)))
    high = np.isin(edges, rises)
    clock = np.interp(t, np.ravel(np.column_stack((edges - 2e-12, edges + 2e-12))),
                      np.ravel(np.column_stack((np.where(high, -0.2, 0.2), np.where(high, 0.2, -0.2)))))
    d = waveform(t, centre)
    return {"time": t, "v(sclkp)": 2.0 + clock / 2, "v(sclkn)": 2.0 - clock / 2,
            "v(dp)": 2.2 + d / 2, "v(dn)": 2.2 - d / 2}


def flat_top(symbols):
    """Each level held within 20 ps of its symbol's centre, with straight edges between."""
    values = np.array([LEVELS[s] for s in symbols])

    def waveform(t, centre):
        points = np.ravel(np.column_stack((centre - 20e-12, centre + 20e-12)))
        return np.interp(t, points, np.repeat(values, 2))
    return waveform


def lane_eyes(vectors, symbols, aperture=0.0):
    return measure.eye_heights(*compare.lane_samples(vectors, symbols, LATENCY, START, aperture))


def model_eyes(model, symbols, instants, index):
    """The model's eyes at the lane's instants, and the mean phase less the model's best one."""
    samples, phases = compare.model_samples(model, symbols, instants, index)
    best = model["latency"] + lane.UI / 2
    return measure.eye_heights(samples, np.asarray(symbols)[index]), float(np.mean(phases)) - best


def test_eye_at_the_slicer_instant_after_its_clock_crossing():
    # The clock crosses 20 ps before each centre and the slicer decides 15 ps after it, so it
    # samples 5 ps early, on the flat top. Sampling 15 ps before the crossing lands on the edges,
    # and an index rounded down takes the symbol before.
    symbols = lane.lane_symbols()
    vectors = slicer_vectors(symbols, flat_top(symbols), -20e-12, -20e-12)
    assert lane_eyes(vectors, symbols, aperture=15e-12) == pytest.approx([0.18, 0.22, 0.23], abs=1e-6)


def test_eye_index_rounds_to_the_nearest_symbol_on_either_side():
    symbols = lane.lane_symbols()
    for early, late in ((-8e-12, 8e-12), (8e-12, -8e-12)):
        vectors = slicer_vectors(symbols, flat_top(symbols), early, late)
        instants, index = compare.sampling_instants(vectors, symbols, LATENCY, START)
        assert np.all(np.abs(instants - centres(len(symbols))[index]) < 9e-12)
        assert lane_eyes(vectors, symbols) == pytest.approx([0.18, 0.22, 0.23], abs=1e-6)


def test_eye_refuses_a_clock_that_never_crosses():
    symbols = lane.lane_symbols()
    vectors = slicer_vectors(symbols, flat_top(symbols), 0.0, 0.0)
    vectors["v(sclkp)"] = vectors["v(sclkn)"] + 0.1
    with pytest.raises(measure.MeasurementError):
        lane_eyes(vectors, symbols)


# MODEL AGAINST LANE

PULSE_START = 100e-12
GAIN = 1.1                           # the model's pulse against the lane's
COMPRESSION = 0.9


def amplitudes(symbols):
    symbols = np.asarray(symbols)
    return np.where(np.abs(symbols) == 3, COMPRESSION, 1.0) * symbols / 3.0


def triangle_model(gain=GAIN, height=0.3):
    """A model whose pulse is a triangle one UI either side of its best instant, height * gain high."""
    time = np.arange(0.0, 2.5e-9, 0.25e-12)
    sample_time = PULSE_START + lane.UI / 2 + LATENCY
    pulse = gain * height * np.clip(1 - np.abs(time - sample_time) / lane.UI, 0.0, None)
    best = LATENCY + lane.UI / 2
    return {"time": time, "pulse": pulse, "sample_time": sample_time, "latency": LATENCY,
            "compression": COMPRESSION, "aperture": 6e-12, "opening": (best - 12e-12, best + 20e-12)}


def triangle_lane(symbols, height=0.3):
    """The lane's slicer input as the same triangles: straight lines between the symbol centres,
    and zero from one UI after the last."""
    values = np.append(height * amplitudes(symbols), 0.0)
    return lambda t, centre: np.interp(t, np.append(centre, centre[-1] + lane.UI), values)


def test_model_eyes_at_the_lane_instant_known_answer():
    # The lane samples 7 ps late on the rising crossings and 3 ps late on the falling ones; the
    # model sees the same triangles 10% higher, so each eye is 10% higher at those instants.
    symbols = lane.lane_symbols()
    model = triangle_model()
    vectors = slicer_vectors(symbols, triangle_lane(symbols), 7e-12 - 6e-12, 3e-12 - 6e-12)
    instants, index = compare.sampling_instants(vectors, symbols, LATENCY, START, model["aperture"])
    measured = lane_eyes(vectors, symbols, model["aperture"])
    assert np.count_nonzero(index % 2) * 2 == index.size
    predicted, phase_error = model_eyes(model, symbols, instants, index)
    assert phase_error == pytest.approx(5e-12, abs=0.05e-12)
    assert predicted == pytest.approx([GAIN * eye for eye in measured], rel=1e-4)

    # Both eyes against the sum of triangles worked by hand, each set at its own phase
    phases = np.where(index % 2 == 0, 7e-12, 3e-12)
    share = phases / lane.UI
    weight = np.append(amplitudes(symbols), 0.0)
    by_hand = 0.3 * (weight[index] * (1 - share) + weight[index + 1] * share)
    assert measured == pytest.approx(measure.eye_heights(by_hand, np.asarray(symbols)[index]), abs=1e-5)


def test_model_eyes_use_the_outer_level_compression():
    symbols = lane.lane_symbols()
    model = triangle_model(gain=1.0)
    vectors = slicer_vectors(symbols, triangle_lane(symbols), -6e-12, -6e-12)
    instants, index = compare.sampling_instants(vectors, symbols, LATENCY, START, model["aperture"])
    predicted, phase_error = model_eyes(model, symbols, instants, index)
    # At the centres the eyes are 0.3 (0.9 - 1/3), 0.3 * 2/3 and 0.3 (0.9 - 1/3)
    assert predicted == pytest.approx([0.3 * (COMPRESSION - 1 / 3), 0.2, 0.3 * (COMPRESSION - 1 / 3)], abs=1e-6)
    assert phase_error == pytest.approx(0.0, abs=0.05e-12)


def test_model_eyes_refuse_a_model_without_its_pulse():
    symbols = lane.lane_symbols()
    model = triangle_model()
    del model["pulse"]
    with pytest.raises(measure.MeasurementError):
        model_eyes(model, symbols, [START + 1e-9], [40])


def test_eye_errors_over_the_lane_eye():
    # Model 10% above the lane on every eye: 10%, not 10/1.1 = 9.09%
    error, worst = compare.eye_errors([0.165, 0.22, 0.198], [0.15, 0.2, 0.18])
    assert error == pytest.approx(10.0) and worst == pytest.approx(10.0)


def test_eye_errors_worst_eye_in_either_order():
    measured = [0.15, 0.20, 0.18]
    for model, worst_eye in (([0.15, 0.25, 0.18], 25.0), ([0.12, 0.20, 0.18], 20.0), ([0.15, 0.20, 0.135], 25.0)):
        error, worst = compare.eye_errors(model, measured)
        assert worst == pytest.approx(worst_eye)
    # Smallest against smallest, which need not be the same eye
    assert compare.eye_errors([0.16, 0.14, 0.18], measured)[0] == pytest.approx(100 * 0.01 / 0.15)


def test_eye_errors_refuse_a_closed_or_garbled_eye():
    with pytest.raises(measure.MeasurementError):
        compare.eye_errors([0.1, 0.1, 0.1], [0.1, -0.01, 0.1])
    with pytest.raises(measure.MeasurementError):
        compare.eye_errors([0.1, np.nan, 0.1], [0.1, 0.1, 0.1])
    with pytest.raises(measure.MeasurementError):
        compare.eye_errors([0.1, 0.1], [0.1, 0.1, 0.1])


# EYE FIGURES OF A LANE RUN

def test_eye_figures_known_answer():
    # The slicer clock crosses 1 ps before each centre and the slicer decides 6 ps after it, so
    # the lane samples its triangles 5 ps late. The model is the same triangles 10% higher, so
    # each of its eyes is 1.1 times the lane's and the error is 10% of the lane's eye.
    symbols = lane.lane_symbols()
    model = triangle_model()
    vectors = slicer_vectors(symbols, triangle_lane(symbols), -1e-12, -1e-12)
    figures = compare.eye_figures([(symbols, vectors)], model, START)

    instants, index = compare.sampling_instants(vectors, symbols, LATENCY, START, model["aperture"])
    share = 5e-12 / lane.UI
    weight = np.append(amplitudes(symbols), 0.0)
    by_hand = 1e3 * np.array(measure.eye_heights(0.3 * (weight[index] * (1 - share) + weight[index + 1] * share),
                                                  np.asarray(symbols)[index]))
    lane_figures = [figures[f"eye_{level}_mv"] for level in ("low", "mid", "high")]
    model_figures = [figures[f"model_eye_{level}_mv"] for level in ("low", "mid", "high")]
    assert lane_figures == pytest.approx(by_hand, abs=0.01)
    assert figures["eye_min_mv"] == pytest.approx(min(by_hand), abs=0.01)
    assert model_figures == pytest.approx([GAIN * eye for eye in lane_figures], rel=1e-4)
    assert figures["eye_error_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["eye_error_worst_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["timing_margin_early_ps"] == pytest.approx(17.0, abs=0.05)
    assert figures["timing_margin_late_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["timing_margin_ps"] == pytest.approx(15.0, abs=0.05)

    # At the centres the smallest eye is 0.3 (0.9 - 1/3), 5 ps before the slicer's instant
    assert figures["eye_best_offset_ps"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["eye_best_mv"] == pytest.approx(300 * (COMPRESSION - 1 / 3), abs=0.01)


def test_eye_figures_refuse_a_lane_whose_slicer_clock_stands_still():
    symbols = lane.lane_symbols()
    vectors = slicer_vectors(symbols, triangle_lane(symbols), -1e-12, -1e-12)
    vectors["v(sclkp)"] = vectors["v(sclkn)"] + 0.1
    with pytest.raises(measure.MeasurementError):
        compare.eye_figures([(symbols, vectors)], triangle_model(), START)


# SIGNAL BEFORE THE COMPARE

H0 = 0.3


def signal_vectors(peak, amps):
    """A 1 GHz sine of peak volts at the slicer inputs and a steady front-end current."""
    t = np.arange(0.0, 20e-9, 1e-12)
    d = peak * np.sin(2 * np.pi * 1e9 * t)
    return {"time": t, "v(dp)": 2.2 + d / 2, "v(dn)": 2.2 - d / 2, "i(vi_fe_vcc)": np.full(t.size, amps)}


def test_signal_present_with_full_swing_and_current():
    swing, amps = compare.signal_present(signal_vectors(0.3, 8.5e-3), START, H0)
    assert swing == pytest.approx(0.3, rel=1e-4)
    assert amps == pytest.approx(8.5e-3)


def test_signal_present_refuses_a_flat_input_or_a_starved_front_end():
    for peak, amps in ((0.0, 8.5e-3), (0.3, 1e-3), (0.0, 1e-3)):
        with pytest.raises(measure.MeasurementError):
            compare.signal_present(signal_vectors(peak, amps), START, H0)


def test_signal_present_refuses_a_run_without_its_ammeter():
    vectors = signal_vectors(0.3, 8.5e-3)
    del vectors["i(vi_fe_vcc)"]
    with pytest.raises(measure.MeasurementError):
        compare.signal_present(vectors, START, H0)
