# ------------------------------------------------------------------
# leakage.py   charge lost through off devices during the boost
# ------------------------------------------------------------------
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from taivo.layout import pdk
from taivo.sim import measure, stress, wells

ROOT   = Path(__file__).resolve().parents[2]
PULSE  = ROOT / "benches" / "pulse.sp"

TOP    = "vcsel_driver"
PORT   = "ldn"
BOOST  = "xm3"
PROBE  = "vlk_"
CODES  = (8, 12, 16)
LEVELS = ("own", "vdd")
TABLE  = "leakage_probes.csv"

SETTINGS  = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")

# the bias cell's gate, and H and D1N to trace its turn-off
BIAS_GATE = "v(xdut.xbias.g1)"
EDGE_SAVE = ("v(ldn)", BIAS_GATE, "v(xdut.h)", "v(xdut.xbias.d1n)")

# the first cell fires at every code, so its boost capacitor is saved
CELL      = "xu0"
SLICE     = "vcsel_slice"
PLATES    = ("a", "b")

T_ON   = 0.5e-9
T_RUN  = 2.5e-9
T_TAIL = 50e-12
T_STEP = 10e-12

# loss paths for the breakdown, by device name in the cell
GROUPS = {
    "m3":       ("xm3",),
    "m1":       ("xm1",),
    "switches": ("xmb1a", "xmb1b", "xmb3a", "xmb3b", "xmwa", "xmwb"),
}


# ------------------------------------------------------------------
# Netlist and its probes
# ------------------------------------------------------------------
def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every .subckt, by lower-case name, as the stress bench reads them."""
    cells = stress.subcircuits(stress.logical_text(text))
    return {name: {"ports": ports, "body": body} for name, (ports, body) in cells.items()}


def instance_nodes(line):
    """Nodes and model of an X or M line: the words before the first parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise ValueError(f"no nodes and model in: {line[:60]}")
    return [word.lower() for word in words[:-1]], words[-1].lower()


def probe_points(cells, top=TOP, port=PORT):
    """The devices on the top cell's LDN, as (cell, device, node index), found by walking down.

    A subcircuit that holds such devices must reach LDN through the same port in
    every instance, because its probes go into the one definition.
    """
    if top not in cells:
        raise ValueError(f"the netlist has no subcircuit {top}")
    points, reached = [], {}

    def walk(cell, net):
        if cell in reached:
            if reached[cell] != net:
                raise ValueError(f"{cell} meets LDN on {net} and on {reached[cell]}")
            return
        reached[cell] = net
        for line in cells[cell]["body"]:
            if line[0].lower() not in "xm":
                if net in line.lower().split()[1:3]:
                    raise ValueError(f"{cell}: {line.split()[0]} on LDN is not a transistor or cell")
                continue
            nodes, model = instance_nodes(line)
            for index, node in enumerate(nodes):
                if node != net:
                    continue
                if model in cells:
                    walk(model, cells[model]["ports"][index])
                else:
                    points.append((cell, line.split()[0].lower(), index))

    walk(top, cells[top]["ports"][cells[top]["ports"].index(port)])
    return points


def probed_netlist(text, points):
    """The netlist with a 0 V source between LDN and each device terminal on it.

    Source vlk_<device> in its cell carries the current from LDN into the device.
    """
    out, cell = [], None
    chosen = {(c, d): i for c, d, i in points}
    if len(chosen) != len(points):
        raise ValueError("a device has two terminals on LDN")
    for line in joined_lines(text):
        words = line.split()
        head  = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        index = chosen.get((cell, head))
        if index is None:
            out.append(line)
            continue
        net   = words[1 + index]
        inner = f"{net}__{head}"
        out.append(" ".join(words[:1 + index] + [inner] + words[2 + index:]))
        out.append(f"{PROBE}{head} {net} {inner} 0")
    return "\n".join(out) + "\n"


def probe_vector(instance, device):
    """Current vector of a probe; instance "" is a device of the top cell itself."""
    path = f"xdut.{instance}" if instance else "xdut"
    return f"i(v.{path}.{PROBE}{device})"


def probe_list(points, instances, top=TOP):
    """(instance, device) of every probe: each cell instance's devices and the top cell's own."""
    probes = [(inst, dev) for inst, model, _ in instances for cell, dev, _ in points if cell == model]
    return probes + [("", dev) for cell, dev, _ in points if cell == top]


def cell_instances(cells, top=TOP):
    """Instance path, cell and BST index of every cell instance of the top cell."""
    ports, found = cells[top]["ports"], []
    for line in cells[top]["body"]:
        if line[0].lower() != "x":
            continue
        nodes, model = instance_nodes(line)
        if model not in cells:
            continue
        inner = dict(zip(cells[model]["ports"], nodes))
        match = re.fullmatch(r"bst\[(\d+)\]", inner.get("bst", ""))
        if match is None or inner["bst"] not in ports:
            raise ValueError(f"{line.split()[0]}: no BST pin of the driver")
        found.append((line.split()[0].lower(), model, int(match.group(1))))
    return found


# ------------------------------------------------------------------
# Charge arithmetic
# ------------------------------------------------------------------
def below_window(t, ldn, start=0.0):
    """First span after start during which LDN is below VSS, as (down, up) crossings."""
    downs = measure.crossings(t, ldn, 0.0, rising=False)
    downs = downs[downs >= start]
    if downs.size == 0:
        raise ValueError("LDN never goes below VSS")
    ups = measure.crossings(t, ldn, 0.0)
    ups = ups[ups > downs[0]]
    if ups.size == 0:
        raise ValueError("LDN does not come back above VSS")
    return float(downs[0]), float(ups[0])


def resampled(t, v, stop, step=T_STEP):
    """v on a uniform grid up to stop, with its lowest sample kept, for a PWL source.

    The raw samples hold the solver's first steps of a few fs, and PWL corners
    that close together stop the transient at its first time point.
    """
    t, v  = np.asarray(t, float), np.asarray(v, float)
    grid  = np.arange(0.0, stop + step / 2, step)
    low   = int(np.argmin(np.where(t <= stop, v, np.inf)))
    grid  = np.union1d(grid[np.abs(grid - t[low]) > step / 4], [t[low]])
    return [(float(a), float(b)) for a, b in zip(grid, np.interp(grid, t, v))]


def charge(t, i, start, stop):
    """Integral of i over [start, stop]."""
    return measure.window_mean(t, i, start, stop) * (stop - start)


@dataclass(frozen=True)
class Split:
    boost:    float
    returned: float
    loss:     float
    source:   float


def split_charges(charges, fired, level, source, boost=BOOST):
    """The probe charges of one run split into boost charge, fired M3 returned, and loss.

    charges maps (instance, device) to the charge from LDN into that terminal, and
    source is the charge that the LDN source delivered. The fired cells' M3 give the
    boost charge at the pulse bench's level and the returned charge at -VDD; every
    other terminal gives the loss, counted from the device into LDN. Raises
    ValueError when boost - returned - loss is not the source's charge.
    """
    if not charges:
        raise ValueError("no probe charges")
    if level not in LEVELS:
        raise ValueError(f"level is one of {', '.join(LEVELS)}, not {level!r}")
    fired_q = sum(q for (inst, dev), q in charges.items() if inst in fired and dev == boost)
    other_q = sum(q for (inst, dev), q in charges.items() if not (inst in fired and dev == boost))
    if level == "own":
        split = Split(boost=fired_q, returned=0.0, loss=-other_q, source=source)
    else:
        split = Split(boost=0.0, returned=-fired_q, loss=-other_q, source=source)

    held = split.boost - split.returned - split.loss
    if abs(held - source) > 1e-3 * max(abs(held), abs(source)):
        raise ValueError(f"boost {split.boost:.4g} C, returned {split.returned:.4g} C and loss "
                         f"{split.loss:.4g} C leave {held:.4g} C, the source {source:.4g} C")
    return split


def loss_pct(loss_q, boost_q):
    if not boost_q > 0:
        raise ValueError(f"no boost charge ({boost_q:.4g} C) to take the loss against")
    return 100 * loss_q / boost_q


def breakdown(charges, fired, kinds):
    """Loss by path: M3 and M1 of the unit cells, body switches, the bias cell, the rest.

    The devices of the top cell itself (instance "", the clamp) are a path of their own.
    """
    parts = {"m3": 0.0, "m1": 0.0, "switches": 0.0, "bias": 0.0, "gates": 0.0, "top": 0.0}
    for (inst, dev), q in charges.items():
        if inst in fired and dev == BOOST:
            continue
        if inst == "":
            parts["top"] -= q
            continue
        if kinds.get(inst) != "vcsel_slice":
            parts["bias"] -= q
            continue
        group = next((name for name, devices in GROUPS.items() if dev in devices), "gates")
        parts[group] -= q
    return parts


def worst(figures):
    """Largest value and its key; the first key wins a tie."""
    if not figures:
        raise ValueError("no figures")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def run_charges(path, probes):
    """LDN window, the charge drawn through every probe, and that of the LDN source.

    Raises ValueError when the probes do not add up to the source's charge, which
    means a terminal on LDN has no probe.
    """
    wave = measure.read_waveform(path)
    t    = wave["time"]
    if "v(ldn)" not in wave:
        raise ValueError(f"{path}: no column for v(ldn)")
    start, stop = below_window(t, wave["v(ldn)"], T_ON)
    missing = [name for name in (probe_vector(*probe) for probe in probes) if name not in wave]
    if missing or "i(vldn)" not in wave:
        raise ValueError(f"{path}: no column for {(missing or ['i(vldn)'])[0]}")
    charges = {probe: charge(t, wave[probe_vector(*probe)], start, stop) for probe in probes}
    total   = charge(t, wave["i(vldn)"], start, stop)
    listed  = sum(charges.values())
    if abs(total - listed) > 1e-3 * max(abs(total), abs(listed)):
        raise ValueError(f"{path}: the probes hold {listed:.4g} C of the source's {total:.4g} C")
    return (start, stop), charges, total


def figures(folder, runs, instances, probes):
    """Figures of the forced runs, and every probe's charge and the source's by run.

    runs lists (level, code, fired cells), each read from forced_LEVEL_CODE.txt.
    The boost charge of a code is the one at the pulse bench's own level. At -VDD
    the fired M3 return charge into LDN, which is printed apart as m3_fired_vdd_pc.
    """
    folder = Path(folder)
    kinds  = {inst: model for inst, model, _ in instances}
    found, table, boosts, losses = {}, {}, {}, {}
    for level, code, nfired in runs:
        _, charges, source = run_charges(folder / f"forced_{level}_{code}.txt", probes)
        table[(level, code)] = (charges, source)
        on    = {inst for inst, _, index in instances if index < nfired}
        split = split_charges(charges, on, level, source)
        if level == "own":
            boosts[code] = split.boost
            found[f"boost_own_pc_{code}"] = 1e12 * split.boost
        else:
            found[f"m3_fired_vdd_pc_{code}"] = 1e12 * split.returned
        losses[(level, code)] = split.loss
        found[f"loss_{level}_pc_{code}"] = 1e12 * split.loss
        for group, q in breakdown(charges, on, kinds).items():
            found[f"{group}_{level}_pc_{code}"] = 1e12 * q

    missing = sorted({code for _, code in losses} - set(boosts))
    if missing:
        raise ValueError(f"no run at the pulse bench's level for code {missing[0]}")
    ratios = {key: loss_pct(q, boosts[key[1]]) for key, q in losses.items()}
    for (level, code), value in ratios.items():
        found[f"charge_loss_{level}_pct_{code}"] = value
    found["charge_loss_pct"] = worst(ratios)[1]
    return found, table


# ------------------------------------------------------------------
# Boost charge of one cell from its capacitor
# ------------------------------------------------------------------
def plate_vectors(instance=CELL):
    return [f"v(xdut.{instance}.{plate})" for plate in PLATES]


def capacitor_corner(header):
    """Capacitor corner (typ, bcs or wcs) of the cornerCAP section that a header loads."""
    found = re.findall(r"cornercap\.lib\s+cap_(typ|bcs|wcs)(?:_mismatch|_stat)?\s*$",
                       header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the header loads {len(found)} cornerCAP sections, not one")
    return found[0].lower()


def boost_capacitance(cells, cap, cell=SLICE):
    """Cb of the unit cell: its cmim from A to B, at capacitor corner cap."""
    found = []
    for line in cells.get(cell, {}).get("body", []):
        if line[0].lower() != "x":
            continue
        nodes, model = instance_nodes(line)
        if model == "cap_cmim" and nodes == list(PLATES):
            found.append(line)
    if len(found) != 1:
        raise ValueError(f"{cell} has {len(found)} cap_cmim from A to B, not one")
    size = dict(re.findall(r"\b([wl])=([0-9.]+(?:e[-+]?[0-9]+)?)u(?=\s|$)", found[0].lower()))
    if sorted(size) != ["l", "w"] or re.search(r"\bm=", found[0].lower()):
        raise ValueError(f"no w and l in um, or a multiplier, on: {found[0]}")
    return pdk.cmim_corner_capacitance(float(size["w"]), float(size["l"]), cap)


def plate_charge(t, a, b, capacitance, start, stop):
    """Charge that Cb gives up over [start, stop]: Cb times the fall of V(A) - V(B)."""
    _, across = measure.clip(t, np.asarray(a, float) - np.asarray(b, float), start, stop)
    return capacitance * float(across[0] - across[-1])


def cell_charges(path, capacitance, instance=CELL):
    """One fired cell's charge through its M3 and from its Cb over LDN's window below VSS."""
    wave    = measure.read_waveform(path)
    current = probe_vector(instance, BOOST)
    a, b    = plate_vectors(instance)
    for name in ("v(ldn)", current, a, b):
        if name not in wave:
            raise ValueError(f"{path}: no column for {name}")
    t           = wave["time"]
    start, stop = below_window(t, wave["v(ldn)"], T_ON)
    return (charge(t, wave[current], start, stop),
            plate_charge(t, wave[a], wave[b], capacitance, start, stop))


def agree(first, second, tolerance):
    """True when two charges have one sign and differ by at most tolerance of the larger."""
    if not (first * second > 0):
        return False
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


# ------------------------------------------------------------------
# Probe table
# ------------------------------------------------------------------
def charge_rows(table, probes):
    """Header and rows of every probe's charge (pC) in every run, the LDN source last."""
    runs = list(table)
    rows = [["instance", "device"] + [f"{level}_{code}_pc" for level, code in runs]]
    for inst, dev in probes:
        path = f"xdut.{inst}" if inst else "xdut"
        rows.append([path, dev] + [f"{1e12 * table[key][0][(inst, dev)]:.6g}" for key in runs])
    rows.append(["", "vldn"] + [f"{1e12 * table[key][1]:.6g}" for key in runs])
    return rows


def table_lines(table, probes):
    """The charge rows as aligned text, without the 'name = value' form of a figure."""
    rows   = charge_rows(table, probes)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines  = ["charge from LDN into each terminal, and from the LDN source (vldn), in pC"]
    for row in rows:
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [word.rjust(width) for word, width in zip(row[2:], widths[2:])]
        lines.append("  ".join(cells).rstrip())
    return lines


def write_table(path, table, probes):
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(charge_rows(table, probes))


# ------------------------------------------------------------------
# Edge runs
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Edge:
    lowest: float
    window: tuple | None = None
    drive:  list | None = None
    reason: str | None  = None


def edge_level(path):
    """LDN of an edge run: its lowest level, and its span below VSS or why it has none.

    A garbled or missing file raises; an LDN that never goes below VSS, or does
    not come back, gives an Edge with a reason and no drive.
    """
    wave = measure.read_waveform(path)
    if "v(ldn)" not in wave:
        raise ValueError(f"{path}: no column for v(ldn)")
    t, ldn = wave["time"], wave["v(ldn)"]
    if not t[-1] > T_ON:
        raise ValueError(f"{path}: the run ends before EN rises at {T_ON:.3g} s")
    try:
        down, up = below_window(t, ldn, T_ON)
    except ValueError as error:
        return Edge(float(np.min(ldn[t >= T_ON])), reason=str(error))
    drive = resampled(t, ldn, up + T_TAIL)
    return Edge(min(v for _, v in drive), (down, up), drive)


def depths(lowest, vdd):
    """Scale of the part below VSS: as the pulse bench gives it, and down to -VDD."""
    if not lowest < 0:
        raise ValueError(f"LDN's lowest level {lowest:.4g} V is not below VSS")
    if not vdd > 0:
        raise ValueError(f"VDD of {vdd:.4g} V")
    return {"own": 1.0, "vdd": vdd / -lowest}


def gate_peak(t, gate, ldn, window):
    """Highest V(gate) - V(LDN) within window, and its time."""
    start, stop = window
    times, over = measure.clip(t, np.asarray(gate, float) - np.asarray(ldn, float), start, stop)
    index = int(np.argmax(over))
    return float(over[index]), float(times[index])


def bias_gate_peak(path, window):
    """The bias cell's highest V(G1) - V(LDN) in an edge run while LDN is below VSS."""
    wave = measure.read_waveform(path)
    for name in ("v(ldn)", BIAS_GATE):
        if name not in wave:
            raise ValueError(f"{path}: no column for {name}")
    return gate_peak(wave["time"], wave[BIAS_GATE], wave["v(ldn)"], window)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def enables(code="code", fired="nfired"):
    """Thermometer SEL to the code and BST to the fired cells."""
    lines = []
    for index in range(16):
        lines.append(f"vsel{index} sel{index} 0 {{vdd * ({code} > {index})}}")
        lines.append(f"vbst{index} bst{index} 0 {{vdd * ({fired} > {index})}}")
    return lines


def driver_line():
    sel = " ".join(f"sel{index}" for index in range(16))
    bst = " ".join(f"bst{index}" for index in range(16))
    return f"xdut vdd vddb 0 ldn en {sel} {bst} iref ibias {TOP}"


def supplies():
    return [
        "vvdd vdd 0 {vdd}",
        "vvddb vddb 0 {vdd}",
        "iref vdd iref {i_unit / 8}",
        "ibias vdd ibias {i_bias / 13}",
        f"ven en 0 pwl(0 0 {T_ON} 0 {{{T_ON} + t_edge}} {{vdd}})",
    ]


def forced_source(drive):
    """LDN along the drive, its part below VSS scaled by the parameter depth."""
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in drive)
    return [
        f"vref ref 0 pwl({points})",
        "bldn drive 0 v = max(v(ref), 0) + depth * min(v(ref), 0)",
        "vldn drive ldn 0",
    ]


def edge_deck(header, netlist, fired, slices):
    """One edge of each code with the pulse bench's load and wells, for LDN's waveform."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        control += [f"alterparam code = {code}", f"alterparam nfired = {fired[code]}",
                    "reset", "run", f"wrdata edge_{code}.txt " + " ".join(EDGE_SAVE), "destroy all"]
    return "\n".join([
        "leakage edge",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param code = {CODES[-1]}", f".param nfired = {fired[CODES[-1]]}",
        *stress.LOAD,
        *supplies(), *enables(), driver_line(),
        *wells.lines(slices),
        f".tran 5p {T_ON + T_RUN} 0 10p",
        *control, ".endc", ".end", ""])


def forced_deck(header, netlist, code, nfired, scale, drive, stop, slices, probes):
    """LDN of one code forced along its edge's waveform, at each level of scale."""
    vectors = ["v(ldn)", "i(vldn)"] + [probe_vector(inst, dev) for inst, dev in probes]
    vectors += plate_vectors()
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for level in LEVELS:
        control += [f"alterparam depth = {scale[level]:.6g}", "reset", "run",
                    f"wrdata forced_{level}_{code}.txt " + " ".join(vectors), "destroy all"]
    return "\n".join([
        "leakage forced",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param code = {code}", f".param nfired = {nfired}", ".param depth = 1",
        *forced_source(drive),
        *supplies(), *enables(), driver_line(),
        *wells.lines(slices),
        f".tran 5p {stop:.6e} 0 10p",
        *control, ".endc", ".end", ""])


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = stress.ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise RuntimeError(f"{name}: ngspice failed: {reason}")


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def firing_map(text):
    return stress.fired_cells(text, CODES)


def run(folder, header, netlist, vdd):
    """Figures, probe table, probes, and the codes that could not be measured and why."""
    folder    = Path(folder)
    text      = Path(netlist).read_text()
    cells     = subcircuits(text)
    points    = probe_points(cells)
    instances = cell_instances(cells)
    slices    = stress.slices(cells[TOP]["body"])
    probes    = probe_list(points, instances)
    fired     = firing_map(PULSE.read_text())
    cb        = boost_capacitance(cells, capacitor_corner(Path(header).read_text()))
    (folder / "probed.spice").write_text(probed_netlist(text, points))

    # LDN of each code's edge under the pulse bench's load
    ngspice(folder, "edge.sp", edge_deck(header, netlist, fired, slices))
    found, runs, unmeasured = {}, [], []
    for code in CODES:
        edge = edge_level(folder / f"edge_{code}.txt")
        found[f"ldn_low_v_{code}"] = edge.lowest
        if edge.drive is None:
            unmeasured.append(f"code {code}: {edge.reason} in the edge run "
                              f"(lowest {edge.lowest:.3f} V)")
            continue
        down, up = edge.window
        found[f"below_ps_{code}"] = 1e12 * (up - down)
        peak, when = bias_gate_peak(folder / f"edge_{code}.txt", edge.window)
        found[f"bias_g1_ldn_max_v_{code}"]  = peak
        found[f"bias_g1_ldn_max_ps_{code}"] = 1e12 * when

        # the code's own waveform, as it is and deepened to -VDD
        deck = forced_deck(header, folder / "probed.spice", code, fired[code],
                           depths(edge.lowest, vdd), edge.drive, up + T_TAIL, slices, probes)
        ngspice(folder, f"forced_{code}.sp", deck)
        runs += [(level, code, fired[code]) for level in LEVELS]

    runs.sort(key=lambda item: (LEVELS.index(item[0]), item[1]))
    if not runs:
        return found, {}, probes, unmeasured
    more, table = figures(folder, runs, instances, probes)
    for level, code, _ in runs:
        if level != "own":
            continue
        through, plates = cell_charges(folder / f"forced_own_{code}.txt", cb)
        more[f"boost_pc_cell_{code}"] = 1e12 * through
        more[f"cb_dv_pc_cell_{code}"] = 1e12 * plates
    if unmeasured:
        more.pop("charge_loss_pct")
    write_table(folder / TABLE, table, probes)
    return found | more, table, probes, unmeasured


def main():
    folder, header, netlist, vdd = (os.environ.get(name, "") for name in SETTINGS)
    missing = [name for name, value in zip(SETTINGS, (folder, header, netlist, vdd)) if not value]
    if missing:
        sys.exit(f"leakage: {' and '.join(missing)} not set; run the bench through signoff")
    try:
        vdd = float(vdd)
    except ValueError:
        sys.exit(f"leakage: SIGNOFF_VDD is not a number: {vdd!r}")
    try:
        found, table, probes, unmeasured = run(folder, header, netlist, vdd)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"leakage: {error}")

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if table:
        print()
        print("\n".join(table_lines(table, probes)))
    if unmeasured:
        sys.exit("leakage: no charge_loss_pct, because LDN gives no boost to measure at "
                 + "; ".join(unmeasured))


if __name__ == "__main__":
    main()
