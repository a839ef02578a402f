# ------------------------------------------------------------------
# wells.py   isolbox junctions on the driver's isolated wells
# ------------------------------------------------------------------
import re

CELL   = "vcsel_unit_wells"
SLICE  = "vcsel_slice"
WELLS  = ("w1", "w3", "w4")


def lines(instances, prefix="xdut", supply="vdd", ground="0"):
    """The unit cell's well junctions on every slice, and a nodeset that starts them at VSS.

    The driver has no layout, so every slice carries the wells drawn in the unit
    cell. An operating point from scratch can end with W1 near -4.5 V, past the
    breakdown of the isolbox edge junction.
    """
    if not instances:
        raise ValueError("no slice instances to put the well junctions on")
    found = []
    for name in instances:
        if not re.fullmatch(r"x\w+", name):
            raise ValueError(f"'{name}' is not an instance name")
        nodes = " ".join(f"{prefix}.{name}.{well}" for well in WELLS)
        found.append(f"xwells_{name} {nodes} {supply} {ground} {CELL}")
    nodeset = " ".join(f"v({prefix}.{name}.{well})=0" for name in instances for well in WELLS)
    return found + [f".nodeset {nodeset}"]
