# ------------------------------------------------------------------
# pulse_post.py   figures of the unit_pulse bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from taivo.blocks import vcsel_unit
from taivo.layout import pdk
from taivo.sim import measure

ENABLE   = "v(en)"
CURRENT  = "i(vwire)"
LDN      = "v(ldn)"
BOOST    = "v(xslot1.xdut.b)"
TOP      = "v(xslot1.xdut.a)"
SINK     = "v(xslot1.xdut.ns)"
MIRROR   = "v(gref)"

T_BIAS   = 100e-12
T_SETTLE = 500e-12

EDGE_CODES = (4, 8)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def pulse(path):
    """Levels, rise, overshoot and the node extremes of one pulse."""
    wave    = measure.read_waveform(path)
    t, i    = wave["time"], wave[CURRENT]
    on, off = measure.enable_edges(t, wave[ENABLE])
    if off is None:
        raise ValueError(f"{path}: the enable never falls")

    bias    = measure.window_mean(t, i, on - T_BIAS, on)
    settled = measure.window_mean(t, i, off - T_SETTLE, off)
    mirror  = measure.window_mean(t, wave[MIRROR], on - T_BIAS, on)
    return {
        "rise":       measure.rise_time(t, i, on, off, bias, settled),
        "rise_first": measure.rise_time(t, i, on, off, bias, settled, end="first"),
        "settled":    settled,
        "overshoot":  measure.overshoot_pct(t, i, on, off, bias, settled),
        "ldn_min":    measure.window_min(t, wave[LDN], on, off),
        "b_min":      measure.window_min(t, wave[BOOST], on, off),
        "ns_min":     measure.window_min(t, wave[SINK], t[0], t[-1]),
        "ldn_b_max":  measure.window_max(t, wave[LDN] - wave[BOOST], on, off),
        "ldn_fall":   measure.window_max(t, wave[LDN], off, t[-1]),
        "gref_step":  measure.window_max(t, wave[MIRROR], on, off) - mirror,
    }


def edge(path, capacitance):
    """Largest V(LDN) - V(B) and the peak current of Cb in slot 1 after the enable's rise."""
    wave  = measure.read_waveform(path)
    t     = wave["time"]
    on, _ = measure.enable_edges(t, wave[ENABLE])
    times, plate = measure.clip(t, wave[TOP] - wave[BOOST], on, t[-1])
    # ngspice can write two samples at one breakpoint time
    steps   = np.diff(times)
    current = capacitance * np.diff(plate)[steps > 0] / steps[steps > 0]
    return (measure.window_max(t, wave[LDN] - wave[BOOST], on, t[-1]),
            float(np.max(np.abs(current))))


def figures(folder):
    folder  = Path(folder)
    boosted = pulse(folder / "pulse_on.txt")
    plain   = pulse(folder / "pulse_off.txt")
    _, (cap_w, cap_l) = vcsel_unit.load_sizing()
    capacitance = pdk.cmim_capacitance(cap_w, cap_l)

    found = {
        "rise_on_ps":         boosted["rise"] * 1e12,
        "rise_on_first_ps":   boosted["rise_first"] * 1e12,
        "rise_off_ps":        plain["rise"] * 1e12,
        "rise_off_first_ps":  plain["rise_first"] * 1e12,
        "rise_ratio":         boosted["rise"] / plain["rise_first"],
        "ldn_min_v":          boosted["ldn_min"],
        "b_min_v":            boosted["b_min"],
        "ns_min_v":           boosted["ns_min"],
        "vldn_b_max_v":       boosted["ldn_b_max"],
        "i_settled_a":        boosted["settled"],
        "overshoot_pct":      boosted["overshoot"],
        "i_settled_off_a":    plain["settled"],
        "overshoot_off_pct":  plain["overshoot"],
        "ldn_fall_max_v":     boosted["ldn_fall"],
        "gref_step_v":        boosted["gref_step"],
    }
    for code in EDGE_CODES:
        stress, current = edge(folder / f"edge_{code}.txt", capacitance)
        found[f"vldn_b_max_v_{code}"] = stress
        found[f"i_cb_peak_ma_{code}"] = current * 1e3
    found["vldn_b_max_v_16"] = boosted["ldn_b_max"]
    return found


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("pulse_post: SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
