# ------------------------------------------------------------------
# test_stress.py   terminal-pair voltages of the hv devices
# ------------------------------------------------------------------
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from taivo.sim import measure, stress

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "stress"
DRIVER = ROOT / "cells" / "vcsel_driver.spice"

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


def write_raw(path, times, **nodes):
    """A binary raw file as ngspice 45 writes it, of time and the node voltages."""
    names = ["time"] + [f"v({node})" for node in nodes]
    header = ["Title: stand-in", "Command: ngspice-45", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(times)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([times, *nodes.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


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


def test_include_path_with_a_space_is_read_whole(tmp_path):
    folder = tmp_path / "stand in"
    folder.mkdir()
    (folder / "inner.spice").write_text(NETLIST)
    top = tmp_path / "top.spice"
    top.write_text('* top\n.include "stand in/inner.spice"\n')
    devices = stress.hv_devices(stress.logical_lines(top), PORTS, top="tiny")
    assert [device.name for device in devices] == ["xdut.xp.xa", "xdut.xm2"]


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


TABLE_ROWS = [
    {"window": "boost_4", "cell": "s", "leaf": "xm3", "volts": "2.9", "pair": "d-s"},
    {"window": "fall_16", "cell": "s", "leaf": "xm3", "volts": "3.1", "pair": "d-b"},
    {"window": "supply_loss", "cell": "s", "leaf": "xm3", "volts": "10.2", "pair": "d-g"},
    {"window": "supply_loss", "cell": "s", "leaf": "xm3", "volts": "9.8", "pair": "g-s"},
    {"window": "boost_8", "cell": "s", "leaf": "xm1", "volts": "2.0", "pair": "d-g"},
]


@pytest.mark.parametrize("rows", [TABLE_ROWS, TABLE_ROWS[::-1]], ids=["listed", "reversed"])
def test_cell_table_keeps_the_largest_of_each_device(rows):
    # 10.2 against 9.8 also fails a comparison of the text
    table = stress.cell_table(rows)
    assert table[("s", "xm3")]["pulse"]["volts"] == "3.1"
    assert table[("s", "xm3")]["loss"]["volts"] == "10.2"
    assert table[("s", "xm1")]["pulse"]["volts"] == "2.0"
    assert "loss" not in table[("s", "xm1")]


def test_cell_table_with_a_garbled_voltage_fails():
    rows = TABLE_ROWS[:1] + [dict(TABLE_ROWS[1], volts="n/a")]
    with pytest.raises(ValueError):
        stress.cell_table(rows)


def test_table_of_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(OSError):
        stress.print_table([tmp_path])
    result = subprocess.run([sys.executable, "-m", "taivo.sim.stress", "--table", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def driver_deck(case, netlist=DRIVER, header="header.spice"):
    ports, devices, slices = stress.driver(netlist)
    return stress.deck(case, header, netlist, ports, stress.device_nodes(devices), slices)


def pulse_load():
    """Element and model lines of the Load section of benches/pulse.sp, spaces collapsed."""
    text = (ROOT / "benches" / "pulse.sp").read_text()
    section = re.search(r"^\* Load\s*\n\* -+\s*\n(.*?)^\* -+", text, re.MULTILINE | re.DOTALL)
    assert section, "benches/pulse.sp has no Load section"
    return [" ".join(line.split()) for line in section.group(1).splitlines()
            if line.strip() and not line.startswith("*")]


def test_load_is_the_pulse_bench_load():
    load = pulse_load()
    assert len(load) == 7
    assert [" ".join(line.split()) for line in stress.LOAD] == load

    # the deck holds it once, and no other line reaches LDN or the load parameters
    lines = driver_deck(stress.cases()[-1]).splitlines()
    start = lines.index("* load") + 1
    stop = lines.index("", start)
    assert [" ".join(line.split()) for line in lines[start:stop]] == load
    for line in lines[:start] + lines[stop:]:
        assert not re.search(r"\{(cpad|lw|rw|vcsel_\w+)\}|vcsel_m", line), line
        if not line.startswith((".", "*", stress.INSTANCE + " ")):
            assert "ldn" not in line.split(), line


def test_enables_follow_the_code_and_the_firing_map():
    found = stress.cases()
    assert any(case.code != case.fired for case in found)
    for case in found:
        text = driver_deck(case)
        levels = {(kind, int(index)): int(level) for kind, index, level in re.findall(
            r"^b(sel|bst)(\d+)\s+\1\2\s+0\s+v = (\d) \* v\(vdd\)$", text, re.MULTILINE)}
        assert len(levels) == 32, case.name
        for index in range(16):
            assert levels["sel", index] == (index < case.code), (case.name, index)
            assert levels["bst", index] == (index < case.fired), (case.name, index)


def test_deck_puts_the_wells_on_every_slice():
    numbers = re.findall(r"^XU(\d+)\s.*\svcsel_slice\s*$", DRIVER.read_text(),
                         re.MULTILINE | re.IGNORECASE)
    assert len(numbers) == 16
    nodes = [f"xdut.xu{number}.{well}" for number in numbers for well in ("w1", "w3", "w4")]
    _, devices, _ = stress.driver(DRIVER)
    for case in stress.cases():
        lines = driver_deck(case).splitlines()
        placed = [line for line in lines if line.startswith("xwells_")]
        assert sorted(placed) == sorted(
            f"xwells_xu{number} xdut.xu{number}.w1 xdut.xu{number}.w3 xdut.xu{number}.w4 "
            "vdd 0 vcsel_unit_wells" for number in numbers)
        nodeset = [line for line in lines if line.startswith(".nodeset")]
        assert len(nodeset) == 1
        assert sorted(nodeset[0].split()[1:]) == sorted(f"v({node})=0" for node in nodes)

        # every well is a device body, so the pair peaks save it already
        saved = {word for line in lines if line.startswith(".save") for word in line.split()[1:]}
        assert {f"v({node})" for node in stress.device_nodes(devices)} <= saved
        assert {f"v({node})" for node in nodes} <= saved


def test_deck_without_slices_fails(tmp_path):
    netlist = tmp_path / "driver.spice"
    netlist.write_text(re.sub(r"^XU\d+ .*\n", "", (CASES / "driver.spice").read_text(),
                              flags=re.MULTILINE))
    ports, devices, slices = stress.driver(netlist)
    assert slices == [] and devices
    with pytest.raises(ValueError, match="slice"):
        stress.deck(stress.cases()[0], "header.spice", netlist, ports,
                    stress.device_nodes(devices), slices)


def test_netlist_without_the_driver_fails(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(NETLIST)
    with pytest.raises(ValueError, match="no .subckt vcsel_driver"):
        stress.driver(path)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def made_up_wave(devices, ldn_peaks, supply_loss=False):
    """Waves of 0 to 6.4 ns with EN high from 0.5 to 3.5 ns and V(LDN) peaks at 2 and 5 ns.

    VDD falls from 2.5 to 2.6 ns in the supply-loss case. Every other node stays at 0 V.
    """
    t = np.arange(65) * 1e-10
    wave = {node: np.zeros_like(t) for node in stress.device_nodes(devices)}
    wave["time"] = t
    wave["go"] = ((t > 0.45e-9) & (t < 3.55e-9)).astype(float)
    wave["vdd"] = np.where((t > 2.55e-9) & supply_loss, 0.0, 3.3)
    for at, volts in zip((20, 50), ldn_peaks):
        wave["ldn"][at] = volts
    return wave


@pytest.mark.parametrize("boost, fall, loss", list(itertools.permutations((4.0, 5.0, 6.0))))
def test_run_reports_the_largest_window(tmp_path, monkeypatch, capsys, boost, fall, loss):
    _, devices, _ = stress.driver(CASES / "driver.spice")
    waves = {"code_4": made_up_wave(devices, (boost, fall)),
             "supply_loss": made_up_wave(devices, (0.0, loss), supply_loss=True)}
    monkeypatch.setattr(stress, "cases", lambda: [stress.Case("code_4", 4, 1),
                                                  stress.Case("supply_loss", 16, 16, True)])
    monkeypatch.setattr(stress, "simulate", lambda folder, case, text: Path(folder) / case.name)
    monkeypatch.setattr(stress, "read_raw", lambda raw: waves[Path(raw).name])

    figures = stress.run(tmp_path, CASES / "driver.spice", "header.spice")
    windows = {"boost_4": boost, "fall_4": fall, "supply_loss": loss}
    for name, volts in windows.items():
        assert figures[f"vpair_max_v_{name}"] == pytest.approx(volts)
    assert figures["vpair_max_v"] == pytest.approx(6.0)
    assert figures["ldn_max_v_supply_loss"] == pytest.approx(loss)
    largest = max(windows, key=windows.get)
    assert re.search(rf"^largest\s+6\.0000 V .* in {largest}$", capsys.readouterr().out,
                     re.MULTILINE)
    assert (tmp_path / "stress_devices.csv").is_file()


# ------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------
def test_repeated_time_point_is_read(tmp_path):
    # ngspice can write two points at one breakpoint time
    times = [0.0, 1e-9, 1e-9, 2e-9]
    wave = stress.read_raw(write_raw(tmp_path / "repeated.raw", times,
                                     a=[0.0, 1.0, 2.5, 2.5], ldn=[0.0, -1.0, -1.0, 0.5]))
    assert list(wave["time"]) == times
    assert list(wave["a"]) == [0.0, 1.0, 2.5, 2.5]
    assert list(wave["ldn"]) == [0.0, -1.0, -1.0, 0.5]


def test_time_one_step_backwards_fails(tmp_path):
    # the third point lies one double below the second
    times = [0.0, 1e-9, float(np.nextafter(1e-9, 0.0)), 2e-9]
    raw = write_raw(tmp_path / "backwards.raw", times, a=[0.0, 1.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="backwards"):
        stress.read_raw(raw)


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


def stand_in_header(folder):
    """Header of the stand-in devices and wells, with the VCSEL model that make builds."""
    osdi = ROOT / "build" / "models" / "vcsel.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing, make builds it")
    header = folder / "header.spice"
    header.write_text(f".control\npre_osdi {osdi}\n.endc\n"
                      f'.include "{CASES / "header.spice"}"\n')
    return header


def test_supply_falls_during_the_pulse_1ns_before_en(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = stand_in_header(tmp_path)
    ports, devices, slices = stress.driver(CASES / "driver.spice")
    nodes = stress.device_nodes(devices)
    waves = {}
    for case in (stress.Case("code_16", 16, 16), stress.Case("supply_loss", 16, 16, True)):
        text = stress.deck(case, header, CASES / "driver.spice", ports, nodes, slices)
        waves[case.name] = stress.read_raw(stress.simulate(tmp_path, case, text))

    assert waves["code_16"]["vdd"].min() == pytest.approx(3.3, abs=1e-6)
    wave = waves["supply_loss"]
    t, vdd, go = wave["time"], wave["vdd"], wave["go"]
    rise = measure.crossings(t, go, 0.5)[0]
    fall = measure.crossings(t, go, 0.99, rising=False)[0]
    drop = measure.crossings(t, vdd, 0.99 * 3.3, rising=False)[0]
    gone = measure.crossings(t, vdd, 0.01 * 3.3, rising=False)[0]
    assert rise < drop < fall
    assert fall - drop == pytest.approx(1e-9, abs=5e-12)
    assert gone - drop == pytest.approx(98e-12, abs=5e-12)
    assert np.abs(vdd[t > drop + 100e-12]).max() < 1e-6

    wells = {f"xdut.{name}.{well}" for name in slices for well in ("w1", "w3", "w4")}
    assert len(wells) == 6 and wells <= set(wave)


def test_run_on_stand_in_devices(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    figures = stress.run(tmp_path, CASES / "driver.spice", stand_in_header(tmp_path))
    windows = [f"{edge}_{code}" for code in (4, 8, 12, 16) for edge in ("boost", "fall")]
    names = [f"vpair_max_v_{name}" for name in windows + ["supply_loss"]]
    assert sorted(figures) == sorted(["vpair_max_v", "ldn_max_v_supply_loss"] + names)
    assert figures["vpair_max_v"] == max(figures[name] for name in names)
    with open(tmp_path / "stress_devices.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 9 * 12
