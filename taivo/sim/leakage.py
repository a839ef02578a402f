# ------------------------------------------------------------------
# leakage.py   charge lost through off devices during the boost
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from taivo.sim import measure, stress

ROOT   = Path(__file__).resolve().parents[2]
PULSE  = ROOT / "benches" / "pulse.sp"

TOP    = "vcsel_driver"
PORT   = "ldn"
BOOST  = "xm3"
PROBE  = "vlk_"
CODES  = (8, 12, 16)
LEVELS = ("own", "vdd")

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


def split_charges(charges, fired, boost=BOOST):
    """Boost charge and loss from the charge that each probe drew from LDN.

    charges maps (instance, device) to the charge from LDN into that device
    terminal. The boost is the sum over the fired cells' M3, and the loss is the
    charge that every other terminal returned into LDN.
    """
    if not charges:
        raise ValueError("no probe charges")
    boost_q = sum(q for (inst, dev), q in charges.items() if inst in fired and dev == boost)
    loss_q  = -sum(q for (inst, dev), q in charges.items() if not (inst in fired and dev == boost))
    return boost_q, loss_q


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
    """LDN window and the charge drawn through every probe and through the LDN source.

    Raises ValueError when the probes do not add up to the source's charge, which
    means a terminal on LDN has no probe.
    """
    wave = measure.read_waveform(path)
    t    = wave["time"]
    start, stop = below_window(t, wave["v(ldn)"], T_ON)
    missing = [name for name in (probe_vector(*probe) for probe in probes) if name not in wave]
    if missing or "i(vldn)" not in wave:
        raise ValueError(f"{path}: no column for {(missing or ['i(vldn)'])[0]}")
    charges = {probe: charge(t, wave[probe_vector(*probe)], start, stop) for probe in probes}
    total   = charge(t, wave["i(vldn)"], start, stop)
    listed  = sum(charges.values())
    if abs(total - listed) > 1e-3 * max(abs(total), abs(listed)):
        raise ValueError(f"{path}: the probes hold {listed:.4g} C of the source's {total:.4g} C")
    return (start, stop), charges


def figures(folder, runs, instances, probes):
    """Boost charge, loss and their ratio of every forced run, and the worst ratio.

    runs lists (level, code, fired cells) in the order of the files forced_N.txt.
    The boost charge of a code is the one at the pulse bench's own level, because
    with LDN held at -VDD the fired cells' B does not fall below LDN.
    """
    folder = Path(folder)
    kinds  = {inst: model for inst, model, _ in instances}
    found, boosts, losses = {}, {}, {}
    for number, (level, code, nfired) in enumerate(runs):
        _, charges = run_charges(folder / f"forced_{number}.txt", probes)
        on = {inst for inst, _, index in instances if index < nfired}
        boost_q, loss_q = split_charges(charges, on)
        if level == "own":
            boosts[code] = boost_q
        losses[(level, code)] = loss_q
        found[f"boost_{level}_pc_{code}"] = 1e12 * boost_q
        found[f"loss_{level}_pc_{code}"]  = 1e12 * loss_q
        for group, q in breakdown(charges, on, kinds).items():
            found[f"{group}_{level}_pc_{code}"] = 1e12 * q

    missing = sorted({code for _, code in losses} - set(boosts))
    if missing:
        raise ValueError(f"no run at the pulse bench's level for code {missing[0]}")
    ratios = {key: loss_pct(q, boosts[key[1]]) for key, q in losses.items()}
    for (level, code), value in ratios.items():
        found[f"charge_loss_{level}_pct_{code}"] = value
    found["charge_loss_pct"] = worst(ratios)[1]
    return found


# ------------------------------------------------------------------
# Firing map of the pulse bench
# ------------------------------------------------------------------
def firing_map(text):
    return stress.fired_cells(text, CODES)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def enables(code):
    """Thermometer SEL to the code and BST to the parameter nfired."""
    lines = []
    for index in range(16):
        lines.append(f"vsel{index} sel{index} 0 {{vdd * ({code} > {index})}}")
        lines.append(f"vbst{index} bst{index} 0 {{vdd * (nfired > {index})}}")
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


def edge_deck(header, netlist, fired):
    """Code 16 with the pulse bench's load, for the LDN waveform of the boost."""
    return "\n".join([
        "leakage edge",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param nfired = {fired[16]}",
        *stress.LOAD,
        *supplies(), *enables(16), driver_line(),
        f".tran 5p {T_ON + T_RUN} 0 10p",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata edge.txt v(ldn)", ".endc", ".end", ""])


def forced_deck(header, netlist, runs, drive, stop, instances, probes):
    """LDN forced along the edge's waveform, its part below VSS scaled by depth."""
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in drive)

    # The unit cell's drawn isolbox junctions on every slice, because the driver
    # has no layout. An operating point from scratch can leave W1 near -4.5 V, so
    # the wells start at VSS.
    wells  = [f"xwells{k} xdut.{inst}.w1 xdut.{inst}.w3 xdut.{inst}.w4 vdd 0 vcsel_unit_wells"
              for k, (inst, model, _) in enumerate(instances) if model == "vcsel_slice"]
    nodeset = " ".join(f"v(xdut.{inst}.{well})=0" for inst, model, _ in instances
                       if model == "vcsel_slice" for well in ("w1", "w3", "w4"))

    vectors = ["v(ldn)", "i(vldn)"] + [probe_vector(inst, dev) for inst, dev in probes]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (code, nfired, depth) in enumerate(runs):
        control += [f"alterparam nfired = {nfired}", f"alterparam depth = {depth:.6g}"]
        control += [f"alterparam code = {code}", "reset", "run",
                    f"wrdata forced_{number}.txt " + " ".join(vectors), "destroy all"]
    return "\n".join([
        "leakage forced",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param nfired = 16", ".param depth = 1", ".param code = 16",
        f"vref ref 0 pwl({points})",
        "bldn drive 0 v = max(v(ref), 0) + depth * min(v(ref), 0)",
        "vldn drive ldn 0",
        *supplies(),
        *enables("code"),
        driver_line(), *wells,
        f".nodeset {nodeset}",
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
def run(folder, header, netlist, vdd):
    folder    = Path(folder)
    text      = Path(netlist).read_text()
    cells     = subcircuits(text)
    points    = probe_points(cells)
    instances = cell_instances(cells)
    fired     = firing_map(PULSE.read_text())
    (folder / "probed.spice").write_text(probed_netlist(text, points))

    # LDN of a code-16 edge under the pulse bench's load, without the wells as there
    ngspice(folder, "edge.sp", edge_deck(header, netlist, fired))
    edge = measure.read_waveform(folder / "edge.txt")
    down, up = below_window(edge["time"], edge["v(ldn)"], T_ON)
    drive  = resampled(edge["time"], edge["v(ldn)"], up + T_TAIL)
    lowest = min(v for _, v in drive)

    # every code at the pulse bench's lowest level and at -VDD
    probes = probe_list(points, instances)
    runs   = [(level, code, fired[code]) for level in LEVELS for code in CODES]
    depths = {"own": 1.0, "vdd": vdd / -lowest}
    steps  = [(code, nfired, depths[level]) for level, code, nfired in runs]
    ngspice(folder, "forced.sp",
            forced_deck(header, folder / "probed.spice", steps, drive, up + T_TAIL, instances, probes))

    found = {"ldn_low_v": lowest, "below_ps": 1e12 * (up - down)}
    return found | figures(folder, runs, instances, probes)


def main():
    folder  = os.environ.get("SIGNOFF_DIR")
    header  = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd     = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        sys.exit("leakage: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for name, value in run(folder, header, netlist, float(vdd)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
