# ------------------------------------------------------------------
# isolation.py   isolated wells and guard rings of a block layout
# ------------------------------------------------------------------
import argparse
import importlib
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from taivo.layout.geometry import LAYERS

# ------------------------------------------------------------------
# SG13G2 layers and rules
# ------------------------------------------------------------------
BLOCK_LAYERS = {"nSD:block": (7, 21), "nBuLay:block": (32, 21)}

RING_OVERLAP = 0.62   # NWell over nBuLay around an isolated well (nmosi.d)
TIE_REACH    = 6.0    # tie Activ beyond its nearest contact (LU.d, LU.d1)
NPLUS_REACH  = 20.0   # any part of n+ Activ outside NWell to a p+ tie (LU.b)
REACH_SIDES  = 64     # corners of the polygon inscribed in the reach circle

# The isolbox PCell (wellwidth 1.05u) draws its nBuLay 0.4 um inside the outer
# edge of its NWell ring, and its model's l and w are that outer edge.
ISOLBOX_RIM  = 0.4

GDS_HEADER   = b"\x00\x06\x00\x02"
DECLARED     = ("CELL", "DEVICES", "NEGATIVE_NETS", "GUARD_RINGS", "WELL_RING",
                "SUBSTRATE", "block_cell")


class InputError(Exception):
    pass


@dataclass
class Declaration:
    cell: str
    devices: dict       # name -> kind, drain, gate, source, body, isolated well
    negative: list
    guard_rings: list   # (tap kind, ring net, devices inside)
    well_ring: str
    substrate: str
    block_cell: object


@dataclass
class Well:
    net: str
    x: float            # drawn nBuLay, um
    y: float
    area: float
    perimeter: float

    @property
    def l(self):
        return self.x + 2 * ISOLBOX_RIM

    @property
    def w(self):
        return self.y + 2 * ISOLBOX_RIM


@dataclass
class Result:
    violations: list
    wells: list
    isolated: list
    rings: list


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
def declaration(block):
    """What the block's generator declares about its wells and rings."""
    module_name = f"taivo.blocks.{block}"
    if not block.isidentifier():
        raise InputError(f"unknown block '{block}'")
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name != module_name:
            raise
        raise InputError(f"unknown block '{block}'") from error
    missing = [name for name in DECLARED if not hasattr(module, name)]
    if missing:
        raise InputError(f"block '{block}' declares no {', '.join(missing)}")
    return Declaration(module.CELL, module.DEVICES, list(module.NEGATIVE_NETS),
                       list(module.GUARD_RINGS), module.WELL_RING, module.SUBSTRATE,
                       module.block_cell)


def read_layout(path, cell):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})") from error
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"{path}: no top cell {cell}")
    return layout, top


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
class Shapes:
    """Merged layers of one cell and its children."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._cache = {}

    def __getitem__(self, name):
        if name not in self._cache:
            number, datatype = BLOCK_LAYERS.get(name) or LAYERS[name]
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._cache[name] = region.merged()
        return self._cache[name]

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def um(self, value):
        return value * self.layout.dbu

    def um2(self, value):
        return value * self.layout.dbu ** 2


def _placements(layout, cell, target, trans=None):
    trans = trans or db.ICplxTrans()
    for instance in cell.each_inst():
        for each in instance.cell_inst.each_cplx_trans():
            placed = trans * each
            if instance.cell_index == target:
                yield placed
            else:
                yield from _placements(layout, layout.cell(instance.cell_index), target, placed)


def gates(layout, top, cell_name):
    """GatPoly AND Activ of every placement of a block, in the top cell."""
    block = layout.cell(cell_name)
    region = db.Region()
    if block is None:
        return region
    inner = Shapes(layout, block)
    own = inner["GatPoly"] & inner["Activ"]
    for trans in _placements(layout, top, block.cell_index()):
        region += own.transformed(trans)
    return region.merged()


def holes(region):
    """Each hole of a merged region with the polygon that surrounds it."""
    found = []
    for polygon in region.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append((db.Region(hole), polygon))
    return found


def enclosing(region, inside):
    """The polygon of region with a hole that holds all of inside, or None."""
    for hole, polygon in holes(region):
        if (inside - hole).is_empty():
            return db.Region(polygon)
    return None


# ------------------------------------------------------------------
# Isolated wells
# ------------------------------------------------------------------
def isolated_devices(decl):
    """NMOS with a terminal on a net that can go below VSS, or an isolated well."""
    negative = set(decl.negative)
    return [name for name, (kind, drain, _, source, body, well) in decl.devices.items()
            if kind == "nmos" and ({drain, source, body} & negative or well)]


def check_wells(shapes, found, decl, violations):
    """Isolation of every isolated NMOS that has gates, and the nBuLay of each well."""
    nbulay = shapes["nBuLay"] - shapes["nBuLay:block"]
    rings = holes(shapes["NWell"])
    ring_layer = shapes["NWell"] & nbulay
    overlap = shapes.dbu(RING_OVERLAP)

    outlines = {}
    for name in isolated_devices(decl):
        region = found[name]
        if region.is_empty():
            continue
        if not (region - nbulay).is_empty():
            violations.append(f"{name}: gate outside nBuLay")
            continue
        hole = next((hole for hole, _ in rings if (region - hole).is_empty()), None)
        if hole is None:
            violations.append(f"{name}: gate outside a closed NWell ring")
            continue
        if not ((hole.sized(overlap) - hole) - ring_layer).is_empty():
            violations.append(f"{name}: NWell ring over nBuLay narrower than "
                              f"{RING_OVERLAP} um (nmosi.d)")
            continue
        well = decl.devices[name][5]
        if well is None:
            violations.append(f"{name}: isolated but declares no well net")
            continue
        polygon = next(polygon for polygon in nbulay.each()
                       if (region - db.Region(polygon)).is_empty())
        outlines.setdefault(well, {})[polygon.bbox()] = polygon

    wells = []
    owners = {}
    for net in sorted(outlines):
        polygons = list(outlines[net].values())
        if len(polygons) != 1:
            violations.append(f"{net}: devices in {len(polygons)} nBuLay regions")
            continue
        polygon = polygons[0]
        owners.setdefault(polygon.bbox(), []).append(net)
        if not polygon.is_box():
            violations.append(f"{net}: nBuLay is not a rectangle, which the isolbox model needs")
            continue
        box = polygon.bbox()
        wells.append(Well(net, shapes.um(box.width()), shapes.um(box.height()),
                          shapes.um2(polygon.area()), shapes.um(polygon.perimeter())))
    for nets in owners.values():
        if len(nets) > 1:
            violations.append(f"{', '.join(nets)}: wells share one nBuLay region")
    return wells


# ------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------
def ring_name(kind, net, members):
    return f"{kind}+ ring {net} around {' '.join(members)}"


def nplus_activ(shapes):
    """Activ that is n+: outside pSD and nSD:block, or under nSD."""
    activ = shapes["Activ"]
    return ((activ - shapes["pSD"] - shapes["nSD:block"]) + (activ & shapes["nSD"])).merged()


def tie_activ(shapes, kind):
    """Substrate ties (p+) outside NWell or NWell ties (n+) inside it."""
    if kind == "p":
        return (shapes["Activ"] & shapes["pSD"]) - shapes["NWell"]
    return nplus_activ(shapes) & shapes["NWell"]


def check_ring(shapes, found, kind, net, members, violations):
    name = ring_name(kind, net, members)
    if kind not in ("p", "n"):
        violations.append(f"{name}: unknown tap kind '{kind}'")
        return False
    inside = db.Region()
    for member in members:
        inside += found[member]

    annulus = enclosing(tie_activ(shapes, kind), inside)
    if annulus is None:
        violations.append(f"{name}: no closed {kind}+ Activ ring")
        return False
    metal = enclosing(shapes["Metal1"] & annulus, inside)
    if metal is None:
        violations.append(f"{name}: no closed Metal1 on the ring")
        return False
    contacts = shapes["Cont"] & metal
    if not (annulus - contacts.sized(shapes.dbu(TIE_REACH))).is_empty():
        rule = "LU.d1" if kind == "p" else "LU.d"
        violations.append(f"{name}: ring Activ more than {TIE_REACH} um from a contact ({rule})")
        return False
    return True


def reach(shapes, region, distance):
    """All points within distance um of region. The circle is the polygon of
    REACH_SIDES corners inscribed in it, so a point up to 0.13% short of the
    distance (and one dbu) may fall outside, and none beyond it falls inside."""
    radius = shapes.dbu(distance)
    # each corner rounded towards the centre, so that none lies outside the circle
    circle = db.Polygon([db.Point(math.trunc(radius * math.cos(2 * math.pi * k / REACH_SIDES)),
                                  math.trunc(radius * math.sin(2 * math.pi * k / REACH_SIDES)))
                         for k in range(REACH_SIDES)])
    return region.minkowski_sum(circle).merged()


def check_nplus_reach(shapes, violations):
    """Every part of n+ Activ outside NWell within NPLUS_REACH of a p+ tie (LU.b).
    A tie in an isolated p-well counts, as it does for that well's devices."""
    far = (nplus_activ(shapes) - shapes["NWell"]) - reach(shapes, tie_activ(shapes, "p"), NPLUS_REACH)
    for polygon in far.each():
        box = polygon.bbox()
        violations.append(f"n+ Activ from ({shapes.um(box.left):.2f}, {shapes.um(box.bottom):.2f}) "
                          f"to ({shapes.um(box.right):.2f}, {shapes.um(box.top):.2f}) more than "
                          f"{NPLUS_REACH} um from a p+ tie (LU.b)")


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------
def check(layout, top, decl):
    shapes = Shapes(layout, top)
    violations = []

    found = {}
    for name in decl.devices:
        found[name] = gates(layout, top, decl.block_cell(name))
    for name, region in found.items():
        if region.is_empty():
            violations.append(f"{name}: no gates of {decl.block_cell(name)} in {decl.cell}")
    missing = {name for name, region in found.items() if region.is_empty()}
    wells = check_wells(shapes, found, decl, violations)
    check_nplus_reach(shapes, violations)

    rings = []
    for kind, net, members in decl.guard_rings:
        unknown = [member for member in members if member not in decl.devices]
        if unknown:
            violations.append(f"{ring_name(kind, net, members)}: undeclared {' '.join(unknown)}")
        elif not set(members) & missing and check_ring(shapes, found, kind, net, members,
                                                       violations):
            rings.append(ring_name(kind, net, members))
    return Result(violations, wells, isolated_devices(decl), rings)


# ------------------------------------------------------------------
# isolbox include
# ------------------------------------------------------------------
def include_text(decl, wells, source):
    nets = [well.net for well in wells]
    lines = [f"* {decl.cell}_wells, written by taivo/checks/isolation.py from {source}",
             "* isolbox junctions of the isolated wells, which Magic's extraction lacks",
             f".subckt {decl.cell}_wells {' '.join(nets)} {decl.well_ring} {decl.substrate}"]
    for well in wells:
        lines.append(f"* {well.net} nBuLay {well.x:.3f} x {well.y:.3f} um, "
                     f"area {well.area:.4f} um2, perimeter {well.perimeter:.3f} um")
        lines.append(f"X{well.net} {well.net} {decl.well_ring} {decl.substrate} isolbox "
                     f"l={well.l:.3f}u w={well.w:.3f}u")
    lines.append(f".ends {decl.cell}_wells")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m taivo.checks.isolation",
        description="isolated wells and guard rings of a block layout")
    parser.add_argument("gds")
    parser.add_argument("--block", required=True, help="generator in taivo.blocks")
    parser.add_argument("--include", help="SPICE file for the isolbox junctions of the wells")
    args = parser.parse_args(argv)

    try:
        decl = declaration(args.block)
        layout, top = read_layout(args.gds, decl.cell)
    except InputError as error:
        print(f"isolation FAIL {args.block}: {error}")
        return 2
    result = check(layout, top, decl)

    for line in result.violations:
        print(f"isolation FAIL {decl.cell} {line}")
    if result.violations:
        count = len(result.violations)
        print(f"isolation FAIL {decl.cell}: {count} violation{'s' * (count != 1)} in {args.gds}")
        return 1

    if args.include:
        os.makedirs(os.path.dirname(args.include) or ".", exist_ok=True)
        with open(args.include, "w") as handle:
            handle.write(include_text(decl, result.wells, args.gds))
    wells = " ".join(well.net for well in result.wells)
    print(f"isolation PASS {decl.cell}: {len(result.isolated)} NMOS in isolated wells "
          f"{wells or 'none'}, guard rings closed: {', '.join(result.rings) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
