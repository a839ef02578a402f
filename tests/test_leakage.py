# ------------------------------------------------------------------
# test_leakage.py   charge lost through off devices during the boost
# ------------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np
import pytest

from taivo.sim import leakage

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"
DRIVER = ROOT / "cells" / "vcsel_driver.spice"

INSTANCES = [("xbias", "vcsel_bias", 0), ("xu0", "vcsel_slice", 0),
             ("xu1", "vcsel_slice", 1), ("xu2", "vcsel_slice", 2)]
PROBES    = [("xbias", "xm1"), ("xu0", "xm1"), ("xu0", "xm3"), ("xu1", "xm1"), ("xu1", "xm3"),
             ("xu2", "xm1"), ("xu2", "xm3")]

# LDN crosses VSS downward at 1.05 ns and upward at 1.35 ns: a 300 ps window
WINDOW = 300e-12


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------
def forced_run(path, currents):
    """A forced run with constant probe currents (A) and LDN from +1 V to -1 V and back."""
    t   = np.arange(0.0, 1.6e-9 + 1e-13, 5e-12)
    ldn = np.interp(t, [0, 1.0e-9, 1.1e-9, 1.3e-9, 1.4e-9, 1.6e-9], [1, 1, -1, -1, 1, 1])
    names   = ["time", "v(ldn)", "i(vldn)"] + [leakage.probe_vector(*probe) for probe in currents]
    columns = [t, ldn, np.full_like(t, sum(currents.values()))]
    columns += [np.full_like(t, value) for value in currents.values()]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.10e")


def currents(boost=10e-3, bias=0.0, m1=0.0, m3=0.0):
    """Two fired cells of boost each; the bias M1, fired M1 and unfired M3 return current."""
    return {("xbias", "xm1"): -bias, ("xu0", "xm1"): -m1, ("xu0", "xm3"): boost,
            ("xu1", "xm1"): 0.0, ("xu1", "xm3"): boost, ("xu2", "xm1"): 0.0, ("xu2", "xm3"): -m3}


def limit():
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "charge_loss"]
    assert len(rows) == 1 and rows[0]["figure"] == "leakage.charge_loss_pct"
    return rows[0]["max"]


# ------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------
def test_loss_by_hand(tmp_path):
    # boost 2 x 10 mA x 300 ps = 6 pC; loss (0.5 + 0.3 + 0.2) mA x 300 ps = 0.3 pC, or 5%
    forced_run(tmp_path / "forced_0.txt", currents(bias=0.5e-3, m1=0.3e-3, m3=0.2e-3))
    found = leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)
    assert found["boost_own_pc_16"] == pytest.approx(6.0, rel=1e-6)
    assert found["loss_own_pc_16"] == pytest.approx(0.3, rel=1e-6)
    assert found["bias_own_pc_16"] == pytest.approx(0.15, rel=1e-6)
    assert found["m1_own_pc_16"] == pytest.approx(0.09, rel=1e-6)
    assert found["m3_own_pc_16"] == pytest.approx(0.06, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(5.0, rel=1e-6)


def test_top_cell_device_counts_as_its_own_path(tmp_path):
    # the clamp on the top cell returns 0.4 mA over 300 ps: 0.12 pC of the 6 pC, or 2%
    probes = currents() | {("", "xclamp0"): -0.4e-3}
    forced_run(tmp_path / "forced_0.txt", probes)
    found = leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES + [("", "xclamp0")])
    assert found["top_own_pc_16"] == pytest.approx(0.12, rel=1e-6)
    assert found["bias_own_pc_16"] == pytest.approx(0.0, abs=1e-9)
    assert found["charge_loss_pct"] == pytest.approx(2.0, rel=1e-6)


def test_top_cell_device_probe_names():
    assert leakage.probe_vector("", "xclamp0") == "i(v.xdut.vlk_xclamp0)"
    assert leakage.probe_vector("xu3", "xm1") == "i(v.xdut.xu3.vlk_xm1)"
    points = [("vcsel_slice", "xm3", 0), ("vcsel_driver", "xclamp0", 1)]
    assert leakage.probe_list(points, INSTANCES) == [("xu0", "xm3"), ("xu1", "xm3"),
                                                      ("xu2", "xm3"), ("", "xclamp0")]


def test_boost_at_minus_vdd_comes_from_the_own_level(tmp_path):
    # at -VDD the fired M3 return charge, so the own level's 6 pC stays the divisor
    forced_run(tmp_path / "forced_0.txt", currents(bias=0.1e-3))
    forced_run(tmp_path / "forced_1.txt", currents(boost=-1e-3, bias=1e-3))
    found = leakage.figures(tmp_path, [("own", 16, 2), ("vdd", 16, 2)], INSTANCES, PROBES)
    assert found["boost_vdd_pc_16"] == pytest.approx(-0.6, rel=1e-6)
    assert found["charge_loss_vdd_pct_16"] == pytest.approx(5.0, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("order", [(8, 16), (16, 8)])
def test_worst_code_in_either_order(tmp_path, order):
    # code 8 loses 3%, code 16 1%
    loss = {8: 0.6e-3, 16: 0.2e-3}
    for number, code in enumerate(order):
        forced_run(tmp_path / f"forced_{number}.txt", currents(bias=loss[code]))
    runs  = [("own", code, 2) for code in order]
    found = leakage.figures(tmp_path, runs, INSTANCES, PROBES)
    assert found["charge_loss_own_pct_8"] == pytest.approx(3.0, rel=1e-6)
    assert found["charge_loss_own_pct_16"] == pytest.approx(1.0, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("bias, passes", [(1.002e-3, False), (0.998e-3, True)])
def test_just_past_and_just_under_the_limit(tmp_path, bias, passes):
    # 1 mA of 20 mA is exactly 5%
    forced_run(tmp_path / "forced_0.txt", currents(bias=bias))
    found = leakage.figures(tmp_path, [("own", 12, 2)], INSTANCES, PROBES)
    assert (found["charge_loss_pct"] <= limit()) == passes
    assert abs(found["charge_loss_pct"] - 5.0) == pytest.approx(0.01, rel=1e-3)


def test_worst_keeps_the_first_of_a_tie():
    assert leakage.worst({("own", 8): 2.0, ("vdd", 8): 2.0}) == (("own", 8), 2.0)
    with pytest.raises(ValueError):
        leakage.worst({})


def test_resampled_drive_keeps_the_lowest_level():
    t = np.array([0.0, 1e-15, 3e-12, 13e-12, 24e-12, 40e-12])
    v = np.array([1.8, 1.8, 0.5, -1.234, 0.2, 1.0])
    drive = leakage.resampled(t, v, 40e-12)
    assert min(value for _, value in drive) == pytest.approx(-1.234)
    assert min(np.diff([time for time, _ in drive])) >= 2.5e-12


# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    forced_run(tmp_path / "forced_0.txt", currents())
    with pytest.raises(FileNotFoundError):
        leakage.figures(tmp_path, [("own", 16, 2), ("own", 8, 2)], INSTANCES, PROBES)


def test_garbled_run_fails(tmp_path):
    forced_run(tmp_path / "forced_0.txt", currents())
    path  = tmp_path / "forced_0.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 2.0e-O3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_missing_probe_column_fails(tmp_path):
    probes = currents()
    del probes[("xu2", "xm3")]
    forced_run(tmp_path / "forced_0.txt", probes)
    with pytest.raises(ValueError, match="no column"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_probes_short_of_the_source_fail(tmp_path):
    # a terminal on LDN without a probe: the source carries 1 mA more than the probes
    forced_run(tmp_path / "forced_0.txt", currents())
    path  = tmp_path / "forced_0.txt"
    lines = path.read_text().splitlines()
    rows  = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = f"{float(row[2]) + 1e-3:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError, match="probes hold"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_no_boost_charge_fails(tmp_path):
    forced_run(tmp_path / "forced_0.txt", currents(boost=0.0, bias=1e-3))
    with pytest.raises(ValueError, match="no boost charge"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_ldn_that_stays_above_vss_fails(tmp_path):
    forced_run(tmp_path / "forced_0.txt", currents())
    path  = tmp_path / "forced_0.txt"
    lines = path.read_text().splitlines()
    rows  = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = f"{abs(float(row[1])):.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError, match="never goes below"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


# ------------------------------------------------------------------
# Probes in the netlist
# ------------------------------------------------------------------
NETLIST = """\
* two cells
.subckt cell OUT G B
XM3 OUT G B B sg13_hv_nmos w=1u l=0.6u
XM4 B G 0 0 sg13_hv_nmos w=1u l=0.6u
.ends cell
.subckt vcsel_driver LDN G BST[0] BST[1]
XU0 LDN G BST[0] cell
XU1 LDN G BST[1] cell
XMW G LDN 0 0 sg13_hv_nmos w=1u l=0.6u
.ends vcsel_driver
"""


def test_probes_reach_every_terminal_on_ldn():
    cells  = leakage.subcircuits(NETLIST)
    points = leakage.probe_points(cells)
    assert sorted(points) == [("cell", "xm3", 0), ("vcsel_driver", "xmw", 1)]
    text = leakage.probed_netlist(NETLIST, points)
    assert "XM3 OUT__xm3 G B B" in text and "vlk_xm3 OUT OUT__xm3 0" in text
    assert "XMW G LDN__xmw 0 0" in text and "vlk_xmw LDN LDN__xmw 0" in text
    assert "XM4 B G 0 0" in text


def test_resistor_on_ldn_fails():
    text = NETLIST.replace("XMW G LDN 0 0 sg13_hv_nmos w=1u l=0.6u", "RL LDN 0 1k")
    with pytest.raises(ValueError, match="not a transistor"):
        leakage.probe_points(leakage.subcircuits(text))


def test_driver_probes_and_cells():
    cells     = leakage.subcircuits(DRIVER.read_text())
    points    = leakage.probe_points(cells)
    instances = leakage.cell_instances(cells)
    slices    = {device for cell, device, _ in points if cell == "vcsel_slice"}
    assert {"xm1", "xm3", "xmb1a", "xmb3a"} <= slices
    assert {device for cell, device, _ in points if cell == "vcsel_bias"} >= {"xm1", "xmb1a"}
    assert sorted(index for _, model, index in instances if model == "vcsel_slice") == list(range(16))
    # the clamp diodes sit on the top cell, with LDN on their second port
    assert {(cell, device, index) for cell, device, index in points if cell == "vcsel_driver"} == {
        ("vcsel_driver", "xclamp0", 1), ("vcsel_driver", "xclamp1", 1)}
    assert ("", "xclamp0") in leakage.probe_list(points, instances)


def test_failed_ngspice_run_fails(tmp_path):
    deck = "\n".join(["broken", "x1 a b absent", ".tran 1p 10p", ".end", ""])
    with pytest.raises(RuntimeError, match="ngspice failed"):
        leakage.ngspice(tmp_path, "broken.sp", deck)


def test_missing_vector_fails(tmp_path):
    deck = "\n".join(["missing vector", "v1 a 0 1", "r1 a 0 1k", ".tran 1p 10p",
                      ".control", "run", "wrdata out.txt v(nowhere)", ".endc", ".end", ""])
    with pytest.raises(RuntimeError, match="ngspice failed"):
        leakage.ngspice(tmp_path, "missing.sp", deck)
