import json
import os
import traceback

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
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
                                  parameters["seed"], steps=parameters.get("steps"))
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


async def train_case(harness, settings):
    await harness.start()
    trace, frozen = await harness.train(settings["max_word_clocks"], settings.get("freeze"),
                                        settings["run_out"])
    bench_word_clocks = harness.word_clock
    errors = None
    if harness.done:
        for _ in range(settings["after_done"]):
            await harness.cycle()
        errors = await harness.read_register(ERRORS)
    results = await harness.summary()
    results.update({"errors": errors, "after_done": settings["after_done"], "bench_word_clocks": bench_word_clocks,
                    "train_word_clocks": await harness.read_register(TRAIN_CLOCKS), "freeze": frozen,
                    "trace": trace})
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
    await harness.start(check_outputs=True)
    while harness.word_clock < settings["word_clocks"]:
        await harness.cycle()
    return {"word_clocks": harness.word_clock, "edges_checked": harness.edges_checked,
            "unknown_count": harness.unknown_count, "unknown": harness.unknown}


@cocotb.test()
async def training_run(dut):
    await run(dut, train_case)


@cocotb.test()
async def ctle_register(dut):
    await run(dut, ctle_case)


@cocotb.test()
async def reset_outputs(dut):
    await run(dut, reset_case)
