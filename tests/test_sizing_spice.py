# ------------------------------------------------------------------
# test_sizing_spice.py   sizing model against ngspice transients
# ------------------------------------------------------------------
import pytest

from spice_output import ngspice as run_ngspice, read_value
from taivo.sizing import driver, wire

# hand-over point: tt, code 8, eight cells of 2.19 pF precharged to 2.775 V
CELL     = 2.19e-12
FIRED    = 8
CODE     = 8
V_CAP    = -2.675
LDN      = 9.9e-12


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def ngspice(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")
    return run_ngspice(folder, name, timeout=60)


# ------------------------------------------------------------------
# Wire
# ------------------------------------------------------------------
def test_wire_rise_matches_ngspice(tmp_path):
    # 1 V into 1 nH and 50 mOhm, timed from 0.1 A to 0.9 A
    output = ngspice(tmp_path, "wire.cir", [
        "wire rise",
        "vdrive drive 0 pwl(0 0 1f 1)",
        "rwire drive mid 0.05",
        "lwire mid tail 1n ic=0",
        "vsense tail 0 0",
        ".tran 0.1p 1.5n uic",
        ".options maxstep=0.5p",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran t_low when i(vsense)=0.1 rise=1",
        "meas tran t_high when i(vsense)=0.9 rise=1",
        "let rise = t_high - t_low",
        "print rise",
        ".endc",
        ".end",
    ])
    simulated = read_value(output, "rise")
    print(f"rise: model {wire.rise_time(1.0, 1.0, 1e-9, 0.05) * 1e12:.2f} ps, "
          f"ngspice {simulated * 1e12:.2f} ps")
    assert wire.rise_time(1.0, 1.0, 1e-9, 0.05) == pytest.approx(simulated, rel=0.01)


# ------------------------------------------------------------------
# Hand-over
# ------------------------------------------------------------------
def test_handover_matches_ngspice(tmp_path):
    corner = driver.load_corners()["tt"]
    loop   = corner.loop()
    boost  = driver.Boost(loop, CELL, V_CAP, LDN)
    shot   = boost.pulse(FIRED, CODE, corner.t_width)

    # M3 is a switch that opens as B rises through the release level and stays open.
    # The sink waits 1 ps for the charge sharing, then turns on as LDN rises
    # through VSS and stays on.
    output = ngspice(tmp_path, "handover.cir", [
        "idealised boost hand-over",
        f"vdd anode 0 {corner.vdd}",
        f"vknee anode knee {corner.knee}",
        f"rvcsel knee cathode {corner.vcsel_resistance}",
        f"rwire cathode mid {corner.wire_resistance}",
        f"lwire mid tail {corner.inductance} ic={loop.i_bias}",
        "vwire tail ldn 0",
        f"cldn ldn 0 {LDN} ic={loop.v_idle}",
        f"cboost b 0 {FIRED * CELL} ic={V_CAP}",
        "e3 ctl3 0 0 b 1",
        "s3 ldn b ctl3 0 m3 on",
        f".model m3 sw vt={-driver.RELEASE_LEVEL + 0.005} vh=0.005 ron=0.01 roff=1e12",
        "vone one 0 1",
        "rstate one state 1k",
        "bctl ctl1 0 v = time < 1e-12 ? 1 : -v(ldn)",
        "s1 state 0 ctl1 0 m1 on",
        ".model m1 sw vt=0.1 vh=0.1 ron=1e-3 roff=1e12",
        f"bsink ldn 0 i = {loop.target(CODE)} * v(state)",
        f".tran 0.05p {corner.t_width} uic",
        ".options maxstep=0.1p",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran t_release when v(b)=-0.551 rise=1",
        "meas tran i_release find i(vwire) when v(b)=-0.551 rise=1",
        "meas tran t_cross when v(ldn)=0 rise=1",
        f"meas tran i_peak max i(vwire) from=0 to={corner.t_width}",
        "print t_release i_release t_cross i_peak",
        ".endc",
        ".end",
    ])
    for name, model, unit, scale in (("t_release", shot.t_release, "ps", 1e12),
                                     ("i_release", shot.i_release, "mA", 1e3),
                                     ("t_cross",   shot.t_cross,   "ps", 1e12),
                                     ("i_peak",    shot.i_peak,    "mA", 1e3)):
        print(f"{name}: model {model * scale:.2f} {unit}, "
              f"ngspice {read_value(output, name) * scale:.2f} {unit}")
    assert shot.t_release == pytest.approx(read_value(output, "t_release"), rel=0.01)
    assert shot.i_release == pytest.approx(read_value(output, "i_release"), rel=0.01)
    assert shot.t_cross   == pytest.approx(read_value(output, "t_cross"), rel=0.01)
    assert shot.i_peak    == pytest.approx(read_value(output, "i_peak"), rel=0.01)
