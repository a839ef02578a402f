# ------------------------------------------------------------------
# spice_output.py   ngspice runs of the tests, and named numbers and
#                   bench figures from what they print
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the kit's ngspice folder and the compiled models that its decks need
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


# the kit's hv MOS, cmim and diode models at the typical corner
TT_LIBS = [f".lib {KIT}/models/cornerMOShv.lib mos_tt",
           f".lib {KIT}/models/cornerCAP.lib cap_typ",
           f".lib {KIT}/models/cornerDIO.lib dio_tt"]


def tt_corner(limits):
    """The [[corner]] named tt of a limits file."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return next(corner for corner in corners if corner["name"] == "tt")


def read_value(text, name):
    """The number of a 'name = number' line; raises when there is none."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if match is None:
        raise ValueError(f"no number for {name} in ngspice output")
    return float(match.group(1))


def bench_figures(text, prefix):
    """Figures of a 'PREFIX: a=1, b=2' line of signoff sim, e.g. prefix 'dnl tt'."""
    line = next((line for line in text.splitlines() if line.startswith(f"{prefix}:")), None)
    if line is None:
        raise ValueError(f"signoff sim printed no {prefix} figures")
    pairs = re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[1])
    return {name: float(value) for name, value in pairs}


def ngspice(folder, name, timeout, kit_models=False, osdi=(), log=None):
    """stdout of 'ngspice -b NAME' in FOLDER; the test fails on a non-zero exit or a time-out.

    HOME in the run folder keeps a user's .spiceinit out of the run. With
    kit_models, a .spiceinit there sets one thread and loads the kit's OSDI models
    and the further models in osdi. With log, ngspice writes its output and its
    warnings in their order to that file, whose text is returned instead.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if kit_models:
        models = [*(KIT / "osdi" / f"{model}.osdi" for model in OSDI), *osdi]
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
            f"osdi {path}\n" for path in models))
    command = ["ngspice", "-b", *(["-o", log] if log else []), name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, HOME=str(folder)), timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran longer than {timeout} s")
    output = result.stdout
    if log:
        path = folder / log
        output = path.read_text(errors="replace") if path.is_file() else ""
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}\n{output[-2000:]}\n{result.stderr}")
    return output
