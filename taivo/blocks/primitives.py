# ------------------------------------------------------------------
# primitives.py   demo cells of the layout primitives
# ------------------------------------------------------------------
import argparse
import os
import sys

from taivo.layout import pdk, rings, straps
from taivo.layout.arrays import Pin, label_ports, mirror_array, route_row, unit_array
from taivo.layout.cmim_array import cmim_array
from taivo.layout.geometry import Box, Drawing, snap
from taivo.layout.mos import mos_block

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------
# 1:8 mirror of 16/2 um units. IREF_MA sets each unit near 0.4 V of
# overdrive (gm/Id about 4 /V at tt), where the 7 mV um threshold
# mismatch of a 32 um2 unit gives about 0.5% of current.
MIRROR_UNIT    = {"finger_w": 8.0, "l": 2.0, "ng": 2}
MIRROR_DEVICES = {"MREF": ("IN", 1), "MOUT": ("OUT", 8)}
IREF_MA        = 0.1

UNIT_DEVICE = {"finger_w": 2.0, "l": 0.6, "ng": 4}
UNIT_COUNT  = 16

# units of the unit cell's boost capacitor; with 10 um units the wiring and
# plate parasitics reach 2.7% of the array at ss_hot (doc/primitives.rst)
CMIM = {"unit_w": 28.8, "unit_l": 28.8, "columns": 4, "rows": 4}

RING_NMOS = {"finger_w": 2.0, "l": 0.6, "ng": 4}
RING_PMOS = {"finger_w": 2.0, "l": 0.5, "ng": 4}
RING_GAP  = 1.0      # device to a tap ring
ISO_GAP   = 1.5      # well ring to the inner edge of the isolbox

# a drain stripe carries STRAP_MA / (ng / 2) = 0.33 mA, within the 0.36 mA of narrow Metal1
STRAP_MA     = 4.0
STRAP_DEVICE = {"finger_w": 3.0, "l": 0.6, "ng": 24}
STRAP_RISE   = 3.0   # ring to the stack up to TopMetal1
STRAP_RUN    = 10.0  # TopMetal1 strap beyond its stack

PORTS = {
    "demo_mirror":       ["IN", "OUT", "VSS"],
    "demo_unit_array":   ["G", "VSS"] + [f"D{code}" for code in range(1, UNIT_COUNT + 1)],
    "demo_cmim_array":   ["PLUS", "MINUS", "VSS"],
    "demo_ptap_ring":    ["D", "G", "VSS"],
    "demo_ntap_ring":    ["D", "G", "VDD"],
    "demo_isolbox_ring": ["D", "G", "S", "W", "VDD"],
    "demo_strap":        ["D", "G", "VSS"],
}
CELLS = list(PORTS)


# ------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------
def _mos(name, drain, gate, source, body, model, size, units=1):
    # m devices of one finger, as the extraction sees them
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={size['finger_w']:g}u l={size['l']:g}u ng=1 m={size['ng'] * units}")


def schematic(cell):
    if cell not in PORTS:
        raise ValueError(f"no demo cell '{cell}'; known: {', '.join(CELLS)}")
    lines = []
    if cell == "demo_mirror":
        for name, (drain, units) in MIRROR_DEVICES.items():
            lines.append(_mos(name, drain, "IN", "VSS", "VSS", NMOS, MIRROR_UNIT, units))
        lines.append(_mos("MDUMMY", "VSS", "VSS", "VSS", "VSS", NMOS, MIRROR_UNIT, 2))
    elif cell == "demo_unit_array":
        for code in range(1, UNIT_COUNT + 1):
            lines.append(_mos(f"MU{code}", f"D{code}", "G", "VSS", "VSS", NMOS, UNIT_DEVICE))
        lines.append(_mos("MDUMMY", "VSS", "VSS", "VSS", "VSS", NMOS, UNIT_DEVICE, 2))
    elif cell == "demo_cmim_array":
        for unit in range(1, CMIM["columns"] * CMIM["rows"] + 1):
            lines.append(f"XC{unit} PLUS MINUS cap_cmim w={CMIM['unit_w']:g}u l={CMIM['unit_l']:g}u")
    elif cell == "demo_ptap_ring":
        lines.append(_mos("M1", "D", "G", "VSS", "VSS", NMOS, RING_NMOS))
    elif cell == "demo_ntap_ring":
        lines.append(_mos("M1", "D", "G", "VDD", "VDD", PMOS, RING_PMOS))
    elif cell == "demo_isolbox_ring":
        lines.append(_mos("M1", "D", "G", "S", "W", NMOS, RING_NMOS))
    elif cell == "demo_strap":
        lines.append(_mos("M1", "D", "G", "VSS", "VSS", NMOS, STRAP_DEVICE))
    header = [f"* {cell}, written by taivo/blocks/primitives.py",
              f".subckt {cell} {' '.join(PORTS[cell])}"]
    return "\n".join(header + lines + [f".ends {cell}"]) + "\n"


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------
def _block(draw, kind, size, x, y, bus=1.0):
    block = mos_block(draw.layout, f"{draw.cell.name}_{kind}", kind,
                      size["finger_w"], size["l"], size["ng"], bus)
    dx, dy = x - block.outline.x1, y - block.outline.y1
    draw.place(block.cell, dx, dy)
    pins = {key: box.moved(dx, dy) for key, box in block.pins.items()}
    return Box(x, y, x + block.outline.width, y + block.outline.height), pins


def mirror_layout():
    ly = pdk.new_layout()
    currents = {"IN": IREF_MA, "OUT": 8 * IREF_MA, "VSS": 9 * IREF_MA}
    array = mirror_array(ly, "demo_mirror", MIRROR_DEVICES, gate="IN", source="VSS",
                         currents=currents, **MIRROR_UNIT)
    return ly, array


def unit_array_layout():
    ly = pdk.new_layout()
    unit = mos_block(ly, "demo_unit_array_unit", "nmos", **UNIT_DEVICE)
    array = unit_array(ly, "demo_unit_array", unit, UNIT_COUNT,
                       nets={"D": "D{code}", "G": "G", "S": "VSS"},
                       dummy_nets={"D": "VSS", "G": "VSS", "S": "VSS"},
                       ring="p", ring_net="VSS", track_order=["VSS", "G"])
    return ly, array


def cmim_array_layout():
    ly = pdk.new_layout()
    array = cmim_array(ly, "demo_cmim_array", CMIM["unit_w"], CMIM["unit_l"],
                       CMIM["columns"], CMIM["rows"], ring="p", ring_net="VSS")
    return ly, array


def _tap_ring_demo(cell, kind, size, ring, net):
    ly = pdk.new_layout()
    draw = Drawing(ly, cell)
    start = rings.WIDTH + RING_GAP + (rings.WELL if kind == "pmos" else 0.0)
    box, pins = _block(draw, kind, size, start, start)
    guard = ring(draw, box.grown(RING_GAP), net)
    nets = {"D": "D", "G": "G", "S": net}
    wires = [Pin(nets[key], pins[key]) for key in ("D", "S", "G")] + [Pin(net, guard.pin)]
    _, ports = route_row(draw, wires, guard.outer.y2 + 2.0)
    label_ports(draw, ports)
    return ly, guard


def ptap_ring_layout():
    return _tap_ring_demo("demo_ptap_ring", "nmos", RING_NMOS, rings.ptap_ring, "VSS")


def ntap_ring_layout():
    return _tap_ring_demo("demo_ntap_ring", "pmos", RING_PMOS, rings.ntap_ring, "VDD")


def isolbox_ring_layout():
    ly = pdk.new_layout()
    draw = Drawing(ly, "demo_isolbox_ring")
    start = rings.ISOLBOX_NWELL + ISO_GAP + rings.WIDTH + RING_GAP
    box, pins = _block(draw, "nmos", RING_NMOS, start, start)
    well = rings.ptap_ring(draw, box.grown(RING_GAP), "W")
    isolation = rings.isolbox_ring(draw, well.outer.grown(ISO_GAP), "VDD")
    wires = [Pin("D", pins["D"]), Pin("S", pins["S"]), Pin("G", pins["G"]),
             Pin("W", well.pin), Pin("VDD", isolation.pin)]
    _, ports = route_row(draw, wires, isolation.outer.y2 + 2.0)
    label_ports(draw, ports)
    return ly, isolation


def strap_layout():
    ly = pdk.new_layout()
    draw = Drawing(ly, "demo_strap")
    bus = straps.strap(STRAP_MA, "Metal2").width
    start = rings.WIDTH + RING_GAP
    box, pins = _block(draw, "nmos", STRAP_DEVICE, start, start, bus)
    guard = rings.ptap_ring(draw, box.grown(RING_GAP), "VSS")
    line = straps.strap(STRAP_MA, "Metal3")
    half = line.width / 2

    # drain: Metal3 up from its bus, a stack to TopMetal1, and the output strap
    drain = pins["D"]
    x = snap(drain.x1 + drain.width / 3)
    straps.draw_landing(draw, line, x, drain.center[1])
    stack_y = guard.outer.y2 + STRAP_RISE
    draw.rect("Metal3", x - half, drain.center[1], x + half, stack_y)
    pad = straps.draw_stack(draw, STRAP_MA, "Metal3", "TopMetal1", x, stack_y)
    output = straps.strap(STRAP_MA, "TopMetal1")
    end = pad.y2 + STRAP_RUN
    draw.rect("TopMetal1", x - output.width / 2, pad.y1, x + output.width / 2, end)
    ports = {"D": ("TopMetal1", Box(x - output.width / 2, end - output.width, x + output.width / 2, end))}

    # source: Metal3 down from its bus across the ring, tied to it on the way
    source = pins["S"]
    x = snap(source.x1 + 2 * source.width / 3)
    straps.draw_landing(draw, line, x, source.center[1])
    bottom = guard.outer.y1 - STRAP_RISE
    draw.rect("Metal3", x - half, bottom, x + half, source.center[1])
    draw.via("Metal1", "Metal3", Box(x - half, guard.outer.y1, x + half, guard.outer.y1 + rings.WIDTH))
    ports["VSS"] = ("Metal3", Box(x - half, bottom, x + half, bottom + 1.0))

    gate = pins["G"]
    ports["G"] = ("Metal2", Box(gate.x1, gate.y1, gate.x1 + 2.0, gate.y2))
    label_ports(draw, ports)
    return ly, (line, output)


LAYOUTS = {
    "demo_mirror":       mirror_layout,
    "demo_unit_array":   unit_array_layout,
    "demo_cmim_array":   cmim_array_layout,
    "demo_ptap_ring":    ptap_ring_layout,
    "demo_ntap_ring":    ntap_ring_layout,
    "demo_isolbox_ring": isolbox_ring_layout,
    "demo_strap":        strap_layout,
}


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def build(spice_dir, gds_dir, cells=None):
    """Writes each demo cell's schematic and layout; returns what each layout gave."""
    chosen = cells or CELLS
    unknown = [cell for cell in chosen if cell not in LAYOUTS]
    if unknown:
        raise ValueError(f"no demo cells {unknown}; known: {', '.join(CELLS)}")
    os.makedirs(spice_dir, exist_ok=True)
    os.makedirs(gds_dir, exist_ok=True)
    results = {}
    for cell in chosen:
        ly, result = LAYOUTS[cell]()
        with open(os.path.join(spice_dir, f"{cell}.spice"), "w") as handle:
            handle.write(schematic(cell))
        ly.write(os.path.join(gds_dir, f"{cell}.gds"))
        results[cell] = result
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the schematics and layouts of the primitives' demo cells")
    parser.add_argument("--spice-dir", default="cells")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("cells", nargs="*", help=f"some of: {' '.join(CELLS)}")
    args = parser.parse_args(argv)
    try:
        build(args.spice_dir, args.gds_dir, args.cells)
    except (pdk.KitError, ValueError) as error:
        sys.exit(f"primitives: {error}")
    print(f"wrote {len(args.cells or CELLS)} demo cells to {args.spice_dir} and {args.gds_dir}")


if __name__ == "__main__":
    main()
