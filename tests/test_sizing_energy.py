# ------------------------------------------------------------------
# test_sizing_energy.py   VDDB energy terms of the sizing model
# ------------------------------------------------------------------
import dataclasses
import re

import numpy as np
import pytest

from spice_output import TT_LIBS, ngspice
from taivo.blocks import vcsel_driver as schematic
from taivo.sizing import __main__ as tables
from taivo.sizing import driver, energy

RAMP = 1e-9

# A conducting PMOS's drain charge grows faster than its width (2.89 fC per um
# of a 20 um finger against the 2.73 fC of the 10 um fingers it was read at).
AGREE = {"gate": 0.03, "miller": 0.03, "off": 0.03, "on": 0.10}


# ------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def corners():
    return driver.load_corners()


@pytest.fixture(scope="module")
def sizing():
    return schematic.load_sizing()


@pytest.fixture(scope="module")
def own(corners, sizing):
    """Terms at the schematic's own Cb and a precharge to VDDB, every cell fired."""
    tt = corners["tt"]
    return energy.terms(tt, energy.cell_capacitance(sizing, tt), tt.vdd,
                        schematic.cells(sizing), sizing)


# ------------------------------------------------------------------
# Sums and hand calculations
# ------------------------------------------------------------------
def test_terms_add_up_to_the_total(own):
    assert own.total == pytest.approx(own.cb + own.g6 + own.g5 + own.hold, rel=1e-12, abs=0)
    assert own.pct("total") == pytest.approx(sum(own.pct(term) for term in energy.TERMS),
                                             rel=1e-12, abs=0)


def test_cb_recharge_of_one_cell_by_hand():
    # 2.911 pF from 0 V to 3.3 V, drawn at 3.3 V: 2.911 pF x 3.3 V x 3.3 V = 31.70 pJ
    whole = energy.cb_recharge(1, 2.911e-12, 3.3, 0.0, 0.0, 3.3)
    assert whole == pytest.approx(31.70e-12, rel=1e-3, abs=0)

    # from the release level, 2.75 V of recharge: 26.42 pJ
    rest = energy.cb_recharge(1, 2.911e-12, 3.3, 0.55, 0.0, 3.3)
    assert rest == pytest.approx(26.42e-12, rel=1e-3, abs=0)


def test_cb_term_of_the_schematic_by_hand(own, sizing):
    # 16 cells of 2.911 pF to 3.3 V, with A's 0.804 pC of M5's and M6's drains
    parasitic = energy.node_charge(energy.slice_devices(sizing), "cb", 3.3, 3.3)
    assert parasitic == pytest.approx(0.804e-12, rel=1e-2, abs=0)
    assert own.cb == pytest.approx(16 * (2.911e-12 * 3.3 + 0.804e-12) * 3.3, rel=1e-3, abs=0)


def test_vcsel_energy_by_hand(corners):
    # 528 mA at 1.45 V + 1.1 ohm for 3 ns, 48 mA for the other 3 ns: 3.433 nJ
    pulse = (1.45 + 1.1 * 0.528) * 0.528 * 3e-9
    idle  = (1.45 + 1.1 * 0.048) * 0.048 * 3e-9
    assert energy.vcsel_energy(corners["tt"]) == pytest.approx(pulse + idle, rel=1e-9, abs=0)
    assert energy.vcsel_energy(corners["tt"]) == pytest.approx(3.433e-9, rel=1e-3, abs=0)


def test_hold_by_hand(own):
    # 85.95 uA from 3.3 V over 6 ns: 1.702 pJ
    assert own.hold == pytest.approx(1.702e-12, rel=1e-3, abs=0)


def test_design_recharges_less_than_the_schematic(corners, sizing, own):
    tt = corners["tt"]
    _, chosen = driver.design(corners)
    boost  = driver.corner_boost(tt, chosen.middle, chosen.precharge)
    design = energy.terms(tt, boost.c_cell, chosen.precharge.level(tt.vdd), 16, sizing)
    assert design.cb < own.cb
    assert design.g6 < own.g6
    assert design.hold == own.hold


def test_terms_need_the_kit_swing(corners, sizing):
    slow = corners[driver.SLOW_CORNER]
    with pytest.raises(ValueError, match="3.3 V"):
        energy.terms(slow, 2.9e-12, slow.vdd, 16, sizing)


def test_a_node_without_its_device_raises(sizing):
    found = energy.slice_devices(sizing)
    moved = dict(found, M6=dataclasses.replace(found["M6"], drain="B"))
    with pytest.raises(ValueError, match="M6"):
        energy.node_charge(moved, "g6", 3.3, 3.3)
    with pytest.raises(ValueError, match="IG6P"):
        energy.node_charge({name: device for name, device in found.items() if name != "IG6P"},
                           "g6", 3.3, 3.3)


# ------------------------------------------------------------------
# Against the pulse bench at tt
# ------------------------------------------------------------------
@pytest.mark.parametrize("term", ["cb", "g6", "g5", "hold", "total"])
def test_terms_within_the_bench(own, term):
    bench = energy.read_bench()
    ratio = own.pct(term) / energy.bench_pct(bench, term)
    assert energy.within(ratio), f"{term}: model {own.pct(term):.3f}% over bench, {ratio:.3f}"


def test_vcsel_energy_within_the_bench(own):
    assert energy.within(own.vcsel / (1e-9 * energy.read_bench()["vcsel_energy_nj_16"]))


def test_bench_terms_add_up_to_its_figure():
    bench = energy.read_bench()
    terms = sum(energy.bench_pct(bench, term) for term in energy.TERMS)
    assert terms == pytest.approx(bench["boost_energy_pct"], abs=0.01)


@pytest.mark.parametrize("old, new", [
    ("energy_pct_g6_16 = 3.90\n", ""),
    ("energy_pct_g6_16 = 3.90", "energy_pct_g6_16 = 3.9O"),
    ("energy_pct_g6_16 = 3.90", "energy_pct_g6_16 = nan"),
    ("energy_pct_g6_16 = 3.90", "energy_pct_g6_16 3.90"),
    ("energy_pct_g6_16 = 3.90", "energy_pct_g6_16 = 3.90\nenergy_pct_g6_16 = 3.90"),
])
def test_a_garbled_or_missing_bench_figure_fails(tmp_path, old, new):
    text = energy.BENCH.read_text()
    assert old in text
    path = tmp_path / "pulse_tt.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match="energy_pct_g6_16"):
        energy.read_bench(path)


def test_energy_table_prints_every_term(capsys):
    tables.main(["energy"])
    text = capsys.readouterr().out
    for label in tables.ENERGY_ROWS.values():
        assert re.search(rf"^\s*{label}\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+(yes|no)$",
                         text, re.MULTILINE), label
    assert "Recharged from 0.55 V instead" in text


# ------------------------------------------------------------------
# Device charges against ngspice
# ------------------------------------------------------------------
def finger(device):
    model = f"sg13_hv_{device.kind}mos"
    return f"{model} w={device.w:g}u l={device.l:g}u ng=1 m={device.m}"


def charge_deck(found, hold):
    """One finger of every device of the terms, each on sources of its own.

    Gate: the gate from off to on with the other terminals at the off level.
    Miller: the drain swinging with the gate off. Drain: the drain swinging
    with the gate off, or, for a conducting PMOS, on (its conduction is taken
    out against a DC sweep after the run).
    """
    swing = energy.KIT_SWING
    lines = ["device charges", *TT_LIBS, ".temp 27", f"vhigh high 0 {swing}",
             f"vup up 0 pwl(0 0 {RAMP} {swing})"]
    checks = {}
    for index, (name, kind, device) in enumerate(found):
        low = "0" if device.kind == "n" else "high"
        source = f"v{index}"
        if kind == "gate":
            lines += [f"{source} g{index} 0 pwl(0 {0 if device.kind == 'n' else swing} "
                      f"{RAMP} {swing if device.kind == 'n' else 0})",
                      f"x{index} {low} g{index} {low} {low} {finger(device)}"]
        elif kind == "miller":
            lines += [f"{source} g{index} {low} 0",
                      f"x{index} up g{index} {low} {low} {finger(device)}"]
        elif kind == "off":
            lines += [f"{source} d{index} 0 pwl(0 0 {RAMP} {swing})",
                      f"x{index} d{index} {low} {low} {low} {finger(device)}"]
        else:
            lines += [f"{source} d{index} 0 pwl(0 0 {RAMP} {swing})",
                      f"x{index} d{index} 0 high high {finger(device)}"]
        checks[(name, kind)] = source
    lines += [f"xsd vns vns 0 0 {finger(hold['MNSD'])}",
              f"xsp vns 0 high high {finger(hold['MNSP'])}"]

    plain = {key: source for key, source in checks.items() if key[1] != "on"}
    conducting = [source for key, source in checks.items() if key[1] == "on"]
    saves = " ".join(f"i({source})" for source in conducting)
    return "\n".join([
        *lines,
        ".control",
        "set wr_singlescale",
        "op",
        "print @n.xsp.nsg13_hv_pmos[ids]",
        f"tran 1p {RAMP}",
        *[f"let q_{source} = integ(i({source}))" for source in plain.values()],
        "let n = length(time) - 1",
        *[f"print q_{source}[n]" for source in plain.values()],
        f"wrdata on_tran.txt {saves}",
        *[f"dc {source} 0 {swing} 1m\nwrdata on_dc_{source}.txt i({source})"
          for source in conducting],
        ".endc", ".end", ""]), checks


def conducting_charge(folder, source, column):
    """Charge into a drain swept while its device conducts, less the DC current at each level."""
    tran = np.loadtxt(folder / "on_tran.txt")
    sweep = np.loadtxt(folder / f"on_dc_{source}.txt")
    t, current = tran[:, 0], tran[:, column]
    level = energy.KIT_SWING * t / RAMP
    return float(np.trapezoid(np.interp(level, sweep[:, 0], sweep[:, 1]) - current, t))


def test_device_charges_against_ngspice(tmp_path, sizing):
    found, seen = [], set()
    slices = energy.slice_devices(sizing)
    for _, parts in energy.NODES.values():
        for name, part in parts.items():
            device = dataclasses.replace(slices[name], m=1)
            for kind in (("gate", "miller") if part == "gate" else (part,)):
                if (name, kind) not in seen:
                    seen.add((name, kind))
                    found.append((name, kind, device))
    hold = energy.driver_devices(sizing)
    deck, checks = charge_deck(found, hold)
    (tmp_path / "charges.sp").write_text(deck)
    text = ngspice(tmp_path, "charges.sp", timeout=120, kit_models=True)

    swing = energy.KIT_SWING
    conducting = [source for key, source in checks.items() if key[1] == "on"]
    for name, kind, device in found:
        source = checks[(name, kind)]
        if kind == "on":
            column = conducting.index(source) + 1
            simulated = conducting_charge(tmp_path, source, column)
        else:
            match = re.search(rf"^q_{source}\[n\]\s*=\s*(\S+)", text, re.MULTILINE)
            assert match is not None, f"no charge of {name} {kind}\n{text[-2000:]}"
            simulated = abs(float(match.group(1)))
        if kind == "gate":
            model = energy.gate_charge(device, swing)
        elif kind == "miller":
            model = energy.miller_charge(device, swing)
        else:
            model = energy.drain_charge(device, swing, kind == "on")
        print(f"{name} {kind}: model {model * 1e15:.2f} fC, ngspice {simulated * 1e15:.2f} fC")
        assert model == pytest.approx(simulated, rel=AGREE[kind], abs=0), f"{name} {kind}"

    match = re.search(r"^@n\.xsp\.nsg13_hv_pmos\[ids\]\s*=\s*(\S+)", text, re.MULTILINE)
    assert match is not None, text[-2000:]
    simulated = abs(float(match.group(1)))
    assert energy.hold_current(hold) == pytest.approx(simulated, rel=0.01, abs=0)
