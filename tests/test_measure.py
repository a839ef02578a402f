# ------------------------------------------------------------------
# test_measure.py   rise, levels and extremes of pulse waveforms
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from spice_output import ngspice, read_value
from taivo.sim import measure, pulse_post

CASES  = Path(__file__).resolve().parent / "cases"
ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"

BIAS    = 0.1
SETTLED = 1.1
EDGE    = 0.5e-9
END     = 3.0e-9

# Cb of 28.8 x 28.8 um, from the sizing file
CB      = 1.248768e-12


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def rise_of(name, end="last", stop=END):
    wave = measure.read_waveform(CASES / name)
    return measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, stop, BIAS, SETTLED, end=end)


def rise_of_unit_step(name, end="last"):
    # levels of 0.1 A and 0.9 A, which the case files hold exactly
    wave = measure.read_waveform(CASES / name)
    return measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, END, 0.0, 1.0, end=end)


def rise_limit():
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "rise_abs"]
    assert len(rows) == 1, f"{LIMITS.name} holds {len(rows)} rise_abs rows"
    assert "max" in rows[0], f"the rise_abs row of {LIMITS.name} has no max"
    assert rows[0].get("unit") == "ps", f"the rise_abs max of {LIMITS.name} is not in ps"
    return rows[0]["max"] * 1e-12


# ------------------------------------------------------------------
# Rise time
# ------------------------------------------------------------------
def test_linear_ramp():
    # 2 A/ns from 0.1 A at 1.0 ns: 0.2 A at 1.05 ns, 1.0 A at 1.45 ns
    assert rise_of("rise_ramp.txt") == pytest.approx(400e-12, abs=1e-15)


def test_dip_ends_at_last_crossing():
    # first 1.0 A crossing at 1.45 ns; back up from 0.94 A at 1.7 ns to 1.1 A at 2.0 ns
    first = 1.45e-9 - 1.05e-9
    last  = 1.7e-9 + 0.3e-9 * (1.0 - 0.94) / (1.1 - 0.94) - 1.05e-9
    rise  = rise_of("rise_dip.txt")
    assert rise == pytest.approx(last, abs=1e-15)
    assert rise == pytest.approx(762.5e-12, abs=1e-15)
    assert abs(rise - first) > 300e-12


def test_dip_ends_at_first_crossing_with_end_first():
    assert rise_of("rise_dip.txt", end="first") == pytest.approx(1.45e-9 - 1.05e-9, abs=1e-15)


def test_unknown_end_raises():
    with pytest.raises(ValueError):
        rise_of("rise_ramp.txt", end="middle")


def test_glitch_before_edge_does_not_start_rise():
    # glitch through 0.2 A at 1.025 ns and back, then 2 A/ns from 1.2 ns:
    # 0.2 A at 1.25 ns, 1.0 A at 1.65 ns
    wave   = measure.read_waveform(CASES / "rise_glitch.txt")
    starts = measure.crossings(wave["time"], wave["i(vwire)"], BIAS + 0.1 * (SETTLED - BIAS))
    rise   = rise_of("rise_glitch.txt")
    assert starts == pytest.approx([1.025e-9, 1.25e-9], abs=1e-15)
    assert rise == pytest.approx(1.65e-9 - 1.25e-9, abs=1e-15)
    assert (1.65e-9 - starts[0]) - rise > 50e-12


def test_second_edge_does_not_restart_rise():
    # 0.2 A at 1.05 ns and 1.0 A at 1.45 ns, down to 0.1 A, again 0.2 A at 1.85 ns
    # and 1.0 A at 2.25 ns
    assert rise_of("rise_double.txt") == pytest.approx(2.25e-9 - 1.05e-9, abs=1e-15)


@pytest.mark.parametrize("name, above", [("rise_301ps.txt", True), ("rise_299ps.txt", False)])
def test_rise_either_side_of_limit(name, above):
    limit = rise_limit()
    rise  = rise_of(name)
    assert rise == pytest.approx(limit + (1e-12 if above else -1e-12), abs=1e-15)
    assert (rise > limit) is above


@pytest.mark.parametrize("name", ["rise_short.txt", "rise_sag.txt"])
def test_rise_without_final_level_raises(name):
    with pytest.raises(ValueError):
        rise_of(name)


def test_current_just_below_high_level_at_end_raises():
    # 0.996 A at 3.0 ns, 0.4% of the step below 1.0 A
    with pytest.raises(ValueError):
        rise_of("rise_end_below.txt")


def test_current_just_above_high_level_at_end_passes():
    # 1.004 A at 3.0 ns; 0.2 A at 1.05 ns, 1.0 A at 1.45 ns
    assert rise_of("rise_end_above.txt") == pytest.approx(400e-12, abs=1e-15)


@pytest.mark.parametrize("name", ["rise_sag.txt", "rise_end_below.txt"])
def test_sag_at_end_passes_with_end_first(name):
    # 0.2 A at 1.05 ns, 1.0 A at 1.45 ns
    assert rise_of(name, end="first") == pytest.approx(400e-12, abs=1e-15)


@pytest.mark.parametrize("end", ["first", "last"])
def test_pulse_starting_above_low_level_raises(end):
    # 0.35 A at the edge, above 0.2 A
    with pytest.raises(ValueError, match="starts above"):
        rise_of("rise_starts_high.txt", end=end)


def test_pulse_starting_above_low_level_times_from_its_dip():
    # 0.35 A at the edge, down to 0.15 A at 1.0 ns, 1.9 A/ns to 1.1 A
    assert rise_of("rise_starts_high_dips.txt") == pytest.approx(0.8 / 0.95 * 0.5e-9, abs=1e-15)


def test_rise_on_falling_step_raises():
    wave = measure.read_waveform(CASES / "rise_ramp.txt")
    with pytest.raises(ValueError):
        measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, END, SETTLED, BIAS)


def test_window_just_past_waveform_raises():
    with pytest.raises(ValueError):
        rise_of("rise_ramp.txt", stop=END + 2e-12)


def test_window_at_waveform_end_passes():
    assert measure.read_waveform(CASES / "rise_ramp.txt")["time"][-1] == END
    assert rise_of("rise_ramp.txt", stop=END) == pytest.approx(400e-12, abs=1e-15)


# ------------------------------------------------------------------
# Samples exactly at a level
# ------------------------------------------------------------------
@pytest.mark.parametrize("values, rises, falls", [
    pytest.param([0.0, 0.5, 0.5, 1.0], [1.0], [], id="held_rising"),
    pytest.param([1.0, 0.5, 0.5, 0.0], [], [2.0], id="held_falling"),
    pytest.param([0.0, 0.5, 0.0, 0.0], [1.0], [1.0], id="touch_from_below"),
    pytest.param([1.0, 0.5, 1.0, 1.0], [], [], id="touch_from_above"),
    pytest.param([0.0, 0.5 + 1e-9, 0.0, 0.0], [1.0], [1.0], id="just_above"),
    pytest.param([0.0, 0.5 - 1e-9, 0.0, 0.0], [], [], id="just_below"),
])
def test_sample_at_level_counts_as_above(values, rises, falls):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array(values)
    assert measure.crossings(t, y, 0.5) == pytest.approx(rises, abs=1e-6)
    assert measure.crossings(t, y, 0.5, rising=False) == pytest.approx(falls, abs=1e-6)


def test_rise_ends_on_reaching_high_level():
    # 0.1 A at 1.05 ns, 0.9 A held from 1.45 ns to 1.8 ns
    for end in ("first", "last"):
        assert rise_of_unit_step("rise_level_plateau.txt", end=end) \
            == pytest.approx(400e-12, abs=1e-15)


def test_current_at_high_level_at_end_passes():
    # back to exactly 0.9 A at 3.0 ns
    assert rise_of_unit_step("rise_level_end.txt") == pytest.approx(400e-12, abs=1e-15)


def test_pulse_starting_at_low_level_raises():
    # exactly 0.1 A at the edge has passed the low level already
    with pytest.raises(ValueError, match="starts above"):
        rise_of_unit_step("rise_level_start.txt")


def test_pulse_starting_just_below_low_level_passes():
    # 0.099 A at the edge, 0.901 A in 450 ps from 1.0 ns
    assert rise_of_unit_step("rise_level_start_below.txt") \
        == pytest.approx(0.8 / 0.901 * 0.45e-9, abs=1e-15)


# ------------------------------------------------------------------
# Enable edges
# ------------------------------------------------------------------
def test_enable_that_never_rises_raises():
    wave = measure.read_waveform(CASES / "enable_low.txt")
    with pytest.raises(ValueError, match="never rises"):
        measure.enable_edges(wave["time"], wave["v(en)"])
    with pytest.raises(ValueError, match="never rises"):
        pulse_post.pulse(CASES / "enable_low.txt")


def test_enable_that_never_falls_raises():
    # 0.5 V between 0.3 ns and 0.35 ns, high to the end
    wave = measure.read_waveform(CASES / "enable_high.txt")
    on, off = measure.enable_edges(wave["time"], wave["v(en)"])
    assert on == pytest.approx(0.325e-9, abs=1e-15)
    assert off is None
    with pytest.raises(ValueError, match="never falls"):
        pulse_post.pulse(CASES / "enable_high.txt")


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["wave_empty.txt", "wave_header.txt", "wave_nan.txt",
                                  "wave_garbled.txt", "wave_backwards.txt"])
def test_bad_file_raises(name):
    with pytest.raises(ValueError):
        measure.read_waveform(CASES / name)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_waveform(CASES / "no_such_wave.txt")


# ------------------------------------------------------------------
# Levels and extremes
# ------------------------------------------------------------------
def test_window_mean_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 2.0])
    assert measure.window_mean(t, y, 0.5, 1.5) == pytest.approx(1.75)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_dips(order):
    t     = np.linspace(0.0, 6.0, 7)
    dips  = [-1.8, -1.5][::order]
    y     = np.array([0.0, dips[0], 0.0, 0.0, dips[1], 0.0, 0.0])
    assert measure.window_min(t, y, 0.0, 6.0) == pytest.approx(-1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_of_two_peaks(order):
    t     = np.linspace(0.0, 6.0, 7)
    peaks = [3.4, 3.1][::order]
    y     = np.array([1.8, peaks[0], 1.0, 1.0, peaks[1], 1.0, 1.0])
    assert measure.window_max(t, y, 0.0, 6.0) == pytest.approx(3.4)


def test_extreme_outside_window_ignored():
    t = np.linspace(0.0, 6.0, 7)
    y = np.array([0.0, -3.0, -1.0, -1.0, -1.0, -1.0, 0.0])
    assert measure.window_min(t, y, 2.0, 6.0) == pytest.approx(-1.0)


def test_overshoot():
    wave = measure.read_waveform(CASES / "rise_dip.txt")
    assert measure.overshoot_pct(wave["time"], wave["i(vwire)"], EDGE, END, BIAS, 1.0) \
        == pytest.approx(100 * (1.1 - 1.0) / (1.0 - BIAS))


# ------------------------------------------------------------------
# Cb current
# ------------------------------------------------------------------
def test_cb_current_of_linear_fall():
    # A falls 1.5 V and B 0.5 V from 0.2 ns to 0.3 ns: 1.0 V in 100 ps is 1e10 V/s
    _, current = pulse_post.edge(CASES / "cb_fall.txt", CB)
    assert current == pytest.approx(CB * 1e10, abs=1e-9)
    assert current == pytest.approx(12.48768e-3, abs=1e-9)


@pytest.mark.parametrize("name", ["cb_steep_first.txt", "cb_steep_last.txt"])
def test_cb_current_takes_steeper_slope(name):
    # 1.0 V and 0.5 V in 100 ps, the steeper falling first and rising last
    _, current = pulse_post.edge(CASES / name, CB)
    assert current == pytest.approx(CB * 1e10, abs=1e-9)


def test_cb_current_of_steepest_slope_in_the_last_interval():
    # A falls 0.5 V from 0.2 ns to 0.3 ns and rises 1.0 V over the last 100 ps, to the
    # run's end at 0.5 ns: 1.248768 pF x 1e10 V/s
    _, current = pulse_post.edge(CASES / "cb_steep_end.txt", CB)
    assert current == pytest.approx(12.48768e-3, abs=1e-9)


# ------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------
EXPECTED = {
    # boosted 0.2 A at 0.42 ns, 1.0 A first at 0.58 ns, dips to 0.9 A, 1.0 A last at 0.85 ns
    "rise_on_ps":        430.0,
    "rise_on_first_ps":  160.0,
    # reference 0.2 A at 0.45 ns, 1.0 A first at 0.85 ns, rings to 0.9 A, 1.0 A last at 1.3 ns
    "rise_off_ps":       850.0,
    "rise_off_first_ps": 400.0,
    # 430 / 400; over the reference's last crossing it would read 430 / 850
    "rise_ratio":        1.075,
    "ldn_min_v":        -1.4,
    "b_min_v":          -1.8,
    # at 3.45 ns, after the enable falls
    "ns_min_v":         -0.35,
    "vldn_b_max_v":      2.7,
    "i_settled_a":       1.1,
    "overshoot_pct":     10.0,
    "i_settled_off_a":   1.1,
    "overshoot_off_pct": 20.0,
    "ldn_fall_max_v":    2.5,
    # 1.08125 V at 0.45 ns less the mean over 0.225 to 0.325 ns,
    # (0.875 V * 75 ps + 0.9 V * 25 ps) / 100 ps = 0.88125 V
    "gref_step_v":       0.2,
    "vldn_b_max_v_4":    3.4,
    # 0.8 V in 100 ps after the enable, 1.248768e-12 F * 8e9 V/s; the 3.0 V
    # charge over the 300 ps before it does not count
    "i_cb_peak_ma_4":    9.990144,
    "vldn_b_max_v_8":    3.3,
    # 0.3 V rise in 50 ps, 1.248768e-12 F * 6e9 V/s
    "i_cb_peak_ma_8":    7.492608,
    "vldn_b_max_v_16":   2.7,
}


def test_bench_figures():
    found = pulse_post.figures(CASES / "unit_pulse")
    assert set(found) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_rise_ratio_over_first_crossing_of_reference():
    found = pulse_post.figures(CASES / "unit_pulse")
    assert found["rise_ratio"] == pytest.approx(430 / 400, abs=1e-9)
    assert abs(found["rise_ratio"] - found["rise_on_ps"] / found["rise_off_ps"]) > 0.5
    assert abs(found["rise_ratio"] - found["rise_on_first_ps"] / found["rise_off_first_ps"]) > 0.5


def test_post_prints_figures():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "unit_pulse"))
    result = subprocess.run([sys.executable, "-m", "taivo.sim.pulse_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for name, value in EXPECTED.items():
        assert read_value(result.stdout, name) == pytest.approx(value, abs=1e-5), name


def test_post_fails_without_waveforms(tmp_path):
    shutil.copy(CASES / "unit_pulse" / "pulse_on.txt", tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "taivo.sim.pulse_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("folder", ["unit_pulse_no_gref", "unit_pulse_garbled"])
def test_missing_or_garbled_column_raises(folder):
    with pytest.raises((KeyError, ValueError)):
        pulse_post.figures(CASES / folder)


@pytest.mark.parametrize("folder", ["unit_pulse_no_gref", "unit_pulse_garbled"])
def test_post_fails_on_missing_or_garbled_column(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / folder))
    result = subprocess.run([sys.executable, "-m", "taivo.sim.pulse_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ------------------------------------------------------------------
# Against ngspice meas
# ------------------------------------------------------------------
def test_rise_matches_ngspice_meas(tmp_path):
    wave   = measure.read_waveform(CASES / "rise_dip.txt")
    points = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(wave["time"], wave["i(vwire)"]))
    low    = BIAS + 0.1 * (SETTLED - BIAS)
    high   = BIAS + 0.9 * (SETTLED - BIAS)
    deck   = [
        "rise measure check",
        f"iwire 0 load pwl({points})",
        "rload load 0 1",
        f".tran 1p {END:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"meas tran t_low when v(load)={low} rise=1 from={EDGE:.6e}",
        f"meas tran t_high when v(load)={high} rise=last from={EDGE:.6e}",
        "let rise = t_high - t_low",
        "print rise",
        "wrdata wave.txt v(load)",
        ".endc",
        ".end",
    ]
    (tmp_path / "rise.cir").write_text("\n".join(deck) + "\n")
    meas = read_value(ngspice(tmp_path, "rise.cir", timeout=60), "rise")

    simulated = measure.read_waveform(tmp_path / "wave.txt")
    rise      = measure.rise_time(simulated["time"], simulated["v(load)"], EDGE, END, BIAS, SETTLED)
    assert rise == pytest.approx(meas, abs=1e-12)
    assert rise_of("rise_dip.txt") == pytest.approx(meas, abs=1e-12)


def test_cb_current_with_repeated_time_sample():
    # ngspice writes a breakpoint twice; the repeated sample adds no slope
    _, current = pulse_post.edge(CASES / "cb_repeated_time.txt", CB)
    assert current == pytest.approx(CB * 1e10, abs=1e-9)
