# ------------------------------------------------------------------
# geometry.py   layers, shapes, vias and rings in um
# ------------------------------------------------------------------
import klayout.db as db

# ------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "MIM":        (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "TopVia2":    (133, 0),
    "TopMetal2":  (134, 0),
}
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
          ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# via rules of the SG13G2 Layout Rules, with margin
VIA_SIZE      = 0.19
VIA_PITCH     = 0.50
VIA_ENCLOSURE = 0.10
CONT_SIZE     = 0.16
CONT_PITCH    = 0.36
CONT_ENCLOSURE = 0.07


def dbu(value):
    return int(round(value * 1000))


class Box:
    """A rectangle in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center(self):
        return (self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Box(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Drawing:
    """A cell being drawn, with helpers in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, box, datatype=None):
        shape = db.Box(dbu(box.x1), dbu(box.y1), dbu(box.x2), dbu(box.y2))
        self.cell.shapes(self.layer(name, datatype)).insert(shape)
        return box

    def rect(self, name, x1, y1, x2, y2):
        return self.box(name, Box(x1, y1, x2, y2))

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def label(self, metal, text, x, y, pin_box=None):
        self.cell.shapes(self.layer(metal, TEXT_DATATYPE)).insert(
            db.Text(text, db.Trans(dbu(x), dbu(y))))
        if pin_box is not None:
            self.box(metal, pin_box, PIN_DATATYPE)

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)

    # --------------------------------------------------------------
    # Cuts
    # --------------------------------------------------------------
    def cut_array(self, cut, box, size, pitch, enclosure):
        """Fills box with cuts, leaving enclosure on every side; at least one cut."""
        inner_w = box.width - 2 * enclosure
        inner_h = box.height - 2 * enclosure
        if inner_w < size - 1e-6 or inner_h < size - 1e-6:
            raise ValueError(f"{cut} array does not fit in {box}")
        columns = 1 + int((inner_w - size) / pitch + 1e-6)
        rows = 1 + int((inner_h - size) / pitch + 1e-6)
        x0 = snap(box.center[0] - ((columns - 1) * pitch + size) / 2)
        y0 = snap(box.center[1] - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.rect(cut, x, y, x + size, y + size)
        return columns * rows

    def contacts(self, box):
        return self.cut_array("Cont", box, CONT_SIZE, CONT_PITCH, CONT_ENCLOSURE)

    def via(self, bottom, top, box):
        """Metal on both layers over box, and every via between them."""
        start, stop = METALS.index(bottom), METALS.index(top)
        if stop <= start:
            raise ValueError(f"no via from {bottom} up to {top}")
        for metal in METALS[start:stop + 1]:
            self.box(metal, box)
        for lower, upper in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
            self.cut_array(VIAS[(lower, upper)], box, VIA_SIZE, VIA_PITCH, VIA_ENCLOSURE)

    # --------------------------------------------------------------
    # Rings
    # --------------------------------------------------------------
    def ring(self, inner, width, layers):
        """A closed ring of the given layers around the inner box."""
        outer = inner.grown(width)
        sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1),
                 Box(outer.x1, inner.y2, outer.x2, outer.y2),
                 Box(outer.x1, inner.y1, inner.x1, inner.y2),
                 Box(inner.x2, inner.y1, outer.x2, inner.y2)]
        for name in layers:
            for side in sides:
                self.box(name, side)
        return sides

    def tap_ring(self, inner, kind, width=0.6):
        """Contacted p+ (kind 'p') or n+ (kind 'n') ring on Activ and Metal1."""
        sides = self.ring(inner, width, ["Activ", "Metal1"])
        if kind == "p":
            self.ring(inner.grown(-0.03), width + 0.06, ["pSD"])
        for side in sides:
            self.contacts(side)
        return inner.grown(width)
