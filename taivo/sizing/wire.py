# ------------------------------------------------------------------
# wire.py   rise of the current through a series R-L wire
# ------------------------------------------------------------------
import math


def rise_time(voltage, current, inductance, resistance, low=0.1, high=0.9):
    """10-90% rise of the current through R and L in series at a constant voltage.

    The current starts at zero and heads for voltage / resistance, and the rise is
    timed between low and high times current (the paper's equation 5). Raises
    ValueError for a non-positive inductance, voltage or current, a negative
    resistance, thresholds out of order, or a current whose high threshold lies
    at or beyond voltage / resistance.
    """
    for name, value in (("voltage", voltage), ("current", current),
                        ("inductance", inductance), ("resistance", resistance)):
        if not math.isfinite(value):
            raise ValueError(f"the {name} is not a finite number: {value!r}")
    if not inductance > 0:
        raise ValueError(f"the inductance must be positive, not {inductance:.4g} H")
    if resistance < 0:
        raise ValueError(f"the resistance must not be negative, not {resistance:.4g} ohm")
    if not (voltage > 0 and current > 0):
        raise ValueError(f"no rise at {voltage:.4g} V towards {current:.4g} A")
    if not 0 <= low < high < 1:
        raise ValueError(f"thresholds {low} and {high} are not 0 <= low < high < 1")
    if high * current * resistance >= voltage:
        raise ValueError(f"{voltage:.4g} V across {resistance:.4g} ohm never drives "
                         f"{high:.0%} of {current:.4g} A")

    # zero resistance: the current ramps at voltage / inductance
    if resistance == 0:
        return inductance * (high - low) * current / voltage

    ratio = resistance * current / voltage
    return inductance / resistance * (math.log1p(-low * ratio) - math.log1p(-high * ratio))
