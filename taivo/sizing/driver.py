# ------------------------------------------------------------------
# driver.py   boost sizing of the VCSEL driver at its corners
# ------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from taivo.sizing.rlc import Segment

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"

CELLS = 16

# cap_cmim area capacitance of the kit's corners (cornerCAP.lib)
CMIM_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# LDN with M1 off: 16 extracted cells of about 0.6 pF and the pad
LDN_EXTRACTED   = 9.9e-12
LDN_FLOOR       = 5e-12

# The clamp from LDN to VDD: two of the kit's diodevdd_4kv, LDN on the p+ side
# (PAD). The junction of one is the kit's diodevdd_mod with area 70 (sg13g2_esd.lib
# of the kit's ngspice models): cj0 per unit area, grading m and built-in vj.
CLAMP_COUNT = 2
CLAMP_AREA  = 70.0
CLAMP_CJ0   = 8.716e-16
CLAMP_M     = 0.3294
CLAMP_VJ    = 0.6621

# LDN idle level below VDD: the VCSEL's knee plus the wire's and the VCSEL's
# resistance times the bias current, the bench load of the limits (Corner.loop)
IDLE_DROP = 1.45 + (0.05 + 1.1) * 0.048


def clamp_capacitance(v_reverse, count=CLAMP_COUNT):
    """Depletion capacitance of the clamp diodes at a reverse bias of v_reverse."""
    if not (math.isfinite(v_reverse) and v_reverse >= 0):
        raise ValueError(f"the clamp's reverse bias is not a reverse bias: {v_reverse!r}")
    if count < 0 or count != int(count):
        raise ValueError(f"the clamp count is not a count: {count!r}")
    return count * CLAMP_AREA * CLAMP_CJ0 / (1 + v_reverse / CLAMP_VJ) ** CLAMP_M


# the clamp at LDN's idle level, where M3 connects at the boost start
LDN_CLAMP       = clamp_capacitance(IDLE_DROP)
LDN_CAPACITANCE = max(LDN_EXTRACTED + LDN_CLAMP, LDN_FLOOR)

# Cb of one cell today, cmim 28.8 x 28.8 um at the typical corner
CELL_CAPACITANCE = 1.249e-12

# B starts this far above minus the precharge level. It stands for the drop of
# M5 and the charge that B's own parasitics take, as the paper's -3.2 V for 3.3 V.
PRECHARGE_LOSS = 0.1

RELEASE_LEVEL  = -0.55
RISE_THRESHOLD = 0.9

# the pairings that bound the window of C_boost
SLOW_CORNER = "ss_hot"
FAST_CORNER = "ff_cold"

# precharge level per volt of supply in the falling scheme
FALLING_GAIN = -0.75

MAP_CODES = (8, 12, 16)


# ------------------------------------------------------------------
# Load and corners
# ------------------------------------------------------------------
def ldn_capacitance(extracted=LDN_EXTRACTED):
    """LDN capacitance of the model: the extracted figure, but never below LDN_FLOOR."""
    if not (math.isfinite(extracted) and extracted >= 0):
        raise ValueError(f"the extracted LDN capacitance is not a capacitance: {extracted!r}")
    return max(extracted, LDN_FLOOR)


@dataclass(frozen=True)
class Loop:
    """VCSEL, wire and the driver's LDN node as seen by the boost."""
    inductance: float
    resistance: float
    drive:      float
    v_idle:     float
    i_bias:     float
    i_unit:     float

    def target(self, code):
        return self.i_bias + code * self.i_unit


@dataclass(frozen=True)
class Corner:
    name:             str
    vdd:              float
    cmim:             float
    inductance:       float
    wire_resistance:  float
    knee:             float
    vcsel_resistance: float
    i_bias:           float
    i_unit:           float
    t_width:          float
    t_period:         float

    def loop(self):
        """The VCSEL's series resistance in the loop, its knee in the drive."""
        resistance = self.wire_resistance + self.vcsel_resistance
        drive      = self.vdd - self.knee
        return Loop(self.inductance, resistance, drive, drive - resistance * self.i_bias,
                    self.i_bias, self.i_unit)

    def lumped_loop(self, code):
        """The paper's form: the VCSEL drop at the target current, the wire alone in R."""
        exact = self.loop()
        drive = self.vdd - self.knee - self.vcsel_resistance * exact.target(code)
        return Loop(self.inductance, self.wire_resistance, drive, exact.v_idle,
                    self.i_bias, self.i_unit)


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} is missing or not a number: {value!r}")
    return float(value)


def load_corners(path=LIMITS):
    """Corners of the driver's specification by name, with the bench load of each."""
    path = Path(path)
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)

    corners = {}
    for entry in limits.get("corner", []):
        where  = f"{path.name} corner {entry.get('name')!r}"
        params = entry.get("params", {})
        cap    = entry.get("cap", "typ")
        if cap not in CMIM_SCALE:
            raise ValueError(f"{where}: unknown cap corner {cap!r}")
        corner = Corner(
            name             = entry["name"],
            vdd              = _number(entry, "vdd", where),
            cmim             = CMIM_SCALE[cap],
            inductance       = _number(params, "lw", where),
            wire_resistance  = _number(params, "rw", where),
            knee             = _number(params, "vcsel_vknee", where),
            vcsel_resistance = _number(params, "vcsel_rs", where),
            i_bias           = _number(params, "i_bias", where),
            i_unit           = _number(params, "i_unit", where),
            t_width          = _number(params, "t_width", where),
            t_period         = _number(params, "t_period", where),
        )
        corners[corner.name] = corner

    for name in ("tt", SLOW_CORNER, FAST_CORNER):
        if name not in corners:
            raise ValueError(f"{path.name} has no corner {name!r}")
    return corners


def overshoot_limit(path=LIMITS):
    """Overshoot limit of codes 8, 12 and 16 in % of the step, the least of the three rows."""
    path = Path(path)
    with open(path, "rb") as handle:
        rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    limits = []
    for code in MAP_CODES:
        row = rows.get(f"overshoot_{code}")
        if row is None or row.get("unit") != "%":
            raise ValueError(f"{path.name} has no overshoot_{code} row in %")
        limits.append(_number(row, "max", f"{path.name} overshoot_{code}"))
    return min(limits)


# ------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Precharge:
    """Level of the precharge of A: VDDB at the anchor supply, then gain volts per volt."""
    name:   str
    gain:   float
    anchor: float

    def level(self, vdd):
        return min(vdd, self.anchor + self.gain * (vdd - self.anchor))


def schemes(corners, falling_gain=FALLING_GAIN):
    """Precharge to VDDB, and a level that falls as the supply rises."""
    anchor = min(corner.vdd for corner in corners.values())
    return [Precharge("vddb", 1.0, anchor), Precharge("falling", falling_gain, anchor)]


# ------------------------------------------------------------------
# Boost of fired cells into LDN
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Pulse:
    v_start:       float
    boosted:       bool
    t_release:     float
    i_release:     float
    t_cross:       float
    i_cross:       float
    t_peak:        float
    i_peak:        float
    i_settled:     float
    release_pct:   float
    overshoot_pct: float


@dataclass(frozen=True)
class Boost:
    """Fired cells of c_cell each, starting at v_capacitor, and an LDN of c_ldn at its idle level.

    M3 is a short between LDN and B while B is below v_release. When M3 connects,
    LDN and the fired capacitors share their charge. If the shared level would
    be at or above v_release, M3 opens as B reaches it and LDN keeps the rest
    of its charge, so the edge is not boosted.
    """
    loop:        Loop
    c_cell:      float
    v_capacitor: float
    c_ldn:       float = LDN_CAPACITANCE
    v_release:   float = RELEASE_LEVEL

    def __post_init__(self):
        for name in ("c_cell", "v_capacitor", "c_ldn", "v_release"):
            value = getattr(self, name)
            if not math.isfinite(value):
                raise ValueError(f"the {name} is not a finite number: {value!r}")
        if not self.c_cell > 0:
            raise ValueError(f"the cell capacitance must be positive, not {self.c_cell:.4g} F")
        if self.c_ldn < 0:
            raise ValueError(f"the LDN capacitance must not be negative, not {self.c_ldn:.4g} F")
        if not self.v_release > self.v_capacitor:
            raise ValueError(f"the release level {self.v_release:.4g} V is not above the "
                             f"initial capacitor voltage {self.v_capacitor:.4g} V")

    def share(self, fired):
        """Level of LDN once M3 has connected, and whether the boost phase follows."""
        if fired < 0:
            raise ValueError(f"{fired} fired cells")
        c_fired = fired * self.c_cell
        if c_fired == 0:
            return self.loop.v_idle, False
        charge = c_fired * self.v_capacitor + self.c_ldn * self.loop.v_idle
        level  = charge / (c_fired + self.c_ldn)
        if level < self.v_release:
            return level, True
        if self.c_ldn == 0:
            return self.v_release, False
        return self.loop.v_idle - c_fired * (self.v_release - self.v_capacitor) / self.c_ldn, False

    def boost_segment(self, fired):
        v_start, boosted = self.share(fired)
        if not boosted:
            return None
        loop = self.loop
        return Segment(loop.inductance, loop.resistance, fired * self.c_cell + self.c_ldn,
                       loop.drive, v_start, loop.i_bias)

    def release(self, fired):
        """Time and current at the release (0 and the bias when the edge is not boosted)."""
        segment = self.boost_segment(fired)
        if segment is None:
            return 0.0, self.loop.i_bias
        t = segment.first_crossing(self.v_release, segment.span())
        if t is None:
            raise ValueError(f"B never rises to {self.v_release:.4g} V")
        return t, float(segment.state(t)[1])

    def release_pct(self, fired, code):
        """Release current above the target, in % of the step of code."""
        if not code > 0:
            raise ValueError(f"code {code} has no step")
        loop = self.loop
        return 100 * (self.release(fired)[1] - loop.target(code)) / (code * loop.i_unit)

    def pulse(self, fired, code, t_stop):
        """Boost, climb of LDN to VSS, and the M1 and M2 sink of code, up to t_stop.

        The sink (the bias and code unit currents) turns on as LDN rises through
        VSS. The peak is the largest current within the pulse.
        """
        loop = self.loop
        if not self.c_ldn > 0:
            raise ValueError("the hand-over needs a positive LDN capacitance")
        if not code > 0:
            raise ValueError(f"code {code} has no step")
        settled = loop.target(code)
        v_start, boosted = self.share(fired)

        # boost
        t_release, i_release, v, peaks = 0.0, loop.i_bias, v_start, [(0.0, loop.i_bias)]
        if boosted:
            t_release, i_release = self.release(fired)
            v = self.v_release
            top, value = self.boost_segment(fired).peak(t_release)
            peaks.append((top, value))
        if not t_release < t_stop:
            raise ValueError(f"the boost lasts past the end of the pulse, {t_stop:.4g} s")

        # climb of LDN alone
        t_cross, i_cross = t_release, i_release
        if v < 0:
            climb = Segment(loop.inductance, loop.resistance, self.c_ldn, loop.drive, v, i_release)
            rest  = climb.first_crossing(0.0, t_stop - t_release)
            if rest is None:
                raise ValueError("LDN stays below VSS to the end of the pulse")
            top, value = climb.peak(rest)
            peaks.append((t_release + top, value))
            t_cross = t_release + rest
            v, i_cross = 0.0, float(climb.state(rest)[1])

        # drive
        drive = Segment(loop.inductance, loop.resistance, self.c_ldn, loop.drive, v, i_cross,
                        settled)
        top, value = drive.peak(t_stop - t_cross)
        peaks.append((t_cross + top, value))
        _, currents = drive.state(np.linspace(0.0, t_stop - t_cross, 2001))
        if min(float(np.min(currents)), i_release, i_cross) < 0:
            raise ValueError("the loop current reverses, so the VCSEL turns off")

        t_peak, i_peak = max(peaks, key=lambda pair: pair[1])
        step = code * loop.i_unit
        return Pulse(v_start, boosted, t_release, i_release, t_cross, i_cross, t_peak, i_peak,
                     settled, 100 * (i_release - settled) / step, 100 * (i_peak - settled) / step)


def corner_boost(corner, c_boost, precharge, c_ldn=LDN_CAPACITANCE, loss=PRECHARGE_LOSS):
    """The boost of a corner for a nominal C_boost of all cells, scaled by the corner's cmim."""
    level = precharge.level(corner.vdd)
    return Boost(corner.loop(), c_boost * corner.cmim / CELLS, -(level - loss), c_ldn)


def capacitance_for_target(loop, v_capacitor, c_ldn, i_target, v_release=RELEASE_LEVEL,
                           low=1e-14, high=1e-8):
    """Fired capacitance whose release current is i_target, the LDN charge counted."""
    if not i_target > loop.i_bias:
        raise ValueError(f"the target {i_target:.4g} A is not above the bias {loop.i_bias:.4g} A")

    def excess(log_c):
        boost = Boost(loop, math.exp(log_c), v_capacitor, c_ldn, v_release)
        return boost.release(1)[1] - i_target

    lower, upper = math.log(low), math.log(high)
    if excess(lower) >= 0 or excess(upper) < 0:
        raise ValueError(f"no capacitance from {low:.4g} to {high:.4g} F releases "
                         f"at {i_target:.4g} A")
    return math.exp(brentq(excess, lower, upper, xtol=1e-9))


# ------------------------------------------------------------------
# Firing map and window
# ------------------------------------------------------------------
def least_worst(candidates):
    """The (cells, deviations) pair of least worst |deviation|, fewer cells on a tie."""
    if not candidates:
        raise ValueError("no candidates")
    return min(candidates, key=lambda pair: (max(abs(value) for value in pair[1]), pair[0]))


def firing_map(boosts, codes, cells=CELLS):
    """Cells to fire at each code, so the release current is nearest its target at every boost.

    Returns {code: (cells, [release % of the step for each boost])}.
    """
    table = {}
    for code in codes:
        candidates = [(fired, [boost.release_pct(fired, code) for boost in boosts])
                      for fired in range(cells + 1)]
        table[code] = least_worst(candidates)
    return table


def nominal_for(corner, precharge, c_ldn, code, pct, low=1e-13, high=1e-9):
    """Nominal C_boost at which all cells release code's current pct % of the step off target."""
    def excess(log_c):
        boost = corner_boost(corner, math.exp(log_c), precharge, c_ldn)
        return boost.release_pct(CELLS, code) - pct

    lower, upper = math.log(low), math.log(high)
    if excess(lower) >= 0 or excess(upper) < 0:
        raise ValueError(f"no nominal C_boost from {low:.4g} to {high:.4g} F at {corner.name}")
    return math.exp(brentq(excess, lower, upper, xtol=1e-9))


@dataclass(frozen=True)
class Window:
    precharge: Precharge
    c_low:     float
    c_high:    float

    @property
    def empty(self):
        return not self.c_high >= self.c_low

    @property
    def ratio(self):
        return self.c_high / self.c_low

    @property
    def middle(self):
        return math.sqrt(self.c_low * self.c_high)


def window(corners, precharge, c_ldn=LDN_CAPACITANCE, limit_pct=None, code=16):
    """Nominal C_boost that reaches 90% of the step at the slow pairing and stays
    within the overshoot limit at the fast one, all cells fired at code."""
    if limit_pct is None:
        limit_pct = overshoot_limit()
    c_low  = nominal_for(corners[SLOW_CORNER], precharge, c_ldn, code, -100 * (1 - RISE_THRESHOLD))
    c_high = nominal_for(corners[FAST_CORNER], precharge, c_ldn, code, limit_pct)
    return Window(precharge, c_low, c_high)


def choose(windows):
    """The window of greatest ratio; None when every window is empty."""
    open_windows = [item for item in windows if not item.empty]
    if not open_windows:
        return None
    return max(open_windows, key=lambda item: item.ratio)


def design(corners, c_ldn=LDN_CAPACITANCE, falling_gain=FALLING_GAIN):
    """Windows of both precharge schemes and the chosen one (None when both are empty)."""
    windows = [window(corners, scheme, c_ldn) for scheme in schemes(corners, falling_gain)]
    return windows, choose(windows)


def corner_boosts(corners, c_boost, precharge, c_ldn=LDN_CAPACITANCE):
    """Boosts of tt and of the slow and fast pairings for one nominal C_boost."""
    return [corner_boost(corners[name], c_boost, precharge, c_ldn)
            for name in ("tt", SLOW_CORNER, FAST_CORNER)]
