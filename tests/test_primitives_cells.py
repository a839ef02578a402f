# ------------------------------------------------------------------
# test_primitives_cells.py   demo cells of the layout primitives
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from taivo.blocks import primitives
from taivo.layout import straps
from taivo.layout.arrays import DUMMY

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "cmim.sp"

ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
NWELL   = (31, 0)
NBULAY  = (32, 0)
MIM     = (36, 0)
PSD     = (14, 0)
METAL5  = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS  = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
NM      = 0.001


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    results = primitives.build(str(folder / "cells"), str(folder / "gds"))
    layouts = {}
    for cell in primitives.CELLS:
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{cell}.gds"))
        layouts[cell] = layout
    return folder, results, layouts


def _region(layout, layer, cell=None, flat=True):
    index = layout.find_layer(*layer)
    top = cell or layout.top_cell()
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index) if flat else top.shapes(index)).merged()


def _labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype, shape.text.x * layout.dbu,
                                            shape.text.y * layout.dbu)
    return found


def _gates(layout):
    return _region(layout, POLY) & _region(layout, ACTIV)


def _schematic(cell):
    devices = {}
    for line in primitives.schematic(cell).splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0][1:]] = (words[1:-len(values)], values)
    return devices


# ------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------
@pytest.mark.parametrize("cell", primitives.CELLS)
def test_written_schematic_equals_the_committed_one(built, cell):
    folder, _, _ = built
    written = (folder / "cells" / f"{cell}.spice").read_text()
    assert written == (CELLS / f"{cell}.spice").read_text()
    assert written.splitlines()[0] == f"* {cell}, written by taivo/blocks/primitives.py"
    assert written.splitlines()[1] == f".subckt {cell} {' '.join(primitives.PORTS[cell])}"


@pytest.mark.parametrize("cell", primitives.CELLS)
def test_schematic_devices_are_per_finger_and_rated(cell):
    least = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
    for name, (words, values) in _schematic(cell).items():
        model = words[-1]
        assert model in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"), name
        if model != "cap_cmim":
            assert values["ng"] == "1", name
            assert float(values["l"].rstrip("u")) >= least[model], name


def test_unknown_demo_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        primitives.schematic("nokit")
    with pytest.raises(ValueError, match="nokit"):
        primitives.build(str(tmp_path), str(tmp_path), ["nokit"])
    with pytest.raises(SystemExit, match="nokit"):
        primitives.main(["--spice-dir", str(tmp_path), "--gds-dir", str(tmp_path), "nokit"])


def test_generator_without_pdk_root_exits_with_message(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run(
        [sys.executable, "-m", "taivo.blocks.primitives", "--spice-dir", str(tmp_path / "cells"),
         "--gds-dir", str(tmp_path / "gds")],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not list(tmp_path.glob("**/*.gds"))


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
@pytest.mark.parametrize("cell", primitives.CELLS)
def test_every_port_is_labelled_on_its_metal(built, cell):
    _, _, layouts = built
    layout = layouts[cell]
    labels = _labels(layout)
    assert set(labels) == set(primitives.PORTS[cell])
    for port, (layer, datatype, x, y) in labels.items():
        assert datatype == 25 and layer in METALS, port
        metal = _region(layout, (layer, 0))
        point = db.Box(round(x / NM) - 1, round(y / NM) - 1, round(x / NM) + 1, round(y / NM) + 1)
        assert not (metal & db.Region(point)).is_empty(), f"{port} lies off {METALS[layer]}"


# ------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------
def test_mirror_slots_are_centred_with_dummies(built):
    _, results, _ = built
    array = results["demo_mirror"]
    assert array.slots[0] == array.slots[-1] == DUMMY
    assert array.slots.count(DUMMY) == 2
    centre = (array.boxes[0].center[0] + array.boxes[-1].center[0]) / 2
    for device, (_, units) in primitives.MIRROR_DEVICES.items():
        places = [box.center[0] for box, slot in zip(array.boxes, array.slots) if slot == device]
        assert len(places) == units
        assert abs(sum(places) / units - centre) <= array.pitch / 2


def test_mirror_gates_match_the_schematic(built):
    _, _, layouts = built
    gates = list(_gates(layouts["demo_mirror"]).each())
    size = primitives.MIRROR_UNIT
    units = sum(units for _, units in primitives.MIRROR_DEVICES.values()) + 2
    assert len(gates) == units * size["ng"]
    for gate in gates:
        box = gate.bbox()
        assert box.width() * NM == pytest.approx(size["l"], abs=NM)
        assert box.height() * NM == pytest.approx(size["finger_w"], abs=NM)


def test_mirror_units_stand_where_the_slots_say(built):
    _, results, layouts = built
    layout = layouts["demo_mirror"]
    unit = layout.cell("demo_mirror_unit")
    placed = sorted(instance.dcplx_trans.disp.x for instance in layout.top_cell().each_inst()
                    if instance.cell_index == unit.cell_index())
    array = results["demo_mirror"]
    assert len(placed) == len(array.slots)
    steps = [b - a for a, b in zip(placed, placed[1:])]
    assert all(step == pytest.approx(array.pitch, abs=NM) for step in steps)


# ------------------------------------------------------------------
# Unit-cell array
# ------------------------------------------------------------------
def test_unit_order_is_a_centred_permutation(built):
    _, results, _ = built
    array = results["demo_unit_array"]
    count = primitives.UNIT_COUNT
    assert sorted(array.order) == list(range(1, count + 1))
    assert array.slots[0] == array.slots[-1] == DUMMY
    centre = (array.boxes[0].center[0] + array.boxes[-1].center[0]) / 2
    for k in range(1, count + 1):
        centroid = sum(array.boxes[slot].center[0] for slot in array.order[:k]) / k
        assert abs(centroid - centre) <= array.pitch / 2 + 1e-6, k


def test_each_code_port_reaches_its_slot(built):
    _, results, layouts = built
    array = results["demo_unit_array"]
    labels = _labels(layouts["demo_unit_array"])
    for code, slot in enumerate(array.order, start=1):
        _, _, x, _ = labels[f"D{code}"]
        box = array.boxes[slot]
        assert box.x1 <= x <= box.x2, f"D{code} at {x} is not over slot {slot} ({box})"
        assert array.slots[slot] == code


# ------------------------------------------------------------------
# cmim array
# ------------------------------------------------------------------
def test_cmim_area_and_units(built):
    _, _, layouts = built
    layout = layouts["demo_cmim_array"]
    mim = _region(layout, MIM)
    units = primitives.CMIM["columns"] * primitives.CMIM["rows"]
    assert mim.count() == units
    area = primitives.CMIM["unit_w"] * primitives.CMIM["unit_l"]
    assert mim.area() * NM ** 2 == pytest.approx(units * area, abs=0.01)


def test_cmim_units_have_equal_wiring(built):
    _, _, layouts = built
    layout = layouts["demo_cmim_array"]
    units = primitives.CMIM["columns"] * primitives.CMIM["rows"]
    for layer in (TOPMETAL1, METAL5):
        index = layout.find_layer(*layer)
        sizes = [(shape.bbox().width(), shape.bbox().height())
                 for shape in layout.top_cell().shapes(index).each() if shape.is_box()]
        common, count = Counter(sizes).most_common(1)[0]
        assert count == units
        assert common[1] == round(2.0 / NM)


def test_cmim_bench_holds_the_demo_units():
    text = BENCH.read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([\d.]+)\s*$", text, re.M))
    assert float(params["unit_w"]) == primitives.CMIM["unit_w"]
    assert float(params["unit_l"]) == primitives.CMIM["unit_l"]
    assert int(params["units"]) == primitives.CMIM["columns"] * primitives.CMIM["rows"]


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------
def _closed(region):
    """The one merged polygon of a ring, which must have exactly one hole."""
    polygons = [polygon for polygon in region.each() if polygon.holes() == 1]
    assert len(polygons) == 1, "no closed ring"
    return polygons[0]


def _contacted_on_every_side(layout, ring):
    cuts = _region(layout, CONT)
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    outer = ring.bbox()
    sides = [db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
             db.Box(outer.left, hole.top, outer.right, outer.top),
             db.Box(outer.left, hole.bottom, hole.left, hole.top),
             db.Box(hole.right, hole.bottom, outer.right, hole.top)]
    for side in sides:
        assert not (cuts & db.Region(side)).is_empty(), f"no contact on the side {side}"


@pytest.mark.parametrize("cell, implant", [("demo_ptap_ring", PSD), ("demo_ntap_ring", NWELL)])
def test_tap_rings_are_closed_and_contacted(built, cell, implant):
    _, results, layouts = built
    layout = layouts[cell]
    guard = results[cell]
    activ = _region(layout, ACTIV)
    ring = _closed(activ.interacting(db.Region(db.Box(
        round(guard.inner.x1 / NM) - 300, round(guard.inner.y1 / NM) - 300,
        round(guard.inner.x1 / NM) - 299, round(guard.inner.y1 / NM) - 299))))
    _contacted_on_every_side(layout, ring)
    _closed(_region(layout, METAL1).interacting(db.Region(ring)))
    assert (db.Region(ring) - _region(layout, implant)).is_empty()
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (_gates(layout) - hole).is_empty(), "the device is not inside its ring"
    pin = guard.pin
    assert not (_region(layout, VIA1) & db.Region(db.Box(
        round(pin.x1 / NM), round(pin.y1 / NM), round(pin.x2 / NM), round(pin.y2 / NM)))).is_empty()


def test_isolbox_ring_is_closed_contacted_and_buried(built):
    _, results, layouts = built
    layout = layouts["demo_isolbox_ring"]
    guard = results["demo_isolbox_ring"]
    nwell = _closed(_region(layout, NWELL))
    hole = db.Region(db.Polygon(list(nwell.each_point_hole(0))))
    outer = _region(layout, ACTIV).interacting(db.Region(nwell)) - hole
    ring = _closed(outer)
    _contacted_on_every_side(layout, ring)
    nbulay = _region(layout, NBULAY)
    assert (hole - nbulay).is_empty(), "nBuLay does not fill the isolated well"
    assert (_gates(layout) - hole).is_empty()
    assert (_gates(layout) - nbulay).is_empty()
    assert guard.kind == "isolbox" and guard.net == "VDD"


# ------------------------------------------------------------------
# Strap
# ------------------------------------------------------------------
def test_strap_widths_follow_the_current(built):
    _, results, layouts = built
    line, output = results["demo_strap"]
    # 4 mA: 2 mA/um on Metal3 and a 1.64 um floor on TopMetal1 (15 mA/um)
    assert line.width == pytest.approx(2.0)
    assert output.width == pytest.approx(1.64)
    layout = layouts["demo_strap"]
    index = layout.find_layer(*TOPMETAL1)
    runs = [shape.bbox() for shape in layout.top_cell().shapes(index).each() if shape.is_box()]
    assert any(round(box.width() * NM, 3) == 1.64 and box.height() * NM >= primitives.STRAP_RUN
               for box in runs)
    assert _region(layout, TOPVIA1).count() >= straps.cuts(primitives.STRAP_MA, "TopVia1")
    assert _region(layout, VIA2).count() >= 2 * straps.cuts(primitives.STRAP_MA, "Via2")


def test_strap_drain_stripes_stay_narrow():
    # each drain stripe of the demo device carries its share within 0.36 mA
    stripes = primitives.STRAP_DEVICE["ng"] // 2
    assert primitives.STRAP_MA / stripes <= straps.LINES["Metal1"].narrow_ma
