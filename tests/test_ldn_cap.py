# ------------------------------------------------------------------
# test_ldn_cap.py   LDN capacitance at 10 MHz against a slow ramp
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    line = next((line for line in text.splitlines() if line.startswith("ldn_cap tt:")), None)
    if line is None:
        raise ValueError("signoff sim printed no ldn_cap figures")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_two_readings_of_the_ldn_capacitance_agree():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "sim", "signoff/vcsel_driver.toml", "ldn_cap", "--corner",
                             "tt", "--schematic"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    # the ramp spans 100 mV above the idle level, where the junctions shrink a little
    assert found["c_ramp_pf"] == pytest.approx(found["c_ldn_pf"], rel=0.05)
    assert 5 < found["c_ldn_pf"] < 20


def test_figures_reader_refuses_another_corner():
    with pytest.raises(ValueError):
        figures("ldn_cap ss_hot: c_ldn_pf=9.9")
