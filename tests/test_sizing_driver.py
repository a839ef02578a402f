# ------------------------------------------------------------------
# test_sizing_driver.py   LDN load, firing map and corner window of the boost
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from taivo.layout import pdk
from spice_output import KIT, ngspice
from taivo.sizing import driver, ode, rlc

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vcsel_driver.limits.toml"

# DR1: the paper's RLC constants with this driver's currents
DR1_V_RL = 0.55
DR1_V_C0 = -3.2
DR1_WIRE = 0.05


# ------------------------------------------------------------------
# Fixtures and helpers
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def corners():
    return driver.load_corners()


@pytest.fixture(scope="module")
def design(corners):
    return driver.design(corners)


def dr1_boost(corners):
    """All 16 cells sized for code 16 by the paper's RLC, with no LDN load."""
    tt   = corners["tt"]
    loop = driver.Loop(tt.inductance, DR1_WIRE, DR1_V_RL, 0.0, tt.i_bias, tt.i_unit)
    c16  = rlc.capacitor_for_target(loop.inductance, loop.resistance, loop.drive, DR1_V_C0,
                                    loop.i_bias, driver.RELEASE_LEVEL, loop.target(16))
    return driver.Boost(loop, c16 / driver.CELLS, DR1_V_C0, c_ldn=0.0)


def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------
# Load and corners
# ------------------------------------------------------------------
def test_corners_follow_the_limits_file(corners):
    with open(LIMITS, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    assert set(corners) == set(entries)
    for name, corner in corners.items():
        params = entries[name]["params"]
        assert corner.vdd              == entries[name]["vdd"]
        assert corner.cmim             == driver.CMIM_SCALE[entries[name].get("cap", "typ")]
        assert corner.inductance       == params["lw"]
        assert corner.wire_resistance  == params["rw"]
        assert corner.knee             == params["vcsel_vknee"]
        assert corner.vcsel_resistance == params["vcsel_rs"]
        assert corner.i_bias           == params["i_bias"]
        assert corner.i_unit           == params["i_unit"]
        assert corner.t_width          == params["t_width"]


def test_corner_pairings(corners):
    assert (corners["ss_hot"].vdd, corners["ss_hot"].cmim) == (3.0, 0.9)
    assert (corners["ff_cold"].vdd, corners["ff_cold"].cmim) == (3.3, 1.1)


def test_cmim_scale_follows_the_kit():
    text = (Path(pdk.kit_root()) / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib").read_text()
    for cap, scale in driver.CMIM_SCALE.items():
        match = re.search(rf"^\.LIB cap_{cap}\s*\n\.param cap_carea\s*=\s*(\S+)", text,
                          re.MULTILINE)
        assert match, f"cornerCAP.lib has no cap_{cap} section"
        words = match.group(1).split("*")
        area  = float(words[0]) * float(words[1]) if len(words) == 2 else float(words[0])
        assert area == pytest.approx(scale * pdk.CMIM_AREA_F_PER_UM2, rel=1e-9)


def test_loop_of_a_corner(corners):
    # 1.1 ohm + 50 mOhm; 3.3 - 1.45 V; idle 1.85 - 1.15 x 48 mA
    loop = corners["tt"].loop()
    assert loop.resistance == pytest.approx(1.15)
    assert loop.drive      == pytest.approx(1.85)
    assert loop.v_idle     == pytest.approx(1.7948)
    assert loop.target(16) == pytest.approx(0.528)

    lumped = corners["tt"].lumped_loop(16)
    assert lumped.resistance == pytest.approx(0.05)
    assert lumped.drive      == pytest.approx(1.85 - 1.1 * 0.528)


@pytest.mark.parametrize("old, new, message", [
    ("vdd     = 3.0", "vdd     = \"3.0\"", "vdd"),
    ("vdd     = 3.0", "volts   = 3.0", "vdd"),
    ("cap     = \"bcs\"", "cap     = \"xcs\"", "cap corner"),
    ("name    = \"ss_hot\"", "name    = \"ss_warm\"", "ss_hot"),
    ("lw = 1e-9, ", "", "lw"),
])
def test_garbled_limits_file_raises(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        driver.load_corners(limits_with(tmp_path, old, new))


def test_overshoot_limit_is_read_from_the_limits_file(tmp_path):
    assert driver.overshoot_limit() == 10
    row  = "name   = \"overshoot_12\"\nfigure = \"pulse.overshoot_pct_12\"\nmax    = "
    path = limits_with(tmp_path, row + "10", row + "8")
    assert driver.overshoot_limit(path) == 8
    path = limits_with(tmp_path, row + "10", row + "12")
    assert driver.overshoot_limit(path) == 10
    path = limits_with(tmp_path, "name   = \"overshoot_16\"", "name   = \"overshoot_sixteen\"")
    with pytest.raises(ValueError, match="overshoot_16"):
        driver.overshoot_limit(path)


@pytest.mark.parametrize("extracted, expected", [(3e-12, 5e-12), (9.9e-12, 9.9e-12),
                                                 (5.1e-12, 5.1e-12), (4.9e-12, 5e-12)])
def test_ldn_capacitance_is_the_larger_of_extracted_and_floor(extracted, expected):
    assert driver.ldn_capacitance(extracted) == pytest.approx(expected)


@pytest.mark.parametrize("extracted", [-1e-12, float("nan")])
def test_garbled_ldn_capacitance_raises(extracted):
    with pytest.raises(ValueError, match="LDN"):
        driver.ldn_capacitance(extracted)


# ------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------
def test_precharge_levels(corners):
    vddb, falling = driver.schemes(corners)
    assert vddb.level(3.0) == pytest.approx(3.0)
    assert vddb.level(3.3) == pytest.approx(3.3)
    assert falling.level(3.0) == pytest.approx(3.0)
    assert falling.level(3.3) == pytest.approx(3.0 + driver.FALLING_GAIN * 0.3)
    assert falling.level(3.3) < falling.level(3.0)

    # never above the supply
    assert driver.Precharge("steep", 2.0, 3.0).level(3.3) == pytest.approx(3.3)


# ------------------------------------------------------------------
# Charge sharing with LDN
# ------------------------------------------------------------------
def test_shared_level_with_enough_charge(corners):
    # 16 x 2 pF at -3.2 V and 9.9 pF at 1.7948 V: (-102.4 + 17.769) / 41.9 = -2.0198 V
    boost = driver.Boost(corners["tt"].loop(), 2e-12, -3.2, 9.9e-12)
    level, boosted = boost.share(16)
    assert boosted
    assert level == pytest.approx(-2.01984, abs=1e-5)


def test_shared_level_without_enough_charge(corners):
    # ss_hot: 4 x 1.44 pF at -2.9 V hold 16.7 pC, LDN needs 20.2 pC to reach -0.55 V.
    # M3 opens as B reaches -0.55 V: LDN keeps 1.4948 - 5.76 x 2.35 / 9.9 = 0.1275 V
    boost = driver.Boost(corners["ss_hot"].loop(), 1.44e-12, -2.9, 9.9e-12)
    level, boosted = boost.share(4)
    assert not boosted
    assert level == pytest.approx(0.12753, abs=1e-5)
    assert boost.release(4) == (0.0, corners["ss_hot"].i_bias)


def test_share_just_either_side_of_the_release_level(corners):
    # C_f x (-3.2) + 9.9 pF x 1.7948 = -0.55 V x (C_f + 9.9 pF) at C_f = 8.5316 pF
    c_edge = 9.9e-12 * (1.7948 + 0.55) / (3.2 - 0.55)
    loop   = corners["tt"].loop()
    assert driver.Boost(loop, c_edge * 1.001, -3.2, 9.9e-12).share(1)[1]
    assert not driver.Boost(loop, c_edge * 0.999, -3.2, 9.9e-12).share(1)[1]


# ------------------------------------------------------------------
# Capacitor of the driver
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, expected", [("tt", 16.7e-12), ("ss_hot", 22.0e-12)])
def test_code_16_capacitor_without_ldn(corners, name, expected):
    # the review's 16.7 pF and 22.0 pF take the VCSEL drop at 528 mA as a constant
    corner  = corners[name]
    v_start = -(corner.vdd - driver.PRECHARGE_LOSS)
    lumped  = corner.lumped_loop(16)
    exact   = corner.loop()
    c_lumped = rlc.capacitor_for_target(lumped.inductance, lumped.resistance, lumped.drive, v_start,
                                        exact.i_bias, driver.RELEASE_LEVEL, exact.target(16))
    c_exact  = rlc.capacitor_for_target(exact.inductance, exact.resistance, exact.drive, v_start,
                                        exact.i_bias, driver.RELEASE_LEVEL, exact.target(16))
    assert c_lumped == pytest.approx(expected, rel=0.01)

    # the VCSEL's drop below the target current leaves the wire more voltage
    assert 0.9 * c_lumped < c_exact < c_lumped


def test_capacitor_without_ldn_matches_the_rlc_search(corners):
    loop    = corners["tt"].loop()
    from_rlc = rlc.capacitor_for_target(loop.inductance, loop.resistance, loop.drive, -3.2,
                                        loop.i_bias, driver.RELEASE_LEVEL, loop.target(16))
    assert driver.capacitance_for_target(loop, -3.2, 0.0, loop.target(16)) \
        == pytest.approx(from_rlc, rel=1e-6)


def test_ldn_load_raises_the_capacitor(corners):
    loop    = corners["tt"].loop()
    without = driver.capacitance_for_target(loop, -3.2, 0.0, loop.target(16))
    with_5  = driver.capacitance_for_target(loop, -3.2, 5e-12, loop.target(16))
    with_10 = driver.capacitance_for_target(loop, -3.2, 9.9e-12, loop.target(16))
    assert without < with_5 < with_10
    assert with_10 > 1.5 * without


def test_capacitor_with_target_at_the_bias_raises(corners):
    loop = corners["tt"].loop()
    with pytest.raises(ValueError, match="bias"):
        driver.capacitance_for_target(loop, -3.2, 9.9e-12, loop.i_bias)


# ------------------------------------------------------------------
# Firing map
# ------------------------------------------------------------------
def test_linear_scaling_overshoots_as_the_review_found(corners):
    # DR1: 375 mA against 288 mA at code 8, 458 mA against 408 mA at code 12
    boost = dr1_boost(corners)
    assert boost.release(8)[1] == pytest.approx(0.375, abs=0.001)
    assert boost.release(12)[1] == pytest.approx(0.458, abs=0.001)
    assert boost.release_pct(16, 16) == pytest.approx(0.0, abs=0.01)


def test_firing_k_cells_at_code_8_overshoots_and_the_map_holds_it(corners):
    boost = dr1_boost(corners)
    limit = driver.overshoot_limit()
    assert boost.release_pct(8, 8) >= 30

    plan = driver.firing_map([boost], driver.MAP_CODES)
    for code in driver.MAP_CODES:
        fired, deviations = plan[code]
        assert abs(deviations[0]) <= limit, f"code {code}: {fired} cells, {deviations[0]:+.1f}%"
    assert plan[8][0] < 8
    assert plan[12][0] < 12


def test_map_with_ldn_holds_codes_8_12_16_at_every_corner(corners, design):
    _, chosen = design
    assert chosen is not None
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan   = driver.firing_map(boosts, driver.MAP_CODES)
    limit  = driver.overshoot_limit()
    for code in driver.MAP_CODES:
        fired, deviations = plan[code]
        print(f"code {code}: n_b {fired}, release "
              + ", ".join(f"{value:+.1f}%" for value in deviations))
        assert max(abs(value) for value in deviations) <= limit


def test_map_fires_nothing_when_no_cell_helps(corners):
    # one 0.1 pF cell cannot pull 9.9 pF of LDN to the release level
    boost = driver.Boost(corners["tt"].loop(), 0.1e-12, -3.2, 9.9e-12)
    plan  = driver.firing_map([boost], [1], cells=1)
    assert plan[1] == (0, [-100.0])


@pytest.mark.parametrize("order", [1, -1])
def test_least_worst_picks_the_least_worst_deviation(order):
    candidates = [(3, [2.0, -9.0]), (4, [5.0, -4.0])][::order]
    assert driver.least_worst(candidates)[0] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_least_worst_prefers_fewer_cells_on_a_tie(order):
    candidates = [(5, [6.0, -1.0]), (6, [-6.0, 2.0])][::order]
    assert driver.least_worst(candidates)[0] == 5


def test_least_worst_without_candidates_raises():
    with pytest.raises(ValueError):
        driver.least_worst([])


# ------------------------------------------------------------------
# Corner window
# ------------------------------------------------------------------
def test_windows_of_both_schemes(design):
    windows, chosen = design
    for item in windows:
        print(f"{item.precharge.name:8s} gain {item.precharge.gain:+.2f}: "
              f"{item.c_low * 1e12:.2f} pF to {item.c_high * 1e12:.2f} pF, "
              f"{'empty' if item.empty else 'open'}")
    assert [item.precharge.name for item in windows] == ["vddb", "falling"]
    assert chosen is not None
    assert not chosen.empty
    assert chosen.c_low <= chosen.middle <= chosen.c_high


def test_fixed_precharge_leaves_no_window(design):
    windows, _ = design
    vddb = windows[0]
    assert vddb.precharge.name == "vddb"
    assert vddb.empty


def test_window_edges_meet_their_corners(corners, design):
    _, chosen = design
    slow = driver.corner_boost(corners[driver.SLOW_CORNER], chosen.c_low, chosen.precharge)
    fast = driver.corner_boost(corners[driver.FAST_CORNER], chosen.c_high, chosen.precharge)
    assert slow.release_pct(16, 16) == pytest.approx(-10.0, abs=1e-3)
    assert fast.release_pct(16, 16) == pytest.approx(driver.overshoot_limit(), abs=1e-3)

    # just inside and just outside each edge
    assert driver.corner_boost(corners[driver.SLOW_CORNER], chosen.c_low * 1.01,
                               chosen.precharge).release_pct(16, 16) > -10
    assert driver.corner_boost(corners[driver.SLOW_CORNER], chosen.c_low * 0.99,
                               chosen.precharge).release_pct(16, 16) < -10
    assert driver.corner_boost(corners[driver.FAST_CORNER], chosen.c_high * 0.99,
                               chosen.precharge).release_pct(16, 16) < 10
    assert driver.corner_boost(corners[driver.FAST_CORNER], chosen.c_high * 1.01,
                               chosen.precharge).release_pct(16, 16) > 10


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_widest_open_window(order):
    narrow = driver.Window(driver.Precharge("a", 0.0, 3.0), 30e-12, 31e-12)
    wide   = driver.Window(driver.Precharge("b", -1.0, 3.0), 30e-12, 36e-12)
    closed = driver.Window(driver.Precharge("c", 1.0, 3.0), 30e-12, 29e-12)
    assert driver.choose([narrow, wide, closed][::order]) is wide


def test_choose_without_an_open_window_is_none():
    closed = driver.Window(driver.Precharge("c", 1.0, 3.0), 30e-12, 29e-12)
    assert driver.choose([closed]) is None


# ------------------------------------------------------------------
# Hand-over to the sink
# ------------------------------------------------------------------
@pytest.mark.parametrize("code, fired", [(8, 8), (12, 11), (16, 16)])
def test_pulse_matches_the_ode(corners, code, fired):
    boost = driver.Boost(corners["tt"].loop(), 2.19e-12, -2.675, 9.9e-12)
    shot  = boost.pulse(fired, code, corners["tt"].t_width)
    check = ode.pulse_ode(boost, fired, code, corners["tt"].t_width)
    assert shot.i_release == pytest.approx(check["i_release"], rel=0.005)
    assert shot.t_cross   == pytest.approx(check["t_cross"], rel=0.005)
    assert shot.i_peak    == pytest.approx(check["i_peak"], rel=0.005)
    assert shot.t_peak    == pytest.approx(check["t_peak"], rel=0.005)


def test_pulse_reports_the_overshoot_of_codes_8_12_16(corners, design):
    _, chosen = design
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan   = driver.firing_map(boosts, driver.MAP_CODES)
    tt     = boosts[0]
    shots  = {code: tt.pulse(plan[code][0], code, corners["tt"].t_width)
              for code in driver.MAP_CODES}
    for code, shot in shots.items():
        print(f"code {code}: release {shot.i_release * 1e3:.1f} mA, "
              f"peak {shot.i_peak * 1e3:.1f} mA, overshoot {shot.overshoot_pct:+.1f}%")
        assert shot.t_release < shot.t_cross < shot.t_peak
        assert shot.i_peak > shot.i_settled
        assert shot.overshoot_pct == pytest.approx(
            100 * (shot.i_peak - shot.i_settled) / (code * corners["tt"].i_unit))

    # the climb of LDN weighs most on the smallest step
    assert shots[8].overshoot_pct > shots[12].overshoot_pct > shots[16].overshoot_pct


def test_pulse_without_boost_starts_at_idle(corners):
    boost = driver.Boost(corners["tt"].loop(), 2e-12, -3.2, 9.9e-12)
    shot  = boost.pulse(0, 8, corners["tt"].t_width)
    assert not shot.boosted
    assert shot.v_start == pytest.approx(1.7948)
    assert shot.t_cross == 0.0
    assert shot.release_pct == pytest.approx(-100.0)


@pytest.mark.parametrize("change, message", [
    ({"c_cell": 0.0}, "cell capacitance"),
    ({"c_cell": -1e-12}, "cell capacitance"),
    ({"c_ldn": -1e-12}, "LDN capacitance"),
    ({"v_capacitor": -0.5}, "release level"),
    ({"c_ldn": float("nan")}, "finite"),
])
def test_garbled_boost_raises(corners, change, message):
    values = {"c_cell": 2e-12, "v_capacitor": -3.2, "c_ldn": 9.9e-12} | change
    with pytest.raises(ValueError, match=message):
        driver.Boost(corners["tt"].loop(), **values)


def test_pulse_without_ldn_or_code_raises(corners):
    loop = corners["tt"].loop()
    with pytest.raises(ValueError, match="LDN capacitance"):
        driver.Boost(loop, 2e-12, -3.2, 0.0).pulse(16, 16, 3e-9)
    with pytest.raises(ValueError, match="code"):
        driver.Boost(loop, 2e-12, -3.2, 9.9e-12).pulse(16, 0, 3e-9)
    with pytest.raises(ValueError, match="fired"):
        driver.Boost(loop, 2e-12, -3.2, 9.9e-12).share(-1)


def test_pulse_shorter_than_the_boost_raises(corners):
    with pytest.raises(ValueError, match="end of the pulse"):
        driver.Boost(corners["tt"].loop(), 2e-12, -3.2, 9.9e-12).pulse(16, 16, 50e-12)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------
def run_tables(*sections):
    return subprocess.run([sys.executable, "-m", "taivo.sizing", *sections], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=120)


def test_tables_are_deterministic():
    first  = run_tables("paper", "window")
    second = run_tables("paper", "window")
    assert first.returncode == 0, first.stderr
    assert first.stdout == second.stdout
    assert re.search(r"^\s+0\.55\s+94\.96\s", first.stdout, re.MULTILINE)
    assert re.search(r"^\s+9\.98\s+falling\s.*\sopen\s+yes$", first.stdout, re.MULTILINE)


def test_unknown_table_fails():
    result = run_tables("paper", "nosuch")
    assert result.returncode != 0
    assert "nosuch" in result.stderr


# ------------------------------------------------------------------
# Clamp capacitance on LDN
# ------------------------------------------------------------------
ESD_LIB = KIT / "models" / "sg13g2_esd.lib"


def test_clamp_at_zero_bias_by_hand():
    # 2 x 70 x 0.8716 fF = 122.02 fF with no reverse bias
    assert driver.clamp_capacitance(0.0) == pytest.approx(122.024e-15, rel=1e-4)
    # one diode at 1.5052 V: 61.012 fF / (1 + 1.5052 / 0.6621) ** 0.3294 = 41.28 fF
    assert driver.clamp_capacitance(1.5052, count=1) == pytest.approx(41.28e-15, rel=1e-3)


def test_clamp_shrinks_with_reverse_bias_and_adds_to_ldn():
    assert driver.clamp_capacitance(3.0) < driver.clamp_capacitance(1.0)
    assert driver.LDN_CAPACITANCE == pytest.approx(driver.LDN_EXTRACTED + driver.LDN_CLAMP)
    assert driver.LDN_CLAMP == pytest.approx(driver.clamp_capacitance(driver.IDLE_DROP))


@pytest.mark.parametrize("bias, count", [(-0.1, 2), (float("nan"), 2), (1.0, -1), (1.0, 1.5)])
def test_garbled_clamp_bias_or_count_raises(bias, count):
    with pytest.raises(ValueError, match="clamp"):
        driver.clamp_capacitance(bias, count)


def test_idle_drop_is_the_limits_bench_load():
    for corner in driver.load_corners().values():
        assert corner.vdd - corner.loop().v_idle == pytest.approx(driver.IDLE_DROP)


def test_clamp_constants_are_the_kits():
    text  = ESD_LIB.read_text()
    model = re.search(r"\.MODEL diodevdd_mod D \((.*?)\)", text, re.DOTALL | re.IGNORECASE)
    assert model is not None, "no diodevdd_mod in the kit's ESD models"
    values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", model.group(1)))
    assert float(values["cj0"]) == driver.CLAMP_CJ0
    assert float(values["m"]) == driver.CLAMP_M
    assert float(values["vj"]) == driver.CLAMP_VJ
    sub = re.search(r"\.subckt diodevdd_4kv.*?\.param DEV_A=(\S+)", text, re.DOTALL)
    assert sub is not None and float(sub.group(1)) == driver.CLAMP_AREA


def test_clamp_capacitance_against_ngspice(tmp_path):
    # the kit's two diodes on a 1 V AC source at LDN's idle reverse bias, at 27 C
    deck = "\n".join([
        "clamp capacitance",
        f'.include "{ESD_LIB}"',
        "vvdd vdd 0 3.3",
        f"vldn ldn 0 dc {3.3 - driver.IDLE_DROP} ac 1",
        "xc0 vdd ldn 0 diodevdd_4kv",
        "xc1 vdd ldn 0 diodevdd_4kv",
        ".control", "ac lin 1 1meg 1meg",
        "let c = abs(imag(i(vldn))) / (2 * pi * 1e6)",
        "print c", ".endc", ".end", ""])
    (tmp_path / "clamp.sp").write_text(deck)
    text = ngspice(tmp_path, "clamp.sp", timeout=60)
    found = re.search(r"^c\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    assert found is not None, text
    assert float(found.group(1)) == pytest.approx(driver.LDN_CLAMP, rel=0.02)
