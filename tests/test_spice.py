import pytest

from model import spice


def test_included_copies_a_bench_file_and_keeps_the_given_ones():
    text = ".include corner.spice\n.include package.sp\nv1 a 0 1\n"
    files = spice.included("deck.sp", text, {"corner.spice": "* corner\n"})
    assert files["corner.spice"] == "* corner\n"
    assert files["package.sp"] == (spice.ROOT / "benches" / "package.sp").read_text()
    assert set(files) == {"corner.spice", "package.sp"}


@pytest.mark.parametrize("name", ["no_such_file.sp", "../cells/div2_cml.sp", "cells.spice"])
def test_included_refuses_a_file_that_is_not_there(name):
    with pytest.raises(spice.SimulationError, match=name.split("/")[-1]):
        spice.included("deck.sp", f".include {name}\n", {})
