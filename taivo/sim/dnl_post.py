# ------------------------------------------------------------------
# dnl_post.py   unit-current DNL of the driver's dnl bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from taivo.sim import measure

CELLS  = 16
STEP   = 0.5
SWEEP  = "dnl_sweep.txt"
HEADER = ["v-sweep", "i_ldn"]


# ------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------
def read_sweep(path):
    """LDN currents of the bench's sweep at codes 0 to CELLS, from its points at every half code.

    Raises ValueError for a header other than the bench's, a row count other than
    2 x CELLS + 1, a word that is not a number, NaN or infinity, or sweep points out of order.
    """
    path   = Path(path)
    lines  = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    points = np.arange(round(CELLS / STEP) + 1) * STEP
    if not lines or [name.lower() for name in lines[0].split()] != HEADER:
        raise ValueError(f"{path}: header is not '{' '.join(HEADER)}'")
    if len(lines) != points.size + 1:
        raise ValueError(f"{path}: {len(lines) - 1} sweep points, the bench writes {points.size}")

    data = measure.numeric_rows(path, lines[1:], len(HEADER))
    if not np.allclose(data[:, 0], points):
        raise ValueError(f"{path}: sweep points are not 0 to {CELLS} in steps of {STEP}")
    return data[points == np.round(points), 1]


# ------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------
def dnl(units):
    """DNL of each unit current of a thermometer code, in LSB of the mean unit current."""
    units = np.asarray(units, float)
    if units.shape != (CELLS,) or not np.all(np.isfinite(units)):
        raise ValueError(f"DNL needs {CELLS} finite unit currents")
    lsb = float(np.mean(units))
    if not lsb > 0:
        raise ValueError(f"the mean unit current is {lsb:.4g} A, not a positive sink")
    return units / lsb - 1


def figures(folder):
    # each code step adds the unit current of the cell that it enables
    units = np.diff(read_sweep(Path(folder) / SWEEP))
    return {
        "dnl_max_lsb":   float(np.max(np.abs(dnl(units)))),
        "i_lsb_ma":      1000 * float(np.mean(units)),
        "i_unit_min_ma": 1000 * float(np.min(units)),
        "i_unit_max_ma": 1000 * float(np.max(units)),
    }


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dnl_post: SIGNOFF_DIR must be set")
    try:
        found = figures(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"dnl_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
