# ------------------------------------------------------------------
# test_vcsel_model.py   VCSEL model against the hand calculation
# ------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_output import read_value

SOURCE    = Path(__file__).resolve().parents[1] / "models" / "vcsel.va"
FREQUENCY = 1e6

MODELS = {
    "vcsel_a": {"vknee": 1.45, "rs": 1.1, "cj": 2e-12},
    "vcsel_b": {"vknee": 1.2,  "rs": 2.0, "cj": 5e-12},
}

POINTS = [
    # model     bias V  tolerance
    ("vcsel_a", 1.0,    0.01),
    ("vcsel_a", 1.6,    0.01),
    ("vcsel_a", 2.0,    0.005),
    ("vcsel_b", 1.0,    0.01),
    ("vcsel_b", 1.3,    0.01),
    ("vcsel_b", 2.0,    0.005),
]


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def run(command, folder):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")

    # Point HOME at the run folder so that a user's .spiceinit cannot change the run
    environment = dict(os.environ, HOME=str(folder))
    result = subprocess.run(command, cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited with {result.returncode}\n"
                    f"{result.stdout}\n{result.stderr}")
    return result.stdout


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vcsel")
    run(["openvaf", str(SOURCE), "-o", str(folder / "vcsel.osdi")], folder)

    # deck
    lines = ["vcsel model test", ".control", "pre_osdi vcsel.osdi", ".endc"]
    for name, values in MODELS.items():
        settings = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f".model {name} vcsel {settings}")
    for index, (model, bias, _) in enumerate(POINTS):
        lines.append(f"v{index} anode{index} 0 dc {bias} ac 1")
        lines.append(f"nlaser{index} anode{index} 0 {model}")

    sources = [f"i(v{index})" for index in range(len(POINTS))]
    lines += [".control", "set numdgt=8",
              "op", "print " + " ".join(sources),
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "print " + " ".join(f"imag({source})" for source in sources),
              ".endc", ".end"]
    (folder / "vcsel.cir").write_text("\n".join(lines) + "\n")

    return run(["ngspice", "-b", "vcsel.cir"], folder)


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(POINTS)))
def test_dc_current(output, index):
    model, bias, tolerance = POINTS[index]
    vknee = MODELS[model]["vknee"]
    rs    = MODELS[model]["rs"]
    hand  = max(0.0, bias - vknee) / rs

    # source current flows into the positive node
    current = -read_value(output, f"i(v{index})")
    assert current == pytest.approx(hand, rel=tolerance, abs=1e-6)


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_junction_capacitance(output, index):
    model = POINTS[index][0]
    susceptance = -read_value(output, f"imag(i(v{index}))")
    capacitance = susceptance / (2 * math.pi * FREQUENCY)
    assert capacitance == pytest.approx(MODELS[model]["cj"], rel=0.02)


def test_garbled_output_raises():
    with pytest.raises(ValueError):
        read_value("i(v0) = -nan\nimag(i(v0)) = \n", "i(v0)")
    with pytest.raises(ValueError):
        read_value("Error: no such vector i(v0)\n", "i(v0)")
