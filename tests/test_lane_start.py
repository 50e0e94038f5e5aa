import json

import numpy as np
import pytest

from model import lane, spice

CASE = spice.ROOT / "tests" / "cases" / "lane_start_typical.json"


def heating(power, tau, rth=11352.0, start=0.0, stop=lane.START_STOP, step=1e-12):
    """A thermal node Rth parallel Cth driven by power(time), integrated exactly over each step."""
    time = np.arange(0.0, stop + step / 2, step)
    drive = power(time) * rth
    rise = np.empty_like(time)
    rise[0] = start
    decay = np.exp(-step / tau)
    for index in range(1, time.size):
        rise[index] = drive[index - 1] + (rise[index - 1] - drive[index - 1]) * decay
    return time, rise, drive


def clocked(time):
    """1.7 mW switched at 2 GHz with a 25% duty, mean 0.85 mW."""
    return np.where((time * 2e9) % 1.0 < 0.25, 2.55e-3, 0.5667e-3)


# STEADY RISE

@pytest.mark.parametrize("tau", [11.35e-9, 5.2e-9, 4.87e-9])
def test_steady_rise_is_the_mean_power_times_rth(tau):
    time, rise, drive = heating(clocked, tau)
    first, last = lane.START_WINDOW
    window = (time >= first) & (time < last)
    expected = drive[window].mean()
    assert abs(rise[-1] - expected) > 0.1 * expected
    assert lane.steady_rise(time, rise, tau) == pytest.approx(expected, rel=0.01)


def test_steady_rise_of_a_cooling_node_and_of_one_at_rest():
    time, rise, drive = heating(lambda time: np.full(time.size, 0.3e-3), 6e-9, start=25.0)
    assert lane.steady_rise(time, rise, 6e-9) == pytest.approx(0.3e-3 * 11352.0, rel=0.01)
    time, rise, _ = heating(lambda time: np.zeros(time.size), 6e-9, start=0.0)
    assert lane.steady_rise(time, rise, 6e-9) == 0.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_steady_rise_with_a_wrong_time_constant_misses(factor):
    time, rise, drive = heating(clocked, 11.35e-9)
    expected = drive[(time >= 6e-9) & (time < 10e-9)].mean()
    assert abs(lane.steady_rise(time, rise, factor * 11.35e-9) / expected - 1) > 0.05


def test_steady_rise_with_a_swapped_window_edge_misses_or_fails():
    time, rise, drive = heating(clocked, 11.35e-9)
    expected = drive[(time >= 6e-9) & (time < 10e-9)].mean()
    mean = rise[(time >= 6e-9) & (time <= 10e-9)].mean()
    assert abs(mean - 11.35e-9 * (rise[-1] - rise[6000]) / 4e-9 - expected) > 0.05 * expected
    with pytest.raises(ValueError):
        lane.steady_rise(time, rise, 11.35e-9, window=(10e-9, 6e-9))


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "unordered", "tau", "hot", "negative"])
def test_steady_rise_refuses_a_missing_or_garbled_node(case):
    time, rise, _ = heating(clocked, 11.35e-9)
    tau = 11.35e-9
    if case == "short":
        time, rise = time[time < 8e-9], rise[time < 8e-9]
    elif case == "nan":
        rise[7000] = np.nan
    elif case == "unequal":
        rise = rise[:-1]
    elif case == "unordered":
        time = time[::-1].copy()
    elif case == "tau":
        tau = 0.0
    elif case == "hot":
        rise = rise * 100
    else:
        rise = -rise
    with pytest.raises(ValueError):
        lane.steady_rise(time, rise, tau)


def test_time_constant_follows_the_card_and_the_capacitance_floor():
    assert lane.time_constant(1) == pytest.approx(11352e-12, rel=1e-3)
    assert lane.time_constant(2) == pytest.approx(6083e-12, rel=1e-3)
    assert lane.time_constant(3) == pytest.approx(4223.4 * 1.2172e-12, rel=1e-3)
    assert lane.time_constant(10) == pytest.approx(1429.1 * 3.821e-12, rel=1e-3)
    for wrong in (0, 11, "1", True):
        with pytest.raises(ValueError):
            lane.time_constant(wrong)


def test_run_start_refuses_a_node_missing_from_its_raw(monkeypatch, tmp_path):
    netlist = ".subckt pair a b vss\nxq1 a b e vss npn13G2 Nx=1\nxq2 b a e vss npn13G2 Nx=1\n.ends pair\n"
    monkeypatch.setattr(lane, "DECK", tmp_path / "lane.sp")
    (tmp_path / "lane.sp").write_text("x1 p q 0 pair\n")
    monkeypatch.setattr(lane.spice, "run_deck", lambda *args: "")
    time, rise, _ = heating(clocked, 11.35e-9, step=5e-12)
    monkeypatch.setattr(lane.spice, "read_raw", lambda path: {"time": time, "v(x1.xq1.t)": rise})
    with pytest.raises(ValueError, match="x1.xq2.t"):
        lane.run_start("", netlist, tmp_path / "start", lane.Codes(), 0.0, 1.6)


# NX AND PAIRS

def test_thermal_devices_take_nx_from_each_instance():
    netlist = """.subckt buffer a vss slicer=0 units=2
xq1 a a e vss npn13G2 Nx={slicer == 1 ? 10 : 3}
xq2 a a e vss npn13G2 Nx={units}
xq3 a a e vss npn13G2
.ends buffer
.subckt top a vss
xb a vss buffer units=1
.ends top
"""
    deck = "xt p 0 top\nxs p 0 buffer slicer=1\n"
    found = {node: nx for node, _, _, nx, _ in lane.thermal_devices(netlist, deck)}
    assert found == {"xt.xb.xq1.t": 3, "xt.xb.xq2.t": 1, "xt.xb.xq3.t": 1, "xs.xq1.t": 10, "xs.xq2.t": 2,
                     "xs.xq3.t": 1}
    with pytest.raises(ValueError):
        lane.thermal_devices(netlist.replace("{units}", "{size}"), deck)


def test_lane_deck_devices_and_sizes():
    devices = lane.thermal_devices(spice.netlist())
    sizes = {node: nx for node, _, _, nx, _ in devices}
    assert len(sizes) == len(devices) == 962
    assert sizes["xck8.xq7.t"] == 10 and sizes["xcb4q.xq7.t"] == 3
    assert sizes["xd4.xqa8.t"] == 2 and sizes["xd2q.xqa8.t"] == 1
    assert sizes["xm4_i_msb.xmaster0.xqt.t"] == 2 and sizes["xm2_q_lsb_1.xretime1.xqt.t"] == 1
    assert sizes["xs_q_mid.xbit5.xqw.t"] == 2 and sizes["xfe.xqtailn2.t"] == 8


def test_balance_sets_only_balanced_pairs_to_their_mean():
    cells = {"xs_i_mid": "slicer", "xs_i_low": "slicer", "xx_q_msb": "xor_cml", "xx_q_lsb": "xor_cml"}
    targets = {"xs_i_mid.xqoutp.t": 2.4, "xs_i_mid.xqoutn.t": 0.8, "xs_i_low.xqoutp.t": 2.4,
               "xs_i_low.xqoutn.t": 0.8, "xx_q_msb.xq2.t": 1.9, "xx_q_msb.xq4.t": 3.7, "xx_q_msb.xq1.t": 0.0,
               "xx_q_lsb.xq2.t": 3.1, "xx_q_lsb.xq4.t": 1.6}
    for name in ("xqinpa", "xqinna", "xqinpb", "xqinnb", "xqinpc", "xqinnc", "xqtrackpa", "xqtrackna", "xqtrackpb",
                 "xqtracknb", "xqneutmpa", "xqneutmna", "xqneutmpb", "xqneutmnb", "xqlatchpa", "xqlatchna",
                 "xqlatchpb", "xqlatchnb", "xqslavep", "xqslaven", "xqneutp", "xqneutn", "xqslatchp", "xqslatchn"):
        targets[f"xs_i_mid.{name}.t"] = 1.0
    for name in ("xq5", "xq6", "xqfp", "xqfn", "xqsp", "xqsn"):
        targets[f"xx_q_msb.{name}.t"] = 2.0
    result, kept = lane.balance(targets, cells, {})
    assert result["xs_i_mid.xqoutp.t"] == result["xs_i_mid.xqoutn.t"] == pytest.approx(1.6)
    assert result["xx_q_msb.xq2.t"] == result["xx_q_msb.xq4.t"] == pytest.approx(2.8)
    assert kept["xx_q_msb.xq4.t"] == (3.7, pytest.approx(2.8))
    for name in ("xs_i_low.xqoutp.t", "xs_i_low.xqoutn.t", "xx_q_msb.xq1.t", "xx_q_lsb.xq2.t", "xx_q_lsb.xq4.t"):
        assert result[name] == targets[name] and name not in kept
    del targets["xx_q_msb.xq4.t"]
    with pytest.raises(ValueError, match="xx_q_msb.xq4.t"):
        lane.balance(targets, cells, {})


def test_balance_sets_the_front_end_tails_to_their_mean_by_base():
    # Extracted names, as signoff writes them for the interchangeable tails.
    cells = {"xfe": "frontend"}
    targets = {"xfe.xqp.t": 3.0, "xfe.xqn.t": 1.0, "xfe.xqneutralp.t": 0.2, "xfe.xqneutraln.t": 0.4,
               "xfe.x282.t": 2.0, "xfe.x285.t": 1.0, "xfe.x288.t": 2.5, "xfe.x295.t": 0.5, "xfe.xqdummyp.t": 0.1}
    bases = {"xfe.xqp.t": "xp", "xfe.xqn.t": "xn", "xfe.xqneutralp.t": "xp", "xfe.xqneutraln.t": "xn",
             "xfe.x282.t": "vbt", "xfe.x285.t": "vbt", "xfe.x288.t": "vbt",
             "xfe.x295.t": "vbt", "xfe.xqdummyp.t": "dummy_base"}
    result, kept = lane.balance(targets, cells, bases)
    for node in ("xfe.x282.t", "xfe.x285.t", "xfe.x288.t", "xfe.x295.t"):
        assert result[node] == pytest.approx(1.5)
    assert kept["xfe.x288.t"] == (2.5, pytest.approx(1.5))
    assert result["xfe.xqp.t"] == result["xfe.xqn.t"] == pytest.approx(2.0)
    assert result["xfe.xqdummyp.t"] == 0.1 and "xfe.xqdummyp.t" not in kept
    for node in ("xfe.x285.t", "xfe.x288.t", "xfe.x295.t"):
        bases[node] = "dummy_base"
    with pytest.raises(ValueError, match="xfe.vbt"):
        lane.balance(targets, cells, bases)


def test_thermal_devices_give_each_base_as_its_cell_names_it():
    netlist = """.subckt pair a b vss
xq1 a b e vss npn13G2 Nx=2
.ends pair
"""
    found = lane.thermal_devices(netlist, "xp p q 0 pair\n")
    assert [(node, base) for node, _, _, _, base in found] == [("xp.xq1.t", "b")]


def test_split_names_the_worst_pair_in_either_order():
    cells = {"xa": "cml2cmos", "xb": "cml2cmos"}
    targets = {"xa.xqfp.t": 1.0, "xa.xqfn.t": 1.2, "xb.xqfp.t": 3.0, "xb.xqfn.t": 2.5}
    assert lane.split_max(targets, cells) == (pytest.approx(0.5), ("xb.xqfp.t", "xb.xqfn.t"))
    targets = {"xa.xqfp.t": 1.5, "xa.xqfn.t": 0.2, "xb.xqfp.t": 3.0, "xb.xqfn.t": 2.5}
    assert lane.split_max(targets, cells) == (pytest.approx(1.3), ("xa.xqfp.t", "xa.xqfn.t"))
    with pytest.raises(ValueError):
        lane.split_max({"xa.xqfp.t": 1.0}, cells)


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


# TARGETS OF A RUN
# tests/cases/lane_start_typical.json holds the targets of one start run, reduced to the nodes
# that case_nodes selects.

CLOCKS = ["xck8", "xcb4i", "xcb4q", "xcb2i", "xcb2q"]
DIVIDERS = ["xd4", "xd2i", "xd2q"]
SLICERS = [f"xs_{phase}_{level}" for phase in "iq" for level in ("low", "mid", "high")]
DEMUXES = [f"xm4_{phase}_{bit}" for phase in "iq" for bit in ("msb", "lsb")] + \
          [f"xm2_{phase}_{bit}_{j}" for phase in "iq" for bit in ("msb", "lsb") for j in "01"]
LATCHES = ["xmaster0", "xslave0", "xretime0", "xmaster1", "xretime1"]
DIVIDER_PAIRS = [(f"xq{half}{first}", f"xq{half}{first + 1}") for half in "ab" for first in (1, 3, 5)]
DIVIDER_FOLLOWERS = [(f"xqo{first}", f"xqo{first + 1}") for first in (1, 3, 5, 7)]
SLICER_DATA = [("xqinpa", "xqinna"), ("xqlatchpa", "xqlatchna"), ("xqoutp", "xqoutn")]
XOR_DEVICES = ["xq1", "xq2", "xq3", "xq4", "xq5", "xq6", "xqfp", "xqfn", "xqsp", "xqsn"]


def node(*parts):
    return ".".join(parts) + ".t"


def case_nodes():
    """Nodes of every group the run's test checks."""
    nodes = [node(xor, device) for xor in ("xx_i_msb", "xx_q_msb", "xx_i_lsb", "xx_q_lsb") for device in XOR_DEVICES]
    for divider in DIVIDERS:
        nodes += [node(divider, device) for device in ("xqa8", "xqb8")]
        nodes += [node(divider, device) for pair in DIVIDER_PAIRS + DIVIDER_FOLLOWERS for device in pair]
    nodes += [node(clock, f"xq{device}") for clock in CLOCKS for device in (1, 2, 5, 6, 7, 8)]
    for slicer in SLICERS:
        nodes += [node(slicer, device) for pair in [("xqmtrack", "xqmhold"), ("xqstrack", "xqshold")] + SLICER_DATA
                  for device in pair]
    nodes += [node(demux, latch, device) for demux in DEMUXES for latch in LATCHES for device in ("xqcp", "xqcn")]
    nodes += [node(f"xc2c_{stream}", device) for stream in lane.streams2() for device in ("xqfp", "xqfn")]
    return nodes


@pytest.fixture(scope="module")
def case():
    record = json.loads(CASE.read_text())
    targets = {f"{parent}.{device}.t": value for parent, devices in record["targets"].items()
               for device, value in devices.items()}
    assert set(targets) == set(case_nodes())
    return targets


def split(targets, first, second):
    return abs(targets[first] - targets[second])


def hot_share(targets, first, second):
    return max(targets[first], targets[second]) / (targets[first] + targets[second])


def test_case_nodes_are_thermal_nodes_of_the_deck(case):
    assert set(case) <= set(lane.thermal_nodes(spice.netlist()))


def test_devices_off_in_operation_stay_cold(case):
    # The MSB XOR's b input is held low and each divider's force device is off once released.
    off = [node(xor, device) for xor in ("xx_i_msb", "xx_q_msb") for device in ("xq1", "xq3")]
    off += [node(divider, device) for divider in DIVIDERS for device in ("xqa8", "xqb8")]
    for name in off:
        assert case[name] < 0.02, name
    assert case[node("xx_i_lsb", "xq3")] < 0.02 and case[node("xx_q_lsb", "xq3")] < 0.02


def test_msb_xor_devices_share_the_tail(case):
    for xor in ("xx_i_msb", "xx_q_msb"):
        assert case[node(xor, "xq2")] == case[node(xor, "xq4")]
        assert 2.0 < case[node(xor, "xq2")] < 4.0
    # Balanced from windows of 54% and 34% high decisions, I and Q come out alike.
    assert split(case, node("xx_i_msb", "xq2"), node("xx_q_msb", "xq2")) < 0.05


def test_clock_pairs_and_their_followers_are_equal(case):
    # Measured at most 0.033 K in the clock buffers, dividers and demultiplexers.
    pairs = [(node(clock, f"xq{first}"), node(clock, f"xq{first + 1}")) for clock in CLOCKS for first in (1, 5, 7)]
    pairs += [(node(divider, first), node(divider, second)) for divider in DIVIDERS
              for first, second in DIVIDER_PAIRS + DIVIDER_FOLLOWERS]
    pairs += [(node(demux, latch, "xqcp"), node(demux, latch, "xqcn")) for demux in DEMUXES for latch in LATCHES]
    for first, second in pairs:
        assert split(case, first, second) < 0.05, first
        assert case[first] > 0.3, first


def test_slicer_clock_pairs_are_equal_within_their_collector_levels(case):
    # The track and hold devices sit at different collector voltages, which leaves 0.1 K.
    for slicer in SLICERS:
        for first, second in [("xqmtrack", "xqmhold"), ("xqstrack", "xqshold")]:
            assert split(case, node(slicer, first), node(slicer, second)) < 0.15, slicer
            assert case[node(slicer, first)] > 0.5


def test_data_followers_of_balanced_streams_are_equal(case):
    pairs = [(node(f"xc2c_{stream}", "xqfp"), node(f"xc2c_{stream}", "xqfn")) for stream in lane.streams2()]
    pairs += [(node(xor, first), node(xor, second)) for xor in ("xx_i_msb", "xx_q_msb")
              for first, second in [("xqfp", "xqfn"), ("xqsp", "xqsn"), ("xq5", "xq6")]]
    for first, second in pairs:
        assert case[first] == case[second] and case[first] > 0.5, first


def test_outer_slicers_and_lsb_xors_follow_their_decisions(case):
    # The window's outer decisions are 72 to 82% one way, so the hot half of each pair carries
    # 65 to 90% of the pair's heat, where the middle slicers' halves are equal.
    for slicer in SLICERS:
        for first, second in SLICER_DATA:
            share = hot_share(case, node(slicer, first), node(slicer, second))
            if slicer.endswith("_mid"):
                assert share == 0.5
            else:
                assert 0.65 < share < 0.9, (slicer, first)
    for xor in ("xx_i_lsb", "xx_q_lsb"):
        assert 0.65 < hot_share(case, node(xor, "xq5"), node(xor, "xq6")) < 0.9
        # xq2 conducts for the inner levels (53 to 58% of the window's symbols), xq1 and xq4 for one
        # outer level each (19 to 28%).
        assert case[node(xor, "xq2")] > 1.5 * max(case[node(xor, "xq1")], case[node(xor, "xq4")])
