# ------------------------------------------------------------------
# test_sizing_wire.py   rise of the wire current against the hand calculation
# ------------------------------------------------------------------
import math

import pytest

from taivo.sizing import wire

L_WIRE = 1e-9
R_WIRE = 0.05


# ------------------------------------------------------------------
# Rise time
# ------------------------------------------------------------------
def test_rise_matches_hand_calculation():
    # L/R = 20 ns; 1 V towards 1 A: 20 ns x ln(0.995 / 0.955) = 820.63 ps
    assert wire.rise_time(1.0, 1.0, L_WIRE, R_WIRE) == pytest.approx(820.63e-12, abs=0.01e-12)


def test_rise_at_other_thresholds():
    # 20-80%: 20 ns x ln(0.99 / 0.96) = 615.4 ps
    rise = wire.rise_time(1.0, 1.0, L_WIRE, R_WIRE, low=0.2, high=0.8)
    assert rise == pytest.approx(20e-9 * math.log(0.99 / 0.96), rel=1e-12)


def test_rise_without_resistance_is_a_ramp():
    # 1 V on 1 nH: 1 A/ns, so 0.1 A to 0.9 A takes 800 ps
    assert wire.rise_time(1.0, 1.0, L_WIRE, 0.0) == pytest.approx(800e-12, rel=1e-12)
    assert wire.rise_time(1.0, 1.0, L_WIRE, 1e-9) == pytest.approx(800e-12, rel=1e-6)


def test_rise_grows_with_the_current_and_falls_with_the_voltage():
    base = wire.rise_time(1.0, 1.0, L_WIRE, R_WIRE)
    assert wire.rise_time(1.0, 2.0, L_WIRE, R_WIRE) > base
    assert wire.rise_time(2.0, 1.0, L_WIRE, R_WIRE) < base


# ------------------------------------------------------------------
# Limits and garbled inputs
# ------------------------------------------------------------------
def test_voltage_just_above_the_reach_of_90_percent_passes():
    # 90% of 1 A through 50 mOhm needs more than 45 mV
    assert wire.rise_time(0.045 * 1.001, 1.0, L_WIRE, R_WIRE) > 0


def test_voltage_just_below_the_reach_of_90_percent_raises():
    with pytest.raises(ValueError, match="never drives"):
        wire.rise_time(0.045 * 0.999, 1.0, L_WIRE, R_WIRE)


@pytest.mark.parametrize("inductance", [0.0, -1e-9])
def test_non_positive_inductance_raises(inductance):
    with pytest.raises(ValueError, match="inductance"):
        wire.rise_time(1.0, 1.0, inductance, R_WIRE)


def test_negative_resistance_raises():
    with pytest.raises(ValueError, match="resistance"):
        wire.rise_time(1.0, 1.0, L_WIRE, -0.05)


@pytest.mark.parametrize("voltage, current", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_no_step_raises(voltage, current):
    with pytest.raises(ValueError, match="no rise"):
        wire.rise_time(voltage, current, L_WIRE, R_WIRE)


@pytest.mark.parametrize("low, high", [(0.9, 0.1), (0.5, 0.5), (-0.1, 0.9), (0.1, 1.0)])
def test_thresholds_out_of_order_raise(low, high):
    with pytest.raises(ValueError, match="thresholds"):
        wire.rise_time(1.0, 1.0, L_WIRE, R_WIRE, low=low, high=high)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_number_raises(value):
    with pytest.raises(ValueError, match="finite"):
        wire.rise_time(value, 1.0, L_WIRE, R_WIRE)
    with pytest.raises(ValueError, match="finite"):
        wire.rise_time(1.0, 1.0, value, R_WIRE)
