# ------------------------------------------------------------------
# arrays.py   common-centroid mirror and unit-cell arrays
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from . import rings, straps
from .geometry import Box, Drawing, snap
from .mos import Block, mos_block

DUMMY = "dummy"

SLOT_GAP    = 1.0    # between neighbouring slots
RING_GAP    = 1.0    # slots to the inner edge of a guard ring
TRACK_GAP   = 2.0    # ring or row to the first track
TRACK_SPACE = 0.6
TRACK_WIDTH = 0.8
STRAP_WIDTH = 0.6
STRAP_SPACE = 0.4
PORT_RISE   = 2.0    # last track to the label of a net of one pin
PORT_HEIGHT = 0.8


@dataclass
class Array:
    cell:    object
    slots:   list    # per slot, left to right: a device, a code (1..N) or DUMMY
    order:   list    # unit arrays: the slot that code k enables, at index k - 1
    pitch:   float
    outline: Box
    boxes:   list = field(default_factory=list)    # outline of each slot
    tracks:  dict = field(default_factory=dict)    # net -> Metal4 track
    ports:   dict = field(default_factory=dict)    # net -> (metal, labelled box)


# ------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------
def centred_order(count):
    """Unit slots 0..count-1 in the order that codes enable them.

    Each step takes the slot that brings the centroid of the chosen set
    closest to the centre of the row, the nearer slot and then the lower
    one on a tie, so the first k slots are centred within half a pitch.
    """
    if not (isinstance(count, int) and not isinstance(count, bool) and count > 0):
        raise ValueError(f"an array needs at least one unit, not {count!r}")
    centre = (count - 1) / 2
    chosen, total, free = [], 0, list(range(count))
    for k in range(1, count + 1):
        best = min(free, key=lambda slot: (round(abs((total + slot) / k - centre), 9),
                                           abs(slot - centre), slot))
        free.remove(best)
        chosen.append(best)
        total += best
    return chosen


def centroid_slots(counts):
    """Devices per slot, left to right, so that every device is centred.

    The row is a palindrome: the device of odd count (at most one) takes
    the centre, and the symmetric pairs are shared out from the centre by
    the largest share still owed, which interleaves the devices evenly.
    """
    if not counts:
        raise ValueError("a mirror needs at least one device")
    for name, count in counts.items():
        if not (isinstance(count, int) and count > 0):
            raise ValueError(f"device {name} needs at least one unit, not {count!r}")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"devices {odd} have odd counts; one row centres at most one of them")

    pairs = {name: count // 2 for name, count in counts.items()}
    total = sum(pairs.values())
    given = dict.fromkeys(pairs, 0)
    half = []
    for step in range(1, total + 1):
        name = max(pairs, key=lambda n: (pairs[n] * step / total - given[n], pairs[n], n))
        given[name] += 1
        half.append(name)
    return list(reversed(half)) + odd + half


# ------------------------------------------------------------------
# Row routing
# ------------------------------------------------------------------
@dataclass
class Pin:
    net:   str
    box:   Box
    metal: str = "Metal2"


def _strap_x(pin, width, used):
    half = width / 2
    low, high = pin.box.x1 + half, pin.box.x2 - half
    if high < low - 1e-6:
        raise ValueError(f"pin of {pin.net} at {pin.box} is narrower than its {width} um strap")
    centre = (low + high) / 2
    for k in range(int((high - low) / 0.05) + 2):
        for x in (centre - k * 0.05, centre + k * 0.05):
            x = snap(x)
            if low - 1e-6 <= x <= high + 1e-6 and all(
                    x + half + STRAP_SPACE <= a or x - half >= b + STRAP_SPACE for a, b in used):
                used.append((x - half, x + half))
                return x - half, x + half
    raise ValueError(f"no room for a strap of {pin.net} on {pin.box}")


def route_row(draw, pins, track_bottom, track_order=None, currents=None):
    """Metal3 straps from every pin up to a Metal4 track per shared net.

    A net of one pin gets no track; its strap rises past the tracks and is
    labelled there. Straps and tracks are sized for the net's whole current
    (mA) where one is given. Returns each net's labelled (metal, box).
    """
    currents = currents or {}
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    shared = [net for net in (track_order or sorted(by_net)) if len(by_net.get(net, [])) > 1]
    missing = [net for net in by_net if len(by_net[net]) > 1 and net not in shared]
    if missing:
        raise ValueError(f"shared nets without a track: {missing}")

    def sized(net, layer, least):
        if net in currents:
            return straps.strap(currents[net], layer, least).width
        return least

    used, placed = [], []
    for pin in sorted(pins, key=lambda p: (p.box.x1, p.box.y1)):
        placed.append((pin, _strap_x(pin, sized(pin.net, "Metal3", STRAP_WIDTH), used)))

    tracks, y = {}, track_bottom
    for net in shared:
        height = sized(net, "Metal4", TRACK_WIDTH)
        xs = [x for pin, span in placed if pin.net == net for x in span]
        tracks[net] = Box(min(xs) - 0.5, y, max(xs) + 0.5, y + height)
        y += height + TRACK_SPACE
    port_y = y - TRACK_SPACE + PORT_RISE

    ports = {}
    for pin, (x1, x2) in placed:
        landing = Box(x1, pin.box.y1, x2, pin.box.y2)
        if pin.metal == "Metal2":
            draw.via("Metal2", "Metal3", landing)
        elif pin.metal != "Metal3":
            raise ValueError(f"pins on {pin.metal} are not routed")
        if pin.net in tracks:
            track = tracks[pin.net]
            draw.rect("Metal3", x1, pin.box.y1, x2, track.y2)
            draw.via("Metal3", "Metal4", Box(x1, track.y1, x2, track.y2))
        else:
            draw.rect("Metal3", x1, pin.box.y1, x2, port_y + PORT_HEIGHT)
            ports[pin.net] = ("Metal3", Box(x1, port_y, x2, port_y + PORT_HEIGHT))
    for net, track in tracks.items():
        draw.box("Metal4", track)
        ports[net] = ("Metal4", Box(track.x1, track.y1, track.x1 + min(2.0, track.width),
                                    track.y1 + min(PORT_HEIGHT, track.height)))
    return tracks, ports


def label_ports(draw, ports):
    for net, (metal, box) in ports.items():
        draw.label(metal, net, *box.center, box)


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
def _place_row(draw, unit, slots, x0, y0, gap):
    pitch = snap(unit.outline.width + gap)
    origins = []
    for index in range(slots):
        x = snap(x0 + index * pitch - unit.outline.x1)
        y = snap(y0 - unit.outline.y1)
        draw.place(unit.cell, x, y)
        origins.append((x, y))
    return pitch, origins, [unit.outline.moved(x, y) for x, y in origins]


def _row(draw, unit, slot_nets, ring, ring_net, gap, track_order, currents):
    """Places the slots, an optional ring, and routes; slot_nets: {pin: net} per slot."""
    start = rings.WIDTH + RING_GAP if ring else 0.0
    pitch, origins, boxes = _place_row(draw, unit, len(slot_nets), start, start, gap)
    row = Box(start, start, start + (len(slot_nets) - 1) * pitch + unit.outline.width,
              start + unit.outline.height)

    pins = []
    for (x, y), nets in zip(origins, slot_nets):
        for key, net in nets.items():
            pins.append(Pin(net, unit.pins[key].moved(x, y)))

    top = row.y2
    if ring == "p":
        guard = rings.ptap_ring(draw, row.grown(RING_GAP), ring_net)
        pins.append(Pin(ring_net, guard.pin))
        top = guard.outer.y2
    elif ring is not None:
        raise ValueError(f"an array takes a p+ ring or none, not '{ring}'")
    tracks, ports = route_row(draw, pins, top + TRACK_GAP, track_order, currents)
    label_ports(draw, ports)
    return pitch, boxes, tracks, ports


# ------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------
def mirror_array(layout, name, devices, finger_w, l, ng=2, gate="G", source="VSS",
                 currents=None, gap=SLOT_GAP):
    """hv NMOS mirror: devices {name: (drain net, units)}, one unit each slot.

    Every unit is the same block of ng fingers; one dummy stands at each
    end with all its pins on the source net, and a p+ ring to the source
    net surrounds the row.
    """
    slots = [DUMMY] + centroid_slots({key: units for key, (_, units) in devices.items()}) + [DUMMY]
    draw = Drawing(layout, name)
    unit = mos_block(layout, f"{name}_unit", "nmos", finger_w, l, ng)
    slot_nets = []
    for device in slots:
        if device == DUMMY:
            slot_nets.append({"D": source, "G": source, "S": source})
        else:
            slot_nets.append({"D": devices[device][0], "G": gate, "S": source})
    nets = list(dict.fromkeys([source, gate] + [drain for drain, _ in devices.values()]))
    pitch, boxes, tracks, ports = _row(draw, unit, slot_nets, "p", source, gap, nets, currents)
    return Array(draw.cell, slots, [], pitch, draw.bbox(), boxes, tracks, ports)


def unit_array(layout, name, unit, count, nets=None, dummy_nets=None, ring=None,
               ring_net="VSS", track_order=None, currents=None, gap=SLOT_GAP):
    """Any unit block in one row, count units between two dummies.

    nets maps the unit's pins to nets, where '{code}' in a net name stands
    for the code that enables the unit (1..count); dummy_nets does the same
    for the dummies. Without nets the row is placed and left unrouted.
    """
    if not isinstance(unit, Block):
        unit = Block(unit, {}, _outline(unit))
    enables = centred_order(count)
    slots = [DUMMY] * (count + 2)
    for code, slot in enumerate(enables, start=1):
        slots[slot + 1] = code
    draw = Drawing(layout, name)
    if nets:
        slot_nets = []
        for slot in slots:
            chosen = dummy_nets if slot == DUMMY else nets
            slot_nets.append({key: net.format(code=slot) for key, net in (chosen or {}).items()})
        pitch, boxes, tracks, ports = _row(draw, unit, slot_nets, ring, ring_net, gap,
                                           track_order, currents)
    else:
        pitch, _, boxes = _place_row(draw, unit, count + 2, 0.0, 0.0, gap)
        tracks, ports = {}, {}
    return Array(draw.cell, slots, [slot + 1 for slot in enables], pitch, draw.bbox(),
                 boxes, tracks, ports)


def _outline(cell):
    box = cell.dbbox()
    return Box(box.left, box.bottom, box.right, box.top)
