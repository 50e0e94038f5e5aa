import json
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from model import training

CODE_PORTS = tuple(f"code_{name}" for name in training.SLICERS)
OUTPUTS = ("reg_read_data", "trim", "ctle_code", *CODE_PORTS, "done", "locked")
RESET_WORD_CLOCKS = 4

# The deserialisers load on the rising edge of clk250, so rx_word is unknown from 0.5 ns before
# each rising edge to 1 ns after it, and settled around the falling edge where the gearbox takes it.
UNSETTLED_BEFORE = 0.5
UNSETTLED_AFTER = 1.0

# REGISTERS
CONTROL, STATUS, CODE_FIRST, ERRORS, TRAIN_CLOCKS = 0, 1, 2, 8, 9
STAGES = training.STAGES
FLAGS = training.FLAGS
COARSE, FAILED = 2, 6


UNSETTLED = LogicArray("X" * 128)

# RESET WITH HELD CLOCKS
# div_cmos clears its rings in reset, which holds clk250 and clk125 high. The clocks reach that
# level a little after reset rises, so every output has to be set by reset alone. After release
# clk250 falls first, and clk125 falls with the next clk250 rising edge.
CLOCKS_HIGH_AFTER = 0.5             # ns from reset to both clocks high
HELD_WORD_CLOCKS = 4                # reset length, in clk125 periods
FIRST_FALL_AFTER = 2.0              # ns from the release to the first clk250 falling edge
READ_AFTER_RELEASE = 4              # word clocks before the register port is used
ADDRESSES = 16
RESET_VALUES = {"reg_read_data": 0, "trim": 0, "ctle_code": 2, **{name: 0 for name in CODE_PORTS}, "done": 0,
                "locked": 0}

# RETRAIN
FREEZE_BIT = 1
RETRAIN_BIT = 1 << 4
CENTRING, DONE = 4, 5
SETTLED_AFTER_WRITE = 4             # word clocks for a register write to show in STATUS


class BenchError(RuntimeError):
    pass


def from_sign_magnitude(value):
    # Bit 6 is high for a positive code, as the slicer DAC takes it
    return value & 63 if value & 64 else -(value & 63)


def from_twos_complement(value, bits=16):
    return value - (1 << bits) if value & (1 << (bits - 1)) else value


def status_fields(value):
    return {"done": value & 1, "flags": [flag for k, flag in enumerate(FLAGS) if value >> (k + 1) & 1],
            "locked": value >> 5 & 1, "form": value >> 6 & 3, "stage": value >> 8 & 15}


class Harness:
    """Clocks, reset, the link model in the loop and the register port of pam4rx_logic.

    Every step is one clk125 cycle holding two clk250 words. Outputs are sampled on the falling
    edges of clk250, halfway between the edges where the logic changes them, and the register
    port is driven there too.
    """

    def __init__(self, dut, parameters):
        self.dut = dut
        self.link = training.Link(parameters["summary"], parameters["offsets"], parameters["form"],
                                  parameters["seed"], steps=parameters.get("steps"),
                                  trim_offset=parameters.get("trim_offset", 0.0))
        self.codes = [0] * len(CODE_PORTS)
        self.trim = 0
        self.done = self.locked = self.ctle_code = 0
        self.code_handles = [getattr(dut, name) for name in CODE_PORTS]
        self.output_handles = [(name, getattr(dut, name)) for name in OUTPUTS]

        # Register port
        self.address = STATUS
        self.write = None
        self.driven = None
        self.read_address = None
        self.read_data = None
        self.status = None
        self.stages = []                # word clock and stage at each change seen on STATUS

        self.released = False
        self.word_clock = 0
        self.checking = False
        self.edges_checked = 0
        self.unknown = []
        self.unknown_count = 0
        self.rising = RisingEdge(dut.clk250)
        self.falling = FallingEdge(dut.clk250)

    # CLOCKS AND RESET

    async def start(self, check_outputs=False):
        dut = self.dut
        dut.reset.value = 1
        dut.rx_word.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        Clock(dut.clk250, 4, unit="ns").start()
        Clock(dut.clk125, 8, unit="ns").start()

        # Both clocks rise at 0 ns, so the clk250 rising edge at 4 ns is the first without a
        # clk125 rising edge beside it; waiting for it from 1 ns leaves no race between the two.
        await Timer(1, unit="ns")
        await self.rising
        for _ in range(RESET_WORD_CLOCKS):
            await self.cycle()
        await self.cycle(release=True, check_outputs=check_outputs)

    async def cycle(self, release=False, check_outputs=False):
        for half in (0, 1):
            await self.rising
            if half == 0 and self.released:
                self.word_clock += 1
            self.check_outputs()
            word = self.link.word(self.codes, self.trim)
            await Timer(UNSETTLED_AFTER, unit="ns")
            self.dut.rx_word.value = word
            if half and release:
                # Reset goes low 1 ns after the clk125 falling edge, clear of every clock edge
                self.dut.reset.value = 0
                self.released = True
                self.checking = check_outputs
            await self.falling
            if int(self.dut.clk125.value) != 1 - half:
                raise BenchError(f"clk125 is {self.dut.clk125.value} at the falling clk250 edge of half {half}")
            self.check_outputs()
            self.sample_outputs()
            if half == 0:
                self.serve_registers()
            await Timer(2 - UNSETTLED_BEFORE, unit="ns")
            self.dut.rx_word.value = UNSETTLED

    def value(self, name, handle):
        value = handle.value
        if value.is_resolvable:
            return int(value)
        if self.released and not self.checking:
            raise BenchError(f"{name} is {value} at word clock {self.word_clock}")
        return 0

    def sample_outputs(self):
        dut = self.dut
        self.codes = [from_sign_magnitude(self.value(name, handle))
                      for name, handle in zip(CODE_PORTS, self.code_handles)]
        self.trim = self.value("trim", dut.trim)
        self.done = self.value("done", dut.done)
        self.locked = self.value("locked", dut.locked)
        self.ctle_code = self.value("ctle_code", dut.ctle_code)

    def serve_registers(self):
        dut = self.dut
        data = dut.reg_read_data.value
        self.read_data = int(data) if data.is_resolvable else None
        self.read_address = self.driven
        if self.read_address == STATUS and self.read_data is not None:
            self.status = status_fields(self.read_data)
            if not self.stages or self.stages[-1][1] != self.status["stage"]:
                self.stages.append([self.word_clock, self.status["stage"]])

        if self.write is not None:
            address, value = self.write
            dut.reg_write.value = 1
            dut.reg_write_data.value = value
            self.write = None
        else:
            address = self.address
            dut.reg_write.value = 0
        dut.reg_address.value = address
        self.driven = address

    def check_outputs(self):
        if not self.checking:
            return
        self.edges_checked += 1
        for name, handle in self.output_handles:
            value = handle.value
            if not value.is_resolvable:
                self.unknown_count += 1
                if len(self.unknown) < 20:
                    self.unknown.append({"word_clock": self.word_clock, "port": name, "value": str(value)})

    # REGISTER PORT

    async def read_register(self, address):
        self.address = address
        await self.cycle()
        await self.cycle()
        self.address = STATUS
        if self.read_address != address or self.read_data is None:
            raise BenchError(f"register {address} read back as {self.read_data!r}")
        return self.read_data

    async def write_register(self, address, value):
        self.write = (address, value & 0xFFFF)
        await self.cycle()
        await self.cycle()

    # TRAINING

    def stage(self):
        return self.status["stage"] if self.status else 0

    async def train(self, max_word_clocks, freeze=None, run_out=False):
        trace = [[0, 0, *self.codes]]
        coarse_clocks = 0
        frozen = None
        while self.word_clock < max_word_clocks:
            await self.cycle()
            if self.codes != trace[-1][2:]:
                trace.append([self.word_clock, self.stage(), *self.codes])
            if self.done or (self.stage() == FAILED and not run_out):
                break
            if freeze is not None and frozen is None and self.stage() == COARSE:
                coarse_clocks += 1
                if coarse_clocks == freeze["coarse_word_clocks"]:
                    frozen = await self.hold(freeze, trace)
        return trace, frozen

    async def hold(self, freeze, trace):
        """Freeze the sequencer, move the slicer offsets and watch the codes, then let it go on."""
        control = await self.read_register(CONTROL)
        await self.write_register(CONTROL, control | 1)
        for _ in range(3):
            await self.cycle()
        held, stage = list(self.codes), self.stage()
        self.link.offsets = self.link.offsets + freeze["shift"]
        moves = 0
        for _ in range(freeze["hold"]):
            await self.cycle()
            if self.codes != held:
                moves += 1
                trace.append([self.word_clock, self.stage(), *self.codes])
                held = list(self.codes)
        stage_after = self.stage()
        await self.write_register(CONTROL, control & ~1)
        return {"word_clock": self.word_clock, "codes": held, "moves": moves, "stage": stage,
                "stage_after": stage_after}

    async def summary(self):
        status = status_fields(await self.read_register(STATUS))
        registers = [from_twos_complement(await self.read_register(CODE_FIRST + k)) for k in range(len(CODE_PORTS))]
        return {"done": self.done, "locked": self.locked, "flags": status["flags"], "form": status["form"],
                "stage": STAGES[status["stage"]] if status["stage"] < len(STAGES) else status["stage"],
                "codes": self.codes, "register_codes": registers,
                "thresholds": [float(value) for value in training.threshold(self.link.offsets, np.array(self.codes),
                                                                            self.link.steps)],
                "offsets": [float(value) for value in self.link.offsets],
                "steps": [float(value) for value in self.link.steps]}


# TESTS

def parameters():
    path = os.environ.get(training.PARAMETERS)
    if not path:
        raise BenchError(f"{training.PARAMETERS} names no parameter file")
    return json.loads(open(path).read())


async def run(dut, body):
    settings = parameters()
    try:
        results = await body(Harness(dut, settings), settings)
    except Exception as error:
        results = {"error": f"{type(error).__name__}: {error}", "traceback": traceback.format_exc()}
        raise
    finally:
        with open(settings["results"], "w") as file:
            json.dump(results, file, indent=1)


async def errors_after_done(harness, word_clocks):
    """ERRORS after word_clocks more clocks, or None where training is not done."""
    if not harness.done:
        return None
    for _ in range(word_clocks):
        await harness.cycle()
    return await harness.read_register(ERRORS)


async def train_case(harness, settings):
    await harness.start()
    trace, frozen = await harness.train(settings["max_word_clocks"], settings.get("freeze"),
                                        settings["run_out"])
    bench_word_clocks = harness.word_clock
    errors = await errors_after_done(harness, settings["after_done"])
    results = await harness.summary()
    results.update({"errors": errors, "after_done": settings["after_done"], "bench_word_clocks": bench_word_clocks,
                    "train_word_clocks": await harness.read_register(TRAIN_CLOCKS), "freeze": frozen,
                    "trace": trace, "stages": harness.stages})
    return results


async def ctle_case(harness, settings):
    await harness.start()
    for _ in range(16):
        await harness.cycle()
    rows = [{"written": None, "control": await harness.read_register(CONTROL), "port": harness.ctle_code}]
    for code in range(8):
        await harness.write_register(CONTROL, code << 1)
        control = await harness.read_register(CONTROL)
        rows.append({"written": code, "control": control, "port": harness.ctle_code})
    return {"rows": rows}


async def reset_case(harness, settings):
    await start_held(harness)
    for _ in range(READ_AFTER_RELEASE):
        await harness.cycle()
    registers = []
    for address in range(ADDRESSES):
        harness.address = address
        await harness.cycle()
        await harness.cycle()
        registers.append({"address": address, "read_address": harness.read_address, "value": harness.read_data,
                          "codes": list(harness.codes), "word_clock": harness.word_clock})
    harness.address = STATUS
    while harness.word_clock < settings["word_clocks"]:
        await harness.cycle()
    return {"word_clocks": harness.word_clock, "edges_checked": harness.edges_checked,
            "held_checks": harness.held_checks, "unknown_count": harness.unknown_count, "unknown": harness.unknown,
            "wrong_count": harness.wrong_count, "wrong": harness.wrong, "registers": registers}


async def start_held(harness):
    """Reset from 0 ns with both clocks held high, then release them as div_cmos does.

    While the clocks are held, every output is checked on a 2 ns grid, against its reset value
    as well. After the release they are checked at every clk250 edge.
    """
    dut = harness.dut
    harness.held_checks = harness.wrong_count = 0
    harness.wrong = []
    dut.reset.value = 1
    dut.rx_word.value = UNSETTLED
    dut.reg_address.value = 0
    dut.reg_write.value = 0
    dut.reg_write_data.value = 0
    harness.checking = True
    await ReadOnly()
    check_held(harness)
    await Timer(CLOCKS_HIGH_AFTER, unit="ns")
    dut.clk250.value = 1
    dut.clk125.value = 1
    await Timer(0.5, unit="ns")
    for _ in range(4 * HELD_WORD_CLOCKS):
        check_held(harness)
        await Timer(2, unit="ns")

    dut.reset.value = 0
    harness.released = True
    await Timer(FIRST_FALL_AFTER, unit="ns")
    Clock(dut.clk250, 4, unit="ns").start(start_high=False)
    await harness.falling
    harness.check_outputs()
    harness.sample_outputs()
    harness.serve_registers()

    # clk125 falls with this rising edge and rises with the next
    await harness.rising
    Clock(dut.clk125, 8, unit="ns").start(start_high=False)
    harness.check_outputs()
    word = harness.link.word(harness.codes, harness.trim)
    await Timer(UNSETTLED_AFTER, unit="ns")
    dut.rx_word.value = word
    await harness.falling
    if int(dut.clk125.value) != 0:
        raise BenchError(f"clk125 is {dut.clk125.value} at the first falling clk250 edge after it started")
    harness.check_outputs()
    harness.sample_outputs()
    await Timer(2 - UNSETTLED_BEFORE, unit="ns")
    dut.rx_word.value = UNSETTLED


def check_held(harness):
    nanoseconds = round(float(get_sim_time(unit="ns")), 3)
    first = len(harness.unknown)
    harness.check_outputs()
    for entry in harness.unknown[first:]:
        entry["ns"] = nanoseconds
    harness.held_checks += 1
    for name, handle in harness.output_handles:
        value = handle.value
        if value.is_resolvable and int(value) != RESET_VALUES[name]:
            harness.wrong_count += 1
            if len(harness.wrong) < 20:
                harness.wrong.append({"ns": nanoseconds, "port": name, "value": int(value),
                                      "expected": RESET_VALUES[name]})


async def retrain_case(harness, settings):
    """Train into centring with a CTLE code of its own, then retrain with freeze set.

    The sequencer must wait in start while frozen, with CONTROL kept and ERRORS, locked and the
    codes cleared, and train from the start to done once freeze is cleared.
    """
    retrain = settings["retrain"]
    control = retrain["ctle_code"] << 1
    await harness.start()
    for _ in range(READ_AFTER_RELEASE):
        await harness.cycle()
    await harness.write_register(CONTROL, control)

    stages = []
    centring_clocks = 0
    while harness.word_clock < settings["max_word_clocks"] and centring_clocks < retrain["centring_word_clocks"]:
        await harness.cycle()
        if harness.done or harness.stage() == FAILED:
            break
        centring_clocks += harness.stage() == CENTRING
    if centring_clocks < retrain["centring_word_clocks"]:
        return {"reached": False, "stage": harness.stage(), "word_clock": harness.word_clock}
    before = {"word_clock": harness.word_clock, "errors": await harness.read_register(ERRORS),
              "control": await harness.read_register(CONTROL), "locked": harness.locked,
              "ctle_code": harness.ctle_code}

    # Retrain with freeze set
    await harness.write_register(CONTROL, control | FREEZE_BIT)
    retrain_clock = harness.word_clock + 2
    await harness.write_register(CONTROL, control | FREEZE_BIT | RETRAIN_BIT)
    for _ in range(SETTLED_AFTER_WRITE):
        await harness.cycle()
    held = {"stages": set(), "codes": set(), "locked": set(), "done": set(), "ctle_code": set()}
    for _ in range(retrain["frozen_word_clocks"]):
        await harness.cycle()
        held["stages"].add(harness.stage())
        held["codes"].add(tuple(harness.codes))
        for name in ("locked", "done", "ctle_code"):
            held[name].add(getattr(harness, name))
    frozen = {name: sorted(values) for name, values in held.items()}
    frozen.update({"control": await harness.read_register(CONTROL), "errors": await harness.read_register(ERRORS),
                   "train_clocks": await harness.read_register(TRAIN_CLOCKS), "word_clock": harness.word_clock})

    # Train from the start
    await harness.write_register(CONTROL, control)
    ctle_codes = set()
    while harness.word_clock < settings["max_word_clocks"]:
        await harness.cycle()
        ctle_codes.add(harness.ctle_code)
        stage = DONE if harness.done else harness.stage()     # STATUS trails the done port
        if not stages or stages[-1][1] != stage:
            stages.append([harness.word_clock, stage])
        if harness.done or harness.stage() == FAILED:
            break
    done_clock = harness.word_clock
    errors = await errors_after_done(harness, settings["after_done"])
    results = await harness.summary()
    results.update({"reached": True, "errors": errors, "after_done": settings["after_done"],
                    "bench_word_clocks": harness.word_clock, "done_word_clock": done_clock,
                    "train_word_clocks": await harness.read_register(TRAIN_CLOCKS),
                    "control_after": await harness.read_register(CONTROL), "control": control,
                    "retrain_word_clock": retrain_clock, "before": before, "frozen": frozen,
                    "stages_after": stages, "ctle_codes_after": sorted(ctle_codes)})
    return results


@cocotb.test()
async def training_run(dut):
    await run(dut, train_case)


@cocotb.test()
async def ctle_register(dut):
    await run(dut, ctle_case)


@cocotb.test()
async def reset_outputs(dut):
    await run(dut, reset_case)


@cocotb.test()
async def retrain_run(dut):
    await run(dut, retrain_case)
