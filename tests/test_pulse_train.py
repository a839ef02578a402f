# ------------------------------------------------------------------
# test_pulse_train.py   figures of the driver's pulse-train bench
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from spice_output import read_value
from taivo.layout import pdk
from taivo.sim import stress, train_post
from taivo.sizing import driver

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "pulse.sp"
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"
CASES  = ROOT / "tests" / "cases" / "pulse_train"
PERIOD = 6e-9
STEP   = 5e-12
VDD    = 3.3

NAMES = ["time", "v(en)", "i(vwire)", "v(ldn)", "v(anode)", "v(cathode)", "i(vvddb)",
         "v(xdut.xu0.ns)"]
NS    = "v(xdut.xu0.ns)"
RUNS  = ["on_16", "off_16", "on_12", "on_8"]
STEPS = {"on_16": 0.45, "off_16": 0.45, "on_12": 0.35, "on_8": 0.25}

OVERSHOOT = {"on_16": "overshoot_pct_16", "off_16": "overshoot_off_pct_16",
             "on_12": "overshoot_pct_12", "on_8": "overshoot_pct_8"}

# the VDDB split: stand-in netlists, xu0's Cb (44 x 44 um at cap_typ, as ngspice
# gives it) and each device's share of the VDDB current in the boosted train
TWO_SLICES = "driver_two_slices.spice"
PRECHARGE  = "driver_precharge.spice"
CB         = 2.91104e-12
PLATE_A    = "v(xdut.xu0.a)"
PLATE_B    = "v(xdut.xu0.b)"
NMOS       = {"xdut.xprn"}

SHARES = {"xdut.xmnsp":     0.10,
          "xdut.xu0.xm5":   0.30, "xdut.xu1.xm5":   0.30,
          "xdut.xu0.xig5p": 0.05, "xdut.xu1.xig5p": 0.05,
          "xdut.xu0.xig6p": 0.10, "xdut.xu1.xig6p": 0.10}
TERMS  = {"cb": 0.60, "g5": 0.10, "g6": 0.20, "hold": 0.10}

# the second stand-in drives G5 from two devices and adds a precharge level source
PRECHARGE_SHARES = {"xdut.xmnsp":      0.10, "xdut.xprp":       0.06, "xdut.xprn": 0.04,
                    "xdut.xu0.xm5":    0.25, "xdut.xu1.xm5":    0.25,
                    "xdut.xu0.xng5pa": 0.03, "xdut.xu1.xng5pa": 0.03,
                    "xdut.xu0.xng5pb": 0.02, "xdut.xu1.xng5pb": 0.02,
                    "xdut.xu0.xig6p":  0.10, "xdut.xu1.xig6p":  0.10}


# ------------------------------------------------------------------
# Synthetic trains
# ------------------------------------------------------------------
def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0.0, 1.0)


def train(rises, settled=0.5, bias=0.05, ring=None, i_boost=0.01, delay=50e-12):
    """Pulses starting at 0.5 ns + k x 6 ns, each a linear rise of the given length.

    settled and bias are one level for every pulse or a list with one per pulse;
    the idle current steps to the bias of pulse k 2 ns before the pulse.
    ring = (k, depth): pulse k dips to depth of the step 200 ps after reaching it.
    The current starts to rise delay after the enable does, and VDDB gives i_boost.
    """
    settled = np.broadcast_to(np.asarray(settled, float), (len(rises),))
    bias    = np.broadcast_to(np.asarray(bias, float), (len(rises),))
    t = np.arange(0.0, 0.5e-9 + len(rises) * PERIOD + 1e-12, STEP)
    en = np.zeros_like(t)
    i = np.full_like(t, bias[0])
    for k, rise in enumerate(rises):
        on = 0.5e-9 + k * PERIOD
        step = settled[k] - bias[k]
        if k:
            i += ramp(t, on - 2e-9, 100e-12, 0, bias[k] - bias[k - 1])
        en += ramp(t, on, 50e-12, 0, 1) - ramp(t, on + 3e-9, 50e-12, 0, 1)
        start = on + delay
        # 0 to 100% of the step over rise / 0.8, so that 10-90% takes rise
        i += ramp(t, start, rise / 0.8, 0, step) - ramp(t, on + 3.1e-9, 50e-12, 0, step)
        if ring and ring[0] == k:
            top = start + rise / 0.8
            dip = (1 - ring[1]) * step
            i -= ramp(t, top, 100e-12, 0, dip) - ramp(t, top + 100e-12, 100e-12, 0, dip)
    cathode = np.full_like(t, VDD - 2.0)
    boost = np.full_like(t, -i_boost)
    return t, {"v(en)": VDD * en, "i(vwire)": i, "v(ldn)": cathode, "v(anode)": np.full_like(t, VDD),
               "v(cathode)": cathode, "i(vvddb)": boost, NS: np.full_like(t, 1.0)}


def bump(t, at, height):
    """A triangle of the given height at time at, 20 ps to each side."""
    return height * np.clip(1 - abs(t - at) / 20e-12, 0, None)


def with_bumps(wave, column, bumps):
    """wave with (time, height) bumps added to one column."""
    t, columns = wave
    columns = dict(columns)
    for at, height in bumps:
        columns[column] = columns[column] + bump(t, at, height)
    return t, columns


def probe_columns(total, shares, reversed=None):
    """Probe columns of devices that draw the given shares of the VDDB current total.

    A PMOS draws through its source (nine tenths) and bulk (one tenth), and the
    NMOS here through its drain. PSP signs a PMOS's terminal currents as an
    NMOS's, and where reversed is set it flags sdint -1 and gives the source's
    current as ide and the drain's as ise.
    """
    flip = np.zeros(np.shape(total), bool) if reversed is None else reversed
    columns = {}
    for path, share in shares.items():
        draw = share * total
        if path in NMOS:
            name, sign = f"@n.{path}.nsg13_hv_nmos", 1.0
            drain, source, bulk = draw, -draw, 0.0 * draw
        else:
            name, sign = f"@n.{path}.nsg13_hv_pmos", -1.0
            drain, source, bulk = -0.9 * draw, 0.9 * draw, 0.1 * draw
        columns[f"{name}[ise]"]   = sign * np.where(flip, drain, source)
        columns[f"{name}[ide]"]   = sign * np.where(flip, source, drain)
        columns[f"{name}[ibe]"]   = sign * bulk
        columns[f"{name}[sdint]"] = np.where(flip, -1.0, 1.0)
    return columns


def with_split(wave, shares=SHARES, across=None, b=-0.5, reversed=None):
    """wave with probes that draw shares of its VDDB current and xu0's Cb plates.

    across, a function of time, is V(A) - V(B); 3 V by default. reversed, a
    function of time, flags the samples where the devices run reversed.
    """
    t, columns = wave
    columns = dict(columns)
    columns.update(probe_columns(-columns["i(vvddb)"], shares, reversed and reversed(t)))
    plate = across(t) if across else np.full_like(t, 3.0)
    columns[PLATE_A] = b + plate
    columns[PLATE_B] = np.full_like(t, b)
    return t, columns


def write(folder, name, wave):
    t, columns = wave
    order = NAMES[1:] + [n for n in columns if n not in NAMES]
    data = np.column_stack([t] + [columns[n] for n in order])
    header = " ".join(["time"] + order)
    np.savetxt(folder / f"train_{name}.txt", data, header=header, comments="", fmt="%.10e")


def folder_with(tmp_path, on_16=None, off_16=None, on_12=None, on_8=None, netlist=TWO_SLICES,
                cap="typ"):
    """A run folder of the four trains, the deck's header and a stand-in netlist.

    A boosted code-16 train without probes gets those of with_split.
    """
    boosted = on_16 or train([200e-12, 200e-12], i_boost=0.01)
    if not any(name.startswith("@n.") for name in boosted[1]):
        boosted = with_split(boosted)
    write(tmp_path, "on_16", boosted)
    write(tmp_path, "off_16", off_16 or train([400e-12, 400e-12]))
    write(tmp_path, "on_12", on_12 or train([200e-12, 200e-12], settled=0.4))
    write(tmp_path, "on_8", on_8 or train([200e-12, 200e-12], settled=0.3))
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    deck = (CASES / "run.sp").read_text().replace("cap_typ", f"cap_{cap}")
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def default(run, count=2, **changes):
    """The default train of a run, of count pulses, with some of its arguments changed."""
    arguments = {"rises":   [400e-12 if run == "off_16" else 200e-12] * count,
                 "settled": 0.05 + STEPS[run],
                 "i_boost": 0.01 if run == "on_16" else 0.0}
    arguments.update(changes)
    return train(**arguments)


def limit(figure):
    """The max of the limits-file row that judges pulse.figure."""
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", [])
                if row.get("figure") == f"pulse.{figure}"]
    assert len(rows) == 1, f"{LIMITS.name} holds {len(rows)} rows of pulse.{figure}"
    assert "max" in rows[0], f"the pulse.{figure} row of {LIMITS.name} has no max"
    return rows[0]["max"]


# ------------------------------------------------------------------
# Rise and ratio
# ------------------------------------------------------------------
def test_ratio_of_two_linear_rises(tmp_path):
    boosted = train([180e-12, 180e-12], i_boost=0.01)
    found = train_post.figures(folder_with(tmp_path, on_16=boosted), PERIOD)
    assert found["i_idle_max_a"] == pytest.approx(0.05, abs=1e-6)
    assert found["rise_ps_16"] == pytest.approx(180, abs=1e-3)
    assert found["rise_off_ps_16"] == pytest.approx(400, abs=1e-3)
    assert found["rise_ratio_16"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("above", [False, True])
def test_rise_ratio_either_side_of_limit(tmp_path, above):
    # 0.4% of the limit to either side, over the 400 ps reference (200.8 ps or 199.2 ps at 0.5)
    bar = limit("rise_ratio_16")
    ratio = bar * (1.004 if above else 0.996)
    boosted = train([ratio * 400e-12] * 2, i_boost=0.01)
    found = train_post.figures(folder_with(tmp_path, on_16=boosted), PERIOD)
    assert found["rise_ratio_16"] == pytest.approx(ratio, abs=1e-6)
    assert (found["rise_ratio_16"] > bar) is above


@pytest.mark.parametrize("rises", [[200e-12, 260e-12], [260e-12, 200e-12]])
def test_slowest_boosted_pulse_sets_the_rise(tmp_path, rises):
    found = train_post.figures(folder_with(tmp_path, on_16=train(rises)), PERIOD)
    assert found["rise_ps_16"] == pytest.approx(260, abs=0.5)
    assert found["rise_first_ps_16"] == pytest.approx(260, abs=0.5)


@pytest.mark.parametrize("rises", [[400e-12, 300e-12], [300e-12, 400e-12]])
def test_quickest_reference_pulse_sets_the_ratio(tmp_path, rises):
    found = train_post.figures(folder_with(tmp_path, off_16=train(rises)), PERIOD)
    assert found["rise_off_least_ps_16"] == pytest.approx(300, abs=0.5)
    assert found["rise_off_ps_16"] == pytest.approx(400, abs=0.5)
    assert found["rise_off_last_ps_16"] == pytest.approx(400, abs=0.5)
    assert found["rise_ratio_16"] == pytest.approx(200 / 300, abs=0.003)


def test_dip_after_the_boost_counts_against_it(tmp_path):
    # the second pulse reaches the step at 300 ps, dips to 80% and is back 200 ps later
    boosted = train([240e-12, 240e-12], ring=(1, 0.8))
    found = train_post.figures(folder_with(tmp_path, on_16=boosted), PERIOD)
    assert found["rise_first_ps_16"] == pytest.approx(240, abs=0.5)
    assert found["rise_ps_16"] > 400
    assert found["rise_ratio_16"] > 1.0


@pytest.mark.parametrize("pulse", [0, 1])
def test_reference_ring_does_not_set_the_bar(tmp_path, pulse):
    plain = train([400e-12, 400e-12], ring=(pulse, 0.8))
    boosted = train([180e-12, 180e-12], i_boost=0.01)
    found = train_post.figures(folder_with(tmp_path, on_16=boosted, off_16=plain), PERIOD)
    assert found["rise_off_ps_16"] == pytest.approx(400, abs=0.5)
    # back through 90% halfway up from the dip: 500 + 150 ps after the start, less 50 ps
    assert found["rise_off_last_ps_16"] == pytest.approx(600, abs=0.5)
    assert found["rise_ratio_16"] == pytest.approx(0.45, abs=1e-6)


# ------------------------------------------------------------------
# Overshoot and energy
# ------------------------------------------------------------------
def test_overshoot_of_the_worst_pulse(tmp_path):
    t, columns = train([200e-12, 200e-12], settled=0.3)
    # a 15 mA bump on the second pulse of code 8: 15 / 250 = 6% of the step
    bump = ramp(t, 7.0e-9, 20e-12, 0, 0.015) - ramp(t, 7.02e-9, 20e-12, 0, 0.015)
    columns["i(vwire)"] = columns["i(vwire)"] + bump
    found = train_post.figures(folder_with(tmp_path, on_8=(t, columns)), PERIOD)
    assert found["overshoot_pct_8"] == pytest.approx(6.0, abs=0.05)
    assert found["overshoot_pct_12"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_of_the_larger_bump(tmp_path, run, order):
    # 6% and 3% of the step, 1 ns after each enable edge
    heights = [0.06 * STEPS[run], 0.03 * STEPS[run]][::order]
    bumped = with_bumps(default(run), "i(vwire)", [(1.5e-9, heights[0]), (7.5e-9, heights[1])])
    found = train_post.figures(folder_with(tmp_path, **{run: bumped}), PERIOD)
    for other, name in OVERSHOOT.items():
        assert found[name] == pytest.approx(6.0 if other == run else 0.0, abs=1e-4), name


@pytest.mark.parametrize("run", ["on_16", "on_12", "on_8"])
@pytest.mark.parametrize("above", [False, True])
def test_overshoot_either_side_of_limit(tmp_path, run, above):
    # 0.1% of the step to either side of the limit, on the first pulse
    bar = limit(OVERSHOOT[run])
    pct = bar + (0.1 if above else -0.1)
    bumped = with_bumps(default(run), "i(vwire)", [(1.5e-9, pct / 100 * STEPS[run])])
    found = train_post.figures(folder_with(tmp_path, **{run: bumped}), PERIOD)
    assert found[OVERSHOOT[run]] == pytest.approx(pct, abs=1e-4)
    assert (found[OVERSHOOT[run]] > bar) is above


def test_boost_energy_by_hand(tmp_path):
    # 10 mA from VDDB at 3.3 V against 2 V x the current over one 6 ns period
    wave = train([200e-12, 200e-12], i_boost=0.01)
    t, columns = wave
    start = 0.5e-9 + PERIOD + 25e-12 - 100e-12
    window = (t >= start) & (t <= start + PERIOD)
    laser = np.trapezoid(2.0 * columns["i(vwire)"][window], t[window])
    hand = 100 * 3.3 * 0.01 * PERIOD / laser
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["boost_energy_pct"] == pytest.approx(hand, rel=0.01)
    assert 5 < found["boost_energy_pct"] < 7


@pytest.mark.parametrize("above", [False, True])
def test_boost_energy_either_side_of_limit(tmp_path, above):
    # 2 V x (0.05 A x 6 ns + 0.45 A x (125 + 2800 + 25) ps) = 3.255 nJ of the VCSEL in
    # the period of the second pulse, against 3.3 V x i_boost x 6 ns
    bar = limit("boost_energy_pct")
    pct = bar + (0.1 if above else -0.1)
    i_boost = pct / 100 * 3.255e-9 / (VDD * PERIOD)
    wave = train([200e-12, 200e-12], i_boost=i_boost)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["boost_energy_pct"] == pytest.approx(pct, abs=1e-3)
    assert (found["boost_energy_pct"] > bar) is above


# ------------------------------------------------------------------
# Drift over the train
# ------------------------------------------------------------------
def drifts(found):
    return {name: value for name, value in found.items() if "_drift_" in name}


def test_drift_by_hand(tmp_path):
    # code 16 at tt: settled 563.6, 549.2, 542.4 and 539.0 mA, idle 47.5 mA before the
    # first pulse and 59.2 mA before the last
    settled = [0.5636, 0.5492, 0.5424, 0.5390]
    bias    = [0.0475, 0.0475, 0.0475, 0.0592]
    wave = train([200e-12] * 4, settled=settled, bias=bias, i_boost=0.01)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    # (539.0 - 563.6) / (563.6 - 47.5) = -24.6 / 516.1
    assert found["settled_drift_pct_on_16"] == pytest.approx(-4.76652, abs=1e-5)
    assert found["idle_drift_ma_on_16"] == pytest.approx(11.7, abs=1e-6)
    assert found["settled_drift_max_pct_on_16"] == pytest.approx(-4.76652, abs=1e-5)
    assert found["idle_drift_max_ma_on_16"] == pytest.approx(11.7, abs=1e-6)
    assert found["i_settled_a_16"] == pytest.approx(0.5390, abs=1e-9)
    assert found["i_idle_max_a"] == pytest.approx(0.0592, abs=1e-9)


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("settled, drift", [([0.50, 0.45], -100 * 0.05 / 0.45),
                                            ([0.45, 0.50], 100 * 0.05 / 0.40)])
def test_settled_drift_of_either_sign(tmp_path, run, settled, drift):
    found = train_post.figures(folder_with(tmp_path, **{run: default(run, settled=settled)}),
                               PERIOD)
    for name, value in drifts(found).items():
        expected = drift if name in (f"settled_drift_pct_{run}",
                                     f"settled_drift_max_pct_{run}") else 0.0
        assert value == pytest.approx(expected, abs=1e-6), name
    if run != "off_16":
        assert found[f"i_settled_a_{run[3:]}"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("bias, drift", [([0.05, 0.07], 20.0), ([0.07, 0.05], -20.0)])
def test_idle_drift_of_either_sign(tmp_path, run, bias, drift):
    # the settled level moves with the idle one, so the settled drift is 20 mA of the step
    settled = [level + STEPS[run] for level in bias]
    wave = default(run, settled=settled, bias=bias)
    found = train_post.figures(folder_with(tmp_path, **{run: wave}), PERIOD)
    assert found[f"idle_drift_ma_{run}"] == pytest.approx(drift, abs=1e-6)
    assert found[f"settled_drift_pct_{run}"] == pytest.approx(100 * drift / 1e3 / STEPS[run],
                                                              abs=1e-6)
    assert found["i_idle_max_a"] == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("bias, largest, last", [
    # code 16 at tt: the idle current peaks before the second pulse
    ([0.0475, 0.0632, 0.0626, 0.0622], 15.7, 14.7),
    ([0.0475, 0.0622, 0.0626, 0.0632], 15.7, 15.7),
    ([0.0475, 0.0300, 0.0500, 0.0490], -17.5, 1.5),
    ([0.0475, 0.0600, 0.0300, 0.0490], -17.5, 1.5),
])
def test_largest_idle_drift_in_either_order(tmp_path, bias, largest, last):
    settled = [level + STEPS["on_16"] for level in bias]
    wave = default("on_16", count=4, settled=settled, bias=bias)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["idle_drift_max_ma_on_16"] == pytest.approx(largest, abs=1e-6)
    assert found["idle_drift_ma_on_16"] == pytest.approx(last, abs=1e-6)


@pytest.mark.parametrize("settled, largest", [([0.55, 0.52, 0.53, 0.54], -0.03),
                                              ([0.55, 0.54, 0.53, 0.52], -0.03),
                                              ([0.55, 0.57, 0.56, 0.54], 0.02)])
def test_largest_settled_drift_in_either_order(tmp_path, settled, largest):
    wave = default("on_12", count=4, settled=settled)
    found = train_post.figures(folder_with(tmp_path, on_12=wave), PERIOD)
    assert found["settled_drift_max_pct_on_12"] == pytest.approx(100 * largest / 0.50, abs=1e-6)


def test_one_pulse_train_has_no_drift(tmp_path):
    # the first pulse is also the last, so every drift is exactly 0
    waves = {run: default(run, count=1, settled=0.45 + 0.01 * k, bias=0.04 + 0.01 * k)
             for k, run in enumerate(RUNS)}
    found = train_post.figures(folder_with(tmp_path, **waves), PERIOD)
    assert len(drifts(found)) == 16
    assert all(value == 0.0 for value in drifts(found).values())


def test_figure_names(tmp_path):
    found = train_post.figures(folder_with(tmp_path), PERIOD)
    kept = {"rise_ps_16", "rise_first_ps_16", "rise_off_ps_16", "rise_off_last_ps_16",
            "rise_off_least_ps_16", "rise_ratio_16", "overshoot_pct_8", "overshoot_pct_12",
            "overshoot_pct_16", "overshoot_off_pct_16", "i_settled_a_8", "i_settled_a_12",
            "i_settled_a_16", "i_idle_max_a", "ldn_on_max_v", "ldn_off_max_v", "boost_energy_pct"}
    kinds = ("settled_drift_pct", "idle_drift_ma", "settled_drift_max_pct", "idle_drift_max_ma",
             "settling_max_pct")
    drift = {f"{kind}_{run}" for kind in kinds for run in RUNS}
    hand  = {f"{kind}_{run}_{number}" for kind in ("ns_handover_v", "ldn_low_v")
             for run in RUNS for number in (1, 2)}
    split = {"energy_pct_cb_16", "energy_pct_g5_16", "energy_pct_g6_16", "energy_pct_hold_16",
             "energy_pct_rest_16", "energy_rest_share_pct_16", "vddb_unprobed_16",
             "cb_pc_stored_16", "cb_pc_below_vss_16", "cb_pc_above_vss_16", "cb_pc_left_16"}
    assert set(found) == kept | drift | hand | split


def test_command_prints_drift(tmp_path):
    wave = train([200e-12, 200e-12], settled=[0.50, 0.45], i_boost=0.01)
    folder_with(tmp_path, on_16=wave)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_T_PERIOD=str(PERIOD))
    result = subprocess.run([sys.executable, "-m", "taivo.sim.train_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert read_value(result.stdout, "settled_drift_pct_on_16") == pytest.approx(-100 / 9, abs=1e-4)
    assert read_value(result.stdout, "idle_drift_ma_on_8") == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------
# Enable edges
# ------------------------------------------------------------------
def test_levels_at_half_the_enable_swing(tmp_path):
    # The current moves during both 50 ps enable ramps, so the edge level sets the
    # windows. It rises at 1.8 A/ns from 10 ps into the enable's rise, and a 20 mA
    # bump rises at 1 A/ns from 10 ps into its fall. Half the swing is 25 ps into
    # each ramp.
    wave = train([200e-12, 200e-12], i_boost=0.01, delay=10e-12)
    wave = with_bumps(wave, "i(vwire)", [(3.53e-9, 0.02), (9.53e-9, 0.02)])
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)

    # 50 mA + 1.8 A/ns x (15 ps)^2 / 2 / 100 ps
    assert found["i_idle_max_a"] == pytest.approx(0.052025, abs=1e-6)
    # 500 mA + 1 A/ns x (15 ps)^2 / 2 / 500 ps
    assert found["i_settled_a_16"] == pytest.approx(0.500225, abs=1e-6)
    # 515 mA at the falling edge: (515 - 500.225) / (500.225 - 52.025)
    assert found["overshoot_pct_16"] == pytest.approx(100 * 14.775 / 448.2, abs=1e-4)
    # 80% of 448.2 mA at 1.8 A/ns
    assert found["rise_ps_16"] == pytest.approx(0.8 * 448.2 / 1.8, abs=0.01)


# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    folder_with(tmp_path)
    (tmp_path / "train_on_12.txt").unlink()
    with pytest.raises(FileNotFoundError):
        train_post.figures(tmp_path, PERIOD)


def test_enable_that_never_falls_fails(tmp_path):
    t, columns = train([200e-12])
    columns["v(en)"] = np.where(t > 0.5e-9, VDD, 0.0)
    with pytest.raises(ValueError):
        train_post.figures(folder_with(tmp_path, on_16=(t, columns)), PERIOD)


@pytest.mark.parametrize("fault", ["word", "column"])
def test_garbled_or_missing_current_fails(tmp_path, fault):
    folder_with(tmp_path)
    path = tmp_path / "train_on_8.txt"
    lines = path.read_text().splitlines()
    if fault == "word":
        lines[200] = lines[200].replace("e-", "x-", 1)
    else:
        lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=None if fault == "word" else "no i\\(vwire\\)"):
        train_post.figures(tmp_path, PERIOD)


def test_run_shorter_than_a_period_fails(tmp_path):
    with pytest.raises(ValueError):
        train_post.figures(folder_with(tmp_path), 2 * PERIOD)


def test_command_fails_without_period(tmp_path):
    folder_with(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_T_PERIOD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "taivo.sim.train_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ------------------------------------------------------------------
# Firing map of the bench
# ------------------------------------------------------------------
# the schematic's own map where it differs from the sizing model's (VCSEL driver, section 4)
SCHEMATIC_MAP = {8: 6}


def test_bench_map_is_the_sizing_models_but_for_the_schematics_own():
    corners = driver.load_corners()
    _, chosen = driver.design(corners)
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan = driver.firing_map(boosts, (8, 12, 16))
    # the model's map stays 8, 11 and 16, so that a change of the model shows here
    assert [plan[code][0] for code in (8, 12, 16)] == [8, 11, 16]
    text = BENCH.read_text()
    for code in (8, 12, 16):
        match = re.search(rf"^\.param nb_{code}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        assert match, f"no nb_{code} in the bench"
        assert int(match.group(1)) == SCHEMATIC_MAP.get(code, plan[code][0]), code


def test_idle_level_reports_a_current_left_on(tmp_path):
    # code 12 leaves 0.15 A on from 3.2 ns past the next edge at 6.525 ns
    t, columns = train([200e-12, 200e-12], settled=0.4)
    columns["i(vwire)"] = columns["i(vwire)"] + np.where((t > 3.2e-9) & (t < 6.53e-9), 0.15, 0.0)
    found = train_post.figures(folder_with(tmp_path, on_12=(t, columns)), PERIOD)
    assert found["i_idle_max_a"] == pytest.approx(0.2, abs=1e-3)


def test_ldn_peaks_while_on_and_after_the_pulse(tmp_path):
    # code 16: 2.6 V at 1.0 ns while EN is high and 3.1 V at 4.0 ns after it falls
    wave = with_bumps(train([200e-12, 200e-12]), "v(ldn)", [(1.0e-9, 1.3), (4.0e-9, 1.8)])
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["ldn_on_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert found["ldn_off_max_v"] == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_ldn_peaks_of_either_pulse(tmp_path, order):
    # 2.6 V and 2.9 V while EN is high, 3.1 V and 3.4 V after it falls, over 1.3 V
    on  = [1.3, 1.6][::order]
    off = [1.8, 2.1][::order]
    bumps = [(1.0e-9, on[0]), (7.0e-9, on[1]), (4.0e-9, off[0]), (10.0e-9, off[1])]
    wave = with_bumps(train([200e-12, 200e-12], i_boost=0.01), "v(ldn)", bumps)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["ldn_on_max_v"] == pytest.approx(2.9, abs=1e-6)
    assert found["ldn_off_max_v"] == pytest.approx(3.4, abs=1e-6)


@pytest.mark.parametrize("run", RUNS)
def test_ldn_peaks_of_any_run(tmp_path, run):
    # 2.9 V and 3.4 V in the run, 2.6 V and 3.1 V in every other one
    waves = {other: with_bumps(default(other), "v(ldn)",
                               [(7.0e-9, 1.6 if other == run else 1.3),
                                (4.0e-9, 2.1 if other == run else 1.8)])
             for other in RUNS}
    found = train_post.figures(folder_with(tmp_path, **waves), PERIOD)
    assert found["ldn_on_max_v"] == pytest.approx(2.9, abs=1e-6)
    assert found["ldn_off_max_v"] == pytest.approx(3.4, abs=1e-6)


# ------------------------------------------------------------------
# NS at the hand-over and the settling within the pulse
# ------------------------------------------------------------------
def with_columns(wave, **columns):
    t, found = wave
    found = dict(found)
    for name, make in columns.items():
        found[{"ldn": "v(ldn)", "ns": NS, "i": "i(vwire)"}[name]] = make(t, found)
    return t, found


def dip(t, start, depth=1.0, fall=100e-12, rise=100e-12, level=1.3):
    """LDN at level that falls to -depth over fall from start and comes back over rise."""
    down = ramp(t, start, fall, 0, level + depth)
    up = ramp(t, start + fall, rise, 0, level + depth)
    return level - down + up


def test_ns_at_the_handover_by_hand(tmp_path):
    # LDN falls from 1.3 V to -1 V over 100 ps from 0.7 ns and climbs back over
    # 100 ps, so it crosses VSS upward at 0.8 ns + 1 / 2.3 x 100 ps = 0.843478 ns;
    # NS falls from 1.2 V by 1 V per ns from 0.5 ns, so it reads 1.2 - 0.343478 V
    wave = with_columns(default("on_8", count=1),
                        ldn=lambda t, c: dip(t, 0.7e-9),
                        ns=lambda t, c: 1.2 - np.clip(t - 0.5e-9, 0, None) * 1e9)
    found = train_post.figures(folder_with(tmp_path, on_8=wave), PERIOD)
    assert found["ns_handover_v_on_8_1"] == pytest.approx(1.2 - 0.343478, abs=1e-5)


def test_ns_of_every_pulse(tmp_path):
    # the second pulse's LDN dips 6 ns later; NS holds 0.9 V, then 0.6 V from 4 ns
    wave = with_columns(default("on_16"),
                        ldn=lambda t, c: dip(t, 0.7e-9) + dip(t, 6.7e-9) - 1.3,
                        ns=lambda t, c: np.where(t < 4e-9, 0.9, 0.6))
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["ns_handover_v_on_16_1"] == pytest.approx(0.9, abs=1e-9)
    assert found["ns_handover_v_on_16_2"] == pytest.approx(0.6, abs=1e-9)


def test_lowest_ldn_of_every_pulse(tmp_path):
    # the first pulse's LDN dips to -1 V and the second's to -0.4 V, 6 ns later;
    # in the other order too, so that neither pulse takes the other's dip
    for first, second in ((1.0, 0.4), (0.4, 1.0)):
        wave = with_columns(default("on_12"),
                            ldn=lambda t, c: dip(t, 0.7e-9, first) + dip(t, 6.7e-9, second) - 1.3)
        found = train_post.figures(folder_with(tmp_path, on_12=wave), PERIOD)
        assert found["ldn_low_v_on_12_1"] == pytest.approx(-first, abs=2e-3)
        assert found["ldn_low_v_on_12_2"] == pytest.approx(-second, abs=2e-3)


def test_lowest_ldn_above_vss_is_printed_as_it_is(tmp_path):
    # a boost that never takes LDN below VSS reads its own positive low
    wave = with_columns(default("on_8", count=1), ldn=lambda t, c: dip(t, 0.7e-9, depth=-0.2))
    found = train_post.figures(folder_with(tmp_path, on_8=wave), PERIOD)
    assert found["ldn_low_v_on_8_1"] == pytest.approx(0.2, abs=2e-3)


def test_reference_hands_over_at_ninety_percent(tmp_path):
    # no dip: the current of a 400 ps rise starts 50 ps after the enable and reaches
    # 90% of its step 0.9 x 500 ps later, at 0.5 + 0.05 + 0.45 = 1.0 ns, where a
    # ramp of NS from 0 V at 0.5 ns by 1 V per ns reads 0.5 V
    wave = with_columns(default("off_16", count=1),
                        ns=lambda t, c: np.clip(t - 0.5e-9, 0, None) * 1e9)
    found = train_post.figures(folder_with(tmp_path, off_16=wave), PERIOD)
    assert found["ns_handover_v_off_16_1"] == pytest.approx(0.5, abs=1e-3)


def test_ldn_that_stays_below_vss_fails(tmp_path):
    wave = with_columns(default("on_12", count=1),
                        ldn=lambda t, c: dip(t, 0.7e-9, rise=5e-9))
    with pytest.raises(ValueError, match="does not come back"):
        train_post.figures(folder_with(tmp_path, on_12=wave), PERIOD)


def test_missing_ns_fails(tmp_path):
    folder = folder_with(tmp_path)
    path = folder / "train_on_8.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="no v\\(xdut.xu0.ns\\)"):
        train_post.figures(folder, PERIOD)


def slope(t, pulses, rates):
    """Current that moves by rate x step per ns over the last 1.5 ns of each pulse."""
    found = np.zeros_like(t)
    for k, rate in zip(range(pulses), rates):
        start = 0.5e-9 + k * PERIOD + 2e-9
        found += ramp(t, start, 1.5e-9, 0, rate * 1.5) - ramp(t, start + 1.6e-9, 50e-12, 0,
                                                               rate * 1.5)
    return found


@pytest.mark.parametrize("rates, largest", [([-0.01, 0.002], -0.01), ([0.002, -0.01], -0.01),
                                            ([0.006, -0.004], 0.006)])
def test_settling_by_hand_and_largest_in_either_order(tmp_path, rates, largest):
    # the enable crosses half way 25 ps after each pulse's start, so the windows are the
    # ramp's 0.025-0.525 ns and 0.525-1.025 ns: means 0.275 r and 0.775 r, a change of
    # 0.5 r A against the step of 0.35 A plus the last window's 0.775 r
    wave = with_columns(default("on_12"), i=lambda t, c: c["i(vwire)"] + slope(t, 2, rates))
    found = train_post.figures(folder_with(tmp_path, on_12=wave), PERIOD)
    expected = 100 * 0.5 * largest / (0.35 + 0.775 * largest)
    assert found["settling_max_pct_on_12"] == pytest.approx(expected, rel=1e-3)
    assert found["settling_max_pct_on_8"] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------
# VDDB energy split and the charge of Cb
# ------------------------------------------------------------------
def split_of(found):
    return {name: value for name, value in found.items() if name.startswith("energy_pct_")}


def test_split_by_hand(tmp_path, capsys):
    found = train_post.figures(folder_with(tmp_path), PERIOD)
    figure = found["boost_energy_pct"]
    for term, share in TERMS.items():
        assert found[f"energy_pct_{term}_16"] == pytest.approx(share * figure, rel=1e-9), term
    assert found["energy_pct_rest_16"] == pytest.approx(0.0, abs=1e-9)
    assert found["vddb_unprobed_16"] == 0
    assert sum(split_of(found).values()) == pytest.approx(figure, rel=1e-12)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("past", [False, True])
def test_remainder_either_side_of_closure(tmp_path, capsys, past):
    # each xm5 loses 1.05% or 0.95% of the VDDB current, so 2.1% or 1.9% is left over
    cut = 0.0105 if past else 0.0095
    shares = dict(SHARES, **{path: SHARES[path] - cut for path in ("xdut.xu0.xm5",
                                                                   "xdut.xu1.xm5")})
    wave = with_split(train([200e-12, 200e-12]), shares)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    share = 2 * cut * 100
    assert found["energy_rest_share_pct_16"] == pytest.approx(share, abs=1e-6)
    assert found["energy_pct_rest_16"] == pytest.approx(share / 100 * found["boost_energy_pct"],
                                                        rel=1e-6)
    assert sum(split_of(found).values()) == pytest.approx(found["boost_energy_pct"], rel=1e-12)
    assert ("does not close" in capsys.readouterr().err) is past


def test_devices_feeding_a_term_share_it_and_others_print_by_name(tmp_path, capsys):
    wave = with_split(train([200e-12, 200e-12]), PRECHARGE_SHARES)
    found = train_post.figures(folder_with(tmp_path, on_16=wave, netlist=PRECHARGE), PERIOD)
    figure = found["boost_energy_pct"]
    expected = {"cb": 0.50, "g5": 0.10, "g6": 0.20, "hold": 0.10, "xprp": 0.06, "xprn": 0.04}
    assert split_of(found) == pytest.approx(
        {f"energy_pct_{term}_16": share * figure for term, share in expected.items()}
        | {"energy_pct_rest_16": 0.0}, rel=1e-9, abs=1e-9)
    assert found["vddb_unprobed_16"] == 1
    assert "xdut.cpre" in capsys.readouterr().err


def test_device_without_probes_falls_in_the_remainder(tmp_path, capsys):
    # the capacitor on VDDB, which no probe reads, draws a tenth of the current
    shares = {path: 0.9 * share for path, share in PRECHARGE_SHARES.items()}
    wave = with_split(train([200e-12, 200e-12]), shares)
    found = train_post.figures(folder_with(tmp_path, on_16=wave, netlist=PRECHARGE), PERIOD)
    assert found["energy_rest_share_pct_16"] == pytest.approx(10.0, abs=1e-6)
    assert sum(split_of(found).values()) == pytest.approx(found["boost_energy_pct"], rel=1e-12)
    err = capsys.readouterr().err
    assert "xdut.cpre" in err and "does not close" in err


def test_term_without_devices_is_left_out(tmp_path):
    folder = folder_with(tmp_path)
    netlist = folder / "cells.spice"
    netlist.write_text(re.sub(r"^XMNSP .*\n", "", netlist.read_text(), flags=re.MULTILINE))
    found = train_post.figures(folder, PERIOD)
    assert "energy_pct_hold_16" not in found
    assert found["energy_rest_share_pct_16"] == pytest.approx(10.0, abs=1e-6)


def test_reversed_devices_read_the_other_column(tmp_path):
    # every device runs reversed through the second half of the period, where ise
    # holds the drain's current
    wave = with_split(train([200e-12, 200e-12]), reversed=lambda t: t > 9.5e-9)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    for term, share in TERMS.items():
        assert found[f"energy_pct_{term}_16"] == pytest.approx(
            share * found["boost_energy_pct"], rel=1e-9), term


@pytest.mark.parametrize("dropped", ["@n.xdut.xu1.xig6p.nsg13_hv_pmos[ibe]",
                                     "@n.xdut.xu0.xig5p.nsg13_hv_pmos[sdint]",
                                     "@n.xdut.xu1.xm5.nsg13_hv_pmos[",
                                     "@n.xdut.xmnsp.nsg13_hv_pmos["])
def test_missing_probe_fails(tmp_path, dropped):
    t, columns = with_split(train([200e-12, 200e-12]))
    kept = {name: value for name, value in columns.items() if not name.startswith(dropped)}
    with pytest.raises(ValueError, match=re.escape(f"no {dropped}")):
        train_post.figures(folder_with(tmp_path, on_16=(t, kept)), PERIOD)


def test_garbled_probe_fails(tmp_path):
    folder = folder_with(tmp_path)
    path = folder / "train_on_16.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("@n.xdut.xu0.xig5p.nsg13_hv_pmos[ise]")
    words = lines[300].split()
    words[column] = words[column].replace("e-", "x-", 1)
    lines[300] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        train_post.figures(folder, PERIOD)


def test_missing_deck_fails(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "run.sp").unlink()
    with pytest.raises(FileNotFoundError):
        train_post.figures(folder, PERIOD)


def plates_and_dip(wave):
    """The last pulse's LDN dips below VSS while Cb gives 10 V/ns.

    Cb charges from 3 V to 3.2 V after the enable, falls from 6.6 ns to 1.2 V at
    6.8 ns and drifts from 0.6 V at 6.9 ns to 0.5 V at 9.4 ns. LDN falls from 1.3 V
    at 6.6 ns to -1 V at 6.7 ns and is back at 6.8 ns, so it is below VSS from
    6.656522 ns to 6.743478 ns.
    """
    def across(t):
        return np.interp(t, [0, 6.5e-9, 6.6e-9, 6.8e-9, 6.9e-9, 9.4e-9, 9.6e-9, 9.7e-9],
                         [3.0, 3.0, 3.2, 1.2, 0.6, 0.5, 0.5, 0.0])
    return with_columns(with_split(wave, across=across), ldn=lambda t, c: dip(t, 6.6e-9))


@pytest.mark.parametrize("cap", ["typ", "bcs", "wcs"])
def test_cb_charge_by_hand(tmp_path, cap):
    # 3.2 V at the boost start, 0.869565 V given below VSS and 0.5 V left at the release
    capacitance = CB * pdk.cmim_corner_capacitance(44, 44, cap) / pdk.cmim_capacitance(44, 44)
    wave = plates_and_dip(train([200e-12, 200e-12]))
    found = train_post.figures(folder_with(tmp_path, on_16=wave, cap=cap), PERIOD)
    below = 10e9 * (6.743478e-9 - 6.656522e-9)
    assert found["cb_pc_stored_16"] == pytest.approx(1e12 * 3.2 * capacitance, rel=1e-6)
    assert found["cb_pc_below_vss_16"] == pytest.approx(1e12 * below * capacitance, rel=1e-5)
    assert found["cb_pc_left_16"] == pytest.approx(1e12 * 0.5 * capacitance, rel=1e-6)
    assert found["cb_pc_above_vss_16"] == pytest.approx(1e12 * (2.7 - below) * capacitance,
                                                        rel=1e-5)


def test_cb_charge_without_a_dip_is_all_above_vss(tmp_path):
    def across(t):
        return np.interp(t, [0, 6.6e-9, 6.8e-9], [3.0, 3.0, 0.4])
    wave = with_split(train([200e-12, 200e-12]), across=across)
    found = train_post.figures(folder_with(tmp_path, on_16=wave), PERIOD)
    assert found["cb_pc_below_vss_16"] == 0.0
    assert found["cb_pc_above_vss_16"] == pytest.approx(1e12 * 2.6 * CB, rel=1e-6)


def test_missing_plate_fails(tmp_path):
    t, columns = with_split(train([200e-12, 200e-12]))
    del columns[PLATE_B]
    with pytest.raises(ValueError, match=re.escape(f"no {PLATE_B}")):
        train_post.figures(folder_with(tmp_path, on_16=(t, columns)), PERIOD)


def test_probe_script_lists_every_mos_device_on_vddb(tmp_path):
    script = folder_with(tmp_path, netlist=PRECHARGE) / "vddb_probes.cmd"
    result = subprocess.run([sys.executable, "-m", "taivo.sim.train_post", "probes", str(script)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = script.read_text().splitlines()
    assert lines[:2] == ["*ng_script", f"set split = ( {PLATE_A} {PLATE_B} )"]
    assert all(re.fullmatch(r"set split = \( \$split( @n\.\S+\[\w+\])+ \)", line)
               for line in lines[2:])
    listed = set(" ".join(lines[2:]).split()) - {"set", "split", "=", "(", ")", "$split"}
    expected = {f"@n.{path}.nsg13_hv_{'nmos' if path in NMOS else 'pmos'}[{quantity}]"
                for path in PRECHARGE_SHARES for quantity in ("ise", "ide", "ibe", "sdint")}
    # the NMOS has its drain alone on VDDB, so its bulk current is not asked for
    assert listed == expected - {"@n.xdut.xprn.nsg13_hv_nmos[ibe]"}


def test_probe_script_fails_without_a_deck(tmp_path):
    script = tmp_path / "vddb_probes.cmd"
    result = subprocess.run([sys.executable, "-m", "taivo.sim.train_post", "probes", str(script)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not script.exists()


def test_bench_saves_the_split_in_the_boosted_code_16_run_alone():
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "source vddb_probes.cmd" in control
    assert any(line.startswith("shell ") and "train_post probes vddb_probes.cmd" in line
               for line in control)
    saves  = [line for line in control if line.startswith("save ")]
    writes = [line for line in control if line.startswith("wrdata ")]
    assert saves == ["save $train $split"] + ["save $train"] * 3
    assert writes == ["wrdata train_on_16.txt $train $split"] + [
        f"wrdata train_{run}.txt $train" for run in ("off_16", "on_12", "on_8")]


def test_driver_feeds_every_named_term_from_vddb():
    cells = stress.subcircuits(stress.logical_lines(ROOT / "cells" / "vcsel_driver.spice"))
    devices = train_post.supplied_devices(cells)
    assert set(train_post.TERMS.values()) <= {device.term for device in devices}
    slices = stress.slices(cells["vcsel_driver"][1])
    feeding_a = {device.path for device in devices if device.term == "cb"}
    assert feeding_a == {f"xdut.{item}.xm5" for item in slices}
