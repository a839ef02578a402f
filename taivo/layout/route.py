# ------------------------------------------------------------------
# route.py   Metal3 straps up to Metal4 net tracks
# ------------------------------------------------------------------
from dataclasses import dataclass

from .geometry import Box

STRAP_SPACE = 0.40
TRACK_SPACE = 0.60


@dataclass
class Pin:
    net: str
    box: Box
    metal: str = "Metal2"
    straps: int = 1
    strap_w: float = 0.6


class TrackRouter:
    """Each net gets one horizontal Metal4 track above the row, and each of
    its pins a vertical Metal3 strap up to that track."""

    def __init__(self, draw):
        self.draw = draw
        self.pins = []
        self.used = []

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

    def route(self, track_bottom, widths, order):
        """Draws straps and tracks; returns each net's track box."""
        straps = {}
        for pin in self.pins:
            for i in range(pin.straps):
                centre = pin.box.x1 + (i + 0.5) * pin.box.width / pin.straps
                straps.setdefault(pin.net, []).append((pin, self._place(pin, centre)))

        tracks = {}
        y = track_bottom
        for net in order:
            if net not in straps:
                raise ValueError(f"net {net} has a track but no pin")
            height = widths.get(net, 0.8)
            x1 = min(x for _, (x, _) in straps[net])
            x2 = max(x for _, (_, x) in straps[net])
            tracks[net] = Box(x1 - 0.5, y, x2 + 0.5, y + height)
            y += height + TRACK_SPACE
        missing = set(straps) - set(tracks)
        if missing:
            raise ValueError(f"nets without a track: {sorted(missing)}")

        for net, items in straps.items():
            track = tracks[net]
            self.draw.box("Metal4", track)
            for pin, (x1, x2) in items:
                landing = Box(x1, pin.box.y1, x2, pin.box.y2)
                if pin.metal == "Metal2":
                    self.draw.via("Metal2", "Metal3", landing)
                elif pin.metal == "Metal4":
                    self.draw.via("Metal3", "Metal4", landing)
                else:
                    raise ValueError(f"pins on {pin.metal} are not routed")
                self.draw.rect("Metal3", x1, pin.box.y1, x2, track.y2)
                self.draw.via("Metal3", "Metal4", Box(x1, track.y1, x2, track.y2))
        return tracks
