# ------------------------------------------------------------------
# test_g2_settling.py   M2's gate settling: transient against the hand
#                       calculation, and the measurement's own cases
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import spice_output
from spice_output import TT_LIBS
from taivo.sim import g2_settling, leakage, measure, stress, wells

ROOT    = Path(__file__).resolve().parents[1]
LIMITS  = ROOT / "signoff" / "vcsel_driver.limits.toml"
NETLIST = ROOT / "cells" / "vcsel_driver.spice"
TIMEOUT = 600

# the bound on the hand calculation against the simulation
AGREE = 0.20


# ------------------------------------------------------------------
# The driver at tt
# ------------------------------------------------------------------
def header(corner):
    params = [f".param {name}={value}" for name, value in corner["params"].items()]
    return [*TT_LIBS, ".option klu", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            *params]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Operating-point output and kicked transient of the driver at tt."""
    corner = spice_output.tt_corner(LIMITS)
    _, _, slices = stress.driver(NETLIST)
    lines = [*header(corner), f'.include "{ROOT / "build/models/vcsel_unit_wells.spice"}"']
    folder = tmp_path_factory.mktemp("g2")
    kicked = folder / "kicked.spice"
    kicked.write_text(g2_settling.kicked_netlist(NETLIST.read_text()))
    osdi = [ROOT / "build" / "models" / "vcsel.osdi"]
    (folder / "g2.sp").write_text(g2_settling.deck(
        lines, kicked, wells.lines(slices), leakage.driver_line()))
    text = spice_output.ngspice(folder, "g2.sp", TIMEOUT, kit_models=True, osdi=osdi)
    return measure.read_waveform(folder / "g2_tran.txt"), text


def test_kick_matches_the_hand_calculation(runs):
    wave, text = runs
    dv, tau = g2_settling.kick(wave["time"], wave[g2_settling.G2])
    hand, capacitance, conductance = g2_settling.hand_tau(
        g2_settling.device_values(text, g2_settling.device_names()))
    dv_hand = g2_settling.Q_KICK / capacitance
    print(f"g2 tt: dv_sim_mv={1e3 * dv:.2f} dv_hand_mv={1e3 * dv_hand:.2f} "
          f"tau_sim_ps={1e12 * tau:.1f} tau_hand_ps={1e12 * hand:.1f} "
          f"c_g2_ff={1e15 * capacitance:.1f} g_out_ms={1e3 * conductance:.3f}")
    assert abs(dv_hand - dv) <= AGREE * dv
    assert abs(hand - tau) <= AGREE * tau


def test_kick_source_goes_into_the_slice():
    text = g2_settling.kicked_netlist(NETLIST.read_text())
    body = text[text.index(".subckt vcsel_slice"):text.index(".ends vcsel_slice")]
    assert body.splitlines()[-1].startswith("IKICK G2 VSS pulse(0 0.004 2e-10 ")


def test_kick_of_a_netlist_without_the_slice_fails():
    with pytest.raises(ValueError, match="vcsel_slice"):
        g2_settling.kicked_netlist("* nokit netlist\n.subckt other a b\n.ends other\n")


# ------------------------------------------------------------------
# The measurement's own cases
# ------------------------------------------------------------------
def kicked(dv, tau, at=0.2e-9, level=1.6, stop=1.2e-9, width=5e-12, drop=0.0):
    """G2 at level under a rectangular charge dv x C over width from at into C with
    time constant tau, plus a drop while the current flows (a series resistance)."""
    t = np.arange(0.0, stop, 1e-12)
    into = np.clip(t - at, 0, width)
    after = np.clip(t - at - width, 0, None)
    charged = (tau / width) * (1 - np.exp(-into / tau)) * np.exp(-after / tau)
    flowing = (t - at > 0.5e-12) & (t - at < width - 0.5e-12)
    return t, level - dv * charged - drop * flowing


@pytest.mark.parametrize("tau", [100e-12, 200e-12])
def test_step_and_tau_of_an_exponential(tau):
    # carried back to the kick's middle, the return reads dv x (2 tau / w) sinh(w / 2 tau),
    # within 1e-4 of dv for w = 5 ps
    dv, found = g2_settling.kick(*kicked(0.03, tau))
    assert dv == pytest.approx(0.03, rel=2e-3)
    assert found == pytest.approx(tau, rel=2e-3)


def test_drop_across_the_gate_resistance_is_left_out():
    # a 20 mV drop while the kick flows deepens the lowest step, not dv
    dv, found = g2_settling.kick(*kicked(0.02, 200e-12, drop=0.02))
    assert dv == pytest.approx(0.02, rel=5e-3)
    assert found == pytest.approx(200e-12, rel=5e-3)


def test_step_just_under_one_millivolt_fails():
    # with tau 100 ps the lowest step is (tau / w)(1 - exp(-w / tau)) = 0.9754 of the
    # charge's step: 0.99 mV gives 0.966 mV, under the bound, and 1.05 mV gives 1.024 mV
    with pytest.raises(ValueError, match="steps down"):
        g2_settling.kick(*kicked(0.00099, 100e-12))
    g2_settling.kick(*kicked(0.00105, 100e-12))


def test_return_that_is_too_slow_fails():
    # tau 1 ns leaves G2 exp(-1) = 37% short of its level 1 ns after the kick,
    # short of the 25% level
    with pytest.raises(ValueError, match="does not return within 25%"):
        g2_settling.kick(*kicked(0.03, 1e-9))


def test_waveform_that_ends_before_the_kick_fails():
    t, g2 = kicked(0.03, 100e-12, stop=0.1e-9)
    with pytest.raises(ValueError, match="does not span"):
        g2_settling.kick(t, g2)


def values_text(scale=1.0, skip=None, word=None):
    lines = []
    for index, name in enumerate(g2_settling.device_names()):
        if name == skip:
            continue
        value = word if word and index == 0 else f"{scale * (index + 1) * 1e-13:.6e}"
        lines.append(f"{name} = {value}")
    return "\n".join(lines)


def test_hand_tau_by_hand():
    # capacitances 1 to 7 x 1e-13 F and conductances 8 to 11 x 1e-13 S:
    # 28e-13 F over 38e-13 S
    values = g2_settling.device_values(values_text(), g2_settling.device_names())
    tau, capacitance, conductance = g2_settling.hand_tau(values)
    assert capacitance == pytest.approx(28e-13)
    assert conductance == pytest.approx(38e-13)
    assert tau == pytest.approx(28 / 38)


def test_missing_device_value_fails():
    name = g2_settling.device_names()[3]
    with pytest.raises(ValueError, match="no value"):
        g2_settling.device_values(values_text(skip=name), g2_settling.device_names())


def test_garbled_device_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        g2_settling.device_values(values_text(word="1.2e-1x3"), g2_settling.device_names())


def test_non_positive_conductance_fails():
    values = g2_settling.device_values(values_text(scale=-1.0), g2_settling.device_names())
    with pytest.raises(ValueError, match="positive"):
        g2_settling.hand_tau(values)


def test_log_four_between_the_levels():
    # the two levels are a factor 4 apart in the remaining error
    assert g2_settling.NEAR / g2_settling.NEARER == pytest.approx(4.0)
