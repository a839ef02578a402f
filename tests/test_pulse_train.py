# ------------------------------------------------------------------
# test_pulse_train.py   figures of the driver's pulse-train bench
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from taivo.sim import train_post
from taivo.sizing import driver

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "pulse.sp"
PERIOD = 6e-9
STEP   = 5e-12
VDD    = 3.3

NAMES = ["time", "v(en)", "i(vwire)", "v(ldn)", "v(anode)", "v(cathode)", "i(vvddb)"]


# ------------------------------------------------------------------
# Synthetic trains
# ------------------------------------------------------------------
def ramp(t, start, duration, low, high):
    return low + (high - low) * np.clip((t - start) / duration, 0.0, 1.0)


def train(rises, settled=0.5, bias=0.05, ring=None, i_boost=0.0):
    """Pulses starting at 0.5 ns + k x 6 ns, each a linear rise of the given length.

    ring = (k, depth): pulse k dips to depth of the step 200 ps after reaching it.
    """
    t = np.arange(0.0, 0.5e-9 + len(rises) * PERIOD + 1e-12, STEP)
    en = np.zeros_like(t)
    i = np.full_like(t, bias)
    for k, rise in enumerate(rises):
        on = 0.5e-9 + k * PERIOD
        en += ramp(t, on, 50e-12, 0, 1) - ramp(t, on + 3e-9, 50e-12, 0, 1)
        start = on + 50e-12
        # 0 to 100% of the step over rise / 0.8, so that 10-90% takes rise
        i += ramp(t, start, rise / 0.8, 0, settled - bias) - ramp(t, on + 3.1e-9, 50e-12, 0,
                                                                   settled - bias)
        if ring and ring[0] == k:
            top = start + rise / 0.8
            dip = (1 - ring[1]) * (settled - bias)
            i -= ramp(t, top, 100e-12, 0, dip) - ramp(t, top + 100e-12, 100e-12, 0, dip)
    cathode = np.full_like(t, VDD - 2.0)
    boost = np.full_like(t, -i_boost)
    return t, {"v(en)": VDD * en, "i(vwire)": i, "v(ldn)": cathode, "v(anode)": np.full_like(t, VDD),
               "v(cathode)": cathode, "i(vvddb)": boost}


def write(folder, name, wave):
    t, columns = wave
    data = np.column_stack([t] + [columns[n] for n in NAMES[1:]])
    header = " ".join(NAMES)
    np.savetxt(folder / f"train_{name}.txt", data, header=header, comments="", fmt="%.10e")


def folder_with(tmp_path, on_16=None, off_16=None, on_12=None, on_8=None):
    write(tmp_path, "on_16", on_16 or train([200e-12, 200e-12], i_boost=0.01))
    write(tmp_path, "off_16", off_16 or train([400e-12, 400e-12]))
    write(tmp_path, "on_12", on_12 or train([200e-12, 200e-12], settled=0.4))
    write(tmp_path, "on_8", on_8 or train([200e-12, 200e-12], settled=0.3))
    return tmp_path


# ------------------------------------------------------------------
# Rise and ratio
# ------------------------------------------------------------------
def test_ratio_of_two_linear_rises(tmp_path):
    found = train_post.figures(folder_with(tmp_path), PERIOD)
    assert found["i_idle_max_a"] == pytest.approx(0.05, abs=1e-6)
    assert found["rise_ps_16"] == pytest.approx(200, abs=0.5)
    assert found["rise_off_ps_16"] == pytest.approx(400, abs=0.5)
    assert found["rise_ratio_16"] == pytest.approx(0.5, abs=0.002)


@pytest.mark.parametrize("rises", [[200e-12, 260e-12], [260e-12, 200e-12]])
def test_slowest_boosted_pulse_sets_the_rise(tmp_path, rises):
    found = train_post.figures(folder_with(tmp_path, on_16=train(rises)), PERIOD)
    assert found["rise_ps_16"] == pytest.approx(260, abs=0.5)


@pytest.mark.parametrize("rises", [[400e-12, 300e-12], [300e-12, 400e-12]])
def test_quickest_reference_pulse_sets_the_ratio(tmp_path, rises):
    found = train_post.figures(folder_with(tmp_path, off_16=train(rises)), PERIOD)
    assert found["rise_off_least_ps_16"] == pytest.approx(300, abs=0.5)
    assert found["rise_ratio_16"] == pytest.approx(200 / 300, abs=0.003)


def test_dip_after_the_boost_counts_against_it(tmp_path):
    # the second pulse reaches the step at 300 ps, dips to 80% and is back 200 ps later
    boosted = train([240e-12, 240e-12], ring=(1, 0.8))
    found = train_post.figures(folder_with(tmp_path, on_16=boosted), PERIOD)
    assert found["rise_first_ps_16"] == pytest.approx(240, abs=0.5)
    assert found["rise_ps_16"] > 400
    assert found["rise_ratio_16"] > 1.0


def test_reference_ring_does_not_set_the_bar(tmp_path):
    plain = train([400e-12, 400e-12], ring=(0, 0.8))
    found = train_post.figures(folder_with(tmp_path, off_16=plain), PERIOD)
    assert found["rise_off_ps_16"] == pytest.approx(400, abs=0.5)
    # back through 90% halfway up from the dip: 500 + 150 ps after the start, less 50 ps
    assert found["rise_off_last_ps_16"] == pytest.approx(600, abs=0.5)
    assert found["rise_ratio_16"] == pytest.approx(0.5, abs=0.002)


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
def test_bench_map_is_the_sizing_models():
    corners = driver.load_corners()
    _, chosen = driver.design(corners)
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan = driver.firing_map(boosts, (8, 12, 16))
    text = BENCH.read_text()
    for code in (8, 12, 16):
        match = re.search(rf"^\.param nb_{code}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        assert match, f"no nb_{code} in the bench"
        assert int(match.group(1)) == plan[code][0], code


def test_idle_level_reports_a_current_left_on(tmp_path):
    # code 12 leaves 0.15 A on from 3.2 ns past the next edge at 6.525 ns
    t, columns = train([200e-12, 200e-12], settled=0.4)
    columns["i(vwire)"] = columns["i(vwire)"] + np.where((t > 3.2e-9) & (t < 6.53e-9), 0.15, 0.0)
    found = train_post.figures(folder_with(tmp_path, on_12=(t, columns)), PERIOD)
    assert found["i_idle_max_a"] == pytest.approx(0.2, abs=1e-3)


def test_ldn_peaks_while_on_and_after_the_pulse(tmp_path):
    # code 16: 2.6 V at 1.0 ns while EN is high and 3.1 V at 4.0 ns after it falls
    t, columns = train([200e-12, 200e-12])
    bump = lambda at, height: height * np.clip(1 - abs(t - at) / 50e-12, 0, None)  # noqa: E731
    columns["v(ldn)"] = columns["v(ldn)"] + bump(1.0e-9, 1.3) + bump(4.0e-9, 1.8)
    found = train_post.figures(folder_with(tmp_path, on_16=(t, columns)), PERIOD)
    assert found["ldn_on_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert found["ldn_off_max_v"] == pytest.approx(3.1, abs=1e-6)
