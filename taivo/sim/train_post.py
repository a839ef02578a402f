# ------------------------------------------------------------------
# train_post.py   figures of the driver's pulse-train bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from taivo.sim import measure

ENABLE  = "v(en)"
CURRENT = "i(vwire)"
ANODE   = "v(anode)"
CATHODE = "v(cathode)"
LDN     = "v(ldn)"
BOOST   = "i(vvddb)"
NS      = "v(xdut.xu0.ns)"

T_BIAS   = 100e-12
T_SETTLE = 500e-12
T_HAND   = 2e-9
CODES    = (8, 12, 16)


# ------------------------------------------------------------------
# Pulses of a train
# ------------------------------------------------------------------
def edges(t, en, level=None):
    """Rising and falling enable crossings, paired; every rise needs its fall."""
    level = level if level is not None else (float(np.max(en)) + float(np.min(en))) / 2
    rises = measure.crossings(t, en, level)
    falls = measure.crossings(t, en, level, rising=False)
    if rises.size == 0:
        raise ValueError("the enable never rises")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise ValueError(f"the enable rising at {rise:.4g} s never falls")
        pairs.append((float(rise), float(after[0])))
    return pairs


def handover(t, ldn, i, on, off, bias, settled):
    """The hand-over time of a pulse that starts at on.

    LDN's first upward crossing of VSS after it first falls below VSS within
    T_HAND of the enable's rise; a pulse whose LDN stays above VSS there (the
    reference, or a boost that fails) hands over when the current first reaches
    90% of its step.
    """
    times, values = measure.clip(t, ldn, on, min(on + T_HAND, off))
    falls = measure.crossings(times, values, 0.0, rising=False)
    if falls.size:
        rises = measure.crossings(times, values, 0.0)
        rises = rises[rises > falls[0]]
        if rises.size == 0:
            raise ValueError(f"LDN falls below VSS at {falls[0]:.4g} s and does not come back "
                             "within the hand-over window")
        return float(rises[0])
    times, values = measure.clip(t, i, on, off)
    reached = measure.crossings(times, values, bias + 0.9 * (settled - bias))
    if reached.size == 0:
        raise ValueError(f"the pulse at {on:.4g} s never reaches 90% of its step")
    return float(reached[0])


def pulses(wave):
    """Rise to the first and last 90% crossing, overshoot and levels of each pulse."""
    missing = [name for name in (ENABLE, CURRENT, LDN, NS) if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    t, i = wave["time"], wave[CURRENT]
    found = []
    pairs = edges(t, wave[ENABLE])
    for number, (on, off) in enumerate(pairs):
        bias    = measure.window_mean(t, i, on - T_BIAS, on)
        settled = measure.window_mean(t, i, off - T_SETTLE, off)
        after   = pairs[number + 1][0] if number + 1 < len(pairs) else float(t[-1])
        earlier = measure.window_mean(t, i, off - 2 * T_SETTLE, off - T_SETTLE)
        hand    = handover(t, wave[LDN], i, on, off, bias, settled)
        found.append({
            "on":         on,
            "rise_first": measure.rise_time(t, i, on, off, bias, settled, end="first"),
            "rise_last":  measure.rise_time(t, i, on, off, bias, settled, end="last"),
            "overshoot":  measure.overshoot_pct(t, i, on, off, bias, settled),
            "settled":    settled,
            "idle":       bias,
            "ldn_on":     measure.window_max(t, wave[LDN], on, off),
            "ldn_off":    measure.window_max(t, wave[LDN], off, after),
            # change of the current between the last two windows of the pulse
            "settling":   100 * (settled - earlier) / (settled - bias),
            "ns_hand":    float(np.interp(hand, t, wave[NS])),
        })
    return found


def energy_pct(wave, period):
    """VDDB energy over VCSEL energy in the period around the last pulse."""
    t = wave["time"]
    start = edges(t, wave[ENABLE])[-1][0] - T_BIAS
    stop = start + period
    if stop > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:.4g} s, before the period closes at {stop:.4g} s")
    vddb = measure.window_mean(t, wave[ANODE], start, stop)
    boost = -vddb * measure.window_mean(t, wave[BOOST], start, stop) * (stop - start)
    laser = measure.window_mean(t, (wave[ANODE] - wave[CATHODE]) * wave[CURRENT], start, stop) \
        * (stop - start)
    if not laser > 0:
        raise ValueError("the VCSEL takes no energy in the last period")
    return 100 * boost / laser


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(folder, period):
    folder = Path(folder)
    runs = {name: pulses(measure.read_waveform(folder / f"train_{name}.txt"))
            for name in ("on_16", "off_16", "on_12", "on_8")}
    boosted, plain = runs["on_16"], runs["off_16"]

    found = {
        "rise_ps_16":             1e12 * max(p["rise_last"] for p in boosted),
        "rise_first_ps_16":       1e12 * max(p["rise_first"] for p in boosted),
        "rise_off_ps_16":         1e12 * max(p["rise_first"] for p in plain),
        "rise_off_last_ps_16":    1e12 * max(p["rise_last"] for p in plain),
        "rise_off_least_ps_16":   1e12 * min(p["rise_first"] for p in plain),
    }
    # the worst boosted rise over the quickest reference
    found["rise_ratio_16"] = found["rise_ps_16"] / found["rise_off_least_ps_16"]
    for code in CODES:
        found[f"overshoot_pct_{code}"] = max(p["overshoot"] for p in runs[f"on_{code}"])
        found[f"i_settled_a_{code}"] = min(p["settled"] for p in runs[f"on_{code}"])
    found["overshoot_off_pct_16"] = max(p["overshoot"] for p in plain)
    # the level before each pulse shows a current that did not return to the bias
    found["i_idle_max_a"] = max(p["idle"] for run in runs.values() for p in run)
    found["ldn_on_max_v"] = max(p["ldn_on"] for run in runs.values() for p in run)
    found["ldn_off_max_v"] = max(p["ldn_off"] for run in runs.values() for p in run)
    found["boost_energy_pct"] = energy_pct(measure.read_waveform(folder / "train_on_16.txt"),
                                           period)

    # drift from the first pulse to the last, and the largest from the first
    for name, run in runs.items():
        first, last = run[0], run[-1]
        step = first["settled"] - first["idle"]
        settled = [p["settled"] - first["settled"] for p in run]
        idle    = [p["idle"] - first["idle"] for p in run]
        found[f"settled_drift_pct_{name}"]     = 100 * settled[-1] / step
        found[f"idle_drift_ma_{name}"]         = 1e3 * idle[-1]
        found[f"settled_drift_max_pct_{name}"] = 100 * largest(settled) / step
        found[f"idle_drift_max_ma_{name}"]     = 1e3 * largest(idle)
        found[f"settling_max_pct_{name}"]      = largest([p["settling"] for p in run])
        for number, pulse in enumerate(run, start=1):
            found[f"ns_handover_v_{name}_{number}"] = pulse["ns_hand"]
    return found


def largest(changes):
    """The change of the greatest size, with its sign."""
    return max(changes, key=abs)


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    period = os.environ.get("SIGNOFF_T_PERIOD")
    if not folder or not period:
        sys.exit("train_post: SIGNOFF_DIR and SIGNOFF_T_PERIOD must be set")
    for name, value in figures(folder, float(period)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
