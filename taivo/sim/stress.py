# ------------------------------------------------------------------
# stress.py   largest terminal-pair voltage of every hv device
# ------------------------------------------------------------------
import argparse
import csv
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from taivo.sim import measure, wells

ROOT        = Path(__file__).resolve().parents[2]
PULSE_BENCH = ROOT / "benches" / "pulse.sp"

TOP       = "vcsel_driver"
INSTANCE  = "xdut"
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND    = ("0", "gnd")
TERMINALS = "dgsb"
PAIRS     = ("d-g", "d-s", "g-s", "d-b", "s-b", "g-b")

ENABLE    = "go"
RAIL      = "vdd"
T_STEP    = "5p"
ONE_FIRED = 4
CHUNK     = 256

# the pulse bench's load on LDN: the VCSEL, its bond wire and the pad
LOAD = [
    ".model vcsel_m vcsel vknee={vcsel_vknee} rs={vcsel_rs} cj={vcsel_cj}",
    "vanode  anode    0        {vdd}",
    "nlaser  anode    cathode  vcsel_m",
    "vwire   cathode  wire     0",
    "rwire   wire     bond     {rw}",
    "lwire   bond     ldn      {lw}",
    "cpad    ldn      0        {cpad}",
]

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|too (few|many) parameters|undefined parameter",
                    re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:  str
    model: str
    nodes: tuple
    cell:  str
    leaf:  str


def logical_lines(path, seen=()):
    """Lines of a SPICE file in lower case, with continuations joined and includes read in."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path}: includes itself")
    return logical_text(path.read_text(errors="replace"), path, seen)


def logical_text(text, path=Path("netlist"), seen=()):
    """Lines of SPICE text as logical_lines reads them; includes are found beside path."""
    lines = []
    for raw in text.splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:].strip()
            continue
        if re.match(r"\.include\s", text):
            lines += logical_lines(path.parent / raw.split(None, 1)[1].strip().strip("\"'"),
                                   seen + (path,))
            continue
        lines.append(text)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def instance(line):
    """Name, nets and cell of an X line; None for any other line."""
    words = line.split()
    if not words[0].startswith("x"):
        return None
    end = next((index for index, word in enumerate(words) if "=" in word or word == "params:"),
               len(words))
    if end < 3:
        raise ValueError(f"no nets and cell in: {line[:80]}")
    return words[0], words[1:end - 1], words[end - 1]


def slices(body):
    """Instance names of the unit-cell slices among the lines of a cell body."""
    found = [instance(line) for line in body]
    return [item[0] for item in found if item is not None and item[2] == wells.SLICE]


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt; hv device lines outside one raise."""
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = words[1]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
        elif any(word in HV_MODELS for word in words):
            raise ValueError(f"hv device outside any subcircuit: {line[:80]}")
    return cells


def child_ports(cells, cell, name, terminals, child, stack):
    """The ports of a subcircuit instance's cell, once its nets and nesting are checked."""
    if child in stack:
        raise ValueError(f"{child} instantiates itself")
    ports = cells[child][0]
    if len(ports) != len(terminals):
        raise ValueError(f"{cell}: {name} has {len(terminals)} nets, "
                         f"{child} has {len(ports)} ports")
    return ports


def hv_devices(lines, nets, top=TOP, prefix=INSTANCE):
    """Every sg13_hv_nmos and sg13_hv_pmos under top, with ngspice's flattened node names.

    nets maps each port of top to its net in the deck. An hv device line that is not an
    X instance with four nets raises ValueError, so that no device is left out unseen.
    """
    cells = subcircuits(lines)
    if top not in cells:
        raise ValueError(f"no .subckt {top} in the netlist")
    devices = []

    def visit(cell, path, mapping, stack):
        def node(net):
            if net in GROUND:
                return "0"
            return mapping.get(net, f"{path}.{net}")

        for line in cells[cell][1]:
            found = instance(line)
            if found is None or found[2] not in HV_MODELS:
                if any(word in HV_MODELS for word in line.split()):
                    raise ValueError(f"{cell}: hv device line not read: {line[:80]}")
            if found is None:
                continue
            name, terminals, child = found
            if child in HV_MODELS:
                if len(terminals) != 4:
                    raise ValueError(f"{cell}: {name} has {len(terminals)} nets, not d g s b")
                devices.append(Device(f"{path}.{name}", child, tuple(map(node, terminals)),
                                      cell, name))
            elif child in cells:
                ports = child_ports(cells, cell, name, terminals, child, stack)
                visit(child, f"{path}.{name}", dict(zip(ports, map(node, terminals))),
                      stack + (child,))

    ports = cells[top][0]
    absent = [port for port in ports if port not in nets]
    if absent:
        raise ValueError(f"no bench net for the ports {', '.join(absent)} of {top}")
    visit(top, prefix, {port: nets[port] for port in ports}, (top,))
    if not devices:
        raise ValueError(f"no sg13_hv_nmos or sg13_hv_pmos under {top}")
    return devices


def device_nodes(devices):
    return sorted({node for device in devices for node in device.nodes} - {"0"})


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary raw file, node voltages keyed by the bare node name.

    Raises ValueError for a missing or unreadable file, fewer than two points, NaN or
    infinity, or a time that runs backwards.
    """
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no waveform")
    try:
        raw   = RawRead(path, traces_to_read="*", verbose=False)
        names = raw.get_trace_names()
        wave  = {}
        for name in names:
            key = name.lower()
            match = re.fullmatch(r"v\((.+)\)", key)
            wave[match.group(1) if match else key] = np.real(raw.get_trace(name).get_wave(0))
    except Exception as error:
        raise ValueError(f"{path}: unreadable raw file ({error})") from None

    if "time" not in wave or wave["time"].size < 2:
        raise ValueError(f"{path}: no transient of two or more points")
    for name, values in wave.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: NaN or infinite samples in {name}")
    if np.any(np.diff(wave["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return wave


# ------------------------------------------------------------------
# Pair voltages
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Peak:
    volts:  float
    device: str
    pair:   str
    time:   float


def pair_peaks(wave, devices, start=None, stop=None):
    """Largest |V(a) - V(b)| of each terminal pair of each device within [start, stop].

    Returns the peaks and their times, each of shape (devices, 6) in the order of PAIRS.
    The waveform is linear between samples, so the samples and the interpolated window
    ends hold the extremes.
    """
    t     = wave["time"]
    start = t[0] if start is None else start
    stop  = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside "
                         f"{t[0]:.4g} to {t[-1]:.4g} s")

    nodes   = device_nodes(devices)
    missing = [node for node in nodes if node not in wave]
    if missing:
        raise ValueError(f"no waveform for {len(missing)} nodes, e.g. {', '.join(missing[:3])}")

    # window samples with interpolated ends, ground as the last column
    inside  = (t > start) & (t < stop)
    times   = np.concatenate(([start], t[inside], [stop]))
    columns = [np.concatenate(([np.interp(start, t, wave[node])], wave[node][inside],
                               [np.interp(stop, t, wave[node])])) for node in nodes]
    columns.append(np.zeros_like(times))
    volts   = np.column_stack(columns)
    index   = {node: number for number, node in enumerate(nodes)}
    index["0"] = len(nodes)

    first  = np.array([[index[device.nodes[TERMINALS.index(pair[0])]] for pair in PAIRS]
                       for device in devices])
    second = np.array([[index[device.nodes[TERMINALS.index(pair[2])]] for pair in PAIRS]
                       for device in devices])
    peaks  = np.empty(first.shape)
    when   = np.empty(first.shape)
    for row in range(0, len(devices), CHUNK):
        a, b = first[row:row + CHUNK].ravel(), second[row:row + CHUNK].ravel()
        span = np.abs(volts[:, a] - volts[:, b])
        top  = np.argmax(span, axis=0)
        shape = first[row:row + CHUNK].shape
        peaks[row:row + CHUNK] = span[top, np.arange(a.size)].reshape(shape)
        when[row:row + CHUNK]  = times[top].reshape(shape)
    return peaks, when


def worst(peaks, when, devices):
    """The device and pair with the largest peak; the first one listed wins a tie."""
    row, column = np.unravel_index(np.argmax(peaks), peaks.shape)
    return Peak(float(peaks[row, column]), devices[row].name, PAIRS[column],
                float(when[row, column]))


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    name:        str
    code:        int
    fired:       int
    supply_loss: bool = False


def firing_map(path=PULSE_BENCH):
    """Fired cells at codes 4, 8, 12 and 16: the pulse bench's n_b, and one cell at code 4.

    Code 4 fires a single cell on purpose, because its M3 then meets the whole LDN
    capacitance at the boost start, which is the largest V(LDN) - V(B).
    """
    fired = {ONE_FIRED: 1}
    fired.update(fired_cells(Path(path).read_text(), (8, 12, 16), path))
    return fired


def fired_cells(text, codes, where=PULSE_BENCH):
    """The pulse bench's n_b of each code, from its .param nb_CODE lines."""
    fired = {}
    for code in codes:
        match = re.search(rf"^\.param\s+nb_{code}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{where}: no .param nb_{code}")
        fired[code] = int(match.group(1))
    return fired


def cases(path=PULSE_BENCH):
    fired = firing_map(path)
    found = [Case(f"code_{code}", code, fired[code]) for code in sorted(fired)]
    return found + [Case("supply_loss", 16, fired[16], supply_loss=True)]


def windows(case, wave):
    """Named time windows of a case: the boost start and drive, then the falling edge.

    The falling edge opens as EN leaves its high level, so that the coupling of its
    edge counts there. The supply-loss window opens as VDD leaves its level, since the
    boost start of the same pulse is the code-16 case.
    """
    t = wave["time"]
    if case.supply_loss:
        rail  = wave[RAIL]
        drops = measure.crossings(t, rail, 0.99 * rail[0], rising=False)
        if drops.size == 0:
            raise ValueError(f"{case.name}: VDD never falls")
        return [("supply_loss", float(drops[0]), t[-1])]
    rise, _ = measure.enable_edges(t, wave[ENABLE])
    falls = measure.crossings(t, wave[ENABLE], 0.99, rising=False)
    falls = falls[falls > rise]
    if falls.size == 0:
        raise ValueError(f"{case.name}: the enable never falls")
    fall = float(falls[0])
    return [(f"boost_{case.code}", t[0], fall), (f"fall_{case.code}", fall, t[-1])]


def ldn_after_loss(wave, start, stop):
    """Highest LDN in the supply-loss window, which the clamp must hold."""
    if "ldn" not in wave:
        raise ValueError("no waveform for ldn")
    return measure.window_max(wave["time"], wave["ldn"], start, stop)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def bench_nets(ports):
    """Deck net of each driver port. VDDB is the VDD rail off the block, so both share one net."""
    nets = {}
    for port in ports:
        match = re.fullmatch(r"(sel|bst)\[(\d+)\]", port)
        if match:
            nets[port] = f"{match.group(1)}{match.group(2)}"
        elif port in ("vdd", "vddb"):
            nets[port] = "vdd"
        elif port == "vss":
            nets[port] = "0"
        elif port in ("ldn", "en", "iref", "ibias"):
            nets[port] = port
        else:
            raise ValueError(f"{TOP} has a port {port} that the bench does not drive")
    return nets


def driver(netlist):
    """Ports, hv devices and slice instances of the driver in a netlist."""
    lines = logical_lines(netlist)
    cells = subcircuits(lines)
    if TOP not in cells:
        raise ValueError(f"{netlist}: no .subckt {TOP}")
    ports, body = cells[TOP]
    return ports, hv_devices(lines, bench_nets(ports)), slices(body)


def deck(case, header, netlist, ports, nodes, slices):
    """ngspice deck of one case, one pulse of the locked load at 5 ps steps."""
    nets  = bench_nets(ports)
    cells = sum(1 for port in ports if port.startswith("sel["))
    lines = [
        f"stress {case.name}, code {case.code}, {case.fired} fired",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* load",
        *LOAD,
        "",
        "* rail, which falls 1 ns before EN does in the supply-loss case",
        ".param t_on   = 0.5n",
        ".param t_stop = {t_on + t_period}",
        f".param t_loss = {'{t_on + t_width - 1n}' if case.supply_loss else '1'}",
        "vvdd    vdd      0        pwl(0 {vdd} {t_loss} {vdd} {t_loss + 100p} 0)",
        "",
        "* inputs and references follow the rail, as their drivers sit on it",
        "vgo     go       0        pulse(0 1 {t_on} {t_edge} {t_edge} {t_width - t_edge} 1)",
        "ben     en       0        v = v(go) * v(vdd)",
        "biref   vdd      iref     i = {i_unit / 8} * v(vdd) / {vdd}",
        "bibias  vdd      ibias    i = {i_bias / 13} * v(vdd) / {vdd}",
    ]
    for index in range(cells):
        for kind, enabled in (("sel", case.code > index), ("bst", case.fired > index)):
            lines.append(f"{'b' + kind + str(index):<8}{kind + str(index):<9}0        "
                         f"v = {int(enabled)} * v(vdd)")
    lines += ["", f"{INSTANCE} " + " ".join(nets[port] for port in ports) + f" {TOP}", ""]

    # isolbox junctions of the slice wells
    lines += ["* well junctions", *wells.lines(slices, INSTANCE, RAIL, "0"), ""]

    saved = [f"v({ENABLE})", f"v({RAIL})", "v(ldn)", "i(vwire)"] + [f"v({node})" for node in nodes]
    saved = list(dict.fromkeys(saved))
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    lines += ["", f".tran {T_STEP} {{t_stop}} 0 {T_STEP}", ".end", ""]
    return "\n".join(lines)


def simulate(folder, case, text):
    """Run one case in folder and return its raw file; a failed run raises RuntimeError."""
    folder = Path(folder)
    source, raw, log = (folder / f"stress_{case.name}{suffix}"
                        for suffix in (".sp", ".raw", ".log"))
    raw.unlink(missing_ok=True)
    source.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "-r", raw.name, source.name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    found = ERRORS.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed in {case.name}: {reason}; see {log}")
    return raw


# ------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------
def device_rows(window, peaks, when, devices):
    rows = []
    for number, device in enumerate(devices):
        column = int(np.argmax(peaks[number]))
        rows.append({"window": window, "device": device.name, "cell": device.cell,
                     "leaf": device.leaf, "pair": PAIRS[column],
                     "volts": f"{peaks[number, column]:.4f}",
                     "time_ns": f"{1e9 * when[number, column]:.4f}"})
    return rows


def cell_table(rows):
    """Largest pair voltage of each device name in each cell, over normal pulses and supply loss."""
    table = {}
    for row in rows:
        key  = (row["cell"], row["leaf"])
        part = "loss" if row["window"] == "supply_loss" else "pulse"
        entry = table.setdefault(key, {})
        if part not in entry or float(row["volts"]) > float(entry[part]["volts"]):
            entry[part] = row
    return table


def print_table(folders):
    rows = []
    for folder in folders:
        with open(Path(folder) / "stress_devices.csv", newline="") as handle:
            rows += list(csv.DictReader(handle))
    for (cell, leaf), entry in sorted(cell_table(rows).items()):
        pulse, loss = entry.get("pulse"), entry.get("loss")
        print(f"{cell:14} {leaf:8} "
              f"{pulse['volts'] if pulse else '-':>8} {pulse['pair'] if pulse else '':4} "
              f"{pulse['window'] if pulse else '':10} "
              f"{loss['volts'] if loss else '-':>8} {loss['pair'] if loss else ''}")


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def run(folder, netlist, header):
    """Every case of the bench; returns the figures and prints where each peak sits."""
    ports, devices, slices = driver(netlist)
    nodes = device_nodes(devices)
    print(f"{len(devices)} hv devices on {len(nodes)} nodes")

    figures, rows, overall = {}, [], None
    for case in cases():
        started = time.monotonic()
        raw     = simulate(folder, case, deck(case, header, netlist, ports, nodes, slices))
        wave    = read_raw(raw)
        for name, start, stop in windows(case, wave):
            peaks, when = pair_peaks(wave, devices, start, stop)
            peak = worst(peaks, when, devices)
            figures[f"vpair_max_v_{name}"] = peak.volts
            rows += device_rows(name, peaks, when, devices)
            print(f"{name:12} {peak.volts:.4f} V  {peak.device} {peak.pair} "
                  f"at {1e9 * peak.time:.3f} ns")
            if overall is None or peak.volts > overall[1].volts:
                overall = (name, peak)
            if case.supply_loss:
                figures["ldn_max_v_supply_loss"] = ldn_after_loss(wave, start, stop)
        print(f"{case.name:12} {wave['time'].size} points, {time.monotonic() - started:.1f} s")

    with open(Path(folder) / "stress_devices.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    name, peak = overall
    print(f"largest      {peak.volts:.4f} V  {peak.device} {peak.pair} in {name}")
    return {"vpair_max_v": peak.volts} | figures


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taivo.sim.stress")
    parser.add_argument("--table", nargs="+", metavar="FOLDER",
                        help="print the largest pair voltage of each cell device from earlier runs")
    arguments = parser.parse_args(argv)
    if arguments.table:
        print_table(arguments.table)
        return

    folder, netlist, header = (os.environ.get(f"SIGNOFF_{name}")
                               for name in ("DIR", "NETLIST", "HEADER"))
    if not folder or not netlist or not header:
        sys.exit("stress: SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set")
    try:
        figures = run(folder, netlist, header)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"stress: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
