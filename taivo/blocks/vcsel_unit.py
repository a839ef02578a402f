# ------------------------------------------------------------------
# vcsel_unit.py   unit cell of the VCSEL driver
# ------------------------------------------------------------------
import argparse
import os
import sys
import tomllib

import klayout.db as db

from taivo.layout import pdk
from taivo.layout.geometry import Box, Drawing
from taivo.layout.mos import mos_block
from taivo.layout.route import Pin, TrackRouter

CELL = "vcsel_unit"
PORTS = ["LDN", "VDD", "VDDB", "VSS", "G1", "G2", "G3", "G4", "G5", "G6"]
SIZING = os.path.join(os.path.dirname(__file__), "vcsel_unit.toml")

# ------------------------------------------------------------------
# Devices: kind, drain, gate, source, body, isolated well
# ------------------------------------------------------------------
DEVICES = {
    "M1":  ("nmos", "LDN", "G1",   "NS",   "W1",   "W1"),
    "M2":  ("nmos", "NS",  "G2",   "VSS",  "VSS",  None),
    "M3":  ("nmos", "LDN", "G3",   "B",    "W3",   "W3"),
    "M4":  ("nmos", "B",   "G4",   "VSS",  "W4",   "W4"),
    "M5":  ("pmos", "A",   "G5",   "VDDB", "VDDB", None),
    "M6":  ("nmos", "A",   "G6",   "VSS",  "VSS",  None),
    "MB1A": ("nmos", "LDN", "NS",  "W1",   "W1",   "W1"),
    "MB1B": ("nmos", "NS",  "LDN", "W1",   "W1",   "W1"),
    "MB3A": ("nmos", "LDN", "B",   "W3",   "W3",   "W3"),
    "MB3B": ("nmos", "B",   "LDN", "W3",   "W3",   "W3"),
    "MB4A": ("nmos", "B",   "VSS", "W4",   "W4",   "W4"),
    "MB4B": ("nmos", "VSS", "B",   "W4",   "W4",   "W4"),
}
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# nets below VSS in some phase, with the wells their switches join
NEGATIVE_NETS = ["LDN", "B", "W1", "W3", "W4"]

# isolbox rings and the substrate under them
WELL_RING = "VDD"
SUBSTRATE = "VSS"

# guard rings: tap kind, ring net, devices inside
GUARD_RINGS = [
    ("p", "VSS",  ("M2", "M6")),
    ("n", "VDDB", ("M5",)),
]


def block_cell(name):
    return f"{CELL}_{name}"


def load_sizing(path=SIZING):
    with open(path, "rb") as handle:
        sizing = tomllib.load(handle)
    devices = {}
    for name in DEVICES:
        key = "body" if name.startswith("MB") else name
        entry = sizing["device"][key]
        devices[name] = (float(entry["finger_w"]), int(entry["ng"]), float(entry["l"]))
    cap = sizing["cap"]["Cb"]
    return devices, (float(cap["w"]), float(cap["l"]))


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------
def schematic(sizing=None):
    # Each transistor is written as m devices of one finger, as the extraction
    # sees it. The kit scales rbulko, rwello and rgo differently for one device
    # with ng fingers, which made the boosted rise read 286 ps against 532 ps.
    devices, (cap_w, cap_l) = sizing or load_sizing()
    lines = [f"* {CELL}, written by taivo/blocks/vcsel_unit.py from vcsel_unit.toml",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for name, (kind, drain, gate, source, body, _) in DEVICES.items():
        finger_w, ng, l = devices[name]
        lines.append(f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} "
                     f"w={finger_w:g}u l={l:g}u ng=1 m={ng}")
    lines.append(f"XCB A B cap_cmim w={cap_w:g}u l={cap_l:g}u")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
GROUP_GAP  = 3.0    # between wells and rings
ISO_MARGIN = 1.5    # block to the inner edge of an isolbox ring
ISO_RING   = 1.05   # isolbox NWell ring width drawn by the PCell
ISO_TAP    = (0.24, 0.81)   # its contacted Activ ring, inside the NWell ring
RING_GAP   = 1.0    # block to a guard ring
RING_WIDTH = 0.6    # tap ring

TRACK_WIDTH = {"LDN": 3.0, "NS": 2.0, "B": 3.0, "A": 3.0, "VSS": 3.0, "VDDB": 1.5}
TRACK_ORDER = ["W1", "W3", "W4", "NS", "B", "A", "G1", "G2", "G3", "G4", "G5", "G6",
               "VDD", "VDDB", "VSS", "LDN"]
STRAPS = {"LDN": 4, "NS": 4, "B": 3, "A": 3, "VSS": 4, "VDDB": 2}


def _pins(router, block, x, y, drain, gate, source, straps_of):
    for key, net in (("D", drain), ("S", source), ("G", gate)):
        box = block.pins[key].moved(x, y)
        count = 1 if key == "G" else straps_of(net, box)
        router.add(Pin(net, box, "Metal2", count, 1.0 if count > 1 else 0.6))


def _strap_count(net, box):
    if net not in STRAPS:
        return 1
    return max(1, min(STRAPS[net], int(box.width // 6)))


def _ring_pin(draw, router, side, net, length=1.4):
    """A Metal2 landing on the top left corner of a tap ring."""
    box = Box(side.x1, side.y1, side.x1 + length, side.y2)
    draw.via("Metal1", "Metal2", box)
    router.add(Pin(net, box, "Metal2", 1, 0.6))


def layout(sizing=None):
    devices, (cap_w, cap_l) = sizing or load_sizing()
    pdk.library()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    draw = Drawing(ly, CELL)
    router = TrackRouter(draw)

    blocks = {}
    for name, (kind, *_rest) in DEVICES.items():
        finger_w, ng, l = devices[name]
        bus = 0.5 if name.startswith("MB") else 1.0
        blocks[name] = mos_block(ly, block_cell(name), kind, finger_w, l, ng, bus)

    def put(name, x, y):
        block = blocks[name]
        draw.place(block.cell, x - block.outline.x1, y - block.outline.y1)
        kind, drain, gate, source, *_ = DEVICES[name]
        _pins(router, block, x - block.outline.x1, y - block.outline.y1,
              drain, gate, source, _strap_count)
        return Box(x, y, x + block.outline.width, y + block.outline.height)

    x = 0.0

    # M2 and M6 inside one p+ guard ring to VSS
    inner_x = x + RING_WIDTH + RING_GAP
    left = put("M2", inner_x, RING_WIDTH + RING_GAP)
    right = put("M6", left.x2 + 2.0, RING_WIDTH + RING_GAP)
    inner = Box(inner_x - RING_GAP, RING_WIDTH, right.x2 + RING_GAP,
                max(left.y2, right.y2) + RING_GAP)
    draw.tap_ring(inner, "p", RING_WIDTH)
    _ring_pin(draw, router, Box(inner.x1 - RING_WIDTH, inner.y2, inner.x2 + RING_WIDTH,
                                inner.y2 + RING_WIDTH), "VSS")
    x = inner.x2 + RING_WIDTH + GROUP_GAP

    # M5 inside an NWell with its n+ ring to VDDB
    nwell_margin = 0.6
    inner_x = x + nwell_margin + RING_WIDTH + RING_GAP
    box = put("M5", inner_x, nwell_margin + RING_WIDTH + RING_GAP)
    inner = box.grown(RING_GAP)
    outer = draw.tap_ring(inner, "n", RING_WIDTH)
    draw.box("NWell", outer.grown(nwell_margin))
    _ring_pin(draw, router, Box(inner.x1 - RING_WIDTH, inner.y2, inner.x2 + RING_WIDTH,
                                inner.y2 + RING_WIDTH), "VDDB")
    x = outer.x2 + nwell_margin + GROUP_GAP

    # isolated devices with their body switches and well taps
    for main, switches, well in (("M1", ("MB1A", "MB1B"), "W1"),
                                 ("M3", ("MB3A", "MB3B"), "W3"),
                                 ("M4", ("MB4A", "MB4B"), "W4")):
        origin_x = x + ISO_RING
        origin_y = ISO_RING
        cursor = origin_x + ISO_MARGIN
        top = 0.0
        for name in (main,) + switches:
            placed = put(name, cursor, origin_y + ISO_MARGIN)
            cursor = placed.x2 + 1.5
            top = max(top, placed.y2)
        tap = pdk.ptap1(ly, 2.0, 2.0)
        draw.place(tap, cursor, origin_y + ISO_MARGIN)
        tap_pin = Box(cursor + 0.15, origin_y + ISO_MARGIN + 0.15, cursor + 1.85, origin_y + ISO_MARGIN + 1.85)
        draw.via("Metal1", "Metal2", tap_pin)
        router.add(Pin(well, tap_pin, "Metal2", 1, 0.6))
        cursor += 2.0
        inner_w = cursor + ISO_MARGIN - origin_x
        inner_h = top + ISO_MARGIN - origin_y
        draw.place(pdk.isolbox(ly, inner_h + 2 * ISO_RING, inner_w + 2 * ISO_RING), origin_x, origin_y)
        near, far = ISO_TAP
        ring_top = Box(origin_x - far, origin_y + inner_h + near,
                       origin_x + inner_w + far, origin_y + inner_h + far)
        _ring_pin(draw, router, ring_top, "VDD")
        x = origin_x + inner_w + ISO_RING + GROUP_GAP

    # boost capacitor with its two tabs
    cap_x, cap_y = x + 0.6, 0.6
    draw.place(pdk.cmim(ly, cap_w, cap_l), cap_x, cap_y)
    plate_top = cap_y + cap_l + 0.6
    tab_b = Box(cap_x - 0.6, plate_top - 0.1, cap_x + 6.0, plate_top + 3.5)
    draw.box("Metal5", tab_b)
    pin_b = Box(tab_b.x1, plate_top + 1.5, tab_b.x2, tab_b.y2)
    draw.via("Metal4", "Metal5", pin_b)
    router.add(Pin("B", pin_b, "Metal4", 3, 1.0))
    tab_a = Box(cap_x + cap_w - 8.0, cap_y + cap_l - 3.0, cap_x + cap_w - 0.54, plate_top + 5.0)
    draw.box("TopMetal1", tab_a)
    stack = pdk.via_stack(ly, "Metal4", "TopMetal1", 6, 3)
    draw.place(stack, tab_a.center[0], plate_top + 3.2)
    pin_a = Box(tab_a.center[0] - 1.4, plate_top + 3.2 - 0.5, tab_a.center[0] + 1.4, plate_top + 3.2 + 0.5)
    router.add(Pin("A", pin_a, "Metal4", 2, 0.8))

    # tracks and ports
    row_top = draw.bbox().y2
    tracks = router.route(row_top + 2.0, TRACK_WIDTH, TRACK_ORDER)
    for port in PORTS:
        track = tracks[port]
        height = min(track.height, 0.8)
        width = min(track.width, 2.0)
        pin = Box(track.x1, track.y1, track.x1 + width, track.y1 + height)
        draw.label("Metal4", port, track.x1 + width / 2, track.y1 + height / 2, pin)
    return ly, draw.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write the {CELL} schematic and layout")
    parser.add_argument("--spice", default=f"cells/{CELL}.spice")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    args = parser.parse_args(argv)
    sizing = load_sizing()
    try:
        ly, _ = layout(sizing)
    except pdk.KitError as error:
        sys.exit(f"{CELL}: {error}")
    os.makedirs(os.path.dirname(args.spice) or ".", exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(schematic(sizing))
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    ly.write(args.gds)
    print(f"wrote {args.spice} and {args.gds}")


if __name__ == "__main__":
    main()
