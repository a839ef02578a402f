# ------------------------------------------------------------------
# rings.py   p+, n+ and isolbox guard rings
# ------------------------------------------------------------------
from dataclasses import dataclass

from . import pdk
from .geometry import Box

WIDTH      = 0.6     # tap ring
WELL       = 0.6     # NWell beyond an n+ ring
PIN_LENGTH = 1.4     # Metal2 landing on the top side

# isolbox PCell: NWell ring outside the inner box, and its contacted Activ ring
ISOLBOX_NWELL = 1.05
ISOLBOX_TAP   = (0.24, 0.81)


@dataclass
class Ring:
    kind:  str       # "p", "n" or "isolbox"
    net:   str
    inner: Box       # free area inside the ring
    outer: Box       # outer edge of the ring's diffusion or well
    pin:   Box       # Metal2 landing on the top side, at its left end


def _pin(draw, top_side):
    box = Box(top_side.x1, top_side.y1, top_side.x1 + PIN_LENGTH, top_side.y2)
    draw.via("Metal1", "Metal2", box)
    return box


def _inner(inner):
    if not (inner.width > 0 and inner.height > 0):
        raise ValueError(f"a ring needs an inner box of positive size, not {inner}")
    return inner


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------
def ptap_ring(draw, inner, net="VSS", width=WIDTH):
    """Contacted p+ ring on the substrate or an isolated p-well."""
    outer = draw.tap_ring(_inner(inner), "p", width)
    pin = _pin(draw, Box(outer.x1, inner.y2, outer.x2, outer.y2))
    return Ring("p", net, inner, outer, pin)


def ntap_ring(draw, inner, net="VDD", width=WIDTH, well=WELL):
    """Contacted n+ ring with the NWell that holds it and everything inside."""
    outer = draw.tap_ring(_inner(inner), "n", width)
    draw.box("NWell", outer.grown(well))
    pin = _pin(draw, Box(outer.x1, inner.y2, outer.x2, outer.y2))
    return Ring("n", net, inner, outer.grown(well), pin)


def isolbox_ring(draw, inner, net="VDD"):
    """The kit's isolbox around inner: nBuLay under a contacted NWell ring."""
    _inner(inner)
    ring = ISOLBOX_NWELL
    cell = pdk.isolbox(draw.layout, inner.height + 2 * ring, inner.width + 2 * ring)
    draw.place(cell, inner.x1, inner.y1)
    near, far = ISOLBOX_TAP
    pin = _pin(draw, Box(inner.x1 - far, inner.y2 + near, inner.x2 + far, inner.y2 + far))
    return Ring("isolbox", net, inner, inner.grown(ring), pin)
