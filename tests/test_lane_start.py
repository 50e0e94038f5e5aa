import pytest

from model import lane, sources

NODE_FILE = """* Intermediate Transient Solution
* Circuit: pam4rx lane
* Recorded at simulation time: 8e-08
.ic v(vcc_die) = 2.49931
.ic v(xfe.xqp.t) = 11.2034
.ic v(xbias.xqunit.t) = 0.781
.ic v(xdecap.xrc.dt) = 0
.ic v(xs_i_low.master_p) = 2.41
"""


def test_thermal_targets_keep_only_thermal_nodes():
    assert lane.thermal_targets(NODE_FILE) == {"xfe.xqp.t": 11.2034, "xbias.xqunit.t": 0.781}


@pytest.mark.parametrize("line", [".ic v(xfe.xqp.t) 11.2", ".ic v(xfe.xqp.t) = eleven", ".nodeset v(a.t) = 1",
                                  ".ic v(xfe.xqp.t) = -3", ".ic v(xfe.xqp.t) = 400"])
def test_thermal_targets_refuse_a_garbled_or_impossible_line(line):
    with pytest.raises(ValueError):
        lane.thermal_targets(NODE_FILE + line + "\n")


def test_thermal_targets_refuse_a_file_without_thermal_nodes():
    with pytest.raises(ValueError):
        lane.thermal_targets(".ic v(vcc_die) = 2.5\n")
    with pytest.raises(ValueError):
        lane.thermal_targets("")


def test_thermal_clamps_pull_each_node_towards_its_own_target():
    text = lane.thermal_clamps({"xfe.xqp.t": 11.2034, "xbias.xqunit.t": 0.781})
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0] == "bwarm0 0 xbias.xqunit.t i = 1 * (0.781 - v(xbias.xqunit.t)) * (time < {thermal_release})"
    assert lines[1] == "bwarm1 0 xfe.xqp.t i = 1 * (11.2034 - v(xfe.xqp.t)) * (time < {thermal_release})"


def test_thermal_clamps_refuse_a_garbled_node():
    with pytest.raises(ValueError):
        lane.thermal_clamps({"xfe.xqp.t) = 3 ; v(a": 1.0})


def test_static_transmitter_holds_zero_on_both_sides():
    text = sources.static_sources("tx")
    assert "vtxp tx_sourcep 0 pwl(0 0)" in text
    assert "vtxn tx_sourcen 0 pwl(0 0)" in text
