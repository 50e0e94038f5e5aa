import numpy as np

from model import lane, measure, slicer_measure, sources, wordmap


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


def compare_lane(vectors, symbols, start):
    """The three compares of the lane, each through its table of the word map."""
    maps = wordmap.load()
    window = (lane.PREAMBLE, lane.PREAMBLE + lane.WINDOW)

    # Eight 4 GHz streams, each read on a rising edge of its own demux clock
    paired = paired_edges(vectors, lane.DEMUX4_CLOCK, start)
    received4 = {lane.stream4(phase, bit, j): sampled(vectors, lane.stream4(phase, bit, j), paired[phase])
                 for phase, bit in lane.STREAMS for j in (0, 1)}
    result4 = compare(received4, symbols, maps.stream4, 4, latencies(received4, 4, symbols), window, lane.EDGES["stream4"])

    # Sixteen 2 GHz streams, each read on a rising edge of its own set's 2 GHz clock, midway
    # between the changes that follow its falling edges
    paired = paired_edges(vectors, lane.DEMUX2_CLOCK, start)
    received2 = {lane.stream2(phase, bit, j, k): sampled(vectors, lane.stream2(phase, bit, j, k), paired[phase])
                 for phase, bit in lane.STREAMS for j in (0, 1) for k in (0, 1)}
    result2 = compare(received2, symbols, maps.stream2, 8, latencies(received2, 8, symbols), window, lane.EDGES["stream2"])

    # Branch at 250 MHz, read on the falling edge of clk250, halfway through the word
    edges = cmos_edges(vectors, "clk250", start, rising=False)
    vdd = vectors["v(vdd_die)"].mean()
    received_branch = {f"w{bit}": (measure.sample(vectors["time"], vectors[f"v(w{bit})"], edges) > vdd / 2).astype(int)
                       for bit in range(8)}
    result_branch = compare(received_branch, symbols, maps.branch, 64, latencies(received_branch, 64, symbols), window,
                            lane.EDGES["branch"])
    return result4, result2, result_branch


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

def eye(vectors, symbols, latency, start, aperture=0.0, offset=0.0):
    """Eye heights at the slicer inputs, each sampled aperture + offset after a slicer clock crossing.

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
    samples = measure.sample(t, differential(vectors, "d"), instants[keep], "slicer input")
    return measure.eye_heights(samples, np.asarray(symbols)[index[keep]])


def eye_scan(vectors, symbols, latency, start, aperture, span=30e-12, step=1e-12):
    """Smallest eye against the sampling offset from the slicer's own instant: the best offset and its eye."""
    offsets = np.arange(-span, span + step / 2, step)
    smallest = [min(eye(vectors, symbols, latency, start, aperture, offset)) for offset in offsets]
    best = int(np.argmax(smallest))
    return float(offsets[best]), float(smallest[best])


def margins(vectors, start):
    """Smallest distance from a demultiplexer's clock crossing to a transition of its data, for
    each stream set at 4 GHz and 2 GHz, and from the shift clock's rising edge to a transition of
    each set's deserialiser input."""
    t = vectors["time"]

    def both(net):
        signal = differential(vectors, net)
        edges = np.sort(np.concatenate((measure.crossings(t, signal, rising=True),
                                        measure.crossings(t, signal, rising=False))))
        return edges[edges > start]

    result = deser_margins(vectors, start)
    for phase in ("i", "q"):
        result[f"demux_margin_{phase}_ps"] = 1e12 * min(
            measure.sampling_margin(both(lane.DEMUX4_CLOCK[phase]), both(f"{phase}_{bit}"), 2 * lane.PERIOD)
            for bit in ("msb", "lsb"))
        result[f"demux2_margin_{phase}_ps"] = 1e12 * min(
            measure.sampling_margin(both(lane.DEMUX2_CLOCK[phase]), both(lane.stream4(phase, bit, j)), 4 * lane.PERIOD)
            for bit in ("msb", "lsb") for j in (0, 1))
    for name in ("demux_margin", "demux2_margin", "deser_margin"):
        result[f"{name}_ps"] = min(result[f"{name}_i_ps"], result[f"{name}_q_ps"])
    return result


def deser_margins(vectors, start):
    """Smallest distance from a shift edge to a data transition at the first flip-flop of deser8.

    The branch's deser8 gives the I set's figure from its own nodes. The Q set's converter output
    drives no whole deser8, so its transitions are moved by the branch's median delay from the
    converter output to that flip-flop, through the same data delay chain. In form 1 of the word
    map the Q set's outputs change 250 ps later, which gives the form 1 figure.
    """
    def cmos_both(net):
        return np.sort(np.concatenate((cmos_edges(vectors, net, start, rising=True),
                                       cmos_edges(vectors, net, start, rising=False))))

    shift = cmos_edges(vectors, lane.DESER_CLOCK, start, rising=True)
    captured = cmos_both(lane.DESER_DATA)
    branch = cmos_both(lane.DESER_INPUT["i"])
    if captured.size < 2 or branch.size < 2:
        raise measure.MeasurementError("deser8 margin: the branch's data does not toggle")
    after = np.searchsorted(captured, branch)
    inside = after < captured.size
    delay = float(np.median(captured[after[inside]] - branch[inside]))
    q_set = cmos_both(lane.DESER_INPUT["q"]) + delay
    return {"deser_margin_i_ps": 1e12 * measure.sampling_margin(shift, captured, 8 * lane.PERIOD),
            "deser_margin_q_ps": 1e12 * measure.sampling_margin(shift, q_set, 8 * lane.PERIOD),
            "deser_margin_q_form1_ps": 1e12 * measure.sampling_margin(shift, q_set + 2 * lane.PERIOD, 8 * lane.PERIOD),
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


def analyse(vectors, symbols, model, devices):
    """Every figure of the lane run, the signal check first."""
    start = lane.TX_DELAY + lane.PREAMBLE * lane.UI
    stop = vectors["time"][-1]
    swing, amps = signal_present(vectors, start, model["h0"])
    result = {"slicer_swing_mv": swing * 1e3, "frontend_ma": amps * 1e3}

    (errors4, count4, latency4), (errors2, count2, latency2), (errors_b, count_b, latency_b) = \
        compare_lane(vectors, symbols, start)
    heights = eye(vectors, symbols, model["latency"], start, model["aperture"])
    best_offset, best_eye = eye_scan(vectors, symbols, model["latency"], start, model["aperture"])
    lane_eye = min(heights)
    if lane_eye <= 0:
        raise measure.MeasurementError(f"eye: the lane's eye is closed ({lane_eye * 1e3:.1f} mV)")
    model_eye = min(model["prbs_eyes"])
    result.update({
        "eye_low_mv": heights[0] * 1e3, "eye_mid_mv": heights[1] * 1e3, "eye_high_mv": heights[2] * 1e3,
        "eye_min_mv": lane_eye * 1e3, "eye_error_pct": abs(model_eye - lane_eye) / lane_eye * 100,
        "eye_best_offset_ps": best_offset * 1e12, "eye_best_mv": best_eye * 1e3,
    })
    result.update(margins(vectors, start))
    result["bounce_mvpp"] = 1e3 * measure.peak_to_peak(
        vectors["time"], vectors["v(vcc_die)"] - vectors["v(vss_die)"], start, stop, "vcc")
    result["energy_pj_per_bit"], shares = energy(vectors, start, stop, lane.supplies())
    result.update(shares)
    result.update(headroom(vectors, start, devices))
    result.update({
        "bit_errors": errors4 + errors2 + errors_b,
        "bit_errors_4ghz": errors4, "bit_errors_2ghz": errors2, "bit_errors_branch": errors_b,
        "symbols_compared": count4 // 2,
        "stream2_bits_compared": count2,
        "branch_bits_compared": count_b,
        "latency4_symbols": latency4, "latency2_symbols": latency2, "latency_branch_symbols": latency_b,
    })
    return result
