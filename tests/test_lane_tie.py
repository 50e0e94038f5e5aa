import dataclasses

import numpy as np
import pytest

from model import compare, lane, measure, sources, wordmap

STEP = 1e-12
EDGE = 10e-12
START = lane.TX_DELAY + lane.PREAMBLE * lane.UI


@dataclasses.dataclass
class Timing:
    """Delays of a synthetic lane, in seconds.

    The defaults are typed in from the lane run of commit d97611b at typical, with the first
    divider released 489 ps after the 2 GHz dividers, as the reset delay cell does at typical,
    and the slicer delay 27 ps longer, so that the 4 GHz latency is that of the lane run of
    1298609 at typical. The data reaches deser8's first flip-flop 543 ps after the 2 GHz clock
    edge, more than a 2 GHz period.
    """
    slicer: float = 225e-12             # symbol centre at the transmitter to the slicer clock crossing
    decision: float = 26.8e-12          # slicer clock crossing to the bits at the demultiplexers
    clock4: float = 36.3e-12            # slicer clock to the 4 GHz clocks
    demux4: float = 11.0e-12            # 4 GHz clock fall to a change of its outputs
    divider2: float = 49.6e-12          # 4 GHz clock edge to the 2 GHz clock
    demux2: float = 16.7e-12
    converter: float = 192.9e-12
    chain: float = 333.5e-12            # deser8 data delay
    shift: float = 526.0e-12            # 2 GHz clock to the shift clock at the first flip-flop
    counter: float = 125e-12            # 2 GHz clock to the word divider's clock
    word: float = 93.5e-12              # shift edge to the clk250 rise that loads
    load: float = 170.0e-12             # clk250 rise to a change of the word outputs
    release: float = 4.989e-9           # first divider
    word_release: float = lane.WORD_RELEASE
    branch: tuple = lane.BRANCH         # the 2 GHz stream that feeds the branch's deser8


def level(times, values, t, initial=0.0):
    """A waveform that steps to values[n] at times[n], with linear edges of EDGE."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    before = np.concatenate(([initial], values[:-1]))
    points = np.ravel(np.column_stack((times - EDGE / 2, times + EDGE / 2)))
    volts = np.ravel(np.column_stack((before, values)))
    return np.interp(t, points, volts, left=initial, right=values[-1] if values.size else initial)


def holding(times, values, instants):
    """Value held at each instant by a signal that takes values[n] at times[n], 0 before."""
    position = np.searchsorted(times, instants, side="right") - 1
    return np.where(position >= 0, np.asarray(values)[np.maximum(position, 0)], 0)


def toggles(edges):
    """A clock that starts low and toggles at each edge, as (times, levels)."""
    return np.asarray(edges), np.arange(len(edges)) % 2 == 0


def demux(data, clock, delay):
    """Outputs of demux_cml: the bit at each rising clock edge to q0 and the bit at the next falling
    edge to q1, both changing delay after that falling edge."""
    times, high = clock
    rises, falls = times[high], times[~high]
    falls = falls[falls > rises[0]]
    rises = rises[:falls.size]
    change = falls + delay
    return (change, holding(*data, rises)), (change, holding(*data, falls))


PART = lane.PARTS[0]
# The single compared window of the lane before it ran in parts, word divider released at 5.0 ns
WHOLE = lane.Part(first=lane.PREAMBLE, window=264, stream4=64, stream2=32, branch=3, stop=25e-9)


def synthetic_lane(symbols, timing=Timing(), stop=PART.stop):
    """Waveforms of the lane's compared nets, made from the symbols by the edges of each block."""
    t = np.arange(0.0, stop, STEP)
    vectors = {"time": t, "v(vdd_die)": np.full(t.size, 1.2), "v(vss_die)": np.zeros(t.size)}
    bits = np.array(sources.gray_bits(symbols)).reshape(-1, 2)

    def differential(net, signal):
        swing = 0.2 * (2 * level(*signal, t) - 1)
        vectors[f"v({net}p)"] = 2.3 + swing
        vectors[f"v({net}n)"] = 2.3 - swing

    def cmos(net, signal):
        vectors[f"v({net})"] = 1.2 * level(*signal, t)

    # SLICERS
    k = np.arange(-80, len(symbols) + 40)
    crossing = lane.TX_DELAY + (k + 0.5) * lane.UI + timing.slicer
    data = {}
    for phase, parity in (("i", 0), ("q", 1)):
        chosen = (k % 2 == parity)
        sent = (k >= 0) & (k < len(symbols))
        for column, bit in enumerate(("msb", "lsb")):
            value = np.where(sent, bits[np.clip(k, 0, len(symbols) - 1), column], 0)
            data[(phase, bit)] = (crossing[chosen] + timing.decision, value[chosen])
    rises = crossing[k % 2 == 0]
    falls = crossing[k % 2 == 1]

    # 4 GHZ
    qi = rises[rises > timing.release]
    qq = falls[falls > qi[0]]
    clock4 = {"i": toggles(qq + timing.clock4), "q": toggles(qi + timing.clock4)}
    differential("c4q", clock4["i"])
    differential("c4i", clock4["q"])
    stream4 = {}
    for (phase, bit), signal in data.items():
        for j, output in enumerate(demux(signal, clock4[phase], timing.demux4)):
            stream4[(phase, bit, j)] = output
            differential(lane.stream4(phase, bit, j), output)

    # 2 GHZ
    # The Q divider toggles on the falling edges of c4q and the I divider on the rising edges of
    # c4i, the Q divider first (form 0).
    c4q_falls = clock4["i"][0][~clock4["i"][1]]
    c4i_rises = clock4["q"][0][clock4["q"][1]]
    c2q = c4q_falls + timing.divider2
    c2i = c4i_rises[c4i_rises > c4q_falls[0]] + timing.divider2
    clock2 = {"i": toggles(c2i), "q": toggles(c2q)}
    differential("c2i", clock2["i"])
    differential("c2q", clock2["q"])
    stream2 = {}
    for (phase, bit, j), signal in stream4.items():
        for m, output in enumerate(demux(signal, clock2[phase], timing.demux2)):
            stream2[(phase, bit, j, m)] = output
            differential(lane.stream2(phase, bit, j, m), output)

    # DESER8 OF THE BRANCH
    for phase in ("i", "q"):
        times, values = stream2[(phase, "msb", 0, 0)]
        cmos(lane.DESER_INPUT[phase], (times + timing.converter, values))
    times, values = stream2[timing.branch]
    fed = (times + timing.converter, values)
    cmos(lane.DESER_INPUT["i"], fed)
    cmos(lane.DESER_DATA, (fed[0] + timing.chain, fed[1]))
    shifts = c2i[::2] + timing.shift
    cmos(lane.DESER_CLOCK, toggles(np.sort(np.concatenate((shifts, c2i[1::2] + timing.shift)))))
    taken = holding(fed[0] + timing.chain, fed[1], shifts)
    # the word divider counts from the first edge of its own clock after its reset
    first = int(np.searchsorted(c2i[::2] + timing.counter, timing.word_release)) + 7
    loads = shifts[first::8] + timing.word
    cmos("clk250", toggles(np.ravel(np.column_stack((loads, loads + 16 * lane.PERIOD)))))
    for position in range(8):
        # q7 is the newest of the eight bits shifted before the load
        cmos(f"w{position}", (loads + timing.load, taken[first - 7 + position::8][:loads.size]))
    return vectors


@pytest.fixture(scope="module")
def symbols():
    return lane.part_symbols(PART, lane.lane_symbols())


@pytest.fixture(scope="module")
def vectors(symbols):
    return synthetic_lane(symbols)


def relabel(table, bit=None, shift=0):
    return {name: (offset + shift, bit or old) for name, (offset, old) in table.items()}


def test_true_map_passes_every_table(symbols, vectors):
    result4, result2, branch, ties = compare.compare_lane(vectors, symbols, START, PART)
    assert result4[:2] == (0, 8 * PART.stream4) and result2[:2] == (0, 16 * PART.stream2)
    assert branch[:2] == (0, 8 * PART.branch)
    assert ties["tie2_skew_ps"] == pytest.approx(62.5 - 49.6, abs=0.5)
    assert ties["tie_branch_skew_ps"] == pytest.approx(543.1 - 526.0, abs=0.5)


def test_delays_of_the_lane_run_give_its_latencies():
    # The lane run of commit 1298609 at typical (4 ps step cap, outside CI) compared its single
    # window at latencies of 7, 3 and -12 symbols. Released 2.6 ns later, midway between two edges
    # of its clock, the word divider counts from five 2 GHz periods later, which moves the branch
    # latency by 40 symbols, and the first word then starts at symbol 28, inside each part's window.
    sent = lane.part_symbols(WHOLE, lane.lane_symbols())
    *results, _ = compare.compare_lane(synthetic_lane(sent, Timing(word_release=5.0e-9), WHOLE.stop), sent,
                                       START, WHOLE)
    assert results == [(0, 512, 7), (0, 512, 3), (0, 24, -12)]
    for part in lane.PARTS:
        sent = lane.part_symbols(part, lane.lane_symbols())
        *results, ties = compare.compare_lane(synthetic_lane(sent, Timing(), part.stop), sent, START, part)
        assert results == [(0, 8 * part.stream4, 7), (0, 16 * part.stream2, 3), (0, 8 * part.branch, 28)]
        assert ties["tie2_skew_ps"] == pytest.approx(62.5 - 49.6, abs=0.5)
        assert ties["tie_branch_skew_ps"] == pytest.approx(543.1 - 526.0, abs=0.5)


def test_wrong_branch_maps_pass_a_free_latency_search():
    # What the tie guards against. Gray PRBS-7's LSB is its MSB 64 symbols later, and a branch fed
    # from the Q set is the same stream one symbol earlier, so a search absorbs either.
    maps = wordmap.load()
    symbols = lane.part_symbols(WHOLE, lane.lane_symbols())
    msb = compare.bit_of(symbols, "msb")
    received = {name: msb[64 * np.arange(4) + offset + 30] for name, (offset, _) in maps.branch.items()}
    window = (lane.PREAMBLE, lane.PREAMBLE + WHOLE.window)
    search = compare.latencies(received, 64, symbols)
    for table in (maps.branch, relabel(maps.branch, bit="lsb"), relabel(maps.branch, shift=-1)):
        assert compare.compare(received, symbols, table, 64, search, window, WHOLE.branch)[0] == 0


def test_branch_map_on_the_lsb_fails(symbols, vectors):
    maps = wordmap.load()
    maps = dataclasses.replace(maps, branch=relabel(maps.branch, bit="lsb"))
    errors, count, _ = compare.compare_lane(vectors, symbols, START, PART, maps)[2]
    assert count == 8 * PART.branch and errors >= 4


def test_branch_fed_from_the_q_set_fails(symbols, vectors):
    wrong = synthetic_lane(symbols, Timing(branch=("q", "msb", 0, 0)))
    errors, count, _ = compare.compare_lane(wrong, symbols, START, PART)[2]
    assert count == 8 * PART.branch and errors >= 4
    errors, count, _ = compare.compare_lane(vectors, symbols, START, PART, source=("q", "msb", 0, 0))[2]
    assert count == 8 * PART.branch and errors >= 4


# A slow corner has every block later, the shift clock and the data delay by 250 ps more. At a
# fast corner the 2 GHz edges come before the 4 GHz read edges, and the shift edge moved back lands
# after its 2 GHz read edge.
CORNER_TIMINGS = {
    "slow": (Timing(slicer=190e-12, clock4=60e-12, demux4=60e-12, divider2=120e-12, demux2=70e-12,
                    converter=160e-12, chain=380e-12, shift=600e-12, word=330e-12, load=140e-12), 120 - 62.5, 10),
    "fast": (Timing(slicer=120e-12, clock4=28e-12, demux4=30e-12, divider2=40e-12, demux2=35e-12,
                    converter=70e-12, chain=140e-12, shift=260e-12, word=150e-12, load=60e-12), 62.5 - 40, 15),
}


@pytest.mark.parametrize("corner", sorted(CORNER_TIMINGS))
def test_tie_follows_the_blocks_of_a_corner(symbols, corner):
    timing, skew2, skew_branch = CORNER_TIMINGS[corner]
    *results, ties = compare.compare_lane(synthetic_lane(symbols, timing), symbols, START, PART)
    assert [result[:2] for result in results] == [(0, 8 * PART.stream4), (0, 16 * PART.stream2), (0, 8 * PART.branch)]
    assert ties["tie2_skew_ps"] == pytest.approx(skew2, abs=1.0)
    assert ties["tie_branch_skew_ps"] == pytest.approx(skew_branch, abs=1.0)


def test_swapped_2ghz_rows_are_refused(symbols, vectors):
    maps = wordmap.load()
    table = dict(maps.stream2)
    table["s2_i_msb_00"], table["s2_i_msb_01"] = table["s2_i_msb_01"], table["s2_i_msb_00"]
    with pytest.raises(measure.MeasurementError, match="unequal latencies"):
        compare.compare_lane(vectors, symbols, START, PART, dataclasses.replace(maps, stream2=table))


def test_reversed_word_is_refused(symbols, vectors):
    maps = wordmap.load()
    table = {f"w{bit}": maps.branch[f"w{7 - bit}"] for bit in range(8)}
    with pytest.raises(measure.MeasurementError, match="unequal latencies"):
        compare.compare_lane(vectors, symbols, START, PART, dataclasses.replace(maps, branch=table))


def test_load_beside_a_shift_edge_is_refused(symbols):
    # clk250 rises 460 ps after a shift edge and the outputs change 90 ps later, past the next one
    vectors = synthetic_lane(symbols, Timing(word=460e-12))
    with pytest.raises(measure.MeasurementError, match="shift edge"):
        compare.compare_lane(vectors, symbols, START, PART)


def test_2ghz_clock_far_from_the_4ghz_edges_is_refused(symbols):
    vectors = synthetic_lane(symbols, Timing(divider2=83e-12 + 80e-12))
    with pytest.raises(measure.MeasurementError, match="nearest edge"):
        compare.compare_lane(vectors, symbols, START, PART)


def test_missing_nets_and_rows_fail(symbols, vectors):
    maps = wordmap.load()
    with pytest.raises(measure.MeasurementError):
        compare.compare_lane(vectors, symbols, START, PART,
                             dataclasses.replace(maps, stream2={name: row for name, row in maps.stream2.items()
                                                                if name != "s2_q_lsb_11"}))
    with pytest.raises(measure.MeasurementError):
        compare.compare_lane(vectors, symbols, START, PART, dataclasses.replace(maps, branch={"w0": (0, "msb")}))
    for net in ("v(xdeser.fa)", "v(w3)", "v(c2qn)"):
        broken = {key: value for key, value in vectors.items() if key != net}
        with pytest.raises(KeyError):
            compare.compare_lane(broken, symbols, START, PART)
    still = dict(vectors)
    still["v(xdeser.d12)"] = np.zeros(still["time"].size)
    with pytest.raises(measure.MeasurementError):
        compare.compare_lane(still, symbols, START, PART)


def test_nearest_refuses_instants_beyond_the_edges():
    edges = np.arange(10) * 500e-12
    index, distance = compare.nearest(edges, [1020e-12, 2480e-12], 500e-12, "test")
    assert list(index) == [2, 5] and distance == pytest.approx([20e-12, -20e-12])
    with pytest.raises(measure.MeasurementError):
        compare.nearest(edges, [5000e-12], 500e-12, "test")
    with pytest.raises(measure.MeasurementError):
        compare.nearest(edges, [-300e-12], 500e-12, "test")
    with pytest.raises(measure.MeasurementError):
        compare.nearest(edges, [1200e-12], 500e-12, "test")


def test_steady_captures_leave_out_a_leading_capture_from_the_divider_release():
    period = compare.PERIOD2
    read = 6e-9 + period * np.arange(6)
    captures = read - period
    captures[0] = 4.94e-9
    assert compare.steady_captures(read, captures, "test").tolist() == [False, True, True, True, True, True]
    assert compare.steady_captures(read, read - period, "test").all()


def test_steady_captures_refuse_a_clock_that_stops_inside_the_compare():
    period = compare.PERIOD2
    read = 6e-9 + period * np.arange(6)
    captures = read - period
    captures[3] = read[3] - 3 * period
    with pytest.raises(measure.MeasurementError):
        compare.steady_captures(read, captures, "test")
    with pytest.raises(measure.MeasurementError):
        compare.steady_captures(read, read - 3 * period, "test")
