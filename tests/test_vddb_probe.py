# ------------------------------------------------------------------
# test_vddb_probe.py   VDDB split's PSP probe against a 0 V source
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import spice_output
from spice_output import KIT, OSDI, TT_LIBS
from taivo.sim import measure, stress, train_post

TIMEOUT = 60
VDD     = 3.3

# the drain sits 1 V below the supply, then 0.5 V above it, which keeps the
# drain-well junction below its knee while the channel runs reversed
FORWARD_V  = VDD - 1.0
REVERSED_V = VDD + 0.5
T_TURN     = 10e-9
T_EDGE     = 1e-9
T_STOP     = 20e-9

# PSP's ide, ise and ibe leave out the charging currents that the 0 V source
# carries, so the windows keep 1 ns clear of the drain's edge
MARGIN     = 1e-9

FORWARD  = (MARGIN, T_TURN - MARGIN)
REVERSED = (T_TURN + T_EDGE + MARGIN, T_STOP - MARGIN)

PROBE = "i(vprobe)"
WAVE  = "probe.txt"

AGREE = 0.01
BITES = 0.10


# the slice's XM5 alone in a cell, reached as x1 like xdut.xu0 on the bench
CELL = [".subckt pmos_cell a g5 vddb",
        "XM5 a g5 vddb vddb sg13_hv_pmos w=10u l=0.5u ng=1 m=12",
        ".ends pmos_cell"]


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def supplied():
    """XM5 as the bench's walk down from a VDDB port finds it."""
    cells = stress.subcircuits(stress.logical_text("\n".join(CELL)))
    devices = train_post.supplied_devices(cells, top="pmos_cell", port="vddb", prefix="x1")
    assert [device.path for device in devices] == ["x1.xm5"]
    return devices[0]


def deck(vectors):
    """XM5 with its source and well fed from VDDB through vprobe, run forward then reversed."""
    return "\n".join([
        "vddb probe of one pmos",
        *TT_LIBS,
        *CELL,

        f"vvddb   vddb  0     {VDD}",
        "vprobe  vddb  feed  0",
        "vgate   gate  0     0",
        f"vdrain  drain 0     pwl(0 {FORWARD_V} {T_TURN:g} {FORWARD_V} "
        f"{T_TURN + T_EDGE:g} {REVERSED_V} {T_STOP:g} {REVERSED_V})",
        "x1      drain gate  feed  pmos_cell",

        f".tran 10p {T_STOP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set probes = ( {' '.join(vectors)} )",
        "save $probes",
        "run",
        f"wrdata {WAVE} $probes",
        ".endc",
        ".end",
        ""])


def kit_files():
    """The model libraries and OSDI files that the deck loads."""
    return [*(Path(line.split()[1]) for line in TT_LIBS),
            *(KIT / "osdi" / f"{model}.osdi" for model in OSDI)]


# ------------------------------------------------------------------
# Run and charges
# ------------------------------------------------------------------
def run(folder):
    """XM5 as the bench finds it on VDDB, and the waveform of its run."""
    missing = [path for path in kit_files() if not path.is_file()]
    if missing:
        pytest.fail(f"{missing[0]} is missing")

    device  = supplied()
    vectors = [PROBE, *device.vectors()]
    (folder / "probe.sp").write_text(deck(vectors))
    spice_output.ngspice(folder, "probe.sp", TIMEOUT, kit_models=True)

    wave = measure.read_waveform(folder / WAVE)
    absent = [name for name in vectors if name not in wave]
    if absent:
        pytest.fail(f"the run saved no {absent[0]}")
    return device, wave


def charges(wave, current):
    """Charge of a current over the forward and the reversed window."""
    return [measure.window_mean(wave["time"], current, start, stop) * (stop - start)
            for start, stop in (FORWARD, REVERSED)]


def errors(reading, reference):
    return [abs(found - wanted) / abs(wanted) for found, wanted in zip(reading, reference)]


def picocoulombs(values):
    return "/".join(f"{1e12 * value:.3f}" for value in values)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
def test_probe_matches_the_zero_volt_source(tmp_path):
    device, wave = run(tmp_path)
    sdint = wave[device.vector("sdint")]
    for (start, stop), sign in ((FORWARD, 1.0), (REVERSED, -1.0)):
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        assert np.all(sdint[inside] == sign)

    reference = charges(wave, wave[PROBE])
    reading   = charges(wave, device.current(wave))

    # MOS_SIGN is -1 for a PMOS, so leaving it out negates the reading; a wave
    # whose sdint never goes negative takes the swap out of Supplied.current
    unsigned  = charges(wave, -device.current(wave))
    forward   = dict(wave, **{device.vector("sdint"): np.ones_like(sdint)})
    unswapped = charges(wave, device.current(forward))

    print(f"vddb probe, forward/reversed pC: source {picocoulombs(reference)}, "
          f"probe {picocoulombs(reading)}, unsigned {picocoulombs(unsigned)}, "
          f"unswapped {picocoulombs(unswapped)}; probe error "
          + "/".join(f"{error:.2e}" for error in errors(reading, reference)))
    assert reference[0] > 0 > reference[1]
    assert max(errors(reading, reference)) < AGREE
    assert max(errors(unsigned, reference)) > BITES
    assert max(errors(unswapped, reference)) > BITES
