# ------------------------------------------------------------------
# rlc.py   closed-form series RLC of the boost phase
# ------------------------------------------------------------------
import math

import numpy as np
from scipy.optimize import brentq

# samples per search interval before a crossing is refined
SAMPLES = 4000

# relative width of the band treated as critically damped
CRITICAL_BAND = 1e-9


def _finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"the {name} is not a finite number: {value!r}")


# ------------------------------------------------------------------
# One loop segment
# ------------------------------------------------------------------
class Segment:
    """A drive voltage in series with R and L into a capacitor, which a constant sink drains.

        L di/dt = drive - R i - v
        C dv/dt = i - sink

    v and i start at v0 and i0 at t = 0. Deviations from the settled point
    (i = sink, v = drive - R sink) follow a damped second-order response, written
    in closed form for the under-damped, critically damped and over-damped loop.
    """

    def __init__(self, inductance, resistance, capacitance, drive, v0, i0, sink=0.0):
        _finite(inductance=inductance, resistance=resistance, capacitance=capacitance,
                drive=drive, v0=v0, i0=i0, sink=sink)
        if not inductance > 0:
            raise ValueError(f"the inductance must be positive, not {inductance:.4g} H")
        if not capacitance > 0:
            raise ValueError(f"the capacitance must be positive, not {capacitance:.4g} F")
        if resistance < 0:
            raise ValueError(f"the resistance must not be negative, not {resistance:.4g} ohm")

        self.inductance  = inductance
        self.resistance  = resistance
        self.capacitance = capacitance
        self.drive       = drive
        self.sink        = sink
        self.v_settled   = drive - resistance * sink

        # deviations at t = 0 and their rate
        self.x0    = v0 - self.v_settled
        self.rate0 = (i0 - sink) / capacitance

        self.alpha = resistance / (2 * inductance)
        omega2     = 1 / (inductance * capacitance)
        excess     = omega2 - self.alpha ** 2
        if abs(excess) <= CRITICAL_BAND * omega2:
            self.kind = "critical"
            self.b    = self.rate0 + self.alpha * self.x0
        elif excess > 0:
            self.kind = "under"
            self.beta = math.sqrt(excess)
            self.a2   = (self.rate0 + self.alpha * self.x0) / self.beta
        else:
            self.kind = "over"
            gamma     = math.sqrt(-excess)
            self.s1   = -self.alpha + gamma
            self.s2   = -self.alpha - gamma
            self.c1   = (self.rate0 - self.s2 * self.x0) / (self.s1 - self.s2)
            self.c2   = self.x0 - self.c1

    def state(self, t):
        """Capacitor voltage and loop current at time t (scalar or array)."""
        t = np.asarray(t, float)
        if self.kind == "under":
            decay  = np.exp(-self.alpha * t)
            cosine = np.cos(self.beta * t)
            sine   = np.sin(self.beta * t)
            a1, a2, alpha, beta = self.x0, self.a2, self.alpha, self.beta
            x    = decay * (a1 * cosine + a2 * sine)
            rate = decay * ((beta * a2 - alpha * a1) * cosine - (alpha * a2 + beta * a1) * sine)
        elif self.kind == "over":
            fast = np.exp(self.s2 * t)
            slow = np.exp(self.s1 * t)
            x    = self.c1 * slow + self.c2 * fast
            rate = self.s1 * self.c1 * slow + self.s2 * self.c2 * fast
        else:
            decay = np.exp(-self.alpha * t)
            x     = decay * (self.x0 + self.b * t)
            rate  = decay * (self.b - self.alpha * (self.x0 + self.b * t))
        return x + self.v_settled, self.capacitance * rate + self.sink

    def slope(self, t):
        """di/dt at time t, from the loop equation."""
        v, i = self.state(t)
        return (self.drive - self.resistance * i - v) / self.inductance

    def span(self):
        """A time by which the first turn of the capacitor voltage has passed."""
        if self.kind == "under":
            return math.pi / self.beta
        if self.kind == "over":
            return 50 / -self.s1
        return 50 / self.alpha

    def first_crossing(self, level, t_stop):
        """First time within [0, t_stop] at which v rises to level, or None."""
        t    = np.linspace(0.0, t_stop, SAMPLES + 1)
        v, _ = self.state(t)
        past = np.flatnonzero(v >= level)
        if past.size == 0:
            return None
        k = past[0]
        if k == 0:
            return 0.0
        return brentq(lambda s: float(self.state(s)[0]) - level, t[k - 1], t[k],
                      xtol=1e-18, rtol=1e-13)

    def peak(self, t_stop):
        """Time and value of the largest current within [0, t_stop]."""
        t    = np.linspace(0.0, t_stop, SAMPLES + 1)
        _, i = self.state(t)
        k    = int(np.argmax(i))
        if 0 < k < SAMPLES:
            left, right = t[k - 1], t[k + 1]
            if self.slope(left) > 0 > self.slope(right):
                top = brentq(lambda s: float(self.slope(s)), left, right, xtol=1e-18, rtol=1e-13)
                return top, float(self.state(top)[1])
        return float(t[k]), float(i[k])


# ------------------------------------------------------------------
# Boost phase
# ------------------------------------------------------------------
def release(inductance, resistance, capacitance, drive, v_start, i_start, v_release):
    """Time and current at which the capacitor voltage first rises to v_release.

    Raises ValueError when v_release is not above v_start, or when the capacitor
    voltage turns before it reaches v_release.
    """
    _finite(v_release=v_release)
    segment = Segment(inductance, resistance, capacitance, drive, v_start, i_start)
    if not v_release > v_start:
        raise ValueError(f"the release level {v_release:.4g} V is not above the "
                         f"initial capacitor voltage {v_start:.4g} V")
    t = segment.first_crossing(v_release, segment.span())
    if t is None:
        raise ValueError(f"the capacitor voltage never rises to {v_release:.4g} V")
    return t, float(segment.state(t)[1])


def capacitor_for_target(inductance, resistance, drive, v_start, i_start, v_release, i_target,
                         low=1e-15, high=1e-6):
    """The C at which the current reaches i_target as the capacitor voltage reaches v_release.

    The release current grows with C, so the root is bracketed between low and
    high and refined on a log scale. Raises ValueError for a non-positive
    inductance, a negative resistance, a release level not above v_start, a target
    not above i_start, or a target that no C within the bracket reaches.
    """
    _finite(inductance=inductance, resistance=resistance, drive=drive, v_start=v_start,
            i_start=i_start, v_release=v_release, i_target=i_target)
    if not inductance > 0:
        raise ValueError(f"the inductance must be positive, not {inductance:.4g} H")
    if resistance < 0:
        raise ValueError(f"the resistance must not be negative, not {resistance:.4g} ohm")
    if not v_release > v_start:
        raise ValueError(f"the release level {v_release:.4g} V is not above the "
                         f"initial capacitor voltage {v_start:.4g} V")
    if not i_target > i_start:
        raise ValueError(f"the target {i_target:.4g} A is not above the bias {i_start:.4g} A")
    if not 0 < low < high:
        raise ValueError(f"no capacitance bracket from {low:.4g} to {high:.4g} F")

    def excess(log_c):
        return release(inductance, resistance, math.exp(log_c), drive,
                       v_start, i_start, v_release)[1] - i_target

    lower, upper = math.log(low), math.log(high)
    if excess(lower) >= 0:
        raise ValueError(f"{low:.4g} F already passes {i_target:.4g} A at the release")
    if excess(upper) < 0:
        raise ValueError(f"no capacitance up to {high:.4g} F reaches {i_target:.4g} A "
                         f"at the release level {v_release:.4g} V")
    return math.exp(brentq(excess, lower, upper, xtol=1e-9))


# ------------------------------------------------------------------
# The paper's printed current
# ------------------------------------------------------------------
def printed_current(t, inductance, resistance, capacitance, drive, v_start, i_start):
    """Equation 8 of the paper as printed, with beta taken as sqrt(1/LC - (R/2L)^2).

    Kept for the comparison with the derivation: the printed sine term carries
    (alpha A2 - beta A1) where the derivative of equation 7 gives
    -(alpha A2 + beta A1). Under-damped loops only.
    """
    alpha  = resistance / (2 * inductance)
    excess = 1 / (inductance * capacitance) - alpha ** 2
    if not excess > 0:
        raise ValueError("the printed form holds only for an under-damped loop")
    beta = math.sqrt(excess)
    a1   = v_start - drive
    a2   = (i_start / capacitance + alpha * a1) / beta
    t    = np.asarray(t, float)
    return capacitance * np.exp(-alpha * t) * ((beta * a2 - alpha * a1) * np.cos(beta * t)
                                               + (alpha * a2 - beta * a1) * np.sin(beta * t))
