# ------------------------------------------------------------------
# cmim_array.py   equal cmim units with equal wiring
# ------------------------------------------------------------------
from dataclasses import dataclass

from . import pdk, rings
from .geometry import Box, Drawing

PLATE_OVERHANG = 0.6    # Metal5 bottom plate beyond MIM, drawn by the PCell
STUB           = 2.0    # width of every plate stub
BUS            = 2.0    # width of the column and collector buses
CLEAR          = 1.0    # a plate's Metal5 to a Metal5 bus, bus to bus
TOP_CLEAR      = 2.0    # MIM to a TopMetal1 bus, past the 1.64 um TM1.b from the plate
ROW_GAP        = 1.0    # between the Metal5 plates of two rows
RING_GAP       = 2.0    # outline of the wiring to a guard ring


@dataclass
class CapArray:
    cell:    object
    unit_w:  float
    unit_l:  float
    columns: int
    rows:    int
    outline: Box
    ports:   dict       # net -> (metal, labelled box)

    @property
    def units(self):
        return self.columns * self.rows

    def capacitance(self, cap="typ"):
        """From the kit's area and perimeter values, in F; the wiring is not counted."""
        return self.units * pdk.cmim_corner_capacitance(self.unit_w, self.unit_l, cap)


def cmim_array(layout, name, unit_w, unit_l, columns, rows, plus="PLUS", minus="MINUS",
               ring=None, ring_net="VSS"):
    """columns x rows cmim units of unit_w x unit_l um, top plates to plus.

    Each unit has a TopMetal1 stub to a column bus on its right and a
    Metal5 stub to a column bus on its left, all alike. The TopMetal1
    buses meet above the array and the Metal5 buses below it, so the two
    nets never cross and no TopMetal1 lies over another unit's plate.
    """
    for what, count in (("columns", columns), ("rows", rows)):
        if not (isinstance(count, int) and count > 0):
            raise ValueError(f"a cmim array needs at least one of {what}, not {count!r}")
    pdk.cmim_capacitance(unit_w, unit_l)
    draw = Drawing(layout, name)
    unit = pdk.cmim(layout, unit_w, unit_l)

    # offsets from a unit's MIM origin
    top_bus = (unit_w + TOP_CLEAR, unit_w + TOP_CLEAR + BUS)
    bottom_bus = (-PLATE_OVERHANG - CLEAR - BUS, -PLATE_OVERHANG - CLEAR)
    pitch_x = top_bus[1] + CLEAR - bottom_bus[0]
    pitch_y = unit_l + 2 * PLATE_OVERHANG + ROW_GAP

    x0 = -bottom_bus[0] + (rings.WIDTH + RING_GAP if ring else 0.0)
    y0 = PLATE_OVERHANG + CLEAR + BUS + (rings.WIDTH + RING_GAP if ring else 0.0)
    first = y0 + unit_l / 2
    last = y0 + (rows - 1) * pitch_y + unit_l / 2
    upper = y0 + (rows - 1) * pitch_y + unit_l + TOP_CLEAR
    lower = y0 - PLATE_OVERHANG - CLEAR - BUS

    for c in range(columns):
        x = x0 + c * pitch_x
        for r in range(rows):
            y = y0 + r * pitch_y
            draw.place(unit, x, y)
            middle = y + unit_l / 2
            draw.rect("TopMetal1", x + unit_w - STUB, middle - STUB / 2, x + top_bus[1], middle + STUB / 2)
            draw.rect("Metal5", x + bottom_bus[0], middle - STUB / 2, x, middle + STUB / 2)
        draw.rect("TopMetal1", x + top_bus[0], first - STUB / 2, x + top_bus[1], upper + BUS)
        draw.rect("Metal5", x + bottom_bus[0], lower, x + bottom_bus[1], last + STUB / 2)

    right = x0 + (columns - 1) * pitch_x
    plus_bus = draw.rect("TopMetal1", x0 + top_bus[0], upper, right + top_bus[1], upper + BUS)
    minus_bus = draw.rect("Metal5", x0 + bottom_bus[0], lower, right + bottom_bus[1], lower + BUS)
    ports = {plus: ("TopMetal1", plus_bus), minus: ("Metal5", minus_bus)}

    if ring == "p":
        wiring = draw.bbox()
        guard = rings.ptap_ring(draw, wiring.grown(RING_GAP), ring_net)
        ports[ring_net] = ("Metal2", guard.pin)
    elif ring is not None:
        raise ValueError(f"a cmim array takes a p+ ring or none, not '{ring}'")
    for net, (metal, box) in ports.items():
        draw.label(metal, net, *box.center, box)
    return CapArray(draw.cell, unit_w, unit_l, columns, rows, draw.bbox(), ports)
