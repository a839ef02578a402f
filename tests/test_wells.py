# ------------------------------------------------------------------
# test_wells.py   well junctions in the driver's benches
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from taivo.sim import stress, wells

ROOT   = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "cells" / "vcsel_driver.spice"
DECKS  = ("pulse.sp", "dnl.sp")


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def driver_slices():
    _, body = stress.subcircuits(stress.logical_lines(DRIVER))["vcsel_driver"]
    return stress.slices(body)


def deck_wells(name):
    """The xwells lines and the nodeset of a bench deck, continuations joined."""
    lines = stress.logical_text((ROOT / "benches" / name).read_text())
    return [line for line in lines if line.startswith(("xwells", ".nodeset"))]


# ------------------------------------------------------------------
# Slices and lines
# ------------------------------------------------------------------
def test_every_slice_of_the_driver_is_found():
    assert driver_slices() == [f"xu{k}" for k in range(16)]


def test_slices_skip_other_cells_and_devices():
    body = ["xbias ldn vdd vss en bst[0] h ibias vcsel_bias",
            "xu3 ldn vdd vddb vss en sel[3] bst[3] h iref vcsel_slice",
            "xm1 ldn g1 ns w1 sg13_hv_nmos w=20u l=0.6u",
            "xu4 ldn vdd vddb vss en sel[4] bst[4] h iref vcsel_slice params: k=1"]
    assert stress.slices(body) == ["xu3", "xu4"]


def test_lines_of_two_slices():
    found = wells.lines(["xu1", "xu0"])
    assert found[0] == "xwells_xu1 xdut.xu1.w1 xdut.xu1.w3 xdut.xu1.w4 vdd 0 vcsel_unit_wells"
    assert found[1] == "xwells_xu0 xdut.xu0.w1 xdut.xu0.w3 xdut.xu0.w4 vdd 0 vcsel_unit_wells"
    assert found[2] == (".nodeset v(xdut.xu1.w1)=0 v(xdut.xu1.w3)=0 v(xdut.xu1.w4)=0 "
                        "v(xdut.xu0.w1)=0 v(xdut.xu0.w3)=0 v(xdut.xu0.w4)=0")


def test_no_slice_fails():
    with pytest.raises(ValueError, match="no slice"):
        wells.lines([])


def test_garbled_instance_name_fails():
    with pytest.raises(ValueError, match="not an instance name"):
        wells.lines(["xu0", "u1 x"])


# ------------------------------------------------------------------
# Plain decks
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", DECKS)
def test_deck_loads_the_wells_of_every_slice(name):
    expected = [line.lower() for line in wells.lines(driver_slices())]
    found = deck_wells(name)
    assert [line for line in found if line.startswith("xwells")] == expected[:-1]
    assert [line for line in found if line.startswith(".nodeset")] == expected[-1:]
