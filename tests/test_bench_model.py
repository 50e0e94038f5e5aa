import threading
from collections import defaultdict

import numpy as np
import pytest

from model import bench, lane, link, measure, slicer_measure, sources, spice

UI = lane.UI


def causal_pulse(time):
    """A pulse that starts at its symbol's start: 200 mV peak 150 ps later, and a small undershoot."""
    return 0.2 * np.exp(-((time - 150e-12) / 30e-12) ** 2) - 0.03 * np.exp(-((time - 230e-12) / 30e-12) ** 2)


def held_response(grid, symbols, compression):
    """Superposition of causal_pulse from STEP_DELAY, the last symbol held to the end."""
    pulse = causal_pulse(grid)
    per_ui = int(round(UI / bench.GRID))
    first = int(round(bench.STEP_DELAY / bench.GRID))
    response = np.zeros(grid.size)
    for k in range(int(np.ceil((grid.size - first) / per_ui))):
        level = symbols[min(k, len(symbols) - 1)]
        weight = (compression if abs(level) == 3 else 1.0) * level / 3
        place = first + k * per_ui
        response[place:] += weight * pulse[:grid.size - place]
    return response


def front_end_results(inner=0.1, outer=0.27):
    """Transmitter runs as the front end gives them: steps settling to inner and outer, and the
    fit runs of a linear front end with the outer level compressed to outer / (3 inner)."""
    results = {}
    for level, settled in ((1, inner), (3, outer)):
        grid = np.arange(0.0, bench.STEP_STOP, bench.GRID)
        rise = np.clip((grid - bench.STEP_DELAY) / 100e-12, 0.0, None)
        results[f"step{level}"] = (grid, settled * (1 - np.exp(-rise)), 1.6)
    grid = np.arange(0.0, bench.STEP_DELAY + (bench.FIT_SYMBOLS + bench.FIT_TAIL) * UI, bench.GRID)
    for run, symbols in enumerate(sources.fit_sequences(bench.FIT_RUNS, bench.FIT_SYMBOLS)):
        results[f"fit{run}"] = (grid, held_response(grid, symbols, outer / (3 * inner)), 1.6)
    return results


# FRONT END

def test_front_end_compression_and_pulse_from_known_runs():
    front = bench.front_end(front_end_results())
    assert front["compression"] == pytest.approx(0.9, rel=1e-6)
    assert front["h0"] == pytest.approx(0.27, rel=1e-6)
    assert front["pad_common_mode"] == 1.6
    known = np.interp(front["time"] - bench.STEP_DELAY, front["time"], causal_pulse(front["time"]), left=0.0)
    assert np.max(np.abs(front["pulse"] - known)) < 1e-3

    # an outer level above three inner ones reads as expansion
    expanded = bench.front_end(front_end_results(inner=0.1, outer=0.33))
    assert expanded["compression"] == pytest.approx(1.1, rel=1e-6)


def test_front_end_refuses_levels_that_do_not_rise_or_runs_off_the_grid():
    for inner, outer in ((0.1, 0.09), (0.01, 0.27), (np.nan, 0.27)):
        with pytest.raises(measure.MeasurementError):
            bench.front_end(front_end_results(inner, outer))
    results = front_end_results()
    grid, response, common = results["fit1"]
    results["fit1"] = (grid[:-400], response[:-400], common)
    with pytest.raises(measure.MeasurementError):
        bench.front_end(results)
    del results["fit1"]
    with pytest.raises(KeyError):
        bench.front_end(results)


def test_front_end_runs_fit_first_and_hold_the_last_level():
    runs = bench.front_end_runs("* header", "", spice.ROOT / "build" / "unused", lane.Codes())
    assert list(runs) == [f"fit{run}" for run in range(bench.FIT_RUNS)] + ["step1", "step3"]
    sequences = sources.fit_sequences(bench.FIT_RUNS, bench.FIT_SYMBOLS)
    for run, symbols in enumerate(sequences):
        arguments = runs[f"fit{run}"].args
        assert arguments[5] == sources.transmitter_sources("tx", symbols, delay=bench.STEP_DELAY)
        assert arguments[6] == pytest.approx(bench.STEP_DELAY + (bench.FIT_SYMBOLS + bench.FIT_TAIL) * UI)
    assert runs["step1"].args[6] == bench.STEP_STOP


# MODEL AND CLOCK PHASE

SLICER = defaultdict(lambda: 300.0, aperture_ps=6.0)


def gaussian_front():
    time = np.arange(0.0, bench.STEP_STOP, bench.GRID)
    return {"time": time, "pulse": 0.25 * np.exp(-((time - 400e-12) / 15e-12) ** 2), "h0": 0.25,
            "compression": 0.95, "pad_common_mode": 1.6}


def test_clock_phase_puts_the_slicer_decision_on_the_symbol_centre():
    # The pulse peaks 400 ps after the transmitter's time zero, symbol 0 being centred on
    # STEP_DELAY + UI/2, so symbol k reaches the lane's slicers at TX_DELAY + UI/2 + 268.75 ps
    # + k UI (5300 ps for k = 0). The bench clock crosses at clock_delay (mod 125 ps), the slicer
    # clock 17 ps later and the slicer decides 6 ps after that: 5300 - 6 - 17 = 5277 ps, 27 ps.
    model = bench.build(gaussian_front(), 17e-12, SLICER, lane.lane_symbols(), 1.2e-3)
    assert model["sample_time"] == pytest.approx(400e-12, abs=1e-18)
    assert model["latency"] == pytest.approx(268.75e-12, abs=1e-18)
    assert model["aperture"] == pytest.approx(6e-12)
    assert model["clock_delay"] == pytest.approx(27e-12, abs=1e-15)

    decision = lane.clock_delay(model["clock_delay"]) + 17e-12 + 6e-12
    centre = lane.TX_DELAY + UI / 2 + model["latency"]
    wrapped = (decision - centre + lane.PERIOD / 2) % lane.PERIOD - lane.PERIOD / 2
    assert wrapped == pytest.approx(0.0, abs=1e-15)


def test_model_carries_its_pulse_and_instant():
    front = gaussian_front()
    model = bench.build(front, 17e-12, SLICER, lane.lane_symbols(), 1.2e-3)
    assert model["time"] is front["time"] and model["pulse"] is front["pulse"]
    assert model["sample_time"] in front["time"]
    h, pre = link.cursors(model["time"], model["pulse"], model["sample_time"], UI)
    assert h == pytest.approx(model["h"]) and pre == model["pre"]
    assert model["h"][model["pre"]] == pytest.approx(0.25)
    samples = link.sequence_samples(model["h"], model["pre"], lane.lane_symbols(), (model["compression"], 1.0))
    compared = slice(lane.PREAMBLE, None)
    assert measure.eye_heights(samples[compared], np.asarray(lane.lane_symbols())[compared]) == \
        pytest.approx(model["prbs_eyes"])
    assert model["prbs_eyes"] == pytest.approx([(0.95 - 1 / 3) * 0.25, 2 / 3 * 0.25, (0.95 - 1 / 3) * 0.25], rel=1e-6)
    for key in ("compression", "latency", "aperture", "h0", "ber", "worst", "window", "clock_delay", "opening"):
        assert key in model


def flat_front():
    """250 mV from 370 to 420 ps and nothing elsewhere: every eye is flat over those 50 ps, so
    the largest vertical eye is found at the early end and the opening is centred on 395 ps."""
    time = np.arange(0.0, bench.STEP_STOP, bench.GRID)
    pulse = np.where((time >= 370e-12) & (time <= 420e-12), 0.25, 0.0)
    return {"time": time, "pulse": pulse, "h0": 0.25, "compression": 1.0, "pad_common_mode": 1.6}


def test_instant_at_the_opening_centre_and_everything_moves_with_it():
    for mirror in (False, True):
        front = flat_front()
        if mirror:
            front["pulse"] = np.interp(790e-12 - front["time"], front["time"], front["pulse"])
        model = bench.build(front, 17e-12, SLICER, lane.lane_symbols(), 1.2e-3)
        assert model["sample_time"] == pytest.approx(395e-12, abs=0.13e-12)
        assert abs(model["vertical_time"] - model["sample_time"]) > 15e-12

        # the opening is centred on the instant, on the transmitter's symbol timing, and ends
        # where 7 sigma of random jitter beyond the window reaches an edge of the pulse
        symbol_time = model["sample_time"] - bench.STEP_DELAY
        early, late = (edge - symbol_time for edge in model["opening"])
        assert late == pytest.approx(-early, abs=0.13e-12)
        assert late == pytest.approx(25e-12 - bench.JITTER_PP / 2 - 7 * bench.JITTER_RMS, abs=1e-12)

        # cursors, latency, clock phase and estimate at the new instant
        h, pre = link.cursors(front["time"], front["pulse"], model["sample_time"], UI)
        assert model["h"] == pytest.approx(h)
        assert model["latency"] == pytest.approx(symbol_time - UI / 2, abs=1e-18)
        decision = lane.clock_delay(model["clock_delay"]) + 17e-12 + 6e-12
        wrapped = (decision - (lane.TX_DELAY + UI / 2 + model["latency"]) + lane.PERIOD / 2) % lane.PERIOD
        assert wrapped - lane.PERIOD / 2 == pytest.approx(0.0, abs=1e-15)
        assert model["ber"] == pytest.approx(list(link.window_ber(
            front["time"], front["pulse"], model["sample_time"], UI, bench.JITTER_PP, 1.2e-3, bench.JITTER_RMS,
            bench.RESIDUAL_OFFSET, bench.SUPPLY_NOISE, (1.0, 1.0))))
    with pytest.raises(link.ModelError):
        bench.build({**front, "pulse": 0.01 * front["pulse"]}, 17e-12, SLICER, lane.lane_symbols(), 1.2e-3)


# NOISE

def test_band_noise_of_a_known_density():
    # 4 nV/rtHz flat to 10 GHz, then falling as 1/f: 0.4 mV rms to 10 GHz and
    # sqrt(0.16 + 0.16 (1 - 1/10)) mV to 100 GHz
    frequency = np.logspace(5, 11, 601)
    density = 4e-9 * np.minimum(1.0, 1e10 / frequency)
    assert bench.band_noise(frequency, density, (1e5, 1e10)) == pytest.approx(0.4e-3, rel=1e-3)
    assert bench.band_noise(frequency, density) == pytest.approx(0.4e-3 * np.sqrt(1.9), rel=2e-3)
    assert bench.band_noise(frequency, 2 * density) == pytest.approx(2 * bench.band_noise(frequency, density))
    assert bench.band_noise(frequency, density, (1e9, 2e9)) == pytest.approx(4e-9 * np.sqrt(1e9), rel=1e-6)


def test_band_noise_refuses_a_short_or_garbled_run():
    frequency = np.logspace(5, 11, 601)
    density = np.full(frequency.size, 4e-9)
    garbled = density.copy()
    garbled[300] = np.nan
    for f, d in ((frequency[:300], density[:300]), (frequency[100:], density[100:]), (frequency, garbled),
                 (frequency, -density), (frequency[::-1], density), (frequency, density[:-1]), (frequency, None)):
        with pytest.raises((measure.MeasurementError, TypeError)):
            bench.band_noise(f, d)
    with pytest.raises(measure.MeasurementError):
        bench.band_noise(frequency, density, (1e10, 1e9))


# SIDE BY SIDE

def test_workers_follow_the_tasks_the_cores_and_the_setting(monkeypatch):
    monkeypatch.delenv("PAM4RX_WORKERS", raising=False)
    assert bench.spice.locked_corners() == ["typical", "slow", "fast", "cold"]
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    assert bench.workers(11) == 2
    assert bench.workers(1) == 1
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 16)
    assert bench.workers(11) == 4 and bench.workers(3) == 3
    for cores in (None, 2):
        monkeypatch.setattr(bench.os, "cpu_count", lambda: cores)
        assert bench.workers(11) == 1
    monkeypatch.setenv("PAM4RX_WORKERS", "3")
    assert bench.workers(11) == 3
    for garbled in ("0", "-2", "three", "2.5", " "):
        monkeypatch.setenv("PAM4RX_WORKERS", garbled)
        with pytest.raises(ValueError):
            bench.workers(11)


def test_side_by_side_keeps_to_its_workers(monkeypatch):
    monkeypatch.setenv("PAM4RX_WORKERS", "2")
    lock, active, peak = threading.Lock(), [0], [0]
    pair = threading.Barrier(2, timeout=30)

    def task(value):
        with lock:
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        pair.wait()
        with lock:
            active[0] -= 1
        return value

    results = bench.side_by_side({f"run{k}": (lambda k=k: task(k)) for k in range(6)})
    assert results == {f"run{k}": k for k in range(6)}
    assert peak[0] == 2


def test_side_by_side_fails_on_a_failed_deck_and_starts_no_more(monkeypatch, tmp_path):
    monkeypatch.setenv("PAM4RX_WORKERS", "1")
    started = []

    def good(name):
        started.append(name)
        return name

    def broken():
        started.append("broken")
        return spice.run("garbled deck\nq1 1 2 nomodel\n.tran 1p 10p\n.end\n", tmp_path / "broken", "broken")

    tasks = {"first": lambda: good("first"), "broken": broken, "after": lambda: good("after")}
    with pytest.raises(spice.SimulationError) as failure:
        bench.side_by_side(tasks)
    assert "model stage: run broken" in failure.value.__notes__
    assert started == ["first", "broken"]


def test_side_by_side_raises_the_first_failure_in_order(monkeypatch):
    monkeypatch.setenv("PAM4RX_WORKERS", "3")
    both = threading.Barrier(2, timeout=30)

    def fails(message):
        both.wait()
        raise measure.MeasurementError(message)

    for order in (("one", "two"), ("two", "one")):
        both.reset()
        with pytest.raises(measure.MeasurementError, match=order[0]):
            bench.side_by_side({name: (lambda name=name: fails(name)) for name in order})


# SLICER FIGURES SIDE BY SIDE

def fake_slicer(monkeypatch, worst_forward, worst_tail):
    """Slicer runs with known answers; the end code named worst_forward has the worst forward bias and
    worst_tail the least tail Vce."""
    top = slicer_measure.CODE_MAX

    def largest_swing(header, netlist, folder, level, codes=(top, -top)):
        forward = [(0.25 if code == worst_forward else 0.2, f"forward{code:+d}") for code in codes]
        tail = [(0.4 if code == worst_tail else 0.5, f"tail{code:+d}") for code in codes]
        return max(forward), min(tail), max(3e-3 + 1e-4 * (code > 0) for code in codes)

    monkeypatch.setattr(slicer_measure, "levels", lambda *arguments: {"data": 2.15, "clock": 1.4})
    monkeypatch.setattr(slicer_measure, "offset", lambda *arguments: (2.1e-3, 0.4e-3))
    monkeypatch.setattr(slicer_measure, "code_thresholds",
                        lambda header, netlist, folder, level, zero, codes=(): {0: zero, top: zero + 0.27,
                                                                                 -top: zero - 0.26})
    monkeypatch.setattr(slicer_measure, "sampling_window", lambda *arguments: (3e-12, 8e-12))
    monkeypatch.setattr(slicer_measure, "clock_to_q", lambda *arguments: 29e-12)
    monkeypatch.setattr(slicer_measure, "largest_swing", largest_swing)


@pytest.mark.parametrize("worst_forward, worst_tail", [(63, -63), (-63, 63)])
def test_slicer_side_by_side_gives_the_figures_of_the_measurement(monkeypatch, tmp_path, worst_forward, worst_tail):
    fake_slicer(monkeypatch, worst_forward, worst_tail)
    figures = bench.slicer(bench.side_by_side(bench.slicer_runs(None, None, tmp_path)))
    assert figures == slicer_measure.measure(None, None, tmp_path)
    assert figures["worst_forward_device"] == f"forward{worst_forward:+d}"
    assert figures["worst_tail_device"] == f"tail{worst_tail:+d}"
    assert figures["vbc_fwd_mv"] == pytest.approx(250.0)
    assert figures["tail_vce_mv"] == pytest.approx(400.0)
    assert figures["step_mv"] == pytest.approx(0.53 / 126 * 1e3)
    assert figures["aperture_ps"] == pytest.approx(2.5)
    assert figures["supply_ma"] == pytest.approx(3.1)
