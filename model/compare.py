import numpy as np

from model import lane, link, measure, slicer_measure, sources, wordmap


def bit_of(symbols, bit):
    """MSB or LSB of each Gray-coded symbol."""
    pairs = sources.gray_bits(symbols)
    index = 0 if bit == "msb" else 1
    return np.array(pairs[index::2])


def differential(vectors, net):
    return vectors[f"v({net}p)"] - vectors[f"v({net}n)"]


def rising_edges(vectors, clock, after):
    edges = measure.crossings(vectors["time"], differential(vectors, clock), rising=True)
    return edges[edges > after]


def cmos_edges(vectors, net, after, rising=True):
    t = vectors["time"]
    v = vectors[f"v({net})"] - vectors["v(vss_die)"]
    edges = measure.crossings(t, v, vectors["v(vdd_die)"].mean() / 2 - vectors["v(vss_die)"].mean(),
                              rising=rising)
    return edges[edges > after]


def cml_both(vectors, net, after):
    t, v = vectors["time"], differential(vectors, net)
    edges = np.sort(np.concatenate((measure.crossings(t, v, rising=True), measure.crossings(t, v, rising=False))))
    return edges[edges > after]


def cmos_both(vectors, net, after):
    return np.sort(np.concatenate((cmos_edges(vectors, net, after, rising=True),
                                   cmos_edges(vectors, net, after, rising=False))))


def sampled(vectors, net, instants):
    t = vectors["time"]
    return measure.decisions(t, vectors[f"v({net}p)"], vectors[f"v({net}n)"], instants, net)


# MAPPED COMPARE

def compare(received, symbols, places, period, search, window, edges):
    """Bits received against the symbols sent, through a word map and one latency for all streams.

    received maps each stream to its bits, one per sampling edge, and places maps each stream to
    (offset, bit): the bit at edge n carries that bit of symbol period * n + offset + latency.
    An edge is whole when every stream's bit at it falls inside window (first, stop), and
    exactly edges whole edges, the first ones, are compared. Only latencies that give that many
    whole edges are searched, so the count compared is fixed, and among them the one with the
    fewest errors is taken.
    """
    first, stop = window
    if not received or edges < 1 or not 0 <= first < stop <= len(symbols):
        raise measure.MeasurementError("compare: no streams, no edges or a window outside the symbols")
    length = {len(bits) for bits in received.values()}
    if len(length) != 1:
        raise measure.MeasurementError("compare: streams of unequal length")
    length = length.pop()
    offsets = np.array([places[stream][0] for stream in received])
    expected = {stream: bit_of(symbols, places[stream][1]) for stream in received}
    best = None
    for latency in search:
        index = period * np.arange(length)[:, None] + offsets[None, :] + latency
        whole = np.flatnonzero(np.all((index >= first) & (index < stop), axis=1))
        if whole.size < edges:
            continue
        chosen = whole[:edges]
        errors = 0
        for column, (stream, bits) in enumerate(received.items()):
            errors += measure.bit_errors(expected[stream][index[chosen, column]], np.asarray(bits)[chosen])
        if best is None or errors < best[0]:
            best = (errors, edges * len(received), latency)
    if best is None:
        raise measure.MeasurementError(f"compare: no latency gives {edges} whole sampling periods "
                                       "inside the compared symbols")
    return best


def latencies(received, period, symbols):
    """Every latency at which the last received edge still falls inside the symbols sent."""
    length = max(len(bits) for bits in received.values())
    return range(-period * length, len(symbols))


def paired_edges(vectors, clocks, start):
    """Rising edges of the I set's clock after start, and for each the last rising edge of the Q
    set's clock before it, so that one index n covers both sets."""
    edges_i = rising_edges(vectors, clocks["i"], start)
    edges_q = rising_edges(vectors, clocks["q"], 0.0)
    if edges_i.size == 0 or edges_q.size == 0:
        raise measure.MeasurementError(f"compare: no edges on {clocks['i']} or {clocks['q']}")
    edges_i = edges_i[edges_i > edges_q[0]]
    return {"i": edges_i, "q": np.array([edges_q[edges_q < edge].max() for edge in edges_i])}


# LATENCY TIE
# The 4 GHz table alone searches its latency. The 2 GHz and branch latencies follow from it edge
# by edge, so a table cannot pass on a wrong stream that happens to match at another latency.

TIE_SHARE = 0.375                   # largest distance to the nearest edge, as a share of its period
PERIOD4 = 2 * lane.PERIOD
PERIOD2 = 4 * lane.PERIOD
STEADY_SHARE = 1.25                 # of a 2 GHz period, from a read edge back to its capture


def nearest(edges, instants, period, what):
    """Index of the edge nearest each instant, and the distance from it.

    The nearest edge is the right one up to half a period away. Beyond 3/8 of a period the tie is
    refused, and so is an instant outside the edges.
    """
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if edges.size < 2 or instants.size == 0:
        raise measure.MeasurementError(f"{what}: no edges to tie to")
    after = np.clip(np.searchsorted(edges, instants), 1, edges.size - 1)
    before = after - 1
    index = np.where(instants - edges[before] <= edges[after] - instants, before, after)
    distance = instants - edges[index]
    worst = float(np.max(np.abs(distance)))
    if worst > TIE_SHARE * period:
        raise measure.MeasurementError(f"{what}: an instant lies {worst * 1e12:.1f} ps from the nearest edge, "
                                       f"beyond {TIE_SHARE * period * 1e12:.1f} ps")
    return index, distance


def last_before(edges, instants, what):
    edges = np.asarray(edges, dtype=float)
    position = np.searchsorted(edges, instants) - 1
    if np.any(position < 0):
        raise measure.MeasurementError(f"{what}: no edge before an instant")
    return edges[position]


def follow_delay(sources, targets, what):
    """Median delay from an event to the next transition that it causes: for each target
    transition, the last source event before it. Each stage of a chain is timed alone, so its
    delay stays well below the shortest time between its events."""
    sources = np.sort(np.asarray(sources, dtype=float))
    targets = np.sort(np.asarray(targets, dtype=float))
    if sources.size < 2 or targets.size < 2:
        raise measure.MeasurementError(f"{what}: too few transitions to time")
    targets = targets[targets > sources[0]]
    if targets.size < 2:
        raise measure.MeasurementError(f"{what}: too few transitions to time")
    return float(np.median(targets - sources[np.searchsorted(sources, targets) - 1]))


def tie_stream2(vectors, edges4, first4, edges2, first2, maps, latency4):
    """Latency of the 2 GHz table that follows from the 4 GHz one, and the largest distance from a
    2 GHz capture to the 4 GHz read edge that it is tied to.

    A 2 GHz demultiplexer hands the bit at its clock's rising edge to q0 and the bit at the next
    falling edge to q1, and both show at the following rising edge, where they are read. Each
    capture lies a divider and buffer delay after an edge of the other set's 4 GHz clock, close to
    a read edge of its own set's 4 GHz stream, and takes the bit read there. Edge lists run
    from the start of the run and are counted from the first read edge after the compare's start
    (first4, first2).
    """
    implied = {}
    worst = 0.0
    for phase, bit in lane.STREAMS:
        clock = differential(vectors, lane.DEMUX2_CLOCK[phase])
        read = edges2[phase][first2:]
        for k, rising in ((0, True), (1, False)):
            captures = last_before(measure.crossings(vectors["time"], clock, rising=rising), read - PERIOD2 / 4,
                                   f"2 GHz tie on {lane.DEMUX2_CLOCK[phase]}")
            kept = steady_captures(read, captures, f"2 GHz tie on {lane.DEMUX2_CLOCK[phase]}")
            n, distance = nearest(edges4[phase], captures[kept], PERIOD4, f"2 GHz tie of the {phase.upper()} set")
            worst = max(worst, float(np.max(np.abs(distance))))
            for j in (0, 1):
                name2, name4 = lane.stream2(phase, bit, j, k), lane.stream4(phase, bit, j)
                if name2 not in maps.stream2 or name4 not in maps.stream4:
                    raise measure.MeasurementError(f"2 GHz tie: no row for {name2} or {name4}")
                symbol = 4 * (n - first4) + maps.stream4[name4][0] + latency4
                latency = symbol - 8 * np.flatnonzero(kept) - maps.stream2[name2][0]
                implied[name2] = set(latency.tolist())
    return agreed(implied, "2 GHz"), worst


def steady_captures(read, captures, what):
    """Which read edges have their capture edge within one 2 GHz period, as a running clock gives.

    A 2 GHz divider set free before the first divider makes one transition at its release, then
    waits for the 4 GHz clock, so the first read edges can find that transition as their capture.
    Those leading reads are left out of the tie (the compare still reads them); a read without a
    capture of its own after a good one refuses the tie.
    """
    kept = np.asarray(read) - np.asarray(captures) <= STEADY_SHARE * PERIOD2
    good = np.flatnonzero(kept)
    if good.size == 0 or not kept[good[0]:].all() or good.size < kept.size - 2:
        raise measure.MeasurementError(f"{what}: the clock does not run steadily through the compare")
    return kept


def tie_branch(vectors, edges2, first2, maps, latency2, source, start):
    """Words of the branch that the 2 GHz latency reaches, and the branch latency that follows,
    with the largest distance from a shift edge, timed back to the 2 GHz clock, to its read edge.

    A shift edge of deser8 takes the bit at its first flip-flop, which is the 2 GHz bit of the
    source delayed through the demultiplexer's clock to output, the converter and the data delay
    chain. Each delay is timed in the run from the transitions that it causes, so the shift edge
    moved back by their sum falls near the middle of the 2 GHz bit, beside the read edge of that
    bit. A word read on a falling edge of clk250 holds the bits of the eight shift edges before
    the rising edge that loaded it (q7 the newest). Between that rising edge and the first change
    of the word's outputs no shift edge may fall, or the load is in doubt.
    """
    name = lane.stream2(*source)
    if name not in maps.stream2:
        raise measure.MeasurementError(f"branch tie: no row for {name}")
    phase = source[0]
    read2 = edges2[phase]

    # DATA DELAY
    falling = measure.crossings(vectors["time"], differential(vectors, lane.DEMUX2_CLOCK[phase]), rising=False)
    changes = cml_both(vectors, name, 0.0)
    converted = cmos_both(vectors, lane.DESER_INPUT["i"], 0.0)
    captured = cmos_both(vectors, lane.DESER_DATA, 0.0)
    delay = (follow_delay(falling, changes[changes > start], f"branch tie: {name}")
             + follow_delay(changes, converted[converted > start], f"branch tie: {lane.DESER_INPUT['i']}")
             + follow_delay(converted, captured[captured > start], f"branch tie: {lane.DESER_DATA}"))
    shifts = cmos_edges(vectors, lane.DESER_CLOCK, 0.0, rising=True)

    # LOADS
    reads = cmos_edges(vectors, "clk250", start, rising=False)
    if reads.size == 0:
        raise measure.MeasurementError("branch tie: clk250 does not toggle")
    loads = last_before(cmos_edges(vectors, "clk250", 0.0, rising=True), reads, "branch tie: clk250")
    outputs = np.sort(np.concatenate([cmos_both(vectors, f"w{position}", 0.0) for position in range(8)]))
    after = np.searchsorted(outputs, loads)
    inside = after < outputs.size
    change = outputs[after[inside]] - loads[inside]
    change = change[change < 16 * lane.PERIOD]
    if change.size == 0:
        raise measure.MeasurementError("branch tie: the word outputs never change after a load")
    settle = float(np.median(change))

    # WORDS
    implied = {f"w{position}": set() for position in range(8)}
    first, worst = None, 0.0
    for word, load in enumerate(loads):
        if np.any((shifts > load) & (shifts < load + settle)):
            raise measure.MeasurementError(f"branch tie: a shift edge falls within {settle * 1e12:.0f} ps "
                                           f"after the load at {load * 1e9:.3f} ns")
        last = int(np.searchsorted(shifts, load)) - 1
        instants = shifts[max(last - 7, 0):last + 1] - delay
        if instants.size < 8 or instants[0] < read2[0] - PERIOD2 / 2:
            if first is None:
                continue
            raise measure.MeasurementError(f"branch tie: the word read at {reads[word] * 1e9:.3f} ns "
                                           "holds bits from before the 2 GHz clock")
        first = word if first is None else first
        m, distance = nearest(read2, instants, PERIOD2, "branch tie")
        worst = max(worst, float(np.max(np.abs(distance))))
        for position in range(8):
            row = f"w{position}"
            if row not in maps.branch:
                raise measure.MeasurementError(f"branch tie: no row for {row}")
            symbol = 8 * (m[position] - first2) + maps.stream2[name][0] + latency2
            implied[row].add(int(symbol - 64 * (word - first) - maps.branch[row][0]))
    if first is None:
        raise measure.MeasurementError("branch tie: no word holds 2 GHz bits")
    return first, agreed(implied, "branch"), worst


def agreed(implied, table):
    values = set().union(*implied.values())
    if len(values) != 1:
        spread = ", ".join(f"{row} {sorted(found)}" for row, found in implied.items())
        raise measure.MeasurementError(f"{table} tie: the table's rows give unequal latencies ({spread})")
    return values.pop()


def edge_lists(vectors, clocks, start):
    """Paired edges from the start of the run, and the index of the first one after start."""
    paired = paired_edges(vectors, clocks, 0.0)
    return paired, int(np.searchsorted(paired["i"], start, side="right"))


def compare_lane(vectors, symbols, start, part, maps=None, source=lane.BRANCH):
    """The three compares of one part of the lane, each through its table of the word map, and the
    largest distance of each tie in ps. symbols are those the part sent, and only the 4 GHz latency
    is searched."""
    maps = wordmap.load() if maps is None else maps
    if len(symbols) != lane.PREAMBLE + part.window:
        raise measure.MeasurementError(f"compare: {len(symbols)} symbols sent where the part sends "
                                       f"{lane.PREAMBLE + part.window}")
    window = (lane.PREAMBLE, lane.PREAMBLE + part.window)

    # Eight 4 GHz streams, each read on a rising edge of its own demux clock
    edges4, first4 = edge_lists(vectors, lane.DEMUX4_CLOCK, start)
    received4 = {lane.stream4(phase, bit, j): sampled(vectors, lane.stream4(phase, bit, j), edges4[phase][first4:])
                 for phase, bit in lane.STREAMS for j in (0, 1)}
    result4 = compare(received4, symbols, maps.stream4, 4, latencies(received4, 4, symbols), window, part.stream4)

    # Sixteen 2 GHz streams, each read on a rising edge of its own set's 2 GHz clock, midway
    # between the changes that follow its falling edges
    edges2, first2 = edge_lists(vectors, lane.DEMUX2_CLOCK, start)
    received2 = {lane.stream2(phase, bit, j, k): sampled(vectors, lane.stream2(phase, bit, j, k), edges2[phase][first2:])
                 for phase, bit in lane.STREAMS for j in (0, 1) for k in (0, 1)}
    latency2, skew2 = tie_stream2(vectors, edges4, first4, edges2, first2, maps, result4[2])
    result2 = compare(received2, symbols, maps.stream2, 8, [latency2], window, part.stream2)

    # Branch at 250 MHz, read on the falling edge of clk250, halfway through the word
    first, latency_branch, skew_branch = tie_branch(vectors, edges2, first2, maps, latency2, source, start)
    edges = cmos_edges(vectors, "clk250", start, rising=False)[first:]
    vdd = vectors["v(vdd_die)"].mean()
    received_branch = {f"w{bit}": (measure.sample(vectors["time"], vectors[f"v(w{bit})"], edges) > vdd / 2).astype(int)
                       for bit in range(8)}
    result_branch = compare(received_branch, symbols, maps.branch, 64, [latency_branch], window, part.branch)
    ties = {"tie2_skew_ps": skew2 * 1e12, "tie_branch_skew_ps": skew_branch * 1e12}
    return result4, result2, result_branch, ties


def word_release_margin(vectors):
    """Time from the word divider's reset release to the nearest rising edge of its clock, either
    side. An edge close to the release leaves it in doubt whether the divider counts that edge,
    which moves every branch word by a 2 GHz period."""
    releases = cmos_edges(vectors, "rstw", 0.0, rising=False)
    edges = cmos_edges(vectors, "clk2g_converter", 0.0, rising=True)
    if releases.size != 1:
        raise measure.MeasurementError(f"word release: rstw falls {releases.size} times")
    if not (edges.size and edges[0] < releases[0] < edges[-1]):
        raise measure.MeasurementError("word release: clk2g_converter does not run across the release")
    return float(np.min(np.abs(edges - releases[0])))


# SIGNAL BEFORE THE COMPARE

def signal_present(vectors, start, h0):
    """Peak slicer input and the front end's mean current after start. Without both the lane
    carries no signal, and no compare is made."""
    t = vectors["time"]
    window = t > start
    swing = float(np.max(np.abs(differential(vectors, "d")[window])))
    amps = measure.mean_current(t, current(vectors, "fe", "vcc"), start, t[-1], "front end")
    if swing < lane.SWING_SHARE * h0 or amps < lane.FRONT_END_AMPS:
        raise measure.MeasurementError(
            f"lane: no signal at the slicers ({swing * 1e3:.1f} mV peak against h0 of {h0 * 1e3:.1f} mV, "
            f"front end {amps * 1e3:.2f} mA)")
    return swing, amps


# EYE, MARGIN, ENERGY

def sampling_instants(vectors, symbols, latency, start, aperture=0.0, offset=0.0):
    """The slicers' sampling instants after start, each aperture + offset after a slicer clock
    crossing, and the symbol that each one takes.

    aperture is the slicer's own sampling instant after its clock crossing; latency places symbol
    k at TX_DELAY + (k + 1/2) UI + latency at the slicer input.
    """
    t = vectors["time"]
    clock = differential(vectors, "sclk")
    instants = np.sort(np.concatenate((measure.crossings(t, clock, rising=True),
                                       measure.crossings(t, clock, rising=False)))) + aperture + offset
    instants = instants[(instants > start) & (instants < t[-1])]
    index = np.round((instants - lane.TX_DELAY - lane.UI / 2 - latency) / lane.UI).astype(int)
    keep = (index >= lane.PREAMBLE) & (index < len(symbols))
    if not keep.any():
        raise measure.MeasurementError("eye: no sampling instant inside the compared symbols")
    return instants[keep], index[keep]


def lane_samples(vectors, symbols, latency, start, aperture=0.0, offset=0.0):
    """The slicer input at the slicers' sampling instants, and the symbol sent at each."""
    instants, index = sampling_instants(vectors, symbols, latency, start, aperture, offset)
    samples = measure.sample(vectors["time"], differential(vectors, "d"), instants, "slicer input")
    return samples, np.asarray(symbols)[index]


def eye_scan(runs, latency, start, aperture, span=30e-12, step=1e-12):
    """Smallest eye over the runs, each (symbols, vectors), against the sampling offset from the
    slicer's own instant: the best offset and its eye."""
    offsets = np.arange(-span, span + step / 2, step)
    smallest = []
    for offset in offsets:
        taken = [lane_samples(vectors, symbols, latency, start, aperture, offset) for symbols, vectors in runs]
        smallest.append(min(measure.eye_heights(*map(np.concatenate, zip(*taken)))))
    best = int(np.argmax(smallest))
    return float(offsets[best]), float(smallest[best])


def model_samples(model, symbols, instants, index):
    """The model's slicer input for each symbol sampled at the lane's instant for it, and the
    lane's instants on the transmitter's symbol timing.

    The pulse's own symbol starts latency + UI/2 before its sample_time, as symbol k starts at
    TX_DELAY + k UI in the lane.
    """
    missing = [key for key in ("time", "pulse", "sample_time", "latency", "compression") if key not in model]
    if missing:
        raise measure.MeasurementError(f"model eye: the model has no {', '.join(missing)}")
    symbols = np.asarray(symbols)
    pulse_start = model["sample_time"] - model["latency"] - lane.UI / 2
    phases = np.asarray(instants) - lane.TX_DELAY - np.asarray(index) * lane.UI
    compression = (float(model["compression"]), 1.0)
    samples = []
    for k, phase in zip(index, phases):
        h, pre = link.cursors(model["time"], model["pulse"], pulse_start + phase, lane.UI)
        samples.append(link.sequence_samples(h, pre, symbols, compression)[k])
    return np.asarray(samples), phases


def timing_margins(model, instants, index):
    """Margin early and late of the lane's mean sampling phase against the model's opening at
    1e-12, and the smaller of the two, as figures in ps.

    The phase is taken as model_samples takes it, from the start of each symbol at the transmitter,
    on which timing model["opening"] holds the opening's early and late edge.
    """
    try:
        early_edge, late_edge = (float(edge) for edge in model["opening"])
    except (KeyError, TypeError, ValueError):
        raise measure.MeasurementError("timing margin: the model has no usable opening") from None
    if not (np.isfinite(early_edge) and np.isfinite(late_edge) and early_edge < late_edge):
        raise measure.MeasurementError(f"timing margin: the opening {early_edge!r} to {late_edge!r} is garbled")
    instants = np.asarray(instants, dtype=float)
    index = np.asarray(index)
    if instants.ndim != 1 or instants.size == 0 or index.shape != instants.shape or not np.all(np.isfinite(instants)):
        raise measure.MeasurementError("timing margin: no sampling instants")
    phase = float(np.mean(instants - lane.TX_DELAY - index * lane.UI))
    early, late = 1e12 * (phase - early_edge), 1e12 * (late_edge - phase)
    return {"timing_margin_early_ps": early, "timing_margin_late_ps": late, "timing_margin_ps": min(early, late)}


def eye_errors(model, lane_eyes):
    """Model against lane in percent of the lane's eye: on the smallest eye, and the worst of the
    three eye by eye."""
    model = np.asarray(model, dtype=float)
    lane_eyes = np.asarray(lane_eyes, dtype=float)
    if model.shape != (3,) or lane_eyes.shape != (3,) or not np.all(np.isfinite(model) & np.isfinite(lane_eyes)):
        raise measure.MeasurementError("eye error: three finite eyes of each are needed")
    if lane_eyes.min() <= 0:
        raise measure.MeasurementError(f"eye: the lane's eye is closed ({lane_eyes.min() * 1e3:.1f} mV)")
    smallest = abs(model.min() - lane_eyes.min()) / lane_eyes.min() * 100
    worst = float(np.max(np.abs(model - lane_eyes) / lane_eyes)) * 100
    return float(smallest), worst


def margins(vectors, start):
    """Smallest distance from a demultiplexer's clock crossing to a transition of its data, for
    each stream set at 4 GHz and 2 GHz, and from the shift clock's rising edge to a transition of
    each set's deserialiser input."""
    result = deser_margins(vectors, start)
    for phase in ("i", "q"):
        result[f"demux_margin_{phase}_ps"] = 1e12 * min(
            measure.sampling_margin(cml_both(vectors, lane.DEMUX4_CLOCK[phase], start),
                                    cml_both(vectors, f"{phase}_{bit}", start), 2 * lane.PERIOD)
            for bit in ("msb", "lsb"))
        result[f"demux2_margin_{phase}_ps"] = 1e12 * min(
            measure.sampling_margin(cml_both(vectors, lane.DEMUX2_CLOCK[phase], start),
                                    cml_both(vectors, lane.stream4(phase, bit, j), start), 4 * lane.PERIOD)
            for bit in ("msb", "lsb") for j in (0, 1))
    for name in ("demux_margin", "demux2_margin", "deser_margin"):
        result[f"{name}_ps"] = min(result[f"{name}_i_ps"], result[f"{name}_q_ps"])
    return result


def deser_margins(vectors, start):
    """Smallest distance from a shift edge to a data transition at the first flip-flop of deser8.

    The branch's deser8 gives the I set's figure from its own nodes. The Q set's converter output
    drives no whole deser8, so its transitions are moved by the branch's median delay from the
    converter output to that flip-flop, through the same data delay chain.
    """
    shift = cmos_edges(vectors, lane.DESER_CLOCK, start, rising=True)
    captured = cmos_both(vectors, lane.DESER_DATA, start)
    branch = cmos_both(vectors, lane.DESER_INPUT["i"], start)
    if captured.size < 2 or branch.size < 2:
        raise measure.MeasurementError("deser8 margin: the branch's data does not toggle")
    after = np.searchsorted(captured, branch)
    inside = after < captured.size
    delay = float(np.median(captured[after[inside]] - branch[inside]))
    q_set = cmos_both(vectors, lane.DESER_INPUT["q"], start) + delay
    return {"deser_margin_i_ps": 1e12 * measure.sampling_margin(shift, captured, 8 * lane.PERIOD),
            "deser_margin_q_ps": 1e12 * measure.sampling_margin(shift, q_set, 8 * lane.PERIOD),
            "deser_delay_ps": delay * 1e12}


def headroom(vectors, start, devices):
    """Worst collector-base forward bias and least tail Vce of each block after start, in mV."""
    window = vectors["time"] > start
    settled = {key: value[window] for key, value in vectors.items()}
    result = {}
    for block, found in devices.items():
        (forward, _), (tail, _) = slicer_measure.headroom(settled, found, bias=lane.HEADROOM[block][1])
        result[f"vbc_fwd_{block}_mv"] = forward * 1e3
        result[f"tail_vce_{block}_mv"] = tail * 1e3
    return result


def current(vectors, name, rail):
    for key in (f"i(vi_{name}_{rail})", f"vi_{name}_{rail}#branch"):
        if key in vectors:
            return vectors[key]
    raise measure.MeasurementError(f"energy: no current for block {name} on {rail}")


def energy(vectors, start, stop, supplies):
    """Energy per bit of the slice, each block's mean supply current times its count in the slice,
    and the share of each ammeter's group in pJ/bit."""
    t = vectors["time"]
    rails = {"vcc": vectors["v(vcc_die)"] - vectors["v(vss_die)"], "vdd": vectors["v(vdd_die)"] - vectors["v(vss_die)"]}
    blocks, shares = [], {}
    for name, rail, count in supplies:
        amps = measure.mean_current(t, current(vectors, name, rail), start, stop, name)
        volts = measure.mean_current(t, rails[rail], start, stop, rail)
        # A CMOS-level input of a CML cell draws only leakage, which can come out a few nA negative
        amps = max(amps, 0.0) if abs(amps) < 1e-6 else amps
        blocks.append((f"{name} {rail}", count, volts, amps))
        shares[f"energy_{name}_{rail}_pj"] = measure.energy_per_bit([blocks[-1]], 32e9)
    return measure.energy_per_bit(blocks, 32e9), shares


def eye_figures(runs, model, start):
    """Eye figures of the lane over every part's samples, each part given as (symbols, vectors),
    and the model's eyes at the same instants."""
    taken, predicted, phases, moments = [], [], [], []
    for symbols, vectors in runs:
        instants, index = sampling_instants(vectors, symbols, model["latency"], start, model["aperture"])
        taken.append(lane_samples(vectors, symbols, model["latency"], start, model["aperture"]))
        samples, phase = model_samples(model, symbols, instants, index)
        predicted.append(samples)
        phases.append(phase)
        moments.append((instants, index))
    samples, levels = map(np.concatenate, zip(*taken))
    heights = measure.eye_heights(samples, levels)
    modelled = measure.eye_heights(np.concatenate(predicted), levels)
    phase_error = float(np.mean(np.concatenate(phases))) - model["latency"] - lane.UI / 2
    error, worst = eye_errors(modelled, heights)
    best_offset, best_eye = eye_scan(runs, model["latency"], start, model["aperture"])
    return {
        "eye_low_mv": heights[0] * 1e3, "eye_mid_mv": heights[1] * 1e3, "eye_high_mv": heights[2] * 1e3,
        "eye_min_mv": min(heights) * 1e3,
        "model_eye_low_mv": modelled[0] * 1e3, "model_eye_mid_mv": modelled[1] * 1e3,
        "model_eye_high_mv": modelled[2] * 1e3,
        "eye_error_pct": error, "eye_error_worst_pct": worst, "phase_error_ps": phase_error * 1e12,
        "eye_best_offset_ps": best_offset * 1e12, "eye_best_mv": best_eye * 1e3,
        **timing_margins(model, *map(np.concatenate, zip(*moments))),
    }


def worst_of(figures, name):
    """The worst of one figure over the parts: the largest for a forward bias, a bounce or a tie's
    distance, else the smallest."""
    values = [found[name] for found in figures]
    largest = name.startswith("vbc_fwd") or name == "bounce_mvpp" or name.endswith("skew_ps")
    return max(values) if largest else min(values)


def part_figures(vectors, symbols, part, model, devices, start):
    """Figures of one part of the lane, the signal check first."""
    stop = vectors["time"][-1]
    swing, amps = signal_present(vectors, start, model["h0"])
    (errors4, count4, latency4), (errors2, count2, latency2), (errors_b, count_b, latency_b), ties = \
        compare_lane(vectors, symbols, start, part)
    result = {"slicer_swing_mv": swing * 1e3, "frontend_ma": amps * 1e3,
              "bit_errors_4ghz": errors4, "bit_errors_2ghz": errors2, "bit_errors_branch": errors_b,
              "symbols_compared": count4 // 2, "stream2_bits_compared": count2, "branch_bits_compared": count_b,
              "latency4_symbols": latency4, "latency2_symbols": latency2, "latency_branch_symbols": latency_b,
              "lane_seconds": stop - start, "word_release_margin_ps": 1e12 * word_release_margin(vectors)}
    result.update(ties)
    result.update(margins(vectors, start))
    result["bounce_mvpp"] = 1e3 * measure.peak_to_peak(
        vectors["time"], vectors["v(vcc_die)"] - vectors["v(vss_die)"], start, stop, "vcc")
    result["energy_pj_per_bit"], shares = energy(vectors, start, stop, lane.supplies())
    result.update(shares)
    result.update(headroom(vectors, start, devices))
    return result


# Figures summed over the parts, and figures whose time-weighted mean is taken
SUMMED = ("bit_errors_4ghz", "bit_errors_2ghz", "bit_errors_branch", "symbols_compared", "stream2_bits_compared",
          "branch_bits_compared")


def analyse(runs, model, devices):
    """Every figure of the lane from its parts, each given as (part, symbols sent, vectors): the
    counts summed, the energy as a mean over the compared time, every other figure the worst of
    the parts. Each part's compares, latencies and ties are printed with its number too."""
    start = lane.TX_DELAY + lane.PREAMBLE * lane.UI
    if [part for part, _, _ in runs] != list(lane.PARTS):
        raise measure.MeasurementError("lane: the runs are not the parts of the lane, in order")
    figures = [part_figures(vectors, symbols, part, model, devices, start) for part, symbols, vectors in runs]
    result = {}
    for number, found in enumerate(figures, 1):
        for name in ("bit_errors_4ghz", "bit_errors_2ghz", "bit_errors_branch", "latency4_symbols",
                     "latency2_symbols", "latency_branch_symbols", "tie2_skew_ps", "tie_branch_skew_ps"):
            result[f"{name}_part{number}"] = found[name]
    seconds = np.array([found["lane_seconds"] for found in figures])
    for name in figures[0]:
        if name in SUMMED:
            result[name] = sum(found[name] for found in figures)
        elif name.startswith("energy"):
            result[name] = float(np.dot([found[name] for found in figures], seconds) / seconds.sum())
        elif name not in ("lane_seconds",) and not name.startswith("latency"):
            result[name] = worst_of(figures, name)
    result["bit_errors"] = result["bit_errors_4ghz"] + result["bit_errors_2ghz"] + result["bit_errors_branch"]
    result.update(eye_figures([(symbols, vectors) for _, symbols, vectors in runs], model, start))
    return result
