import numpy as np
import pytest

from model import compare, lane, measure

START = lane.TX_DELAY + lane.PREAMBLE * lane.UI


def test_parts_continue_one_prbs_and_compare_each_symbol_once():
    symbols = lane.lane_symbols()
    assert len(symbols) == lane.SYMBOLS
    compared = []
    for part in lane.PARTS:
        sent = lane.part_symbols(part, symbols)
        assert len(sent) == lane.PREAMBLE + part.window
        assert sent[lane.PREAMBLE:] == symbols[part.first:part.first + part.window]
        assert sent[:lane.PREAMBLE] == symbols[part.first - lane.PREAMBLE:part.first]
        compared += range(part.first, part.first + part.window)
        # whole sampling periods of each table inside the part's window, with room for the latency
        assert 4 * part.stream4 <= part.window - 8 and 8 * part.stream2 <= part.window - 8
        assert 64 * part.branch <= part.window
    assert len(compared) == len(set(compared))
    assert sum(4 * part.stream4 for part in lane.PARTS) >= 254
    assert sum(8 * part.branch for part in lane.PARTS) >= 24


def test_a_part_outside_the_symbols_is_refused():
    symbols = lane.lane_symbols()
    with pytest.raises(ValueError):
        lane.part_symbols(lane.Part(first=8, window=100, stream4=20, stream2=10, branch=1, stop=15e-9), symbols)
    with pytest.raises(ValueError):
        lane.part_symbols(lane.PARTS[-1], symbols[:-1])


def test_word_release_matches_the_deck():
    text = lane.DECK.read_text()
    assert f".param word_reset_release={lane.WORD_RELEASE * 1e9:.1f}n" in text


# AGGREGATE OF THE PARTS

def part(errors, margin, bounce, forward, energy, seconds):
    return {"bit_errors_4ghz": errors, "bit_errors_2ghz": 0, "bit_errors_branch": 1, "symbols_compared": 128,
            "stream2_bits_compared": 256, "branch_bits_compared": 8 * errors + 8, "latency4_symbols": 9,
            "latency2_symbols": 5, "latency_branch_symbols": 14, "tie2_skew_ps": 10.0 + errors,
            "tie_branch_skew_ps": 3.0, "lane_seconds": seconds, "deser_margin_ps": margin, "bounce_mvpp": bounce,
            "vbc_fwd_slicer_mv": forward, "tail_vce_slicer_mv": 500 - forward, "energy_pj_per_bit": energy,
            "slicer_swing_mv": 300.0, "frontend_ma": 8.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_analyse_takes_the_worst_part_and_sums_the_counts(monkeypatch, order):
    figures = [part(errors=0, margin=150.0, bounce=6.0, forward=120.0, energy=6.0, seconds=9e-9),
               part(errors=2, margin=120.0, bounce=7.5, forward=90.0, energy=7.0, seconds=3e-9)]
    figures = [figures[index] for index in order]
    given = iter(figures)
    monkeypatch.setattr(compare, "part_figures", lambda *args: next(given))
    monkeypatch.setattr(compare, "eye_figures", lambda runs, model, start: {"eye_min_mv": 150.0})
    runs = [(item, None, None) for item in lane.PARTS]
    result = compare.analyse(runs, {}, {})
    assert result["bit_errors"] == 2 + 2 and result["bit_errors_4ghz"] == 2
    assert result["symbols_compared"] == 256 and result["branch_bits_compared"] == 8 + 24
    assert result["deser_margin_ps"] == 120.0 and result["bounce_mvpp"] == 7.5
    assert result["vbc_fwd_slicer_mv"] == 120.0 and result["tail_vce_slicer_mv"] == 380.0
    assert result["tie2_skew_ps"] == 12.0
    seconds = [found["lane_seconds"] for found in figures]
    energies = [found["energy_pj_per_bit"] for found in figures]
    assert result["energy_pj_per_bit"] == pytest.approx(np.dot(energies, seconds) / sum(seconds))
    assert result[f"bit_errors_4ghz_part{order.index(1) + 1}"] == 2
    assert result["eye_min_mv"] == 150.0


def test_analyse_refuses_runs_that_are_not_the_parts(monkeypatch):
    monkeypatch.setattr(compare, "part_figures", lambda *args: part(0, 150.0, 6.0, 100.0, 6.0, 9e-9))
    with pytest.raises(measure.MeasurementError):
        compare.analyse([(lane.PARTS[0], None, None)], {}, {})
    with pytest.raises(measure.MeasurementError):
        compare.analyse([(item, None, None) for item in reversed(lane.PARTS)], {}, {})


# EYES OVER THE PARTS

LATENCY = 200e-12
LEVELS = {-3: -0.30, -1: -0.12, 1: 0.10, 3: 0.33}


def slicer_run(symbols, shrink=1.0):
    """Flat-topped levels at the slicer input and a slicer clock crossing at each symbol's centre."""
    t = np.arange(0.0, lane.TX_DELAY + (len(symbols) + 16) * lane.UI, 0.5e-12)
    centre = lane.TX_DELAY + (np.arange(len(symbols)) + 0.5) * lane.UI + LATENCY
    values = np.array([LEVELS[s] for s in symbols]) * shrink
    d = np.interp(t, np.ravel(np.column_stack((centre - 20e-12, centre + 20e-12))), np.repeat(values, 2))
    rising = np.arange(len(symbols)) % 2 == 0
    clock = np.interp(t, np.ravel(np.column_stack((centre - 2e-12, centre + 2e-12))),
                      np.ravel(np.column_stack((np.where(rising, -0.2, 0.2), np.where(rising, 0.2, -0.2)))))
    return {"time": t, "v(sclkp)": 2.0 + clock / 2, "v(sclkn)": 2.0 - clock / 2,
            "v(dp)": 2.2 + d / 2, "v(dn)": 2.2 - d / 2}


def flat_model():
    """A model whose pulse is one symbol of 0.2 V for the outer level: its eyes are 2/3 of 0.2 V and
    its best instant is the lane's symbol centres."""
    time = np.arange(0.0, 2e-9, 0.25e-12)
    pulse = np.where((time >= 500e-12) & (time < 500e-12 + lane.UI), 0.2, 0.0)
    return {"time": time, "pulse": pulse, "sample_time": 500e-12 + lane.UI / 2, "latency": LATENCY,
            "compression": 1.0, "aperture": 0.0,
            "opening": (LATENCY + lane.UI / 2 - 10e-12, LATENCY + lane.UI / 2 + 14e-12)}


def test_eyes_over_parts_pool_the_samples_of_every_part():
    symbols = lane.lane_symbols()
    first, second = (lane.part_symbols(item, symbols) for item in lane.PARTS)
    whole = compare.eye_figures([(first, slicer_run(first))], flat_model(), START)
    assert whole["eye_low_mv"] == pytest.approx(180.0, abs=0.1)
    assert whole["eye_mid_mv"] == pytest.approx(220.0, abs=0.1)
    assert whole["eye_high_mv"] == pytest.approx(230.0, abs=0.1)
    for runs in ([(first, slicer_run(first)), (second, slicer_run(second, 0.9))],
                 [(second, slicer_run(second, 0.9)), (first, slicer_run(first))]):
        both = compare.eye_figures(runs, flat_model(), START)
        # the low eye runs from the first part's -1 level down to the second part's -3 level
        assert both["eye_low_mv"] == pytest.approx(1e3 * (0.9 * 0.30 - 0.12), abs=0.1)
        assert both["eye_min_mv"] == pytest.approx(150.0, abs=0.1)
        assert both["model_eye_low_mv"] == pytest.approx(400.0 / 3, abs=0.1)
        assert both["eye_error_pct"] == pytest.approx(100 * (150 - 400 / 3) / 150, abs=0.1)
        assert both["phase_error_ps"] == pytest.approx(0.0, abs=0.1)
        assert both["timing_margin_early_ps"] == pytest.approx(10.0, abs=0.1)
        assert both["timing_margin_late_ps"] == pytest.approx(14.0, abs=0.1)


# WORD DIVIDER RELEASE

def release_vectors(release, edges):
    t = np.arange(0.0, 10e-9, 1e-12)
    clock = np.zeros(t.size)
    for edge in edges:
        clock = np.where((t >= edge) & (t < edge + 250e-12), 1.2, clock)
    return {"time": t, "v(vdd_die)": np.full(t.size, 1.2), "v(vss_die)": np.zeros(t.size),
            "v(rstw)": np.where(t < release, 1.2, 0.0), "v(clk2g_converter)": clock}


@pytest.mark.parametrize("release, margin", [(7.0e-9, 60e-12), (7.62e-9, 60e-12), (7.31e-9, 250e-12)])
def test_word_release_margin_takes_the_nearest_edge_either_side(release, margin):
    edges = 5.56e-9 + 0.5e-9 * np.arange(8)
    found = compare.word_release_margin(release_vectors(release, edges))
    assert found == pytest.approx(margin, abs=2e-12)


def test_word_release_margin_refuses_a_missing_release_or_a_stopped_clock():
    edges = 5.56e-9 + 0.5e-9 * np.arange(8)
    still = release_vectors(7.0e-9, edges)
    still["v(rstw)"] = np.full(still["time"].size, 1.2)
    with pytest.raises(measure.MeasurementError):
        compare.word_release_margin(still)
    with pytest.raises(measure.MeasurementError):
        compare.word_release_margin(release_vectors(7.0e-9, edges[:2]))
    with pytest.raises(KeyError):
        compare.word_release_margin({key: value for key, value in release_vectors(7.0e-9, edges).items()
                                     if key != "v(rstw)"})
