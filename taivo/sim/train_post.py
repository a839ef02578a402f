# ------------------------------------------------------------------
# train_post.py   figures of the driver's pulse-train bench
# ------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from taivo.sim import leakage, measure, stress

ENABLE  = "v(en)"
CURRENT = "i(vwire)"
ANODE   = "v(anode)"
CATHODE = "v(cathode)"
LDN     = "v(ldn)"
BOOST   = "i(vvddb)"
NS      = "v(xdut.xu0.ns)"
PLATE_A = "v(xdut.xu0.a)"
PLATE_B = "v(xdut.xu0.b)"

T_BIAS   = 100e-12
T_SETTLE = 500e-12
T_HAND   = 2e-9
CODES    = (8, 12, 16)

# signoff's copy of the deck, which includes the cells it ran
DECK     = "run.sp"
TOP      = "vcsel_driver"
INSTANCE = "xdut"
SUPPLY   = "vddb"

# named terms of the VDDB split, by the cell and net that a device feeds from
# VDDB; any other device's term takes the device's name
TERMS = {("vcsel_slice", "a"):    "cb",
         ("vcsel_slice", "g5"):   "g5",
         ("vcsel_slice", "g6"):   "g6",
         ("vcsel_driver", "vns"): "hold"}

# PSP gives a PMOS's terminal currents with an NMOS's sign, and while a device
# runs reversed (sdint below 0) it gives the source's current as ide and the
# drain's as ise
MOS_SIGN  = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": -1.0}
TERMINALS = "dgsb"

# share of the figure that the remainder may hold for the split to close
CLOSURE_PCT = 2.0


# ------------------------------------------------------------------
# Pulses of a train
# ------------------------------------------------------------------
def edges(t, en, level=None):
    """Rising and falling enable crossings, paired; every rise needs its fall."""
    level = level if level is not None else (float(np.max(en)) + float(np.min(en))) / 2
    rises = measure.crossings(t, en, level)
    falls = measure.crossings(t, en, level, rising=False)
    if rises.size == 0:
        raise ValueError("the enable never rises")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise ValueError(f"the enable rising at {rise:.4g} s never falls")
        pairs.append((float(rise), float(after[0])))
    return pairs


def handover(t, ldn, i, on, off, bias, settled):
    """The hand-over time of a pulse that starts at on.

    LDN's first upward crossing of VSS after it first falls below VSS within
    T_HAND of the enable's rise; a pulse whose LDN stays above VSS there (the
    reference, or a boost that fails) hands over when the current first reaches
    90% of its step.
    """
    times, values = measure.clip(t, ldn, on, min(on + T_HAND, off))
    falls = measure.crossings(times, values, 0.0, rising=False)
    if falls.size:
        rises = measure.crossings(times, values, 0.0)
        rises = rises[rises > falls[0]]
        if rises.size == 0:
            raise ValueError(f"LDN falls below VSS at {falls[0]:.4g} s and does not come back "
                             "within the hand-over window")
        return float(rises[0])
    times, values = measure.clip(t, i, on, off)
    reached = measure.crossings(times, values, bias + 0.9 * (settled - bias))
    if reached.size == 0:
        raise ValueError(f"the pulse at {on:.4g} s never reaches 90% of its step")
    return float(reached[0])


def pulses(wave):
    """Rise to the first and last 90% crossing, overshoot and levels of each pulse."""
    missing = [name for name in (ENABLE, CURRENT, LDN, NS) if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    t, i = wave["time"], wave[CURRENT]
    found = []
    pairs = edges(t, wave[ENABLE])
    for number, (on, off) in enumerate(pairs):
        bias    = measure.window_mean(t, i, on - T_BIAS, on)
        settled = measure.window_mean(t, i, off - T_SETTLE, off)
        after   = pairs[number + 1][0] if number + 1 < len(pairs) else float(t[-1])
        earlier = measure.window_mean(t, i, off - 2 * T_SETTLE, off - T_SETTLE)
        hand    = handover(t, wave[LDN], i, on, off, bias, settled)
        found.append({
            "on":         on,
            "rise_first": measure.rise_time(t, i, on, off, bias, settled, end="first"),
            "rise_last":  measure.rise_time(t, i, on, off, bias, settled, end="last"),
            "overshoot":  measure.overshoot_pct(t, i, on, off, bias, settled),
            "settled":    settled,
            "idle":       bias,
            "ldn_on":     measure.window_max(t, wave[LDN], on, off),
            "ldn_low":    measure.window_min(t, wave[LDN], on, off),
            "ldn_off":    measure.window_max(t, wave[LDN], off, after),
            # change of the current between the last two windows of the pulse
            "settling":   100 * (settled - earlier) / (settled - bias),
            "ns_hand":    float(np.interp(hand, t, wave[NS])),
        })
    return found


# ------------------------------------------------------------------
# VDDB energy and its split
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Period:
    """The period around the last pulse, VDDB's level over it and the VCSEL's energy in it."""
    start: float
    stop:  float
    vddb:  float
    laser: float

    def pct(self, t, current):
        """Energy of a current drawn from VDDB over the period, in % of the VCSEL's."""
        charge = measure.window_mean(t, current, self.start, self.stop) * (self.stop - self.start)
        return 100 * self.vddb * charge / self.laser


def last_period(wave, period):
    t = wave["time"]
    start = edges(t, wave[ENABLE])[-1][0] - T_BIAS
    stop = start + period
    if stop > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:.4g} s, before the period closes at {stop:.4g} s")
    vddb = measure.window_mean(t, wave[ANODE], start, stop)
    laser = measure.window_mean(t, (wave[ANODE] - wave[CATHODE]) * wave[CURRENT], start, stop) \
        * (stop - start)
    if not laser > 0:
        raise ValueError("the VCSEL takes no energy in the last period")
    return Period(start, stop, vddb, laser)


def energy_pct(wave, period):
    """VDDB energy over VCSEL energy in the period around the last pulse."""
    return last_period(wave, period).pct(wave["time"], -wave[BOOST])


@dataclass(frozen=True)
class Supplied:
    """A device with terminals on VDDB, and the net of its cell that it feeds from there.

    fed is None when every channel terminal is on VDDB.
    """
    path:      str
    cell:      str
    name:      str
    model:     str
    terminals: tuple
    fed:       str

    @property
    def term(self):
        """The named term of the net it feeds, or else its own name."""
        if (self.cell, self.fed) in TERMS:
            return TERMS[(self.cell, self.fed)]
        return self.name if self.cell == TOP else f"{self.cell}_{self.name}"

    def vector(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"

    def vectors(self):
        """Vectors that give its current from VDDB; none for a kind the bench cannot probe."""
        if self.model not in MOS_SIGN:
            return ()
        kinds = {TERMINALS[index] for index in self.terminals}
        quantities = [f"i{kind}e" for kind in "gb" if kind in kinds]
        if kinds & {"d", "s"}:
            quantities += ["ide", "ise", "sdint"]
        return tuple(self.vector(quantity) for quantity in quantities)

    def current(self, wave):
        """Its current from VDDB, the sum over its terminals there, from the vectors in wave."""
        total = 0.0
        for index in self.terminals:
            kind = TERMINALS[index]
            if kind in "gb":
                total = total + wave[self.vector(f"i{kind}e")]
                continue
            other = "s" if kind == "d" else "d"
            total = total + np.where(wave[self.vector("sdint")] > 0,
                                     wave[self.vector(f"i{kind}e")],
                                     wave[self.vector(f"i{other}e")])
        return MOS_SIGN[self.model] * total


def element(line):
    """Name, nets and kind of an element line that is no subcircuit instance."""
    words = line.split()
    count = {"m": 4, "q": 3, "j": 3}.get(words[0][0], 2)
    return words[0], words[1:1 + count], words[0][0]


def supplied_devices(cells, top=TOP, port=SUPPLY, prefix=INSTANCE):
    """Every device under top with a terminal on its supply port, found by walking down."""
    if top not in cells:
        raise ValueError(f"the netlist has no subcircuit {top}")
    if port not in cells[top][0]:
        raise ValueError(f"{top} has no port {port}")
    found = []

    def visit(cell, path, nets, stack):
        for line in cells[cell][1]:
            if line.startswith("."):
                continue
            name, terminals, model = stress.instance(line) or element(line)
            on = tuple(index for index, net in enumerate(terminals) if net in nets)
            if not on:
                continue
            if model not in cells:
                channel = [terminals[index] for index in ((0, 2) if model in MOS_SIGN
                                                          else range(len(terminals)))]
                fed = next((net for net in channel if net not in nets), None)
                found.append(Supplied(f"{path}.{name}", cell, name, model, on, fed))
                continue
            ports = stress.child_ports(cells, cell, name, terminals, model, stack)
            visit(model, f"{path}.{name}", {ports[index] for index in on}, stack + (model,))

    visit(top, prefix, {port}, (top,))
    return found


def split(wave, devices, period):
    """Energy of each term of VDDB devices in % of the VCSEL energy, and the devices left out.

    Every MOS device must have its vectors in the wave; a device of another kind,
    whose current the bench cannot save, is left to the remainder.
    """
    t, span = wave["time"], last_period(wave, period)
    currents, unprobed = {}, []
    for device in devices:
        vectors = device.vectors()
        if not vectors:
            unprobed.append(device)
            continue
        absent = [vector for vector in vectors if vector not in wave]
        if absent:
            raise ValueError(f"the waveform has no {absent[0]}")
        currents[device.term] = currents.get(device.term, 0.0) + device.current(wave)

    named = [term for term in TERMS.values() if term in currents]
    order = named + sorted(set(currents) - set(named))
    return {term: span.pct(t, currents[term]) for term in order}, unprobed


def below_spans(t, ldn, start, stop):
    """Spans within [start, stop] during which LDN is below VSS."""
    times, values = measure.clip(t, ldn, start, stop)
    downs = list(measure.crossings(times, values, 0.0, rising=False))
    ups   = list(measure.crossings(times, values, 0.0))
    if values[0] < 0:
        downs.insert(0, start)
    if values[-1] < 0:
        ups.append(stop)
    return list(zip(downs, ups))


def plate_charges(wave, capacitance):
    """Charge on xu0's Cb at the last pulse's boost, and where it goes by the release.

    The release is taken at the least V(A) - V(B) within the pulse, and the
    charge at the boost start at its largest before that. The charge given while
    LDN is below VSS, the charge given above VSS and the charge left at the
    release add up to the charge at the boost start.
    """
    missing = [name for name in (PLATE_A, PLATE_B) if name not in wave]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    t = wave["time"]
    on, off = edges(t, wave[ENABLE])[-1]
    across = wave[PLATE_A] - wave[PLATE_B]
    times, values = measure.clip(t, across, on, off)
    last  = int(np.argmin(values))
    first = int(np.argmax(values[:last + 1]))

    stored = capacitance * float(values[first])
    left   = capacitance * float(values[last])
    below  = 0.0
    if last > first:
        for down, up in below_spans(t, wave[LDN], float(times[first]), float(times[last])):
            below += capacitance * float(np.interp(down, t, across) - np.interp(up, t, across))
    return {"stored": stored, "below_vss": below, "above_vss": stored - below - left,
            "left": left}


def deck_cells(folder):
    """Subcircuits of the deck that signoff ran, with its includes, and its capacitor corner."""
    path = Path(folder) / DECK
    return stress.subcircuits(stress.logical_lines(path)), \
        leakage.capacitor_corner(path.read_text(errors="replace"))


def probe_script(folder):
    """ngspice script that sets split: xu0's Cb plates and the vectors of every VDDB device."""
    cells, _ = deck_cells(folder)
    lines = ["*ng_script", f"set split = ( {PLATE_A} {PLATE_B} )"]
    for device in supplied_devices(cells):
        if device.vectors():
            lines.append(f"set split = ( $split {' '.join(device.vectors())} )")
    return "\n".join(lines) + "\n"


def supply_figures(folder, wave, period, figure):
    """The terms of boost_energy_pct with their remainder, and the charge of xu0's Cb."""
    if not figure > 0:
        raise ValueError(f"VDDB gives {figure:.4g}% of the VCSEL energy, so nothing to split")
    cells, cap = deck_cells(folder)
    terms, unprobed = split(wave, supplied_devices(cells), period)
    found = {f"energy_pct_{name}_16": value for name, value in terms.items()}

    # the remainder closes the sum exactly and shows what no probe attributes
    rest = figure - sum(terms.values())
    found["energy_pct_rest_16"]       = rest
    found["energy_rest_share_pct_16"] = 100 * rest / figure
    found["vddb_unprobed_16"]         = len(unprobed)
    if unprobed:
        names = ", ".join(sorted({device.path for device in unprobed}))
        print(f"train_post: VDDB devices without probes, counted in the remainder: {names}",
              file=sys.stderr)
    if abs(found["energy_rest_share_pct_16"]) > CLOSURE_PCT:
        print(f"train_post: the remainder holds {found['energy_rest_share_pct_16']:.2f}% of "
              f"boost_energy_pct, more than {CLOSURE_PCT:g}%, so the split does not close",
              file=sys.stderr)

    table = {name: {"ports": ports, "body": body} for name, (ports, body) in cells.items()}
    charges = plate_charges(wave, leakage.boost_capacitance(table, cap))
    found.update({f"cb_pc_{name}_16": 1e12 * value for name, value in charges.items()})
    return found


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def figures(folder, period):
    folder = Path(folder)
    waves = {name: measure.read_waveform(folder / f"train_{name}.txt")
             for name in ("on_16", "off_16", "on_12", "on_8")}
    runs = {name: pulses(wave) for name, wave in waves.items()}
    boosted, plain = runs["on_16"], runs["off_16"]

    found = {
        "rise_ps_16":             1e12 * max(p["rise_last"] for p in boosted),
        "rise_first_ps_16":       1e12 * max(p["rise_first"] for p in boosted),
        "rise_off_ps_16":         1e12 * max(p["rise_first"] for p in plain),
        "rise_off_last_ps_16":    1e12 * max(p["rise_last"] for p in plain),
        "rise_off_least_ps_16":   1e12 * min(p["rise_first"] for p in plain),
    }
    # the worst boosted rise over the quickest reference
    found["rise_ratio_16"] = found["rise_ps_16"] / found["rise_off_least_ps_16"]
    for code in CODES:
        found[f"overshoot_pct_{code}"] = max(p["overshoot"] for p in runs[f"on_{code}"])
        found[f"i_settled_a_{code}"] = min(p["settled"] for p in runs[f"on_{code}"])
    found["overshoot_off_pct_16"] = max(p["overshoot"] for p in plain)
    # the level before each pulse shows a current that did not return to the bias
    found["i_idle_max_a"] = max(p["idle"] for run in runs.values() for p in run)
    found["ldn_on_max_v"] = max(p["ldn_on"] for run in runs.values() for p in run)
    found["ldn_off_max_v"] = max(p["ldn_off"] for run in runs.values() for p in run)
    found["boost_energy_pct"] = energy_pct(waves["on_16"], period)
    found.update(supply_figures(folder, waves["on_16"], period, found["boost_energy_pct"]))

    # drift from the first pulse to the last, and the largest from the first
    for name, run in runs.items():
        first, last = run[0], run[-1]
        step = first["settled"] - first["idle"]
        settled = [p["settled"] - first["settled"] for p in run]
        idle    = [p["idle"] - first["idle"] for p in run]
        found[f"settled_drift_pct_{name}"]     = 100 * settled[-1] / step
        found[f"idle_drift_ma_{name}"]         = 1e3 * idle[-1]
        found[f"settled_drift_max_pct_{name}"] = 100 * largest(settled) / step
        found[f"idle_drift_max_ma_{name}"]     = 1e3 * largest(idle)
        found[f"settling_max_pct_{name}"]      = largest([p["settling"] for p in run])
        for number, pulse in enumerate(run, start=1):
            found[f"ns_handover_v_{name}_{number}"] = pulse["ns_hand"]
            found[f"ldn_low_v_{name}_{number}"]     = pulse["ldn_low"]
    return found


def largest(changes):
    """The change of the greatest size, with its sign."""
    return max(changes, key=abs)


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] == ["probes"]:
        if len(arguments) != 2:
            sys.exit("train_post: probes takes the script to write, beside the deck")
        script = Path(arguments[1])
        script.write_text(probe_script(script.parent))
        return
    folder = os.environ.get("SIGNOFF_DIR")
    period = os.environ.get("SIGNOFF_T_PERIOD")
    if not folder or not period:
        sys.exit("train_post: SIGNOFF_DIR and SIGNOFF_T_PERIOD must be set")
    for name, value in figures(folder, float(period)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
