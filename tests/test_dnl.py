# ------------------------------------------------------------------
# test_dnl.py   unit-current DNL of the driver's dnl bench
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import spice_output
from spice_output import TT_LIBS, bench_figures, ngspice, read_value
from taivo.sim import dnl_post

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vcsel_driver.toml"
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"
BIAS   = 0.046


# ------------------------------------------------------------------
# Made-up sweeps
# ------------------------------------------------------------------
def write_sweep(folder, units, bias=BIAS, half=None):
    """The bench's sweep file: codes 0 to 16 and the half codes between.

    A half code holds the mean of its neighbours, or half when it is given.
    """
    units = np.asarray(units, float)
    codes = bias + np.concatenate(([0.0], np.cumsum(units)))
    between = (codes[:-1] + codes[1:]) / 2 if half is None else np.full(units.size, half)
    sink = np.empty(2 * units.size + 1)
    sink[0::2], sink[1::2] = codes, between
    data = np.column_stack([np.arange(sink.size) * dnl_post.STEP, sink])
    np.savetxt(folder / dnl_post.SWEEP, data, header=" ".join(dnl_post.HEADER), comments="",
               fmt="%.10e")
    return folder


def units_with(changes, level=0.030):
    units = np.full(dnl_post.CELLS, level)
    for index, value in changes.items():
        units[index] = value
    return units


def dnl_limit():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return next(row for row in limits["spec"] if row["name"] == "dnl")["max"]


# ------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------
def test_hand_calculation(tmp_path):
    # 14 cells at 30 mA, one at 31.5 mA and one at 28.8 mA: LSB = 480.3 / 16 = 30.01875 mA,
    # DNL = 31.5 / 30.01875 - 1 = 0.049344 and 28.8 / 30.01875 - 1 = -0.040600
    units = units_with({5: 0.0315, 11: 0.0288})
    found = dnl_post.figures(write_sweep(tmp_path, units))
    assert found["i_lsb_ma"] == pytest.approx(30.01875, abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(0.049344, abs=1e-6)
    assert found["i_unit_min_ma"] == pytest.approx(28.8, abs=1e-6)
    assert found["i_unit_max_ma"] == pytest.approx(31.5, abs=1e-6)


@pytest.mark.parametrize("high, low", [(0, 15), (15, 0), (3, 4), (4, 3)])
def test_largest_magnitude_wins_in_either_order(tmp_path, high, low):
    # LSB = 479.5 / 16 = 29.96875 mA: +0.034411 at 31 mA, -0.049009 at 28.5 mA
    units = units_with({high: 0.031, low: 0.0285})
    found = dnl_post.figures(write_sweep(tmp_path, units))
    assert found["dnl_max_lsb"] == pytest.approx(0.049009, abs=1e-6)


@pytest.mark.parametrize("target", [0.2499, 0.2501])
def test_either_side_of_the_limit(tmp_path, target):
    # one cell at b of 15 equal cells a: b / ((15 a + b) / 16) - 1 = d for b = 15 a (1 + d) / (15 - d)
    wide = 0.030 * 15 * (1 + target) / (15 - target)
    found = dnl_post.figures(write_sweep(tmp_path, units_with({7: wide})))
    assert found["dnl_max_lsb"] == pytest.approx(target, abs=1e-9)
    assert (found["dnl_max_lsb"] > dnl_limit()) == (target > 0.25)


def test_bias_cancels(tmp_path):
    units = units_with({2: 0.033})
    low = dnl_post.figures(write_sweep(tmp_path, units, bias=0.040))
    high = dnl_post.figures(write_sweep(tmp_path, units, bias=0.060))
    assert low["dnl_max_lsb"] == pytest.approx(high["dnl_max_lsb"], abs=1e-9)


def test_half_codes_are_not_read(tmp_path):
    units = units_with({5: 0.0315, 11: 0.0288})
    even = dnl_post.figures(write_sweep(tmp_path, units))
    odd = dnl_post.figures(write_sweep(tmp_path, units, half=0.9))
    assert odd == even


# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dnl_post.figures(tmp_path)


@pytest.mark.parametrize("damage", ["word", "nan", "short", "header", "order"])
def test_garbled_sweep_fails(tmp_path, damage):
    path = write_sweep(tmp_path, units_with({})) / dnl_post.SWEEP
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[5] = lines[5].split()[0] + " failed"
    elif damage == "nan":
        lines[5] = lines[5].split()[0] + " nan"
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "header":
        lines[0] = "v-sweep i(vldn)"
    else:
        lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        dnl_post.figures(tmp_path)


def test_source_current_fails(tmp_path):
    # a sign swapped in the deck turns every unit current negative
    with pytest.raises(ValueError):
        dnl_post.figures(write_sweep(tmp_path, -units_with({}), bias=-BIAS))


@pytest.mark.parametrize("case", ["missing", "garbled", "unset"])
def test_command_fails_without_a_figure(tmp_path, case):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if case != "unset":
        environment["SIGNOFF_DIR"] = str(tmp_path)
    if case == "garbled":
        path = write_sweep(tmp_path, units_with({})) / dnl_post.SWEEP
        path.write_text(path.read_text().replace("e-02", "e-0x", 1))
    result = subprocess.run([sys.executable, "-m", "taivo.sim.dnl_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ------------------------------------------------------------------
# Bench against a second reading
# ------------------------------------------------------------------
def tt_corner():
    return spice_output.tt_corner(LIMITS)


def all_cells_op(folder):
    """(all cells - no cell) / 16 from two operating points with every SEL tied together."""
    corner = tt_corner()
    params = corner["params"]
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    ldn = corner["vdd"] - params["vcsel_vknee"] \
        - (params["vcsel_rs"] + params["rw"]) * (params["i_bias"] + 16 * params["i_unit"])
    deck = [
        "driver with every cell selected",
        *TT_LIBS,
        f".option {options}",
        f".temp {corner['temp']}",
        f".include {ROOT}/cells/vcsel_driver.spice",
        f"vvdd  vdd  0 {corner['vdd']}",
        f"vvddb vddb 0 {corner['vdd']}",
        f"vldn  ldn  0 {ldn}",
        f"iref  vdd  iref  {params['i_unit'] / 8}",
        f"ibias vdd  ibias {params['i_bias'] / 13}",
        f"ven   en   0 {corner['vdd']}",
        "vsel  sel  0 0",
        "xdut vdd vddb 0 ldn en " + "sel " * 16 + "0 " * 16 + "iref ibias vcsel_driver",
        ".control",
        "op",
        "let none = -i(vldn)",
        "print none",
        f"alter vsel dc = {corner['vdd']}",
        "op",
        "let every = -i(vldn)",
        "print every",
        ".endc",
        ".end",
    ]
    (folder / "all.cir").write_text("\n".join(deck) + "\n")
    output = ngspice(folder, "all.cir", timeout=300, kit_models=True)
    return (read_value(output, "every") - read_value(output, "none")) / 16


def test_unit_current_matches_all_cells_at_once(tmp_path):
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice must be on PATH")
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "dnl", "--corner", "tt",
                             "--schematic", "--samples", "0"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = bench_figures(result.stdout, "dnl tt")
    unit_ma = 1000 * all_cells_op(tmp_path)

    # without mismatch every cell alone carries a sixteenth of all of them
    assert found["i_unit_min_ma"] == pytest.approx(unit_ma, rel=1e-3)
    assert found["i_unit_max_ma"] == pytest.approx(unit_ma, rel=1e-3)
    assert found["i_lsb_ma"] == pytest.approx(unit_ma, rel=1e-3)
    assert found["i_lsb_ma"] == pytest.approx(1000 * tt_corner()["params"]["i_unit"], rel=0.1)
    assert found["dnl_max_lsb"] < 1e-4


def test_bench_figures_reader():
    text = "dnl tt: i_bias_ma=45.9, dnl_max_lsb=2.1e-09\nNot a sign-off."
    assert bench_figures(text, "dnl tt") == {"i_bias_ma": 45.9, "dnl_max_lsb": 2.1e-09}
    with pytest.raises(ValueError):
        bench_figures("dnl tt mismatch: i_bias_ma=45.6..45.7(sigma 0.08)", "dnl tt")
