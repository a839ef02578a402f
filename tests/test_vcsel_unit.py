# ------------------------------------------------------------------
# test_vcsel_unit.py   unit cell schematic and layout
# ------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from taivo.blocks import vcsel_unit
from taivo.layout import straps

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "vcsel_unit.spice"
SIZING    = ROOT / "taivo" / "blocks" / "vcsel_unit.toml"
NOTE      = ROOT / "doc" / "unit_cell.rst"

ACTIV       = (1, 0)
POLY        = (5, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
MIM         = (36, 0)
THICK_OXIDE = (44, 0)

PARAMETERS = {"sg13_hv_nmos": ("w", "l", "ng", "m"),
              "sg13_hv_pmos": ("w", "l", "ng", "m"),
              "cap_cmim":     ("w", "l")}
NETS       = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2}
NM         = 0.001   # um


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    spice, gds = folder / "vcsel_unit.spice", folder / "vcsel_unit.gds"
    vcsel_unit.main(["--spice", str(spice), "--gds", str(gds)])
    layout = db.Layout()
    layout.read(str(gds))
    return spice.read_bytes(), layout


@pytest.fixture(scope="module")
def sizing():
    with open(SIZING, "rb") as handle:
        return tomllib.load(handle)


# ------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------
def _value(text, unit):
    if not text.endswith(unit):
        raise ValueError(f"'{text}' does not end in '{unit}'")
    return float(text[:-len(unit)]) if unit else int(text)


def parse_schematic(text):
    """Ports and devices of the one subckt: name -> nets, model, values."""
    ports, devices, ended = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and ports is None and len(words) > 2:
            ports = words[2:]
        elif words[0] == ".ends" and ports is not None and not ended:
            ended = True
        elif words[0][0] == "X" and ports is not None and not ended:
            positional = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1] if positional else None
            if model not in PARAMETERS or len(positional) != NETS[model] + 1:
                raise ValueError(f"unknown model or wrong net count: {line}")
            if sorted(values) != sorted(PARAMETERS[model]):
                raise ValueError(f"parameters {sorted(values)} for {model}: {line}")
            devices[words[0][1:]] = {
                "nets": positional[:-1], "model": model,
                **{key: _value(values[key], "u" if key in "wl" else "")
                   for key in values}}
        else:
            raise ValueError(f"unexpected line: {line}")
    if ports is None or not ended:
        raise ValueError("no complete .subckt")
    return ports, devices


def _mos(devices):
    return {name: device for name, device in devices.items() if device["model"] != "cap_cmim"}


# ------------------------------------------------------------------
# Layout reader
# ------------------------------------------------------------------
def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _block(layout, name):
    cell = layout.cell(f"vcsel_unit_{name}")
    assert cell is not None, f"no block cell for {name}"
    return cell


def _gates(layout, cell):
    return _region(layout, cell, POLY) & _region(layout, cell, ACTIV)


def _gate_size(gate, diffusion):
    """W and L of one rectangular gate in dbu, L along the current."""
    assert gate.is_box(), f"gate {gate} is not a rectangle"
    box = gate.bbox()

    def touches(x1, y1, x2, y2):
        return not (diffusion & db.Region(db.Box(x1, y1, x2, y2))).is_empty()

    across_x = (touches(box.left - 1, box.bottom, box.left, box.top)
                and touches(box.right, box.bottom, box.right + 1, box.top))
    across_y = (touches(box.left, box.bottom - 1, box.right, box.bottom)
                and touches(box.left, box.top, box.right, box.top + 1))
    assert across_x != across_y, f"gate {box} has no clear source and drain"
    return (box.height(), box.width()) if across_x else (box.width(), box.height())


def _top_gates(layout, top, name):
    """Gates of one block in top-cell coordinates."""
    block = _block(layout, name)
    region = db.Region()
    for instance in top.each_inst():
        if instance.cell_index == block.cell_index():
            region += _gates(layout, block).transformed(instance.cplx_trans)
    return region


# ------------------------------------------------------------------
# Phase table
# ------------------------------------------------------------------
def _section(text, title):
    pattern = rf"^\d+\. {re.escape(title)}\n-+\n(.*?)(?=^\d+\. [^\n]*\n-+\n|\Z)"
    match = re.search(pattern, text, re.M | re.S)
    if not match:
        raise ValueError(f"no section '{title}'")
    return match.group(1)


def _list_table(text):
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.strip() == ".. list-table::"), None)
    if start is None:
        raise ValueError("no list-table")
    rows = []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if not stripped or (stripped.startswith(":") and not rows):
            continue
        if not line.startswith(" "):
            break
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif rows and stripped.startswith("- "):
            rows[-1].append(stripped[2:])
        elif rows:
            rows[-1][-1] += " " + stripped
        else:
            raise ValueError(f"unexpected table line: {line}")
    if len(rows) < 2:
        raise ValueError("list-table without rows")
    return rows


def phase_seeds(doc_text):
    """Nets that the phase table takes below VSS, over all phases."""
    header, *rows = _list_table(_section(doc_text, "Phases and isolation"))
    if "Below VSS" not in header:
        raise ValueError(f"phase table columns {header} lack 'Below VSS'")
    column = header.index("Below VSS")
    seeds = set()
    for row in rows:
        cell = row[column].strip()
        if cell != "none":
            seeds |= {net.strip() for net in cell.split(",")}
    return seeds


def negative_nets(devices, seeds):
    negative = set(seeds)
    while True:
        grown = set(negative)
        for device in _mos(devices).values():
            drain, _, source, body = device["nets"]
            switch = device["model"].endswith("nmos") and source == body != "VSS"
            if switch and drain in negative:
                grown.add(body)
        if grown == negative:
            return negative
        negative = grown


def check_isolation(schematic_text, doc_text, layout):
    _, devices = parse_schematic(schematic_text)
    negative = negative_nets(devices, phase_seeds(doc_text))
    top = layout.cell("vcsel_unit")
    nbulay = _region(layout, top, NBULAY)
    enclosed = db.Region()
    for polygon in _region(layout, top, NWELL).each():
        for hole in range(polygon.holes()):
            enclosed.insert(db.Polygon(list(polygon.each_point_hole(hole))))

    for name, device in _mos(devices).items():
        if not device["model"].endswith("nmos"):
            continue
        gates = _top_gates(layout, top, name)
        assert not gates.is_empty(), f"{name} has no gates in the top cell"
        drain, _, source, body = device["nets"]
        if {drain, source, body} & negative:
            assert (gates - nbulay).is_empty(), f"{name} lies outside nBuLay"
            assert (gates - enclosed).is_empty(), f"{name} lies outside an NWell ring"
        else:
            assert (gates & nbulay).is_empty(), f"{name} lies over nBuLay"
    return negative


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------
def test_schematic_matches_the_sizing(sizing):
    ports, devices = parse_schematic(SCHEMATIC.read_text())
    assert ports == vcsel_unit.PORTS
    used = set()
    for name, device in _mos(devices).items():
        key = "body" if name.startswith("MB") else name
        entry = sizing["device"][key]
        used.add(key)
        assert device["w"] == pytest.approx(entry["finger_w"], abs=NM), name
        assert device["l"] == pytest.approx(entry["l"], abs=NM), name
        assert (device["ng"], device["m"]) == (1, entry["ng"]), name
    assert used == set(sizing["device"])

    cap, entry = devices["CB"], sizing["cap"]["Cb"]
    assert (cap["nets"], cap["model"]) == (["A", "B"], "cap_cmim")
    assert (cap["w"], cap["l"]) == pytest.approx((entry["w"], entry["l"]), abs=NM)


def test_written_schematic_equals_the_committed_one(built):
    written, _ = built
    assert written == SCHEMATIC.read_bytes()


def test_lengths_meet_the_gate_rating():
    _, devices = parse_schematic(SCHEMATIC.read_text())
    rating = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
    for name, device in _mos(devices).items():
        assert device["l"] == pytest.approx(rating[device["model"]], abs=NM), name


@pytest.mark.parametrize("garbled", [
    "XM2 NS G2 VSS VSS sg13_hv_nmos l=0.6u ng=1 m=60",
    "XM2 NS G2 VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=60",
    "XM2 NS G2 VSS VSS sg13_hv_nmos w=20 l=0.6u ng=1 m=60",
    "XM2 NS G2 VSS VSS nokit_nmos w=20u l=0.6u ng=1 m=60",
])
def test_garbled_schematic_line_is_refused(tmp_path, garbled):
    original = "XM2 NS G2 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=1 m=60"
    text = SCHEMATIC.read_text()
    assert original in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(original, garbled))
    with pytest.raises(ValueError):
        parse_schematic(path.read_text())


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def test_every_block_is_placed_once(built):
    _, layout = built
    top = layout.cell("vcsel_unit")
    _, devices = parse_schematic(SCHEMATIC.read_text())
    for name in _mos(devices):
        block = _block(layout, name)
        count = sum(instance.size() for instance in top.each_inst()
                    if instance.cell_index == block.cell_index())
        assert count == 1, f"{name} is placed {count} times"


def test_gates_match_the_sizing(built, sizing):
    _, layout = built
    _, devices = parse_schematic(SCHEMATIC.read_text())
    for name in _mos(devices):
        entry = sizing["device"]["body" if name.startswith("MB") else name]
        block = _block(layout, name)
        diffusion = _region(layout, block, ACTIV) - _region(layout, block, POLY)
        gates = list(_gates(layout, block).each())
        assert len(gates) == entry["ng"], name
        for gate in gates:
            w, l = (size * layout.dbu for size in _gate_size(gate, diffusion))
            assert w == pytest.approx(entry["finger_w"], abs=NM), name
            assert l == pytest.approx(entry["l"], abs=NM), name


def test_gate_width_totals_match_the_schematic(built):
    _, layout = built
    _, devices = parse_schematic(SCHEMATIC.read_text())
    drawn, written = {}, {}
    for name, device in _mos(devices).items():
        written[device["model"]] = written.get(device["model"], 0.0) + device["w"] * device["m"]

        # model from the layers over the gates
        block = _block(layout, name)
        gates = _gates(layout, block)
        diffusion = _region(layout, block, ACTIV) - _region(layout, block, POLY)
        voltage = "hv" if (gates - _region(layout, block, THICK_OXIDE)).is_empty() else "lv"
        kind = "pmos" if (gates - _region(layout, block, PSD)).is_empty() else "nmos"
        model = f"sg13_{voltage}_{kind}"
        width = sum(_gate_size(gate, diffusion)[0] for gate in gates.each()) * layout.dbu
        drawn[model] = drawn.get(model, 0.0) + width
    assert drawn.keys() == written.keys()
    for model, width in written.items():
        assert drawn[model] == pytest.approx(width, abs=NM), model


def test_mim_area_matches_the_sizing(built, sizing):
    _, layout = built
    entry = sizing["cap"]["Cb"]
    area = _region(layout, layout.cell("vcsel_unit"), MIM).area() * layout.dbu ** 2
    assert area == pytest.approx(entry["w"] * entry["l"], abs=0.01)


def test_ports_are_labelled_on_metal(built):
    _, layout = built
    top = layout.cell("vcsel_unit")
    index = layout.find_layer(50, 25)
    labels = {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(vcsel_unit.PORTS)


# ------------------------------------------------------------------
# Isolation
# ------------------------------------------------------------------
def test_isolation_follows_the_phases(built):
    _, layout = built
    negative = check_isolation(SCHEMATIC.read_text(), NOTE.read_text(), layout)
    assert negative == set(vcsel_unit.NEGATIVE_NETS)


def test_isolation_fails_when_ns_goes_negative(built, tmp_path):
    _, layout = built
    boost = "   * - boost\n     - LDN, B\n"
    text = NOTE.read_text()
    assert text.count(boost) == 1
    path = tmp_path / "unit_cell.rst"
    path.write_text(text.replace(boost, "   * - boost\n     - LDN, B, NS\n"))
    with pytest.raises(AssertionError, match=r"\bM2\b"):
        check_isolation(SCHEMATIC.read_text(), path.read_text(), layout)


def test_isolation_fails_without_nbulay(built):
    _, layout = built
    stripped = layout.dup()
    stripped.delete_layer(stripped.find_layer(*NBULAY))
    with pytest.raises(AssertionError, match="nBuLay"):
        check_isolation(SCHEMATIC.read_text(), NOTE.read_text(), stripped)


@pytest.mark.parametrize("edit", ["no table", "no column"])
def test_phase_table_must_be_readable(tmp_path, edit):
    text = NOTE.read_text()
    section = _section(text, "Phases and isolation")
    table = section[section.index(".. list-table::"):section.index("\nEvery NMOS")]
    if edit == "no table":
        changed = text.replace(table, "")
    else:
        changed = text.replace(table, table.replace("- Below VSS", "- Below ground"))
    assert changed != text
    path = tmp_path / "unit_cell.rst"
    path.write_text(changed)
    with pytest.raises(ValueError):
        phase_seeds(path.read_text())


# ------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------
LAYER_NUMBERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
                 "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
DENSITY_NETS  = {"LDN", "NS", "B", "A", "VSS"}
LIMITS        = ROOT / "signoff" / "vcsel_driver.limits.toml"

# wires whose stacked metals carry less than their average current, as
# capacity, peak and average in mA
SHORT = {}


@pytest.fixture(scope="module")
def wiring():
    ly, cell, wires = vcsel_unit.layout_with_wiring()
    return ly, cell, wires


def density_shortfalls(wires):
    """Each wire whose stacked metals carry less than its average current."""
    short = {}
    for wire in wires:
        if not (isinstance(wire.current, straps.Current) and wire.width > 0 and wire.layers):
            raise ValueError(f"{wire.net} {wire.path}: no peak and duty, width or layer")
        if wire.capacity < wire.current.average - 1e-9:
            short[(wire.net, wire.path)] = (round(wire.capacity, 2), round(wire.current.peak, 3),
                                            round(wire.current.average, 3))
    return short


def test_every_path_is_sized(wiring):
    _, _, wires = wiring
    nets = {wire.net for wire in wires}
    assert DENSITY_NETS <= nets
    for net in DENSITY_NETS:
        kinds = {wire.path.split()[-1] for wire in wires if wire.net == net}
        assert {"track"} <= kinds, net
    for net in ("LDN", "NS", "B", "A", "VSS"):
        assert any(wire.path.endswith("strap") for wire in wires if wire.net == net), net
        assert any(wire.path.endswith("bus") for wire in wires if wire.net == net), net


def test_declared_wires_are_drawn_at_their_width(wiring):
    ly, cell, wires = wiring
    for wire in wires:
        for layer in wire.layers:
            drawn = _region(ly, cell, LAYER_NUMBERS[layer])
            box = db.DBox(wire.box.x1, wire.box.y1, wire.box.x2, wire.box.y2).to_itype(ly.dbu)
            assert (db.Region(box) - drawn).is_empty(), f"{wire.net} {wire.path} on {layer}"
        along_x = wire.path.endswith(("bus", "track"))
        across = wire.box.height if along_x else wire.box.width
        assert across == pytest.approx(wire.width, abs=NM), f"{wire.net} {wire.path}"


def test_current_density_within_the_strap_rule(wiring):
    _, _, wires = wiring
    assert density_shortfalls(wires) == SHORT


def test_drive_paths_meet_the_strap_rule(wiring):
    _, _, wires = wiring
    drive = [wire for wire in wires if wire.path.split()[0] in ("M2", "NS")
             or wire.path in ("LDN track", "VSS track", "A track", "B track")
             or wire.path.endswith("bus") or wire.path.startswith("M1 ") and "stripe" in wire.path]
    assert drive
    assert not density_shortfalls(drive)


def test_duties_follow_the_locked_pulse_train(wiring):
    with open(LIMITS, "rb") as handle:
        params = tomllib.load(handle)["corner"][0]["params"]
    drive = params["t_width"] / params["t_period"]
    boost = vcsel_unit.BOOST_TIME / params["t_period"]
    assert vcsel_unit.pulse_duties() == pytest.approx((drive, boost))
    _, _, wires = wiring
    for wire in wires:
        phase = vcsel_unit.DEVICE_PHASE.get(wire.path.split()[0])
        if phase:
            assert wire.current.duty == pytest.approx(drive if phase == "drive" else boost), wire.path
    ldn = next(wire for wire in wires if wire.path == "LDN track")
    assert ldn.current.peak == pytest.approx(vcsel_unit.BOOST_MA)
    assert ldn.current.average == pytest.approx(vcsel_unit.DRIVE_MA * drive
                                                + vcsel_unit.BOOST_MA * boost)


def test_boost_stripes_keep_the_pcell_width(wiring):
    _, _, wires = wiring
    for path in ("M3 drain stripe", "M3 source stripe", "M6 drain stripe", "M6 source stripe"):
        stripes = [wire for wire in wires if wire.path == path]
        assert stripes, path
        for wire in stripes:
            assert (wire.layers, wire.width) == (("Metal1",), pytest.approx(0.16)), path


@pytest.mark.parametrize("scale, short", [(1.0, False), (0.99, True)])
def test_a_strap_one_percent_narrow_fails(wiring, scale, short):
    _, _, wires = wiring
    strap = next(wire for wire in wires if wire.path == "M2 drain strap")
    narrowed = vcsel_unit.Wire(strap.net, strap.path, strap.layers, strap.box,
                               strap.width * scale, strap.current)
    assert bool(density_shortfalls([narrowed])) == short


@pytest.mark.parametrize("factor, short", [(1.0, False), (1.01, True)])
def test_a_duty_one_percent_long_fails(wiring, factor, short):
    _, _, wires = wiring
    strap = next(wire for wire in wires if wire.path == "M1 drain strap")
    current = straps.Current(strap.current.peak, strap.current.duty * factor)
    longer = vcsel_unit.Wire(strap.net, strap.path, strap.layers, strap.box, strap.width, current)
    assert bool(density_shortfalls([longer])) == short


@pytest.mark.parametrize("field, value", [("layers", ()), ("current", 0.0),
                                          ("current", 30.0), ("width", float("nan"))])
def test_garbled_wire_is_refused(wiring, field, value):
    _, _, wires = wiring
    track = next(wire for wire in wires if wire.path == "LDN track")
    values = {"net": track.net, "path": track.path, "layers": track.layers,
              "box": track.box, "width": track.width, "current": track.current}
    values[field] = value
    with pytest.raises(ValueError):
        density_shortfalls([vcsel_unit.Wire(**values)])


@pytest.mark.parametrize("old, new", [
    ("t_width = 3e-9, ", ""),
    ("t_period = 6e-9", "t_period = \"6n\""),
    ("t_width = 3e-9", "t_width = 0"),
    ("t_width = 3e-9", "t_width = 7e-9"),
    ("t_period = 6e-9", "t_period = 2e-10"),
    ("[[corner]]", "[[corner"),
])
def test_garbled_pulse_train_fails(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        vcsel_unit.pulse_duties(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        vcsel_unit.pulse_duties(tmp_path / "absent.toml")
