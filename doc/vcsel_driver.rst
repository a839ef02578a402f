VCSEL driver
============

1. Design
---------

The driver ``vcsel_driver`` sinks the current of a common-anode VCSEL at its
LDN pin and boosts every rising edge with capacitors switched below ground, as
in "Power Efficient Current Driver Based on Negative Boosting for High-Speed
Lasers" (sections 3 and 4). It contains 16 unit cells of 30 mA and one bias
cell of 48 mA. Code k enables k unit cells through SEL, and the firing map of
the sizing model fires the boost in n_b(k) of them through BST. This note
describes the schematic cells/vcsel_driver.spice, which the generator
``taivo/blocks/vcsel_driver.py`` writes from taivo/blocks/vcsel_driver.toml
(``make driver``). The driver has no layout yet, so signoff holds the schematic
to each row of the specification.

The following table lists the pins.

=========  =========  =================================================================
Pin        Direction  Description
=========  =========  =================================================================
VDD        supply     3.0 V to 3.3 V, gate controls, mirrors and the hand-over timing
VDDB       supply     precharge of the boost capacitors, the M5 and M6 gate drivers and the
                      NS hold level
VSS        ground     output return and substrate
LDN        analog     laser cathode through the bond wire
EN         input      pulse, high while the laser is on. EN drives the gates of every
                      cell and of the H and H2 timers, and every figure holds for a
                      50 ps edge at the pin (the specification's t_edge). A slower
                      edge raises the overshoot: driven through 20 ohm, the driver
                      fails the overshoot rows at tt and ff_cold.
SEL[15:0]  input      unit-cell current enables, thermometer code, static over a train
BST[15:0]  input      unit-cell boost enables, thermometer code, static over a train
IREF       input      3.75 mA into the follower line VF and the unit mirror reference
                      GM (1:8 against M2). VF stands above the supply at ss_hot
                      (section 2), so a source on the chip's own supply cannot
                      deliver this current there (miss:vf_headroom).
IBIAS      input      3.69 mA into the bias mirror reference (1:13 against the bias M2)
=========  =========  =================================================================

2. Unit cell and its gate controls
----------------------------------

Each cell keeps the devices M1 to M6 and Cb of the unit cell and adds its gate
controls. Every transistor is written as m devices of one finger of at most
20 um, as the extraction sees it.

The following table lists the core devices of one cell where they differ from
the unit cell ``vcsel_unit``.

======  ====================  ==================================================
Device  Size                  Reason
======  ====================  ==================================================
M1      24 x 20 um            0.8 of the unit cell's width, which trims the gate
                              charge of the hand-over and M1's share of the LDN
                              capacitance.
M2      16 x 20 um            A quarter of the unit cell's width, so that its
                              follower charges a quarter of the gate
                              capacitance. Its saturation voltage of about 0.55 V
                              still fits under NS at code 16 and 3.0 V.
M4      3 x 10 um             It returns B to VSS in the low phase and takes
                              M5's recharge current. Its gate follows B below
                              VSS, and the charge of that node comes out of the
                              boost.
M5      12 x 10 um            It recharges Cb within the low phase of the train,
                              which at ss_hot starts about 1.2 ns after EN
                              falls, and its gate charge comes from VDDB.
M6      12 x 20 um            Its gate charge comes from VDDB and counts in the
                              boost energy.
Cb      44 x 44 um, 2.91 pF   See section 4.
======  ====================  ==================================================

The following table lists the gate controls of one cell. The wells of the
isolated control devices (WG) sit at the lower of VSS and LDN through a pair
of body switches.

======  ======================================================================
Gate    Control
======  ======================================================================
G5, G6  F = EN and BST, buffered at VDD. G5 goes to VDDB first and turns M5
        off, and G6 follows two stages later (FE, FNE). G5 is a NAND of FN and
        FNE from VDDB, so that after the pulse it falls on the same edge of FNE
        that turns G6 off, and not two stages before it. At tt G5 passes half
        VDD 0.02 ns before G6, so M5 and M6 still overlap while G6 falls.
G4      D4 is high in the idle phase. A 0.1 pF coupling cap and a PMOS from D4
        set G4, and an isolated NMOS with its gate at VSS pulls G4 down to B
        while B is below VSS. When EN falls, D4 lifts G4 by coupling before the
        PMOS restores it, so that no device spans the swing of G4.
G3      In a cell whose BST is set, MH3 holds G3 at VSS, so that M3 conducts
        while B is below VSS and releases as B rises to about one threshold
        below VSS. MH3's gate KH comes up from BST and follows G3 below VSS. In
        a cell whose BST is low, an NMOS with its gate at B pulls G3 to LDN
        while LDN is below VSS, so M3 stays off.
G1      D1 = H and SEL and EN. G1 rises from D1 through a PMOS and follows D1
        down when EN falls. D1 falls through a copy of IREF, so that the
        turn-off slope keeps LDN within the rating and hardly moves with the
        process. The guard MG1 holds G1 at LDN while LDN is below VSS, and a
        2 um NMOS whose gate follows G1 below VSS keeps G1 at VSS while M1 is
        off.
G2      A source follower MS2F (2 x 20 um) from the line VF, loaded by a sink
        MS2S (2 x 5 um) on GM that draws a quarter of IREF, so that G2 sits at
        GM's level while the follower's drain E is high. E = NAND(H2, SEL)
        inverted: the NAND NE drives EN2, a PMOS IEP (8 x 10 um) lifts E, and
        an NMOS IEN in series with a starved NMOS IEC on GM (5 um) lowers it,
        so that G2 falls at a paced slope when EN falls. While E is low the
        sink holds G2 at VSS. The gate charge of M2 comes from VDD through E,
        not from the mirror line. MS2C, a copy of MS2F with drain and source on
        D1N, takes from VF about the channel charge that MS2F draws as it
        turns on.
NS      While EN2 is high (EN low or the cell unselected) MHN (10 um) connects
        NS to VNS, and it sources and sinks. VNS is a diode MNSD (2 x 20 um)
        fed by a weak PMOS MNSP (2 um, 2 um long) from VDDB, 0.78 V at tt.
======  ======================================================================

H rises a set time after EN: a copy of GM (2 x 20 um) empties the node HC
from EN's rise, and H follows HC through a tapered buffer to the 17 cells. H2,
which enables the followers, is made the same way from its own copy of GM
(3 x 15.2 um) and node HC2, and rises about 0.1 ns before H. The delay is set
so that M1 conducts as LDN comes back above VSS at code 16 at tt, and it also
serves as the time-out for codes at which LDN never goes below VSS. The boost
itself starts on the chain of gates from EN to G6, so the two move apart over
the corners (miss:handover_timing, section 4).

The bias cell is an isolated M1 with the same gate control as a unit cell's
M1, in series with a bias M2 of 26 x 20 um on its own mirror line. Its D1 is
low from EN's rise to H while BST[0] is set, so that it does not conduct while
LDN is below VSS, and high otherwise.

The reference is a stack: MVF (8 x 20 um) in diode form on top of the mirror
diode MREF (2 x 20 um), both carrying IREF, so that VF = IREF sits one
follower gate-source voltage above GM. The followers of the slices carry a
quarter of IREF in a quarter of MVF's width, so G2 meets GM's level. VF is
3.06 V at tt and 3.45 V at ss_hot, above the 3.0 V supply there
(miss:vf_headroom).

Three cap_cmim of 160 x 160 um at the top of the driver hold the reference
lines: XCGM on GM, XCGF on VF = IREF and XCGB on IBIAS, all to VSS. Each takes
25,600 um2, and the three take 76,800 um2, about 4.2 times the unit cell's area
of 18,449 um2 (Unit cell of the VCSEL driver, section 4). With the kit's
typical cmim values of 1.5 fF/um2 of area and 0.04 fF/um of perimeter, each is
38.43 pF, of which 0.03 pF is perimeter. The followers take M2's gate charge
from E, but the line VF still needs its cmim. On the pulse bench's deck at tt
with two-pulse trains of codes 8 and 16, the schematic without the cmim on VF
and without MS2C overshot by 21.4% at code 8 and 23.9% at code 16, and without
the cmim on VF alone the code-16 current dipped under 90% after its first
crossing, for a rise of 1.2 ns (miss:reference_cmim). The bias cell's M2 still sits on
the static line IBIAS (miss:bias_line_unbuffered).

Two of the kit's diodevdd_4kv ESD diodes, each drawn from the SG13_dev esd
PCell, clamp LDN to VDD. LDN is on the p+ side (the device's PAD terminal) and
VDD on its n-well. The diodes are reverse biased in every paced phase, by
1.5 V at the idle level and by up to VDD plus 1.3 V while LDN is below VSS
(section 8), far from the 11.8 V breakdown of the kit's model. They conduct
only when LDN rises about 0.6 V above VDD, as after a loss of the supply during
a pulse, when they carry the wire's current into the falling rail (section 7).
The two add 83 fF to LDN at its idle level, which the sizing model adds to the
9.9 pF of the extracted unit cells and the pad (Sizing model of the boost,
section 1). The substrate diode of the kit's subcircuit lies between VSS and
VDD and does not load LDN.

The pair was chosen among the candidates of the plan ("TAIVO architecture",
section 3) in trials of the supply-loss case at ff_cold, made before the well
junctions were loaded. One diode (0.04 pF on LDN) left the devices on LDN
with little margin, and the nBuLay Schottky schottky_nbl1 (40 x 40 units)
held LDN lower but put 1.56 pF on LDN, 19 times the pair's 0.08 pF, and needs
nBuLay of its own. The capacitances are ngspice's AC readings at LDN's idle
level at 27 C. The dpantenna was not tried, because its model is fitted for
reverse bias and 0.5 A needs tens of thousands of um2. With the well junctions
the pair holds LDN at 2.05 V at ff_cold (section 7).

Magic's IHP extraction has no ESD device, so the driver's layout will need an
extracted netlist of the project's own in which the kit's KLayout LVS deck,
which has an extraction for diodevdd_4kv, supplies the two clamps. The driver
has no layout yet, and this route is listed on the pending list
(extraction:clamp_diode).

3. Phases and sequencing
------------------------

The following table gives the sequence of one pulse in a cell whose SEL and
BST are set. The times come from the pulse bench's deck at tt (the deck of
``signoff sim signoff/vcsel_driver.toml pulse --corner tt --schematic``) with
a single code-16 pulse and the nodes of slice xu0 saved. They count from EN's
rise through half VDD at 0.525 ns, and after EN falls from its fall through
half VDD. LDN reaches -0.95 V.

=========  =================================================================
Time       Event
=========  =================================================================
idle       A at VDDB, B at VSS, G4 high, M1 off with G1 at VSS, E low and M2
           off with G2 at VSS, NS held at VNS (0.78 V) by MHN, the bias cell
           on, LDN at VDD - 1.5 V.
+0.25 ns   F rises. D4 falls at +0.31 ns, which couples G4 down, and G5 turns
           M5 off at +0.55 ns.
+0.59 ns   H2 rises. EN2 falls at +0.67 ns and E passes half VDD at
           +0.76 ns, so the follower lifts G2 through 1 V at +0.80 ns and M2
           starts to empty NS while M1 is still off.
+0.69 ns   G6 passes half VDD, M6 pulls A to VSS and B falls to -1.34 V at
           +0.79 ns. M3 pulls LDN down with it to -0.95 V at +0.84 ns. H rises
           at +0.69 ns.
+0.78 ns   LDN falls through VSS, and MG1 pulls G1 down with it. D1 passes
           half VDD at +0.86 ns.
+0.93 ns   LDN comes back above VSS: the hand-over. NS stands at 0.19 V
           (0.10 V at its lowest), so NS and LDN meet far below NS's settled
           level of about 1.1 V (miss:ns_hold). G1 passes half VDD at
           +0.97 ns.
EN falls   H2 falls at +0.60 ns, EN2 rises at +0.81 ns and E falls at
           +1.00 ns through the starved IEC, and G2 passes 0.8 V at +1.68 ns.
           F falls at +0.27 ns and D4 rises at +0.38 ns, so G4 turns M4 on to
           return B to VSS. D1N rises at +0.59 ns, and D1 falls through a
           copy of IREF, so G1 passes 90% at +1.02 ns and half VDD at
           +2.13 ns, and the current falls from 90% at +1.31 ns to near the
           bias level at +1.56 ns. G5 falls at +0.78 ns and G6 at +0.80 ns,
           so M6 turns off as M5 starts to recharge Cb. G1 ends the period at
           0.44 V and not at VSS (miss:train_drift).
=========  =================================================================

The bias cell turns off from EN's rise to H when BST[0] is set, because the
bias device would conduct backwards while LDN is below VSS.

4. Boost capacitor, precharge, hand-over, firing map and energy
---------------------------------------------------------------

The sizing model (Sizing model of the boost) chooses 2.20 pF per cell with a
precharge level that falls as the supply rises, and the firing map n_b = 8,
11 and 16 at codes 8, 12 and 16. The schematic precharges A to VDDB, because
the falling precharge level is not built, and its cmim of 44 x 44 um (2.91 pF)
brings the code-16 release close to the step at tt (miss:sizing_model_losses).

M5 recharges A once G6 is low, and M4 holds B at VSS against the recharge
current. The following table gives A and B of slice xu0 0.1 ns before the
second pulse of the code-16 train at ss_hot, where the low phase is shortest,
because G6 falls about 1.2 ns after EN there. The earlier schematic is that
of commit a839e66 (M4 2 x 10 um, M5 6 x 10 um, G5 an inverter of FN with a
2 um pull-down). Both come from the pulse bench's deck at ss_hot (the deck of
``signoff sim signoff/vcsel_driver.toml pulse --corner ss_hot --schematic``)
with the code-16 train alone, of four pulses for the earlier schematic and
two for this one, read at 6.4 ns.

==================  =========  =========  ================
Schematic           V(A) (V)   V(B) (V)   V(A) - V(B) (V)
==================  =========  =========  ================
commit a839e66      2.64       0.35       2.28
this one            2.89       0.14       2.75
==================  =========  =========  ================

The Cb charge is 92% of a full precharge to 3.0 V before the second pulse,
against 76% before.

The boost falls short at ss_hot (section 5) and overshoots at tt and ff_cold
as soon as Cb is made larger. The following table gives the worst of two
code-16 pulses on the same deck at each corner, with only the cmim changed
(M4 4 x 10 um and H's copies at 20 um and 15.2 um in the rows of 48 and
50 um). The last row moves the sources of every M5 to an ideal source of
2.775 V at tt and ff_cold and 3.0 V at ss_hot, the falling level of the
sizing model, which the driver does not have.

=====================================  ==============  ==============  ==============
Cb                                     ss_hot rise     tt overshoot    ff_cold
                                       (ps)            (%)             overshoot (%)
=====================================  ==============  ==============  ==============
44 x 44 um, 2.91 pF                    608             1.5             1.4
48 x 48 um, 3.46 pF                    446             7.1             10.2
50 x 50 um, 3.76 pF                    314             11.4            14.9
52 x 52 um, ideal falling level        300             4.5             6.4
52 x 52 um, ideal level, code 8        none            4.3             13.5
=====================================  ==============  ==============  ==============

With a precharge to VDDB no cmim both lifts ss_hot and holds tt and ff_cold
within 10%, which is the empty window of the design review (DR8). The falling
level would hold code 16 at tt and ff_cold with the cmim sized at ss_hot, but
not code 8 at ff_cold with six cells fired, and ss_hot still rises in 300 ps
against the reference's 502 ps. The level is absolute (3.0 V at VDD = 3.0 V,
0.75 V less per volt), so it needs a voltage reference, and the driver's only
references are the currents IREF and IBIAS. A level from IREF through a kit
resistor moves with the resistor's spread, which no corner of the
specification varies, and a level from gate-source voltages moves with the
thresholds over process and temperature. The level is therefore not built
(miss:falling_precharge).

M1's drive starts on H, a delay from EN's rise set by a copy of the mirror,
while the boost starts on the chain of gates from EN to G6, so the two move
apart over the corners (miss:handover_timing). The following table gives
three attempts to start M1's drive from the boost's own state, on the same
deck with two-pulse code-16 trains. In all three G6 was driven through a NAND
of F and FE, and M4 and M5 had 4 and 12 fingers.

=========================================  ======================  ======================
Start of M1's drive                        tt                      ss_hot
=========================================  ======================  ======================
H from G6 of slice xu0 through H's         1638 ps to the last     no step: the current
tapered buffer, Cb 4.06 pF                 90% crossing, LDN to    never reaches 90%
                                           4.56 V
D1N from the cell's own G6 in a fired      154 ps, overshoot       986 ps, LDN to 3.12 V
cell, H in the others, Cb 4.06 pF          20.9%
D1N from GX, an inverter copy of the       906 ps, LDN to 3.49 V   501 ps, LDN to 3.84 V
command that drives G6, Cb 2.91 pF
=========================================  ======================  ======================

H through its buffer to the 17 cells rose about 0.85 ns after G6 at tt. From
the cell's own command D1 passed half VDD 0.29 ns after GX at tt, after LDN
had come back above VSS, so M1 conducted late and LDN rang above the rating.
A sense of B rising towards the release level comes later still. On the
schematic of commit a839e66 B reached its lowest level 0.12 ns before LDN came
back above VSS at tt and 0.10 ns before at ss_hot, while D1 takes about
0.3 ns to rise at tt. M1's drive therefore stays on H, set at tt, and a start
from the boost's state needs a faster path from the start to G1 than D1 and
the restore MR1 give.

The schematic fires 6 cells at code 8 and the model's 11 and 16 at codes 12
and 16 (benches/pulse.sp, held by ``tests/test_pulse_train.py``). With the
sink of section 2, the model's 8 cells at code 8 overshoot by 18.9% at tt and
32.9% at ff_cold. The following table gives the code-8 overshoot of the first
and worst pulse of four-pulse trains on the pulse bench's deck with the
schematic of commit 2233401 and only nb_8 changed (the deck of ``signoff sim
signoff/vcsel_driver.toml pulse --corner CORNER --schematic``, read with
``taivo.sim.train_post.pulses``).

==========  ============  ============  ============
n_b(8)      tt (%)        ss_hot (%)    ff_cold (%)
==========  ============  ============  ============
8 (model)   18.9          3.6           32.9
7           7.0, 7.0      4.5, 4.5      18.5, 21.5
6           3.3, 3.3      5.7, 5.7      6.2, 8.6
==========  ============  ============  ============

Seven cells still overshoot at ff_cold, and six hold the row at every corner,
so the map fires six. The rise of code 8 has no row of its own.

The energy drawn from VDDB in the period around the last pulse of the
code-16 train, over the VCSEL's energy in the same period, is the boost
energy row. The pulse bench splits it into the terms of the devices that draw
from VDDB, each read from PSP's terminal currents of the device in every
slice and grouped by the node that it feeds, and the remainder to the figure
is printed. The Cb charge of slice xu0 is split again into the charge stored
before the boost, the charge that leaves while LDN is below VSS, the charge
that leaves above VSS and the charge left at the lowest V(A) - V(B) of the
pulse. PSP's terminal currents leave out the charging currents of a device's
own capacitances, which add up to nothing over the period because its node
voltages come back to where they started. ``tests/test_vddb_probe.py``
compares the reading of one 12 x 10 um PMOS with a 0 V source on its supply,
forward and reversed, within 1%. The following table gives the split
(``signoff sim signoff/vcsel_driver.toml pulse --corner CORNER --schematic``,
energy_pct_*_16 and cb_pc_*_16).

======================================  ========  ========  ========
Term                                    tt        ss_hot    ff_cold
======================================  ========  ========  ========
Cb recharge through M5 (%)              15.10     12.63     16.36
M6 gate drive, IG6P (%)                 3.90      3.52      4.02
M5 gate drive, NG5PA and NG5PB (%)      1.50      1.36      1.55
NS hold level, MNSP (%)                 0.045     0.027     0.057
remainder (%)                           0.0000    0.0000    -0.0002
boost energy (%)                        20.55     17.54     21.98
Cb of xu0, stored (pC)                  9.78      7.88      10.77
Cb of xu0, out while LDN < VSS (pC)     3.88      1.91      4.86
Cb of xu0, out while LDN > VSS (pC)     4.43      4.62      4.26
Cb of xu0, left (pC)                    1.47      1.34      1.65
======================================  ========  ========  ========

Less than half of the stored charge leaves Cb while LDN is below VSS, where it
builds the current; the charge that leaves above VSS charges LDN's
capacitance back up after the hand-over and feeds M3 while B rises to the
release level. The Cb term includes any current of M5 while M6 still
conducts after the pulse (miss:m5_m6_overlap). The sizing model's energy
terms at the schematic's sizes (Sizing model of the boost, section 10) are
16.0%, 4.13%, 1.56% and 0.050% at tt, each within 20% of the bench's, but it
puts 6.59 pC of a cell's charge below VSS and 1.12 pC above
(miss:sizing_model_losses).

5. Figures
----------

Every driver bench (pulse, stress, leakage and dnl) loads the isolbox
junctions of the unit cell (build/models/vcsel_unit_wells.spice) on W1, W3 and
W4 of every slice, tied to VDD and VSS, with a .nodeset at VSS on the wells,
because an operating point from scratch can leave a well far below VSS
(miss:isolbox_dc_solution). These are the drawn junctions of the unit cell
``vcsel_unit``, since the driver has no layout. The bias cell's W1 and the
gate controls' WG have no drawn well, so they carry none
(miss:wells_not_drawn).

The pulse bench benches/pulse.sp runs four-pulse trains of the locked pulse
parameters at codes 8, 12 and 16 with the boost on, and at code 16 with BST
all low. ``taivo.sim.train_post`` takes each rise and overshoot as the worst
over the four pulses and each settled current as the least. The rise ratio
takes the boosted rise to its last upward 90% crossing over the quickest
reference rise to its first. The drift of a train is the change from its first
pulse to its last, of the settled current in percent of the first pulse's step
and of the idle current before the pulse in mA, and the largest drift is the
change from the first pulse of the greatest size. The settling of a pulse is
the change of the current from the mean of the pulse's second-last 0.5 ns to
the mean of its last 0.5 ns, in percent of its own step, and the bench prints
the largest of each train with its sign. The bench also prints V(NS) of slice
xu0 at every hand-over: the time at which LDN first comes back above VSS
within 2 ns of EN's rise, or, where LDN stays above VSS, the time at which the
current first reaches 90% of its step, and the lowest LDN of every pulse
(ldn_low_v_RUN_N).

The following table gives the figures on the schematic (``signoff sim
signoff/vcsel_driver.toml pulse --corner CORNER --schematic``, with the well
junctions). The idle currents and the lowest LDN of each pulse come from the
same run folders through ``taivo.sim.train_post.pulses``.

================================================  ========  ========  ========  ===============
Figure                                            tt        ss_hot    ff_cold   Limit
================================================  ========  ========  ========  ===============
rise ratio, code 16                               0.498     1.21      0.456     0.5
boosted rise, code 16 (ps)                        179       608       156       300 (stretch)
reference rise, first 90%, least and worst (ps)   359, 372  503, 509  343, 346
overshoot, code 8 (%)                             1.8       4.4       8.1       10
overshoot, code 12 (%)                            3.1       2.1       7.9       10
overshoot, code 16 (%)                            1.5       1.1       2.3       10
overshoot, code 16, BST all low (%)               20.0      3.5       25.1
settled current, code 16, first pulse (A)         0.501     0.456     0.508
settled current, code 16, least (A)               0.498     0.451     0.506
settled current, codes 8 and 12, least (A)        0.280,    0.258,    0.284,
                                                  0.391     0.358     0.395
settled drift, code 16 (%)                        -0.64     -1.29     -0.40
settled drift, code 16, BST all low (%)           -0.72     -1.40     -0.53
settled drift, code 12 (%)                        -0.51     -0.79     -0.44
settled drift, code 8 (%)                         -0.43     -0.32     -0.32
idle current before pulses 1 to 4, code 16 (mA)   47.5,     44.2,     48.2,
                                                  43.6,     37.3,     48.0,
                                                  41.4,     37.9,     48.0,
                                                  41.0      38.2      48.0
idle drift, code 16, BST all low (mA)             -10.2     -0.2      +3.6
idle drift, code 12 (mA)                          -11.1     +1.0      +3.7
idle drift, code 8 (mA)                           -6.7      +5.0      +7.8
largest settling, code 16 (%)                     -0.72     -0.61     +0.56     1 (issue)
largest settling, code 16, BST all low (%)        -6.99     -1.74     -2.20
largest settling, code 12 (%)                     -0.65     -1.62     -0.64
largest settling, code 8 (%)                      +0.43     -1.88     +0.95
V(NS) at the hand-overs, code 16 (V)              0.16      0.12      0.20
                                                  to 0.19   to 0.13   to 0.23
V(NS) at the hand-overs, code 8 (V)               0.34      0.83      0.25
                                                  to 0.41             to 0.27
lowest LDN in pulses 1 to 4, code 16 (V)          -0.95,    -0.42,    -1.13,
                                                  -1.02,    -0.37,    -1.19,
                                                  -1.05,    -0.40,    -1.20,
                                                  -1.05     -0.41     -1.20
lowest LDN in pulses 1 to 4, code 12 (V)          -0.64     +0.02     -0.86
                                                  to -0.69  to +0.04  to -0.93
lowest LDN in pulses 1 to 4, code 8 (V)           +0.13     +0.62     -0.18
                                                  to +0.16            to -0.20
boost energy (%)                                  20.5      17.5      22.0      15
largest current before a pulse (A)                0.048     0.049     0.056
highest LDN while EN is high (V)                  2.12      1.74      2.20
highest LDN after EN falls (V)                    3.22      2.30      3.57      3.3 (rating row)
================================================  ========  ========  ========  ===============

The boost meets the rise ratio at tt, with little margin, and at ff_cold. At
ss_hot the precharge of 3.0 V on the bcs cmim releases well short of the step,
and the rest of the rise follows the wire without boost (section 4,
miss:falling_precharge). At ss_hot LDN stays above VSS at codes 8 and 12, and
at tt it does at code 8 with six cells fired, so those hand-overs are read at
the 90% crossing. With the recharge completing within the low phase, the later
code-16 pulses at ss_hot reach -0.37 V to -0.41 V, close to the first pulse's
-0.42 V.

Codes 8, 12 and 16 meet the overshoot row at every corner with the bench's
ideal IREF source, which lifts VF above the supply at ss_hot. Code 8 fires six
cells (section 4). Fed from a current mirror on VDD, the driver fails the
overshoot rows at ss_hot at codes 8, 12 and 16, and its settled current falls
well short of the table wherever VF would stand near or above the supply, at
ss_hot and at the 3.0 V crossings among them.

NS still meets LDN far below its settled level: M2 turns on from H2 about
0.15 ns before LDN comes back above VSS and empties NS
from its hold level of 0.78 V to about 0.18 V at code 16, so the charge that
NS takes back from LDN through M1 adds to the current as LDN rises
(miss:ns_hold, miss:m2_gate_own_timer). With the model's eight cells at code
8 that charge set an overshoot of 18.9% at tt and 32.9% at ff_cold. The
following table lists the attempts on that cause, made on the schematic of
commit 2233401 before the map was changed: each a change of taivo/blocks/vcsel_driver.toml, or of the
netlist for the last row, run on the pulse bench's deck at tt with trains of
codes 8 and 16 only and eight cells fired at code 8 (the deck of ``signoff
sim signoff/vcsel_driver.toml pulse --corner tt --schematic`` with the
changed netlist, read with ``taivo.sim.train_post.pulses``). H2 is later with
a narrower GM copy for HC2, and the hold level is higher with a 10 um diode
fed by a 4 um PMOS of 0.5 um length.

==============================  =========  =========  ==============  ==============
Change                          H2 at tt   VNS (V)    Overshoot,      Rise, code 16,
                                (ns)                  code 8 (%)      worst (ps)
==============================  =========  =========  ==============  ==============
none (that schematic)           1.093      0.78       17.8 to 18.9    171
mirror2_w 12.3                  1.144      0.78       16.0 to 17.7    774
mirror2_w 12.3, VNS raised      1.144      1.45       9.9 to 13.4     804
mirror2_w 10.0                  1.194      0.78       14.5 to 16.5    874
mirror2_w 10.0, VNS raised      1.194      1.45       12.0 to 14.9    868
MS2F's drain on D1, MHN's gate  none       0.78       16.8 to 18.7    886
on D1N, NE and IE* removed                            (two pulses)    (two pulses)
==============================  =========  =========  ==============  ==============

Every change that turned M2 on later let the code-16 current dip under 90% of
its step after its first crossing, so the rise to the last crossing went past
the 300 ps stretch row and the ratio past 0.5. A fixed hold level cannot suit
every code, because the NS that meets LDN without a step differs from code to
code. The map change holds the row instead, and the NS step at the hand-over
stays listed.

The boost energy exceeds the row at every corner, where Cb is recharged from
VDDB. A precharge level that falls as the supply rises is the fix that the
sizing model found for the energy and the corner spread, and it is not built
(section 4, miss:falling_precharge). The pulse bench splits the figure into
its terms (section 4). After EN falls LDN reaches 3.57 V at ff_cold, above the
3.3 V rating (miss:ldn_after_fall_driver).

The settled current of code 16 is 0.498 A at tt against the 0.528 A of 16
unit cells and the bias cell, 0.451 A at ss_hot and 0.506 A at ff_cold
(miss:settled_current_ss). The dnl bench's DC sum at code 16 at tt is
508.0 mA, the mean of its 40 mismatch samples (section 6), against 501 mA
settled in the first pulse of the pulse bench and 498 mA in the fourth.
Both lie under 528 mA because M2, with NS near 1.1 V, conducts 28.9 mA where
the mirror gives 30 mA at GM's 1.62 V. The remaining 1.5% between the DC sum
and the pulse is the gate line: at the end of a code-16 pulse at tt G2 sits at
1.609 V against 1.619 V in the DC operating point, because VF and GM are still
recovering on their cmim from the hand-over, and M2's transconductance of
53 mS per cell at 28.9 mA turns 10 mV into about 1.8% of its current. At
ss_hot M1 and M2 in series also run short of headroom at 3.0 V.

Over the four-pulse trains the settled current moves by -0.64% of the step at
tt and -0.40% at ff_cold at code 16, and by -1.29% at ss_hot. The idle current
does not come back to the bias level: at tt it is 47.5 mA before the first
pulse and 41.0 mA before the fourth. The window is read before the driver has
settled from the last turn-off. In a two-pulse code-16 train at tt on the
pulse bench's deck with the schematic of commit a839e66, over the last ns
before the third edge LDN still rang between 1.49 V and 2.16 V and the current
between 20 mA and 102 mA, M5 had recharged A only to 3.22 V with VDDB still
drawing 12 mA into the 16 Cb, and G1 of a fired cell, which follows D1's paced
fall, stood at about 0.5 V (miss:train_drift). With M5 of 12 fingers, A
stands at 3.29 V 0.1 ns before the end of the first period at tt.
The current still moves by more than 1% of the step between the last two
0.5 ns windows in codes 8 and 12 at ss_hot and in every reference train, where
VF and GM recover slowly (miss:settling_in_pulse).

The follower's settling was checked against a hand calculation at one point
(``python -m pytest tests/test_g2_settling.py``, ``taivo.sim.g2_settling``).
The driver runs at code 16 at tt with EN held high, nothing fired and LDN held
at the code-16 settled level, and a 5 ps current pulse draws 20 fC from G2 in
every slice. From the operating point's device values, the capacitance on G2
is 936 fF (cgg and both gate overlaps of M2 and the small terms of MS2F and
MS2S), and the follower's output conductance is 4.64 mS, so the hand
calculation gives a step of 21.4 mV and a time constant of 202 ps. The
transient gives 19.5 mV and 220 ps, within 9% of both, and the test holds the
two within 20%. The gate line settles with a time constant of about 0.2 ns,
twice the 0.1 ns that the plan asks for.

The following table gives the code-16 trains at tt over 20 pulses (``make
train-20``, the pulse bench with ``--at n_pulses=20``), read pulse by pulse
from the run's train_on_16.txt and train_off_16.txt with
``taivo.sim.train_post.pulses``. The first four pulses are those of the
four-pulse train.

=====  ============  =========  =========  =========  =========  =======  ============  =========
Pulse  Settled (mA)  Idle (mA)  Rise (ps)  Overshoot  Settling   V(NS)    Settled, BST  Rise, BST
                                           (%)        (%)        (V)      low (mA)      low (ps)
=====  ============  =========  =========  =========  =========  =======  ============  =========
1      500.6         47.5       179        1.5        -0.72      0.190    489.9         359
2      499.2         43.6       170        0.4        +0.04      0.170    488.3         372
3      498.3         41.4       166        0.3        +0.21      0.161    487.3         370
4      497.7         41.0       165        0.3        +0.25      0.159    486.7         369
10     496.7         40.8       164        0.2        +0.27      0.158    485.5         366
20     496.6         40.8       164        0.2        +0.27      0.158    485.4         366
=====  ============  =========  =========  =========  =========  =======  ============  =========

The train settles within about four pulses: the settled current of code 16
moves by -0.89% of the first pulse's step over 20 pulses, and by 1.1 mA from
the fourth pulse on, and the rise, the overshoot and V(NS) at the hand-over
repeat from pulse to pulse. The idle current settles at 40.8 mA, 6.7 mA under
its level before the first pulse (miss:train_drift). The bench's ratio over 20
pulses is 0.498, as over four. Rise is to the last upward 90% crossing, which
here is also the first. The run took 1610 s on one core while other
simulations ran beside it.

The specification's ranges allow corners that the three locked ones do not
cover. ``make crossings`` runs the pulse bench on the schematic at five
crossings (signoff/studies/crossings.toml, which includes the driver's own
configuration with the locked limits and adds the corners) and prints one
table with ``taivo.sim.crossings``. The following table gives its run on this
schematic, outside CI.

==========  =====================================  ======  ========  ========  ==========  ==========  ==========  =======
Crossing    Process, supply, temperature, cmim     Rise    Boosted   Ref.      Overshoot   Overshoot   Overshoot   Boost
                                                   ratio   rise      rise      8 (%)       12 (%)      16 (%)      energy
                                                           (ps)      (ps)                                          (%)
==========  =====================================  ======  ========  ========  ==========  ==========  ==========  =======
tt_low      tt, 3.0 V, 27 C                        1.14    498       439       3.2         2.5         2.6         18.0
ss_cold     ss, 3.0 V, -40 C, bcs                  1.28    524       410       4.7         3.8         4.5         16.8
ff_hot_low  ff, 3.0 V, 125 C, wcs                  0.71    345       484       2.5         1.5         1.5         19.7
ss_wcs      ss, 3.0 V, 125 C, wcs                  0.81    407       504       3.6         2.0         1.6         19.2
ff_bcs      ff, 3.3 V, -40 C, bcs                  1.64    562       343       4.5         3.8         3.4         19.8
==========  =====================================  ======  ========  ========  ==========  ==========  ==========  =======

Every crossing misses the rise ratio and the boost energy and, with the
bench's ideal IREF source, meets the overshoot rows, each listed as a miss of
its own (miss:crossing_NAME). The boost releases short of the step at 3.0 V
and with the small cmim, which is the window that the falling precharge level
would open (section 4). At ff_bcs LDN also reaches 3.60 V after EN falls.

6. Mismatch
-----------

The DNL bench benches/dnl.sp measures the unit current of every cell in DC.
LDN is held by a source at the settled level of code 16, VDD - vcsel_vknee -
(vcsel_rs + rw) x (i_bias + 16 x i_unit), which is 1.243 V at tt. EN is held
high, so H is high and M1 conducts in the bias cell and in every selected
cell, and BST is all low. One DC sweep steps the code from 0 to 16 and enables
cells 0 to k - 1 at code k. SEL of the next cell ramps over the half code
between two points, so that each point takes about half the Newton steps of a
full switch (22 s against 52 s for one sample on one core). The unit current
I_k of cell k is the step of the LDN current from code k to code k + 1.
``taivo.sim.dnl_post`` reads the whole codes only, takes the LSB as the mean
of the 16 unit currents and prints the largest of abs(I_k / LSB - 1) as
``dnl_max_lsb``.

The bench loads the well junctions of every slice with a nodeset at VSS, like
the other driver benches, and runs at a reltol of 1e-4. At the default 1e-3
ngspice accepted sweep points at which an unselected cell's isolbox edge
junction sat past its 9.7 V breakdown, with W1 near -4.6 V and the cell
sinking about 3 mA (miss:isolbox_dc_solution). Such points gave a unit
current of 39.5 mA without mismatch and up to 0.35 LSB over the 40 samples.
At 1e-4 every sample reads as it did before the junctions were loaded.

This is the DNL of a thermometer code. Code k enables k cells, so each code
step adds exactly one unit current and the DNL of a step is that of the cell
it enables. A sweep that selected one cell at a time, run on the deck of
mismatch sample 1, gave every unit current within 1e-5 mA of this sweep, so
the cells do not load each other and the order in which they are enabled does
not matter. The shared mirror reference moves every unit current alike, so it
sets the gain of the driver and not its DNL.

Without mismatch every cell carries 28.91 mA at tt and the bias cell 45.88 mA
(``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic
--samples 0``). The second reading, all 16 cells selected at once in an
operating point of its own less the bias cell and divided by 16, is held
within 0.1% of it by ``tests/test_dnl.py``. The code-16 sum of the sweep,
the mean over the 40 samples below, is 508.0 mA against the 528 mA of 16 unit
cells of 30 mA and the 48 mA bias cell, because M2 runs at NS near 1.1 V where
the mirror diode MREF stands at GM's 1.62 V (section 5).

The row is judged over the 40 mismatch samples of the specification at tt
(``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic``). The
following table gives the result on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - dnl_max_lsb, mean of 40 samples (LSB)
     - 0.0140
     -
   * - dnl_max_lsb, sigma (LSB)
     - 0.0033
     -
   * - dnl_max_lsb, mean + 3 sigma (LSB)
     - 0.024
     - 0.25
   * - dnl_max_lsb, least and largest sample (LSB)
     - 0.0084, 0.0229
     -
   * - LSB, least and largest sample, and sigma over the samples (mA)
     - 28.60, 29.18, 0.14
     -

The row holds on the schematic by a factor of ten. The followers MS2F and
their sinks MS2S carry mismatch of their own, and it enters the row through
G2.

7. Voltage stress
-----------------

The stress bench (``python3 -m taivo.sim.stress``, a command bench of
signoff) reads the netlist that signoff gives it, follows its subcircuits down
from ``vcsel_driver`` and visits every sg13_hv_nmos and sg13_hv_pmos instance,
1170 on the schematic, of which the NAND that now drives G5 added two to each
slice. It writes one ngspice deck for each case with the pulse
bench's load and well junctions, one pulse of the locked width and a 5 ps
maximum step, and saves only the nodes of those devices. For every device it
takes the largest of the six terminal-pair voltages (d-g, d-s, g-s, d-b, s-b
and g-b) in each window. The row's figure ``vpair_max_v`` is the largest over
every device and case, and the bench's log names the device, the pair and the
time that set each figure. The extracted netlist of the layout is read the
same way.

The following table lists the cases.

===============  ==============================================================
Case             Conditions
===============  ==============================================================
code 4           SEL on 4 cells and BST on one, so that a single M3 meets the
                 whole LDN capacitance at the boost start
codes 8, 12, 16  SEL on 8, 12 and 16 cells and BST on 6, 11 and 16 cells, the
                 firing map of the pulse bench
supply loss      code 16, VDD falls to 0 V in 100 ps 1 ns before EN falls, and
                 the VCSEL anode stays at the corner's supply
===============  ==============================================================

Each pulse is read in two windows. The boost window runs from the start of the
run until EN leaves its high level and holds the boost start and the drive,
and the fall window runs from there to the end of the period. The supply-loss
window opens as VDD leaves its level. VDDB is the same rail as VDD off the
block, so it falls with VDD. EN, SEL, BST and the two reference currents
follow the rail, because their drivers sit on it, and an input held high over
a dead rail would itself put the full swing across the input gates.

The following table gives the largest pair voltage on the schematic in volts,
with the device and the pair that set it (``signoff sim
signoff/vcsel_driver.toml stress --corner CORNER --schematic``). The unit
cells give near-equal figures, so the table names the slice whose device set
the figure (U0 to U15), the bias cell, or the top of the driver for the
timing devices of the H and H2 generators. A boost case is read in the boost window
and a fall case in the fall window, and the last row is the highest LDN in the
supply-loss window (``ldn_max_v_supply_loss``).

================  ===========================  ===========================  ===========================  =====
Case              tt                           ss_hot                       ff_cold                      Limit
================  ===========================  ===========================  ===========================  =====
boost, code 4     3.72 (NG5NA d-s, U0)         3.55 (MS2F d-g, U2)          3.74 (NG5NA d-s, U0)         3.3
boost, code 8     3.72 (NG5NA d-s, U0)         3.55 (MS2F d-g, U6)          3.84 (MK1 d-g, U9)           3.3
boost, code 12    4.04 (MK1 d-g, U15)          3.54 (MS2F d-g, U11)         4.23 (MK1 d-g, U12)          3.3
boost, code 16    6.51 (M4 g-b, U0, at t = 0)  3.54 (MS2F d-g, U14)         3.74 (NG5NA d-s, U15)        3.3
fall, code 4      3.89 (MHR d-s, top)          3.62 (MHR d-s, top)          3.81 (MHR d-s, top)          3.3
fall, code 8      3.89 (MHR d-s, top)          3.62 (MHR d-s, top)          3.81 (MHR d-s, top)          3.3
fall, code 12     3.89 (MHR d-s, top)          3.62 (MHR d-s, top)          3.81 (MHR d-s, top)          3.3
fall, code 16     3.92 (M4 g-b, U0)            3.62 (MHR d-s, top)          3.81 (MHR d-s, top)          3.3
supply loss       4.20 (MS2C d-g, U0)          4.46 (MS2C d-g, U2)          4.02 (M3 d-b, U12)           3.3
LDN, supply loss  1.95                         1.71                         2.00                         3.3
================  ===========================  ===========================  ===========================  =====

The code-16 case at tt starts from an operating point that ngspice accepts at
its default reltol with W4 of U0 at -3.21 V, where a reltol of 1e-4 puts it at
+0.344 V (miss:isolbox_dc_solution). M4's gate to body then reads 6.51 V at
t = 0, and W4 is still recovering when EN falls, which sets the 3.92 V of the
fall window. The largest pairs of that case away from the false start are not
printed by the bench. NG5NA, the lower series device of the NAND that drives
G5, reads 3.72 V to 3.74 V from drain to source at the boost start: with G5
at VDDB and both series devices off, the node between them falls to -0.42 V at
tt as FNE falls (stress_code_4.raw at 1.51 ns).

The stress bench's code-4 and code-16 runs also give V(LDN) - V(B) of slice
xu0, the voltage across the fired M3. Its largest value within 1.5 ns of EN's
rise is 2.87 V at tt, 2.52 V at ss_hot and 2.85 V at ff_cold at code 4, where
LDN stays above VSS, and 2.70 V, 2.29 V and 2.66 V at code 16, each at the
boost start. When LDN comes back above VSS at code 16 it is 0.92 V, 0.98 V and
0.85 V (read from stress_code_4.raw and stress_code_16.raw through
``taivo.sim.stress.read_raw``).

The project's row clamp_hold holds that LDN figure to 3.3 V, the rating of
the devices on LDN whose gates sit near VSS. The rating row is missed in every
case at every corner. Seven causes set the figures, and the node voltages below
are read from the bench's raw files of the runs in the table (stress_CASE.raw
in each run folder, through ``taivo.sim.stress.read_raw``).

1. MK1 sees up to 4.23 V from drain to gate at the boost start. MG1 pulls G1
   down with LDN while MRK holds KO at D1N, which is high in every unselected
   cell and in a selected cell until D1 rises after H. At code 12 at ff_cold
   G1 of the unselected cell U12 reaches -0.90 V while KO sits at 3.33 V
   (-0.78 V and 3.26 V at tt in U15). MK1's gate does not ride on the
   negative node, which is the case DR3 of the design review describes.
2. EN's 50 ps edges couple the timing nodes HC and HC2 to -0.59 V and -0.57 V
   as EN falls at tt (-0.62 V and -0.60 V at ss_hot, -0.51 V and -0.49 V at
   ff_cold), so MHR and MH2R, whose sources are at VDD, see 3.89 V from drain
   to source at tt. As EN rises, the bias cell's node BW is pushed to 3.65 V
   at tt, which NBNA sees from drain to body.
3. D1 of the selected cells dips to -0.30 V at the boost start at code 16 at
   tt (-0.37 V at ff_cold, -0.28 V at code 4 there), so ID1P, whose source is
   at VDD, sees more than VDD from drain to source.
4. When VDD falls in 100 ps, the nBuLay and NWell ring of every isolbox, tied
   to VDD, fall with it and couple the wells down through their junctions. At
   tt W3 of U0 falls to -2.46 V and W1 to -1.53 V while the clamps hold LDN
   below 1.95 V. M3 then sees 4.02 V from drain to body at ff_cold.
5. The falling rail also pulls the D1N nodes down through the gate
   capacitance of the PMOS of their D1 drivers, whose sources and drains fall
   with the rail: the bias cell's D1N to -2.18 V at tt and that of U0 to
   -1.26 V. The bias cell's KO follows through CKO to -1.94 V. MS2C, whose
   drain and source sit on D1N and whose gate on VF, sees 4.20 V from drain
   to gate at tt and 4.46 V at ss_hot, because VF still holds 2.94 V and
   3.32 V on its cmim at that moment (miss:ms2c_supply_loss).
6. At ss_hot VF stands at 3.45 V, above the 3.0 V supply, and MS2F sees
   3.54 V from drain to gate in every unselected slice and in every slice
   before H2, while its drain E is at VSS (miss:vf_headroom).
7. The node between the two series devices of the NAND that drives G5 falls
   to -0.42 V at tt as FNE falls at the boost start, while G5 stays at VDDB,
   so NG5NA sees 3.72 V from drain to source (3.74 V at ff_cold).

M1 holds the rating in paced operation, with 2.46 V at tt, 2.24 V at ss_hot
and 2.71 V at ff_cold as its largest pair over the pulses. M3 holds it at tt
with 3.22 V but not at ff_cold with 3.57 V, from drain to gate in the fall of
code 16, where LDN rises after EN falls
(miss:ldn_after_fall_driver). At tt and ff_cold the supply equals the rating,
so any swing of a logic node beyond the rails breaks the row, and most logic
devices, the new NAND NE, IEP, IEN and the H2 buffer among them, read between
3.3 V and 3.6 V from edge coupling alone.

The two clamps hold LDN in the supply-loss case, but the case still misses the
row through causes 4 and 5, which no clamp on LDN can reach
(miss:clamp_supply_loss). Because the rating row misses with or without the
clamp, clamp_hold carries the clamp's figure. The planted fault clamp_removed
(the two diodes taken out of the schematic) fails that row with 5.85 V at tt,
4.98 V at ss_hot and 5.86 V at ff_cold (``signoff run
signoff/vcsel_driver.toml``, faults check, in a clone of the project).

The following table gives the largest pair voltage of each device of the unit
cell, its gate controls, the bias cell and the timing generator at ff_cold,
the corner with the largest figure in paced operation. The pulse columns hold
the worst of codes 4 to 16 and of both windows, and each unit-cell device is
the worst of the 16 cells (``python -m taivo.sim.stress --table FOLDER`` on
the folder of the ff_cold run above,
build/signoff/vcsel_driver.sim.stress/spec/stress/ff_cold). The part is the
unit cell's core (unit), its gate controls (control), the bias cell (bias) or
the H generator (timing).

=======  =======  ==========  ====  ========  ===============  ====
Device   Part     Pulses (V)  Pair  Case      Supply loss (V)  Pair
=======  =======  ==========  ====  ========  ===============  ====
M1       unit     2.71        d-g   fall 12   3.33             d-b
M2       unit     2.18        d-s   fall 16   1.44             g-s
M3       unit     3.57        d-g   fall 16   4.02             d-b
M4       unit     3.55        g-b   fall 16   2.83             s-b
M5       unit     3.41        d-g   fall 16   3.28             d-g
M6       unit     3.57        d-s   boost 4   3.30             d-g
MB1A     unit     2.13        d-s   fall 16   3.33             d-s
MB1B     unit     2.13        g-s   fall 16   3.33             g-s
MB3A     unit     3.36        d-s   fall 16   4.02             d-s
MB3B     unit     3.36        g-s   fall 16   4.02             g-s
MB4A     unit     1.40        d-s   fall 16   2.83             g-s
MB4B     unit     1.40        g-s   fall 16   2.83             d-s
IBBN     control  3.32        d-s   boost 16  3.36             d-g
IBBP     control  3.32        d-g   boost 16  3.36             d-g
IBNN     control  3.30        d-g   boost 4   3.28             d-g
IBNP     control  3.30        d-g   boost 4   3.28             d-g
ID1C     control  1.72        d-g   boost 16  1.47             d-g
ID1N     control  3.45        d-g   boost 12  3.30             d-g
ID1P     control  3.67        d-s   boost 16  3.30             d-g
ID4N     control  3.41        d-s   boost 4   3.29             d-g
ID4P     control  3.40        d-g   fall 4    3.29             d-g
IE1N     control  3.44        d-s   fall 16   3.30             d-g
IE1P     control  3.41        d-g   boost 4   3.30             d-g
IE2N     control  3.44        g-s   fall 16   3.30             d-g
IE2P     control  3.43        d-g   fall 4    3.30             d-g
IEC      control  1.64        d-g   boost 4   1.48             d-g
IEN      control  3.44        g-b   boost 4   3.24             d-g
IEP      control  3.50        g-s   fall 4    3.29             g-s
IFN      control  3.59        d-g   fall 16   3.33             d-g
IFNN     control  3.41        d-s   boost 4   3.30             d-g
IFNP     control  3.40        d-g   fall 16   3.30             d-g
IFP      control  3.62        g-s   fall 4    3.33             d-g
IG6N     control  3.44        g-s   boost 4   3.35             d-g
IG6P     control  3.43        d-g   boost 4   3.35             d-g
MF3      control  3.57        d-s   fall 16   2.92             g-s
MF4      control  3.55        d-b   fall 16   2.83             g-b
MFH      control  3.45        d-b   boost 16  3.31             d-s
MFK      control  4.23        d-s   boost 12  3.31             s-b
MG1      control  3.57        g-s   fall 16   3.31             d-b
MH3      control  3.45        g-b   boost 16  3.31             d-g
MHN      control  3.44        g-b   boost 4   1.32             g-s
MK1      control  4.23        d-g   boost 12  3.31             d-b
MK3      control  3.57        d-g   fall 16   2.06             g-b
MR1      control  3.40        d-g   fall 16   3.29             d-g
MR4      control  3.41        g-s   boost 4   1.06             d-g
MRH      control  3.33        d-g   boost 16  3.30             d-g
MRK      control  3.43        g-s   boost 4   1.27             g-s
MS2C     control  3.43        d-b   boost 4   3.94             d-g
MS2F     control  3.34        d-b   fall 4    3.22             d-b
MS2S     control  1.55        d-g   boost 16  1.45             g-s
MWA      control  3.57        g-s   fall 16   2.06             d-g
MWB      control  3.57        g-s   fall 16   2.06             d-s
NDNA     control  3.49        g-b   fall 16   3.30             d-g
NDNB     control  3.55        g-s   fall 16   3.28             d-g
NDNC     control  3.30        d-g   boost 4   3.28             d-g
NDPA     control  3.42        d-g   boost 4   3.30             d-g
NDPB     control  3.42        d-g   boost 4   3.28             d-g
NDPC     control  3.38        d-s   fall 16   3.28             d-g
NENA     control  3.44        d-b   boost 4   3.30             d-g
NENB     control  3.42        d-g   fall 4    3.28             d-g
NEPA     control  3.50        d-s   fall 4    3.30             d-g
NEPB     control  3.50        d-g   fall 4    3.29             d-g
NFNA     control  3.54        d-b   boost 4   3.29             d-g
NFNB     control  3.50        d-g   fall 4    3.28             d-g
NFPA     control  3.62        d-s   fall 4    3.29             d-g
NFPB     control  3.62        d-g   fall 4    3.29             d-g
NG5NA    control  3.74        d-s   boost 16  3.69             d-s
NG5NB    control  3.44        g-s   boost 4   0.70             d-s
NG5PA    control  3.41        d-s   boost 4   3.29             d-g
NG5PB    control  3.45        d-g   fall 16   3.29             d-g
IBN      bias     3.64        d-g   fall 16   3.30             d-g
IBP      bias     3.67        g-s   fall 16   3.30             d-g
ID1N     bias     3.47        d-s   boost 12  3.34             d-g
ID1P     bias     3.42        d-g   fall 16   3.34             d-g
IDN      bias     3.51        g-s   boost 4   3.30             d-g
IDP      bias     3.51        d-g   boost 4   3.30             d-g
IHN      bias     3.49        g-s   fall 16   3.29             d-g
IHP      bias     3.48        d-g   fall 16   3.29             d-g
M1       bias     3.22        d-g   boost 16  2.23             g-b
M2       bias     2.11        d-g   boost 16  1.44             g-s
MB1A     bias     1.62        d-g   fall 16   1.98             d-g
MB1B     bias     1.62        d-g   fall 16   1.98             d-g
MFK      bias     3.68        s-b   boost 16  3.53             d-s
MG1      bias     3.68        d-b   boost 16  3.30             d-b
MK1      bias     3.68        d-b   boost 16  3.53             d-g
MR1      bias     3.65        d-g   boost 12  3.29             d-g
MRK      bias     1.87        g-s   boost 12  2.21             g-s
MWA      bias     3.57        g-s   fall 16   2.04             d-g
MWB      bias     3.57        g-s   fall 16   2.04             d-s
NBNA     bias     3.60        d-b   boost 4   3.29             d-g
NBNB     bias     3.52        d-g   fall 4    3.28             d-g
NBPA     bias     3.67        d-s   fall 16   3.29             d-g
NBPB     bias     3.67        d-g   fall 16   3.29             d-g
NDNA     bias     3.60        g-b   boost 8   3.28             d-b
NDNB     bias     3.42        g-s   boost 4   2.33             d-g
NDPA     bias     3.52        g-s   boost 4   0.55             d-s
NDPB     bias     3.41        d-g   boost 4   3.29             d-g
IH2O0N   timing   3.76        d-g   fall 16   3.30             d-g
IH2O0P   timing   3.79        g-s   fall 16   3.30             d-g
IH2O1N   timing   3.39        g-s   fall 12   3.29             d-g
IH2O1P   timing   3.39        d-g   fall 16   3.29             d-g
IH2O2N   timing   3.40        d-s   fall 4    3.29             d-g
IH2O2P   timing   3.36        d-g   boost 4   3.29             d-g
IHO0N    timing   3.78        d-g   fall 16   3.30             d-g
IHO0P    timing   3.81        g-s   fall 16   3.30             d-g
IHO1N    timing   3.39        g-s   fall 16   3.30             d-g
IHO1P    timing   3.38        d-g   fall 4    3.30             d-g
IHO2N    timing   3.49        d-s   fall 16   3.29             d-g
IHO2P    timing   3.45        d-g   fall 16   3.29             d-g
MBREF    timing   1.45        d-s   fall 16   1.44             d-s
MH2M     timing   1.79        d-g   fall 4    1.82             d-g
MH2R     timing   3.79        d-s   fall 16   3.29             d-g
MH2S     timing   3.57        d-b   boost 4   3.29             d-g
MHM      timing   1.82        d-g   fall 4    1.87             d-g
MHR      timing   3.81        d-s   fall 16   3.29             d-g
MHS      timing   3.57        d-b   boost 16  3.29             d-g
MNSD     timing   1.75        d-s   fall 16   0.58             d-s
MNSP     timing   3.56        d-s   boost 16  3.27             g-s
MREF     timing   1.47        d-s   fall 16   1.45             d-s
MVF      timing   2.85        d-b   fall 16   2.76             d-b
=======  =======  ==========  ====  ========  ===============  ====

The following table gives the largest pair voltage of each device that this
revision changed or added, at every corner, with the pair and the case that set
it (the runs of the first table of this section). At tt M4 carries the false
start of the code-16 case (6.51 V at t = 0).

========  ========================  ========================  ========================
Device    tt                        ss_hot                    ff_cold
========  ========================  ========================  ========================
M4        6.51 g-b, boost 16        3.31 g-b, fall 16         3.55 g-b, fall 16
M5        3.42 d-g, fall 16         3.11 d-g, fall 16         3.41 d-g, fall 16
NG5PA     3.41 d-s, boost 16        3.10 d-s, boost 4         3.41 d-s, boost 4
NG5PB     3.45 d-g, fall 4          3.13 d-g, fall 4          3.45 d-g, fall 16
NG5NA     3.72 d-s, boost 16        3.35 d-s, boost 4         3.74 d-s, boost 16
NG5NB     3.44 d-g, boost 16        3.13 d-g, boost 4         3.44 g-s, boost 4
MHM       2.07 d-g, supply loss     2.28 d-g, supply loss     1.87 d-g, supply loss
MH2M      2.02 d-g, supply loss     2.24 d-g, supply loss     1.82 d-g, supply loss
========  ========================  ========================  ========================

8. Charge lost during the boost
-------------------------------

The leakage bench (``taivo.sim.leakage``, a command bench of signoff) weighs
the charge that reaches LDN through the off paths of the driver while LDN is
below VSS against the charge that the fired capacitors draw. It first runs one
edge of each of codes 8, 12 and 16 with the pulse bench's load and well
junctions (SEL on 8, 12 and 16 cells, BST on 6, 11 and 16 cells, EN rising as
in the pulse bench) and takes LDN's waveform from each. These edges give the
lowest level and the time below VSS of the first pulse of the pulse bench to
four digits. It then drives LDN at each code from a source that follows that
code's waveform, once as it is (the pulse bench's own level) and once with the
part below VSS scaled so that its lowest point is -VDD. A code at which LDN
never goes below VSS has no boost to weigh, and the bench fails after it has
printed the figures of the other codes.

The bench writes a copy of the netlist that it is given with a 0 V source
between LDN and every device terminal on LDN (eleven in each unit cell, six
in the bias cell and the two clamp diodes) and integrates each source's
current from LDN's fall through VSS to its return. The driver's own netlist is
not changed. The log and leakage_probes.csv hold every probe's charge and the
LDN source's charge in every run, and the bench fails when the probes do not
add up to the source within 0.1%. In these runs they agree within 0.001%, so
no terminal was missed. The charges are counted as follows.

================  =============================================================
Charge            Terminals
================  =============================================================
boost charge      M3 of every fired cell, from LDN into M3, at the pulse bench's
                  own level
fired M3 at -VDD  M3 of every fired cell, from M3 into LDN, with LDN at -VDD,
                  printed apart (``m3_fired_vdd_pc_CODE``) and counted neither
                  as boost charge nor as loss
loss              every other terminal on LDN, from the device into LDN: M3 of
                  the unfired cells, M1 of every cell, the bias cell, the body
                  switches of W1 and W3, the well ties (MWA, MWB), the gate
                  controls (MF3, MK3, MG1) and the two clamp diodes
================  =============================================================

Every path from LDN into the driver starts at one of these terminals, so the
loss holds the off devices, their junctions and the isolbox junctions, whose
current reaches LDN through the body switches. The window begins and ends with
LDN at VSS, so the charge of LDN's own capacitance returns within it and is
not counted. The figure of each level is its loss over the boost charge of the
same code at the pulse bench's own level.

The bench also prints the bias cell's highest V(G1) - V(LDN) inside each
code's window below VSS (``bias_g1_ldn_max_v_CODE``). For xu0, which fires at
every code, it prints the charge through its M3 in the window beside Cb times
the fall of V(A) - V(B) over the same window (``boost_pc_cell_CODE`` and
``cb_dv_pc_cell_CODE``), a second calculation of the boost charge. A test
holds the two within 5% on a slice of the code-16 run at tt, kept in
tests/cases/leakage/.

The following table gives the figures on the schematic (``signoff sim
signoff/vcsel_driver.toml leakage --corner CORNER --schematic``). In the
table, own stands for the pulse bench's own level, and the charge of the fired
M3 at -VDD is counted from M3 into LDN.

=======================================================  ==================  ==================  ==================  =====
Figure                                                   tt                  ss_hot              ff_cold             Limit
=======================================================  ==================  ==================  ==================  =====
lowest LDN, codes 8, 12, 16 (V)                          +0.16, -0.64,       +0.62, +0.02,       -0.18, -0.86,
                                                         -0.95               -0.42               -1.13
time below VSS, codes 8, 12, 16 (ps)                     none, 113, 151      none, none, 118     61, 128, 162
loss, code 8, own (%)                                    none                none                14.2                5
loss, code 12, own (%)                                   25.8                none                34.9                5
loss, code 16, own (%)                                   34.3                27.0                40.2                5
loss, code 8, -VDD (%)                                   none                none                516                 5
loss, code 12, -VDD (%)                                  212                 none                190                 5
loss, code 16, -VDD (%)                                  131                 176                 128                 5
boost charge, codes 8, 12, 16 (pC)                       none, 33.9, 61.6    none, none, 33.5    12.0, 46.3, 76.0
fired M3 at -VDD, codes 8, 12, 16 (pC)                   none, 25.4, 24.9    none, none, 32.6    23.1, 17.7, 7.3
loss through the bias cell, code 16, own (pC)            10.2                2.5                 17.4
loss through M1 of the unit cells, code 16, own (pC)     10.4                6.4                 12.0
loss through the bias cell, code 12, -VDD (pC)           21.4                none                33.8
loss through M1 of the unit cells, code 12, -VDD (pC)    37.8                none                37.4
loss through the unfired M3, code 12, -VDD (pC)          7.8                 none                9.5
loss through switches and controls, code 12, -VDD (pC)   4.8                 none                7.3
clamp diodes, largest of any run (fC)                    2.5                 4.0                 4.6
bias cell's G1 - LDN below VSS, codes 8, 12, 16 (V)      none, 2.86, 3.08    none, none, 2.60    2.62, 3.03, 3.22
xu0, M3's charge, codes 8, 12, 16 (pC)                   none, 3.08, 3.85    none, none, 2.09    2.01, 4.21, 4.75
xu0, Cb x fall of V(A) - V(B), codes 8, 12, 16 (pC)      none, 2.86, 3.75    none, none, 2.05    1.73, 3.99, 4.72
=======================================================  ==================  ==================  ==================  =====

At code 16 the two charges of xu0 agree within 2.7% at tt, 2.3% at ss_hot
and 0.7% at ff_cold. At the lower codes the M3 charge exceeds Cb's by 7.6% at
code 12 at tt and by 15.7% at code 8 at ff_cold (miss:boost_charge_low_codes).
The charge counted at M3's drain can also hold what leaves through M3's own gate
and body as B rises against G3 and W3, and that part was not split out on this
schematic.

The row is missed at ff_cold and not measured at tt and ss_hot. With six
cells fired at code 8 (section 4), LDN stays above VSS at code 8 at tt
(lowest +0.16 V) and at ss_hot (+0.62 V), and at code 12 at ss_hot (+0.02 V),
so the bench has no boost to weigh at those codes and fails after printing the
figures of the others (miss:leakage_no_boost).

At the pulse bench's own level the bias cell and M1 of the unit cells carry
most of the loss at code 16: 10.2 pC and 10.4 pC at tt, 17.4 pC and 12.0 pC at
ff_cold. The bias cell does not turn off while LDN is below VSS: its G1 - LDN
peaks at 3.08 V inside the code-16 window at tt (miss:bias_after_h). M1 of the
unit cells conducts with LDN below VSS and below its gate (miss:m1_below_vss).
The probe charges give the path, and the gate nodes of these runs were not
traced. The unfired M3, the body switches, the well ties and the gate controls
carry the rest, and the clamp diodes, reverse biased throughout, return at
most 4.6 fC in any run. The ratio at -VDD is worst at the lowest code measured, where the fewest
cells fire.
