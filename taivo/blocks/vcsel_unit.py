# ------------------------------------------------------------------
# vcsel_unit.py   unit cell of the VCSEL driver
# ------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass

import klayout.db as db

from taivo.layout import pdk, rings, straps
from taivo.layout.geometry import Box, Drawing, snap
from taivo.layout.mos import mos_block
from taivo.layout.route import TOP_SPACE, Pin, TrackRouter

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
RING_GAP   = 1.0    # block to a guard ring
RING_WIDTH = rings.WIDTH
SLOT_SPACE = 0.45   # between straps on one device

# the current-carrying nets on TopMetal1 next to the row, LDN first to keep its straps short
TOP_NETS    = ["LDN", "B", "A", "VSS", "NS"]
TRACK_WIDTH = {"VDDB": 1.5}
TRACK_ORDER = TOP_NETS + ["W1", "W3", "W4", "G1", "G2", "G3", "G4", "G5", "G6", "VDD", "VDDB"]
STRAPS = {"LDN": 4, "NS": 4, "B": 3, "A": 3, "VSS": 4, "VDDB": 2}
STRAP_STACKS = [("Metal3",), ("Metal3", "Metal4"), ("Metal3", "Metal4", "Metal5")]

# ------------------------------------------------------------------
# Currents (mA)
# ------------------------------------------------------------------
DRIVE_MA = 30.0     # unit current in the drive phase
BOOST_MA = 51.0     # peak Cb current of the one fired cell at code 4 (i_cb_peak_ma_4)

DEVICE_CURRENT = {"M1": DRIVE_MA, "M2": DRIVE_MA, "M3": BOOST_MA, "M6": BOOST_MA}
NET_CURRENT    = {"LDN": BOOST_MA, "NS": DRIVE_MA, "B": BOOST_MA, "A": BOOST_MA,
                  "VSS": BOOST_MA}
CURRENT_STRAPS = 2  # straps per drain or source bus of a device above

# finger pitch of the hv PCells at the drawn lengths, and the widened stripes
FINGER_PITCH = {"nmos": 0.98, "pmos": 0.88}
STRIPE_SPACE = 0.24   # wide Metal2 lines (Mn.e); Metal1 needs 0.22 (M1.e)
VIA_STRIPE   = 0.39   # narrowest stripe that holds a Via1 column


@dataclass
class Wire:
    net:     str
    path:    str      # what the wire is, e.g. "M1 drain stripe"
    layers:  tuple    # stacked metals that carry the current together
    box:     Box
    width:   float    # across the current (um)
    current: float    # mA

    @property
    def capacity(self):
        return sum(straps.capacity(self.width, layer) for layer in self.layers)


def stripe_width(current_ma, pitch):
    """Stacked Metal1 and Metal2 width over a finger stripe, at most what the pitch allows."""
    widest = snap(pitch - STRIPE_SPACE)
    width = VIA_STRIPE
    while width < widest - 1e-9:
        if sum(straps.capacity(width, layer) for layer in ("Metal1", "Metal2")) >= current_ma:
            return width
        width = snap(width + 0.01)
    return widest


def _pins(router, block, x, y, drain, gate, source, straps_of):
    for key, net in (("D", drain), ("S", source), ("G", gate)):
        box = block.pins[key].moved(x, y)
        count = 1 if key == "G" else straps_of(net, box)
        router.add(Pin(net, box, "Metal2", count, 1.0 if count > 1 else 0.6))


def strap_stack(current_ma, slot):
    """Fewest stacked metals, and their width within slot, that carry the current;
    the widest stack at the full slot where none does."""
    for layers in STRAP_STACKS:
        width = max(straps.LINES[layer].least_w for layer in layers)
        while width <= slot + 1e-9:
            if sum(straps.capacity(width, layer) for layer in layers) >= current_ma - 1e-9:
                return layers, width
            width = snap(width + 0.01, 0.01)
    return STRAP_STACKS[-1], snap(slot, 0.01)


def _current_pins(router, struts, name, block, x, y, drain, gate, source):
    """A gate strap at the left end, then drain and source straps in turn, each
    as wide as its share of the device current needs or its slot allows."""
    current = DEVICE_CURRENT[name]
    gate_pin = block.pins["G"].moved(x, y)
    router.add(Pin(gate, Box(gate_pin.x1, gate_pin.y1, gate_pin.x1 + 0.61, gate_pin.y2), "Metal2", 1, 0.6))
    drain_pin, source_pin = block.pins["D"].moved(x, y), block.pins["S"].moved(x, y)
    left = gate_pin.x1 + 0.61 + SLOT_SPACE
    count = 2 * CURRENT_STRAPS
    slot = snap((drain_pin.x2 - left - (count - 1) * SLOT_SPACE) / count - 0.005, 0.01)
    layers, width = strap_stack(current / CURRENT_STRAPS, snap(slot - 0.01, 0.01))
    for index in range(count):
        net, pin = (drain, drain_pin) if index % 2 == 0 else (source, source_pin)
        x1 = snap(left + index * (slot + SLOT_SPACE), 0.01)
        strap_pin = Pin(net, Box(x1, pin.y1, x1 + slot, pin.y2), "Metal2", 1, width,
                        current / CURRENT_STRAPS, layers)
        router.add(strap_pin)
        centre = snap(x1 + slot / 2)
        strap = Box(centre - width / 2, pin.y1, centre + width / 2, pin.y2)
        struts.append((strap_pin, Wire(net, f"{name} {'drain' if index % 2 == 0 else 'source'} strap",
                                       layers, strap, width, current / CURRENT_STRAPS)))
    for key, net, pin in (("drain", drain, drain_pin), ("source", source, source_pin)):
        struts.append((None, Wire(net, f"{name} {key} bus", ("Metal1", "Metal2"), pin, pin.height,
                                  current / (2 * CURRENT_STRAPS))))


def _strap_count(net, box):
    if net not in STRAPS:
        return 1
    return max(1, min(STRAPS[net], int(box.width // 6)))


def layout(sizing=None):
    ly, cell, _ = layout_with_wiring(sizing)
    return ly, cell


def layout_with_wiring(sizing=None):
    """The cell, and every wire sized for a current with the current it carries."""
    devices, (cap_w, cap_l) = sizing or load_sizing()
    pdk.library()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    draw = Drawing(ly, CELL)
    router = TrackRouter(draw)
    wires, struts = [], []

    blocks = {}
    for name, (kind, *_rest) in DEVICES.items():
        finger_w, ng, l = devices[name]
        bus = 0.5 if name.startswith("MB") else 1.0
        stripe = None
        if name in DEVICE_CURRENT:
            current = DEVICE_CURRENT[name]
            bus = max(bus, straps.width(current / (2 * CURRENT_STRAPS), "Metal2"))
            stripe = stripe_width(2 * current / ng, FINGER_PITCH[kind])
        blocks[name] = mos_block(ly, block_cell(name), kind, finger_w, l, ng, bus, stripe)

    def put(name, x, y):
        block = blocks[name]
        dx, dy = x - block.outline.x1, y - block.outline.y1
        draw.place(block.cell, dx, dy)
        kind, drain, gate, source, *_ = DEVICES[name]
        if name in DEVICE_CURRENT:
            _current_pins(router, struts, name, block, dx, dy, drain, gate, source)
        else:
            _pins(router, block, dx, dy, drain, gate, source, _strap_count)
        return Box(x, y, x + block.outline.width, y + block.outline.height)

    x = 0.0

    # M2 and M6 inside one p+ guard ring to VSS
    inner_x = x + RING_WIDTH + RING_GAP
    left = put("M2", inner_x, RING_WIDTH + RING_GAP)
    right = put("M6", left.x2 + 2.0, RING_WIDTH + RING_GAP)
    inner = Box(inner_x - RING_GAP, RING_WIDTH, right.x2 + RING_GAP,
                max(left.y2, right.y2) + RING_GAP)
    guard = rings.ptap_ring(draw, inner, "VSS")
    router.add(Pin("VSS", guard.pin, "Metal2", 1, 0.6))
    x = guard.outer.x2 + GROUP_GAP

    # M5 inside an NWell with its n+ ring to VDDB
    start = rings.WELL + RING_WIDTH + RING_GAP
    box = put("M5", x + start, start)
    guard = rings.ntap_ring(draw, box.grown(RING_GAP), "VDDB")
    router.add(Pin("VDDB", guard.pin, "Metal2", 1, 0.6))
    x = guard.outer.x2 + GROUP_GAP

    # isolated devices with their body switches and well taps
    for main, switches, well in (("M1", ("MB1A", "MB1B"), "W1"),
                                 ("M3", ("MB3A", "MB3B"), "W3"),
                                 ("M4", ("MB4A", "MB4B"), "W4")):
        origin_x = x + rings.ISOLBOX_NWELL
        origin_y = rings.ISOLBOX_NWELL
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
        inner = Box(origin_x, origin_y, cursor + ISO_MARGIN, top + ISO_MARGIN)
        isolation = rings.isolbox_ring(draw, inner, WELL_RING)
        router.add(Pin(WELL_RING, isolation.pin, "Metal2", 1, 0.6))
        x = isolation.outer.x2 + GROUP_GAP

    # boost capacitor, its bottom plate up through a Metal5 tab and its top plate straight up
    cap_x, cap_y = x + 0.6, 0.6
    draw.place(pdk.cmim(ly, cap_w, cap_l), cap_x, cap_y)
    plate_top = cap_y + cap_l + 0.6
    lead = straps.width(BOOST_MA, "TopMetal1")
    top_plate = Box(cap_x + 0.54, cap_y + 0.54, cap_x + cap_w - 0.54, cap_y + cap_l - 0.54)
    pin_a = Box(top_plate.x2 - lead, top_plate.y2 - 3.0, top_plate.x2, top_plate.y2)
    router.add(Pin("A", pin_a, "TopMetal1", 1, lead, BOOST_MA, ("TopMetal1",)))
    bar_b = Box(cap_x - 0.6, top_plate.y2 + TOP_SPACE, pin_a.x1 - TOP_SPACE, top_plate.y2 + TOP_SPACE + lead)
    tab_b = Box(cap_x - 0.6, plate_top - 0.1, cap_x + cap_w + 0.6, bar_b.y2)
    draw.box("Metal5", tab_b)
    draw.box("TopMetal1", bar_b)
    rule = straps.CUTS["TopVia1"]
    if draw.cut_array("TopVia1", bar_b, rule.size, rule.pitch, rule.above) < straps.cuts(BOOST_MA, "TopVia1"):
        raise ValueError("the bottom plate bar of Cb holds too few TopVia1")
    router.add(Pin("B", bar_b, "TopMetal1", 1, lead, BOOST_MA, ("TopMetal1",)))
    wires.append(Wire("B", "Cb bottom plate tab", ("Metal5",), tab_b, tab_b.width, BOOST_MA))
    wires.append(Wire("B", "Cb bottom plate bus", ("TopMetal1",), bar_b, bar_b.height, BOOST_MA))
    wires.append(Wire("A", "Cb top plate tab", ("TopMetal1",), pin_a, pin_a.width, BOOST_MA))

    # tracks and ports
    row_top = draw.bbox().y2
    widths = dict(TRACK_WIDTH)
    for net, current in NET_CURRENT.items():
        widths[net] = straps.width(current, "TopMetal1")
    tracks = router.route(row_top + 2.0, widths, TRACK_ORDER, TOP_NETS)
    for pin, wire in struts:
        if pin is not None:
            wire.layers = pin.layers
        wires.append(wire)
    for net, current in NET_CURRENT.items():
        wires.append(Wire(net, f"{net} track", ("TopMetal1",), tracks[net], tracks[net].height, current))
    for port in PORTS:
        # a TopMetal1 net takes its label on the Metal4 of its first landing
        track = router.landings[port][0] if port in TOP_NETS else tracks[port]
        height = min(track.height, 0.8)
        width = min(track.width, 2.0)
        pin = Box(track.x1, track.y1, track.x1 + width, track.y1 + height)
        draw.label("Metal4", port, track.x1 + width / 2, track.y1 + height / 2, pin)

    # finger stripes in top-cell coordinates
    placed = {instance.cell_index: instance.dcplx_trans.disp for instance in draw.cell.each_inst()}
    for name, current in DEVICE_CURRENT.items():
        block, ng = blocks[name], devices[name][1]
        shift = placed[block.cell.cell_index()]
        for key, net in (("D", DEVICES[name][1]), ("S", DEVICES[name][3])):
            for finger in block.stripes[key]:
                wires.append(Wire(net, f"{name} {'drain' if key == 'D' else 'source'} stripe",
                                  ("Metal1", "Metal2"), finger.moved(shift.x, shift.y),
                                  finger.width, 2 * current / ng))
    return ly, draw.cell, wires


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
