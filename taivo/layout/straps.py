# ------------------------------------------------------------------
# straps.py   strap widths and via arrays from a current
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from .geometry import Box, snap


# ------------------------------------------------------------------
# Current densities of the SG13G2 Process Specification (section 2.15)
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Density:
    narrow_ma: float      # limit of a narrow line, whatever its width
    narrow_w:  float      # widest line that counts as narrow (um)
    ma_per_um: float      # limit of a wider line
    least_w:   float      # minimum width of the layout rules (um)


LINES = {
    "Metal1":    Density(0.36, 0.36,  1.0, 0.16),
    "Metal2":    Density(0.60, 0.30,  2.0, 0.20),
    "Metal3":    Density(0.60, 0.30,  2.0, 0.20),
    "Metal4":    Density(0.60, 0.30,  2.0, 0.20),
    "Metal5":    Density(0.60, 0.30,  2.0, 0.20),
    "TopMetal1": Density(None, None, 15.0, 1.64),
    "TopMetal2": Density(None, None, 16.0, 2.00),
}


@dataclass(frozen=True)
class Cut:
    ma:    float          # limit per cut
    size:  float
    pitch: float
    below: float          # enclosure by the lower layer
    above: float          # enclosure by the upper layer
    lower: str
    upper: str


# sizes and spaces of the SG13G2 Layout Rules, the space of large arrays taken
CUTS = {
    "Cont":    Cut(0.3, 0.16, 0.36, 0.07, 0.07, "Activ",     "Metal1"),
    "Via1":    Cut(0.4, 0.19, 0.50, 0.10, 0.10, "Metal1",    "Metal2"),
    "Via2":    Cut(0.4, 0.19, 0.50, 0.10, 0.10, "Metal2",    "Metal3"),
    "Via3":    Cut(0.4, 0.19, 0.50, 0.10, 0.10, "Metal3",    "Metal4"),
    "Via4":    Cut(0.4, 0.19, 0.50, 0.10, 0.10, "Metal4",    "Metal5"),
    "TopVia1": Cut(1.4, 0.42, 0.84, 0.10, 0.42, "Metal5",    "TopMetal1"),
    "TopVia2": Cut(10.0, 0.90, 1.96, 0.50, 0.50, "TopMetal1", "TopMetal2"),
}
LANDING = {cut.upper: name for name, cut in CUTS.items()}

GRID = 0.01


def _known(table, name, what):
    if name not in table:
        raise ValueError(f"no {what} '{name}'; known: {', '.join(table)}")
    return table[name]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _current(current_ma):
    if not (_number(current_ma) and current_ma > 0):
        raise ValueError(f"a strap needs a positive current in mA, not {current_ma!r}")
    return float(current_ma)


# ------------------------------------------------------------------
# Pulsed currents
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Current:
    """A current in one direction of peak mA that flows for a duty fraction of the time."""
    peak: float           # mA while it flows
    duty: float = 1.0     # fraction of the time it flows

    def __post_init__(self):
        _current(self.peak)
        if not (_number(self.duty) and 0 < self.duty <= 1):
            raise ValueError(f"a duty lies in (0, 1], not {self.duty!r}")

    @property
    def average(self):
        return self.peak * self.duty

    def scaled(self, factor):
        """The share of this current that one of several parallel wires carries."""
        return Current(self.peak * factor, self.duty)


def in_turn(*currents):
    """Current of a wire that carries each of the currents in a phase of its own."""
    if not currents or not all(isinstance(item, Current) for item in currents):
        raise ValueError(f"in_turn takes Current values, not {currents!r}")
    peak = max(item.peak for item in currents)
    return Current(peak, sum(item.average for item in currents) / peak)


def average(current_ma):
    """Time average in mA of a Current, or of a steady current given in mA."""
    if isinstance(current_ma, Current):
        return current_ma.average
    return _current(current_ma)


def _up(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 4)


# ------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------
def capacity(width, layer):
    """Largest current in mA that a line of this width may carry."""
    rule = _known(LINES, layer, "metal layer")
    if not width >= rule.least_w - 1e-9:
        raise ValueError(f"{layer} is at least {rule.least_w} um wide, not {width}")
    if rule.narrow_ma is not None and width <= rule.narrow_w + 1e-9:
        return rule.narrow_ma
    return width * rule.ma_per_um


def width(current_ma, layer):
    """Least width in um, on a 10 nm grid, that carries the current's average."""
    rule = _known(LINES, layer, "metal layer")
    current = average(current_ma)
    if rule.narrow_ma is not None and current <= rule.narrow_ma:
        return rule.least_w
    return max(rule.least_w, _up(current / rule.ma_per_um))


def cuts(current_ma, cut):
    """Number of cuts of one kind that carry the current's average."""
    rule = _known(CUTS, cut, "cut layer")
    return max(1, math.ceil(average(current_ma) / rule.ma - 1e-9))


# ------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Strap:
    layer:   str
    current: Current      # peak and duty
    width:   float        # um
    cut:     str          # lands the strap from the layer below
    cuts:    int
    columns: int
    rows:    int

    @property
    def landing(self):
        """Length of the landing that holds the cut array, in um."""
        rule = CUTS[self.cut]
        return round((self.rows - 1) * rule.pitch + rule.size + 2 * max(rule.below, rule.above), 4)


def strap(current_ma, layer, least=0.0):
    """Width and landing cut array of a strap; least widens it to a wiring minimum."""
    line = width(current_ma, layer)
    line = max(line, _up(least)) if least else line
    cut = _known(LANDING, layer, "layer with a landing cut")
    rule = CUTS[cut]
    count = cuts(current_ma, cut)
    room = line - 2 * max(rule.below, rule.above) - rule.size
    if room < -1e-9:
        line = _up(rule.size + 2 * max(rule.below, rule.above))
        room = 0.0
    columns = min(count, 1 + int(room / rule.pitch + 1e-9))
    rows = math.ceil(count / columns)
    current = current_ma if isinstance(current_ma, Current) else Current(_current(current_ma))
    return Strap(layer, current, line, cut, count, columns, rows)


def _cuts(draw, item, x, y):
    """Cut array of a strap centred on (x, y); returns the pad that holds it."""
    rule = CUTS[item.cut]
    margin = max(rule.below, rule.above)
    span_x = (item.columns - 1) * rule.pitch + rule.size
    span_y = (item.rows - 1) * rule.pitch + rule.size
    x0, y0 = snap(x - span_x / 2), snap(y - span_y / 2)
    for i in range(item.columns):
        for j in range(item.rows):
            draw.rect(item.cut, x0 + i * rule.pitch, y0 + j * rule.pitch,
                      x0 + i * rule.pitch + rule.size, y0 + j * rule.pitch + rule.size)
    half_x = max(span_x / 2 + margin, item.width / 2)
    half_y = max(span_y / 2 + margin, LINES[item.layer].least_w / 2)
    return Box(snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


def draw_landing(draw, item, x, y):
    """Landing of a strap centred on (x, y), with both metals over its cuts."""
    pad = _cuts(draw, item, x, y)
    draw.box(CUTS[item.cut].lower, pad)
    draw.box(item.layer, pad)
    return pad


def draw_stack(draw, current_ma, bottom, top, x, y):
    """Landings of every cut from bottom up to top, centred on (x, y), each
    sized for the current, with one pad on every metal between."""
    metals = list(LINES)
    if bottom not in metals or top not in metals or metals.index(top) <= metals.index(bottom):
        raise ValueError(f"no stack from {bottom} up to {top}")
    layers = metals[metals.index(bottom) + 1:metals.index(top) + 1]
    pads = [_cuts(draw, strap(current_ma, layer), x, y) for layer in layers]
    pad = Box(min(b.x1 for b in pads), min(b.y1 for b in pads),
              max(b.x2 for b in pads), max(b.y2 for b in pads))
    for metal in [bottom] + layers:
        draw.box(metal, pad)
    return pad
