# ------------------------------------------------------------------
# g2_settling.py   settling of a selected slice's M2 gate against the
#                  follower's output conductance
# ------------------------------------------------------------------
"""M2's gate G2 of a selected slice, driven by its source follower MS2F.

One ngspice run of the driver at code 16 with EN held high, nothing fired and
LDN held at the code-16 settled level by a source, so that only the gate line
moves. Its operating point is the settled pulse, and from it:

- the device values give the time constant in closed form: the capacitance C on G2
  (cgg and both gate overlaps of M2, css and the source overlap of MS2F, cdd
  and the drain overlap of MS2S; PSP reports the overlaps apart from cgg) over
  the follower's output conductance (gm + gmb + gds of MS2F and gds of MS2S),
  and the step dv = Q_KICK / C;
- a transient in which a current pulse draws the charge Q_KICK from every
  slice's G2 at T_KICK: G2 of slice xu0 steps down and returns, and the time
  constant of its return comes from the times at which it is 25% and 6.25% of
  its lowest step short of the level before the kick (tau = (t_6.25 - t_25) /
  ln 4). The step dv is that return carried back to the middle of the kick,
  which leaves out the drop across the gate resistance of M2 while the kick's
  current flows.

The kick is a test input: the run reads a copy of the netlist with one current
source added to the slice, written by kicked_netlist().
"""
import math
import re

import numpy as np

from taivo.sim import leakage, measure

SLICE  = "xdut.xu0"
G2     = f"v({SLICE}.g2)"
T_KICK = 0.2e-9
W_KICK = 5e-12
Q_KICK = 20e-15
T_STOP = 1.2e-9
STEP   = 1e-12
T_BASE = 50e-12
NEAR, NEARER = 0.25, 0.0625

# device values of the hand calculation: (instance, value)
DEVICE = "n.{slice}.{device}.nsg13_hv_nmos"
CAPACITANCE = (("xm2", "cgg"), ("xm2", "cgsol"), ("xm2", "cgdol"), ("xms2f", "css"),
               ("xms2f", "cgsol"), ("xms2s", "cdd"), ("xms2s", "cgdol"))
CONDUCTANCE = (("xms2f", "gm"), ("xms2f", "gmb"), ("xms2f", "gds"), ("xms2s", "gds"))
VALUE = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def circuit(header, netlist, wells, driver_line, enable):
    """The driver at code 16, nothing fired, LDN held at the code-16 settled level.

    Supplies and enables are the leakage bench's, with EN's source given here."""
    supplies = [line for line in leakage.supplies() if not line.startswith("ven ")]
    return [
        *header,
        f'.include "{netlist}"',
        ".param v_ldn_16 = {vdd - vcsel_vknee - (vcsel_rs + rw) * (i_bias + 16 * i_unit)}",
        "vldn ldn 0 {v_ldn_16}",
        *supplies,
        enable,
        *leakage.enables(code="16", fired="0"),
        *wells,
        driver_line,
    ]


def kicked_netlist(text):
    """The netlist with a current pulse that draws Q_KICK from G2 in every slice."""
    end = ".ends vcsel_slice"
    if text.count(end) != 1:
        raise ValueError("the netlist has no single vcsel_slice subcircuit")
    amplitude = Q_KICK / W_KICK
    line = f"IKICK G2 VSS pulse(0 {amplitude:.6g} {T_KICK:.6g} 1p 1p {W_KICK - 1e-12:.6g} 1)"
    return text.replace(end, f"{line}\n{end}")


def deck(header, netlist, wells, driver_line):
    """Operating point with EN high and its device values, then the kick from it."""
    return "\n".join([
        "g2 settling",
        *circuit(header, netlist, wells, driver_line, "ven en 0 {vdd}"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"print {G2}",
        *[f"print {name}" for name in device_names()],
        f"tran {STEP} {T_STOP}",
        f"wrdata g2_tran.txt {G2}",
        ".endc",
        ".end",
        ""])


def device_names(slice_=SLICE):
    return [f"@{DEVICE.format(slice=slice_, device=device)}[{value}]"
            for device, value in CAPACITANCE + CONDUCTANCE]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def kick(t, g2, at=T_KICK, width=W_KICK, near=NEAR, nearer=NEARER, base=T_BASE):
    """Step dv of G2 under the kick at time at, and the time constant of its return.

    The level is the mean of G2 over base before the kick. The return is timed
    at 25% and 6.25% of the lowest step, and dv is the return carried back to
    the kick's middle. The return must pass both levels, and G2 must step down
    by 1 mV or more, else ValueError.
    """
    t, g2 = np.asarray(t, float), np.asarray(g2, float)
    if t.size < 3 or not t[0] <= at - base or not t[-1] > at:
        raise ValueError("the waveform does not span the kick")
    level = measure.window_mean(t, g2, at - base, at)
    times, values = measure.clip(t, g2, at, t[-1])
    lowest = int(np.argmin(values))
    step = level - float(values[lowest])
    if step < 1e-3:
        raise ValueError(f"G2 steps down by {1e3 * step:.3g} mV under the kick")
    found = []
    for share in (near, nearer):
        crossed = measure.crossings(times[lowest:], values[lowest:], level - share * step)
        if crossed.size == 0:
            raise ValueError(f"G2 does not return within {100 * share:g}% of its step")
        found.append(float(crossed[0]))
    tau = (found[1] - found[0]) / math.log(near / nearer)
    dv = near * step * math.exp((found[0] - at - width / 2) / tau)
    return dv, tau


def device_values(text, names):
    """The '@device[value] = number' lines of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match is None:
            continue
        key = f"@{match.group(1)}[{match.group(2)}]".lower()
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"{key} is not a number: {match.group(3)}") from None
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
        found[key] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"no value for {missing[0]}")
    return {name: found[name.lower()] for name in names}


def hand_tau(values, slice_=SLICE):
    """Capacitance on G2 over the follower's output conductance, and both parts."""
    def pick(device, value):
        return values[f"@{DEVICE.format(slice=slice_, device=device)}[{value}]"]
    capacitance = sum(pick(device, value) for device, value in CAPACITANCE)
    conductance = sum(pick(device, value) for device, value in CONDUCTANCE)
    if not capacitance > 0 or not conductance > 0:
        raise ValueError("the capacitance and conductance on G2 must be positive")
    return capacitance / conductance, capacitance, conductance
