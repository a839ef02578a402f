# ------------------------------------------------------------------
# test_vcsel_unit.py   unit cell schematic and layout
# ------------------------------------------------------------------
import klayout.db as db
import pytest

from taivo.blocks import vcsel_unit

NBULAY = (32, 0)
NWELL  = (31, 0)
ACTIV  = (1, 0)
POLY   = (5, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    spice, gds = folder / "vcsel_unit.spice", folder / "vcsel_unit.gds"
    vcsel_unit.main(["--spice", str(spice), "--gds", str(gds)])
    layout = db.Layout()
    layout.read(str(gds))
    return spice.read_text(), layout


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _gates(layout, top, block):
    """Gate areas of one device block, in top-cell coordinates."""
    region = db.Region()
    for instance in top.each_inst():
        if layout.cell(instance.cell_index).name != block:
            continue
        cell = layout.cell(instance.cell_index)
        gates = _region(layout, cell, POLY) & _region(layout, cell, ACTIV)
        region += gates.transformed(instance.trans)
    return region


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------
def test_schematic_names_every_device(built):
    text, _ = built
    first = text.splitlines()[0]
    assert "taivo/blocks/vcsel_unit.py" in first
    for name in vcsel_unit.DEVICES:
        assert f"\nX{name} " in text
    assert "\nXCB A B cap_cmim" in text
    assert f".subckt vcsel_unit {' '.join(vcsel_unit.PORTS)}" in text


def test_schematic_lengths_meet_the_gate_rating(built):
    text, _ = built
    for line in text.splitlines():
        if "sg13_hv_nmos" in line:
            assert "l=0.6u" in line
        if "sg13_hv_pmos" in line:
            assert "l=0.5u" in line


def test_isolated_devices_have_their_own_wells(built):
    text, _ = built
    for name, (_, _, _, _, body, well) in vcsel_unit.DEVICES.items():
        line = next(l for l in text.splitlines() if l.startswith(f"X{name} "))
        assert line.split()[4] == body
        if well:
            assert body == well and body.startswith("W")


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def test_every_device_is_drawn(built):
    _, layout = built
    top = layout.cell("vcsel_unit")
    placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    for name in vcsel_unit.DEVICES:
        assert f"vcsel_unit_{name}" in placed
        block = layout.cell(f"vcsel_unit_{name}")
        fingers = len((_region(layout, block, POLY) & _region(layout, block, ACTIV)).merged())
        assert fingers == vcsel_unit.load_sizing()[0][name][1]
    mim = _region(layout, top, (36, 0))
    assert len(mim) == 1


def test_isolated_nmos_lie_inside_nbulay_and_ring(built):
    _, layout = built
    top = layout.cell("vcsel_unit")
    nbulay = _region(layout, top, NBULAY)
    wells = _region(layout, top, NWELL)
    assert not nbulay.is_empty()
    enclosed = db.Region()
    for polygon in wells.each():
        for hole in range(polygon.holes()):
            enclosed.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    for name, (_, _, _, _, _, well) in vcsel_unit.DEVICES.items():
        gates = _gates(layout, top, f"vcsel_unit_{name}")
        assert not gates.is_empty(), name
        if well:
            assert (gates - nbulay).is_empty(), f"{name} lies outside nBuLay"
            assert (gates - enclosed).is_empty(), f"{name} lies outside an NWell ring"
        else:
            assert (gates & nbulay).is_empty(), f"{name} lies over nBuLay"


def test_ports_are_labelled_on_metal(built):
    _, layout = built
    top = layout.cell("vcsel_unit")
    index = layout.find_layer(50, 25)
    labels = {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(vcsel_unit.PORTS)
