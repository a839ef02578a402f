# ------------------------------------------------------------------
# test_sizing_rlc.py   boost RLC closed form, ODE check and capacitor search
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from taivo.sizing import ode, rlc

L_WIRE  = 1e-9
R_WIRE  = 0.05
RELEASE = -0.55

# the paper's case: 1 A on 100 mA, V_C0 = -3.2 V, V_RL = 0.55 V
PAPER_V_RL   = 0.55
PAPER_V_C0   = -3.2
PAPER_BIAS   = 0.1
PAPER_TARGET = 1.1
PAPER_C      = 94e-12

LOOPS = {
    # name          R         C          drive   v0     i0     sink
    "paper":       (R_WIRE,   94.96e-12, 0.55,   -3.2,  0.1,   0.0),
    "driver":      (1.15,     27.5e-12,  1.85,   -1.9,  0.048, 0.0),
    "over":        (20.0,     94.96e-12, 0.55,   -3.2,  0.1,   0.0),
    "critical":    (2 * math.sqrt(L_WIRE / 100e-12), 100e-12, 0.55, -3.2, 0.1, 0.0),
    "sink":        (1.15,     9.9e-12,   1.85,   0.0,   0.30,  0.288),
}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def paper_capacitor(v_rl=PAPER_V_RL):
    return rlc.capacitor_for_target(L_WIRE, R_WIRE, v_rl, PAPER_V_C0, PAPER_BIAS, RELEASE,
                                    PAPER_TARGET)


def paper_release_current(capacitance):
    return rlc.release(L_WIRE, R_WIRE, capacitance, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE)[1]


def boost_times(name, count=9):
    resistance, capacitance, drive, v0, i0, sink = LOOPS[name]
    if sink:
        return np.linspace(0.0, 1e-9, count)
    stop, _ = rlc.release(L_WIRE, resistance, capacitance, drive, v0, i0, RELEASE)
    return np.linspace(0.0, stop, count)


# ------------------------------------------------------------------
# Closed form against the ODE
# ------------------------------------------------------------------
@pytest.mark.parametrize("name, kind", [("paper", "under"), ("driver", "under"), ("over", "over"),
                                        ("critical", "critical"), ("sink", "under")])
def test_closed_form_matches_ode_over_the_boost(name, kind):
    resistance, capacitance, drive, v0, i0, sink = LOOPS[name]
    segment = rlc.Segment(L_WIRE, resistance, capacitance, drive, v0, i0, sink)
    assert segment.kind == kind

    times             = boost_times(name)
    v_closed, i_closed = segment.state(times)
    v_ode, i_ode       = ode.loop_ode(L_WIRE, resistance, capacitance, drive, v0, i0, times, sink)
    swing = np.ptp(v_ode) + abs(v_ode[0])
    assert v_closed == pytest.approx(v_ode, rel=0.005, abs=0.005 * swing)
    assert i_closed == pytest.approx(i_ode, rel=0.005)


def test_closed_form_starts_at_the_initial_state():
    resistance, capacitance, drive, v0, i0, sink = LOOPS["paper"]
    v, i = rlc.Segment(L_WIRE, resistance, capacitance, drive, v0, i0, sink).state(0.0)
    assert float(v) == pytest.approx(v0, abs=1e-12)
    assert float(i) == pytest.approx(i0, abs=1e-12)


def test_slope_follows_the_loop_equation():
    # at t = 0: (0.55 - 0.05 x 0.1 + 3.2) / 1 nH = 3.745 A/ns
    resistance, capacitance, drive, v0, i0, sink = LOOPS["paper"]
    segment = rlc.Segment(L_WIRE, resistance, capacitance, drive, v0, i0, sink)
    assert segment.slope(0.0) == pytest.approx(3.745e9, rel=1e-12)


def test_printed_sine_term_departs_from_the_ode():
    # A large A2 (0.4 A into 20 pF through 1 ohm) shows the sign of the printed sine term
    resistance, capacitance, drive, v0, i0 = 1.0, 20e-12, 1.0, -2.0, 0.4
    stop, _  = rlc.release(L_WIRE, resistance, capacitance, drive, v0, i0, RELEASE)
    times    = np.linspace(0.0, stop, 9)
    _, i_ode = ode.loop_ode(L_WIRE, resistance, capacitance, drive, v0, i0, times)
    derived  = rlc.Segment(L_WIRE, resistance, capacitance, drive, v0, i0).state(times)[1]
    printed  = rlc.printed_current(times, L_WIRE, resistance, capacitance, drive, v0, i0)
    assert derived == pytest.approx(i_ode, rel=0.005)
    assert np.max(np.abs(printed - i_ode) / i_ode) > 0.03


def test_printed_form_by_hand():
    # 1 nH, 1 ohm and 20 pF from 1 V, with -2 V and 0.4 A at the start, 50 ps in:
    # alpha = 1 / 2 nH = 5e8 /s, beta = sqrt(1 / (1 nH x 20 pF) - alpha^2),
    # A1 = -2 - 1 = -3 V, A2 = (0.4 A / 20 pF + 5e8 x -3) / beta
    beta   = math.sqrt(5e19 - 2.5e17)
    a2     = (2e10 - 1.5e9) / beta
    cosine = beta * a2 + 1.5e9                 # beta A2 - alpha A1
    sine   = 5e8 * a2 + 3 * beta               # alpha A2 - beta A1, as printed
    hand   = 20e-12 * math.exp(-5e8 * 50e-12) * (cosine * math.cos(beta * 50e-12)
                                                 + sine * math.sin(beta * 50e-12))
    assert hand == pytest.approx(0.51752, abs=1e-5)

    printed = rlc.printed_current(50e-12, L_WIRE, 1.0, 20e-12, 1.0, -2.0, 0.4)
    assert printed == pytest.approx(hand, rel=0.005)
    # the derivation reads 0.4998 A here, 3.4% below
    derived = rlc.Segment(L_WIRE, 1.0, 20e-12, 1.0, -2.0, 0.4).state(50e-12)[1]
    assert abs(derived - hand) > 0.005 * hand


# ------------------------------------------------------------------
# The paper's capacitor
# ------------------------------------------------------------------
def test_paper_capacitor_and_a_factor_of_two_either_side():
    capacitor = paper_capacitor()
    assert capacitor == pytest.approx(PAPER_C, rel=0.10)

    # the search lands on the target, and half or double misses it by over 10% of the 1 A step
    step = PAPER_TARGET - PAPER_BIAS
    assert paper_release_current(capacitor) == pytest.approx(PAPER_TARGET, rel=1e-6)
    assert paper_release_current(capacitor / 2) < PAPER_TARGET - 0.1 * step
    assert paper_release_current(capacitor * 2) > PAPER_TARGET + 0.1 * step


@pytest.mark.parametrize("v_rl, expected", [(0.0, 123e-12), (1.0, 80e-12)])
def test_paper_capacitor_sensitivity_to_v_rl(v_rl, expected):
    assert paper_capacitor(v_rl) == pytest.approx(expected, rel=0.01)


def test_release_current_grows_with_the_capacitor():
    currents = [paper_release_current(c) for c in (40e-12, 60e-12, 94e-12, 150e-12)]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))


# ------------------------------------------------------------------
# Limits and garbled inputs
# ------------------------------------------------------------------
@pytest.mark.parametrize("inductance", [0.0, -1e-9])
def test_non_positive_inductance_raises(inductance):
    with pytest.raises(ValueError, match="inductance"):
        rlc.capacitor_for_target(inductance, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE,
                                 PAPER_TARGET)
    with pytest.raises(ValueError, match="inductance"):
        rlc.release(inductance, R_WIRE, PAPER_C, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE)


@pytest.mark.parametrize("capacitance", [0.0, -94e-12])
def test_non_positive_capacitance_raises(capacitance):
    with pytest.raises(ValueError, match="capacitance"):
        rlc.release(L_WIRE, R_WIRE, capacitance, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE)


def test_negative_resistance_raises():
    with pytest.raises(ValueError, match="resistance"):
        rlc.capacitor_for_target(L_WIRE, -R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE,
                                 PAPER_TARGET)


@pytest.mark.parametrize("release", [PAPER_V_C0 - 0.01, PAPER_V_C0])
def test_release_at_or_below_v_c0_raises(release):
    with pytest.raises(ValueError, match="release level"):
        rlc.capacitor_for_target(L_WIRE, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, release,
                                 PAPER_TARGET)
    with pytest.raises(ValueError, match="release level"):
        rlc.release(L_WIRE, R_WIRE, PAPER_C, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, release)


def test_release_just_above_v_c0_needs_a_larger_capacitor():
    capacitor = rlc.capacitor_for_target(L_WIRE, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS,
                                         PAPER_V_C0 + 0.01, PAPER_TARGET)
    assert capacitor > 10 * paper_capacitor()


@pytest.mark.parametrize("target", [PAPER_BIAS - 0.01, PAPER_BIAS])
def test_target_at_or_below_the_bias_raises(target):
    with pytest.raises(ValueError, match="bias"):
        rlc.capacitor_for_target(L_WIRE, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE,
                                 target)


def test_target_just_above_the_bias_needs_a_small_capacitor():
    capacitor = rlc.capacitor_for_target(L_WIRE, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS,
                                         RELEASE, PAPER_BIAS + 0.001)
    assert 0 < capacitor < paper_capacitor() / 100


def test_unreachable_target_raises():
    # (0.55 + 3.2) V over 50 mOhm is 75 A at most
    with pytest.raises(ValueError, match="no capacitance"):
        rlc.capacitor_for_target(L_WIRE, R_WIRE, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS, RELEASE, 80.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_number_raises(value):
    with pytest.raises(ValueError, match="finite"):
        rlc.capacitor_for_target(L_WIRE, R_WIRE, value, PAPER_V_C0, PAPER_BIAS, RELEASE,
                                 PAPER_TARGET)
    with pytest.raises(ValueError, match="finite"):
        rlc.release(L_WIRE, R_WIRE, PAPER_C, PAPER_V_RL, PAPER_V_C0, value, RELEASE)


def test_release_that_is_never_reached_raises():
    # over-damped towards -1 V: the capacitor never rises to -0.55 V
    with pytest.raises(ValueError, match="never rises"):
        rlc.release(L_WIRE, 20.0, PAPER_C, -1.0, PAPER_V_C0, PAPER_BIAS, RELEASE)


def test_printed_form_of_an_over_damped_loop_raises():
    with pytest.raises(ValueError, match="under-damped"):
        rlc.printed_current(0.0, L_WIRE, 20.0, PAPER_C, PAPER_V_RL, PAPER_V_C0, PAPER_BIAS)
