# ------------------------------------------------------------------
# vcsel_unit.py   unit cell of the VCSEL driver
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


from taivo.layout import pdk, rings, straps
from taivo.layout.geometry import Box, Drawing, snap
from taivo.layout.mos import FINGER_M1, mos_block
from taivo.layout.route import CUT_BELOW, TOP_SPACE, Pin, TrackRouter, fit

CELL = "vcsel_unit"
PORTS = ["LDN", "VDD", "VDDB", "VSS", "G1", "G2", "G3", "G4", "G5", "G6"]
SIZING = os.path.join(os.path.dirname(__file__), "vcsel_unit.toml")
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "vcsel_driver.limits.toml"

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
    ("p", "W1",   ("M1", "MB1A", "MB1B")),
    ("p", "W3",   ("M3", "MB3A", "MB3B")),
    ("p", "W4",   ("M4", "MB4A", "MB4B")),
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
WELL_TIE   = 0.45   # width of the p+ ring of an isolated well, inside ISO_MARGIN
TIE_INSET  = 0.6    # that ring to the inner edge of the isolbox ring, so that the nBuLay,
                    # 0.65 um beyond that edge, encloses it by 1.25 um (nmosi.b: 1.24 um)
TAP_ROOM   = 2.0    # free width right of the last switch, which keeps each well at the
                    # size that the driver's figures with the isolbox junctions hold for
SLOT_SPACE = 0.45   # between straps on one device

# the current-carrying nets on TopMetal1 next to the row, LDN first to keep its straps short
TOP_NETS    = ["LDN", "B", "A", "VSS", "NS"]
TRACK_WIDTH = {"VDDB": 1.5}
TRACK_ORDER = TOP_NETS + ["W1", "W3", "W4", "G1", "G2", "G3", "G4", "G5", "G6", "VDD", "VDDB"]
STRAPS = {"LDN": 4, "NS": 4, "B": 3, "A": 3, "VSS": 4, "VDDB": 2}
STRAP_STACKS = [("Metal3",), ("Metal3", "Metal4"), ("Metal3", "Metal4", "Metal5")]

# ------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------
DRIVE_MA = 30.0     # unit current in the drive phase
BOOST_MA = 51.0     # peak Cb current of the one fired cell at code 4 (i_cb_peak_ma_4)

# Cb carries more than a tenth of its peak current for 155 ps at codes 4 and 8
# and 239 ps at code 16 in unit_pulse on the extracted cells at tt (signoff sim
# signoff/vcsel_driver.toml unit_pulse --corner tt, the slope of V(A) - V(B) in
# its 5 ps waveforms); 250 ps at the full peak covers them.
BOOST_TIME = 250e-12    # s of every pulse period

# phases in which each device and each TopMetal1 net carries current
DEVICE_PHASE = {"M1": "drive", "M2": "drive", "M3": "boost", "M6": "boost"}
NET_PHASES   = {"LDN": ("drive", "boost"), "NS": ("drive",), "B": ("boost",),
                "A": ("boost",), "VSS": ("drive", "boost")}
CURRENT_STRAPS = 2  # straps per drain or source bus of a device above

# finger pitch of the hv PCells at the drawn lengths, and the widened stripes
FINGER_PITCH = {"nmos": 0.98, "pmos": 0.88}
STRIPE_SPACE = 0.24   # wide Metal2 lines (Mn.e); Metal1 needs 0.22 (M1.e)
VIA_STRIPE   = 0.39   # narrowest stripe that holds a Via1 column


@dataclass
class Wire:
    net:     str
    path:    str              # what the wire is, e.g. "M1 drain stripe"
    layers:  tuple            # stacked metals that carry the current together
    box:     Box
    width:   float            # across the current (um)
    current: straps.Current   # peak mA and duty

    @property
    def capacity(self):
        return sum(straps.capacity(self.width, layer) for layer in self.layers)


# ------------------------------------------------------------------
# Duties of the locked pulse train
# ------------------------------------------------------------------
def _seconds(params, key, where):
    value = params.get(key)
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not (number and math.isfinite(value) and value > 0):
        raise ValueError(f"{where}: {key} must be a positive time in s, not {value!r}")
    return float(value)


def pulse_duties(path=LIMITS):
    """Drive duty t_width / t_period and boost duty BOOST_TIME / t_period,
    each the largest over the corners of the limits file."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ValueError(f"{path}: no [[corner]] tables")
    drive = boost = 0.0
    for corner in corners:
        if not (isinstance(corner, dict) and isinstance(corner.get("params"), dict)):
            raise ValueError(f"{path}: a corner without params")
        params, where = corner["params"], f"{path} corner {corner.get('name')}"
        t_width, t_period = _seconds(params, "t_width", where), _seconds(params, "t_period", where)
        if t_width > t_period or BOOST_TIME > t_period:
            raise ValueError(f"{where}: a pulse of {t_width} s or a boost of {BOOST_TIME} s "
                             f"does not fit a period of {t_period} s")
        drive = max(drive, t_width / t_period)
        boost = max(boost, BOOST_TIME / t_period)
    return drive, boost


def phase_currents(path=LIMITS):
    """The drive and boost currents, each a peak with its duty."""
    drive, boost = pulse_duties(path)
    return {"drive": straps.Current(DRIVE_MA, drive), "boost": straps.Current(BOOST_MA, boost)}


def device_currents(phases):
    return {name: phases[phase] for name, phase in DEVICE_PHASE.items()}


def net_currents(phases):
    return {net: straps.in_turn(*(phases[phase] for phase in names))
            for net, names in NET_PHASES.items()}


def stripe_width(current, pitch):
    """None where the PCell's own Metal1 finger stripe carries the current; else the
    stacked Metal1 and Metal2 width over a finger stripe, at most what the pitch allows."""
    load = straps.average(current)
    if straps.capacity(FINGER_M1, "Metal1") >= load - 1e-9:
        return None
    widest = snap(pitch - STRIPE_SPACE)
    width = VIA_STRIPE
    while width < widest - 1e-9:
        if sum(straps.capacity(width, layer) for layer in ("Metal1", "Metal2")) >= load - 1e-9:
            return width
        width = snap(width + 0.01)
    return widest


def _pins(router, block, x, y, drain, gate, source, straps_of):
    for key, net in (("D", drain), ("S", source), ("G", gate)):
        box = block.pins[key].moved(x, y)
        count = 1 if key == "G" else straps_of(net, box)
        router.add(Pin(net, box, "Metal2", count, 1.0 if count > 1 else 0.6))


def strap_stack(current, slot, height):
    """Fewest stacked metals, and their width within slot, that carry the current's
    average and whose landing on a bus of that height holds the cuts for it; the
    widest stack at the full slot where none does."""
    load = straps.average(current)
    for layers in STRAP_STACKS:
        width = max(straps.LINES[layer].least_w for layer in layers)
        while width <= slot + 1e-9:
            holds = all(fit(CUT_BELOW[layer], width, height) >= straps.cuts(load, CUT_BELOW[layer])
                        for layer in layers)
            if holds and sum(straps.capacity(width, layer) for layer in layers) >= load - 1e-9:
                return layers, width
            width = snap(width + 0.01, 0.01)
    return STRAP_STACKS[-1], snap(slot, 0.01)


def _current_pins(router, struts, name, current, block, x, y, drain, gate, source):
    """A gate strap at the left end, then drain and source straps in turn, each
    as wide as its share of the device current needs or its slot allows."""
    share = current.scaled(1 / CURRENT_STRAPS)
    gate_pin = block.pins["G"].moved(x, y)
    router.add(Pin(gate, Box(gate_pin.x1, gate_pin.y1, gate_pin.x1 + 0.61, gate_pin.y2), "Metal2", 1, 0.6))
    drain_pin, source_pin = block.pins["D"].moved(x, y), block.pins["S"].moved(x, y)
    left = gate_pin.x1 + 0.61 + SLOT_SPACE
    count = 2 * CURRENT_STRAPS
    slot = snap((drain_pin.x2 - left - (count - 1) * SLOT_SPACE) / count - 0.005, 0.01)
    layers, width = strap_stack(share, snap(slot - 0.01, 0.01), drain_pin.height)
    for index in range(count):
        net, pin = (drain, drain_pin) if index % 2 == 0 else (source, source_pin)
        x1 = snap(left + index * (slot + SLOT_SPACE), 0.01)
        strap_pin = Pin(net, Box(x1, pin.y1, x1 + slot, pin.y2), "Metal2", 1, width,
                        share.average, layers)
        router.add(strap_pin)
        centre = snap(x1 + slot / 2)
        strap = Box(centre - width / 2, pin.y1, centre + width / 2, pin.y2)
        struts.append((strap_pin, Wire(net, f"{name} {'drain' if index % 2 == 0 else 'source'} strap",
                                       layers, strap, width, share)))
    for key, net, pin in (("drain", drain, drain_pin), ("source", source, source_pin)):
        struts.append((None, Wire(net, f"{name} {key} bus", ("Metal1", "Metal2"), pin, pin.height,
                                  current.scaled(1 / (2 * CURRENT_STRAPS)))))


def _strap_count(net, box):
    if net not in STRAPS:
        return 1
    return max(1, min(STRAPS[net], int(box.width // 6)))


def layout(sizing=None, limits=LIMITS):
    ly, cell, _ = layout_with_wiring(sizing, limits)
    return ly, cell


def layout_with_wiring(sizing=None, limits=LIMITS):
    """The cell, and every wire sized for a current with the current it carries."""
    devices, (cap_w, cap_l) = sizing or load_sizing()
    phases = phase_currents(limits)
    device_current, net_current, boost = device_currents(phases), net_currents(phases), phases["boost"]
    ly = pdk.new_layout()
    draw = Drawing(ly, CELL)
    router = TrackRouter(draw)
    wires, struts = [], []

    blocks = {}
    for name, (kind, *_rest) in DEVICES.items():
        finger_w, ng, l = devices[name]
        bus = 0.5 if name.startswith("MB") else 1.0
        stripe = None
        if name in device_current:
            current = device_current[name]
            bus = max(bus, straps.width(current.scaled(1 / (2 * CURRENT_STRAPS)), "Metal2"))
            stripe = stripe_width(current.scaled(2 / ng), FINGER_PITCH[kind])
        blocks[name] = mos_block(ly, block_cell(name), kind, finger_w, l, ng, bus, stripe)

    def put(name, x, y):
        block = blocks[name]
        dx, dy = x - block.outline.x1, y - block.outline.y1
        draw.place(block.cell, dx, dy)
        kind, drain, gate, source, *_ = DEVICES[name]
        if name in device_current:
            _current_pins(router, struts, name, device_current[name], block, dx, dy, drain, gate, source)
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
        # a p+ ring to the well inside the isolbox ring, so that no part of the
        # n+ diffusion lies more than 20 um from a well tie (LU.b)
        inner = Box(origin_x, origin_y, cursor + TAP_ROOM + ISO_MARGIN, top + ISO_MARGIN)
        tie = rings.ptap_ring(draw, inner.grown(-(TIE_INSET + WELL_TIE)), well, WELL_TIE)
        router.add(Pin(well, tie.pin, "Metal2", 1, 0.6))
        isolation = rings.isolbox_ring(draw, inner, WELL_RING)
        router.add(Pin(WELL_RING, isolation.pin, "Metal2", 1, 0.6))
        x = isolation.outer.x2 + GROUP_GAP

    # boost capacitor, its bottom plate up through a Metal5 tab and its top plate straight up
    cap_x, cap_y = x + 0.6, 0.6
    draw.place(pdk.cmim(ly, cap_w, cap_l), cap_x, cap_y)
    plate_top = cap_y + cap_l + 0.6
    lead = straps.width(boost, "TopMetal1")
    top_plate = Box(cap_x + 0.54, cap_y + 0.54, cap_x + cap_w - 0.54, cap_y + cap_l - 0.54)
    pin_a = Box(top_plate.x2 - lead, top_plate.y2 - 3.0, top_plate.x2, top_plate.y2)
    router.add(Pin("A", pin_a, "TopMetal1", 1, lead, boost.average, ("TopMetal1",)))
    bar_b = Box(cap_x - 0.6, top_plate.y2 + TOP_SPACE, pin_a.x1 - TOP_SPACE, top_plate.y2 + TOP_SPACE + lead)
    tab_b = Box(cap_x - 0.6, plate_top - 0.1, cap_x + cap_w + 0.6, bar_b.y2)
    draw.box("Metal5", tab_b)
    draw.box("TopMetal1", bar_b)
    rule = straps.CUTS["TopVia1"]
    if draw.cut_array("TopVia1", bar_b, rule.size, rule.pitch, rule.above) < straps.cuts(boost, "TopVia1"):
        raise ValueError("the bottom plate bar of Cb holds too few TopVia1")
    router.add(Pin("B", bar_b, "TopMetal1", 1, lead, boost.average, ("TopMetal1",)))
    wires.append(Wire("B", "Cb bottom plate tab", ("Metal5",), tab_b, tab_b.width, boost))
    wires.append(Wire("B", "Cb bottom plate bus", ("TopMetal1",), bar_b, bar_b.height, boost))
    wires.append(Wire("A", "Cb top plate tab", ("TopMetal1",), pin_a, pin_a.width, boost))

    # tracks and ports
    row_top = draw.bbox().y2
    widths = dict(TRACK_WIDTH)
    for net, current in net_current.items():
        widths[net] = straps.width(current, "TopMetal1")
    tracks = router.route(row_top + 2.0, widths, TRACK_ORDER, TOP_NETS)
    for pin, wire in struts:
        if pin is not None:
            wire.layers = pin.layers
        wires.append(wire)
    for net, current in net_current.items():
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
    for name, current in device_current.items():
        block, ng = blocks[name], devices[name][1]
        shift = placed[block.cell.cell_index()]
        for key, net in (("D", DEVICES[name][1]), ("S", DEVICES[name][3])):
            for finger in block.stripes[key]:
                wires.append(Wire(net, f"{name} {'drain' if key == 'D' else 'source'} stripe",
                                  block.stripe_layers, finger.moved(shift.x, shift.y),
                                  finger.width, current.scaled(2 / ng)))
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
