import json
import logging
import math
import shutil
import sys
from collections import deque
from functools import lru_cache
from pathlib import Path

import numpy as np

from model import link, sources
from model.spice import ROOT

NOISE_RMS = 1.5e-3                  # per sample, volts
LATENCY_WORDS = 3                   # clk250 words from a code change to the words it decides
PERIOD = 127                        # symbols of Gray PRBS-7
WORD_SYMBOLS = 64                   # symbols of one 128-bit deser word
CODE_LIMIT = 63
EYE_MARGIN = 0.25                   # of the eye height, from the threshold to either edge
SLICERS = ("i_low", "i_mid", "i_high", "q_low", "q_mid", "q_high")
STAGES = ("start", "trim", "coarse", "lock", "centring", "done", "failed")   # STATUS[11:8]
FLAGS = ("trim", "coarse", "lock", "centring")                                # STATUS[4:1]
FORMS = (0, 1, 2, 3)


class SummaryError(link.ModelError):
    pass


class SimulationError(RuntimeError):
    pass


# CORNER SUMMARY

def _number(summary, key):
    value = summary[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"model summary: {key} must be a finite number, got {value!r}")
    return float(value)


def check_summary(summary):
    """The corner summary as plain numbers, or a SummaryError naming what is missing or garbled."""
    if not isinstance(summary, dict):
        raise SummaryError("model summary: not a mapping")
    missing = [key for key in ("cursors", "pre", "compression", "h0", "step", "offset") if key not in summary]
    if missing:
        raise SummaryError(f"model summary: no {', '.join(missing)}")

    cursors = summary["cursors"]
    if not isinstance(cursors, (list, tuple, np.ndarray)) or len(cursors) == 0:
        raise SummaryError("model summary: no cursors")
    try:
        cursors = np.asarray(cursors, dtype=float)
    except (TypeError, ValueError):
        raise SummaryError("model summary: cursors are not numbers") from None
    if cursors.ndim != 1 or not np.all(np.isfinite(cursors)):
        raise SummaryError("model summary: cursors must be a list of finite numbers")
    if cursors.size >= PERIOD:
        raise SummaryError(f"model summary: {cursors.size} cursors, more than a PRBS-7 period")

    pre = summary["pre"]
    if isinstance(pre, bool) or not isinstance(pre, int) or not 0 <= pre < cursors.size:
        raise SummaryError(f"model summary: pre must be a cursor index from 0 to {cursors.size - 1}, got {pre!r}")
    if cursors[pre] <= 0:
        raise SummaryError(f"model summary: main cursor {cursors[pre]:.4g} V is not positive")

    compression = summary["compression"]
    if (not isinstance(compression, (list, tuple)) or len(compression) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) and value > 0 for value in compression)):
        raise SummaryError(f"model summary: compression must be two positive numbers, got {compression!r}")

    h0 = _number(summary, "h0")
    step = _number(summary, "step")
    if h0 <= 0:
        raise SummaryError(f"model summary: h0 must be positive, got {h0!r}")
    # A negative step is the DAC's measured direction and is kept as it is
    if step == 0:
        raise SummaryError("model summary: step must not be zero")
    return {"cursors": cursors, "pre": pre, "compression": (float(compression[0]), float(compression[1])),
            "h0": h0, "step": step, "offset": _number(summary, "offset")}


def load_summary(path):
    path = Path(path)
    try:
        summary = json.loads(path.read_text())
    except FileNotFoundError:
        raise SummaryError(f"model summary: {path} does not exist") from None
    except json.JSONDecodeError as error:
        raise SummaryError(f"model summary: {path} is not JSON ({error})") from None
    return check_summary(summary)


def scaled(summary, factor):
    """The same corner with the pulse, and so every level, scaled by factor."""
    summary = check_summary(summary)
    return {**summary, "cursors": summary["cursors"] * factor, "h0": summary["h0"] * factor}


# SYMBOLS AND SAMPLES

def symbol_period(seed=0x7F):
    """One period of the Gray PRBS-7 symbol stream. The stream repeats it from symbol 0 on."""
    return np.array(sources.gray_symbols(sources.prbs7(2 * PERIOD, seed)))


def clean_period(summary, seed=0x7F):
    """Noise-free slicer input of symbols 0 .. 126 of the repeating stream, by superposition."""
    summary = check_summary(summary)
    symbols = symbol_period(seed)
    samples = link.sequence_samples(summary["cursors"], summary["pre"], np.tile(symbols, 3),
                                     summary["compression"])
    return samples[PERIOD:2 * PERIOD], symbols


def threshold(offset, code, step):
    return offset + code * step


def decide(samples, thresholds):
    """Gray decode of each sample against its (low, mid, high) thresholds: MSB and LSB."""
    above = np.asarray(samples)[:, None] > np.asarray(thresholds)
    return above[:, 1], above[:, 0] ^ above[:, 2]


def phase_slicers(symbol):
    """Slicer indices (low, mid, high) that take symbol p of a word: I when p is odd, Q when even."""
    return (0, 1, 2) if symbol % 2 else (3, 4, 5)


# WORD MAP

def _stream(s):
    phase = (s >> 1) & 1            # 0 Q, 1 I
    return s & 1, phase, 2 * (s >> 2) + phase


@lru_cache
def word_map(form):
    """Symbol (relative to the word's first) and bit carried by each bit of rx_word in a form."""
    if form not in FORMS:
        raise ValueError(f"form must be 0 to 3, got {form!r}")
    symbol = np.zeros(128, dtype=int)
    lsb = np.zeros(128, dtype=bool)
    for s in range(16):
        bit, phase, offset = _stream(s)
        for m in range(8):
            symbol[8 * s + m] = 8 * m + offset + (0 if phase else 4 * form)
            lsb[8 * s + m] = bool(bit)
    return symbol, lsb


def pack(msb, lsb, form):
    """rx_word from the MSB and LSB of symbols 0 .. 75 after the word's first symbol."""
    symbol, is_lsb = word_map(form)
    return bits_word(np.where(is_lsb, np.asarray(lsb)[symbol], np.asarray(msb)[symbol]))


def unpack(words, form):
    """Decoded bit stream (MSB, LSB of each symbol in time order) of a run of rx_words, read by a form.

    The Q symbols of a form sit 4 form symbols after their raw position, so the first 12 symbols
    lack their Q bits in every form and are left out.
    """
    if form not in FORMS:
        raise ValueError(f"form must be 0 to 3, got {form!r}")
    raw_symbol, raw_lsb = word_map(0)
    words = list(words)
    raw = np.zeros((len(words) * WORD_SYMBOLS, 2), dtype=np.uint8)
    for n, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << 128:
            raise ValueError(f"rx_word {n} is not a 128-bit value")
        bits = word_bits(word)
        raw[WORD_SYMBOLS * n + raw_symbol, raw_lsb.astype(int)] = bits
    times = np.arange(12, raw.shape[0])
    source = np.where(times % 2, times, times - 4 * form)
    return raw[source].reshape(-1)


def word_bits(word):
    return np.unpackbits(np.frombuffer(word.to_bytes(16, "little"), dtype=np.uint8), bitorder="little")


def bits_word(bits):
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


def prbs_errors(bits):
    """Bits of a decoded stream that break b[k] = b[k-7] ^ b[k-6]."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < 8:
        raise ValueError("too few bits for a PRBS-7 check")
    return int(np.count_nonzero(bits[7:] != bits[:-7] ^ bits[1:-6]))


# LINK MODEL

class Link:
    """Words that the sixteen deserialisers deliver for the codes that the logic sets.

    Symbol k of the stream is sampled at its noise-free value plus Gaussian noise. While the front
    end is in trim, every slicer input sits at trim_offset instead, the offset that the trim path
    shows at the slicer inputs beyond that of operation, plus the noise. Word n carries symbols
    64 n + p, with the Q symbols 4 form later.
    """

    def __init__(self, summary, offsets=None, form=0, seed=1, noise=NOISE_RMS, steps=None, trim_offset=0.0):
        self.summary = check_summary(summary)
        self.step = self.summary["step"]
        self.steps = slicer_steps(self.summary, steps)
        if offsets is None:
            offsets = [self.summary["offset"]] * len(SLICERS)
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (len(SLICERS),) or not np.all(np.isfinite(offsets)):
            raise SummaryError(f"six finite slicer offsets are needed, got {offsets.tolist()!r}")
        self.offsets = offsets
        self.trim_offset = checked_trim_offset(trim_offset)
        self.clean, self.symbols = clean_period(self.summary)
        word_map(form)
        self.form = form
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.count = 0
        self.pending = deque([(np.zeros(len(SLICERS), dtype=int), False)] * LATENCY_WORDS)

        # Symbols of a word and the slicers that take them
        self.positions = np.array([p + (0 if p % 2 else 4 * form) for p in range(WORD_SYMBOLS)])
        self.rows = np.array([phase_slicers(p) for p in range(WORD_SYMBOLS)])

    def samples(self, first, trim):
        index = (first + self.positions) % PERIOD
        signal = np.full(WORD_SYMBOLS, self.trim_offset) if trim else self.clean[index]
        return signal + self.noise * self.random.standard_normal(WORD_SYMBOLS)

    def decide(self, samples, codes):
        thresholds = threshold(self.offsets, np.asarray(codes, dtype=float), self.steps)
        return decide(samples, thresholds[self.rows])

    def word(self, codes, trim):
        """Next rx_word. It is decided by the codes and trim given LATENCY_WORDS calls before."""
        codes = np.asarray(codes, dtype=int)
        if codes.shape != (len(SLICERS),) or np.any(np.abs(codes) > CODE_LIMIT):
            raise ValueError(f"six codes from -63 to 63 are needed, got {codes.tolist()!r}")
        self.pending.append((codes, bool(trim)))
        codes, trim = self.pending.popleft()
        msb, lsb = self.decide(self.samples(WORD_SYMBOLS * self.count, trim), codes)
        self.count += 1
        span = WORD_SYMBOLS + 4 * FORMS[-1]
        word_msb, word_lsb = np.zeros(span, dtype=bool), np.zeros(span, dtype=bool)
        word_msb[self.positions], word_lsb[self.positions] = msb, lsb
        return pack(word_msb, word_lsb, self.form)

    def bit_stream(self, first, count):
        """Bits sent for symbols first .. first + count - 1, MSB first."""
        index = np.arange(first, first + count) % PERIOD
        return np.array(sources.gray_bits(self.symbols[index].tolist()), dtype=np.uint8)


def checked_trim_offset(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"the trim offset must be a finite number of volts, got {value!r}")
    return float(value)


# EYES

LEVEL_PAIRS = ((-3, -1), (-1, 1), (1, 3))


def slicer_eyes(summary):
    """Open eye (lower, upper) in volts that each slicer sees between its two noise-free levels.

    The lower edge is the largest sample of the level below and the upper edge the smallest of
    the level above, over the symbols of the slicer's phase. A closed eye has lower > upper.
    """
    clean, symbols = clean_period(summary)
    index = np.arange(2 * PERIOD)
    eyes = []
    for phase in (1, 0):
        own = index[index % 2 == phase] % PERIOD
        for below, above in LEVEL_PAIRS:
            eyes.append((float(clean[own][symbols[own] == below].max()),
                         float(clean[own][symbols[own] == above].min())))
    return eyes


def dac_reach(offset, step):
    """Lowest and highest threshold that a slicer's DAC reaches."""
    reach = CODE_LIMIT * abs(step)
    return offset - reach, offset + reach


def slicer_steps(summary, steps=None):
    """DAC step of each slicer, the summary's one step where none are given."""
    if steps is None:
        return np.full(len(SLICERS), check_summary(summary)["step"])
    try:
        steps = np.asarray(steps, dtype=float)
    except (TypeError, ValueError):
        raise SummaryError(f"six DAC steps are needed, got {steps!r}") from None
    if steps.shape != (len(SLICERS),) or not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise SummaryError(f"six finite, non-zero DAC steps are needed, got {steps.tolist()!r}")
    return steps


def edge_codes(summary, offsets, steps=None):
    """Codes at the noise-free edges of each slicer's eye, unbounded by the DAC."""
    return [tuple(sorted(((lower - offset) / step, (upper - offset) / step)))
            for (lower, upper), offset, step in zip(slicer_eyes(summary), offsets, slicer_steps(summary, steps))]


def reachable_eyes(summary, offsets, steps=None):
    """Each slicer's eye cut to the thresholds its DAC reaches."""
    eyes = []
    for (lower, upper), offset, step in zip(slicer_eyes(summary), offsets, slicer_steps(summary, steps)):
        bottom, top = dac_reach(offset, step)
        eyes.append((max(lower, bottom), min(upper, top)))
    return eyes


def eye_centres(summary):
    """Centre in volts of each slicer's noise-free eye, uncut by the DAC."""
    return [(lower + upper) / 2 for lower, upper in slicer_eyes(summary)]


def outer_rule(summary):
    """Outer thresholds in volts that centring aims at where the far edge lies beyond the DAC.

    Each lies half the middle eye's height from its eye's inner edge, so its distance from the
    eye centre is half the difference between the two eyes' heights.
    """
    eyes = slicer_eyes(summary)
    thresholds = []
    for phase in (0, 3):
        low, middle, high = eyes[phase:phase + 3]
        half = (middle[1] - middle[0]) / 2
        thresholds += [low[1] - half, None, high[0] + half]
    return thresholds


def eye_margin(eye, value):
    """Distance from a threshold to the nearer edge of an eye, as a fraction of its height.

    Negative outside the eye, and minus infinity for a closed eye.
    """
    lower, upper = eye
    if not (math.isfinite(lower) and math.isfinite(upper) and math.isfinite(value)):
        raise ValueError(f"eye {eye!r} or threshold {value!r} is not finite")
    height = upper - lower
    if height <= 0:
        return -math.inf
    return min(value - lower, upper - value) / height


# SIMULATION

TOP = "pam4rx_logic"
TEST_MODULE = "model.logic_cocotb"
PARAMETERS = "PAM4RX_LOGIC_PARAMETERS"
_runners = {}


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise SimulationError(f"no RTL in {ROOT / 'rtl'}")
    return files


def build(folder, rtl=None, rtl_parameters=None):
    """Icarus build of the RTL (or the files in rtl) in folder, once per folder and Python process.

    rtl_parameters overrides parameters of the top. A folder holds one build, so a second build
    with other overrides needs its own folder.
    """
    folder = Path(folder).resolve()
    rtl_parameters = dict(rtl_parameters or {})
    if folder in _runners:
        runner, built = _runners[folder]
        if built != rtl_parameters:
            raise SimulationError(f"{folder} holds a build with parameters {built}, not {rtl_parameters}")
        return runner
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed ({error})") from None
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)
    folder.mkdir(parents=True, exist_ok=True)

    # The runner skips a build whose output is newer than the sources, whatever the parameters,
    # so a build with overrides is always made again.
    try:
        runner.build(sources=rtl or rtl_sources(), hdl_toplevel=TOP, build_dir=folder, timescale=("1ns", "1ps"),
                     parameters=rtl_parameters, always=bool(rtl_parameters), log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"Icarus build of {TOP} failed, see {folder / 'build.log'} ({error})") from None
    _runners[folder] = (runner, rtl_parameters)
    return runner


def simulate(test, parameters, folder, name, rtl=None, rtl_parameters=None):
    """Run one test of the cocotb module on the built RTL and return the results it wrote."""
    runner = build(folder, rtl, rtl_parameters)
    folder = Path(folder).resolve()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    results = run / "results.json"
    results.unlink(missing_ok=True)
    (run / "parameters.json").write_text(json.dumps({**parameters, "results": str(results)}, indent=1) + "\n")

    # The simulator's Python takes its module path from ours
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    crash = None
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase=test, build_dir=folder, test_dir=run,
                    extra_env={PARAMETERS: str(run / "parameters.json")}, results_xml=str(run / "results.xml"),
                    log_file=run / "sim.log")
    except (SystemExit, RuntimeError) as error:
        crash = error
    if not results.exists():
        raise SimulationError(f"{name}: the simulation wrote no results, see {run / 'sim.log'} ({crash})")
    outcome = json.loads(results.read_text())
    if "error" in outcome:
        raise SimulationError(f"{name}: {outcome['error']} (see {run / 'sim.log'})")
    if crash is not None:
        raise SimulationError(f"{name}: the simulation failed ({crash}), see {run / 'sim.log'}")
    return outcome


def link_parameters(summary, offsets=None, form=0, seed=1, steps=None, trim_offset=0.0):
    summary = check_summary(summary)
    if offsets is None:
        offsets = [summary["offset"]] * len(SLICERS)
    parameters = {"summary": {**summary, "cursors": summary["cursors"].tolist(),
                              "compression": list(summary["compression"])},
                  "offsets": [float(value) for value in offsets], "form": form, "seed": seed}
    if steps is not None:
        parameters["steps"] = slicer_steps(summary, steps).tolist()
    if trim_offset:
        parameters["trim_offset"] = checked_trim_offset(trim_offset)
    return parameters


def train(summary, folder, offsets=None, form=0, seed=1, max_word_clocks=24000, after_done=64, name="train",
          freeze=None, rtl=None, run_out=False, rtl_parameters=None, steps=None, trim_offset=0.0):
    """Train the RTL on the link model until done, a flag or max_word_clocks (clk125 cycles).

    With run_out, a run stopped by a flag goes on to max_word_clocks. Without done,
    train_word_clocks is the simulated length, max_word_clocks with run_out. freeze, if given, is
    a mapping of coarse_word_clocks (into coarse), shift (volts added to every offset) and hold
    (word clocks held frozen). rtl_parameters overrides parameters of the top, in a build folder of its own.
    steps, if given, are the six slicers' DAC steps, and trim_offset is the common slicer input in trim.
    """
    parameters = link_parameters(summary, offsets, form, seed, steps, trim_offset)
    parameters.update({"max_word_clocks": int(max_word_clocks), "after_done": int(after_done),
                       "run_out": bool(run_out)})
    if freeze is not None:
        parameters["freeze"] = dict(freeze)
    results = simulate("training_run", parameters, folder, name, rtl, rtl_parameters)
    if not results["done"]:
        results["train_word_clocks"] = int(results["bench_word_clocks"])
    return results
