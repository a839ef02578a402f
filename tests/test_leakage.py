# ------------------------------------------------------------------
# test_leakage.py   charge lost through off devices during the boost
# ------------------------------------------------------------------
import csv
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from taivo.sim import leakage, measure, stress, wells

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"
DRIVER = ROOT / "cells" / "vcsel_driver.spice"
CASES  = ROOT / "tests" / "cases" / "leakage"

INSTANCES = [("xbias", "vcsel_bias", 0), ("xu0", "vcsel_slice", 0),
             ("xu1", "vcsel_slice", 1), ("xu2", "vcsel_slice", 2)]
PROBES    = [("xbias", "xm1"), ("xu0", "xm1"), ("xu0", "xm3"), ("xu1", "xm1"), ("xu1", "xm3"),
             ("xu2", "xm1"), ("xu2", "xm3")]

# LDN crosses VSS downward at 1.05 ns and upward at 1.35 ns: a 300 ps window
WINDOW = 300e-12


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------
def forced_run(path, currents, plates=None):
    """A forced run with constant probe currents (A) and LDN from +1 V to -1 V and back.

    plates maps a vector name to its value as a function of time.
    """
    t   = np.arange(0.0, 1.6e-9 + 1e-13, 5e-12)
    ldn = np.interp(t, [0, 1.0e-9, 1.1e-9, 1.3e-9, 1.4e-9, 1.6e-9], [1, 1, -1, -1, 1, 1])
    plates  = plates or {}
    names   = ["time", "v(ldn)", "i(vldn)"] + [leakage.probe_vector(*probe) for probe in currents]
    names  += list(plates)
    columns = [t, ldn, np.full_like(t, sum(currents.values()))]
    columns += [np.full_like(t, value) for value in currents.values()]
    columns += [shape(t) for shape in plates.values()]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.10e")


def currents(boost=10e-3, bias=0.0, m1=0.0, m3=0.0):
    """Two fired cells of boost each; the bias M1, fired M1 and unfired M3 return current."""
    return {("xbias", "xm1"): -bias, ("xu0", "xm1"): -m1, ("xu0", "xm3"): boost,
            ("xu1", "xm1"): 0.0, ("xu1", "xm3"): boost, ("xu2", "xm1"): 0.0, ("xu2", "xm3"): -m3}


def rewrite_column(path, column, change):
    """A run file with one column passed through change, row by row."""
    lines = path.read_text().splitlines()
    rows  = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{change(float(row[column])):.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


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
    forced_run(tmp_path / "forced_own_16.txt", currents(bias=0.5e-3, m1=0.3e-3, m3=0.2e-3))
    found, _ = leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)
    assert found["boost_own_pc_16"] == pytest.approx(6.0, rel=1e-6)
    assert found["loss_own_pc_16"] == pytest.approx(0.3, rel=1e-6)
    assert found["bias_own_pc_16"] == pytest.approx(0.15, rel=1e-6)
    assert found["m1_own_pc_16"] == pytest.approx(0.09, rel=1e-6)
    assert found["m3_own_pc_16"] == pytest.approx(0.06, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(5.0, rel=1e-6)


def test_top_cell_device_counts_as_its_own_path(tmp_path):
    # the clamp on the top cell returns 0.4 mA over 300 ps: 0.12 pC of the 6 pC, or 2%
    probes = currents() | {("", "xclamp0"): -0.4e-3}
    forced_run(tmp_path / "forced_own_16.txt", probes)
    found, _ = leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES + [("", "xclamp0")])
    assert found["top_own_pc_16"] == pytest.approx(0.12, rel=1e-6)
    assert found["bias_own_pc_16"] == pytest.approx(0.0, abs=1e-9)
    assert found["charge_loss_pct"] == pytest.approx(2.0, rel=1e-6)


def test_top_cell_device_probe_names():
    assert leakage.probe_vector("", "xclamp0") == "i(v.xdut.vlk_xclamp0)"
    assert leakage.probe_vector("xu3", "xm1") == "i(v.xdut.xu3.vlk_xm1)"
    points = [("vcsel_slice", "xm3", 0), ("vcsel_driver", "xclamp0", 1)]
    assert leakage.probe_list(points, INSTANCES) == [("xu0", "xm3"), ("xu1", "xm3"),
                                                      ("xu2", "xm3"), ("", "xclamp0")]


def test_fired_m3_at_minus_vdd_printed_apart(tmp_path):
    # at -VDD the two fired M3 return 2 x 1 mA x 300 ps = 0.6 pC, neither boost nor loss
    forced_run(tmp_path / "forced_own_16.txt", currents(bias=0.1e-3))
    forced_run(tmp_path / "forced_vdd_16.txt", currents(boost=-1e-3, bias=1e-3))
    found, _ = leakage.figures(tmp_path, [("own", 16, 2), ("vdd", 16, 2)], INSTANCES, PROBES)
    assert found["m3_fired_vdd_pc_16"] == pytest.approx(0.6, rel=1e-6)
    assert found["loss_vdd_pc_16"] == pytest.approx(0.3, rel=1e-6)
    assert found["boost_own_pc_16"] == pytest.approx(6.0, rel=1e-6)
    assert "boost_vdd_pc_16" not in found
    assert found["charge_loss_vdd_pct_16"] == pytest.approx(5.0, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("order", [(8, 16), (16, 8)])
def test_worst_code_in_either_order(tmp_path, order):
    # code 8 loses 3%, code 16 1%
    loss = {8: 0.6e-3, 16: 0.2e-3}
    for code in order:
        forced_run(tmp_path / f"forced_own_{code}.txt", currents(bias=loss[code]))
    runs     = [("own", code, 2) for code in order]
    found, _ = leakage.figures(tmp_path, runs, INSTANCES, PROBES)
    assert found["charge_loss_own_pct_8"] == pytest.approx(3.0, rel=1e-6)
    assert found["charge_loss_own_pct_16"] == pytest.approx(1.0, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("bias, passes", [(1.002e-3, False), (0.998e-3, True)])
def test_just_past_and_just_under_the_limit(tmp_path, bias, passes):
    # 1 mA of 20 mA is exactly 5%
    forced_run(tmp_path / "forced_own_12.txt", currents(bias=bias))
    found, _ = leakage.figures(tmp_path, [("own", 12, 2)], INSTANCES, PROBES)
    assert (found["charge_loss_pct"] <= limit()) == passes
    assert abs(found["charge_loss_pct"] - 5.0) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("bias, passes", [(1.002e-3, False), (0.998e-3, True)])
def test_just_past_and_just_under_the_limit_at_minus_vdd(tmp_path, bias, passes):
    # the -VDD run's loss over the own level's 6 pC decides, the own level loses nothing
    forced_run(tmp_path / "forced_own_12.txt", currents())
    forced_run(tmp_path / "forced_vdd_12.txt", currents(boost=-1e-3, bias=bias))
    found, _ = leakage.figures(tmp_path, [("own", 12, 2), ("vdd", 12, 2)], INSTANCES, PROBES)
    assert (found["charge_loss_pct"] <= limit()) == passes
    assert found["charge_loss_pct"] == found["charge_loss_vdd_pct_12"]


def test_worst_keeps_the_first_of_a_tie():
    assert leakage.worst({("own", 8): 2.0, ("vdd", 8): 2.0}) == (("own", 8), 2.0)
    with pytest.raises(ValueError):
        leakage.worst({})


@pytest.mark.parametrize("figures", [{("own", 8): 4.99, ("vdd", 12): 5.01},
                                     {("vdd", 12): 5.01, ("own", 8): 4.99}])
def test_worst_of_unequal_values_in_either_order(figures):
    assert leakage.worst(figures) == (("vdd", 12), 5.01)


def test_resampled_drive_keeps_the_lowest_level():
    t = np.array([0.0, 1e-15, 3e-12, 13e-12, 24e-12, 40e-12])
    v = np.array([1.8, 1.8, 0.5, -1.234, 0.2, 1.0])
    drive = leakage.resampled(t, v, 40e-12)
    assert min(value for _, value in drive) == pytest.approx(-1.234)
    assert min(np.diff([time for time, _ in drive])) >= 2.5e-12


@pytest.mark.parametrize("dips", [(-1.234, -0.9), (-0.9, -1.234)])
def test_resampled_drive_keeps_the_deeper_of_two_dips(dips):
    t = np.array([0.0, 13e-12, 30e-12, 47e-12, 60e-12])
    v = np.array([1.0, dips[0], 0.5, dips[1], 1.0])
    drive = dict(leakage.resampled(t, v, 60e-12))
    deep  = 13e-12 if dips[0] < dips[1] else 47e-12
    assert drive[deep] == pytest.approx(-1.234)


def test_breakdown_groups():
    # unequal charges on every path, so that a path counted in another group shows
    charges = {("xu0", "xm3"): 9.0, ("xu2", "xm3"): -0.4, ("xu1", "xm1"): -0.5,
               ("xu0", "xmb1a"): -0.1, ("xu0", "xmwa"): -0.05, ("xu1", "xmb3b"): -0.01,
               ("xu1", "xmk3"): -0.2, ("xu1", "xmf3"): -0.03, ("xu2", "xmg1"): -0.002,
               ("xbias", "xmb1a"): -0.7, ("", "xclamp0"): -0.9}
    parts = leakage.breakdown(charges, {"xu0", "xu1"}, {inst: model for inst, model, _ in INSTANCES})
    assert parts == pytest.approx({"m3": 0.4, "m1": 0.5, "switches": 0.16, "bias": 0.7,
                                   "gates": 0.232, "top": 0.9})


# ------------------------------------------------------------------
# Split of the probe charges
# ------------------------------------------------------------------
# made-up charges (C): two fired M3 at 3 pC, the bias M1 and an unfired M3 return
SPLIT = {("xu0", "xm3"): 3e-12, ("xu1", "xm3"): 3e-12, ("xbias", "xm1"): -0.2e-12,
         ("xu2", "xm3"): -0.1e-12}


def test_split_that_adds_up():
    split = leakage.split_charges(SPLIT, {"xu0", "xu1"}, "own", 5.7e-12)
    assert (split.boost, split.returned, split.loss) == pytest.approx((6e-12, 0.0, 0.3e-12))
    assert split.boost - split.returned - split.loss == pytest.approx(split.source)


def test_split_at_minus_vdd_sets_the_fired_m3_apart():
    charges = SPLIT | {("xu0", "xm3"): -1e-12, ("xu1", "xm3"): -1.5e-12}
    split   = leakage.split_charges(charges, {"xu0", "xu1"}, "vdd", -2.8e-12)
    assert (split.boost, split.returned, split.loss) == pytest.approx((0.0, 2.5e-12, 0.3e-12))


@pytest.mark.parametrize("level", ["own", "vdd"])
def test_split_that_does_not_add_up_fails(level):
    # the source delivered 0.1 pC more than the probes hold
    total = sum(SPLIT.values())
    with pytest.raises(ValueError, match="leave"):
        leakage.split_charges(SPLIT, {"xu0", "xu1"}, level, total + 0.1e-12)


def test_split_of_an_unknown_level_fails():
    with pytest.raises(ValueError, match="level"):
        leakage.split_charges(SPLIT, {"xu0", "xu1"}, "half", 5.7e-12)


def test_probe_table_holds_every_probe_and_the_source(tmp_path):
    forced_run(tmp_path / "forced_own_16.txt", currents(bias=0.5e-3))
    forced_run(tmp_path / "forced_vdd_16.txt", currents(boost=-1e-3, bias=1e-3))
    _, table = leakage.figures(tmp_path, [("own", 16, 2), ("vdd", 16, 2)], INSTANCES, PROBES)
    leakage.write_table(tmp_path / "table.csv", table, PROBES)
    with open(tmp_path / "table.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["instance", "device", "own_16_pc", "vdd_16_pc"]
    assert len(rows) == 1 + len(PROBES) + 1
    assert rows[1][:2] == ["xdut.xbias", "xm1"] and float(rows[1][2]) == pytest.approx(-0.15)
    assert rows[-1][:2] == ["", "vldn"] and float(rows[-1][3]) == pytest.approx(-0.9)
    lines = leakage.table_lines(table, PROBES)
    assert len(lines) == 1 + len(rows) and not any("=" in line for line in lines)


# ------------------------------------------------------------------
# LDN window and edge runs
# ------------------------------------------------------------------
def test_ldn_that_does_not_come_back_fails():
    t   = np.linspace(0, 1e-9, 101)
    ldn = np.interp(t, [0, 0.6e-9, 0.7e-9, 1e-9], [1, 1, -1, -0.5])
    with pytest.raises(ValueError, match="does not come back"):
        leakage.below_window(t, ldn, 0.5e-9)


def test_dip_before_the_start_is_passed_over():
    t   = np.linspace(0, 1e-9, 101)
    ldn = np.interp(t, [0, 0.1e-9, 0.2e-9, 0.3e-9, 0.6e-9, 0.7e-9, 0.8e-9, 1e-9],
                    [1, 1, -0.5, 1, 1, -1, 1, 1])
    down, up = leakage.below_window(t, ldn, 0.5e-9)
    assert down == pytest.approx(0.65e-9) and up == pytest.approx(0.75e-9)


@pytest.mark.parametrize("code, lowest, width", [(8, -0.41, 80e-12), (12, -0.86, 120e-12),
                                                 (16, -1.25, 160e-12)])
def test_edge_level_of_each_code(code, lowest, width):
    edge = leakage.edge_level(CASES / f"edge_{code}.txt")
    assert edge.lowest == pytest.approx(lowest) and edge.reason is None
    assert edge.window[1] - edge.window[0] == pytest.approx(width)
    assert min(v for _, v in edge.drive) == pytest.approx(lowest)
    assert edge.drive[-1][0] == pytest.approx(edge.window[1] + leakage.T_TAIL, abs=leakage.T_STEP)


def test_edge_that_never_goes_below_vss_gives_its_lowest_level():
    edge = leakage.edge_level(CASES / "edge_never_below.txt")
    assert edge.lowest == pytest.approx(0.05)
    assert edge.drive is None and "never goes below" in edge.reason


def test_edge_that_does_not_come_back_gives_no_drive():
    edge = leakage.edge_level(CASES / "edge_no_return.txt")
    assert edge.lowest == pytest.approx(-1.25)
    assert edge.drive is None and "does not come back" in edge.reason


def test_garbled_edge_fails():
    with pytest.raises(ValueError, match="not a number"):
        leakage.edge_level(CASES / "edge_garbled.txt")


def test_missing_edge_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        leakage.edge_level(tmp_path / "edge_8.txt")


def test_edge_without_ldn_fails():
    with pytest.raises(ValueError, match="no column for v\\(ldn\\)"):
        leakage.edge_level(CASES / "edge_no_ldn.txt")


@pytest.mark.parametrize("lowest, vdd", [(-0.41, 3.3), (-0.86, 3.3), (-1.25, 3.0)])
def test_depth_takes_the_lowest_level_to_minus_vdd(lowest, vdd):
    scale = leakage.depths(lowest, vdd)
    assert scale["own"] == 1.0
    assert lowest * scale["vdd"] == pytest.approx(-vdd)


@pytest.mark.parametrize("lowest, vdd", [(0.05, 3.3), (0.0, 3.3), (-0.5, 0.0)])
def test_depth_without_a_level_below_vss_fails(lowest, vdd):
    with pytest.raises(ValueError):
        leakage.depths(lowest, vdd)


# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    forced_run(tmp_path / "forced_own_16.txt", currents())
    with pytest.raises(FileNotFoundError):
        leakage.figures(tmp_path, [("own", 16, 2), ("own", 8, 2)], INSTANCES, PROBES)


def test_garbled_run_fails(tmp_path):
    forced_run(tmp_path / "forced_own_16.txt", currents())
    path  = tmp_path / "forced_own_16.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " 2.0e-O3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_missing_probe_column_fails(tmp_path):
    probes = currents()
    del probes[("xu2", "xm3")]
    forced_run(tmp_path / "forced_own_16.txt", probes)
    with pytest.raises(ValueError, match="no column"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_probes_short_of_the_source_fail(tmp_path):
    # a terminal on LDN without a probe: the source carries 1 mA more than the probes
    forced_run(tmp_path / "forced_own_16.txt", currents())
    rewrite_column(tmp_path / "forced_own_16.txt", 2, lambda value: value + 1e-3)
    with pytest.raises(ValueError, match="probes hold"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_no_boost_charge_fails(tmp_path):
    forced_run(tmp_path / "forced_own_16.txt", currents(boost=0.0, bias=1e-3))
    with pytest.raises(ValueError, match="no boost charge"):
        leakage.figures(tmp_path, [("own", 16, 2)], INSTANCES, PROBES)


def test_minus_vdd_run_without_its_own_level_fails(tmp_path):
    forced_run(tmp_path / "forced_vdd_16.txt", currents(boost=-1e-3))
    with pytest.raises(ValueError, match="no run at the pulse bench's level"):
        leakage.figures(tmp_path, [("vdd", 16, 2)], INSTANCES, PROBES)


def test_ldn_that_stays_above_vss_fails(tmp_path):
    forced_run(tmp_path / "forced_own_16.txt", currents())
    rewrite_column(tmp_path / "forced_own_16.txt", 1, abs)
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


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
FIRED  = {8: 6, 12: 11, 16: 16}
SLICES = [f"xu{index}" for index in range(16)]


def driver_probes():
    cells     = leakage.subcircuits(DRIVER.read_text())
    instances = leakage.cell_instances(cells)
    return leakage.probe_list(leakage.probe_points(cells), instances)


def test_firing_map_is_the_pulse_bench_n_b():
    assert leakage.firing_map(leakage.PULSE.read_text()) == FIRED


def test_driver_slices_for_the_wells():
    cells = leakage.subcircuits(DRIVER.read_text())
    assert stress.slices(cells[leakage.TOP]["body"]) == SLICES


def test_edge_deck_text():
    text  = leakage.edge_deck("header.spice", "driver.spice", FIRED, SLICES)
    lines = text.splitlines()
    assert lines[0] == "leakage edge"
    assert '.include "header.spice"' in lines and '.include "driver.spice"' in lines
    for line in leakage.stress.LOAD + wells.lines(SLICES):
        assert line in lines
    assert "vbst11 bst11 0 {vdd * (nfired > 11)}" in lines
    assert "vsel11 sel11 0 {vdd * (code > 11)}" in lines
    assert sum(line.startswith("vbst") for line in lines) == 16
    assert sum(line.startswith("vsel") for line in lines) == 16
    # each code with its own n_b, then its own waveform file
    for code in leakage.CODES:
        start = lines.index(f"alterparam code = {code}")
        assert lines[start:start + 6] == [f"alterparam code = {code}",
                                          f"alterparam nfired = {FIRED[code]}", "reset", "run",
                                          f"wrdata edge_{code}.txt v(ldn) v(xdut.xbias.g1) "
                                          "v(xdut.h) v(xdut.xbias.d1n)", "destroy all"]
    assert "vldn" not in text and "bldn" not in text


def test_forced_deck_text():
    edge   = leakage.edge_level(CASES / "edge_12.txt")
    scale  = leakage.depths(edge.lowest, 3.3)
    probes = driver_probes()
    stop   = edge.window[1] + leakage.T_TAIL
    text   = leakage.forced_deck("header.spice", "probed.spice", 12, 11, scale, edge.drive,
                                 stop, SLICES, probes)
    lines  = text.splitlines()
    assert lines[0] == "leakage forced"
    assert '.include "probed.spice"' in lines
    assert ".param code = 12" in lines and ".param nfired = 11" in lines
    assert "vbst10 bst10 0 {vdd * (nfired > 10)}" in lines
    assert "vsel11 sel11 0 {vdd * (code > 11)}" in lines
    for line in wells.lines(SLICES):
        assert line in lines

    # the forced source alone on LDN, without the pulse bench's load
    assert "bldn drive 0 v = max(v(ref), 0) + depth * min(v(ref), 0)" in lines
    assert "vldn drive ldn 0" in lines
    assert not any(line in lines for line in leakage.stress.LOAD)
    points = next(line for line in lines if line.startswith("vref ref 0 pwl("))
    levels = [float(word) for word in points[len("vref ref 0 pwl("):-1].split()[1::2]]
    assert min(levels) == pytest.approx(-0.86)

    # the own level, then the level at -VDD, each with every probe written
    depths = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam depth")]
    assert depths == pytest.approx([1.0, 3.3 / 0.86], rel=1e-5)
    writes = [line.split() for line in lines if line.startswith("wrdata")]
    assert [words[1] for words in writes] == ["forced_own_12.txt", "forced_vdd_12.txt"]
    vectors = ["v(ldn)", "i(vldn)"] + [leakage.probe_vector(*probe) for probe in probes]
    vectors += ["v(xdut.xu0.a)", "v(xdut.xu0.b)"]
    assert all(words[2:] == vectors for words in writes)
    assert f".tran 5p {stop:.6e} 0 10p" in lines


def ngspice_values(tmp_path, name, lines, vectors):
    """Values of the vectors that a small ngspice deck prints at its operating point."""
    deck = [name, *lines, ".control", "op", "print " + " ".join(vectors), ".endc", ".end", ""]
    leakage.ngspice(tmp_path, f"{name}.sp", "\n".join(deck))
    log = (tmp_path / f"{name}.sp.log").read_text()
    return {vector: read_value(log, vector) for vector in vectors}


def read_value(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert match, f"no value of {name}"
    return float(match.group(1))


def test_enables_follow_code_and_fired_cells(tmp_path):
    # code 12 with 11 fired: SEL on cells 0 to 11, BST on cells 0 to 10
    lines   = [".param vdd = 3.3", ".param code = 12", ".param nfired = 11", *leakage.enables()]
    vectors = [f"v(sel{index})" for index in range(16)] + [f"v(bst{index})" for index in range(16)]
    values  = ngspice_values(tmp_path, "enables", lines, vectors)
    assert [values[f"v(sel{index})"] for index in range(16)] == [3.3] * 12 + [0.0] * 4
    assert [values[f"v(bst{index})"] for index in range(16)] == [3.3] * 11 + [0.0] * 5


@pytest.mark.parametrize("level", ["own", "vdd"])
def test_forced_source_reaches_its_level(tmp_path, level):
    edge  = leakage.edge_level(CASES / "edge_12.txt")
    depth = leakage.depths(edge.lowest, 3.3)[level]
    stop  = edge.window[1] + leakage.T_TAIL
    deck  = ["forced source", f".param depth = {depth:.6g}", *leakage.forced_source(edge.drive),
             "rload ldn 0 1k", f".tran 5p {stop:.6e} 0 5p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata ldn.txt v(ldn)", ".endc", ".end", ""]
    leakage.ngspice(tmp_path, "forced.sp", "\n".join(deck))
    wave = measure.read_waveform(tmp_path / "ldn.txt")
    assert wave["v(ldn)"].min() == pytest.approx(-3.3 if level == "vdd" else -0.86, rel=1e-3)
    assert wave["v(ldn)"][0] == pytest.approx(1.85, rel=1e-3)


# ------------------------------------------------------------------
# Bench with ngspice stood in for
# ------------------------------------------------------------------
def driver_currents(probes, nfired, level):
    """Fired M3 draw 1 mA at the own level and return 0.5 mA at -VDD; bias M1 loses 1% and 3%."""
    boost  = 1e-3 if level == "own" else -0.5e-3
    bias   = (0.01 if level == "own" else 0.03) * nfired * 1e-3
    values = {}
    for inst, dev in probes:
        index = int(inst[2:]) if inst.startswith("xu") else None
        if dev == "xm3" and index is not None and index < nfired:
            values[(inst, dev)] = boost
        elif (inst, dev) == ("xbias", "xm1"):
            values[(inst, dev)] = -bias
        else:
            values[(inst, dev)] = 0.0
    return values


# Cb of the driver's 44 x 44 um cmim at the typical corner: area and perimeter terms
CB = 1.5e-15 * 44 * 44 + 40e-18 * 2 * (44 + 44)

# the bias cell's G1 in the edge runs of the stand-in
GATE = 3.0


def edge_with_gate(case, path, gate=GATE):
    """An edge case with the bias cell's G1 held at gate; the case itself when gate is None."""
    if gate is None:
        shutil.copy(case, path)
        return
    wave = measure.read_waveform(case)
    np.savetxt(path, np.column_stack([wave["time"], wave["v(ldn)"], np.full_like(wave["time"], gate)]),
               header=f"time v(ldn) {leakage.BIAS_GATE}", comments="", fmt="%.10e")


def plates_of(current):
    """A and B of the first cell, with Cb giving up the charge that its M3 draws."""
    return {"v(xdut.xu0.a)": lambda t: 3.3 - current * t / CB,
            "v(xdut.xu0.b)": lambda t: np.zeros_like(t)}


def fake_ngspice(edges, decks, gate=GATE, plates=True):
    """An ngspice stand-in: edge runs from the cases, forced runs of fixed currents."""
    probes = driver_probes()

    def simulate(folder, name, text):
        decks[name] = text
        if name == "edge.sp":
            for code, case in edges.items():
                edge_with_gate(CASES / case, Path(folder) / f"edge_{code}.txt", gate)
            return
        code   = int(re.fullmatch(r"forced_(\d+)\.sp", name).group(1))
        nfired = int(re.search(r"^\.param nfired = (\d+)$", text, re.MULTILINE).group(1))
        for level in leakage.LEVELS:
            values = driver_currents(probes, nfired, level)
            forced_run(Path(folder) / f"forced_{level}_{code}.txt", values,
                       plates_of(values[("xu0", "xm3")]) if plates else None)
    return simulate


def bench(tmp_path, monkeypatch, edges, gate=GATE, plates=True):
    decks = {}
    monkeypatch.setattr(leakage, "ngspice", fake_ngspice(edges, decks, gate, plates))
    (tmp_path / "header.spice").write_text(".lib models/cornerCAP.lib cap_typ\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(DRIVER))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return decks


def printed(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_bench_drives_each_code_with_its_own_waveform(tmp_path, monkeypatch, capsys):
    decks = bench(tmp_path, monkeypatch, {code: f"edge_{code}.txt" for code in leakage.CODES})
    leakage.main()
    found = printed(capsys.readouterr().out)
    for code, lowest, width in [(8, -0.41, 80), (12, -0.86, 120), (16, -1.25, 160)]:
        assert found[f"ldn_low_v_{code}"] == pytest.approx(lowest)
        assert found[f"below_ps_{code}"] == pytest.approx(width)
        text = decks[f"forced_{code}.sp"]
        assert f".param nfired = {FIRED[code]}" in text
        assert f"alterparam depth = {3.3 / -lowest:.6g}" in text
        assert found[f"boost_own_pc_{code}"] == pytest.approx(0.3 * FIRED[code])
        assert found[f"m3_fired_vdd_pc_{code}"] == pytest.approx(0.15 * FIRED[code])
        assert found[f"charge_loss_own_pct_{code}"] == pytest.approx(1.0)
        assert found[f"charge_loss_vdd_pct_{code}"] == pytest.approx(3.0)
        assert found[f"boost_pc_cell_{code}"] == pytest.approx(0.3)
        assert found[f"cb_dv_pc_cell_{code}"] == pytest.approx(0.3, rel=1e-6)
    assert found["charge_loss_pct"] == pytest.approx(3.0)
    assert "alterparam nfired = 11" in decks["edge.sp"]


def test_bench_table_and_csv(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, {code: f"edge_{code}.txt" for code in leakage.CODES})
    leakage.main()
    out    = capsys.readouterr().out
    probes = driver_probes()
    with open(tmp_path / leakage.TABLE, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["instance", "device", "own_8_pc", "own_12_pc", "own_16_pc",
                       "vdd_8_pc", "vdd_12_pc", "vdd_16_pc"]
    assert len(rows) == 1 + len(probes) + 1 and rows[-1][1] == "vldn"
    assert ["xdut.xu10", "xm3"] == rows[1 + probes.index(("xu10", "xm3"))][:2]
    assert float(rows[1 + probes.index(("xu10", "xm3"))][3]) == pytest.approx(0.3)
    assert float(rows[1 + probes.index(("xu11", "xm3"))][3]) == pytest.approx(0.0)
    table = [line for line in out.splitlines() if line.startswith("xdut")]
    assert len(table) == len(probes) and not any("=" in line for line in table)


def test_bench_with_a_code_that_never_goes_below_vss(tmp_path, monkeypatch, capsys):
    edges = {8: "edge_never_below.txt", 12: "edge_12.txt", 16: "edge_16.txt"}
    decks = bench(tmp_path, monkeypatch, edges)
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str)
    assert "code 8" in stop.value.code and "never goes below VSS" in stop.value.code
    found = printed(capsys.readouterr().out)
    assert found["ldn_low_v_8"] == pytest.approx(0.05)
    assert "below_ps_8" not in found and "forced_8.sp" not in decks
    assert found["charge_loss_own_pct_12"] == pytest.approx(1.0)
    assert found["charge_loss_vdd_pct_16"] == pytest.approx(3.0)
    assert "charge_loss_pct" not in found


def test_bench_with_no_code_below_vss_fails(tmp_path, monkeypatch, capsys):
    edges = {code: "edge_never_below.txt" for code in leakage.CODES}
    decks = bench(tmp_path, monkeypatch, edges)
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str)
    assert all(f"code {code}" in stop.value.code for code in leakage.CODES)
    found = printed(capsys.readouterr().out)
    assert sorted(found) == ["ldn_low_v_12", "ldn_low_v_16", "ldn_low_v_8"]
    assert list(decks) == ["edge.sp"]


def test_bench_with_a_garbled_edge_fails(tmp_path, monkeypatch):
    edges = {8: "edge_8.txt", 12: "edge_garbled.txt", 16: "edge_16.txt"}
    bench(tmp_path, monkeypatch, edges)
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str) and "not a number" in stop.value.code


# the bench's settings, each of which it needs
SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def settled(tmp_path, monkeypatch):
    """Every setting in place and the bench's run stood in for; the list records its calls."""
    calls = []

    def run(*args):
        calls.append(args)
        return {}, {}, [], []

    monkeypatch.setattr(leakage, "run", run)
    for name, value in zip(SETTINGS, (tmp_path, tmp_path / "header.spice", DRIVER, "3.3")):
        monkeypatch.setenv(name, str(value))
    return calls


def test_bench_with_every_setting_runs(tmp_path, monkeypatch):
    calls = settled(tmp_path, monkeypatch)
    leakage.main()
    assert calls == [(str(tmp_path), str(tmp_path / "header.spice"), str(DRIVER), 3.3)]


@pytest.mark.parametrize("how", ["unset", "empty"])
@pytest.mark.parametrize("name", SETTINGS)
def test_bench_without_one_setting_fails(tmp_path, monkeypatch, name, how):
    calls = settled(tmp_path, monkeypatch)
    if how == "unset":
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, "")
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str) and f"{name} not set" in stop.value.code
    assert not any(other in stop.value.code for other in SETTINGS if other != name)
    assert calls == []


def test_bench_with_a_vdd_that_is_no_number_fails(tmp_path, monkeypatch):
    calls = settled(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str) and "not a number" in stop.value.code
    assert calls == []


# ------------------------------------------------------------------
# Bias cell's gate while LDN is below VSS
# ------------------------------------------------------------------
def two_peaks(first, second):
    """G1 - LDN over 100 ps with LDN at -1 V: peaks of first at 30 ps and second at 70 ps."""
    t    = np.linspace(0, 100e-12, 101)
    ldn  = np.full_like(t, -1.0)
    over = np.interp(t, [0, 30e-12, 50e-12, 70e-12, 100e-12], [0.5, first, 0.5, second, 0.5])
    return t, ldn + over, ldn


@pytest.mark.parametrize("peaks, when", [((2.5, 3.0), 70e-12), ((3.0, 2.5), 30e-12)])
def test_gate_peak_of_unequal_peaks_in_either_order(peaks, when):
    t, gate, ldn = two_peaks(*peaks)
    assert leakage.gate_peak(t, gate, ldn, (10e-12, 90e-12)) == pytest.approx((3.0, when))


def test_gate_peak_outside_the_window_is_passed_over():
    t, gate, ldn = two_peaks(3.0, 2.5)
    assert leakage.gate_peak(t, gate, ldn, (40e-12, 90e-12)) == pytest.approx((2.5, 70e-12))


def test_gate_peak_at_a_window_edge_is_interpolated():
    # G1 - LDN falls from 3.0 at 30 ps to 0.5 at 50 ps: 1.75 at 40 ps
    t, gate, ldn = two_peaks(3.0, 2.5)
    assert leakage.gate_peak(t, gate, ldn, (40e-12, 45e-12)) == pytest.approx((1.75, 40e-12))


@pytest.mark.parametrize("window", [(50e-12, 50e-12), (60e-12, 40e-12), (90e-12, 120e-12)])
def test_gate_peak_of_an_empty_or_outside_window_fails(window):
    t, gate, ldn = two_peaks(2.5, 3.0)
    with pytest.raises(ValueError, match="window"):
        leakage.gate_peak(t, gate, ldn, window)


def test_bias_gate_peak_of_an_edge_run(tmp_path):
    # G1 at 3 V: the peak is where LDN is lowest, -1.25 V
    edge_with_gate(CASES / "edge_16.txt", tmp_path / "edge_16.txt")
    edge = leakage.edge_level(tmp_path / "edge_16.txt")
    wave = measure.read_waveform(tmp_path / "edge_16.txt")
    peak, when = leakage.bias_gate_peak(tmp_path / "edge_16.txt", edge.window)
    assert peak == pytest.approx(GATE + 1.25)
    assert wave["v(ldn)"][wave["time"] == when] == pytest.approx(-1.25)


def test_bias_gate_peak_without_g1_fails():
    edge = leakage.edge_level(CASES / "edge_16.txt")
    with pytest.raises(ValueError, match=re.escape("no column for v(xdut.xbias.g1)")):
        leakage.bias_gate_peak(CASES / "edge_16.txt", edge.window)


def test_bias_gate_peak_of_a_garbled_or_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        leakage.bias_gate_peak(CASES / "edge_garbled.txt", (0.6e-9, 0.7e-9))
    with pytest.raises(FileNotFoundError):
        leakage.bias_gate_peak(tmp_path / "edge_16.txt", (0.6e-9, 0.7e-9))


def test_bench_prints_the_bias_gate_of_each_code(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, {code: f"edge_{code}.txt" for code in leakage.CODES})
    leakage.main()
    found = printed(capsys.readouterr().out)
    for code, lowest in [(8, -0.41), (12, -0.86), (16, -1.25)]:
        wave = measure.read_waveform(CASES / f"edge_{code}.txt")
        assert found[f"bias_g1_ldn_max_v_{code}"] == pytest.approx(GATE - lowest)
        low = wave["time"][np.argmin(wave["v(ldn)"])]
        assert found[f"bias_g1_ldn_max_ps_{code}"] == pytest.approx(1e12 * low)


def test_bench_without_the_bias_gate_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, {code: f"edge_{code}.txt" for code in leakage.CODES}, gate=None)
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str) and "no column for v(xdut.xbias.g1)" in stop.value.code


# ------------------------------------------------------------------
# Boost charge of one cell from its capacitor
# ------------------------------------------------------------------
@pytest.mark.parametrize("section, cap", [("cap_typ", "typ"), ("cap_bcs_mismatch", "bcs"),
                                          ("cap_wcs", "wcs")])
def test_capacitor_corner_of_a_header(section, cap):
    header = f"* corner\n.lib models/cornerMOShv.lib mos_tt\n.lib models/cornerCAP.lib {section}\n"
    assert leakage.capacitor_corner(header) == cap


@pytest.mark.parametrize("header", [".lib models/cornerMOShv.lib mos_tt\n",
                                    ".lib models/cornerCAP.lib cap_typ\n.lib models/cornerCAP.lib cap_wcs\n",
                                    ".lib models/cornerCAP.lib cap_nominal\n"])
def test_header_without_one_capacitor_corner_fails(header):
    with pytest.raises(ValueError, match="cornerCAP"):
        leakage.capacitor_corner(header)


@pytest.mark.parametrize("cap, value", [("typ", CB), ("wcs", 1.1 * 1.5e-15 * 44 * 44 + 40e-18 * 176)])
def test_boost_capacitance_of_the_driver(cap, value):
    cells = leakage.subcircuits(DRIVER.read_text())
    assert leakage.boost_capacitance(cells, cap) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("line", ["", "XCB A B cap_cmim w=44u l=44u m=2", "XCB A B cap_cmim w=44u",
                                  "XCB B A cap_cmim w=44u l=44u"])
def test_boost_capacitance_without_one_plain_cmim_fails(line):
    text  = DRIVER.read_text().replace("XCB A B cap_cmim w=44u l=44u", line)
    cells = leakage.subcircuits(text)
    with pytest.raises(ValueError):
        leakage.boost_capacitance(cells, "typ")


def test_plate_charge_by_hand():
    # A falls 3.3 to 1.0 V and B 0 to -1.36 V over the window: V(A) - V(B) falls 0.94 V
    t = np.linspace(0, 400e-12, 81)
    a = np.interp(t, [0, 100e-12, 300e-12, 400e-12], [3.3, 3.3, 1.0, 1.0])
    b = np.interp(t, [0, 100e-12, 300e-12, 400e-12], [0.0, 0.0, -1.36, -1.36])
    assert leakage.plate_charge(t, a, b, CB, 50e-12, 350e-12) == pytest.approx(0.94 * CB)
    assert leakage.plate_charge(t, a, b, CB, 200e-12, 350e-12) == pytest.approx(0.47 * CB)


@pytest.mark.parametrize("first, second, agreed", [(100.0, 95.1, True), (95.1, 100.0, True),
                                                   (100.0, 94.9, False), (94.9, 100.0, False),
                                                   (-100.0, -95.1, True), (100.0, -100.0, False),
                                                   (0.0, 0.0, False)])
def test_agree_within_five_percent(first, second, agreed):
    assert leakage.agree(first, second, 0.05) is agreed


def test_cell_charges_of_a_forced_run(tmp_path):
    # M3 of the first cell draws 10 mA over the 300 ps window: 3 pC, and Cb gives up as much
    path = tmp_path / "forced_own_16.txt"
    forced_run(path, currents(), plates_of(10e-3))
    assert leakage.cell_charges(path, CB) == pytest.approx((3e-12, 3e-12), rel=1e-6)


@pytest.mark.parametrize("vector", ["v(xdut.xu0.a)", "v(xdut.xu0.b)"])
def test_cell_charges_without_a_plate_fail(tmp_path, vector):
    path   = tmp_path / "forced_own_16.txt"
    plates = plates_of(10e-3)
    del plates[vector]
    forced_run(path, currents(), plates)
    with pytest.raises(ValueError, match=re.escape(f"no column for {vector}")):
        leakage.cell_charges(path, CB)


def test_bench_without_the_plates_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, {code: f"edge_{code}.txt" for code in leakage.CODES}, plates=False)
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert isinstance(stop.value.code, str) and "no column for v(xdut.xu0.a)" in stop.value.code


# ------------------------------------------------------------------
# Boost charge of one cell in a run of the bench
# ------------------------------------------------------------------
# boost_pc_cell_16 and cb_dv_pc_cell_16 as the bench printed them for that run
CELL_CASE = CASES / "boost_cell_16.txt"
PRINTED   = (3.96103e-12, 3.87332e-12)


def cell_case(tmp_path, change=None):
    """The case without its first line, with the M3 current passed through change."""
    lines = CELL_CASE.read_text().splitlines()
    assert lines[0].startswith("* cut from forced_own_16.txt")
    path  = tmp_path / "forced_own_16.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    if change is not None:
        rewrite_column(path, 2, change)
    return path


def case_capacitance():
    return leakage.boost_capacitance(leakage.subcircuits(DRIVER.read_text()), "typ")


def test_cell_case_gives_the_printed_charges(tmp_path):
    charges = leakage.cell_charges(cell_case(tmp_path), case_capacitance())
    assert charges == pytest.approx(PRINTED, rel=1e-5)


def test_boost_charge_of_a_cell_agrees_with_its_capacitor(tmp_path):
    through, plates = leakage.cell_charges(cell_case(tmp_path), case_capacitance())
    assert leakage.agree(through, plates, 0.05)


@pytest.mark.parametrize("change", [lambda value: 2 * value, lambda value: -value],
                         ids=["doubled", "sign swapped"])
def test_boost_charge_of_a_cell_that_is_changed_disagrees(tmp_path, change):
    through, plates = leakage.cell_charges(cell_case(tmp_path, change), case_capacitance())
    assert not leakage.agree(through, plates, 0.05)


def test_garbled_cell_case_fails(tmp_path):
    path  = cell_case(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(None, 1)[0] + " -1.2O0e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        leakage.cell_charges(path, case_capacitance())
