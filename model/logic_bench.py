import json
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import training
from model.spice import ROOT

CASES = ROOT / "tests" / "cases"
TRAIN_LIMIT = 20000                 # word clocks, the specification's
AFTER_DONE = 64
RESET_WORD_CLOCKS = 2000
FREEZE = {"coarse_word_clocks": 600, "shift": 10e-3, "hold": 3000}     # hold beyond the coarse time-out's slack
BEYOND_TRIM = 0.3                   # volts on i_high
EYE_SCALE = 1.3
EDGE_DOUBT = 2                      # codes either side of a DAC end code
HELD_CHECKS = 16                    # output checks while reset holds the clocks
RETRAIN = {"ctle_code": 5, "centring_word_clocks": 200, "frozen_word_clocks": 64}
TRAIN_CLOCKS_SLACK = 4              # word clocks between TRAIN_CLOCKS and the bench's own count
SMALL_EYE_SCALE = 0.85
SHORT_TIMEOUTS = {"trim": 800, "coarse": 1400, "lock": 80, "centring": 1000}     # word clocks
STOP_DELAY = (0, 3)                 # word clocks from a time-out to stage 6 on STATUS
CENTRE_LIMIT = 5e-3                 # volts from an outer threshold to its uncut eye's centre
HIGH_OFFSET = -30e-3                # volts on i_high, beyond the model's offset budget
SLICER_STEPS = (4.31e-3, 4.82e-3)   # volts per code on the mid and high slicers of both phases
OUTER = ("i_low", "i_high", "q_low", "q_high")
# Common slicer input in trim beyond that of operation. It must stay at or above both the largest
# difference and four sigma of the trim bench's mismatch samples, which rows trim_difference and
# trim_difference_sigma hold.
TRIM_OFFSET = 0.035                 # volts


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    return Path(path) if path else ROOT / "build" / "work" / "logic"


def seeded_offsets(seed, spread=40e-3):
    return np.random.default_rng(seed).uniform(-spread, spread, len(training.SLICERS)).tolist()


# CHECKS

def centring_flag(summary, offsets, steps=None):
    """Whether centring must flag an eye edge beyond the DAC: True, False, or None within
    EDGE_DOUBT codes of the end code, where noise decides."""
    furthest = max(max(-lower, upper) for lower, upper in training.edge_codes(summary, offsets, steps))
    if furthest > training.CODE_LIMIT + EDGE_DOUBT:
        return True
    if furthest < training.CODE_LIMIT - EDGE_DOUBT:
        return False
    return None


def training_failures(result, summary, form):
    """Reasons why a training run that should succeed did not, or why its result cannot be judged.

    The centring flag is expected exactly where the model puts an eye edge beyond the DAC. Each
    threshold is held to the middle half of its whole eye, not the part that the DAC reaches,
    because centring aims at the whole eye's centre and stops at the end code short of it.
    """
    try:
        reasons = []
        offsets = result["offsets"]
        steps = result.get("steps")
        if result["done"] != 1:
            reasons.append(f"done low, stage {result['stage']}")
        flags = result["flags"]
        expected = centring_flag(summary, offsets, steps)
        if [flag for flag in flags if flag != "centring"]:
            reasons.append(f"flags {','.join(flags)}")
        elif expected is not None and ("centring" in flags) != expected:
            reasons.append("centring flag " + ("missing, an eye edge lies beyond the DAC" if expected
                                               else "raised, every eye edge lies inside the DAC"))
        if result["locked"] != 1:
            reasons.append("not locked")
        if result["form"] != form:
            reasons.append(f"form {result['form']} found, {form} fed")
        if result["register_codes"] != result["codes"]:
            reasons.append(f"code registers {result['register_codes']} differ from the ports {result['codes']}")
        if result["errors"] is None or result["errors"] != 0:
            reasons.append(f"{result['errors']} errors in {result['after_done']} word clocks after done")
        if not 0 < result["train_word_clocks"] <= TRAIN_LIMIT:
            reasons.append(f"training took {result['train_word_clocks']} word clocks")
        eyes = training.slicer_eyes(summary)
        if len(result["thresholds"]) != len(eyes):
            reasons.append("thresholds missing")
        for name, eye, value in zip(training.SLICERS, eyes, result["thresholds"]):
            margin = training.eye_margin(eye, value)
            if margin < training.EYE_MARGIN:
                reasons.append(f"{name} threshold {value * 1e3:.1f} mV has {margin:.2f} of its eye "
                               f"({eye[0] * 1e3:.1f} to {eye[1] * 1e3:.1f} mV)")
        return reasons
    except (KeyError, TypeError, ValueError) as error:
        return [f"result garbled ({type(error).__name__}: {error})"]


def centre_failures(result, summary, slicers=OUTER, limit=CENTRE_LIMIT):
    """Reasons why a slicer's threshold lies more than limit from the centre of its uncut eye."""
    try:
        reasons = []
        centres = training.eye_centres(summary)
        if len(result["thresholds"]) != len(centres):
            return ["thresholds missing"]
        for name in slicers:
            index = training.SLICERS.index(name)
            value = result["thresholds"][index]
            if not abs(value - centres[index]) <= limit:
                reasons.append(f"{name} threshold {value * 1e3:.1f} mV is {(value - centres[index]) * 1e3:+.1f} mV "
                               f"from its eye centre")
        return reasons
    except (KeyError, TypeError, ValueError) as error:
        return [f"result garbled ({type(error).__name__}: {error})"]


def stopped_failures(result, flag):
    """Reasons why a run that should stop on one flag did not."""
    try:
        reasons = []
        if result["flags"] != [flag]:
            reasons.append(f"flags {result['flags']}, expected {flag}")
        if result["done"] != 0:
            reasons.append("done high")
        if result["stage"] != "failed":
            reasons.append(f"stage {result['stage']}")
        return reasons
    except (KeyError, TypeError) as error:
        return [f"result garbled ({type(error).__name__}: {error})"]


def timeout_failures(result, flag, timeout):
    """Reasons why a run with a short time-out in the stage of that flag did not stop there, on
    that flag alone.

    The stage must be the last one seen before stage 6, and STATUS must show stage 6 as the
    time-out runs out, counted from the clock at which it first showed the stage.
    """
    try:
        reasons = stopped_failures(result, flag)
        stage = training.STAGES.index(flag)
        failed = training.STAGES.index("failed")
        seen = [entry[1] for entry in result["stages"]]
        if seen[-2:] != [stage, failed]:
            names = [training.STAGES[number] if 0 <= number < len(training.STAGES) else str(number)
                     for number in seen]
            reasons.append(f"stages {' '.join(names)}, expected {flag} then failed")
        else:
            entered = result["stages"][-2][0]
            stopped = result["stages"][-1][0]
            late = stopped - entered - timeout
            if not STOP_DELAY[0] <= late <= STOP_DELAY[1]:
                reasons.append(f"stopped {stopped - entered} word clocks into {flag}, time-out {timeout}")
        return reasons
    except (KeyError, TypeError, ValueError, IndexError) as error:
        return [f"result garbled ({type(error).__name__}: {error})"]


def freeze_failures(result):
    frozen = result.get("freeze")
    if not frozen:
        return ["freeze never set (coarse not reached)"]
    reasons = []
    if frozen["moves"]:
        reasons.append(f"codes moved {frozen['moves']} times while frozen")
    if frozen["stage"] != 2 or frozen["stage_after"] != 2:
        reasons.append(f"stage {frozen['stage']} to {frozen['stage_after']} while frozen")
    return reasons


def ctle_failures(result):
    rows = result.get("rows") or []
    if len(rows) != 9:
        return [f"{len(rows)} rows, 9 expected"]
    reasons = []
    if rows[0]["control"] != 2 << 1 or rows[0]["port"] != 2:
        reasons.append(f"reset value control {rows[0]['control']}, port {rows[0]['port']}")
    for row in rows[1:]:
        if row["control"] != row["written"] << 1 or row["port"] != row["written"]:
            reasons.append(f"code {row['written']}: control {row['control']}, port {row['port']}")
    return reasons


def reset_failures(result, word_clocks):
    reasons = []
    if result["word_clocks"] < word_clocks or result["edges_checked"] < 4 * word_clocks:
        reasons.append(f"{result['edges_checked']} edges over {result['word_clocks']} word clocks checked")
    if result.get("held_checks", 0) < HELD_CHECKS:
        reasons.append(f"{result.get('held_checks', 0)} checks while reset held the clocks, {HELD_CHECKS} expected")
    if result["unknown_count"]:
        first = result["unknown"][0]
        when = f"{first['ns']} ns into reset" if "ns" in first else f"word clock {first['word_clock']}"
        reasons.append(f"{result['unknown_count']} unknown output values, first {first['port']} = {first['value']} "
                       f"at {when}")
    if result.get("wrong_count"):
        first = result["wrong"][0]
        reasons.append(f"{result['wrong_count']} output values off their reset value in reset, first {first['port']} "
                       f"= {first['value']} ({first['expected']} expected) at {first['ns']} ns")
    return reasons + register_failures(result.get("registers"))


def expected_register(row):
    """What one register read after reset must give, or None when it does."""
    address, value = row["address"], row["value"]
    if value is None:
        return "a known value"
    if address == 0:
        return None if value == 2 << 1 else "CONTROL reset value 4"
    if address == 1:
        stage = value >> 8 & 15
        return None if value & 0xF0FF == 0 and stage <= 1 else "STATUS clear, stage start or trim"
    if 2 <= address <= 7:
        code = value - (1 << 16) if value & 0x8000 else value
        port = row["codes"][address - 2]
        return None if -training.CODE_LIMIT <= code <= training.CODE_LIMIT and code == port else f"code {port} of the port"
    if address == 9:
        return None if 0 < value <= row["word_clock"] else f"1 to {row['word_clock']} word clocks"
    return None if value == 0 else "0"


def register_failures(rows):
    if not rows or sorted(row["address"] for row in rows) != list(range(16)):
        return ["registers 0 to 15 not all read after the release"]
    reasons = []
    for row in rows:
        if row["read_address"] != row["address"]:
            reasons.append(f"register {row['address']} read as {row['read_address']}")
            continue
        expected = expected_register(row)
        if expected is not None:
            value = "unknown" if row["value"] is None else f"0x{row['value']:04x}"
            reasons.append(f"register {row['address']} reads {value}, {expected} expected")
    return reasons


def retrain_failures(result, summary, form):
    """Reasons why a retrain in centring did not keep CONTROL or did not train again from the start."""
    try:
        if not result["reached"]:
            return [f"{RETRAIN['centring_word_clocks']} word clocks of centring not reached, stage {result['stage']}"]
        reasons = []
        control = result["control"]
        before, frozen = result["before"], result["frozen"]
        if before["control"] != control or not before["locked"]:
            reasons.append(f"before the retrain CONTROL read {before['control']} ({control} written), "
                           f"locked {before['locked']}")
        if not before["errors"]:
            reasons.append("no errors counted before the retrain, so their clearing is not shown")
        if frozen["control"] != control | 1 or frozen["ctle_code"] != [control >> 1]:
            reasons.append(f"CONTROL read {frozen['control']} after the retrain ({control | 1} expected), "
                           f"ctle_code {frozen['ctle_code']}")
        if frozen["stages"] != [0] or frozen["codes"] != [[0] * len(training.SLICERS)]:
            reasons.append(f"stages {frozen['stages']} and codes {frozen['codes']} while frozen after the retrain, "
                           "start and 0 expected")
        if frozen["locked"] != [0] or frozen["done"] != [0]:
            reasons.append(f"locked {frozen['locked']}, done {frozen['done']} after the retrain")
        if frozen["errors"] != 0:
            reasons.append(f"ERRORS read {frozen['errors']} after the retrain")
        frozen_clocks = frozen["word_clock"] - result["retrain_word_clock"]
        if abs(frozen["train_clocks"] - frozen_clocks) > TRAIN_CLOCKS_SLACK:
            reasons.append(f"TRAIN_CLOCKS read {frozen['train_clocks']} {frozen_clocks} word clocks after the retrain")
        stages = [stage for _, stage in result["stages_after"]]
        while stages[:1] == [0]:
            stages.pop(0)
        if stages != [1, 2, 3, 4, 5]:
            reasons.append(f"stages {stages} after the retrain, trim to done expected")
        if result["control_after"] != control or result["ctle_codes_after"] != [control >> 1]:
            reasons.append(f"CONTROL read {result['control_after']} at done ({control} expected), "
                           f"ctle_code {result['ctle_codes_after']}")
        if result["done"]:
            expected = result["done_word_clock"] - result["retrain_word_clock"]
            if abs(result["train_word_clocks"] - expected) > TRAIN_CLOCKS_SLACK:
                reasons.append(f"TRAIN_CLOCKS read {result['train_word_clocks']} at done, {expected} word clocks "
                               "after the retrain")
        return reasons + training_failures(result, summary, form)
    except (KeyError, TypeError, ValueError) as error:
        return [f"result garbled ({type(error).__name__}: {error})"]


# CASES

def case_summary(name):
    return training.load_summary(CASES / f"logic_{name}.json")


def run_training(name, work, summary, seed, form, **options):
    offsets = seeded_offsets(seed)
    result = training.train(summary, work, offsets, form, seed=seed, after_done=AFTER_DONE, name=name, **options)
    return result, training_failures(result, summary, form)


def typical(work):
    return run_training("typical", work, case_summary("typical"), 11, 0)[1]


def slow(work):
    return run_training("slow", work, case_summary("slow"), 12, 1)[1]


def form2(work):
    return run_training("form2", work, case_summary("typical"), 13, 2)[1]


def form3(work):
    return run_training("form3", work, case_summary("typical"), 14, 3)[1]


def trim_range(work):
    offsets = seeded_offsets(15)
    offsets[2] = BEYOND_TRIM
    result = training.train(case_summary("typical"), work, offsets, 0, seed=15, name="trim_range")
    reasons = stopped_failures(result, "trim")
    if result["locked"]:
        reasons.append("locked high")
    return reasons


def freeze(work):
    result, reasons = run_training("freeze", work, case_summary("typical"), 16, 0, freeze=FREEZE)
    return freeze_failures(result) + reasons


def ctle_code(work):
    parameters = training.link_parameters(case_summary("typical"), seeded_offsets(17), 0, 17)
    return ctle_failures(training.simulate("ctle_register", parameters, work, "ctle_code"))


def reset(work):
    parameters = training.link_parameters(case_summary("typical"), seeded_offsets(18), 0, 18)
    parameters["word_clocks"] = RESET_WORD_CLOCKS
    return reset_failures(training.simulate("reset_outputs", parameters, work, "reset"), RESET_WORD_CLOCKS)


def dac_range(work):
    summary = training.scaled(case_summary("typical"), EYE_SCALE)
    if not centring_flag(summary, seeded_offsets(19)):
        return ["every eye edge of the scaled pulse lies inside the DAC"]
    return run_training("dac_range", work, summary, 19, 0)[1]


def retrain(work):
    summary = case_summary("typical")
    parameters = training.link_parameters(summary, seeded_offsets(20), 0, 20)
    parameters.update({"max_word_clocks": 24000, "after_done": AFTER_DONE, "run_out": False, "retrain": RETRAIN})
    result = training.simulate("retrain_run", parameters, work, "retrain")
    if result.get("reached") and not result["done"]:
        result["train_word_clocks"] = result["bench_word_clocks"] - result["retrain_word_clock"]
    return retrain_failures(result, summary, 0)


def timeout_run(name, work, flag, summary, seed, form=0):
    """Train a build in which the stage of that flag times out after SHORT_TIMEOUTS[flag] and the
    others keep their defaults. Each build has its own folder beside work."""
    offsets = seeded_offsets(seed)
    result = training.train(summary, work.parent / f"{work.name}_{name}", offsets, form, seed=seed, name=name,
                            rtl_parameters={f"{flag.upper()}_TIMEOUT": SHORT_TIMEOUTS[flag]})
    return timeout_failures(result, flag, SHORT_TIMEOUTS[flag])


def trim_timeout(work):
    return timeout_run("trim_timeout", work, "trim", case_summary("typical"), 20)


def coarse_timeout(work):
    return timeout_run("coarse_timeout", work, "coarse", case_summary("typical"), 21)


def lock_timeout(work):
    return timeout_run("lock_timeout", work, "lock", case_summary("typical"), 22, form=3)


# Every eye edge of this case lies inside the DAC, so a centring flag can only come from the time-out.
def centring_timeout(work):
    summary = training.scaled(case_summary("typical"), SMALL_EYE_SCALE)
    if centring_flag(summary, seeded_offsets(25)) is not False:
        return ["an eye edge of the scaled pulse may lie beyond the DAC"]
    return timeout_run("centring_timeout", work, "centring", summary, 25)


def inside_dac(work):
    summary = training.scaled(case_summary("typical"), SMALL_EYE_SCALE)
    if centring_flag(summary, seeded_offsets(24)) is not False:
        return ["an eye edge of the scaled pulse may lie beyond the DAC"]
    return run_training("inside_dac", work, summary, 24, 0)[1]


def slow_offset(work):
    summary = case_summary("slow")
    offsets = seeded_offsets(20)
    offsets[2] = HIGH_OFFSET
    result = training.train(summary, work, offsets, 1, seed=20, after_done=AFTER_DONE, name="slow_offset")
    return training_failures(result, summary, 1) + centre_failures(result, summary)


def slow_steps(work):
    summary = case_summary("slow")
    steps = [summary["step"], *SLICER_STEPS] * 2
    result = training.train(summary, work, seeded_offsets(41), 0, seed=41, after_done=AFTER_DONE, name="slow_steps",
                            steps=steps)
    return training_failures(result, summary, 0) + centre_failures(result, summary)


def trim_offset_run(name, work, pulse, seed, form, sign):
    summary = case_summary(pulse)
    result = training.train(summary, work, seeded_offsets(seed), form, seed=seed, after_done=AFTER_DONE, name=name,
                            trim_offset=sign * TRIM_OFFSET)
    return training_failures(result, summary, form)


def trim_high(work):
    return trim_offset_run("trim_high", work, "typical", 42, 0, +1)


def trim_low(work):
    return trim_offset_run("trim_low", work, "typical", 43, 0, -1)


def slow_trim_high(work):
    return trim_offset_run("slow_trim_high", work, "slow", 44, 1, +1)


def slow_trim_low(work):
    return trim_offset_run("slow_trim_low", work, "slow", 45, 1, -1)


@dataclass
class Case:
    name: str
    checks: str
    run: object


CASE_LIST = [
    Case("typical", "typical pulse, form 0: done, thresholds inside their eyes, no errors", typical),
    Case("slow", "slow pulse, form 1: as typical", slow),
    Case("form2", "typical pulse, form 2: as typical, form found", form2),
    Case("form3", "typical pulse, form 3: as typical, form found", form3),
    Case("trim_range", "i_high offset 300 mV: trim flag, done and locked low", trim_range),
    Case("freeze", "freeze in coarse, offsets moved by 10 mV: no code moves, then trains", freeze),
    Case("ctle_code", "each CTLE code through CONTROL to the port", ctle_code),
    Case("reset", "clocks held in reset: reset values from 0 ns, no unknown output bit, every register", reset),
    Case("dac_range", "pulse scaled by 1.3: centring flag, done, thresholds inside the DAC's reach", dac_range),
    Case("retrain", "retrain in centring: CONTROL kept, trains from the start to done", retrain),
    Case("trim_timeout", "short trim time-out: trim flag only, stopped in trim at its time-out", trim_timeout),
    Case("coarse_timeout", "short coarse time-out: coarse flag only, stopped in coarse at its time-out",
         coarse_timeout),
    Case("lock_timeout", "short lock time-out, form 3: lock flag only, stopped in lock at its time-out",
         lock_timeout),
    Case("centring_timeout", "short centring time-out, pulse scaled by 0.85: centring flag only, stopped in "
         "centring at its time-out", centring_timeout),
    Case("inside_dac", "pulse scaled by 0.85, every eye edge inside the DAC: done, no flag", inside_dac),
    Case("slow_offset", "slow pulse, i_high offset -30 mV: as slow, outer thresholds within 5 mV of the eye centre",
         slow_offset),
    Case("slow_steps", "slow pulse, steps of 4.31 and 4.82 mV on the mid and high slicers: as slow_offset",
         slow_steps),
    Case("trim_high", "typical pulse, every slicer input TRIM_OFFSET high in trim: as typical", trim_high),
    Case("trim_low", "typical pulse, every slicer input TRIM_OFFSET low in trim: as typical", trim_low),
    Case("slow_trim_high", "slow pulse, form 1, every slicer input TRIM_OFFSET high in trim: as typical",
         slow_trim_high),
    Case("slow_trim_low", "slow pulse, form 1, every slicer input TRIM_OFFSET low in trim: as typical",
         slow_trim_low),
]


# BENCH

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def summary_lines(failures, cases):
    return [f"failures = {failures}", f"cases = {cases}"]


def main(argv):
    names = [case.name for case in CASE_LIST]
    unknown = sorted(set(argv) - set(names))
    if unknown:
        print(f"usage: python3 -m model.logic_bench [case ...], no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    work = folder()
    work.mkdir(parents=True, exist_ok=True)
    failures = crashes = 0
    record = {}
    for case in CASE_LIST:
        if argv and case.name not in argv:
            continue
        start, wall = cpu_seconds(), time.monotonic()
        try:
            reasons = case.run(work / "sim")
        except (training.SimulationError, training.SummaryError, OSError) as error:
            reasons = [f"could not run: {error}"]
            crashes += 1
        failures += bool(reasons)
        print(f"case {case.name}: " + ("FAIL " + "; ".join(reasons) if reasons else "pass"), flush=True)
        record[case.name] = {"reasons": reasons, "cpu_seconds": round(cpu_seconds() - start, 1),
                             "wall_seconds": round(time.monotonic() - wall, 1)}
    (work / "bench.json").write_text(json.dumps(record, indent=1) + "\n")
    for line in summary_lines(failures, len(record)):
        print(line)
    return 1 if crashes else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
