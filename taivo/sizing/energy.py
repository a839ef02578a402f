# ------------------------------------------------------------------
# energy.py   VDDB energy terms of one period at code 16
# ------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from taivo.blocks import vcsel_driver as schematic
from taivo.layout import pdk
from taivo.sizing import driver

CODE  = 16
AGREE = 0.20

# the pulse bench's figures at tt
BENCH = driver.ROOT / "tests" / "cases" / "sizing_energy" / "pulse_tt.txt"
BENCH_FIGURES = ("vcsel_energy_nj_16", "boost_energy_pct", "energy_pct_cb_16",
                 "energy_pct_g6_16", "energy_pct_g5_16", "energy_pct_hold_16",
                 "cb_pc_stored_16", "cb_pc_below_vss_16", "cb_pc_above_vss_16",
                 "cb_pc_left_16")
TERMS = ("cb", "g6", "g5", "hold")

# Charges of the kit's hv devices at tt and 27 C for a swing of KIT_SWING, read
# from ngspice transients of single 10 um fingers; tests/test_sizing_energy.py
# checks them at the schematic's own fingers. A gate takes
# W x (GATE_AREA x L + GATE_EDGE) from off to on (W and L in um, fitted at two
# lengths). MILLER is the further charge of an off gate while its drain swings.
# A drain takes its junction and overlap charge, and a conducting PMOS's drain
# its channel's share as well. Other swings scale linearly, which understates a
# junction by a few % below 3.3 V.
KIT_SWING = 3.3

GATE_AREA = {"n": 12.23e-15, "p": 12.52e-15}    # C per um2
GATE_EDGE = {"n": 1.892e-15, "p": 0.771e-15}    # C per um
MILLER    = {"n": 1.118e-15, "p": 0.551e-15}    # C per um
DRAIN_OFF = {"n": 1.987e-15, "p": 1.393e-15}    # C per um
DRAIN_ON  = {"p": 2.727e-15}                    # C per um

# hv PMOS with its gate at VSS and its source at 3.3 V into the hold diode MNSD
# (0.78 V), per square of W / L
HOLD_PER_SQUARE = 85.95e-6

# Devices that VDDB charges on each node of a fired slice, and their part as
# the node rises: the gate (whose drain, on A, swings the other way), or the
# drain of a device that conducts ("on") or not ("off"). When EN falls, M4
# returns B to VSS while M6 still holds A there, so most of the charge left on
# Cb at the release goes to VSS, and the model recharges Cb from 0 V.
NODES = {
    "cb": ("A",  {"M5": "on", "M6": "off"}),
    "g6": ("G6", {"M6": "gate", "IG6P": "on", "IG6N": "off"}),
    "g5": ("G5", {"M5": "gate", "NG5PA": "on", "NG5PB": "off", "NG5NA": "off"}),
}
HOLD_SOURCE = "MNSP"
RECHARGE_START = 0.0

DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([np])mos\s+(.*)$")


# ------------------------------------------------------------------
# Devices of the schematic
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    w:      float
    l:      float
    m:      int

    @property
    def width(self):
        return self.w * self.m


def devices(text):
    """The hv MOS devices of a subcircuit's lines by name, w and l in um."""
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match is None:
            continue
        name, drain, gate, source, _, kind, rest = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        try:
            w, l = float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))
            m = int(values["m"])
        except (KeyError, ValueError):
            raise ValueError(f"no w and l in um and m on: {line.strip()}") from None
        found[name] = Device(name, kind, drain, gate, source, w, l, m)
    return found


def slice_devices(sizing):
    return devices(schematic.slice_subckt(sizing))


def driver_devices(sizing):
    return devices(schematic.driver_subckt(sizing))


def cell_capacitance(sizing, corner):
    """Cb of one cell from the sizing file, at the corner's cmim."""
    cap = next((name for name, scale in driver.CMIM_SCALE.items() if scale == corner.cmim), None)
    if cap is None:
        raise ValueError(f"corner {corner.name} has no cmim corner of scale {corner.cmim}")
    size = sizing["core"]["Cb"]
    return pdk.cmim_corner_capacitance(size["w"], size["l"], cap)


# ------------------------------------------------------------------
# Charges
# ------------------------------------------------------------------
def gate_charge(device, swing):
    area = GATE_AREA[device.kind] * device.l + GATE_EDGE[device.kind]
    return device.width * area * swing / KIT_SWING


def miller_charge(device, swing):
    return device.width * MILLER[device.kind] * swing / KIT_SWING


def drain_charge(device, swing, on):
    table = DRAIN_ON if on else DRAIN_OFF
    if device.kind not in table:
        raise ValueError(f"no drain charge of a conducting {device.kind}MOS ({device.name})")
    return device.width * table[device.kind] * swing / KIT_SWING


def node_charge(found, term, vddb, level):
    """Charge that VDDB gives one fired slice's node of term as it rises.

    Gates swing by vddb and A by the precharge level."""
    net, parts = NODES[term]
    swing = level if net == "A" else vddb
    total = 0.0
    for name, part in parts.items():
        if name not in found:
            raise ValueError(f"the slice has no {name}")
        device = found[name]
        if part == "gate":
            if device.gate != net or device.drain != "A":
                raise ValueError(f"{name} has no gate on {net} and drain on A")
            total += gate_charge(device, vddb) + miller_charge(device, level)
            continue
        if device.drain != net:
            raise ValueError(f"{name} has no drain on {net}")
        total += drain_charge(device, swing, part == "on")
    return total


def hold_current(found):
    source = found.get(HOLD_SOURCE)
    if source is None or source.kind != "p" or source.gate != "VSS" or source.source != "VDDB":
        raise ValueError(f"the driver has no {HOLD_SOURCE} from VDDB with its gate at VSS")
    return HOLD_PER_SQUARE * source.width / source.l


# ------------------------------------------------------------------
# Energy of one period
# ------------------------------------------------------------------
def vcsel_energy(corner, code=CODE):
    """VCSEL energy of one period: the code's target current for t_width, the bias for the rest."""
    def power(current):
        return (corner.knee + corner.vcsel_resistance * current) * current
    loop = corner.loop()
    if not corner.t_period > corner.t_width > 0:
        raise ValueError(f"the pulse of {corner.t_width:.4g} s does not fit a period of "
                         f"{corner.t_period:.4g} s")
    return corner.t_width * power(loop.target(code)) \
        + (corner.t_period - corner.t_width) * power(loop.i_bias)


def cb_recharge(fired, c_cell, level, start, parasitic, vddb):
    """VDDB energy that recharges fired cells' Cb from start to level, with A's parasitic charge."""
    if fired < 0 or not c_cell > 0 or not level > start:
        raise ValueError(f"no recharge of {fired} cells of {c_cell:.4g} F from {start:.4g} V "
                         f"to {level:.4g} V")
    return fired * (c_cell * (level - start) + parasitic) * vddb


@dataclass(frozen=True)
class Terms:
    """VDDB energy of one period by term, and the VCSEL energy of the same period, in J."""
    vcsel: float
    cb:    float
    g6:    float
    g5:    float
    hold:  float

    @property
    def total(self):
        return sum(getattr(self, term) for term in TERMS)

    def pct(self, term):
        value = self.total if term == "total" else getattr(self, term)
        return 100 * value / self.vcsel


def terms(corner, c_cell, level, fired, sizing, start=RECHARGE_START):
    """Energy terms at a corner of KIT_SWING for fired cells of c_cell precharged to level."""
    vddb = corner.vdd
    if not math.isclose(vddb, KIT_SWING):
        raise ValueError(f"the device charges hold at {KIT_SWING} V, not {vddb:.4g} V")
    found = slice_devices(sizing)
    parasitic = node_charge(found, "cb", vddb, level)
    return Terms(
        vcsel = vcsel_energy(corner),
        cb    = cb_recharge(fired, c_cell, level, start, parasitic, vddb),
        g6    = fired * node_charge(found, "g6", vddb, level) * vddb,
        g5    = fired * node_charge(found, "g5", vddb, level) * vddb,
        hold  = hold_current(driver_devices(sizing)) * vddb * corner.t_period,
    )


# ------------------------------------------------------------------
# The bench's figures
# ------------------------------------------------------------------
def read_bench(path=BENCH):
    """The bench's 'name = number' figures; a missing, repeated or garbled one raises."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match is None:
            raise ValueError(f"{path.name}: not a figure: {line}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path.name}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path.name}: {name} is not finite")
        if name in found:
            raise ValueError(f"{path.name}: {name} is given twice")
        found[name] = value
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path.name}: no {missing[0]}")
    return found


def bench_pct(bench, term):
    return bench["boost_energy_pct"] if term == "total" else bench[f"energy_pct_{term}_16"]


def within(value):
    return abs(value - 1) <= AGREE
