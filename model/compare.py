import numpy as np

from model import lane, measure, sources, spice, wordmap
from model.bench import report


def bit_of(symbols, bit):
    """MSB or LSB of each Gray-coded symbol."""
    pairs = sources.gray_bits(symbols)
    index = 0 if bit == "msb" else 1
    return np.array(pairs[index::2])


def rising_edges(vectors, clock, after):
    t = vectors["time"]
    edges = measure.crossings(t, vectors[f"v({clock}p)"] - vectors[f"v({clock}n)"], rising=True)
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

def compare(received, symbols, places, period, search):
    """Bits received against the symbols sent, through a word map and one latency for all streams.

    received maps each stream to its bits, one per sampling edge, and places maps each stream to
    (offset, bit): the bit at edge n carries that bit of symbol period * n + offset + latency.
    The latency is the one within search that gives the fewest errors over every stream at once.
    """
    best = None
    for latency in search:
        errors, count = 0, 0
        for stream, bits in received.items():
            offset, bit = places[stream]
            index = period * np.arange(len(bits)) + offset + latency
            keep = (index >= lane.PREAMBLE) & (index < len(symbols))
            if not keep.any():
                continue
            expected = bit_of(symbols, bit)[index[keep]]
            errors += measure.bit_errors(expected, np.asarray(bits)[keep])
            count += int(keep.sum())
        if count and (best is None or errors < best[0]):
            best = (errors, count, latency)
    if best is None:
        raise measure.MeasurementError("compare: no received bit falls inside the compared symbols")
    return best


def run_lane(header, netlist, where, model):
    symbols = lane.lane_symbols()
    stop = lane.stop_time(symbols)
    lines = lane.lane_lines(model["codes"], model["clock_delay"], symbols, model["pad_common_mode"])
    vectors = lane.lane_vectors()
    control = ["save " + " ".join(vectors), f"tran 0.5p {stop:.4g} 0 1p uic", "write lane.raw " + " ".join(vectors)]
    run = where / "lane"
    spice.run(lane.deck("pam4rx lane", header, netlist, lines, control), run, "lane")
    result = analyse(spice.read_raw(run / "lane.raw"), symbols, model)
    for name, value in result.items():
        report(name, value)
    return result


def analyse(vectors, symbols, model):
    start = lane.TX_DELAY + lane.PREAMBLE * lane.UI
    maps = wordmap.load()
    result = {}

    # Eight 4 GHz streams, each read on a rising edge of its own demux clock: the I streams on
    # every edge of their clock after the start, the Q streams on the last edge of theirs
    # before each of those, so that one index n covers both.
    edges_i = rising_edges(vectors, lane.DEMUX4_CLOCK["i"], start)
    edges_q = rising_edges(vectors, lane.DEMUX4_CLOCK["q"], 0.0)
    edges_i = edges_i[edges_i > edges_q[0]]
    paired = {"i": edges_i, "q": np.array([edges_q[edges_q < edge].max() for edge in edges_i])}
    received4, places4 = {}, {}
    for phase, bit in lane.STREAMS:
        edges = paired[phase]
        for j in (0, 1):
            name = lane.stream4(phase, bit, j)
            received4[name] = sampled(vectors, name, edges)
            places4[name] = maps.stream4[name]
    errors4, count4, latency4 = compare(received4, symbols, places4, 4, range(-64, 400))

    # Sixteen 2 GHz streams, read on the falling edge of clk2g. The deserialiser takes their CMOS
    # copies on the rising edge, one converter delay later, so the falling edge lies where the CML
    # outputs themselves are settled.
    edges = cmos_edges(vectors, "clk2g", start, rising=False)
    received2 = {name: sampled(vectors, name, edges) for name in lane.streams2()}
    errors2, count2, latency2 = compare(received2, symbols, maps.stream2, 8, range(-64, 400))

    # Branch at 250 MHz, read on the falling edge of clk250, halfway through the word
    edges = cmos_edges(vectors, "clk250", start, rising=False)
    vdd = vectors["v(vdd_die)"].mean()
    received_branch = {f"w{bit}": (measure.sample(vectors["time"], vectors[f"v(w{bit})"], edges) > vdd / 2).astype(int)
                       for bit in range(8)}
    errors_b, count_b, latency_b = compare(received_branch, symbols, maps.branch, 64, range(-64, 400))

    stop = vectors["time"][-1]
    result.update(eye(vectors, symbols, model, start))
    result.update(margins(vectors, start))
    result["bounce_mvpp"] = 1e3 * measure.peak_to_peak(
        vectors["time"], vectors["v(vcc_die)"] - vectors["v(vss_die)"], start, stop, "vcc")
    result["energy_pj_per_bit"] = energy(vectors, start, stop)

    result["bit_errors"] = errors4 + errors2 + errors_b
    result["symbols_compared"] = count4 // 2
    result["stream2_bits_compared"] = count2
    result["branch_bits_compared"] = count_b
    result["latency4_symbols"] = latency4
    result["latency2_symbols"] = latency2
    result["latency_branch_symbols"] = latency_b
    return result


# EYE, MARGIN, ENERGY

def eye(vectors, symbols, model, start):
    """Eye heights at the slicer inputs, sampled at the slicer clock's crossings in the lane."""
    t = vectors["time"]
    clock = vectors["v(sclkp)"] - vectors["v(sclkn)"]
    instants = np.sort(np.concatenate((measure.crossings(t, clock, rising=True),
                                       measure.crossings(t, clock, rising=False))))
    index = np.round((instants - lane.TX_DELAY - lane.UI / 2 - model["latency"]) / lane.UI).astype(int)
    keep = (instants > start) & (index >= lane.PREAMBLE) & (index < len(symbols))
    samples = measure.sample(t, vectors["v(dp)"] - vectors["v(dn)"], instants[keep], "slicer input")
    heights = measure.eye_heights(samples, np.asarray(symbols)[index[keep]])
    lane_eye = min(heights)
    model_eye = min(model["prbs_eyes"])
    if lane_eye <= 0:
        raise measure.MeasurementError(f"eye: the lane's eye is closed ({lane_eye * 1e3:.1f} mV)")
    return {
        "eye_low_mv": heights[0] * 1e3, "eye_mid_mv": heights[1] * 1e3, "eye_high_mv": heights[2] * 1e3,
        "eye_min_mv": lane_eye * 1e3,
        "eye_error_pct": abs(model_eye - lane_eye) / lane_eye * 100,
    }


def margins(vectors, start):
    """Smallest distance from a demultiplexer's clock crossing to a transition of its data."""
    t = vectors["time"]

    def both(net):
        signal = vectors[f"v({net}p)"] - vectors[f"v({net}n)"]
        edges = np.sort(np.concatenate((measure.crossings(t, signal, rising=True),
                                        measure.crossings(t, signal, rising=False))))
        return edges[edges > start]

    first = min(measure.sampling_margin(both(lane.DEMUX4_CLOCK[phase]), both(f"{phase}_{bit}"), 2 * lane.PERIOD)
                for phase, bit in lane.STREAMS)
    second = min(measure.sampling_margin(both("c2"), both(name), 4 * lane.PERIOD) for name in lane.streams4())
    return {"demux_margin_ps": first * 1e12, "demux2_margin_ps": second * 1e12}


def current(vectors, name, rail):
    for key in (f"i(vi_{name}_{rail})", f"vi_{name}_{rail}#branch"):
        if key in vectors:
            return vectors[key]
    raise measure.MeasurementError(f"energy: no current for block {name} on {rail}")


def energy(vectors, start, stop):
    """Energy per bit from each block's own supply current, the CMOS branch counted sixteen times."""
    t = vectors["time"]
    rails = {"vcc": vectors["v(vcc_die)"] - vectors["v(vss_die)"], "vdd": vectors["v(vdd_die)"] - vectors["v(vss_die)"]}
    blocks = []
    for name, rail, count in lane.SUPPLIES:
        amps = measure.mean_current(t, current(vectors, name, rail), start, stop, name)
        volts = measure.mean_current(t, rails[rail], start, stop, rail)
        # A CMOS-level input of a CML cell draws only leakage, which can come out a few nA negative
        blocks.append((f"{name} {rail}", count, volts, max(amps, 0.0) if abs(amps) < 1e-6 else amps))
    return measure.energy_per_bit(blocks, 32e9)
