# ------------------------------------------------------------------
# test_stress.py   terminal-pair voltages of the hv devices
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from taivo.sim import stress

ROOT = Path(__file__).resolve().parents[1]

# one device in a subcircuit of its own and one beside it
NETLIST = """\
* tiny, two levels of hierarchy
.subckt inner d1 g1 s1
xa d1 g1 s1 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends inner
.subckt tiny a b c
xp a b n inner
xm2 n c 0 a sg13_hv_pmos w=1u
+ l=0.5u ng=1 m=2
.ends tiny
"""
PORTS = {"a": "a", "b": "b", "c": "c"}


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
def devices_of(tmp_path, text=NETLIST, top="tiny", nets=PORTS):
    path = tmp_path / "tiny.spice"
    path.write_text(text)
    return stress.hv_devices(stress.logical_lines(path), nets, top=top)


def wave_of(**nodes):
    """Waveform of 0, 1, 2 and 3 ns with the given node samples; other nodes stay at 0 V."""
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = {"time": t}
    for name in ("a", "b", "c", "xdut.n"):
        wave[name] = np.zeros_like(t)
    for name, samples in nodes.items():
        wave[name.replace("__", ".")] = np.array(samples, float)
    return wave


def ngspice_case(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return stress.simulate(folder, stress.Case("hand", 0, 0), deck)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def test_hierarchy_is_flattened_as_ngspice_names_it(tmp_path):
    devices = devices_of(tmp_path)
    assert [device.name for device in devices] == ["xdut.xp.xa", "xdut.xm2"]
    assert devices[0].nodes == ("a", "b", "xdut.n", "0")
    assert devices[1].nodes == ("xdut.n", "c", "0", "a")
    assert devices[1].model == "sg13_hv_pmos"
    assert (devices[0].cell, devices[0].leaf) == ("inner", "xa")


@pytest.mark.parametrize("line", [
    "xm9 n c 0 sg13_hv_nmos w=1u l=0.6u",
    "m9 n c 0 0 sg13_hv_nmos w=1u l=0.6u",
    "xm9 n c 0 0 a sg13_hv_pmos w=1u l=0.5u",
])
def test_unread_device_line_fails(tmp_path, line):
    text = NETLIST.replace(".ends tiny", f"{line}\n.ends tiny")
    with pytest.raises(ValueError, match="xm9|m9|hv device"):
        devices_of(tmp_path, text)


def test_device_outside_a_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError, match="outside"):
        devices_of(tmp_path, NETLIST + "xm9 a b c 0 sg13_hv_nmos w=1u\n")


def test_port_without_a_bench_net_fails(tmp_path):
    with pytest.raises(ValueError, match="ports c"):
        devices_of(tmp_path, nets={"a": "a", "b": "b"})


def test_driver_ports_and_firing_map():
    fired = stress.firing_map()
    text = (ROOT / "benches" / "pulse.sp").read_text()
    for code in (8, 12, 16):
        assert re.search(rf"^\.param nb_{code}\s*=\s*{fired[code]}\s*$", text, re.MULTILINE)
    assert fired[4] == 1
    assert [case.name for case in stress.cases()] == [
        "code_4", "code_8", "code_12", "code_16", "supply_loss"]

    lines = stress.logical_lines(ROOT / "cells" / "vcsel_driver.spice")
    ports = stress.subcircuits(lines)["vcsel_driver"][0]
    nets = stress.bench_nets(ports)
    assert nets["vddb"] == nets["vdd"] == "vdd"
    assert nets["vss"] == "0" and nets["sel[15]"] == "sel15"
    devices = stress.hv_devices(lines, nets)
    names = {device.name for device in devices}
    assert {"xdut.xu0.xm3", "xdut.xu15.xm1", "xdut.xbias.xm1", "xdut.xmhr"} <= names
    assert len(names) == len(devices)


# ------------------------------------------------------------------
# Pair voltages
# ------------------------------------------------------------------
def test_device_just_past_the_rating(tmp_path):
    devices = devices_of(tmp_path)[:1]
    # d at 3.31 V against s at 0 V; g at 1 V and b at 0 V
    wave = wave_of(a=[0, 3.31, 0, 0], b=[1, 1, 1, 1])
    peak = stress.worst(*stress.pair_peaks(wave, devices), devices)
    assert peak.volts == pytest.approx(3.31, abs=1e-9)
    assert peak.volts > 3.3
    assert (peak.device, peak.pair, peak.time) == ("xdut.xp.xa", "d-s", 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_of_two_unequal_peaks(tmp_path, order):
    devices = [devices_of(tmp_path)[index] for index in order]
    # xa sees 3.0 V across a and b at 1 ns, xm2 sees 3.2 V across n and c at 2 ns
    wave = wave_of(a=[0, 3.0, 0, 0], xdut__n=[0, 0, 1.6, 0], c=[0, 0, -1.6, 0])
    peaks, when = stress.pair_peaks(wave, devices)
    peak = stress.worst(peaks, when, devices)
    assert (peak.device, peak.pair) == ("xdut.xm2", "d-g")
    assert peak.volts == pytest.approx(3.2, abs=1e-9)
    assert peaks[order.index(0)].max() == pytest.approx(3.0, abs=1e-9)


def test_window_ends_are_interpolated(tmp_path):
    devices = devices_of(tmp_path)[:1]
    wave = wave_of(a=[0, 3.0, 0, 0])
    peaks, _ = stress.pair_peaks(wave, devices, 1.5e-9, 3e-9)
    assert peaks[0, stress.PAIRS.index("d-g")] == pytest.approx(1.5, abs=1e-9)


def test_windows_split_at_the_enable_and_the_supply_loss():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    wave = {"time": t, "go": np.array([0, 1, 1, 0, 0]), "vdd": np.array([3.3, 3.3, 3.3, 0, 0])}
    # EN leaves its high level a hundredth of the way down the fall from 2 ns
    pulse = stress.windows(stress.Case("code_8", 8, 8), wave)
    assert pulse == [("boost_8", 0.0, pytest.approx(2.01e-9)),
                     ("fall_8", pytest.approx(2.01e-9), 4e-9)]
    # and so does VDD
    loss = stress.windows(stress.Case("supply_loss", 16, 16, True), wave)
    assert loss == [("supply_loss", pytest.approx(2.01e-9), 4e-9)]

    wave["vdd"] = np.full_like(t, 3.3)
    with pytest.raises(ValueError, match="VDD never falls"):
        stress.windows(stress.Case("supply_loss", 16, 16, True), wave)
    wave["go"] = np.array([0, 1, 1, 1, 1])
    with pytest.raises(ValueError, match="enable never falls"):
        stress.windows(stress.Case("code_8", 8, 8), wave)


def clamp_limit():
    with open(ROOT / "signoff" / "vcsel_driver.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "clamp_hold"]
    assert len(rows) == 1 and rows[0]["figure"] == "stress.ldn_max_v_supply_loss"
    return rows[0]["max"]


@pytest.mark.parametrize("peak, holds", [(3.31, False), (3.29, True)])
def test_ldn_after_loss_either_side_of_the_limit(peak, holds):
    # LDN at 3.5 V before VDD falls lies outside the window and does not count
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    wave = {"time": t, "go": np.array([0, 1, 1, 1, 1]), "vdd": np.array([3.3, 3.3, 3.3, 0, 0]),
            "ldn": np.array([3.5, 1.8, 1.2, peak, 1.0])}
    (_, start, stop), = stress.windows(stress.Case("supply_loss", 16, 16, True), wave)
    found = stress.ldn_after_loss(wave, start, stop)
    assert found == pytest.approx(peak)
    assert (found <= clamp_limit()) == holds


def test_ldn_after_loss_without_a_waveform_fails():
    wave = {"time": np.array([0.0, 1e-9]), "vdd": np.array([3.3, 0.0])}
    with pytest.raises(ValueError, match="ldn"):
        stress.ldn_after_loss(wave, 0.0, 1e-9)


def test_window_outside_the_run_fails(tmp_path):
    with pytest.raises(ValueError, match="window"):
        stress.pair_peaks(wave_of(), devices_of(tmp_path), 0, 4e-9)


def test_node_without_a_waveform_fails(tmp_path):
    wave = wave_of()
    del wave["xdut.n"]
    with pytest.raises(ValueError, match="xdut.n"):
        stress.pair_peaks(wave, devices_of(tmp_path))


def test_cell_table_keeps_the_largest_of_each_device():
    rows = [
        {"window": "boost_4", "cell": "s", "leaf": "xm3", "volts": "2.9", "pair": "d-s"},
        {"window": "fall_16", "cell": "s", "leaf": "xm3", "volts": "3.1", "pair": "d-b"},
        {"window": "supply_loss", "cell": "s", "leaf": "xm3", "volts": "6.0", "pair": "d-g"},
        {"window": "boost_8", "cell": "s", "leaf": "xm1", "volts": "2.0", "pair": "d-g"},
    ]
    table = stress.cell_table(rows)
    assert table[("s", "xm3")]["pulse"]["volts"] == "3.1"
    assert table[("s", "xm3")]["loss"]["volts"] == "6.0"
    assert "loss" not in table[("s", "xm1")]


# ------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------
HAND_DECK = """\
hand reading
.include "tiny.spice"
.subckt sg13_hv_nmos d g s b
r1 d s 1k
r2 g b 1meg
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b
r1 d s 1k
r2 g b 1meg
.ends sg13_hv_pmos
va a 0 pwl(0 0 1n 2.1 2n 0)
vb b 0 pwl(0 0 1n -1.2 2n 0)
vc c 0 0.3
xdut a b c tiny
{saves}
.tran 10p 3n
.end
"""


def hand_raw(tmp_path):
    devices = devices_of(tmp_path)
    saves = ".save " + " ".join(f"v({node})" for node in stress.device_nodes(devices))
    return devices, ngspice_case(tmp_path, HAND_DECK.format(saves=saves))


def test_figure_matches_a_hand_reading(tmp_path):
    devices, raw = hand_raw(tmp_path)
    peaks, when = stress.pair_peaks(stress.read_raw(raw), devices)
    # xa: d = a and g = b are 2.1 V and -1.2 V apart at 1 ns
    xa = stress.PAIRS.index("d-g")
    assert peaks[0, xa] == pytest.approx(3.3, abs=1e-6)
    assert when[0, xa] == pytest.approx(1e-9, abs=1e-12)
    # xm2 (m=2) puts 500 ohm under the 1k of xa, so its drain n is a / 3 and d-b 1.4 V
    assert peaks[1, stress.PAIRS.index("d-b")] == pytest.approx(1.4, abs=1e-6)
    peak = stress.worst(peaks, when, devices)
    assert (peak.device, peak.pair) == ("xdut.xp.xa", "d-g")


def test_truncated_waveform_fails(tmp_path):
    _, raw = hand_raw(tmp_path)
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) - 200])
    with pytest.raises(ValueError, match="unreadable"):
        stress.read_raw(raw)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="no waveform"):
        stress.read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Points: 5\n" + bytes(range(256)))
    with pytest.raises(ValueError):
        stress.read_raw(garbled)


def test_failed_simulation_fails(tmp_path):
    deck = HAND_DECK.format(saves="").replace("xdut a b c tiny", "xdut a b c absent")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice_case(tmp_path, deck)


def test_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "taivo.sim.stress"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)
