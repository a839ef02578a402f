# ------------------------------------------------------------------
# test_primitives_benches.py   mirror and cmim benches on known circuits
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_output import read_value

ROOT   = Path(__file__).resolve().parents[1]
MIRROR = ROOT / "benches" / "mirror.sp"
CMIM   = ROOT / "benches" / "cmim.sp"

# demo cmim array at the typical corner: 16 x (829.44 um2 x 1.5 fF + 115.2 um x 40 aF)
C_EXPECTED = 16 * 1248.768e-15


def run_bench(bench, stand_in, parameters, folder):
    """The bench's deck with a stand-in for its cell, as ngspice prints it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = bench.read_text().splitlines()
    deck = [lines[0], *(f".param {name}={value}" for name, value in parameters.items()),
            *stand_in, *lines[1:]]
    path = folder / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed: {result.stderr[-400:]}")
    return result.stdout


# ------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------
def mirror_stand_in(ratio):
    """A mirror whose output is ratio times its input, with 1 V at its input."""
    return [".subckt demo_mirror IN OUT VSS",
            "vsense IN mid 0",
            "rin mid VSS 10k",
            f"fout OUT VSS vsense {ratio}",
            ".ends demo_mirror"]


@pytest.mark.parametrize("ratio, error", [(8.04, 0.5), (7.96, 0.5), (8.0, 0.0), (16.0, 100.0)])
def test_mirror_gain_error_by_hand(tmp_path, ratio, error):
    output = run_bench(MIRROR, mirror_stand_in(ratio), {"vdd": 3.3}, tmp_path)
    assert read_value(output, "gain_error_pct") == pytest.approx(error, abs=1e-6)
    assert read_value(output, "iref_ua") == pytest.approx(100.0, rel=1e-6)
    assert read_value(output, "iout_ua") == pytest.approx(100.0 * ratio, rel=1e-6)


def test_mirror_bench_holds_the_output_at_the_input(tmp_path):
    output = run_bench(MIRROR, mirror_stand_in(8.0), {"vdd": 3.3}, tmp_path)
    assert read_value(output, "v_in") == pytest.approx(1.0, rel=1e-6)


# ------------------------------------------------------------------
# cmim
# ------------------------------------------------------------------
def cmim_stand_in(plates, plus_shunt, minus_shunt):
    return [".subckt demo_cmim_array PLUS MINUS VSS",
            f"cplates PLUS MINUS {plates}",
            f"cplus PLUS VSS {plus_shunt}",
            f"cminus MINUS VSS {minus_shunt}",
            ".ends demo_cmim_array"]


@pytest.mark.parametrize("plus_shunt, minus_shunt", [(0.01, 0.02), (0.02, 0.01)])
def test_cmim_error_takes_the_worse_plate(tmp_path, plus_shunt, minus_shunt):
    circuit = cmim_stand_in(C_EXPECTED, plus_shunt * C_EXPECTED, minus_shunt * C_EXPECTED)
    output = run_bench(CMIM, circuit, {"vdd": 3.3, "cap_carea": 1.5e-15}, tmp_path)
    assert read_value(output, "c_expected_pf") == pytest.approx(C_EXPECTED * 1e12, rel=1e-6)
    assert read_value(output, "c_error_pct") == pytest.approx(2.0, rel=1e-4)
    assert read_value(output, "c_plates_pf") == pytest.approx(C_EXPECTED * 1e12, rel=1e-6)


def test_cmim_error_below_the_expected_value(tmp_path):
    circuit = cmim_stand_in(0.97 * C_EXPECTED, 0, 0)
    output = run_bench(CMIM, circuit, {"vdd": 3.3, "cap_carea": 1.5e-15}, tmp_path)
    assert read_value(output, "c_error_pct") == pytest.approx(3.0, rel=1e-4)


def test_cmim_expected_value_follows_the_corner(tmp_path):
    # cap bcs: 16 x (0.9 x 1244.16 fF + 4.608 fF)
    circuit = cmim_stand_in(C_EXPECTED, 0, 0)
    output = run_bench(CMIM, circuit, {"vdd": 3.0, "cap_carea": 0.9 * 1.5e-15}, tmp_path)
    assert read_value(output, "c_expected_pf") == pytest.approx(17.989632, rel=1e-6)


def test_cmim_bench_without_the_corner_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        output = run_bench(CMIM, cmim_stand_in(C_EXPECTED, 0, 0), {"vdd": 3.3}, tmp_path)
        read_value(output, "c_error_pct")
