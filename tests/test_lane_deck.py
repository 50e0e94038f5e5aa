import re

import pytest

from model import lane, spice

DECK = spice.ROOT / "benches" / "lane.sp"
CLAMP = re.compile(r"^bstart_\w+ 0 xfe\.(\w+) i = -1 \* v\(xfe\.(\w+)\) \* \(time < \{start_release\}\)$")
BLEED = re.compile(r"^xrbleed\w* (\w+) vss ")


def bleed_nodes(netlist):
    """Far plates of the front end's switched capacitors, the nodes that bleed to vss."""
    return {found.group(1) for line in netlist.splitlines() if (found := BLEED.match(line.strip().lower()))}


def start_clamps(text):
    """Front end nodes that the lane deck holds at 0 V until start_release."""
    held = set()
    for line in text.splitlines():
        if not line.startswith("bstart_"):
            continue
        found = CLAMP.match(line)
        if not found or found.group(1) != found.group(2):
            raise ValueError(f"front end start line not understood: {line!r}")
        held.add(found.group(1))
    return held


def test_lane_holds_every_bleeding_plate_of_the_front_end():
    nodes = bleed_nodes((spice.ROOT / "cells" / "frontend.sp").read_text())
    assert nodes == {f"switch{bit}_{side}" for bit in range(3) for side in "pn"}
    assert start_clamps(DECK.read_text()) == nodes


@pytest.mark.parametrize("old, new", [
    ("(time < {start_release})", "(time < 1n)"),
    ("xfe.switch1_n i = -1 * v(xfe.switch1_n)", "xfe.switch1_n i = -1 * v(xfe.switch1_p)"),
    ("i = -1 * v(xfe.switch2_p)", "i = 1 * v(xfe.switch2_p)"),
])
def test_start_clamps_refuse_a_garbled_line(old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(ValueError, match="not understood"):
        start_clamps(text.replace(old, new, 1))


def test_a_deck_without_one_clamp_misses_its_plate():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("bstart_switch2n "))
    nodes = bleed_nodes((spice.ROOT / "cells" / "frontend.sp").read_text())
    assert nodes - start_clamps(text) == {"switch2_n"}


# 2 GHZ OUTPUT LOADS

def unloaded_outputs(text):
    """2 GHz demultiplexer outputs that drive nothing but the demultiplexer itself, side by side."""
    outputs = {f"{node}{side}" for node in lane.streams2() for side in "pn"}
    loaded = set()
    for name, nodes, cell in lane.instances(text):
        if cell == "demux_cml" and name.startswith("xm2_"):
            continue
        if cell == "cparasitic":
            continue
        loaded |= outputs & set(nodes)
    return outputs - loaded


def test_every_2ghz_output_drives_its_converter():
    text = DECK.read_text()
    assert unloaded_outputs(text) == set()
    placed = {name: (nodes, cell) for name, nodes, cell in lane.instances(text)}
    for node in lane.streams2():
        nodes, cell = placed[f"xc2c_{node}"]
        assert cell == "cml2cmos" and nodes[:2] == [f"{node}p", f"{node}n"]


@pytest.mark.parametrize("node", ["s2_i_lsb_00", "s2_q_msb_01", "s2_q_lsb_11"])
def test_a_deck_without_one_converter_leaves_its_output_unloaded(node):
    text = DECK.read_text()
    assert f"\nxc2c_{node} " in text
    removed = text.replace(f"\nxc2c_{node} ", f"\n* xc2c_{node} ")
    assert unloaded_outputs(removed) == {f"{node}p", f"{node}n"}
    route_only = text.replace(f"xc2c_{node} {node}p {node}n", f"xwroute_{node} {node}p vss_die cparasitic c=10f\n*")
    assert unloaded_outputs(route_only) == {f"{node}p", f"{node}n"}
