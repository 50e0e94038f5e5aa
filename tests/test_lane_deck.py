import re

import pytest

from model import spice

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
