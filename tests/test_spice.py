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


def test_kit_is_read_from_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert f".lib {folder}/models/cornerHBT.lib hbt_typ" in spice.corner_header("typical")
    assert f"osdi {folder}/osdi/psp103.osdi" in spice.spiceinit()


@pytest.mark.parametrize("use", [lambda: spice.corner_header("typical"), spice.spiceinit])
def test_kit_refuses_an_unset_pdk_root(monkeypatch, use):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        use()


def test_kit_refuses_a_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no kit folder"):
        spice.spiceinit()
