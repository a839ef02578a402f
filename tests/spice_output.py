# ------------------------------------------------------------------
# spice_output.py   named numbers from ngspice output
# ------------------------------------------------------------------
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_value(text, name):
    """The number of a 'name = number' line; raises when there is none."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if match is None:
        raise ValueError(f"no number for {name} in ngspice output")
    return float(match.group(1))
