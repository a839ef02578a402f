# ------------------------------------------------------------------
# test_vcsel_driver.py   driver schematic written from its sizing
# ------------------------------------------------------------------
import copy
import re
from pathlib import Path

import pytest

from taivo.blocks import vcsel_driver
from taivo.sizing import driver

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "vcsel_driver.spice"

PINS = (["VDD", "VDDB", "VSS", "LDN", "EN"] + [f"SEL[{i}]" for i in range(16)]
        + [f"BST[{i}]" for i in range(16)] + ["IREF", "IBIAS"])
MODELS = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def subckts(text):
    """Subckt name -> (ports, element lines)."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name is None:
            raise ValueError(f"element outside a subckt: {line}")
        else:
            found[name][1].append(words)
    return found


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
def test_committed_schematic_is_the_generators():
    assert COMMITTED.read_text() == vcsel_driver.schematic()
    assert "taivo/blocks/vcsel_driver.py" in COMMITTED.read_text().splitlines()[0]


def test_pins_follow_the_plan():
    ports, _ = subckts(COMMITTED.read_text())["vcsel_driver"]
    assert ports == PINS


def test_sixteen_cells_and_the_bias_cell():
    _, lines = subckts(COMMITTED.read_text())["vcsel_driver"]
    cells = [words for words in lines if words[-1] == "vcsel_slice"]
    assert len(cells) == 16
    assert {words[6] for words in cells} == {f"SEL[{i}]" for i in range(16)}
    assert {words[7] for words in cells} == {f"BST[{i}]" for i in range(16)}
    assert sum(words[-1] == "vcsel_bias" for words in lines) == 1


def test_only_kit_devices_and_no_ideal_element():
    for name, (_, lines) in subckts(COMMITTED.read_text()).items():
        for words in lines:
            assert words[0][0] == "X", f"{name}: {' '.join(words)}"
            last = [word for word in words if "=" not in word][-1]
            assert last in MODELS or last in ("cap_cmim", "diodevdd_4kv", "vcsel_slice",
                                              "vcsel_bias"), words


def test_every_transistor_is_one_finger_of_a_legal_size():
    for _, (_, lines) in subckts(COMMITTED.read_text()).items():
        for words in lines:
            model = [word for word in words if "=" not in word][-1]
            if model not in MODELS:
                continue
            values = dict(word.split("=") for word in words if "=" in word)
            assert values["ng"] == "1", words
            width = float(values["w"].rstrip("u"))
            assert 0 < width <= vcsel_driver.FINGER_MAX, words
            assert float(values["l"].rstrip("u")) >= MODELS[model], words
            assert int(values["m"]) >= 1, words


def test_wide_finger_is_split():
    net = vcsel_driver.Netlist()
    net.mos("MX", "n", "D", "G", "S", "B", 50.0, 2)
    assert net.lines == ["XMX D G S B sg13_hv_nmos w=16.667u l=0.6u ng=1 m=6"]


@pytest.mark.parametrize("change", [
    lambda sizing: sizing.update(cells=0),
    lambda sizing: sizing["core"]["M3"].update(w=-1.0),
    lambda sizing: sizing["core"]["M1"].update(l=0.3),
    lambda sizing: sizing["handover"].update(buffer=[4, 16]),
    lambda sizing: sizing["core"].pop("Cb"),
    lambda sizing: sizing["clamp"].update(count=0),
    lambda sizing: sizing["clamp"].update(count=1.5),
    lambda sizing: sizing["clamp"].update(model="nokit_diode"),
    lambda sizing: sizing.pop("clamp"),
])
def test_garbled_sizing_fails(change):
    sizing = copy.deepcopy(vcsel_driver.load_sizing())
    change(sizing)
    with pytest.raises((ValueError, KeyError)):
        vcsel_driver.schematic(sizing)


def test_boost_capacitor_is_the_sizing_files():
    text = COMMITTED.read_text()
    cb = vcsel_driver.load_sizing()["core"]["Cb"]
    assert re.search(rf"^XCB A B cap_cmim w={cb['w']:g}u l={cb['l']:g}u$", text, re.MULTILINE)


def test_clamp_from_ldn_to_vdd():
    _, lines = subckts(COMMITTED.read_text())["vcsel_driver"]
    clamps = [words for words in lines if words[-1] == "diodevdd_4kv"]
    assert len(clamps) == vcsel_driver.load_sizing()["clamp"]["count"]
    # the kit's ports are VDD PAD VSS, with the p+ anode on PAD
    assert all(words[1:4] == ["VDD", "LDN", "VSS"] for words in clamps)


def test_sizing_model_counts_the_drawn_clamp():
    clamp = vcsel_driver.load_sizing()["clamp"]
    assert clamp["model"] == "diodevdd_4kv"
    assert clamp["count"] == driver.CLAMP_COUNT
