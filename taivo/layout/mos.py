# ------------------------------------------------------------------
# mos.py   multi-finger hv MOS with source, drain and gate buses
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from . import pdk
from .geometry import Box, Drawing, snap

STRIPE_GAP = 0.50   # finger metal to its bus
GATE_GAP   = 0.40   # source bus to gate bar
GATE_BAR   = 0.44
FINGER_M1  = 0.16   # Metal1 finger stripe of the hv PCells


@dataclass
class Block:
    cell: object
    pins: dict = field(default_factory=dict)   # name -> Box on Metal2
    outline: Box = None
    devices: int = 0
    stripes: dict = field(default_factory=dict)   # "D" and "S" -> finger stripe boxes, bus to bus
    stripe_layers: tuple = ("Metal1",)            # metals of every finger stripe


def _shapes(layout, cell, name):
    number, datatype = {"Metal1": (8, 0), "GatPoly": (5, 0)}[name]
    index = layout.find_layer(number, datatype)
    boxes = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        boxes.append(Box(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        iterator.next()
    return sorted(boxes, key=lambda b: b.x1)


def _widened(finger, width):
    centre = finger.center[0]
    return Box(snap(centre - width / 2), finger.y1, snap(centre + width / 2), finger.y2)


def mos_block(layout, name, kind, finger_w, l, ng, bus=1.0, stripe=None):
    """One PCell device of ng fingers, sources on the bottom bus, drains on the top.

    Every bus is Metal1 under Metal2 with a via array, and the gate poly runs
    under the source bus to a contacted bar below it. A stripe width widens
    every finger stripe to Metal1 and Metal2 of that width, joined by vias.
    """
    if ng < 2 or ng % 2:
        raise ValueError("ng must be even so that both end stripes are sources")
    draw = Drawing(layout, name)
    maker = {"nmos": pdk.nmos_hv, "pmos": pdk.pmos_hv}[kind]
    device = maker(layout, finger_w * ng, l, ng)
    draw.place(device, 0, 0)

    stripes = [b for b in _shapes(layout, device, "Metal1") if b.height > finger_w * 0.9]
    gates = [b for b in _shapes(layout, device, "GatPoly") if b.height > finger_w]
    if len(stripes) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{name}: PCell gave {len(stripes)} stripes and {len(gates)} gates for ng={ng}")
    if any(abs(finger.width - FINGER_M1) > 1e-6 for finger in stripes):
        raise RuntimeError(f"{name}: PCell stripes are not {FINGER_M1} um of Metal1")

    top = finger_w + STRIPE_GAP
    bottom = -STRIPE_GAP
    if stripe is not None:
        stripes = [_widened(finger, stripe) for finger in stripes]
    drains = stripes[1::2]
    sources = stripes[0::2]
    left, right = stripes[0].x1, stripes[-1].x2

    # drain stripes and bus
    for finger in drains:
        if stripe is None:
            draw.rect("Metal1", finger.x1, finger_w, finger.x2, top)
        else:
            draw.via("Metal1", "Metal2", Box(finger.x1, 0, finger.x2, top))
    drain_bus = Box(left, top, right, top + bus)
    draw.via("Metal1", "Metal2", drain_bus)

    # source stripes and bus
    for finger in sources:
        if stripe is None:
            draw.rect("Metal1", finger.x1, bottom, finger.x2, 0)
        else:
            draw.via("Metal1", "Metal2", Box(finger.x1, bottom, finger.x2, finger_w))
    source_bus = Box(left, bottom - bus, right, bottom)
    draw.via("Metal1", "Metal2", source_bus)

    # gate poly, bar and bus
    bar_top = source_bus.y1 - GATE_GAP
    bar = Box(gates[0].x1, bar_top - GATE_BAR, gates[-1].x2, bar_top)
    for gate in gates:
        draw.rect("GatPoly", gate.x1, bar.y1, gate.x2, gate.y1 + 0.01)
        draw.contacts(Box(gate.x1, bar.y1, gate.x2, bar.y2))
    draw.box("GatPoly", bar)
    draw.box("Metal1", bar)
    gate_bus = Box(bar.x1, bar.y1 - 0.6, bar.x2, bar.y2)
    draw.rect("Metal1", bar.x1, gate_bus.y1, bar.x2, bar.y2)
    draw.via("Metal1", "Metal2", Box(bar.x1, gate_bus.y1, bar.x2, bar.y1 + 0.05))

    pins = {"D": drain_bus, "S": source_bus,
            "G": Box(bar.x1, gate_bus.y1, bar.x2, bar.y1 + 0.05)}
    fingers = {"D": [Box(f.x1, 0, f.x2, top) for f in drains],
               "S": [Box(f.x1, bottom, f.x2, finger_w) for f in sources]}
    layers = ("Metal1",) if stripe is None else ("Metal1", "Metal2")
    return Block(draw.cell, pins, draw.bbox(), ng, fingers, layers)
