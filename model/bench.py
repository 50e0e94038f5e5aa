import json
import math
import os
import resource
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from functools import partial
from pathlib import Path
from time import monotonic

import numpy as np

from model import compare, lane, link, measure, slicer_measure, sources, spice, training
from model.spice import ROOT

GRID = 0.25e-12

# BUDGET OF THE BER ESTIMATE
SLICER_NOISE_RMS = 1.0e-3           # slicer's own input noise, assumed
JITTER_RMS = 0.5e-12
JITTER_PP = 5e-12
TRIMMED_OFFSET = 2.5e-3             # worst of 16 latch samples after trim, at slow, CI run of 2692dc3
PLACEMENT = 5e-3                    # trained threshold from its eye centre, as the logic bench holds it
RESIDUAL_OFFSET = TRIMMED_OFFSET + PLACEMENT
SUPPLY_NOISE = 3e-3                 # peak at the slicer input, from at most 7 mVpp of rail bounce


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if path:
        return Path(path)
    return ROOT / "build" / "work" / "bench" / os.environ.get("PAM4RX_CORNER", "typical")


# RUNS SIDE BY SIDE

def workers(tasks):
    """Pool size: one worker a task, and the cores shared among the locked corners, which signoff
    runs side by side, unless PAM4RX_WORKERS sets it."""
    setting = os.environ.get("PAM4RX_WORKERS", "")
    if not setting:
        return max(1, min(tasks, (os.cpu_count() or 1) // len(spice.locked_corners())))
    if not setting.isdigit() or int(setting) < 1:
        raise ValueError(f"PAM4RX_WORKERS must be a positive whole number, got {setting!r}")
    return int(setting)


class Dropped(Exception):
    pass


def side_by_side(tasks):
    """Result of each task by name. A task runs one deck, or one chain of decks, at a time.

    The tasks start in the order given, one a worker. After a failure no further task starts,
    and the first failure in that order is raised once the running ones are done, so no ngspice
    is left behind.
    """
    failed = threading.Event()

    def guarded(task):
        if failed.is_set():
            raise Dropped()
        try:
            return task()
        except BaseException:
            failed.set()
            raise

    pool = ThreadPoolExecutor(max_workers=workers(len(tasks)))
    futures = {name: pool.submit(guarded, task) for name, task in tasks.items()}
    wait(futures.values(), return_when=FIRST_EXCEPTION)
    pool.shutdown(wait=True, cancel_futures=True)
    for name, future in futures.items():
        if future.cancelled() or isinstance(future.exception(), Dropped):
            continue
        if future.exception() is not None:
            error = future.exception()
            error.add_note(f"model stage: run {name}")
            raise error
    return {name: future.result() for name, future in futures.items()}


# FRONT END

STEP_DELAY = 100e-12
STEP_STOP = STEP_DELAY + 2.5e-9     # the ratio of the settled levels holds to 0.02% from 1.5 ns
FIT_RUNS = 3
FIT_SYMBOLS = 56                    # symbols a run
FIT_TAIL = 8                        # unit intervals of the held last level that end each run


def transmitter_run(header, netlist, where, name, codes, stimulus, stop):
    """Differential slicer input and the pad's common mode, on the grid, for one transmitter stimulus."""
    values = {"ctle_code": codes.ctle, "stop": stop}
    run = where / name
    spice.run_deck("step", run, header, netlist, {"stimulus.sp": stimulus, "settings.sp": spice.settings(values)})
    vectors = spice.read_raw(run / "step.raw")
    grid = np.arange(0.0, stop, GRID)
    return grid, np.interp(grid, vectors["time"], vectors["v(dp)"] - vectors["v(dn)"]), float(vectors["v(padp)"][0])


def front_end_runs(header, netlist, where, codes):
    """The front end's transmitter runs by name, the fit runs first: steps to the inner and outer
    level, and the runs of the pulse fit."""
    runs = {}
    stop = STEP_DELAY + (FIT_SYMBOLS + FIT_TAIL) * lane.UI
    for run, symbols in enumerate(sources.fit_sequences(FIT_RUNS, FIT_SYMBOLS)):
        stimulus = sources.transmitter_sources("tx", symbols, delay=STEP_DELAY)
        runs[f"fit{run}"] = partial(transmitter_run, header, netlist, where, f"fit{run}", codes, stimulus, stop)
    for level in (1, 3):
        stimulus = sources.pulse_sources("tx", swing=sources.SWING * level / 3, delay=STEP_DELAY, step=True)
        runs[f"step{level}"] = partial(transmitter_run, header, netlist, where, f"step{level}", codes, stimulus,
                                       STEP_STOP)
    return runs


def front_end(results):
    """Pulse response at the slicer inputs, the CTLE's compression of the outer level and h0, from
    the front end's runs.

    The settled levels of the two steps give the compression. The pulse is fitted to the runs of
    Gray PRBS-9, which carry the CTLE's large transitions as the lane does
    (doc/failures/lane-clock-phase-early.md) but not the lane's own sequence.
    """
    levels = []
    for level in (1, 3):
        grid, response, pad_common_mode = results[f"step{level}"]
        levels.append(response[grid > grid[-1] - 1e-9].mean())
    inner_level, outer_level = levels
    if not (inner_level > 0.02 and outer_level > inner_level):
        raise measure.MeasurementError(f"front end: settled levels {inner_level:.4g} and {outer_level:.4g} V "
                                       "do not rise with the transmitter")
    compression = outer_level / (3 * inner_level)

    runs = [results[f"fit{run}"] for run in range(FIT_RUNS)]
    grid = runs[0][0]
    if any(other.shape != grid.shape for other, _, _ in runs):
        raise measure.MeasurementError("front end: the fit runs are not on one grid")
    sequences = sources.fit_sequences(FIT_RUNS, FIT_SYMBOLS)
    fitted = link.fitted_pulse(grid, [response for _, response, _ in runs], sequences, STEP_DELAY, lane.UI,
                               (compression, 1.0))
    time_grid = np.arange(0.0, STEP_STOP, GRID)
    pulse = np.interp(time_grid, grid, fitted, right=0.0)
    return {"time": time_grid, "pulse": pulse, "h0": outer_level, "compression": compression,
            "pad_common_mode": pad_common_mode}


# NOISE

NOISE_BAND = (1e5, 100e9)           # hertz


def band_noise(frequency, density, band=NOISE_BAND):
    """Rms of a noise density (V/rtHz) over band, by the trapezoid rule on its squares.

    The band must lie inside the frequencies given, and the density be finite and not negative.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if (frequency.ndim != 1 or density.shape != frequency.shape or frequency.size < 2
            or not np.all(np.isfinite(density)) or np.any(density < 0) or not np.all(np.diff(frequency) > 0)):
        raise measure.MeasurementError("noise: the density is missing or garbled")
    if not (0 <= low < high and frequency[0] <= low * (1 + 1e-9) and frequency[-1] >= high * (1 - 1e-9)):
        raise measure.MeasurementError(f"noise: the run does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2.0)))


def front_end_noise(header, netlist, where, codes):
    """Rms noise at the slicer inputs (dp - dn) over NOISE_BAND, from benches/noise.sp.

    The band runs well past the CTLE's peaking near 8 GHz, to where the front end's density has
    fallen to a sixth of its flat value, because a slicer samples every frequency that reaches
    its input, folding it into each decision, and not only the band below the symbol rate.
    """
    run = where / "noise"
    spice.run_deck("noise", run, header, netlist, {"settings.sp": spice.settings({"ctle_code": codes.ctle})})
    vectors = spice.read_raw(run / "noise.raw")
    return band_noise(np.real(vectors["frequency"]), np.abs(vectors["onoise_spectrum"]))


# CLOCK PATH

CLOCK_STOP = 2e-9


# Instances of benches/clock.sp whose headroom is read, with their ports and tail bases
CLOCKED = {
    "slicer": ("slicer", "xs1", ["dp", "dn", "sclkp", "sclkn"] + ["vss_die"] * 7
               + ["t1p", "t1n", "vbt", "vcc_die", "vdd_die", "vss_die"], {"vbt"}),
    "divider": ("div2_cml", "xd4", ["sclkp", "sclkn", "rst", "d4_ip", "d4_in", "d4_qp", "d4_qn",
                                    "vbt", "vcc_die", "vdd_die", "vss_die"], {"xd4.abase", "xd4.bbase"}),
}


def clock_path(header, netlist, where):
    """Delay from the bench clock's rising crossing to the slicer clock's rising crossing at the
    slicers, and the headroom of the slicer and the first divider on that clock."""
    source = lane.clock_delay(0.0)
    generated = {"settings.sp": spice.settings({"clock_delay": source, "stop": CLOCK_STOP})}
    run = where / "clock"
    spice.run_deck("clock", run, header, netlist, generated)
    vectors = spice.read_raw(run / "clock.raw")
    edges = measure.crossings(vectors["time"], vectors["v(sclkp)"] - vectors["v(sclkn)"], rising=True)
    edges = edges[edges > CLOCK_STOP / 2]
    if edges.size < 3:
        raise measure.MeasurementError("clock path: the slicer clock does not toggle")
    figures = {"delay": float(np.median((edges - source) % lane.PERIOD))}

    # Headroom once the divider runs
    window = vectors["time"] > CLOCK_STOP / 2
    settled = {key: value[window] for key, value in vectors.items()}
    for block, (cell, instance, ports, tails) in CLOCKED.items():
        devices = slicer_measure.transistors(netlist, cell, instance, ports)
        (forward, _), (tail, _) = slicer_measure.headroom(settled, devices, bias=tails)
        figures[f"{block}_vbc_fwd"] = forward
        figures[f"{block}_tail_vce"] = tail
    return figures


# SLICER

def slicer_runs(header, netlist, where):
    """The slicer measurement's chains of runs by name, after its levels, which every chain needs.

    Each chain is what slicer_measure.measure runs one after another. Only the offset and the
    end codes depend on each other, since the end codes are searched from code 0's threshold.
    """
    level = slicer_measure.levels(header, netlist, where)

    def codes():
        offset, hysteresis = slicer_measure.offset(header, netlist, where, level)
        return offset, hysteresis, slicer_measure.code_thresholds(header, netlist, where, level, offset)

    runs = {"slicer_codes": codes,
            "slicer_window": partial(slicer_measure.sampling_window, header, netlist, where, level)}
    for code in (slicer_measure.CODE_MAX, -slicer_measure.CODE_MAX):
        runs[f"slicer_swing{code:+d}"] = partial(slicer_measure.largest_swing, header, netlist, where, level, (code,))
    runs["slicer_delay"] = partial(slicer_measure.clock_to_q, header, netlist, where, level)
    return runs


def slicer(results):
    """Figures of one slicer, as slicer_measure.measure gives them with no further codes, from its runs."""
    top = slicer_measure.CODE_MAX
    offset, hysteresis, found = results["slicer_codes"]
    fitted = [code for code in sorted(found) if code != 0]
    step = slicer_measure.step_fit(fitted, [found[code] for code in fitted])
    reach = slicer_measure.dac_range(found[0], found[top], found[-top])
    setup, hold = results["slicer_window"]
    swings = [results[f"slicer_swing{code:+d}"] for code in (top, -top)]
    forward, forward_device = max(swing[0] for swing in swings)
    tail, tail_device = min(swing[1] for swing in swings)
    current = max(swing[2] for swing in swings)
    return slicer_measure.figures(offset, hysteresis, found, step, reach, results["slicer_delay"], (setup, hold),
                                  (forward, forward_device), (tail, tail_device), current)


def stage_runs(header, netlist, where):
    """Every deck of the model stage, side by side, the longest first."""
    slicer_chains = slicer_runs(header, netlist, where / "slicer")
    runs = {**front_end_runs(header, netlist, where, lane.Codes()),
            "clock": partial(clock_path, header, netlist, where), **slicer_chains,
            "noise": partial(front_end_noise, header, netlist, where, lane.Codes())}
    return side_by_side(runs)


# MODEL

def build(front, clock_delay, slicer_figures, symbols, noise_rms):
    """The link model at the centre of the worst eye's timing opening at 1e-12.

    The opening is searched from the instant of the largest vertical eye, which lies on the
    opening's steep side. noise_rms is the total noise at the slicer input.
    """
    time, pulse = front["time"], front["pulse"]
    compression = (front["compression"], 1.0)
    budget = (JITTER_PP, noise_rms, JITTER_RMS, RESIDUAL_OFFSET, SUPPLY_NOISE, compression)
    vertical = link.main_cursor_time(time, pulse, lane.UI, JITTER_PP)
    sample_time, (early, late) = link.opening_centre(time, pulse, vertical, lane.UI, *budget)
    h, pre = link.cursors(time, pulse, sample_time, lane.UI)

    # Peak distortion, outer eyes with the compressed outer level
    worst = list(link.eye_openings(h, pre, compression))
    window = list(link.window_openings(time, pulse, sample_time, lane.UI, JITTER_PP, compression))

    # Same PRBS as the lane, by superposition
    samples = link.sequence_samples(h, pre, symbols, compression)
    compared = slice(lane.PREAMBLE, len(symbols))
    prbs_eyes = measure.eye_heights(samples[compared], np.asarray(symbols)[compared])

    # BER per eye, worst instant of the jitter window
    ber = link.window_ber(time, pulse, sample_time, lane.UI, *budget)

    # Clock phase
    # The slicer decides aperture after its clock crossing, so the crossing goes that much ahead
    # of the sampling instant.
    aperture = slicer_figures["aperture_ps"] * 1e-12
    latency = sample_time - (STEP_DELAY + lane.UI / 2)
    clock_delay_setting = (lane.TX_DELAY + lane.UI / 2 + latency - aperture - clock_delay) % lane.PERIOD

    # Opening from the start of a symbol at the transmitter, as compare.model_samples times the lane
    symbol_time = sample_time - STEP_DELAY
    return {
        "h": h, "pre": pre, "latency": latency, "worst": worst, "window": window, "prbs_eyes": prbs_eyes,
        "ber": ber, "clock_delay": clock_delay_setting, "aperture": aperture,
        "time": time, "pulse": pulse, "sample_time": sample_time, "vertical_time": vertical,
        "opening": (symbol_time + early, symbol_time + late), "noise_rms": noise_rms,
        "pad_common_mode": front["pad_common_mode"], "h0": front["h0"], "compression": front["compression"],
    }


def run_model(header, netlist, where):
    started = monotonic()
    symbols = lane.lane_symbols()
    results = stage_runs(header, netlist, where)
    front = front_end(results)
    report("h0_mv", front["h0"] * 1e3)
    report("ctle_compression", front["compression"])
    slicer_figures = slicer(results)
    for name in ("offset_mv", "step_mv", "range_mv", "clk_to_q_ps", "aperture_ps", "vbc_fwd_mv", "tail_vce_mv"):
        report(f"slicer_{name}", slicer_figures[name])
    clock = results["clock"]
    clock_delay = clock["delay"]
    report("clock_path_ps", clock_delay * 1e12)
    for block in CLOCKED:
        report(f"clock_{block}_vbc_fwd_mv", clock[f"{block}_vbc_fwd"] * 1e3)
        report(f"clock_{block}_tail_vce_mv", clock[f"{block}_tail_vce"] * 1e3)

    measured = results["noise"]
    noise_rms = math.hypot(measured, SLICER_NOISE_RMS)
    report("noise_frontend_mv", measured * 1e3)
    report("noise_slicer_mv", SLICER_NOISE_RMS * 1e3)
    report("noise_total_mv", noise_rms * 1e3)

    model = build(front, clock_delay, slicer_figures, symbols, noise_rms)
    report("sample_time_ps", model["sample_time"] * 1e12)
    report("sample_shift_ps", (model["sample_time"] - model["vertical_time"]) * 1e12)
    symbol_time = model["sample_time"] - STEP_DELAY
    early, late = (edge - symbol_time for edge in model["opening"])
    report("opening_early_ps", early * 1e12)
    report("opening_late_ps", late * 1e12)
    report("opening_width_ps", (late - early) * 1e12)
    report("main_cursor_mv", model["h"][model["pre"]] * 1e3)
    report("isi_sum_mv", float(np.sum(np.abs(np.delete(model["h"], model["pre"])))) * 1e3)
    report("eye_worst_mv", min(model["worst"]) * 1e3)
    report("eye_window_mv", min(model["window"]) * 1e3)
    report("eye_model_mv", min(model["prbs_eyes"]) * 1e3)
    for eye, rate in model["ber"]._asdict().items():
        report(f"ber_{eye}_log10", math.log10(max(rate, 1e-300)))
    report("ber_log10", math.log10(max(model["ber"].worst, 1e-300)))
    report("clock_delay_ps", model["clock_delay"] * 1e12)
    summary = model_summary(model, slicer_figures)
    (where / "model.json").write_text(json.dumps(summary, indent=1) + "\n")

    # Pulse for the bathtub, from time zero on the grid
    pulse = {"step": GRID, "sample_time": model["sample_time"], "noise_rms": noise_rms,
             "compression": [float(front["compression"]), 1.0], "pulse": [float(value) for value in front["pulse"]]}
    (where / "pulse.json").write_text(json.dumps(pulse) + "\n")

    model["codes"] = train(summary, where)
    outer_reach(summary)
    report("model_wall_s", monotonic() - started)
    return model


# TRAINING

# A run that does not reach done goes on to this length, which is above the specification's
# 20,000 word clocks, and prints it as the training time.
TRAIN_LIMIT = 24000


def train(summary, where):
    """Codes that the training logic finds on this corner's model, with every slicer at the
    corner's measured offset."""
    result = training.train(summary, where / "logic", offsets=[summary["offset"]] * len(training.SLICERS),
                            max_word_clocks=TRAIN_LIMIT, run_out=True)
    (where / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    report("train_word_clocks", result["train_word_clocks"])
    report("train_done", int(bool(result["done"])))
    for flag in training.FLAGS:
        report(f"train_flag_{flag}", int(flag in result["flags"]))
    codes = lane.Codes()
    for name, value in zip(training.SLICERS, result["codes"]):
        phase, level = name.split("_")
        codes.slicer[(phase, level)] = int(value)
        report(f"code_{name}", value)
    report("largest_code", max(abs(value) for value in codes.slicer.values()))
    return codes


OUTER = ("i_low", "i_high", "q_low", "q_high")


def outer_reach(summary):
    """Centre and far edge of each outer eye in its slicer's codes, and how many leave the DAC.

    The far edge is the one away from zero, where the eye's errors start. A code beyond
    CODE_LIMIT is out of the DAC's reach.
    """
    edges = training.edge_codes(summary, [summary["offset"]] * len(training.SLICERS))
    beyond = {"centre": 0, "edge": 0}
    for name in OUTER:
        lower, upper = edges[training.SLICERS.index(name)]
        far = lower if name.endswith("low") else upper
        centre = (lower + upper) / 2.0
        report(f"eye_centre_code_{name}", centre)
        report(f"eye_edge_code_{name}", far)
        beyond["centre"] += abs(centre) > training.CODE_LIMIT
        beyond["edge"] += abs(far) > training.CODE_LIMIT
    report("outer_centres_beyond_dac", beyond["centre"])
    report("outer_edges_beyond_dac", beyond["edge"])
    return beyond


def model_summary(model, slicer_figures):
    """The figures that the logic's model takes from this corner, as plain numbers."""
    return {"cursors": [float(value) for value in model["h"]], "pre": int(model["pre"]),
            "compression": [float(model["compression"]), 1.0], "h0": float(model["h0"]),
            "step": slicer_figures["step_mv"] * 1e-3, "offset": slicer_figures["offset_mv"] * 1e-3}


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_lane(header, netlist, where, model):
    start = child_cpu_seconds()
    targets, figures = lane.run_start(header, netlist, where / "start", model["codes"], model["clock_delay"],
                                      model["pad_common_mode"])
    report("start_cpu_s", child_cpu_seconds() - start)
    report("thermal_nodes", len(targets))
    report("thermal_rise_max_k", max(targets.values()))
    report("thermal_split_max_k", figures["split_max_k"])
    report("thermal_balanced_nodes", figures["balanced_nodes"])
    report("thermal_balanced_shift_max_k", figures["balanced_shift_max_k"])
    started = monotonic()
    symbols, parts = lane.run_lane(header, netlist, where / "lane", model["codes"], model["clock_delay"],
                                   model["pad_common_mode"], targets)
    report("lane_wall_s", monotonic() - started)
    for number, (_, seconds, wall) in enumerate(parts, 1):
        report(f"lane_part{number}_cpu_s", seconds)
        report(f"lane_part{number}_wall_s", wall)
    runs = [(part, lane.part_symbols(part, symbols), vectors) for part, (vectors, _, _) in zip(lane.PARTS, parts)]
    bits = sum(2 * len(sent) for _, sent, _ in runs)
    report("lane_cpu_s", sum(seconds for _, seconds, _ in parts))
    report("lane_cpu_s_per_bit", sum(seconds for _, seconds, _ in parts) / bits)
    result = compare.analyse(runs, model, lane.headroom_devices(netlist))
    for name, value in result.items():
        report(name, value)
    return result


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "lane"):
        print("usage: python3 -m model.bench model|lane", file=sys.stderr)
        return 2
    header, netlist, where = spice.header(), spice.netlist(), folder()
    where.mkdir(parents=True, exist_ok=True)
    model = run_model(header, netlist, where)
    report("model_cpu_s", child_cpu_seconds())
    if argv[0] == "lane":
        run_lane(header, netlist, where, model)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
