import numpy as np
import pytest

from model import lane, sources

TAU = 14e-9


def heating(final, start=0.0, tau=TAU, ripple=0.0):
    time = np.arange(0.0, lane.START_STOP, 5e-12)
    rise = final + (start - final) * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * 8e9 * time)
    return time, rise


@pytest.mark.parametrize("final, tau", [(11.2, 14e-9), (31.8, 12e-9), (0.8, 16e-9)])
def test_steady_temperature_of_one_exponential(final, tau):
    time, rise = heating(final, tau=tau)
    value, settled = lane.steady_temperature(time, rise)
    assert settled and value == pytest.approx(final, rel=1e-3)


def test_steady_temperature_from_above_and_with_clock_ripple():
    time, rise = heating(5.0, start=12.0)
    assert lane.steady_temperature(time, rise)[0] == pytest.approx(5.0, rel=1e-3)
    time, rise = heating(20.0, ripple=0.3)
    assert lane.steady_temperature(time, rise)[0] == pytest.approx(20.0, rel=2e-3)


def test_steady_temperature_of_a_settled_node_is_its_last_mean():
    time = np.arange(0.0, lane.START_STOP, 5e-12)
    assert lane.steady_temperature(time, np.full(time.size, 3.25)) == (pytest.approx(3.25), True)


def test_steady_temperature_of_a_device_that_barely_heats_is_its_last_mean():
    time = np.arange(0.0, lane.START_STOP, 5e-12)
    rise = 0.012 - 4e5 * time
    assert lane.steady_temperature(time, rise)[0] == pytest.approx(0.012 - 4e5 * 14e-9, abs=2e-4)


def test_steady_temperature_is_not_the_last_value_nor_twice_the_rise():
    time, rise = heating(20.0)
    value = lane.steady_temperature(time, rise)[0]
    assert abs(value - rise[-1]) > 5.0
    assert value < 25.0


def test_steady_temperature_keeps_the_last_mean_of_a_node_still_heating_steadily():
    time = np.arange(0.0, lane.START_STOP, 5e-12)
    value, settled = lane.steady_temperature(time, 0.1e9 * time)
    assert not settled and value == pytest.approx(1.4, rel=1e-3)


def test_steady_temperature_of_a_cooling_latch_is_not_below_ambient():
    time, rise = heating(0.0, start=3.0, tau=3e-9)
    value, settled = lane.steady_temperature(time - 1e-12, rise - 0.002)
    assert value == 0.0


@pytest.mark.parametrize("case", ["short", "nan", "unequal"])
def test_steady_temperature_refuses_a_garbled_or_unsettled_node(case):
    time, rise = heating(10.0)
    if case == "short":
        time, rise = time[time < 8e-9], rise[time < 8e-9]
    elif case == "nan":
        rise[100] = np.nan
    else:
        rise = rise[:-1]
    with pytest.raises(ValueError):
        lane.steady_temperature(time, rise)


def test_thermal_nodes_cover_every_hbt_of_the_deck():
    netlist = """.subckt pair a b vss
xq1 a b e vss npn13G2 Nx=1
xq2 b a e vss npn13G2 Nx=2
xm1 e b vss vss sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt block a vss
xinner a n vss pair
xq3 vss a n vss npn13G2 Nx=1
.ends block
"""
    deck = "x1 p q 0 pair\nx2 p 0 block\nxw1 p 0 cparasitic c=1f\n"
    assert lane.thermal_nodes(netlist, deck) == ["x1.xq1.t", "x1.xq2.t", "x2.xinner.xq1.t", "x2.xinner.xq2.t",
                                                 "x2.xq3.t"]
    with pytest.raises(ValueError):
        lane.thermal_nodes(netlist, "xw1 p 0 cparasitic c=1f\n")


def test_thermal_clamps_pull_each_node_towards_its_own_target():
    text = lane.thermal_clamps({"xfe.xqp.t": 11.2034, "xbias.xqunit.t": 0.781})
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0] == "bwarm0 0 xbias.xqunit.t i = 1 * (0.781 - v(xbias.xqunit.t)) * (time < {start_release})"
    assert lines[1] == "bwarm1 0 xfe.xqp.t i = 1 * (11.2034 - v(xfe.xqp.t)) * (time < {start_release})"


def test_thermal_clamps_refuse_a_garbled_node():
    with pytest.raises(ValueError):
        lane.thermal_clamps({"xfe.xqp.t) = 3 ; v(a": 1.0})


def test_static_transmitter_holds_zero_on_both_sides():
    text = sources.static_sources("tx")
    assert "vtxp tx_sourcep 0 pwl(0 0)" in text
    assert "vtxn tx_sourcen 0 pwl(0 0)" in text
