import math
from collections import Counter

import numpy as np
import pytest

from model import lane, sources, spice

WORK = spice.ROOT / "build" / "work" / "channel" / "tests" / "sources"
UI = 62.5e-12


def simulate(name, lines, control):
    deck = "\n".join([f"sources {name}", ".param vdd=2.5 vcmos=1.2", *lines,
                      ".control", *control, ".endc", ".end"]) + "\n"
    folder = WORK / name
    log = spice.run(deck, folder, name)
    return log, folder


# PRBS-7

def test_prbs7_first_bits():
    assert sources.prbs7(14) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert sources.prbs7(14, seed=0x01) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_is_127():
    bits = sources.prbs7(127 * 3)
    assert bits[:127] == bits[127:254] == bits[254:]
    windows = {tuple(bits[i:i + 7]) for i in range(127)}
    assert len(windows) == 127
    assert sum(bits[:127]) == 64


def test_prbs7_recurrence():
    bits = sources.prbs7(200, seed=0x35)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 200))


def test_prbs9_first_bits_and_period():
    assert sources.prbs(9, 20) == [1] * 9 + [0] * 5 + [1] * 4 + [0, 1]
    bits = sources.prbs(9, 511 * 2)
    assert bits[:511] == bits[511:]
    assert len({tuple(bits[i:i + 9]) for i in range(511)}) == 511
    assert sum(bits[:511]) == 256
    assert all(bits[n] == bits[n - 9] ^ bits[n - 5] for n in range(9, 1022))


# FIT SEQUENCE

def test_fit_sequences_are_stretches_of_gray_prbs9():
    runs = sources.fit_sequences(3, 56)
    assert [len(symbols) for symbols in runs] == [56] * 3
    assert sum(runs, []) == sources.gray_symbols(sources.prbs(9, 2 * 3 * 56))
    for symbols in runs:
        assert min(Counter(symbols)[level] for level in (-3, -1, 1, 3)) >= 56 // 8
    assert runs[0] != runs[1] != runs[2]


def test_fit_sequences_share_no_stretch_with_the_lane():
    # Out of sample: no eight symbols in a row of the fit are sent in the lane
    width = 8
    sent = lane.lane_symbols()
    stretches = {tuple(sent[i:i + width]) for i in range(len(sent) - width + 1)}
    for symbols in sources.fit_sequences(3, 56):
        assert not any(tuple(symbols[i:i + width]) in stretches for i in range(len(symbols) - width + 1))
    # the same check finds the lane's own sequence
    assert tuple(sent[40:40 + width]) in stretches


# GRAY CODE

def test_gray_map():
    assert sources.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0]) == [-3, -1, 1, 3]
    assert sources.gray_bits([3, 1, -1, -3]) == [1, 0, 1, 1, 0, 1, 0, 0]


def test_gray_round_trip():
    bits = sources.prbs7(508)
    assert sources.gray_bits(sources.gray_symbols(bits)) == bits


def test_gray_prbs7_level_counts():
    symbols = sources.gray_symbols(sources.prbs7(254))
    counts = Counter(symbols)
    assert len(symbols) == 127
    assert set(counts) == {-3, -1, 1, 3}
    assert sorted(counts.values()) == [31, 32, 32, 32]


# TRANSMITTER

SYMBOLS = [3, -1, 1, -3, 3, 3, -1]
LEVELS = [0.4, -0.4 / 3, 0.4 / 3, -0.4, 0.4, 0.4, -0.4 / 3]


def test_transmitter_levels_at_mid_symbol():
    times, volts = sources.transmitter_pwl(SYMBOLS, delay=100e-12)
    centres = [100e-12 + (k + 0.5) * UI for k in range(len(SYMBOLS))]
    assert np.interp(centres, times, volts) == pytest.approx(LEVELS, abs=1e-6)
    assert np.interp(90e-12 - 1e-15, times, volts) == 0


def test_transmitter_edges_are_20ps():
    times, volts = sources.transmitter_pwl(SYMBOLS, delay=100e-12)
    ramps = [(t1 - t0, v0, v1) for t0, t1, v0, v1 in zip(times, times[1:], volts, volts[1:]) if v0 != v1]
    assert len(ramps) == 6
    assert [width for width, _, _ in ramps] == pytest.approx([20e-12] * 6, abs=1e-16)
    assert ramps[0][1:] == pytest.approx((0.0, 0.4))
    assert ramps[1][1:] == pytest.approx((0.4, -0.4 / 3))


def test_transmitter_into_matched_load():
    text = sources.transmitter_sources("tx", SYMBOLS, delay=100e-12)
    centres = [100e-12 + (k + 0.5) * UI for k in range(len(SYMBOLS))]
    control = ["tran 0.5p 600p", "let pad = v(padp) - v(padn)"] + [f"meas tran level{k} find pad at={t:.6g}"
                                    for k, t in enumerate(centres)]
    control += ["meas tran common find v(padp) at=131.25p"]
    lines = [text, "rtxp tx_sourcep tx_drivep 50", "rtxn tx_sourcen tx_driven 50",
             "ctxp tx_drivep padp 10n", "ctxn tx_driven padn 10n",
             "rloadp padp middle 50", "rloadn padn middle 50", "vmiddle middle 0 1.6"]
    log, _ = simulate("transmitter", lines, control)
    values = spice.measures(log)
    assert [values[f"level{k}"] for k in range(len(SYMBOLS))] == pytest.approx(LEVELS, abs=1e-3)
    assert values["common"] == pytest.approx(1.6 + 0.2, abs=1e-3)


def test_pulse_and_step():
    times, volts = sources.pulse_pwl(delay=100e-12)
    assert np.interp([100e-12 + UI / 2, 100e-12 + 1.5 * UI, 1e-9], times, volts) == pytest.approx([0.4, 0, 0])
    times, volts = sources.pulse_pwl(delay=100e-12, step=True)
    assert np.interp([100e-12 + UI / 2, 1e-9], times, volts) == pytest.approx([0.4, 0.4])
    assert max(t1 - t0 for t0, t1 in zip(times[1:], times[2:])) == pytest.approx(20e-12)


# CLOCK

def test_clock_delay_wraps_into_the_period():
    assert lane.clock_delay(30e-12) == pytest.approx(30e-12)
    assert lane.clock_delay(155e-12) == pytest.approx(30e-12)
    assert lane.clock_delay(-95e-12) == pytest.approx(30e-12)
    assert lane.clock_delay(5e-12) == pytest.approx(130e-12)
    assert lane.clock_delay(10e-12) == pytest.approx(10e-12)


# PACKAGE

PACKAGE = spice.ROOT / "benches" / "package.sp"


def test_package_drop():
    lines = [f".include {PACKAGE}", "xpackage vcc vdd vss package", "rloadcc vcc vss 25", "rloaddd vdd vss 12"]
    control = ["op", "let vccdie = v(vcc)", "let vssdie = v(vss)", "print vccdie vssdie"]
    log, _ = simulate("package", lines, control)
    values = spice.measures(log)

    # Known answer: series resistance of each path, pins and wires in parallel
    supply = (0.05 + 0.1) / 6
    ground = (0.05 + 0.1) / 8
    vcc_current = 2.5 / (25 + supply + ground)
    vdd_current = 1.2 / (12 + (0.05 + 0.1) / 2 + ground)
    assert values["vssdie"] == pytest.approx((vcc_current + vdd_current) * ground, rel=0.02)
    assert values["vccdie"] == pytest.approx(2.5 - vcc_current * supply, abs=1e-5)


def test_package_inductance_at_100mhz():
    lines = [f".include {PACKAGE}", "xpackage vcc vdd 0 package", "iprobe 0 vcc dc 0 ac 1"]
    control = ["ac lin 1 100meg 100meg", "let impedance = mag(v(vcc))", "print impedance"]
    log, _ = simulate("package_ac", lines, control)
    magnitude = spice.measures(log)["impedance"]
    omega = 2 * math.pi * 100e6
    expected = abs(complex((0.05 + 0.1) / 6, omega * (0.4e-9 + 0.5e-9) / 6))
    assert magnitude == pytest.approx(expected, rel=0.02)


def test_package_ramps_from_zero():
    lines = [f".include {PACKAGE}", "xpackage vcc vdd vss package power_up=0.5n",
             "rloadcc vcc vss 25", "rloaddd vdd vss 12"]
    control = ["tran 1p 3n", "meas tran start find v(vcc) at=0", "meas tran half find v(vdd) at=0.25n",
               "meas tran settled find v(vcc) at=3n"]
    log, _ = simulate("package_ramp", lines, control)
    values = spice.measures(log)
    assert values["start"] == pytest.approx(0, abs=1e-6)
    assert values["half"] == pytest.approx(0.6, abs=0.1)
    assert values["settled"] == pytest.approx(2.5, abs=0.02)


# GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda: sources.prbs7(10, seed=0),
    lambda: sources.prbs7(10, seed=128),
    lambda: sources.prbs7(-1),
    lambda: sources.prbs7(2.5),
    lambda: sources.prbs(8, 10),
    lambda: sources.prbs(9, 10, seed=512),
    lambda: sources.fit_sequences(0, 56),
    lambda: sources.fit_sequences(3, 2.5),
    lambda: sources.gray_symbols([0, 1, 1]),
    lambda: sources.gray_symbols([0, 2]),
    lambda: sources.gray_bits([3, 2]),
    lambda: sources.transmitter_pwl([3, 0, 1]),
    lambda: sources.transmitter_pwl([3, 1], ui=float("nan")),
    lambda: sources.transmitter_pwl([3, 1], edge=70e-12),
    lambda: sources.transmitter_pwl([3, 1], delay=5e-12),
    lambda: sources.transmitter_sources("tx", [3, 2]),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
