# ------------------------------------------------------------------
# test_unit_sink.py   unit_sink figures against a second simulation
# ------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

import spice_output
from spice_output import TT_LIBS, bench_figures, ngspice, read_value

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "unit_sink.sp"
CONFIG  = "signoff/vcsel_driver.toml"
LIMITS  = ROOT / "signoff" / "vcsel_driver.limits.toml"
POINTS  = {"i_sink_ma_0v4": 0.4, "i_sink_ma_1v0": 1.0, "i_sink_ma_1v5": 1.5}

# mirror ratio of the bench: M2 (60 x 20 um) over its 12 um reference
MIRROR_RATIO = 60 * 20 / 12


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def tt_corner():
    corner = spice_output.tt_corner(LIMITS)
    return corner["vdd"], corner["temp"], corner["params"]["i_unit"]


def operating_point(folder, ldn):
    """-i(vldn) from an op of the bench circuit at one LDN level."""
    vdd, temp, i_unit = tt_corner()
    circuit = BENCH.read_text().split(".control")[0].splitlines()[1:]
    deck = [
        "unit sink operating point",
        *TT_LIBS,
        f".include {ROOT}/build/models/vcsel_unit_wells.spice",
        f".temp {temp}",
        f".param vdd={vdd} i_unit={i_unit}",
        f".include {ROOT}/cells/vcsel_unit.spice",
        *[line.replace("vldn    ldn      0        1.0", f"vldn    ldn      0        {ldn}")
          for line in circuit],
        # the isolbox include also admits an operating point with W1 near -4.5 V
        ".nodeset v(xdut.w1)=0 v(xdut.w3)=0 v(xdut.w4)=0",
        ".control",
        "op",
        "let sink = -i(vldn)",
        "print sink",
        ".endc",
        ".end",
    ]
    (folder / "op.cir").write_text("\n".join(deck) + "\n")
    output = ngspice(folder, "op.cir", timeout=120, kit_models=True)
    return read_value(output, "sink")


@pytest.fixture(scope="module")
def figures():
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("signoff and ngspice must be on PATH")
    result = subprocess.run(["signoff", "sim", CONFIG, "unit_sink", "--corner", "tt", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        pytest.fail(f"signoff sim exited with {result.returncode}\n{result.stdout}\n{result.stderr}")
    return bench_figures(result.stdout, "unit_sink tt")


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(POINTS))
def test_sweep_matches_operating_point(figures, tmp_path, name):
    sink = operating_point(tmp_path, POINTS[name])
    assert sink > 0
    assert figures[name] == pytest.approx(1000 * sink, rel=0.005)


def test_saturated_sink_matches_mirror_ratio(figures):
    # at LDN = 1.5 V M2 is saturated and carries the mirror ratio times 0.3 mA
    _, _, i_unit = tt_corner()
    hand = 1000 * MIRROR_RATIO * i_unit / 100
    assert figures["i_sink_ma_1v5"] == pytest.approx(hand, rel=0.05)


def test_bench_figures_reader():
    text = "unit_sink tt: i_sink_ma_0v4=24.7, v_m1_mv_1v0=115\nNot a sign-off."
    assert bench_figures(text, "unit_sink tt") == {"i_sink_ma_0v4": 24.7, "v_m1_mv_1v0": 115.0}
    with pytest.raises(ValueError):
        bench_figures("unit_sink ss_hot: i_sink_ma_0v4=22.0", "unit_sink tt")
