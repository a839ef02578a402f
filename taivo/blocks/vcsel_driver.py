# ------------------------------------------------------------------
# vcsel_driver.py   schematic of the 16-cell VCSEL driver
# ------------------------------------------------------------------
import argparse
import math
import os
import tomllib

CELL   = "vcsel_driver"
SIZING = os.path.join(os.path.dirname(__file__), "vcsel_driver.toml")
NMOS   = "sg13_hv_nmos"
PMOS   = "sg13_hv_pmos"
L_NMOS = 0.6
L_PMOS = 0.5
FINGER_MAX = 20.0


def load_sizing(path=SIZING):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cells(sizing):
    count = int(sizing["cells"])
    if count < 1:
        raise ValueError(f"a driver needs at least one cell, not {count}")
    return count


def ports(count):
    sel = " ".join(f"SEL[{i}]" for i in range(count))
    bst = " ".join(f"BST[{i}]" for i in range(count))
    return f"VDD VDDB VSS LDN EN {sel} {bst} IREF IBIAS"


# ------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------
class Netlist:
    def __init__(self):
        self.lines = []

    def mos(self, name, kind, d, g, s, b, w, m=1, l=None):
        """One transistor as m devices of one finger; a finger wider than
        FINGER_MAX is split into equal narrower ones."""
        model = NMOS if kind == "n" else PMOS
        l = l if l is not None else (L_NMOS if kind == "n" else L_PMOS)
        if w <= 0 or m < 1 or l < (L_NMOS if kind == "n" else L_PMOS):
            raise ValueError(f"{name}: w={w} m={m} l={l} is not a legal hv device")
        split = math.ceil(w / FINGER_MAX - 1e-9)
        w, m = round(w / split, 3), int(m) * split
        self.lines.append(f"X{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng=1 m={m}")

    def cap(self, name, top, bottom, w, l):
        self.lines.append(f"X{name} {top} {bottom} cap_cmim w={w:g}u l={l:g}u")

    def inv(self, name, out, inp, high, low, wn, wp, mn=1, mp=1, ln=None, lp=None):
        self.mos(f"{name}P", "p", out, inp, high, high, wp, mp, lp)
        self.mos(f"{name}N", "n", out, inp, low, low, wn, mn, ln)

    def nand(self, name, out, a, b, high, low, wn, wp, ln=None, lp=None):
        self.mos(f"{name}PA", "p", out, a, high, high, wp, 1, lp)
        self.mos(f"{name}PB", "p", out, b, high, high, wp, 1, lp)
        self.mos(f"{name}NA", "n", out, a, f"{name}_x", low, 2 * wn, 1, ln)
        self.mos(f"{name}NB", "n", f"{name}_x", b, low, low, 2 * wn, 1, ln)

    def nand3(self, name, out, a, b, c, high, low, wn, wp, ln=None, lp=None):
        for pin, gate in (("A", a), ("B", b), ("C", c)):
            self.mos(f"{name}P{pin}", "p", out, gate, high, high, wp, 1, lp)
        self.mos(f"{name}NA", "n", out, a, f"{name}_x", low, 3 * wn, 1, ln)
        self.mos(f"{name}NB", "n", f"{name}_x", b, f"{name}_y", low, 3 * wn, 1, ln)
        self.mos(f"{name}NC", "n", f"{name}_y", c, low, low, 3 * wn, 1, ln)

    def text(self):
        return "\n".join(self.lines)


# ------------------------------------------------------------------
# One unit cell with its gate controls
# ------------------------------------------------------------------
SLICE_PORTS = "LDN VDD VDDB VSS EN SEL BST H H2 GM VF VNS"


def slice_subckt(sizing):
    core, ctl = sizing["core"], sizing["control"]
    logic, g1 = ctl["logic"], ctl["G1"]
    net = Netlist()

    # core of the unit cell, as vcsel_unit: kind, drain, gate, source, body
    for name, kind, d, g, src, b in (("M1", "n", "LDN", "G1", "NS", "W1"),
                                     ("M2", "n", "NS", "G2", "VSS", "VSS"),
                                     ("M3", "n", "LDN", "G3", "B", "W3"),
                                     ("M4", "n", "B", "G4", "VSS", "W4"),
                                     ("M5", "p", "A", "G5", "VDDB", "VDDB"),
                                     ("M6", "n", "A", "G6", "VSS", "VSS")):
        net.mos(name, kind, d, g, src, b, core[name]["w"], core[name]["m"], core[name]["l"])
    body = core["body"]
    for name, a, b, well in (("MB1", "LDN", "NS", "W1"), ("MB3", "LDN", "B", "W3"),
                             ("MB4", "B", "VSS", "W4")):
        net.mos(f"{name}A", "n", a, b, well, well, body["w"], body["m"], body["l"])
        net.mos(f"{name}B", "n", b, a, well, well, body["w"], body["m"], body["l"])
    net.cap("CB", "A", "B", core["Cb"]["w"], core["Cb"]["l"])

    # logic at VDD: fire = EN and BST, D1 = H and SEL
    wn, wp, ln, lp = logic["wn"], logic["wp"], logic["l"], logic["lp"]
    net.nand("NF", "FN0", "EN", "BST", "VDD", "VSS", wn, wp, ln, lp)
    net.inv("IF", "F", "FN0", "VDD", "VSS", 2 * wn, 2 * wp, ln=ln, lp=lp)
    net.inv("IFN", "FN", "F", "VDD", "VSS", 4 * wn, 4 * wp, ln=ln, lp=lp)
    # D1N falls on H to turn M1 on, and rises as soon as EN falls
    net.nand3("ND", "D1N", "H", "SEL", "EN", "VDD", "VSS", g1["nand_wn"], g1["nand_wp"], ln, lp)

    # M5 and M6 gates from VDDB. G6 follows FN through two more stages, so M5
    # is off before M6 pulls A down. G5 falls only once FNE is high as well, on
    # the edge that turns G6 off, so M5 and M6 overlap only while G6 falls.
    g6, g5 = ctl["G6"], ctl["G5"]
    net.inv("IE1", "FE", "FN", "VDD", "VSS", 2 * wn, 2 * wp, ln=ln, lp=lp)
    net.inv("IE2", "FNE", "FE", "VDD", "VSS", 4 * wn, 4 * wp, ln=ln, lp=lp)
    net.inv("IG6", "G6", "FNE", "VDDB", "VSS", g6["wn"], g6["wp"], g6["mn"], g6["mp"])
    net.nand("NG5", "G5", "FN", "FNE", "VDDB", "VSS", g5["wn"], g5["wp"])

    # well of the gate controls, the lower of VSS and LDN
    well = ctl["well"]
    net.mos("MWA", "n", "WG", "LDN", "VSS", "WG", well["w"], well["m"])
    net.mos("MWB", "n", "WG", "VSS", "LDN", "WG", well["w"], well["m"])

    # M4: D4 high in precharge, coupled to G4, G4 follows B below VSS
    g4 = ctl["G4"]
    net.inv("ID4", "D4", "F", "VDD", "VSS", g4["wn"], g4["wp"], g4["mn"], g4["mp"])
    net.cap("CC4", "D4", "G4", g4["cc_w"], g4["cc_l"])
    net.mos("MR4", "p", "G4", "VSS", "D4", "D4", g4["restore_w"])
    net.mos("MF4", "n", "G4", "VSS", "B", "W4", g4["follow_w"], g4["follow_m"])

    # M3: held at VSS in a cell whose BST is set, else the lower of VSS and
    # LDN. The hold's gate KH comes up from BST, which is static over a pulse
    # train, and follows G3 below VSS, so that no device sees more than G3's
    # own swing.
    g3 = ctl["G3"]
    net.mos("MK3", "n", "G3", "LDN", "VSS", "WG", g3["keep_w"], 1, g3["keep_l"])
    net.mos("MF3", "n", "G3", "B", "LDN", "WG", g3["follow_w"])
    net.mos("MH3", "n", "G3", "KH", "VSS", "WG", g3["hold_w"], g3["hold_m"])
    net.inv("IBN", "BN", "BST", "VDD", "VSS", wn, wp, ln=ln, lp=lp)
    net.inv("IBB", "BB", "BN", "VDD", "VSS", wn, wp, ln=ln, lp=lp)
    net.mos("MRH", "p", "KH", "VSS", "BB", "BB", g3["kh_w"], g3["kh_m"])
    net.mos("MFH", "n", "KH", "VSS", "G3", "WG", g3["follow_kh_w"], 1, g3["follow_kh_l"])

    # M1: G1 follows D1 up through a PMOS and falls through MK1 at a slope that
    # keeps LDN under the rating. MK1's gate KO comes up from D1N and follows G1
    # below VSS, and the guard MG1 holds G1 at LDN while LDN is below VSS.
    # D1 falls through a copy of IREF, so that the turn-off slope of G1 hardly
    # moves with the process
    net.mos("ID1P", "p", "D1", "D1N", "VDD", "VDD", g1["wp"], g1["mp"])
    net.mos("ID1N", "n", "D1", "D1N", "DQ", "VSS", g1["wn"], g1["mn"])
    net.mos("ID1C", "n", "DQ", "GM", "VSS", "VSS", g1["fall_source_w"], g1["fall_source_m"],
            core["M2"]["l"])
    net.mos("MR1", "p", "G1", "VSS", "D1", "D1", g1["restore_w"], g1["restore_m"])
    g1_fall(net, g1)

    # M2 gate. E rises on H2, a little before M1's drive, and feeds MS2F, a
    # follower of VF that charges G2 to the mirror level from VDD, so that the
    # mirror line gives no gate charge at each pulse. MS2S, a copy of the
    # mirror, biases the follower. MS2C, a device of MS2F's size on D1N, takes
    # back from VF about the charge that MS2F's channel gives it as G2 rises.
    # When EN falls, E falls at a slope set by IEC, a copy of the mirror, and
    # G2 follows it down, so that M2's current ramps down while M1 is still on.
    g2 = ctl["G2"]
    net.nand("NE", "EN2", "H2", "SEL", "VDD", "VSS", g2["ne_wn"], g2["ne_wp"], ln, lp)
    net.mos("IEP", "p", "E", "EN2", "VDD", "VDD", g2["e_wp"], g2["e_mp"])
    net.mos("IEN", "n", "E", "EN2", "EQ", "VSS", g2["e_wn"], 1)
    net.mos("IEC", "n", "EQ", "GM", "VSS", "VSS", g2["e_ws"], 1, core["M2"]["l"])
    net.mos("MS2F", "n", "E", "VF", "G2", "VSS", g2["wf"], g2["mf"])
    net.mos("MS2C", "n", "D1N", "VF", "D1N", "VSS", g2["wf"], g2["mf"])
    net.mos("MS2S", "n", "G2", "GM", "VSS", "VSS", g2["ws"], g2["ms"], core["M2"]["l"])

    # NS hold: NS to the hold line VNS while EN2 is high, that is whenever the
    # cell is not selected or H2 is low
    hold = ctl["hold"]
    net.mos("MHN", "n", "NS", "EN2", "VNS", "VSS", hold["w"], hold["m"])

    return f".subckt vcsel_slice {SLICE_PORTS}\n{net.text()}\n.ends vcsel_slice"


def g1_fall(net, g1):
    """G1's fall through MK1, KO that follows G1 below VSS, and the guard MG1.

    The unit cell and the bias cell share these devices as they stand."""
    net.mos("MG1", "n", "G1", "VSS", "LDN", "WG", g1["guard_w"], g1["guard_m"])
    net.mos("MK1", "n", "G1", "KO", "VSS", "WG", g1["fall_w"], g1["fall_m"])
    net.mos("MRK", "p", "KO", "VSS", "D1N", "D1N", g1["ko_w"])
    net.mos("MFK", "n", "KO", "VSS", "G1", "WG", g1["ko_w"])
    net.cap("CKO", "D1N", "KO", g1["ko_cap"], g1["ko_cap"])


# ------------------------------------------------------------------
# Bias cell: on except from EN's rise to the hand-over
# ------------------------------------------------------------------
BIAS_PORTS = "LDN VDD VSS EN BST H GB"


def bias_subckt(sizing):
    bias, ctl = sizing["bias"], sizing["control"]
    logic, g1, well = ctl["logic"], ctl["G1"], ctl["well"]
    net = Netlist()
    scale = bias["M1"]["m"] / sizing["core"]["M1"]["m"]

    net.mos("M1", "n", "LDN", "G1", "NS", "W1", bias["M1"]["w"], bias["M1"]["m"], bias["M1"]["l"])
    net.mos("M2", "n", "NS", "GB", "VSS", "VSS", bias["M2"]["w"], bias["M2"]["m"], bias["M2"]["l"])
    body = sizing["core"]["body"]
    net.mos("MB1A", "n", "LDN", "NS", "W1", "W1", body["w"], body["m"], body["l"])
    net.mos("MB1B", "n", "NS", "LDN", "W1", "W1", body["w"], body["m"], body["l"])

    wn, wp, ln, lp = logic["wn"], logic["wp"], logic["l"], logic["lp"]
    net.inv("IH", "HN", "H", "VDD", "VSS", wn, wp, ln=ln, lp=lp)
    net.nand("NB", "BW", "EN", "BST", "VDD", "VSS", wn, wp, ln, lp)
    net.inv("IB", "BWP", "BW", "VDD", "VSS", wn, wp, ln=ln, lp=lp)
    net.nand("ND", "D1", "BWP", "HN", "VDD", "VSS", wn, wp, ln, lp)
    net.inv("ID", "D1N", "D1", "VDD", "VSS", wn, wp, ln=ln, lp=lp)
    net.inv("ID1", "D1B", "D1N", "VDD", "VSS", g1["wn"], g1["wp"], g1["mn"],
            max(1, round(g1["mp"] * scale)))

    net.mos("MWA", "n", "WG", "LDN", "VSS", "WG", well["w"], well["m"])
    net.mos("MWB", "n", "WG", "VSS", "LDN", "WG", well["w"], well["m"])
    net.mos("MR1", "p", "G1", "VSS", "D1B", "D1B", g1["restore_w"], g1["restore_m"])
    g1_fall(net, g1)
    return f".subckt vcsel_bias {BIAS_PORTS}\n{net.text()}\n.ends vcsel_bias"


# ------------------------------------------------------------------
# Driver: references, hold level, hand-over delay and the cells
# ------------------------------------------------------------------
# the kit's ESD diodes from a pad to VDD, with ports VDD PAD VSS
CLAMP_MODELS = ("diodevdd_2kv", "diodevdd_4kv")


def clamp_count(sizing):
    """Number of clamp diodes, after the model and count are checked."""
    clamp = sizing["clamp"]
    if clamp["model"] not in CLAMP_MODELS:
        raise ValueError(f"the clamp must be one of {', '.join(CLAMP_MODELS)}, not {clamp['model']!r}")
    count = clamp["count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"the clamp count must be a positive whole number, not {count!r}")
    return count


def driver_subckt(sizing):
    count = cells(sizing)
    ref, hand = sizing["reference"], sizing["handover"]
    logic = sizing["control"]["logic"]
    net = Netlist()

    # mirror lines with their decoupling. IREF flows through MVF into the
    # diode MREF, so that VF stands one follower's drop above the mirror line
    # GM at the current density of the cells' MS2F.
    net.mos("MVF", "n", "IREF", "IREF", "GM", "VSS", ref["vf_w"], ref["vf_m"], ref["l"])
    net.mos("MREF", "n", "GM", "GM", "VSS", "VSS", ref["w"], ref["unit_m"], ref["l"])
    net.mos("MBREF", "n", "IBIAS", "IBIAS", "VSS", "VSS", ref["w"], ref["bias_m"], ref["l"])
    net.cap("CGM", "GM", "VSS", ref["cap_w"], ref["cap_l"])
    net.cap("CGF", "IREF", "VSS", ref["cap_w"], ref["cap_l"])
    net.cap("CGB", "IBIAS", "VSS", ref["cap_w"], ref["cap_l"])

    # hand-over signals: from EN's rise a copy of the mirror discharges HC (and
    # HC2), so that the delay hardly moves with the process, and EN's fall
    # recharges them at once. H starts M1's drive, H2 the sinks' gates.
    wn, wp, ln, lp = logic["wn"], logic["wp"], logic["l"], logic["lp"]
    for suffix, mirror, buffer in (("", (hand["mirror_w"], hand["mirror_m"]), hand["buffer"]),
                                   ("2", (hand["mirror2_w"], hand["mirror2_m"]),
                                    hand["buffer2"])):
        timing = f"HC{suffix}"
        net.mos(f"MH{suffix}R", "p", timing, "EN", "VDD", "VDD", hand["reset_w"], hand["reset_m"])
        net.mos(f"MH{suffix}S", "n", timing, "EN", f"HQ{suffix}", "VSS", hand["switch_w"],
                hand["switch_m"])
        net.mos(f"MH{suffix}M", "n", f"HQ{suffix}", "GM", "VSS", "VSS", mirror[0], mirror[1],
                ref["l"])
        scales = [int(scale) for scale in buffer]
        if len(scales) % 2 == 0:
            raise ValueError("a hand-over buffer must invert its timing node")
        node = timing
        for number, scale in enumerate(scales):
            out = f"H{suffix}" if number == len(scales) - 1 else f"H{suffix}B{number}"
            net.inv(f"IH{suffix}O{number}", out, node, "VDD", "VSS", scale * wn, scale * wp,
                    ln=ln, lp=lp)
            node = out

    # NS hold line: a diode-connected NMOS takes the charge that NS brings
    # back after each pulse, and a weak PMOS from VDDB keeps the line up
    hold = sizing["control"]["hold"]
    net.mos("MNSD", "n", "VNS", "VNS", "VSS", "VSS", hold["diode_w"], hold["diode_m"])
    net.mos("MNSP", "p", "VNS", "VSS", "VDDB", "VDDB", hold["source_w"], 1, hold["source_l"])

    # clamp from LDN to VDD, for a turn-off that the gate controls do not pace
    for index in range(clamp_count(sizing)):
        net.lines.append(f"XCLAMP{index} VDD LDN VSS {sizing['clamp']['model']}")

    net.lines.append("XBIAS LDN VDD VSS EN BST[0] H IBIAS vcsel_bias")
    for index in range(count):
        net.lines.append(f"XU{index} LDN VDD VDDB VSS EN SEL[{index}] BST[{index}] H H2 GM "
                         "IREF VNS vcsel_slice")
    return f".subckt {CELL} {ports(count)}\n{net.text()}\n.ends {CELL}"


def schematic(sizing=None):
    sizing = sizing or load_sizing()
    header = f"* {CELL}, written by taivo/blocks/vcsel_driver.py from vcsel_driver.toml"
    parts = [header, slice_subckt(sizing), bias_subckt(sizing), driver_subckt(sizing)]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write the {CELL} schematic")
    parser.add_argument("--spice", default=f"cells/{CELL}.spice")
    args = parser.parse_args(argv)
    text = schematic()
    os.makedirs(os.path.dirname(args.spice) or ".", exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(text)
    print(f"wrote {args.spice}")


if __name__ == "__main__":
    main()
