# ------------------------------------------------------------------
# pulse_post.py   figures of the unit_pulse bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

from taivo.sim import measure

ENABLE   = "v(en)"
CURRENT  = "i(vwire)"
LDN      = "v(ldn)"
BOOST    = "v(xslot1.xdut.b)"

T_BIAS   = 100e-12
T_SETTLE = 500e-12

EDGE_CODES = (4, 8)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def pulse(path):
    """Levels, rise, overshoot and the boost-node extremes of one pulse."""
    wave    = measure.read_waveform(path)
    t, i    = wave["time"], wave[CURRENT]
    on, off = measure.enable_edges(t, wave[ENABLE])
    if off is None:
        raise ValueError(f"{path}: the enable never falls")

    bias    = measure.window_mean(t, i, on - T_BIAS, on)
    settled = measure.window_mean(t, i, off - T_SETTLE, off)
    return {
        "rise":      measure.rise_time(t, i, on, off, bias, settled),
        "settled":   settled,
        "overshoot": measure.overshoot_pct(t, i, on, off, bias, settled),
        "ldn_min":   measure.window_min(t, wave[LDN], on, off),
        "b_min":     measure.window_min(t, wave[BOOST], on, off),
        "ldn_b_max": measure.window_max(t, wave[LDN] - wave[BOOST], on, off),
        "ldn_fall":  measure.window_max(t, wave[LDN], off, t[-1]),
    }


def edge(path):
    """Largest V(LDN) - V(B) from the enable's rise to the end of a short run."""
    wave  = measure.read_waveform(path)
    t     = wave["time"]
    on, _ = measure.enable_edges(t, wave[ENABLE])
    return measure.window_max(t, wave[LDN] - wave[BOOST], on, t[-1])


def figures(folder):
    folder  = Path(folder)
    boosted = pulse(folder / "pulse_on.txt")
    plain   = pulse(folder / "pulse_off.txt")

    found = {
        "rise_on_ps":        boosted["rise"] * 1e12,
        "rise_off_ps":       plain["rise"] * 1e12,
        "rise_ratio":        boosted["rise"] / plain["rise"],
        "ldn_min_v":         boosted["ldn_min"],
        "b_min_v":           boosted["b_min"],
        "vldn_b_max_v":      boosted["ldn_b_max"],
        "i_settled_a":       boosted["settled"],
        "overshoot_pct":     boosted["overshoot"],
        "i_settled_off_a":   plain["settled"],
        "overshoot_off_pct": plain["overshoot"],
        "ldn_fall_max_v":    boosted["ldn_fall"],
    }
    for code in EDGE_CODES:
        found[f"vldn_b_max_v_{code}"] = edge(folder / f"edge_{code}.txt")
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
