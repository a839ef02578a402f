# ------------------------------------------------------------------
# test_isolation_check.py   layout check of wells, rings and isolbox
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from spice_output import read_value
from taivo.blocks import vcsel_unit
from taivo.checks import isolation
from taivo.layout import geometry

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "isolation"
BENCH = ROOT / "benches" / "unit_pulse.sp"

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
NBULAY    = (32, 0)

GRID     = 0.005   # um
ISOLATED = {"M1", "M3", "M4", "MB1A", "MB1B", "MB3A", "MB3B", "MB4A", "MB4B"}
WELLS    = {"W1": ("M1", "MB1A", "MB1B"),
            "W3": ("M3", "MB3A", "MB3B"),
            "W4": ("M4", "MB4A", "MB4B")}
P_RING   = "p+ ring VSS around M2 M6"
N_RING   = "n+ ring VDDB around M5"
W_RINGS  = [f"p+ ring {net} around {' '.join(members)}" for net, members in WELLS.items()]
REACH    = "more than 20.0 um from a p+ tie (LU.b)"

# isolbox PCell at wellwidth 1.05u: NWell ring width, and its outer edge
# beyond the nBuLay (the PCell's dd)
ISO_RING = 1.05
ISO_RIM  = 0.4

# dincaparea_mod of the kit's isolbox model (diodes.lib), p-well to nBuLay
CJ_AREA  = 967.2e-18   # F/um2
CJ_SIDE  = 436e-18     # F/um


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def intact():
    layout, _ = vcsel_unit.layout()
    return layout


@pytest.fixture(scope="module")
def declared():
    return isolation.declaration("vcsel_unit")


def region(layout, layer):
    cell = layout.cell("vcsel_unit")
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def replaced(layout, layer, shapes):
    """A copy whose layer holds only the given shapes, in the top cell."""
    copy = layout.dup()
    index = copy.layer(*layer)
    copy.clear_layer(index)
    copy.cell("vcsel_unit").shapes(index).insert(shapes)
    return copy


def cut_top(layout, layer, slot):
    """A copy with the slot cut from the top cell's own shapes on one layer."""
    copy = layout.dup()
    index = copy.layer(*layer)
    shapes = copy.cell("vcsel_unit").shapes(index)
    own = db.Region(shapes) - db.Region(slot)
    shapes.clear()
    shapes.insert(own)
    return copy


def to_dbu(value):
    """um to dbu of 1 nm, on the 5 nm grid."""
    return 5 * int(round(value / GRID))


def well_of(layout, device):
    """The drawn nBuLay, p-well (NWell hole) and NWell ring around a device's gates."""
    centre = isolation.gates(layout, layout.cell("vcsel_unit"),
                             vcsel_unit.block_cell(device)).bbox().center()
    nbulay = next(polygon for polygon in region(layout, NBULAY).each() if polygon.inside(centre))
    for ring in region(layout, NWELL).each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            if hole.inside(centre):
                return nbulay, hole, ring
    raise AssertionError(f"{device} lies in no NWell hole")


def run(layout, folder, *extra):
    """Exit code and printed lines of the check on a layout written to folder."""
    path = folder / "cell.gds"
    layout.write(str(path))
    return command(str(path), *extra)


def command(*argv):
    result = subprocess.run([sys.executable, "-m", "taivo.checks.isolation", *argv,
                             "--block", "vcsel_unit"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines()


def far_parts(lines):
    """Boxes (x1, y1, x2, y2) of the n+ parts that the check puts beyond the LU.b reach."""
    number = r"(-?[0-9.]+)"
    pattern = (rf"isolation FAIL vcsel_unit n\+ Activ from \({number}, {number}\) "
               rf"to \({number}, {number}\) {re.escape(REACH)}$")
    return [tuple(float(value) for value in match.groups())
            for match in (re.match(pattern, line) for line in lines) if match]


def failures(lines):
    """Device or group -> messages of the check's violation lines."""
    found = {}
    for line in lines:
        match = re.match(r"isolation FAIL vcsel_unit (.+?): (.+)$", line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def ring_outline(layout, member, kind):
    """Bounding box of the tap ring around a device, from the check's own reading."""
    shapes = isolation.Shapes(layout, layout.cell("vcsel_unit"))
    gates = isolation.gates(layout, layout.cell("vcsel_unit"), vcsel_unit.block_cell(member))
    annulus = isolation.enclosing(isolation.tie_activ(shapes, kind), gates)
    assert annulus is not None
    return annulus.bbox()


def slot_across(box, depth):
    """A slot one grid step high across the left side of a ring, depth um deep."""
    y = (box.bottom + box.top) // 2
    return db.Box(box.left - 100, y, box.left + to_dbu(depth), y + to_dbu(GRID))


# ------------------------------------------------------------------
# Intact cell
# ------------------------------------------------------------------
def test_intact_cell_passes(intact, tmp_path):
    code, lines = run(intact, tmp_path)
    assert code == 0
    assert len(lines) == 1 and lines[0].startswith("isolation PASS vcsel_unit")
    assert P_RING in lines[0] and N_RING in lines[0]
    assert all(ring in lines[0] for ring in W_RINGS)


def test_isolated_devices_follow_the_negative_nets(declared):
    assert set(isolation.isolated_devices(declared)) == ISOLATED


def test_intact_wells_are_measured(intact, declared):
    result = isolation.check(intact, intact.cell("vcsel_unit"), declared)
    assert result.violations == []
    assert [well.net for well in result.wells] == sorted(WELLS)


# ------------------------------------------------------------------
# Isolation faults
# ------------------------------------------------------------------
def test_removed_nbulay_fails_every_isolated_device(intact, tmp_path):
    code, lines = run(replaced(intact, NBULAY, db.Region()), tmp_path)
    assert code == 1
    found = failures(lines)
    assert set(found) == ISOLATED
    assert all(messages == ["gate outside nBuLay"] for messages in found.values())


def test_broken_nwell_ring_fails_its_well(intact, tmp_path):
    _, _, ring = well_of(intact, "M3")
    box = ring.bbox()
    x = (box.left + box.right) // 2
    slot = db.Box(x, box.bottom - 100, x + to_dbu(GRID), box.bottom + to_dbu(ISO_RING) + 100)
    nwell = region(intact, NWELL) - db.Region(slot)
    code, lines = run(replaced(intact, NWELL, nwell), tmp_path)
    assert code == 1
    found = failures(lines)
    assert set(found) == set(WELLS["W3"])
    assert all(messages == ["gate outside a closed NWell ring"] for messages in found.values())


@pytest.mark.parametrize("shrink, passes", [(0.030, True), (0.035, False)])
def test_nwell_ring_over_nbulay_at_its_width(intact, tmp_path, shrink, passes):
    # the PCell puts 0.65 um of NWell over nBuLay, so 0.03 um less meets nmosi.d
    nbulay = region(intact, NBULAY).sized(-to_dbu(shrink))
    code, lines = run(replaced(intact, NBULAY, nbulay), tmp_path)
    if passes:
        assert code == 0, lines
    else:
        assert code == 1
        found = failures(lines)
        assert set(found) == ISOLATED
        assert all("nmosi.d" in messages[0] for messages in found.values())


def test_device_on_a_negative_net_outside_a_well_fails(intact, declared):
    devices = dict(declared.devices)
    devices["M2"] = ("nmos", "NS", "G2", "B", "VSS", None)
    result = isolation.check(intact, intact.cell("vcsel_unit"), replace(declared, devices=devices))
    assert result.violations == ["M2: gate outside nBuLay"]


# ------------------------------------------------------------------
# Guard ring faults
# ------------------------------------------------------------------
@pytest.mark.parametrize("kind, groups", [("p", [P_RING] + W_RINGS), ("n", [N_RING])])
def test_missing_guard_ring_fails_its_group(tmp_path, monkeypatch, kind, groups):
    drawn = geometry.Drawing.tap_ring

    def without(self, inner, ring_kind, width=0.6):
        if ring_kind == kind:
            return inner.grown(width)
        return drawn(self, inner, ring_kind, width)

    monkeypatch.setattr(geometry.Drawing, "tap_ring", without)
    layout, _ = vcsel_unit.layout()
    code, lines = run(layout, tmp_path)
    assert code == 1
    assert failures(lines) == {group: [f"no closed {kind}+ Activ ring"] for group in groups}


@pytest.mark.parametrize("kind, member, group, layer, message", [
    ("p", "M2", P_RING, ACTIV,  "no closed p+ Activ ring"),
    ("p", "M2", P_RING, PSD,    "no closed p+ Activ ring"),
    ("p", "M2", P_RING, METAL1, "no closed Metal1 on the ring"),
    ("n", "M5", N_RING, ACTIV,  "no closed n+ Activ ring"),
    ("n", "M5", N_RING, METAL1, "no closed Metal1 on the ring"),
])
def test_ring_open_by_one_grid_step_fails(intact, tmp_path, kind, member, group, layer, message):
    slot = slot_across(ring_outline(intact, member, kind), 1.0)
    code, lines = run(cut_top(intact, layer, slot), tmp_path)
    assert code == 1
    assert failures(lines) == {group: [message]}


def test_ring_notched_to_one_grid_step_passes(intact, tmp_path):
    slot = slot_across(ring_outline(intact, "M2", "p"), vcsel_unit.RING_WIDTH - GRID)
    code, lines = run(cut_top(intact, ACTIV, slot), tmp_path)
    assert code == 0, lines


@pytest.mark.parametrize("gap, passes", [(12.0, True), (12.0 + GRID, False)])
def test_ring_contacts_at_the_tie_reach(intact, tmp_path, gap, passes):
    # two contacts on the ring's bottom side, gap um apart, and none between
    # them, so the middle lies gap / 2 from both (LU.d1, 6 um)
    box = ring_outline(intact, "M2", "p")
    start = box.left + to_dbu(10.0)
    window = db.Region(db.Box(start, box.bottom, start + to_dbu(gap + 2 * 0.16 + 1.0), box.top))
    bottom = db.Region(db.Box(box.left, box.bottom, box.right, box.bottom + to_dbu(0.6)))
    kept = region(intact, CONT) - (region(intact, CONT) & bottom).interacting(window)
    y = box.bottom + to_dbu(0.22)
    for x in (start, start + to_dbu(0.16 + gap)):
        kept.insert(db.Box(x, y, x + to_dbu(0.16), y + to_dbu(0.16)))
    code, lines = run(replaced(intact, CONT, kept), tmp_path)
    if passes:
        assert code == 0, lines
    else:
        assert code == 1
        assert failures(lines) == {P_RING: ["ring Activ more than 6.0 um from a contact (LU.d1)"]}


@pytest.mark.parametrize("kind, member, group, opens", [
    ("n", "M5", N_RING, True),
    ("p", "M2", P_RING, False),
])
def test_nsd_block_across_a_ring(intact, declared, kind, member, group, opens):
    # Activ under nSD:block is no n+ tie, and a p+ tie does not depend on it
    copy = intact.dup()
    slot = slot_across(ring_outline(intact, member, kind), 1.0)
    copy.cell("vcsel_unit").shapes(copy.layer(*NSD_BLOCK)).insert(slot)
    result = isolation.check(copy, copy.cell("vcsel_unit"), declared)
    if opens:
        assert result.violations == [f"{group}: no closed n+ Activ ring"]
    else:
        assert result.violations == []
        assert group in result.rings


def test_well_ring_removed_leaves_m1_beyond_the_reach(intact, tmp_path):
    # without its p+ ring, the n+ of M1 and its switches has no tie in W1, and
    # the nearest one outside lies beyond the isolbox ring
    code, lines = run(cut_top(intact, ACTIV, ring_outline(intact, "M1", "p")), tmp_path)
    assert code == 1
    assert failures(lines) == {W_RINGS[0]: ["no closed p+ Activ ring"]}
    m1 = isolation.gates(intact, intact.cell("vcsel_unit"), vcsel_unit.block_cell("M1")).bbox()
    assert any(x1 <= m1.left * intact.dbu < x2 for x1, _, x2, _ in far_parts(lines))


def test_missing_block_cell_is_named(intact, tmp_path):
    copy = intact.dup()
    copy.rename_cell(copy.cell("vcsel_unit_M4").cell_index(), "renamed_M4")
    code, lines = run(copy, tmp_path)
    assert code == 1
    assert failures(lines)["M4"] == ["no gates of vcsel_unit_M4 in vcsel_unit"]


# ------------------------------------------------------------------
# n+ Activ to its nearest p+ tie (LU.b), on drawn boxes
# ------------------------------------------------------------------
def drawn(ties=(), nplus=(), nwell=(), pplus_in_nwell=()):
    """Far n+ parts of a cell of boxes in um: p+ ties, n+ Activ and NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("boxes")

    def put(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*(round(v * 1000) for v in box)))

    for box in list(ties) + list(pplus_in_nwell):
        put(ACTIV, box)
        put(PSD, box)
    for box in nplus:
        put(ACTIV, box)
    for box in nwell:
        put(NWELL, box)
    violations = []
    isolation.check_nplus_reach(isolation.Shapes(layout, cell), violations)
    return far_parts(f"isolation FAIL vcsel_unit {line}" for line in violations)


TIE = (0.0, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("gap, passes", [(19.95, True), (20.05, False)])
def test_nplus_beside_a_tie_at_the_reach(gap, passes):
    # the far edge of the n+ box lies gap um from the tie
    far = drawn([TIE], [(gap, 0.0, 1.0 + gap, 1.0)])
    assert (far == []) == passes


@pytest.mark.parametrize("gap, passes", [(19.97, True), (20.03, False)])
def test_nplus_diagonal_to_a_tie_at_the_reach(gap, passes):
    # the far corner of the n+ box lies gap um from the tie's corner, at 45 degrees
    step = round(gap / math.sqrt(2), 3)
    far = drawn([TIE], [(step, step, 1.0 + step, 1.0 + step)])
    assert (far == []) == passes


def test_only_the_part_beyond_the_reach_is_reported():
    # a bar whose near end touches the reach, as a wide device's diffusion does
    assert drawn([TIE], [(2.0, 0.0, 40.0, 1.0)]) == [(21.0, 0.0, 40.0, 1.0)]


@pytest.mark.parametrize("near_first", [True, False])
def test_the_nearest_of_two_ties_counts(near_first):
    near, far_tie = (0.0, 0.0, 1.0, 1.0), (61.0, 0.0, 62.0, 1.0)
    ties = [near, far_tie] if near_first else [far_tie, near]
    assert drawn(ties, [(11.0, 0.0, 12.0, 1.0)]) == []
    assert drawn(ties, [(49.0, 0.0, 50.0, 1.0)]) == []
    assert drawn(ties, [(31.0, 0.0, 32.0, 1.0)]) == [(31.0, 0.0, 32.0, 1.0)]


def test_a_tie_ring_reaches_only_from_its_sides():
    # a closed ring 1 um wide around a hole of 98 um
    sides = [(0.0, 0.0, 100.0, 1.0), (0.0, 99.0, 100.0, 100.0),
             (0.0, 1.0, 1.0, 99.0), (99.0, 1.0, 100.0, 99.0)]
    assert drawn(sides, [(49.0, 49.0, 51.0, 51.0)]) == [(49.0, 49.0, 51.0, 51.0)]
    assert drawn(sides, [(20.0, 49.0, 21.0, 51.0)]) == []


def test_nplus_inside_nwell_is_not_judged():
    assert drawn([TIE], [(40.0, 0.0, 42.0, 1.0)], nwell=[(39.0, -1.0, 43.0, 2.0)]) == []


def test_pplus_inside_nwell_is_no_tie():
    pplus = (10.0, 0.0, 11.0, 1.0)
    far = drawn([], [(30.0, 0.0, 31.0, 1.0)], nwell=[(9.0, -1.0, 12.0, 2.0)], pplus_in_nwell=[pplus])
    assert far == [(30.0, 0.0, 31.0, 1.0)]


def test_nplus_with_no_tie_at_all_fails():
    assert drawn([], [(0.0, 0.0, 1.0, 1.0)]) == [(0.0, 0.0, 1.0, 1.0)]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, lines = command(str(tmp_path / "none.gds"))
    assert code == 2
    assert lines == [f"isolation FAIL vcsel_unit: {tmp_path / 'none.gds'}: no such file"]


def test_garbled_gds_fails():
    code, lines = command(str(CASES / "garbled_gds.txt"))
    assert code == 2
    assert lines[-1].endswith("not a GDS file")


def test_truncated_gds_fails(intact, tmp_path):
    whole = tmp_path / "whole.gds"
    intact.write(str(whole))
    data = whole.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    code, lines = command(str(cut))
    assert code == 2
    assert "unreadable GDS" in lines[-1]


def test_missing_top_cell_fails(intact, tmp_path):
    copy = intact.dup()
    copy.rename_cell(copy.cell("vcsel_unit").cell_index(), "other")
    code, lines = run(copy, tmp_path)
    assert code == 2
    assert lines[-1].endswith("no top cell vcsel_unit")


@pytest.mark.parametrize("block", ["no_such_block", "vcsel-unit", "layout"])
def test_unknown_block_fails(intact, tmp_path, block):
    path = tmp_path / "cell.gds"
    intact.write(str(path))
    result = subprocess.run([sys.executable, "-m", "taivo.checks.isolation", str(path),
                             "--block", block], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 2
    assert result.stdout.startswith(f"isolation FAIL {block}:")


# ------------------------------------------------------------------
# isolbox include
# ------------------------------------------------------------------
def include_rows(text):
    """Ports of the subckt and net -> (l, w) in um of each isolbox instance."""
    ports = re.search(r"^\.subckt vcsel_unit_wells (.+)$", text, re.M).group(1).split()
    rows = {}
    for match in re.finditer(r"^X(\w+) (\w+) VDD VSS isolbox l=([\d.]+)u w=([\d.]+)u$", text, re.M):
        rows[match.group(2)] = (float(match.group(3)), float(match.group(4)))
    return ports, rows


def hand_check(text, layout):
    """Mismatches of each isolbox's l and w against the drawn nBuLay and p-well."""
    _, rows = include_rows(text)
    wrong = []
    for net, members in WELLS.items():
        drawn, pwell, _ = well_of(layout, members[0])
        area = drawn.area() * layout.dbu ** 2
        perimeter = drawn.perimeter() * layout.dbu
        l, w = rows[net]

        # outer edge ISO_RIM beyond the nBuLay, and the model's inner p-well
        checks = {
            "area":      (l * w, area + ISO_RIM * perimeter + 4 * ISO_RIM ** 2),
            "perimeter": (2 * (l + w), perimeter + 8 * ISO_RIM),
            "p-well":    ((l - 2 * ISO_RING) * (w - 2 * ISO_RING), pwell.area() * layout.dbu ** 2),
        }
        for name, (model, hand) in checks.items():
            if not math.isclose(model, hand, rel_tol=1e-3):
                wrong.append(f"{net} {name}: {model:.3f} against {hand:.3f}")
    return wrong


@pytest.fixture(scope="module")
def include(intact, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells")
    gds, spice = folder / "cell.gds", folder / "wells.spice"
    intact.write(str(gds))
    code, lines = command(str(gds), "--include", str(spice))
    assert code == 0, lines
    return spice.read_text()


def test_include_names_its_generator(include):
    assert include.startswith("* vcsel_unit_wells, written by taivo/checks/isolation.py")


def test_include_matches_the_drawn_wells(include, intact):
    ports, rows = include_rows(include)
    assert ports == ["W1", "W3", "W4", "VDD", "VSS"]
    assert set(rows) == set(WELLS)
    assert hand_check(include, intact) == []


@pytest.mark.parametrize("field", ["l", "w"])
def test_hand_check_catches_a_factor_of_two(include, intact, field):
    def doubled(match):
        return f"{field}={2 * float(match.group(1)):.3f}u"
    wrong = re.sub(rf"(?<= ){field}=([\d.]+)u", doubled, include, count=1)
    assert wrong != include
    assert hand_check(wrong, intact)


def test_include_states_the_well_by_hand():
    # nBuLay of 12.5 x 6.4 um in a 1.05 um NWell ring whose outer edge lies 0.4 um beyond it
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    top.shapes(layout.layer(*NBULAY)).insert(db.Box(0, 0, 12500, 6400))
    ring = db.Region(db.Box(-400, -400, 12900, 6800)) - db.Region(db.Box(650, 650, 11850, 5750))
    top.shapes(layout.layer(*NWELL)).insert(ring)
    decl = isolation.Declaration("blk", {"MA": ("nmos", "D", "G", "S", "B", "WA")}, [], [],
                                 "VDD", "VSS", None)
    found = {"MA": db.Region(db.Box(5000, 2500, 6000, 3500))}

    violations = []
    wells = isolation.check_wells(isolation.Shapes(layout, top), found, decl, violations)
    assert violations == []
    text = isolation.include_text(decl, wells, "blk.gds")
    match = re.search(r"^\* WA nBuLay ([\d.]+) x ([\d.]+) um, area ([\d.]+) um2, "
                      r"perimeter ([\d.]+) um$", text, re.M)
    assert match, text
    # 12.5 x 6.4 = 80 um2, 2 x (12.5 + 6.4) = 37.8 um
    assert [float(value) for value in match.groups()] == [12.5, 6.4, 80.0, 37.8]
    assert "XWA WA VDD VSS isolbox l=13.300u w=7.200u" in text.splitlines()


def test_no_include_is_written_on_a_violation(intact, tmp_path):
    spice = tmp_path / "wells.spice"
    code, _ = run(replaced(intact, NBULAY, db.Region()), tmp_path, "--include", str(spice))
    assert code == 1
    assert not spice.exists()


def test_isolbox_capacitance_matches_the_drawn_pwell(include, intact, tmp_path):
    # zero-bias junction of W1 to its ring, from the kit's model against
    # CJ_AREA and CJ_SIDE on the drawn p-well (the model's pj is pw - 3)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / "wells.spice").write_text(include)
    frequency = 1e6
    deck = [
        "isolbox junction of W1",
        f".lib {kit}/models/cornerDIO.lib dio_tt",
        ".include wells.spice",
        "vw1 w1 0 dc 0 ac 1",
        "xwells w1 0 0 0 0 vcsel_unit_wells",
        f".ac lin 1 {frequency} {frequency}",
        ".control",
        "run",
        f"let c_w1 = real(-imag(i(vw1))) / (2 * pi * {frequency})",
        "print c_w1",
        ".endc",
        ".end",
    ]
    (tmp_path / "ac.cir").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "ac.cir"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, HOME=str(tmp_path)), timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    _, pwell, _ = well_of(intact, "M1")
    area = pwell.area() * intact.dbu ** 2
    side = pwell.perimeter() * intact.dbu - 3
    assert read_value(result.stdout, "c_w1") == pytest.approx(CJ_AREA * area + CJ_SIDE * side,
                                                              rel=0.01)


def test_bench_instantiates_the_include_per_cell(include):
    ports, _ = include_rows(include)
    text = BENCH.read_text()
    slot = text[text.index(".subckt unit_slot"):text.index(".ends unit_slot")]
    lines = [line.split() for line in slot.splitlines() if line.startswith("xwells")]
    assert len(lines) == 1
    nets = lines[0][1:-1]
    assert lines[0][-1] == "vcsel_unit_wells"
    assert nets == [f"xdut.{port.lower()}" for port in ports[:3]] + ["vdd", "vss"]
