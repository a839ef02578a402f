# ------------------------------------------------------------------
# test_measure.py   rise, levels and extremes of pulse waveforms
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spice_output import read_value
from taivo.sim import measure, pulse_post

CASES  = Path(__file__).resolve().parent / "cases"
ROOT   = Path(__file__).resolve().parents[1]

BIAS    = 0.1
SETTLED = 1.1
EDGE    = 0.5e-9
END     = 3.0e-9


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def rise_of(name):
    wave = measure.read_waveform(CASES / name)
    return measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, END, BIAS, SETTLED)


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


@pytest.mark.parametrize("name, above", [("rise_301ps.txt", True), ("rise_299ps.txt", False)])
def test_rise_either_side_of_limit(name, above):
    limit = 300e-12
    rise  = rise_of(name)
    assert rise == pytest.approx(limit + (1e-12 if above else -1e-12), abs=1e-15)
    assert (rise > limit) is above


@pytest.mark.parametrize("name", ["rise_short.txt", "rise_sag.txt"])
def test_rise_without_final_level_raises(name):
    with pytest.raises(ValueError):
        rise_of(name)


def test_rise_on_falling_step_raises():
    wave = measure.read_waveform(CASES / "rise_ramp.txt")
    with pytest.raises(ValueError):
        measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, END, SETTLED, BIAS)


def test_window_outside_waveform_raises():
    wave = measure.read_waveform(CASES / "rise_ramp.txt")
    with pytest.raises(ValueError):
        measure.rise_time(wave["time"], wave["i(vwire)"], EDGE, 4e-9, BIAS, SETTLED)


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
# Bench figures
# ------------------------------------------------------------------
EXPECTED = {
    "rise_on_ps":        160.0,
    "rise_off_ps":       400.0,
    "rise_ratio":        0.4,
    "ldn_min_v":        -1.4,
    "b_min_v":          -1.8,
    "vldn_b_max_v":      2.7,
    "i_settled_a":       1.1,
    "overshoot_pct":     10.0,
    "i_settled_off_a":   1.1,
    "overshoot_off_pct": 20.0,
    "ldn_fall_max_v":    2.5,
    "vldn_b_max_v_4":    3.4,
    "vldn_b_max_v_8":    3.3,
    "vldn_b_max_v_16":   2.7,
}


def test_bench_figures():
    found = pulse_post.figures(CASES / "unit_pulse")
    assert set(found) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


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


# ------------------------------------------------------------------
# Against ngspice meas
# ------------------------------------------------------------------
def test_rise_matches_ngspice_meas(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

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

    # HOME in the run folder keeps a user's .spiceinit out of the run
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "rise.cir"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}\n{result.stdout}\n{result.stderr}")
    meas = read_value(result.stdout, "rise")

    simulated = measure.read_waveform(tmp_path / "wave.txt")
    rise      = measure.rise_time(simulated["time"], simulated["v(load)"], EDGE, END, BIAS, SETTLED)
    assert rise == pytest.approx(meas, abs=1e-12)
    assert rise_of("rise_dip.txt") == pytest.approx(meas, abs=1e-12)
