# ------------------------------------------------------------------
# route.py   straps up to Metal4 and TopMetal1 net tracks
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from . import straps as rules
from .geometry import Box, snap

STRAP_SPACE = 0.40
TRACK_SPACE = 0.60
TOP_SPACE   = 1.64    # TopMetal1 lines (TM1.b)
TOP_LANDING = 1.30    # narrowest pad that holds a TopVia1 in TopMetal1

STACK = ["Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_BELOW = {"Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


@dataclass
class Pin:
    net: str
    box: Box
    metal: str = "Metal2"
    straps: int = 1
    strap_w: float = 0.6
    current: float = 0.0                       # average mA per strap, 0 for a signal
    layers: tuple = field(default=("Metal3",))  # metals of the strap, stacked


def fit(cut, width, height):
    """Cuts of one kind that an array fills into a pad of width x height."""
    rule = rules.CUTS[cut]
    margin = max(rule.below, rule.above)
    room_x, room_y = width - 2 * margin - rule.size, height - 2 * margin - rule.size
    if room_x < -1e-9 or room_y < -1e-9:
        return 0
    return (1 + int(room_x / rule.pitch + 1e-9)) * (1 + int(room_y / rule.pitch + 1e-9))


def _pad_height(width, current, least):
    """Least height from least up of a landing on TopMetal1 whose lower pads are
    width wide and whose TopMetal1 pad is at least TOP_LANDING wide."""
    height = least
    for cut in ("Via3", "Via4", "TopVia1"):
        across = max(width, TOP_LANDING) if cut == "TopVia1" else width
        need = rules.cuts(current, cut) if current > 0 else 1
        while fit(cut, across, height) < need:
            height = snap(height + 0.01, 0.01)
            if height > 100:
                raise ValueError(f"no pad of {width} um holds {need} {cut}")
    return height


class TrackRouter:
    """Each net gets one horizontal track above the row, on Metal4 or on
    TopMetal1, and each of its pins a vertical strap up to that track."""

    def __init__(self, draw):
        self.draw = draw
        self.pins = []
        self.used = []
        self.landings = {}    # net -> pads of its TopMetal1 track, Metal3 up to TopMetal1

    def add(self, pin):
        self.pins.append(pin)

    def _free(self, x1, x2):
        return all(x2 + STRAP_SPACE <= a or x1 >= b + STRAP_SPACE for a, b in self.used)

    def _place(self, pin, centre):
        half = pin.strap_w / 2
        low, high = pin.box.x1 + half, pin.box.x2 - half
        if high < low:
            raise ValueError(f"pin of {pin.net} at {pin.box} is narrower than its strap")
        step = 0.05
        for k in range(0, int((high - low) / step) + 2):
            for x in (centre + k * step, centre - k * step):
                x = round(x / 0.005) * 0.005
                if low - 1e-6 <= x <= high + 1e-6 and self._free(x - half, x + half):
                    self.used.append((x - half, x + half))
                    return x - half, x + half
        raise ValueError(f"no room for a strap of {pin.net} on {pin.box}")

    def _cuts(self, box, lower, upper, current, what):
        """Every cut from lower up to upper over box, each array checked against the current."""
        metals = ["Metal2"] + STACK
        for metal in metals[metals.index(lower) + 1:metals.index(upper) + 1]:
            cut = CUT_BELOW[metal]
            rule = rules.CUTS[cut]
            margin = max(rule.below, rule.above)
            count = self.draw.cut_array(cut, box, rule.size, rule.pitch, margin)
            need = rules.cuts(current, cut) if current > 0 else 1
            if count < need:
                raise ValueError(f"{what}: {count} {cut} carry less than {current} mA")
        for metal in metals[metals.index(lower):metals.index(upper) + 1]:
            self.draw.box(metal, box)

    def route(self, track_bottom, widths, order, top=()):
        """Draws straps and tracks; nets in top run on TopMetal1. Returns each net's track box."""
        top = set(top)
        straps = {}
        for pin in self.pins:
            for i in range(pin.straps):
                centre = pin.box.x1 + (i + 0.5) * pin.box.width / pin.straps
                straps.setdefault(pin.net, []).append((pin, self._place(pin, centre)))

        # rows, a TopMetal1 track with room for its tallest landing pad
        tracks, pads = {}, {}
        y, previous = track_bottom, None
        for net in order:
            if net not in straps:
                raise ValueError(f"net {net} has a track but no pin")
            height = widths.get(net, 0.8)
            metal = "TopMetal1" if net in top else "Metal4"
            if metal == "TopMetal1":
                pads[net] = [(pin, x1, x2, _pad_height(x2 - x1, pin.current, height))
                             for pin, (x1, x2) in straps[net] if pin.metal != "TopMetal1"]
                tallest = max([height] + [pad for *_, pad in pads[net]])
            else:
                tallest = height
            if previous is not None:
                y += TOP_SPACE if "TopMetal1" in (metal, previous) else TRACK_SPACE
            y += (tallest - height) / 2
            x1 = min(x for _, (x, _) in straps[net])
            x2 = max(x for _, (_, x) in straps[net])
            tracks[net] = (metal, Box(x1 - 0.5, snap(y), x2 + 0.5, snap(y + height)))
            y += height + (tallest - height) / 2
            previous = metal
        missing = set(straps) - set(tracks)
        if missing:
            raise ValueError(f"nets without a track: {sorted(missing)}")
        self._lift(straps, tracks)
        self._check(straps, tracks)

        for net, items in straps.items():
            metal, track = tracks[net]
            self.draw.box(metal, track)
            for pin, (x1, x2) in items:
                self._strap(pin, x1, x2, track, metal)
            for pin, x1, x2, height in pads.get(net, []):
                self._landing(net, pin, x1, x2, height, track.center[1])
        return {net: box for net, (_, box) in tracks.items()}

    def _landing(self, net, pin, x1, x2, height, middle):
        """Via3 and Via4 over the strap and TopVia1 in a TopMetal1 pad at least
        TOP_LANDING wide, every array checked against the strap current."""
        y1, y2 = snap(middle - height / 2), snap(middle + height / 2)
        centre = (x1 + x2) / 2
        self._cuts(Box(x1, y1, x2, y2), "Metal3", "Metal5", pin.current, f"{net} track landing")
        half = max(x2 - x1, TOP_LANDING) / 2
        pad = Box(snap(centre - half), y1, snap(centre + half), y2)
        rule = rules.CUTS["TopVia1"]
        count = self.draw.cut_array("TopVia1", pad, rule.size, rule.pitch, rule.above)
        if count < (rules.cuts(pin.current, "TopVia1") if pin.current > 0 else 1):
            raise ValueError(f"{net} track landing: {count} TopVia1 carry less than {pin.current} mA")
        self.draw.box("TopMetal1", pad)
        # Metal5 under the TopVia1 column of a narrow strap
        cover = rule.size / 2 + rule.below
        self.draw.box("Metal5", Box(min(x1, snap(centre - cover, 0.01)), y1,
                                    max(x2, snap(centre + cover, 0.01)), y2))
        self.landings.setdefault(net, []).append(Box(x1, y1, x2, y2))

    def _lift(self, straps, tracks):
        """Adds TopMetal1 to a strap that its lower metals leave short, where
        it meets no other net's TopMetal1 track on the way up."""
        for net, items in straps.items():
            metal, own = tracks[net]
            for pin, (x1, x2) in items:
                width = x2 - x1
                short = pin.current > sum(rules.capacity(width, layer) for layer in pin.layers)
                if not (short and metal == "TopMetal1" and pin.metal == "Metal2"
                        and pin.layers[-1] == "Metal5" and width >= rules.LINES["TopMetal1"].least_w):
                    continue
                clear = all(other == net or kind != "TopMetal1" or x2 <= track.x1 or x1 >= track.x2
                            or track.y1 >= own.y2 or track.y2 <= pin.box.y1
                            for other, (kind, track) in tracks.items())
                if clear:
                    pin.layers = pin.layers + ("TopMetal1",)

    def _check(self, straps, tracks):
        """A strap with metal of a track's layer may not pass through another net's track."""
        for net, items in straps.items():
            _, own = tracks[net]
            for pin, (x1, x2) in items:
                layers = set(pin.layers) | {pin.metal}
                for other, (metal, track) in tracks.items():
                    crosses = (other != net and metal in layers and x1 < track.x2 and x2 > track.x1
                               and pin.box.y1 < track.y2 and own.y2 > track.y1)
                    if crosses:
                        raise ValueError(f"{metal} strap of {net} crosses the track of {other}")

    def _strap(self, pin, x1, x2, track, metal):
        if pin.metal == "TopMetal1":
            self.draw.rect("TopMetal1", x1, pin.box.y1, x2, track.y2)
            return
        landing = Box(x1, pin.box.y1, x2, pin.box.y2)
        if pin.metal == "Metal2":
            self._cuts(landing, "Metal2", pin.layers[-1], pin.current, f"{pin.net} strap landing")
        elif pin.metal == "Metal4":
            self._cuts(landing, "Metal3", "Metal4", pin.current, f"{pin.net} strap landing")
        else:
            raise ValueError(f"pins on {pin.metal} are not routed")
        for layer in pin.layers:
            self.draw.rect(layer, x1, pin.box.y1, x2, track.y2)
        if metal == "Metal4":
            self._cuts(Box(x1, track.y1, x2, track.y2), "Metal3", "Metal4", 0.0, f"{pin.net} track")
