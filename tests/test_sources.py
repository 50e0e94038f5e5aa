import math
from collections import Counter

import numpy as np
import pytest

from model import sources, spice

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
    text = sources.transmitter("tx", "padp", "padn", SYMBOLS, delay=100e-12)
    centres = [100e-12 + (k + 0.5) * UI for k in range(len(SYMBOLS))]
    control = ["tran 0.5p 600p", "let pad = v(padp) - v(padn)"] + [f"meas tran level{k} find pad at={t:.6g}"
                                    for k, t in enumerate(centres)]
    control += ["meas tran common find v(padp) at=131.25p"]
    lines = [text, "rloadp padp middle 50", "rloadn padn middle 50", "vmiddle middle 0 1.6"]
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

def test_clock_crossings_and_levels():
    late = 0.3e-12
    lines = [sources.clock("early", "ep", "en", delay=30e-12, swing=0.6, common_mode="vdd-0.35"),
             sources.clock("late", "lp", "ln", delay=30e-12 + late, swing=0.6, common_mode=2.15),
             "rep ep 0 1meg", "ren en 0 1meg", "rlp lp 0 1meg", "rln ln 0 1meg"]
    control = ["tran 0.1p 400p 0 0.1p", "let early = v(ep) - v(en)", "let late = v(lp) - v(ln)",
               "meas tran early1 when early=0 rise=1",
               "meas tran early3 when early=0 rise=3",
               "meas tran late1 when late=0 rise=1",
               "meas tran high find early at=60p",
               "meas tran low find early at=125p",
               "meas tran common find v(ep) at=60p"]
    log, _ = simulate("clock", lines, control)
    values = spice.measures(log)
    assert values["early1"] == pytest.approx(30e-12, abs=0.01e-12)
    assert values["early3"] - values["early1"] == pytest.approx(250e-12, abs=0.01e-12)
    assert values["late1"] - values["early1"] == pytest.approx(late, abs=0.01e-12)
    assert values["high"] == pytest.approx(0.3, abs=1e-3)
    assert values["low"] == pytest.approx(-0.3, abs=1e-3)
    assert values["common"] == pytest.approx(2.15 + 0.15, abs=1e-3)


def test_clock_delay_wraps_into_the_period():
    early = sources.clock("clk", "cp", "cn", delay=5e-12, swing=0.6, common_mode=1.45)
    late = sources.clock("clk", "cp", "cn", delay=140e-12, swing=0.6, common_mode=1.45)
    assert "pulse(1.3 1.6 1.2e-10 2e-11 2e-11 4.25e-11 1.25e-10)" in early
    assert "pulse(1.6 1.3 1.2e-10 2e-11 2e-11 4.25e-11 1.25e-10)" in early
    assert "pulse(1.3 1.6 5e-12 2e-11 2e-11 4.25e-11 1.25e-10)" in late


# RAILS

def test_rails_drop_and_impedance():
    text, nets = sources.rails()
    assert nets == ["vcc", "vdd", "vss"]
    assert "{vdd}" in text and "{vcmos}" in text
    lines = [text, "rloadcc vcc vss 25", "rloaddd vdd vss 12"]
    control = ["op", "let vccdie = v(vcc)", "let vssdie = v(vss)", "print vccdie vssdie"]
    log, _ = simulate("rails", lines, control)
    values = spice.measures(log)

    # Known answer: series resistance of each path, pins and wires in parallel
    supply = (0.05 + 0.1) / 6
    ground = (0.05 + 0.1) / 8
    vcc_current = 2.5 / (25 + supply + ground)
    vdd_current = 1.2 / (12 + (0.05 + 0.1) / 2 + ground)
    assert values["vssdie"] == pytest.approx((vcc_current + vdd_current) * ground, rel=0.02)
    assert values["vccdie"] == pytest.approx(2.5 - vcc_current * supply, abs=1e-5)


def test_rails_inductance_at_100mhz():
    text, _ = sources.rails(ground=False)
    lines = [text, "iprobe 0 vcc dc 0 ac 1"]
    control = ["ac lin 1 100meg 100meg", "let impedance = mag(v(vcc))", "print impedance"]
    log, _ = simulate("rails_ac", lines, control)
    magnitude = spice.measures(log)["impedance"]
    omega = 2 * math.pi * 100e6
    expected = abs(complex((0.05 + 0.1) / 6, omega * (0.4e-9 + 0.5e-9) / 6))
    assert magnitude == pytest.approx(expected, rel=0.02)


# GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda: sources.prbs7(10, seed=0),
    lambda: sources.prbs7(10, seed=128),
    lambda: sources.prbs7(-1),
    lambda: sources.prbs7(2.5),
    lambda: sources.gray_symbols([0, 1, 1]),
    lambda: sources.gray_symbols([0, 2]),
    lambda: sources.gray_bits([3, 2]),
    lambda: sources.transmitter_pwl([3, 0, 1]),
    lambda: sources.transmitter_pwl([3, 1], ui=float("nan")),
    lambda: sources.transmitter_pwl([3, 1], edge=70e-12),
    lambda: sources.transmitter_pwl([3, 1], delay=5e-12),
    lambda: sources.clock("c", "p", "n", delay=0, swing=-0.6, common_mode=1.45),
    lambda: sources.clock("c", "p", "n", delay=float("nan"), swing=0.6, common_mode=1.45),
    lambda: sources.clock("c", "p", "n", delay=0, swing=0.6, common_mode="{vdd}"),
    lambda: sources.rails(wires={"vcc": 0}),
    lambda: sources.rails(wires={"vbb": 2}),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
