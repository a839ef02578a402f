# ------------------------------------------------------------------
# __main__.py   tables of the boost sizing model
# ------------------------------------------------------------------
import argparse
import sys

import numpy as np

from taivo.blocks import vcsel_driver as schematic
from taivo.sizing import driver, energy, ode, rlc, wire

CORNERS = ("tt", driver.SLOW_CORNER, driver.FAST_CORNER)

# the paper's driver: 1 A in 16 cells on 100 mA, 1 nH and 50 mOhm
PAPER = {"inductance": 1e-9, "resistance": 0.05, "v_start": -3.2, "i_bias": 0.1,
         "i_unit": 1 / 16, "drive": 0.55}

GAINS = (1.0, 0.5, 0.0, -0.25, -0.5, -0.75, -1.0, -1.25, -1.5)

ENERGY_ROWS = {"cb": "Cb recharge", "g6": "M6 gate drive", "g5": "M5 gate drive",
               "hold": "NS hold", "total": "total"}


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
def table(title, header, rows):
    cells  = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    print(title)
    for row in cells:
        print("  ".join(value.rjust(width) for value, width in zip(row, widths)))
    print()


def pf(value):
    return f"{value * 1e12:.2f}"


def ps(value):
    return f"{value * 1e12:.1f}"


def ma(value):
    return f"{value * 1e3:.1f}"


def pct(value):
    return f"{round(value, 1) + 0.0:+.1f}"


# ------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------
def section_wire(corners):
    rows = []
    for name in CORNERS:
        corner = corners[name]
        loop   = corner.lumped_loop(16)
        rise   = wire.rise_time(loop.drive, loop.target(16), loop.inductance, loop.resistance)
        rows.append([name, f"{loop.drive:.3f}", ma(loop.target(16)), ps(rise)])
    rows.append(["R-L check", "1.000", "1000.0", ps(wire.rise_time(1.0, 1.0, 1e-9, 0.05))])
    table("wire: 10-90% rise through the wire at a constant voltage (equation 5)",
          ["case", "V_RL (V)", "I (mA)", "t_r (ps)"], rows)


def paper_loop(i_bias=PAPER["i_bias"], i_unit=PAPER["i_unit"], drive=PAPER["drive"]):
    return driver.Loop(PAPER["inductance"], PAPER["resistance"], drive, 0.0, i_bias, i_unit)


def paper_capacitor(loop):
    return rlc.capacitor_for_target(loop.inductance, loop.resistance, loop.drive, PAPER["v_start"],
                                    loop.i_bias, driver.RELEASE_LEVEL, loop.target(16))


def section_paper(corners):
    rows = []
    for drive in (0.0, 0.55, 1.0):
        loop = paper_loop(drive=drive)
        c    = paper_capacitor(loop)
        t, i = rlc.release(loop.inductance, loop.resistance, c, drive, PAPER["v_start"],
                           loop.i_bias, driver.RELEASE_LEVEL)
        rows.append([f"{drive:.2f}", pf(c), ps(t), ma(i)])
    table("paper: C at which 1.1 A meets the release at -0.55 V (V_C0 = -3.2 V, 1 nH, 50 mOhm)",
          ["V_RL (V)", "C (pF)", "t_release (ps)", "i_release (mA)"], rows)

    # half and double
    loop = paper_loop()
    c    = paper_capacitor(loop)
    rows = []
    for scale in (0.5, 1.0, 2.0):
        _, i = rlc.release(loop.inductance, loop.resistance, scale * c, loop.drive,
                           PAPER["v_start"], loop.i_bias, driver.RELEASE_LEVEL)
        rows.append([f"{scale:.1f}", pf(scale * c), ma(i),
                     pct(100 * (i - loop.target(16)) / (16 * loop.i_unit))])
    table("paper: release current at half, once and twice the capacitor (V_RL 0.55 V)",
          ["scale", "C (pF)", "i_release (mA)", "% step"], rows)

    # printed sine term
    rows = []
    tt   = corners["tt"].loop()
    for name, loop, v_start in (("paper, V_RL 0.55 V", paper_loop(), PAPER["v_start"]),
                                ("this driver, tt, code 16", tt,
                                 -(corners["tt"].vdd - driver.PRECHARGE_LOSS))):
        c    = rlc.capacitor_for_target(loop.inductance, loop.resistance, loop.drive, v_start,
                                        loop.i_bias, driver.RELEASE_LEVEL, loop.target(16))
        t, i = rlc.release(loop.inductance, loop.resistance, c, loop.drive, v_start,
                           loop.i_bias, driver.RELEASE_LEVEL)
        times    = np.linspace(0.0, t, 201)
        derived  = rlc.Segment(loop.inductance, loop.resistance, c, loop.drive, v_start,
                               loop.i_bias).state(times)[1]
        printed  = rlc.printed_current(times, loop.inductance, loop.resistance, c, loop.drive,
                                       v_start, loop.i_bias)
        departure = 100 * np.max(np.abs(printed - derived)) / (loop.target(16) - loop.i_bias)
        rows.append([name, f"{loop.resistance:.2f}", pf(c), ma(i), ma(float(printed[-1])),
                     f"{departure:.2f}"])
    table("paper: current during the boost, derived and with the printed sine term",
          ["case", "R (ohm)", "C (pF)", "derived at release (mA)", "printed at release (mA)",
           "largest departure (% step)"], rows)

    # linear scaling with the code
    rows = []
    for name, loop in (("paper, 1 A", paper_loop()),
                       ("this driver's currents", paper_loop(i_bias=0.048, i_unit=0.030))):
        c     = paper_capacitor(loop)
        boost = driver.Boost(loop, c / driver.CELLS, PAPER["v_start"], c_ldn=0.0)
        plan  = driver.firing_map([boost], driver.MAP_CODES)
        for code in driver.MAP_CODES:
            fired, deviations = plan[code]
            rows.append([name, pf(c), code, ma(boost.release(code)[1]), ma(loop.target(code)),
                         pct(boost.release_pct(code, code)), fired, pct(deviations[0]),
                         pct(boost.release_pct(fired - 1, code))])
    table("paper: code k firing k cells, and the firing map, no LDN load (V_RL 0.55 V)",
          ["case", "C16 (pF)", "code", "i_release (mA)", "target (mA)", "% step",
           "n_b", "% step at n_b", "% step at n_b - 1"], rows)


def section_corners(corners):
    falling = driver.schemes(corners)[1]
    rows    = []
    for name in CORNERS:
        corner  = corners[name]
        exact   = corner.loop()
        lumped  = corner.lumped_loop(16)
        target  = exact.target(16)
        v_start = -(corner.vdd - driver.PRECHARGE_LOSS)
        c_lumped = rlc.capacitor_for_target(lumped.inductance, lumped.resistance, lumped.drive,
                                            v_start, exact.i_bias, driver.RELEASE_LEVEL, target)
        c_exact  = rlc.capacitor_for_target(exact.inductance, exact.resistance, exact.drive,
                                            v_start, exact.i_bias, driver.RELEASE_LEVEL, target)
        c_vddb   = driver.capacitance_for_target(exact, v_start, driver.LDN_CAPACITANCE, target)
        v_fall   = -(falling.level(corner.vdd) - driver.PRECHARGE_LOSS)
        c_fall   = driver.capacitance_for_target(exact, v_fall, driver.LDN_CAPACITANCE, target)
        today    = driver.corner_boost(corner, driver.CELLS * driver.CELL_CAPACITANCE,
                                       driver.schemes(corners)[0])
        rows.append([name, f"{corner.vdd:.1f}", f"{corner.cmim:.1f}", f"{v_start:.2f}",
                     pf(c_lumped), pf(c_exact), pf(c_vddb), pf(c_vddb / corner.cmim), pf(c_fall),
                     pf(c_fall / corner.cmim), f"{100 * today.release(16)[1] / target:.1f}"])
    table(f"corners: capacitance that releases 528 mA at code 16 (all cells fired, LDN {driver.LDN_CAPACITANCE * 1e12:.2f} pF)",
          ["corner", "VDD", "cmim", "V_C0", "no LDN lumped", "no LDN", "VDDB", "VDDB nominal",
           "falling", "falling nominal", "today % target"], rows)


def section_window(corners):
    rows = []
    for c_ldn in (driver.LDN_CAPACITANCE, driver.LDN_FLOOR, 0.0):
        windows, chosen = driver.design(corners, c_ldn)
        for item in windows:
            rows.append([pf(c_ldn), item.precharge.name, f"{item.precharge.gain:+.2f}",
                         pf(item.c_low), pf(item.c_high), f"{item.ratio:.3f}",
                         "empty" if item.empty else "open",
                         "yes" if item is chosen else "no"])
    table("window: nominal C_boost between 90% of the step at ss_hot and +10% at ff_cold, code 16",
          ["LDN (pF)", "scheme", "gain", "C low (pF)", "C high (pF)", "ratio", "window",
           "chosen"], rows)

    rows = []
    fast = corners[driver.FAST_CORNER].vdd
    for gain in GAINS:
        scheme = driver.Precharge("gain", gain, min(corner.vdd for corner in corners.values()))
        item   = driver.window(corners, scheme)
        if item.empty:
            rows.append([f"{gain:+.2f}", f"{scheme.level(fast):.3f}", pf(item.c_low),
                         pf(item.c_high), "empty", "-", "-", "-"])
            continue
        boosts = driver.corner_boosts(corners, item.middle, scheme)
        plan   = driver.firing_map(boosts, driver.MAP_CODES)
        worst  = max(max(abs(value) for value in deviations) for _, deviations in plan.values())
        rows.append([f"{gain:+.2f}", f"{scheme.level(fast):.3f}", pf(item.c_low), pf(item.c_high),
                     pf(item.middle), " ".join(str(plan[code][0]) for code in driver.MAP_CODES),
                     f"{worst:.1f}", "yes" if worst <= driver.overshoot_limit() else "no"])
    table("window: precharge gain, map at the middle of the window, worst release % over tt, "
          "ss_hot, ff_cold",
          ["gain", f"level at {fast:.1f} V", "C low (pF)", "C high (pF)", "middle (pF)",
           "n_b 8 12 16", "worst %", "within"], rows)


def chosen_design(corners):
    _, chosen = driver.design(corners)
    if chosen is None:
        sys.exit("no precharge scheme opens the window")
    return chosen


def section_map(corners):
    chosen = chosen_design(corners)
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan   = driver.firing_map(boosts, range(1, driver.CELLS + 1))
    rows   = []
    for code, (fired, deviations) in plan.items():
        peaks = []
        for name, boost in zip(CORNERS, boosts):
            try:
                peaks.append(pct(boost.pulse(fired, code, corners[name].t_width).overshoot_pct))
            except ValueError:
                peaks.append("off")
        rows.append([code, fired] + [pct(value) for value in deviations] + peaks)
    table(f"map: n_b(k) for {chosen.precharge.name} precharge, C_boost {pf(chosen.middle)} pF "
          f"({pf(chosen.middle / driver.CELLS)} pF per cell), LDN {driver.LDN_CAPACITANCE * 1e12:.2f} pF",
          ["code", "n_b", "release tt", "release ss_hot", "release ff_cold",
           "peak tt", "peak ss_hot", "peak ff_cold"], rows)
    print("A peak marked off: the ring reverses the loop current, which the linear VCSEL "
          "cannot follow.")
    print()


def section_handover(corners):
    chosen = chosen_design(corners)
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    plan   = driver.firing_map(boosts, driver.MAP_CODES)
    rows   = []
    for code in driver.MAP_CODES:
        fired = plan[code][0]
        for name, boost in zip(CORNERS, boosts):
            t_stop = corners[name].t_width
            shot   = boost.pulse(fired, code, t_stop)
            check  = ode.pulse_ode(boost, fired, code, t_stop)
            rows.append([code, fired, name, f"{shot.v_start:.3f}", ps(shot.t_release),
                         ma(shot.i_release), ps(shot.t_cross), ma(shot.i_cross), ps(shot.t_peak),
                         ma(shot.i_peak), ma(check["i_peak"]), ma(shot.i_settled),
                         pct(shot.overshoot_pct)])
    table(f"handover: boost, climb of LDN to VSS and the ideal M1 and M2 sink, LDN {driver.LDN_CAPACITANCE * 1e12:.2f} pF",
          ["code", "n_b", "corner", "V start", "t_rel (ps)", "i_rel (mA)", "t_cross (ps)",
           "i_cross (mA)", "t_peak (ps)", "i_peak (mA)", "ODE (mA)", "settled (mA)", "overshoot %"],
          rows)


def section_energy(corners):
    tt     = corners["tt"]
    chosen = chosen_design(corners)
    boosts = driver.corner_boosts(corners, chosen.middle, chosen.precharge)
    fired  = driver.firing_map(boosts, (energy.CODE,))[energy.CODE][0]
    level  = chosen.precharge.level(tt.vdd)
    c_fall = driver.corner_boost(tt, chosen.middle, chosen.precharge).c_cell
    sizing = schematic.load_sizing()
    cells  = schematic.cells(sizing)
    c_cell = energy.cell_capacitance(sizing, tt)
    own    = energy.terms(tt, c_cell, tt.vdd, cells, sizing)
    design = energy.terms(tt, c_fall, level, fired, sizing)
    bench  = energy.read_bench()
    agree  = f"within {100 * energy.AGREE:.0f}%"

    # percentages
    rows = []
    for term, label in ENERGY_ROWS.items():
        ratio = own.pct(term) / energy.bench_pct(bench, term)
        rows.append([label, f"{own.pct(term):.3f}", f"{design.pct(term):.3f}",
                     f"{energy.bench_pct(bench, term):.3f}", f"{ratio:.3f}",
                     "yes" if energy.within(ratio) else "no"])
    table(f"energy: VDDB energy of one period at code {energy.CODE}, tt, in % of the VCSEL "
          f"energy; schematic {cells} cells of {pf(c_cell)} pF to {tt.vdd:.3f} V, design "
          f"{fired} cells of {pf(c_fall)} pF to {level:.3f} V",
          ["term", "schematic %", "design %", "bench %", "ratio", agree], rows)

    # energies
    laser = 1e-9 * bench["vcsel_energy_nj_16"]
    rows  = [["VCSEL", f"{own.vcsel * 1e12:.1f}", f"{laser * 1e12:.1f}",
              f"{own.vcsel / laser:.3f}", "yes" if energy.within(own.vcsel / laser) else "no"]]
    for term, label in ENERGY_ROWS.items():
        value = own.total if term == "total" else getattr(own, term)
        other = energy.bench_pct(bench, term) / 100 * laser
        rows.append([label, f"{value * 1e12:.1f}", f"{other * 1e12:.1f}", f"{value / other:.3f}",
                     "yes" if energy.within(value / other) else "no"])
    table("energy: the schematic's terms in pJ per period, the bench's from its % and its VCSEL "
          "energy",
          ["term", "model (pJ)", "bench (pJ)", "ratio", agree], rows)

    # Cb of one cell
    left = -driver.RELEASE_LEVEL
    kept = energy.terms(tt, c_cell, tt.vdd, cells, sizing, start=left)
    rows = [["stored", f"{c_cell * tt.vdd * 1e12:.2f}", f"{bench['cb_pc_stored_16']:.2f}"],
            ["left at the release", f"{c_cell * left * 1e12:.2f}",
             f"{bench['cb_pc_left_16']:.2f}"]]
    table("energy: charge of Cb of one cell (pC)", ["charge", "model", "bench"], rows)
    ratio = kept.pct("cb") / energy.bench_pct(bench, "cb")
    print(f"The model returns the charge left at the release to VSS before M5 recharges Cb. "
          f"Recharged from {left:.2f} V instead, Cb takes {kept.pct('cb'):.3f}% "
          f"(ratio {ratio:.3f}).")
    print()


SECTIONS = {
    "wire":     section_wire,
    "paper":    section_paper,
    "corners":  section_corners,
    "window":   section_window,
    "map":      section_map,
    "handover": section_handover,
    "energy":   section_energy,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m taivo.sizing",
                                     description="tables of the boost sizing model")
    parser.add_argument("sections", nargs="*", metavar="SECTION",
                        help=f"sections to print, all by default: {', '.join(SECTIONS)}")
    args = parser.parse_args(argv)
    for name in args.sections:
        if name not in SECTIONS:
            parser.error(f"unknown section {name!r}, expected one of {', '.join(SECTIONS)}")

    corners = driver.load_corners()
    for name in args.sections or SECTIONS:
        SECTIONS[name](corners)


if __name__ == "__main__":
    main()
