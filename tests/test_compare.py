import numpy as np
import pytest

from model import compare, lane, measure, spice, wordmap

PLACES = {"a_msb": (0, "msb"), "a_lsb": (0, "lsb"), "b_msb": (1, "msb"), "b_lsb": (1, "lsb")}


def received(symbols, places, period, latency, count):
    streams = {}
    for name, (offset, bit) in places.items():
        index = period * np.arange(count) + offset + latency
        streams[name] = compare.bit_of(symbols, bit)[index]
    return streams


WINDOW = (50, 50 + 132)
EDGES = 64


def test_mapped_compare_finds_the_latency_and_no_errors():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    errors, count, latency = compare.compare(streams, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)
    assert (errors, count, latency) == (0, EDGES * 4, 40)


def test_mapped_compare_catches_swapped_places():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    swapped = {"a_msb": PLACES["b_msb"], "a_lsb": PLACES["b_lsb"], "b_msb": PLACES["a_msb"], "b_lsb": PLACES["a_lsb"]}
    errors, count, _ = compare.compare(streams, symbols, swapped, 2, range(-20, 80), WINDOW, EDGES)
    assert errors > count // 5


def test_mapped_compare_catches_a_stream_one_symbol_late():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    streams["b_msb"] = received(symbols, PLACES, 2, 41, 100)["b_msb"]
    errors, _, _ = compare.compare(streams, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)
    assert errors > 10


def test_mapped_compare_counts_a_flipped_bit():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    streams["b_lsb"][50] ^= 1
    assert compare.compare(streams, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)[0] == 1


def test_mapped_compare_never_takes_a_latency_that_leaves_few_bits():
    # The true latency gives 3 errors or more. At latency 170 only the first six edges fall inside
    # the window, and they were made to agree there, so a compare that counted any overlap would
    # report no error at all.
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    for n in (20, 40, 60):
        streams["a_msb"][n] ^= 1
    early = received(symbols, PLACES, 2, 170, 6)
    for name in streams:
        streams[name][:6] = early[name]
    errors, count, latency = compare.compare(streams, symbols, PLACES, 2, range(-20, 200), WINDOW, EDGES)
    assert latency == 40 and count == EDGES * 4 and errors >= 3


def test_mapped_compare_refuses_a_run_too_short_for_the_window():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 40)
    with pytest.raises(measure.MeasurementError):
        compare.compare(streams, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)


def test_mapped_compare_refuses_garbled_streams():
    symbols = lane.lane_symbols(400)
    streams = received(symbols, PLACES, 2, 40, 100)
    streams["a_msb"] = streams["a_msb"][:-1]
    with pytest.raises(measure.MeasurementError):
        compare.compare(streams, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)
    with pytest.raises(measure.MeasurementError):
        compare.compare({}, symbols, PLACES, 2, range(-20, 80), WINDOW, EDGES)
    with pytest.raises(measure.MeasurementError):
        compare.compare(received(symbols, PLACES, 2, 40, 100), symbols, PLACES, 2, range(-20, 80), (16, 9999), EDGES)


def test_gray_bits_of_symbols():
    assert list(compare.bit_of([-3, -1, 1, 3], "msb")) == [0, 0, 1, 1]
    assert list(compare.bit_of([-3, -1, 1, 3], "lsb")) == [0, 1, 1, 0]


def test_word_map_document_parses():
    maps = wordmap.load()
    assert len(maps.stream4) == 8 and len(maps.stream2) == 16 and len(maps.branch) == 8
    offsets = sorted(offset for offset, bit in maps.stream2.values() if bit == "msb")
    assert offsets == sorted(set(offsets))


def test_word_map_refuses_garbled_rows():
    good = "## 4 GHz streams\n| Stream | Offset | Bit |\n|---|---|---|\n| s | 1 | MSB |\n"
    tail = "## 2 GHz streams\n| Stream | Offset | Bit |\n| t | 0 | LSB |\n## Branch at 250 MHz\n| Word bit | Offset | Bit |\n| w0 | 0 | MSB |\n"
    assert wordmap.parse(good + tail).stream4 == {"s": (1, "msb")}
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good.replace("| 1 |", "| one |") + tail)
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good.replace("MSB", "MID") + tail)
    with pytest.raises(wordmap.WordMapError):
        wordmap.parse(good)


# BLOCK COUNTS

def test_energy_counts_of_the_lane_deck():
    counts = {(group, rail): count for group, rail, count in lane.supplies()}
    assert counts[("c2c", "vcc")] == 1 and counts[("c2c", "vdd")] == 1
    assert counts[("deser", "vdd")] == 16
    assert counts[("slicers", "vcc")] == 1 and counts[("demux2", "vcc")] == 1 and counts[("trees", "vdd")] == 1
    assert len(counts) == 19


def test_energy_counts_refuse_a_garbled_deck():
    deck = lane.DECK.read_text()
    with pytest.raises(ValueError):
        lane.supplies(deck.replace("xc2c_s2_q_msb_01 ", "* xc2c_s2_q_msb_01 "))
    with pytest.raises(ValueError):
        lane.supplies(deck.replace("xs_q_high ", "* xs_q_high "))
    with pytest.raises(ValueError):
        lane.supplies("* no ammeters\n")


def test_settings_refuse_garbled_values():
    assert spice.settings({"code_i_low": -40, "stop": 19.6e-9}) == ".param code_i_low=-40\n.param stop=1.96e-08\n"
    with pytest.raises(ValueError):
        spice.settings({"Code": 1})
    with pytest.raises(ValueError):
        spice.settings({"stop": float("nan")})
    with pytest.raises(ValueError):
        lane.code_settings(lane.Codes(slicer={("i", "low"): 64}))
    with pytest.raises(ValueError):
        lane.code_settings(lane.Codes(ctle=8))


def test_latencies_reach_back_over_every_received_edge():
    # Words read from the start of the run carry symbols from before the window, so the branch's
    # true latency is negative, beyond one word.
    symbols = lane.lane_symbols(400)
    places = {f"w{j}": (8 * j, "msb") for j in range(8)}
    streams = received(symbols, places, 64, 44, 5)
    streams = {name: np.concatenate(([1, 1], bits)) for name, bits in streams.items()}
    search = compare.latencies(streams, 64, symbols)
    assert -84 in search
    errors, count, latency = compare.compare(streams, symbols, places, 64, search, (16, 16 + 264), 3)
    # Gray PRBS-7 repeats every 127 symbols, so the latency is known up to that period
    assert (errors, count, (latency + 84) % 127) == (0, 24, 0)


# HEADROOM AND ENERGY SHARES

def test_headroom_devices_carry_the_lane_deck_nodes():
    devices = lane.headroom_devices(spice.netlist())
    assert set(devices) == set(lane.HEADROOM)
    # The Q set's 2 GHz divider takes the 4 GHz Q clock crossed, so it toggles on its falling edge
    bases = {base for name, _, base, _ in devices["divider2"] if name in ("xd2q.xqa5", "xd2q.xqa6")}
    assert bases == {"c4qn", "c4qp"}
    assert ("xd2q.xqa5", "xd2q.atrack", "c4qn", "xd2q.atail") in devices["divider2"]
    assert any(base == "vbt" for _, _, base, _ in devices["demux2"])
    lines = lane.saves(devices).splitlines()
    assert ".save v(xd2q.ap)" in lines and ".save v(c4qn)" in lines and ".save v(0)" not in lines


def test_headroom_devices_refuse_a_deck_without_the_instance():
    deck = lane.DECK.read_text().replace("xd2q ", "* xd2q ")
    with pytest.raises(ValueError):
        lane.headroom_devices(spice.netlist(), deck)


def test_energy_shares_add_up_to_the_total():
    t = np.linspace(0.0, 1e-9, 11)
    vectors = {"time": t, "v(vcc_die)": np.full(11, 2.5), "v(vdd_die)": np.full(11, 1.2),
               "v(vss_die)": np.zeros(11), "i(vi_a_vcc)": np.full(11, 4e-3), "i(vi_b_vdd)": np.full(11, 1e-3)}
    total, shares = compare.energy(vectors, 0.0, 1e-9, [("a", "vcc", 2), ("b", "vdd", 3)])
    assert shares["energy_a_vcc_pj"] == pytest.approx(2 * 2.5 * 4e-3 / 32e9 * 1e12)
    assert shares["energy_b_vdd_pj"] == pytest.approx(3 * 1.2 * 1e-3 / 32e9 * 1e12)
    assert total == pytest.approx(sum(shares.values()))
    with pytest.raises(measure.MeasurementError):
        compare.energy(vectors, 0.0, 1e-9, [("c", "vcc", 1)])


def _square(t, period, phase):
    """+1 and -1 in turn, switching at phase + k period / 2."""
    return np.where(np.floor((t - phase) / (period / 2)) % 2 == 0, 1.0, -1.0)


def _margin_vectors(i_shift, q_shift, q_deser=150e-12):
    """Clocks and data whose 2 GHz sampling margin is 125 ps less the shift, per stream set."""
    t = np.arange(0.0, 12e-9, 0.25e-12)
    vectors = {"time": t, "v(vdd_die)": np.full(t.size, 1.2), "v(vss_die)": np.zeros(t.size)}

    def differential(net, signal):
        vectors[f"v({net}p)"] = 0.2 * signal
        vectors[f"v({net}n)"] = -0.2 * signal

    # 4 GHz demux: data every 125 ps, 30 ps off the clock edges for I, 40 ps for Q
    differential("c4q", _square(t, 250e-12, 0.0))
    differential("c4i", _square(t, 250e-12, 62.5e-12))
    for bit in ("msb", "lsb"):
        differential(f"i_{bit}", _square(t, 250e-12, 30e-12))
        differential(f"q_{bit}", _square(t, 250e-12, 62.5e-12 + 40e-12))
    # 2 GHz demux: data every 250 ps, clock edges at 125 ps less the shift from them
    differential("c2i", _square(t, 500e-12, 0.0))
    differential("c2q", _square(t, 500e-12, 0.0))
    for phase, shift in (("i", i_shift), ("q", q_shift)):
        for bit in ("msb", "lsb"):
            for j in (0, 1):
                differential(lane.stream4(phase, bit, j), _square(t, 500e-12, 125e-12 + shift))
    # Deserialiser inputs every 500 ps and 150 ps of data delay to the first flip-flop, which puts
    # the I set 100 ps and the Q set (by default) 200 ps from the shift clock's rise there
    vectors["v(xdeser.fa)"] = 0.6 + 0.6 * _square(t, 500e-12, 0.0)
    vectors["v(b_s2_i_msb_00)"] = 0.6 + 0.6 * _square(t, 1000e-12, -50e-12)
    vectors["v(xdeser.d12)"] = 0.6 + 0.6 * _square(t, 1000e-12, 100e-12)
    vectors["v(b_s2_q_msb_00)"] = 0.6 + 0.6 * _square(t, 1000e-12, q_deser)
    return vectors


def test_margins_per_stream_set_in_both_orders():
    for i_shift, q_shift in ((25e-12, 75e-12), (75e-12, 25e-12)):
        result = compare.margins(_margin_vectors(i_shift, q_shift), 2e-9)
        assert result["demux2_margin_i_ps"] == pytest.approx(125 - i_shift * 1e12, abs=0.5)
        assert result["demux2_margin_q_ps"] == pytest.approx(125 - q_shift * 1e12, abs=0.5)
        assert result["demux2_margin_ps"] == pytest.approx(50, abs=0.5)
        assert result["demux_margin_i_ps"] == pytest.approx(30, abs=0.5)
        assert result["demux_margin_q_ps"] == pytest.approx(40, abs=0.5)
        assert result["demux_margin_ps"] == pytest.approx(30, abs=0.5)
        assert result["deser_margin_i_ps"] == pytest.approx(100, abs=0.5)
        assert result["deser_margin_q_ps"] == pytest.approx(200, abs=0.5)
        assert result["deser_delay_ps"] == pytest.approx(150, abs=0.5)
        assert result["deser_margin_ps"] == pytest.approx(100, abs=0.5)
        assert "deser_margin_q_form1_ps" not in result


def test_deser_margin_is_the_least_of_both_sets_in_either_order():
    # The Q set's input 90 ps before the shift edge, 60 ps from it after the data delay
    result = compare.margins(_margin_vectors(0.0, 0.0, q_deser=-90e-12), 2e-9)
    assert result["deser_margin_i_ps"] == pytest.approx(100, abs=0.5)
    assert result["deser_margin_q_ps"] == pytest.approx(60, abs=0.5)
    assert result["deser_margin_ps"] == pytest.approx(60, abs=0.5)


def test_deser_margin_fails_on_a_still_branch():
    vectors = _margin_vectors(0.0, 0.0)
    vectors["v(xdeser.d12)"] = np.zeros(vectors["time"].size)
    with pytest.raises(measure.MeasurementError):
        compare.margins(vectors, 2e-9)


def test_margins_fail_without_a_clock():
    vectors = _margin_vectors(0.0, 0.0)
    del vectors["v(c2qp)"]
    with pytest.raises(KeyError):
        compare.margins(vectors, 2e-9)



# TIMING MARGIN

def test_timing_margins_of_a_known_phase_in_both_orders():
    index = np.arange(20, 84)
    jitter = np.where(index % 2, 1e-12, -1e-12)
    instants = lane.TX_DELAY + index * lane.UI + 48e-12 + jitter
    margins = compare.timing_margins({"opening": (40e-12, 60e-12)}, instants, index)
    assert margins == pytest.approx({"timing_margin_early_ps": 8.0, "timing_margin_late_ps": 12.0,
                                     "timing_margin_ps": 8.0})
    margins = compare.timing_margins({"opening": (36e-12, 52e-12)}, instants, index)
    assert margins == pytest.approx({"timing_margin_early_ps": 12.0, "timing_margin_late_ps": 4.0,
                                     "timing_margin_ps": 4.0})

    # a lane outside the opening reads a negative margin on that side
    late = compare.timing_margins({"opening": (20e-12, 40e-12)}, instants, index)
    assert late["timing_margin_late_ps"] == pytest.approx(-8.0) and late["timing_margin_ps"] == pytest.approx(-8.0)


def test_timing_margins_refuse_a_missing_or_garbled_opening_or_lane():
    index = np.arange(20, 84)
    instants = lane.TX_DELAY + index * lane.UI + 48e-12
    for model in ({}, {"opening": None}, {"opening": (40e-12,)}, {"opening": (60e-12, 40e-12)},
                  {"opening": (np.nan, 60e-12)}, {"opening": ("early", 60e-12)}):
        with pytest.raises(measure.MeasurementError):
            compare.timing_margins(model, instants, index)
    model = {"opening": (40e-12, 60e-12)}
    for bad_instants, bad_index in ((instants[:0], index[:0]), (instants, index[:-1]),
                                    (np.where(index == 30, np.nan, instants), index)):
        with pytest.raises(measure.MeasurementError):
            compare.timing_margins(model, bad_instants, bad_index)


def test_timing_margins_on_the_model_stage_timing():
    # A flat pulse from 370 to 420 ps puts the model's instant at 395 ps with an opening of about
    # 15.5 ps either side. A lane that samples exactly there has that margin on both sides and
    # no phase error; one 3 ps late moves 3 ps from the late side to the early side.
    from model import bench
    time = np.arange(0.0, bench.STEP_STOP, bench.GRID)
    front = {"time": time, "pulse": np.where((time >= 370e-12) & (time <= 420e-12), 0.25, 0.0), "h0": 0.25,
             "compression": 1.0, "pad_common_mode": 1.6}
    symbols = lane.lane_symbols()
    model = bench.build(front, 17e-12, {"aperture_ps": 6.0}, symbols, 1.2e-3)
    index = np.arange(lane.PREAMBLE, 80)
    instants = lane.TX_DELAY + index * lane.UI + model["sample_time"] - bench.STEP_DELAY
    _, phases = compare.model_samples(model, symbols, instants, index)
    assert np.mean(phases) - model["latency"] - lane.UI / 2 == pytest.approx(0.0, abs=1e-18)
    centred = compare.timing_margins(model, instants, index)
    assert centred["timing_margin_early_ps"] == pytest.approx(centred["timing_margin_late_ps"], abs=0.13)
    assert centred["timing_margin_ps"] == pytest.approx(25 - 2.5 - 3.5, abs=1.0)
    moved = compare.timing_margins(model, instants + 3e-12, index)
    assert moved["timing_margin_early_ps"] == pytest.approx(centred["timing_margin_early_ps"] + 3.0)
    assert moved["timing_margin_late_ps"] == pytest.approx(centred["timing_margin_late_ps"] - 3.0)
