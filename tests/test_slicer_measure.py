import math
import re

import numpy as np
import pytest

from model import slicer_measure as sm
from model.slicer_measure import MeasureError


# THRESHOLD FROM DECISIONS

def test_clean_ramp_gives_midpoint_between_last_zero_and_first_one():
    inputs = np.arange(-5, 6) * 1e-3
    outcomes = (inputs > 1.2e-3).astype(float)
    assert sm.step_threshold(inputs, outcomes) == pytest.approx(1.5e-3)


def test_threshold_ignores_order_and_unresolved_samples():
    inputs = np.array([4, -2, 0, 2, -4, 1, 3, -1, -3]) * 1e-3
    outcomes = np.where(inputs > -0.5e-3, 1.0, 0.0)
    outcomes[5] = np.nan
    assert sm.step_threshold(inputs, outcomes) == pytest.approx(-0.5e-3)


def test_threshold_survives_one_stray_decision():
    inputs = np.arange(10) * 1e-3
    outcomes = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1], float)
    assert 2.5e-3 <= sm.step_threshold(inputs, outcomes) <= 4.5e-3


def test_threshold_outside_ramp_fails():
    inputs = np.arange(8) * 1e-3
    with pytest.raises(MeasureError):
        sm.step_threshold(inputs, np.zeros(8))
    with pytest.raises(MeasureError):
        sm.step_threshold(inputs, np.array([1, 0, 0, 0, 0, 0, 0, 0], float))


def test_garbled_or_missing_decisions_fail():
    inputs = np.arange(4) * 1e-3
    with pytest.raises(MeasureError):
        sm.step_threshold(inputs, [0, 0, 2, 1])
    with pytest.raises(MeasureError):
        sm.step_threshold(inputs, [0, 1])
    with pytest.raises(MeasureError):
        sm.step_threshold([0.0, np.nan, 2e-3, 3e-3], [0, 0, 1, 1])


# STEP AND RANGE

def test_step_fit_recovers_step_and_sign():
    codes = [c for c in range(-63, 64) if c != 0]
    thresholds = [1.0e-3 + 4.2e-3 * c for c in codes]
    assert sm.step_fit(codes, thresholds) == pytest.approx(4.2e-3, rel=1e-9)
    flipped = [1.0e-3 - 4.2e-3 * c for c in codes]
    assert sm.step_fit(codes, flipped) == pytest.approx(-4.2e-3, rel=1e-9)


def test_step_fit_averages_a_wobble():
    codes = np.array([c for c in range(-63, 64) if c != 0])
    wobble = 0.4e-3 * np.where(codes % 2 == 0, 1.0, -1.0)
    assert sm.step_fit(codes, 4.0e-3 * codes + wobble) == pytest.approx(4.0e-3, abs=0.02e-3)


def test_step_fit_refuses_too_little_or_bad_data():
    with pytest.raises(MeasureError):
        sm.step_fit([5, 5], [0.02, 0.021])
    with pytest.raises(MeasureError):
        sm.step_fit([1, 2, 3], [0.004, math.nan, 0.012])
    with pytest.raises(MeasureError):
        sm.step_fit([1, 2, 3], [0.004, 0.008])


def test_range_is_the_smaller_reach_in_both_orders():
    assert sm.dac_range(0.002, 0.267, -0.250) == pytest.approx(0.252)
    assert sm.dac_range(0.002, 0.254, -0.263) == pytest.approx(0.252)


def test_range_of_a_reversed_dac_is_positive_in_both_orders():
    assert sm.dac_range(0.002, -0.250, 0.267) == pytest.approx(0.252)
    assert sm.dac_range(0.002, -0.263, 0.254) == pytest.approx(0.252)


def test_range_fails_when_both_ends_sit_on_one_side():
    for top, bottom in ((0.26, 0.01), (0.01, 0.26), (-0.26, -0.01), (-0.01, -0.26), (0.26, 0.0)):
        with pytest.raises(MeasureError):
            sm.dac_range(0.0, top, bottom)
    with pytest.raises(MeasureError):
        sm.dac_range(0.0, math.nan, -0.26)


# SEARCHES

def test_paired_bisection_finds_both_thresholds():
    def decide(a, b):
        return (1 if a > 1.3e-3 else 0, 1 if b > -0.7e-3 else 0)

    first, second = sm.paired_bisection(decide, 0.03, 14)
    assert first == pytest.approx(1.3e-3, abs=0.01e-3)
    assert second == pytest.approx(-0.7e-3, abs=0.01e-3)


def test_paired_bisection_stops_on_an_unresolved_decision():
    calls = []

    def decide(a, b):
        calls.append((a, b))
        return (math.nan, 1 if b > 2e-3 else 0)

    first, second = sm.paired_bisection(decide, 0.03, 12)
    assert first == pytest.approx(calls[0][0]) and first != 0.0
    assert second == pytest.approx(2e-3, abs=0.02e-3)


def test_paired_bisection_fails_outside_the_span():
    with pytest.raises(MeasureError):
        sm.paired_bisection(lambda a, b: (1, 1 if b > 0 else 0), 0.01, 8)
    with pytest.raises(MeasureError):
        sm.paired_bisection(lambda a, b: (1, "x"), 0.01, 8)


def test_first_passing_pair_finds_both_edges():
    first, second = sm.first_passing_pair(lambda a, b: (a >= 12.3, b >= -4.1), -20.0, 60.0, 16)
    assert first == pytest.approx(12.3, abs=0.01)
    assert second == pytest.approx(-4.1, abs=0.01)


def test_first_passing_pair_fails_when_one_search_always_passes():
    with pytest.raises(MeasureError):
        sm.first_passing_pair(lambda a, b: (a >= 3.0, True), 0.0, 10.0, 6)
    with pytest.raises(MeasureError):
        sm.first_passing_pair(lambda a, b: (False, b >= 3.0), 0.0, 10.0, 6)


def test_first_passing_pair_refuses_a_garbled_outcome():
    with pytest.raises(MeasureError):
        sm.first_passing_pair(lambda a, b: (1, b >= 3.0), 0.0, 10.0, 6)
    with pytest.raises(MeasureError):
        sm.first_passing_pair(lambda a, b: (a >= 3.0, math.nan), 0.0, 10.0, 6)


# SAMPLING INSTANT

def test_window_centre_in_both_orders():
    assert sm.window_centre(21e-12, 9e-12) == pytest.approx(-6e-12)
    assert sm.window_centre(9e-12, 21e-12) == pytest.approx(6e-12)
    assert sm.window_centre(-3e-12, 17e-12) == pytest.approx(10e-12)


def test_window_centre_refuses_garbled_or_empty_windows():
    for setup, hold in ((math.nan, 9e-12), (21e-12, None), ("21p", 9e-12), (True, 9e-12),
                        (21e-12, math.inf), (12e-12, -12e-12), (5e-12, -9e-12)):
        with pytest.raises(MeasureError):
            sm.window_centre(setup, hold)


def test_data_crossing_takes_the_nearest_step_in_its_direction():
    t = np.linspace(0, 400e-12, 4001)
    v = np.where((t > 100e-12) & (t < 250e-12), 0.005, -0.1)
    assert sm.data_crossing(t, v, -0.1, 0.005, 90e-12) == pytest.approx(100e-12, abs=0.2e-12)
    assert sm.data_crossing(t, v, 0.005, -0.1, 240e-12) == pytest.approx(250e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        sm.data_crossing(t, v, 0.005, -0.1, 90e-12)
    with pytest.raises(MeasureError):
        sm.data_crossing(t, np.full_like(t, -0.1), -0.1, 0.005, 100e-12)


def test_step_points_refuse_overlapping_changes():
    points = sm.step_points([(0.0, 0.0), (100e-12, -0.1), (200e-12, 0.005)])
    expected = [(0.0, 0.0), (90e-12, 0.0), (110e-12, -0.1), (190e-12, -0.1), (210e-12, 0.005)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)
    with pytest.raises(MeasureError):
        sm.step_points([(0.0, 0.0), (100e-12, -0.1), (115e-12, 0.005)])


def ideal_sampler(instant, before, after, clock_shift=3e-12, data_delay=2e-12, pins_move=True):
    """Stand-in for simulate(): a slicer that decides 1 only if its pin input stays above -47.5 mV
    from before ahead of its sampling instant until after it."""
    def simulate(header, netlist, folder, name, level, inputs, code, points):
        stop = sm.edge_time(len(inputs) - 1) + sm.SAMPLE_FRACTION * sm.PERIOD + 10e-12
        t = np.arange(0.0, stop, 0.05e-12)
        times, values = zip(*points)
        source = np.interp(t, times, values)
        pins = np.interp(t - data_delay, times, values) if pins_move else source
        edges = sm.edge_time(np.arange(len(inputs))) + clock_shift
        clock = np.where(t < edges[0] - sm.PERIOD / 4, -1.0, np.sin(2 * np.pi * (t - edges[0]) / sm.PERIOD))
        output = np.full_like(t, -0.3)
        for edge in edges:
            start, end = edge + instant - before, edge + instant + after
            window = (t >= start) & (t <= end)
            decided = 0.3 if np.all(pins[window] > -0.0475) else -0.3
            output[t > edge + 20e-12] = decided
        return {"time": t, "v(clkp)": clock / 2, "v(clkn)": -clock / 2, "v(qp)": output / 2,
                "v(qn)": -output / 2, "v(inp)": pins / 2, "v(inn)": -pins / 2}
    return simulate


@pytest.mark.parametrize("instant", [4e-12, -4e-12])
def test_sampling_window_refers_to_the_pins_in_both_orders(monkeypatch, tmp_path, instant):
    monkeypatch.setattr(sm, "simulate", ideal_sampler(instant, 10e-12, 12e-12))
    setup, hold = sm.sampling_window("", "", tmp_path, {}, count=12)
    assert setup == pytest.approx(10e-12 - instant, abs=0.1e-12)
    assert hold == pytest.approx(12e-12 + instant, abs=0.1e-12)
    assert sm.window_centre(setup, hold) == pytest.approx(instant + 1e-12, abs=0.1e-12)


def test_sampling_window_fails_without_a_data_step_at_the_pins(monkeypatch, tmp_path):
    sampler = ideal_sampler(0.0, 10e-12, 10e-12, pins_move=False)

    def simulate(*args):
        vectors = sampler(*args)
        vectors["v(inp)"] = np.full_like(vectors["time"], -0.05)
        vectors["v(inn)"] = np.zeros_like(vectors["time"])
        return vectors

    monkeypatch.setattr(sm, "simulate", simulate)
    with pytest.raises(MeasureError):
        sm.sampling_window("", "", tmp_path, {}, count=4)


# END CODES

def fake_ramps(monkeypatch, thresholds):
    calls = []

    def ramp_threshold(header, netlist, folder, level, code, centre, width, resolution, name, settle=2):
        calls.append(name)
        if abs(thresholds(code) - centre) >= width:
            raise MeasureError("outside the ramp")
        return round((thresholds(code) - centre) / resolution) * resolution + centre

    monkeypatch.setattr(sm, "ramp_threshold", ramp_threshold)
    return calls


def test_bottom_end_taken_from_the_mirror_of_the_top(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, lambda code: 0.4e-3 + 4.2e-3 * code + (1e-3 if code < 0 else 0.0))
    found = sm.code_thresholds("", "", tmp_path, {}, 0.4e-3, [-8, 16])
    assert calls == ["code+63_coarse", "code+63", "code-63_mirror", "code-8", "code+16"]
    assert found[63] == pytest.approx(265.0e-3, abs=0.6e-3)
    assert found[-63] == pytest.approx(-263.2e-3, abs=0.6e-3)
    assert found[-8] == pytest.approx(-32.2e-3, abs=0.6e-3)
    assert found[0] == 0.4e-3


def test_bottom_end_searched_again_when_the_dac_is_lopsided(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, lambda code: 4.2e-3 * code * (0.9 if code < 0 else 1.0))
    found = sm.code_thresholds("", "", tmp_path, {}, 0.0, [])
    assert calls == ["code+63_coarse", "code+63", "code-63_mirror", "code-63_coarse", "code-63"]
    assert found[-63] == pytest.approx(-238.1e-3, abs=0.6e-3)
    assert sm.dac_range(found[0], found[63], found[-63]) == pytest.approx(238.1e-3, abs=0.6e-3)


def test_reversed_dac_gives_a_negative_step_and_a_positive_range(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, lambda code: 0.4e-3 - 4.2e-3 * code + (1e-3 if code > 0 else 0.0))
    found = sm.code_thresholds("", "", tmp_path, {}, 0.4e-3, [-8, 16])
    assert calls == ["code+63_coarse", "code+63_coarse_reversed", "code+63", "code-63_mirror", "code-8", "code+16"]
    assert found[63] == pytest.approx(-263.2e-3, abs=0.6e-3)
    assert found[-63] == pytest.approx(265.0e-3, abs=0.6e-3)
    assert found[16] == pytest.approx(-65.8e-3, abs=0.6e-3)
    fitted = [code for code in sorted(found) if code != 0]
    assert sm.step_fit(fitted, [found[code] for code in fitted]) == pytest.approx(-4.2e-3, abs=0.02e-3)
    assert sm.dac_range(found[0], found[63], found[-63]) == pytest.approx(263.6e-3, abs=0.6e-3)


def test_ends_on_one_side_of_code_0_fail(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, lambda code: 4.2e-3 * abs(code))
    found = sm.code_thresholds("", "", tmp_path, {}, 0.0, [])
    assert calls == ["code+63_coarse", "code+63", "code-63_mirror", "code-63_coarse", "code-63_coarse_reversed",
                     "code-63"]
    assert found[-63] == pytest.approx(found[63], abs=0.6e-3)
    with pytest.raises(MeasureError):
        sm.dac_range(found[0], found[63], found[-63])


def test_an_end_code_that_hardly_moves_fails(monkeypatch, tmp_path):
    fake_ramps(monkeypatch, lambda code: 0.3e-3 * code)
    with pytest.raises(MeasureError, match="either side"):
        sm.code_thresholds("", "", tmp_path, {}, 0.0, [])


# WAVEFORMS

def test_decisions_read_after_each_edge():
    period = sm.PERIOD
    edges = np.array([1, 2, 3, 4]) * period
    t = np.linspace(0, 6 * period, 6001)
    bits = np.array([0, 1, 1, 0, 0, 0])
    index = np.clip(((t - 0.1 * period) // period).astype(int), 0, 5)
    output = np.where(bits[index] == 1, 0.3, -0.3)
    blur = edges[2] + sm.SAMPLE_FRACTION * period
    output[np.abs(t - blur) < 0.02 * period] = 0.01
    got = sm.decisions(t, output, edges, 4)
    assert list(got[:2]) == [1.0, 1.0]
    assert math.isnan(got[2])
    assert got[3] == 0.0
    with pytest.raises(MeasureError):
        sm.decisions(t, output, edges, 5)


def test_supply_average_over_whole_periods():
    period = sm.PERIOD
    t = np.linspace(0, 8 * period, 8001)
    current = 2.8e-3 + 0.5e-3 * np.sin(2 * np.pi * t / period)
    clock = np.sin(2 * np.pi * (t - 0.25 * period) / period)
    vectors = {"time": t, "i(vsupply)": current, "v(clkp)": clock, "v(clkn)": -clock}
    assert sm.supply(vectors, 1, 5) == pytest.approx(2.8e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        sm.supply(vectors, 1, 20)


# HEADROOM

NETLIST = """
.subckt slicer a b vbt vss
xq1 c1 a e1 vss npn13G2 Nx=1
xq2 c2 b e1 vss npn13G2 Nx=1 ; comment
xt e1 vbt tail vss npn13G2 Nx=2
xs c1 c2 vbt vss inner
.ends slicer
.subckt inner p n vbt vss
xq3 p vbt ee vss npn13G2 Nx=1
.ends inner
"""


def test_transistors_are_flattened_with_top_level_names():
    found = sm.transistors(NETLIST, ports=["in_a", "in_b", "vbt", "0"])
    assert ("xslicer.xq1", "xslicer.c1", "in_a", "xslicer.e1") in found
    assert ("xslicer.xs.xq3", "xslicer.c1", "vbt", "xslicer.xs.ee") in found
    assert len(found) == 4


def test_headroom_picks_the_worst_in_both_orders():
    t = np.linspace(0, 1, 5)
    vectors = {
        "time": t,
        "v(b1)": np.full(5, 2.3), "v(c1)": np.array([2.2, 2.1, 2.2, 2.2, 2.2]),
        "v(b2)": np.full(5, 2.3), "v(c2)": np.array([2.2, 2.2, 2.2, 2.05, 2.2]),
        "v(vbt)": np.full(5, 0.9), "v(t1)": np.full(5, 0.5), "v(e1)": np.full(5, 0.1),
        "v(t2)": np.full(5, 0.5), "v(e2)": np.array([0.1, 0.1, 0.2, 0.1, 0.1]),
        "v(t3)": np.full(5, 0.2), "v(e3)": np.full(5, 0.6),
    }
    devices = [("one", "c1", "b1", "x"), ("two", "c2", "b2", "x"),
               ("tail1", "t1", "vbt", "e1"), ("tail2", "t2", "vbt", "e2"), ("off", "t3", "vbt", "e3")]
    for order in (devices, devices[::-1]):
        (forward, which), (tail, tail_name) = sm.headroom(vectors, order)
        assert forward == pytest.approx(0.25) and which == "two"
        assert tail == pytest.approx(0.3) and tail_name == "tail2"


def test_headroom_takes_a_set_of_tail_bases():
    t = np.linspace(0, 1, 3)
    vectors = {"time": t, "v(b)": np.full(3, 2.0), "v(c)": np.full(3, 1.8),
               "v(base)": np.full(3, 0.9), "v(t)": np.array([0.4, 0.3, 0.4]), "v(e)": np.full(3, 0.1)}
    devices = [("pair", "c", "b", "x"), ("tail", "t", "base", "e")]
    (forward, _), (tail, name) = sm.headroom(vectors, devices, bias={"vbt", "base"})
    assert forward == pytest.approx(0.2)
    assert tail == pytest.approx(0.2) and name == "tail"
    with pytest.raises(MeasureError):
        sm.headroom(vectors, devices)


def test_headroom_fails_on_a_missing_node():
    vectors = {"time": np.zeros(2), "v(c)": np.zeros(2)}
    with pytest.raises(MeasureError):
        sm.headroom(vectors, [("q", "c", "gone", "e")])


# CODES AND LEVELS

def test_code_bits_sign_and_magnitude():
    assert sm.code_bits(-5) == {"code0": 1, "code1": 0, "code2": 1, "code3": 0, "code4": 0, "code5": 0, "code6": 0}
    assert sm.code_bits(63)["code6"] == 1 and all(sm.code_bits(63)[f"code{b}"] == 1 for b in range(6))
    for bad in (64, -64, 2.5, "7"):
        with pytest.raises(MeasureError):
            sm.code_bits(bad)


def test_levels_fail_on_missing_or_garbled_output(monkeypatch, tmp_path):
    for log in ("rail = 2.5\ncmos = 1.2\n", "rail = 2.5\ncmos = 1.2\nvbe = banana\n", ""):
        monkeypatch.setattr(sm.spice, "run", lambda deck, folder, name, text=log: text)
        with pytest.raises(MeasureError):
            sm.levels("* header", "", tmp_path)


def test_levels_put_the_clock_one_vbe_below_the_data_and_lift_it(monkeypatch, tmp_path):
    monkeypatch.setattr(sm.spice, "run", lambda deck, folder, name: "rail = 2.5\ncmos = 1.2\nvbe = 0.84\n")
    level = sm.levels("* header", "", tmp_path)
    assert level["data"] == pytest.approx(2.15)
    assert level["clock"] == pytest.approx(1.31 + 0.12)


# DECK, STIMULUS AND SETTINGS

LEVEL = {"vcc": 2.5, "vcmos": 1.2, "vbe": 0.84, "data": 2.15, "clock": 1.31}


def test_stimulus_splits_the_input_and_holds_the_code():
    text = sm.stimulus([(0.0, 0.0), (100e-12, 0.0), (120e-12, 0.2)], -5)
    lines = text.splitlines()
    assert lines[0] == "vinp inp_source data_common pwl(0 0 1e-10 0 1.2e-10 0.1)"
    assert lines[1] == "vinn inn_source data_common pwl(0 0 1e-10 0 1.2e-10 -0.1)"
    pins = {line.split()[1]: line.split()[3] for line in lines[2:]}
    assert pins == {"code6": "0", "code5": "0", "code4": "0", "code3": "0", "code2": "{vcmos}",
                    "code1": "0", "code0": "{vcmos}"}
    assert sm.stimulus([(0.0, 0.0), (1e-10, 0.1)], 63).count("{vcmos}") == 7


def test_stimulus_refuses_garbled_input():
    for points in ([], [(5e-12, 0.0), (1e-10, 0.1)], [(0.0, 0.0), (1e-10, 0.1), (1e-10, 0.2)],
                   [(0.0, 0.0), (1e-10, math.nan)]):
        with pytest.raises(MeasureError):
            sm.stimulus(points, 0)
    with pytest.raises(MeasureError):
        sm.stimulus([(0.0, 0.0), (1e-10, 0.1)], 64)


def test_deck_uses_exactly_the_settings_written():
    deck = (sm.spice.ROOT / "benches" / "slicer.sp").read_text()
    written = {line.split()[1].split("=")[0] for line in sm.settings(LEVEL, 1e-9).splitlines()}
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", deck):
        used |= set(re.findall(r"[a-z_][a-z0-9_]*", expression))
    assert used - written == {"vdd", "vcmos"}
    assert written <= used
    for include in ("corner.spice", "cells.spice", "stimulus.sp", "settings.sp"):
        assert f".include {include}" in deck


def test_settings_carry_the_levels():
    text = sm.settings(LEVEL, 1.2e-9)
    assert ".param data_common=2.15" in text
    assert ".param clock_common=1.31" in text
    assert ".param clock_swing=0.3" in text
    assert ".param stop=1.2e-09" in text
    with pytest.raises(ValueError):
        sm.settings({**LEVEL, "clock": math.nan}, 1.2e-9)


def test_measure_refuses_a_garbled_code_before_any_run(monkeypatch, tmp_path):
    def no_run(*args):
        raise AssertionError("a run was started")

    monkeypatch.setattr(sm, "levels", no_run)
    for codes in ([5, 64], [5, "7"], [2.5]):
        with pytest.raises(MeasureError):
            sm.measure("", "", tmp_path, codes)
