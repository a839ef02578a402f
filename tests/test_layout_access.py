# ------------------------------------------------------------------
# test_layout_access.py   kit checks and PCell access
# ------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

from taivo.layout import pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------
# Kit checks
# ------------------------------------------------------------------
def test_wrong_kit_fails():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.kit_root("nokit")
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.library("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.kit_root()


def test_pdk_root_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="holds no ihp-sg13g2"):
        pdk.kit_root()


def test_generator_without_pdk_root_exits_with_message(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env["PYTHONPATH"] = ROOT
    result = subprocess.run(
        [sys.executable, "-m", "taivo.blocks.vcsel_unit",
         "--spice", str(tmp_path / "u.spice"), "--gds", str(tmp_path / "u.gds")],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "u.gds").exists()


# ------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------
def _layers(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        if not cell.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found


@pytest.fixture(scope="module")
def layout():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


@pytest.mark.parametrize("maker, args, layers", [
    (pdk.nmos_hv, (4.0, 0.6, 2), {(1, 0), (5, 0), (6, 0), (8, 0), (44, 0)}),
    (pdk.pmos_hv, (4.0, 0.5, 2), {(1, 0), (5, 0), (14, 0), (31, 0), (44, 0)}),
    (pdk.cmim,    (10.0, 10.0),  {(36, 0), (67, 0), (126, 0), (129, 0)}),
    (pdk.ptap1,   (),            {(1, 0), (14, 0), (8, 0)}),
    (pdk.ntap1,   (),            {(1, 0), (31, 0), (8, 0)}),
    (pdk.isolbox, (8.0, 10.0),   {(32, 0), (31, 0), (1, 0), (8, 0)}),
])
def test_pcells_draw_their_layers(layout, maker, args, layers):
    cell = maker(layout, *args)
    assert layers <= _layers(layout, cell)


def test_pcell_sizes_reach_the_drawing(layout):
    cell = pdk.nmos_hv(layout, 6.0, 0.6, 3)
    poly = cell.bbox_per_layer(layout.layer(5, 0))
    active = cell.bbox_per_layer(layout.layer(1, 0))
    assert active.height() * layout.dbu == pytest.approx(2.0, abs=0.01)
    gates = list(cell.each_shape(layout.layer(5, 0)))
    assert len(gates) == 3
    assert all(shape.bbox().width() * layout.dbu == pytest.approx(0.6, abs=0.001) for shape in gates)
    assert poly.height() > active.height()


def test_isolbox_size_is_outer(layout):
    cell = pdk.isolbox(layout, 8.0, 12.0)
    ring = cell.bbox_per_layer(layout.layer(31, 0))
    assert ring.width() * layout.dbu == pytest.approx(12.0, abs=0.01)
    assert ring.height() * layout.dbu == pytest.approx(8.0, abs=0.01)


def test_unknown_pcell_fails(layout):
    with pytest.raises(pdk.KitError):
        pdk.pcell(layout, "nosuchdevice")


# ------------------------------------------------------------------
# cmim capacitance
# ------------------------------------------------------------------
def test_cmim_capacitance_of_a_square():
    # 28.8 x 28.8 um: 829.44 um2 x 1.5 fF plus 115.2 um x 40 aF
    assert pdk.cmim_capacitance(28.8, 28.8) == pytest.approx(1244.16e-15 + 4.608e-15, rel=1e-9)


@pytest.mark.parametrize("w, l", [(0.0, 10.0), (10.0, -1.0)])
def test_cmim_capacitance_needs_positive_sides(w, l):
    with pytest.raises(ValueError):
        pdk.cmim_capacitance(w, l)
