import re

import pytest

from model import slicer_measure, spice

DECK = spice.ROOT / "benches" / "latch.sp"
SOURCE = re.compile(r"^bthermal_\w+ 0 xslicer\.(\w+)\.t i = 1 \* \((.*)\) / (\d+) - v\(xslicer\.(\w+)\.t\)\) "
                    r"\* \(time < \{first_edge\}\)$")


def thermal_groups(text, netlist):
    """Groups of the latch deck's thermal start as sets of slicer devices, each checked to be one
    pair or quad on a shared emitter whose devices sit on both outputs."""
    devices = {name.split(".")[-1]: (collector, emitter)
               for name, collector, _, emitter in slicer_measure.transistors(netlist, "slicer", "xslicer")}
    groups = {}
    for line in text.splitlines():
        if not line.startswith("bthermal_"):
            continue
        found = SOURCE.match(line)
        if not found:
            raise ValueError(f"thermal start line not understood: {line!r}")
        held, mean, count, subtracted = found.groups()
        members = re.findall(r"v\(xslicer\.(\w+)\.t\)", mean)
        if held != subtracted or held not in members or len(members) != int(count):
            raise ValueError(f"thermal start of {held} is not the mean of its group")
        if any(member not in devices for member in members):
            raise ValueError(f"thermal start names a device that the slicer lacks: {members}")
        if len({devices[member][1] for member in members}) != 1 or len({devices[member][0] for member in members}) != 2:
            raise ValueError(f"thermal start group {members} is not one pair on a shared emitter")
        groups.setdefault(frozenset(members), set()).add(held)
    for members, held in groups.items():
        if held != members:
            raise ValueError(f"thermal start holds only {sorted(held)} of {sorted(members)}")
    return set(groups)


def test_thermal_start_holds_each_deciding_pair_of_the_slicer():
    groups = thermal_groups(DECK.read_text(), spice.netlist(["slicer"]))
    assert groups == {frozenset({"xqlatchpa", "xqlatchpb", "xqlatchna", "xqlatchnb"}),
                      frozenset({"xqslavep", "xqslaven"}), frozenset({"xqslatchp", "xqslatchn"}),
                      frozenset({"xqoutp", "xqoutn"})}


@pytest.mark.parametrize("old, new, message", [
    ("xslicer.xqslatchn.t)) / 2 - v(xslicer.xqslatchn.t)", "xslicer.xqslatchn.t)) / 2 - v(xslicer.xqslatchp.t)",
     "mean of its group"),
    ("v(xslicer.xqoutp.t) + v(xslicer.xqoutn.t)", "v(xslicer.xqoutp.t) + v(xslicer.xqoutq.t)", "lacks"),
    ("v(xslicer.xqslavep.t) + v(xslicer.xqslaven.t)", "v(xslicer.xqslavep.t) + v(xslicer.xqslatchn.t)",
     "not one pair"),
    ("(time < {first_edge})", "(time < 1n)", "not understood"),
])
def test_thermal_start_refuses_a_garbled_deck(old, new, message):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        thermal_groups(text.replace(old, new), spice.netlist(["slicer"]))


def test_thermal_start_refuses_a_pair_held_on_one_side_only():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("bthermal_outn "))
    with pytest.raises(ValueError, match="holds only"):
        thermal_groups(text, spice.netlist(["slicer"]))
