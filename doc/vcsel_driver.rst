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
VDDB       supply     precharge of the boost capacitors and the M5 and M6 gate drivers
VSS        ground     output return and substrate
LDN        analog     laser cathode through the bond wire
EN         input      pulse, high while the laser is on
SEL[15:0]  input      unit-cell current enables, thermometer code, static over a train
BST[15:0]  input      unit-cell boost enables, thermometer code, static over a train
IREF       input      3.75 mA into the unit mirror reference (1:8 against M2)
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
M2      16 x 20 um            A quarter of the unit cell's width, so that the
                              mirror line carries a quarter of the gate
                              capacitance. Its saturation voltage of about 0.55 V
                              still fits under NS at code 16 and 3.0 V.
M4      2 x 10 um             It only returns B to VSS in the idle phase. Its gate
                              follows B below VSS, and the charge of that node
                              comes out of the boost.
M5      2 x 10 um             It recharges Cb over the idle phase with about 3 mA,
                              and its gate charge comes from VDDB.
M6      8 x 20 um             Half the unit cell's width, for the same reason.
Cb      44 x 44 um, 2.91 pF   See section 4.
======  ====================  ==================================================

The following table lists the gate controls of one cell. The wells of the
isolated control devices (WG) sit at the lower of VSS and LDN through a pair
of body switches.

======  ======================================================================
Gate    Control
======  ======================================================================
G5, G6  F = EN and BST, buffered at VDD. G5 goes to VDDB first and turns M5
        off, and G6 follows two stages later, so that M5 and M6 never conduct
        together. G5's weak pull-down recharges Cb slowly after the pulse.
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
G2      The mirror line in a selected cell and VSS otherwise. SEL is static
        over a train, so the line is not switched at each pulse, and M2 stays
        on while M1 is off.
======  ======================================================================

H rises a set time after EN: a copy of IREF (two fingers, 3.75 mA) empties
the node HC from EN's rise, and H follows HC through a tapered buffer to the
17 cells. The delay rests on a current and not on gate delays alone, so it
follows the boost's timing at ss_hot and ff_cold better than a chain of
gates. It is set so that M1 conducts as LDN comes back above VSS at code 16
at tt, and it also serves as the time-out for codes at which LDN never goes
below VSS.

The bias cell is an isolated M1 with the same gate control as a unit cell's
M1, in series with a bias M2 of 26 x 20 um on its own mirror line. Its D1 is
low from EN's rise to H while BST[0] is set, so that it does not conduct while
LDN is below VSS, and high otherwise.

Two cap_cmim of 160 x 160 um at the top of the driver, XCGM on IREF and XCGB
on IBIAS, both to VSS, hold the mirror reference lines against the gate charge
that the selected cells' M2 and the bias M2 draw and return at every pulse,
because the lines are not buffered. Each takes 25,600 um2, and the two take
51,200 um2, about 2.8 times the unit cell's area of 18,449 um2 (Unit cell of
the VCSEL driver, section 4). With the kit's typical cmim values of 1.5 fF/um2
of area and 0.04 fF/um of perimeter, each is 38.43 pF, of which 0.03 pF is
perimeter, and the two together 76.85 pF. A buffer of the reference lines is
to replace them in the sink revision (miss:ns_hold).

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
BST are set. The times are those of the stress bench's code-16 case at tt
(``signoff sim signoff/vcsel_driver.toml stress --corner tt --schematic``,
stress_code_16.raw), whose single pulse has the pulse bench's load, EN edge
and well junctions. They count from EN's rise through half VDD at 0.525 ns,
and after EN falls from its fall through half VDD. LDN reaches -1.10 V, as in
the first pulse of the pulse bench.

=========  =================================================================
Time       Event
=========  =================================================================
idle       A at VDDB, B at VSS, G4 high, M1 off with G1 at VSS, M2 on with NS
           at VSS, the bias cell on, LDN at VDD - 1.5 V.
+0.25 ns   F rises. D4 falls at +0.30 ns, which couples G4 down, and G5 turns
           M5 off at +0.44 ns.
+0.66 ns   G6 passes half VDD, M6 pulls A to VSS and B falls to -1.36 V at
           +0.77 ns. M3 pulls LDN down with it to -1.10 V at +0.81 ns. G4
           follows B below VSS, and G3 stays within about 0.1 V of VSS.
+0.69 ns   HC has been discharged by the copy of IREF and H rises.
+0.75 ns   LDN falls through VSS, and MG1 pulls G1 down with it.
+0.83 ns   D1 rises.
+0.91 ns   B rises through the release level, M3 turns off and LDN comes back
           above VSS. D1 has risen, so M1 conducts as LDN crosses VSS and NS
           takes the hand-over.
EN falls   F falls at +0.27 ns and D4 rises at +0.38 ns, so G4 turns M4 on to
           return B to VSS. D1N rises at +0.52 ns, and D1 falls through a copy
           of IREF, so G1 falls from 90% to 10% between +0.86 ns and +2.14 ns
           and the current between +1.35 ns and +1.80 ns. G6 falls at
           +0.77 ns, M6 turns off and M5 recharges Cb.
=========  =================================================================

The bias cell turns off from EN's rise to H when BST[0] is set, because the
bias device would conduct backwards while LDN is below VSS.

4. Boost capacitor, firing map and energy
-----------------------------------------

The sizing model (Sizing model of the boost) chooses 2.20 pF per cell with a
precharge level that falls as the supply rises, and the firing map n_b = 8,
11 and 16 at codes 8, 12 and 16. The schematic precharges A to VDDB, because
the falling precharge level is not built, and its cmim of 44 x 44 um (2.91 pF)
brings the code-16 release close to the step at tt (miss:sizing_model_losses).
The firing map is still the model's, and the bench takes it from there
(benches/pulse.sp, held to the model by ``tests/test_pulse_train.py``).

The energy drawn from VDDB in the period around the last pulse of the
code-16 train, over the VCSEL's energy in the same period, is the boost
energy row. It holds the recharge of every fired Cb, the M5 and M6 gate
drivers and any overlap current of M5 and M6.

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
change from the first pulse of the greatest size. The following table gives the
figures on the schematic (``signoff sim signoff/vcsel_driver.toml pulse
--corner CORNER --schematic``). The drift rows come from the same run folders
through ``SIGNOFF_DIR=FOLDER SIGNOFF_T_PERIOD=6e-9 python -m
taivo.sim.train_post``.

================================================  ========  ========  ========  ===============
Figure                                            tt        ss_hot    ff_cold   Limit
================================================  ========  ========  ========  ===============
rise ratio, code 16                               0.703     1.11      0.546     0.5
boosted rise, code 16 (ps)                        264       607       205       300 (stretch)
reference rise, first 90%, least and worst (ps)   376, 403  547, 568  375, 391
overshoot, code 8 (%)                             20.3      12.8      24.2      10
overshoot, code 12 (%)                            13.6      6.6       11.8      10
overshoot, code 16 (%)                            8.9       2.5       8.9       10
overshoot, code 16, BST all low (%)               14.1      1.8       15.6
settled current, code 16, first pulse (A)         0.561     0.503     0.579
settled current, code 16, least (A)               0.538     0.490     0.552
settled current, codes 8 and 12, least (A)        0.294,    0.278,    0.298,
                                                  0.418     0.389     0.427
settled drift, code 16 (%)                        -4.6      -2.7      -5.1
settled drift, code 16, BST all low (%)           -4.6      -2.7      -4.8
settled drift, code 12 (%)                        -4.0      -2.9      -4.5
settled drift, code 8 (%)                         -3.2      -2.5      -3.3
idle drift, code 16 (mA)                          +14.7     +1.6      -1.6
idle drift, code 16, BST all low (mA)             +10.4     +0.5      -7.2
idle drift, code 12 (mA)                          +8.1      -0.8      -9.0
idle drift, code 8 (mA)                           +2.2      -0.6      -6.5
largest idle drift, code 16 (mA)                  +15.7     +1.6      -2.1
largest idle drift, code 16, BST all low (mA)     +10.4     +0.5      -7.2
largest idle drift, code 12 (mA)                  +8.1      -1.0      -9.6
largest idle drift, code 8 (mA)                   +2.2      -0.6      -6.5
boost energy (%)                                  17.2      14.7      18.1      15
largest current before a pulse (A)                0.063     0.046     0.048
highest LDN while EN is high (V)                  2.11      1.74      2.13
highest LDN after EN falls (V)                    2.72      2.07      2.98      3.3 (rating row)
================================================  ========  ========  ========  ===============

The boost misses the rise ratio by 9% at ff_cold and by 41% at tt, and the
absolute rise meets the stretch row at both. At ss_hot the precharge of 3.0 V
on the bcs cmim releases well short of the step, and the rest of the rise
follows the wire without boost (miss:falling_precharge). In the trains at
ss_hot LDN stays above VSS at code 8, dips to -0.02 V at code 12 in the first
pulse only, and reaches -0.52 V at code 16 in the first pulse and -0.27 V in
the later ones.

Code 8 overshoots at every corner and code 12 at tt and ff_cold. Five to seven
fired cells at code 8 and eight to ten at code 12 overshot more than the map's
eight and eleven in a run before the clamp and the well junctions (``--at
nb_8=5,6,7`` and ``--at nb_12=8,9,10``), so the cause is the ring after the
hand-over rather than the firing map. NS idles at VSS and the NS side joins
LDN far below its settled level, which is the case DR7 and DR12 of the design
review describe (miss:ns_hold). The boost energy exceeds the row at tt and
ff_cold, where Cb is recharged from 3.3 V. A precharge level that falls as the
supply rises is the fix that the sizing model found for the energy and the
corner spread, and it is not built yet.

The least settled current of code 16 is 7% under 528 mA at ss_hot, where M1
and M2 in series run short of headroom at 3.0 V (miss:settled_current_ss).
After EN falls, LDN stays within the 3.3 V rating at every corner, 2.98 V at
ff_cold. The turn-off slope is set by a copy of IREF, so it hardly moves with
the process.

The driver does not return to the state of the first pulse within one period.
At tt the idle current before the second pulse of the code-16 train is
63.2 mA against 47.5 mA before the first, and the settled current falls from
pulse to pulse (miss:train_drift). In every train of the table above the
largest settled drift is the drift to the last pulse. The following table gives the code-16
trains at tt over 20 pulses (``make train-20``, the pulse bench with ``--at
n_pulses=20``), read pulse by pulse from the run's train_on_16.txt and
train_off_16.txt with ``taivo.sim.train_post.pulses``. The first four pulses
are those of the four-pulse train.

=====  ============  =========  =========  =========  ============  =========
Pulse  Settled (mA)  Idle (mA)  Rise (ps)  Overshoot  Settled, BST  Rise, BST
                                           (%)        low (mA)      low (ps)
=====  ============  =========  =========  =========  ============  =========
1      560.9         47.5       259        8.9        558.5         403
2      547.3         63.2       264        8.8        544.9         385
3      540.7         62.6       247        8.5        538.3         379
4      537.5         62.2       205        8.4        535.1         376
10     534.4         61.9       191        8.2        532.0         373
20     534.4         61.9       191        8.2        532.0         373
=====  ============  =========  =========  =========  ============  =========

The train settles from about the tenth pulse, by which the settled current of
code 16 has fallen by 5.2% of the first pulse's step. In the settled pulses the
boosted rise is 191 ps against 373 ps without boost, a ratio of 0.51, but the
bench's ratio takes the worst boosted rise (264 ps, in the second pulse) over
the quickest reference and reads 0.708 over 20 pulses. The figures of a train
therefore depend on its length.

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

Without mismatch every cell carries 28.90 mA at tt and the bias cell 45.87 mA
(``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic
--samples 0``). The second reading, all 16 cells selected at once in an
operating point of its own less the bias cell and divided by 16, also gives
28.90 mA, and ``tests/test_dnl.py`` holds the two within 0.1%.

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
     - 0.0103
     -
   * - dnl_max_lsb, sigma (LSB)
     - 0.0026
     -
   * - dnl_max_lsb, mean + 3 sigma (LSB)
     - 0.018
     - 0.25
   * - dnl_max_lsb, least and largest sample (LSB)
     - 0.0062, 0.0178
     -
   * - unit current sigma over all cells and samples (% of LSB)
     - 0.50
     -
   * - LSB, mean and sigma over the samples (mA)
     - 28.87, 0.19
     -

The row holds on the schematic by more than a factor of ten. Each sample
takes 20 s to 26 s of one core, and the 40 samples took 193 s on the eight
cores of the machine.

7. Voltage stress
-----------------

The stress bench (``python3 -m taivo.sim.stress``, a command bench of
signoff) reads the netlist that signoff gives it, follows its subcircuits down
from ``vcsel_driver`` and visits every sg13_hv_nmos and sg13_hv_pmos instance,
1030 on the schematic. It writes one ngspice deck for each case with the pulse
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
codes 8, 12, 16  SEL on 8, 12 and 16 cells and BST on 8, 11 and 16 cells, the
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
cells of one kind give equal figures, so the table names the kind (selected,
unselected or every cell), and the timing devices are those of the H
generator at the top of the driver. A boost case is read in the boost window
and a fall case in the fall window, and the last row is the highest LDN in the
supply-loss window (``ldn_max_v_supply_loss``).

================  ===========================  ===========================  ===========================  =====
Case              tt                           ss_hot                       ff_cold                      Limit
================  ===========================  ===========================  ===========================  =====
boost, code 4     3.65 (NBNA d-b, bias cell)   3.39 (NBNA d-b, bias cell)   3.66 (ID1P d-s, selected)    3.3
boost, code 8     3.87 (MK1 d-g, unselected)   3.39 (NBNA d-b, bias cell)   4.13 (MK1 d-g, unselected)   3.3
boost, code 12    4.14 (MK1 d-g, unselected)   3.44 (MK1 d-g, unselected)   4.41 (MK1 d-g, unselected)   3.3
boost, code 16    3.65 (ID1P d-s, every cell)  3.39 (NBNA d-b, bias cell)   3.88 (MK1 d-g, every cell)   3.3
fall, code 4      3.88 (MHR d-s, timing)       3.62 (MHR d-s, timing)       3.80 (MHR d-s, timing)       3.3
fall, code 8      3.88 (MHR d-s, timing)       3.61 (MHR d-s, timing)       3.80 (MHR d-s, timing)       3.3
fall, code 12     3.88 (MHR d-s, timing)       3.61 (MHR d-s, timing)       3.80 (MHR d-s, timing)       3.3
fall, code 16     3.88 (MHR d-s, timing)       3.61 (MHR d-s, timing)       3.80 (MHR d-s, timing)       3.3
supply loss       3.97 (M3 d-b, every cell)    3.73 (M1 g-b, every cell)    4.00 (M3 d-b, every cell)    3.3
LDN, supply loss  1.99                         1.75                         2.05                         3.3
================  ===========================  ===========================  ===========================  =====

The project's row clamp_hold holds that LDN figure to 3.3 V, the rating of
the devices on LDN whose gates sit near VSS. The rating row is missed in every
case at every corner. Five causes set the figures, and the node voltages below
are read from the bench's raw files (stress_CASE.raw in the run folder,
through ``taivo.sim.stress.read_raw``).

1. MK1 sees up to 4.41 V from drain to gate at the boost start. MG1 pulls G1
   down with LDN while MRK holds KO at D1N, which is high in every unselected
   cell and in a selected cell until D1 rises after H. At code 12 at ff_cold
   G1 of an unselected cell reaches -1.09 V while KO sits at 3.32 V. MK1's
   gate does not ride on the negative node, which is the case DR3 of the
   design review describes. A weaker KO restore (a longer MRK) did not lower
   the figure in a run before the well junctions, because KO carries CKO's
   0.22 pF.
2. EN's 50 ps edges couple the timing node HC to -0.58 V as EN falls at tt
   (-0.61 V at ss_hot, -0.50 V at ff_cold), so MHR, whose source is at VDD,
   sees 3.88 V from drain to source at every code. As EN rises, the bias
   cell's node BW is pushed to 3.65 V at tt, which NBNA sees from drain to
   body.
3. D1 of the selected cells dips to -0.36 V at the boost start at code 4 at
   ff_cold and at code 16 at tt, so ID1P, whose source is at VDD, sees 3.66 V
   and 3.65 V from drain to source.
4. When VDD falls in 100 ps, the nBuLay and NWell ring of every isolbox, tied
   to VDD, fall with it and couple the wells down through their junctions. At
   tt W3 of every cell falls by 2.0 V to -2.36 V and W1 from 0.44 V to
   -2.00 V as VDD falls, while the clamps hold LDN near 2 V. M3 then sees
   3.97 V from drain to body at tt, with LDN at 1.97 V and W3 at -2.00 V, and
   4.00 V at ff_cold. At ss_hot M1 sees 3.73 V from gate to body, with G1 at
   1.92 V and W1 at -1.81 V.
5. The falling rail also pulls the bias cell's D1N, which is low while the
   bias device conducts, to -2.23 V at tt through the gate capacitance of the
   PMOS of its D1 driver (13 x 20 um), whose source and drain fall with the
   rail. KO follows through CKO to -1.83 V while G1 still sits at 2.05 V, so
   the bias cell's MK1 sees 3.88 V from drain to gate (3.74 V at ff_cold). In
   the same case at ff_cold most logic devices read 3.27 V to 3.36 V, because
   they start from a 3.3 V supply.

M3 and M1, which carry the output current, hold the rating in paced
operation. The largest V(LDN) - V(B) across M3 at the boost start is 2.87 V at
code 4 at tt (2.53 V at ss_hot, 2.85 V at ff_cold), and the largest pairs over
the pulses are 2.98 V on M3 (drain to gate, fall of code 16) and 2.96 V on M1
(gate to body, boost of code 16), both at ff_cold. At tt and ff_cold the
supply equals the rating, so any swing of a logic node beyond the rails breaks
the row, and most logic devices read between 3.3 V and 3.7 V from edge
coupling alone.

The two clamps hold LDN in the supply-loss case, but the case still misses the
row through causes 4 and 5, which no clamp on LDN can reach
(miss:clamp_supply_loss). Because the rating row misses with or without the
clamp, clamp_hold carries the clamp's figure. The planted fault clamp_removed
(the two diodes taken out of the schematic) fails that row with 5.39 V at tt,
4.91 V at ss_hot and 5.30 V at ff_cold (``signoff run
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
M1       unit     2.96        g-b   boost 16  3.82             g-b
M2       unit     1.65        d-s   boost 4   1.51             g-s
M3       unit     2.98        d-g   fall 16   4.00             d-b
M4       unit     3.65        g-b   fall 16   2.90             s-b
M5       unit     3.47        d-g   fall 16   3.28             d-g
M6       unit     3.60        d-s   boost 16  3.30             d-g
MB1A     unit     2.91        d-g   fall 16   3.62             d-s
MB1B     unit     2.91        d-g   fall 16   3.62             g-s
MB3A     unit     2.85        d-g   boost 4   4.00             d-s
MB3B     unit     2.85        d-g   boost 4   4.00             g-s
MB4A     unit     1.42        d-g   boost 16  2.90             g-s
MB4B     unit     1.42        d-g   boost 16  2.90             d-s
IBBN     control  3.32        d-s   boost 16  3.36             d-g
IBBP     control  3.32        d-g   boost 16  3.36             d-g
IBNN     control  3.30        d-g   boost 4   3.28             d-g
IBNP     control  3.30        d-g   boost 4   3.28             d-g
ID1C     control  1.68        d-g   boost 8   1.52             d-g
ID1N     control  3.44        g-b   boost 4   3.30             d-g
ID1P     control  3.67        d-s   boost 8   3.30             d-g
ID4N     control  3.41        d-s   boost 4   3.29             d-g
ID4P     control  3.41        d-s   boost 16  3.29             d-g
IE1N     control  3.44        d-s   fall 16   3.30             d-g
IE1P     control  3.41        d-g   boost 4   3.30             d-g
IE2N     control  3.45        d-s   boost 4   3.30             d-g
IE2P     control  3.43        d-g   fall 4    3.30             d-g
IFN      control  3.59        d-g   fall 16   3.33             d-g
IFNN     control  3.41        d-s   boost 4   3.30             d-g
IFNP     control  3.40        d-g   fall 16   3.30             d-g
IFP      control  3.62        g-s   fall 4    3.33             d-g
IG5N     control  3.48        d-s   fall 4    3.29             d-g
IG5P     control  3.41        d-g   boost 4   3.29             d-g
IG6N     control  3.45        g-s   boost 4   3.34             d-g
IG6P     control  3.43        d-g   boost 4   3.34             d-g
ISNN     control  3.31        d-g   boost 12  3.28             d-g
ISNP     control  3.31        d-g   boost 12  3.28             d-g
MF3      control  2.98        d-s   fall 16   2.97             g-s
MF4      control  3.65        d-b   fall 16   2.90             g-b
MFH      control  3.47        d-b   boost 16  3.32             d-b
MFK      control  4.41        d-s   boost 12  3.30             s-b
MG1      control  3.48        d-g   boost 4   3.30             d-b
MH3      control  3.47        g-b   boost 16  3.32             g-b
MK1      control  4.41        d-g   boost 12  3.30             d-b
MK3      control  2.98        d-g   fall 16   2.11             g-b
MR1      control  3.48        d-g   boost 4   3.28             d-g
MR4      control  3.41        g-s   boost 4   1.02             d-g
MRH      control  3.33        d-g   boost 16  3.30             d-g
MRK      control  3.44        g-s   boost 4   1.38             g-s
MS2D     control  3.35        d-g   boost 12  1.61             d-g
MS2N     control  3.30        g-b   boost 4   3.27             g-b
MS2P     control  3.36        s-b   boost 12  3.28             g-b
MWA      control  2.98        g-s   fall 16   2.11             d-g
MWB      control  2.98        g-s   fall 16   2.11             d-s
NDNA     control  3.50        g-b   fall 16   3.30             d-g
NDNB     control  3.55        g-s   fall 16   3.28             d-g
NDNC     control  3.30        d-g   boost 4   3.28             d-g
NDPA     control  3.43        d-g   boost 4   3.30             d-g
NDPB     control  3.41        d-g   boost 4   3.29             d-g
NDPC     control  3.39        d-s   fall 16   3.29             d-g
NFNA     control  3.53        d-b   boost 16  3.29             d-g
NFNB     control  3.50        d-g   fall 4    3.28             d-g
NFPA     control  3.62        d-s   fall 4    3.29             d-g
NFPB     control  3.62        d-g   fall 4    3.29             d-g
IBN      bias     3.64        d-g   fall 16   3.30             d-g
IBP      bias     3.67        g-s   fall 16   3.30             d-g
ID1N     bias     3.43        d-s   boost 8   3.31             d-g
ID1P     bias     3.39        d-g   fall 16   3.31             d-g
IDN      bias     3.51        g-s   boost 4   3.31             d-g
IDP      bias     3.51        d-g   boost 4   3.31             d-g
IHN      bias     3.50        g-s   fall 16   3.29             d-g
IHP      bias     3.49        d-g   fall 16   3.29             d-g
M1       bias     3.11        g-b   boost 16  2.33             g-b
M2       bias     2.14        d-g   boost 16  1.44             g-s
MB1A     bias     1.09        d-g   fall 16   2.01             d-g
MB1B     bias     1.09        d-g   fall 16   2.01             d-g
MFK      bias     3.72        g-s   boost 8   3.74             d-s
MG1      bias     3.72        d-g   boost 8   3.29             d-b
MK1      bias     3.72        d-s   boost 8   3.74             d-g
MR1      bias     3.72        d-g   boost 8   3.28             d-g
MRK      bias     1.90        g-s   boost 12  2.24             g-s
MWA      bias     2.98        g-s   fall 16   2.05             d-g
MWB      bias     2.98        g-s   fall 16   2.05             d-s
NBNA     bias     3.60        d-b   boost 4   3.29             d-g
NBNB     bias     3.52        d-g   fall 4    3.28             d-g
NBPA     bias     3.67        d-s   fall 16   3.29             d-g
NBPB     bias     3.67        d-g   fall 16   3.29             d-g
NDNA     bias     3.60        g-b   boost 8   3.28             d-b
NDNB     bias     3.41        g-s   boost 4   2.33             d-g
NDPA     bias     3.52        g-s   boost 4   0.55             d-s
NDPB     bias     3.41        g-s   fall 16   3.29             d-g
IHO0N    timing   3.78        d-g   fall 4    3.30             d-g
IHO0P    timing   3.80        g-s   fall 4    3.30             d-g
IHO1N    timing   3.39        g-s   fall 16   3.30             d-g
IHO1P    timing   3.38        d-g   fall 4    3.30             d-g
IHO2N    timing   3.50        d-s   fall 16   3.29             d-g
IHO2P    timing   3.46        d-g   fall 16   3.29             d-g
MBREF    timing   1.45        d-s   fall 16   1.44             d-s
MHM      timing   1.87        d-g   fall 16   1.89             d-g
MHR      timing   3.80        d-s   fall 4    3.29             d-g
MHS      timing   3.57        d-b   boost 12  3.29             d-g
MREF     timing   1.52        d-s   boost 16  1.52             d-s
=======  =======  ==========  ====  ========  ===============  ====

8. Charge lost during the boost
-------------------------------

The leakage bench (``taivo.sim.leakage``, a command bench of signoff) weighs
the charge that reaches LDN through the off paths of the driver while LDN is
below VSS against the charge that the fired capacitors draw. It first runs one
edge of each of codes 8, 12 and 16 with the pulse bench's load and well
junctions (SEL on 8, 12 and 16 cells, BST on 8, 11 and 16 cells, EN rising as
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

=====================================================  ==================  ==================  ==================  =====
Figure                                                 tt                  ss_hot              ff_cold             Limit
=====================================================  ==================  ==================  ==================  =====
lowest LDN, codes 8, 12, 16 (V)                        -0.26, -0.70,       +0.33, -0.02,       -0.62, -0.97,
                                                       -1.10               -0.52               -1.26
time below VSS, codes 8, 12, 16 (ps)                   73, 118, 160        none, 24, 129       103, 133, 172
loss, code 8, own (%)                                  16.9                none                26.6                5
loss, code 12, own (%)                                 24.9                16.8                32.6                5
loss, code 16, own (%)                                 27.9                20.7                34.0                5
loss, code 8, -VDD (%)                                 318                 none                249                 5
loss, code 12, -VDD (%)                                182                 497                 173                 5
loss, code 16, -VDD (%)                                120                 146                 126                 5
boost charge, codes 8, 12, 16 (pC)                     16.4, 35.8, 63.4    none, 4.6, 35.9     28.5, 48.0, 77.8
fired M3 at -VDD, codes 8, 12, 16 (pC)                 24.8, 24.7, 17.4    none, 14.3, 34.0    16.2, 10.8, -4.0
loss through the bias cell, code 16, own (pC)          11.9                3.2                 19.4
loss through M1 of the unit cells, code 16, own (pC)   5.1                 4.1                 5.6
loss through the bias cell, code 8, -VDD (pC)          11.8                none                22.8
loss through M1 of the unit cells, code 8, -VDD (pC)   27.5                none                30.7
loss through the unfired M3, code 8, -VDD (pC)         10.0                none                12.1
loss through switches and controls, code 8, -VDD (pC)  3.1                 none                5.4
clamp diodes, largest of any run (fC)                  5.3                 3.4                 5.0
bias cell's G1 - LDN below VSS, codes 8, 12, 16 (V)    2.50, 2.71, 2.94    none, 2.26, 2.52    2.69, 2.89, 3.09
xu0, M3's charge, codes 8, 12, 16 (pC)                 2.05, 3.25, 3.96    none, 0.42, 2.24    3.57, 4.36, 4.86
xu0, Cb x fall of V(A) - V(B), codes 8, 12, 16 (pC)    1.83, 3.03, 3.87    none, 0.39, 2.18    3.24, 4.14, 4.82
=====================================================  ==================  ==================  ==================  =====

At code 16 the two charges of xu0 agree within 2.2% at tt, 3.0% at ss_hot and
0.9% at ff_cold. At codes 8 and 12 the M3 charge exceeds Cb's by 11.0% and
6.8% at tt, because the charge counted at M3's drain also leaves through M3's
own gate and body as B rises against G3 and W3 (0.28 pC at code 8 at tt).
At code 16 the gate and body take 0.31 pC and MF4, M4 and MB4A feed 0.22 pC
into B as G4 falls, so the agreement there is a cancellation
(miss:boost_charge_low_codes). This split comes from 0 V probes on every
terminal at B of xu0 in the bench's forced decks at tt, run once outside the
bench.
Cb holds 9.6 pC at 3.3 V, and only 3.96 pC of it reach LDN below VSS at code
16 at tt, because B falls only to -1.33 V and M3 releases with B near -0.9 V.

The row is missed at tt and ff_cold. At ss_hot LDN stays above VSS at code 8
(lowest +0.334 V), so the bench has no boost to weigh at that code and fails
after printing the figures of codes 12 and 16 (miss:leakage_no_boost_ss_hot).
Code 12 at ss_hot dips below VSS for 24 ps only, and that spike deepened to
-VDD gives the 497%.

At the pulse bench's own level the bias cell carries most of the loss at tt
and ff_cold, because it never turns off. Its D1N, driven by a 12 um PMOS into
the D1B inverter and CKO, reaches only 1.27 V before H at code 16 at tt, so G1
still stands at 3.27 V when H rises (1.213 ns) and G1 - LDN peaks at 2.94 V
inside the boost window (miss:bias_after_h). M1 of the unit cells follows, and at ss_hot it carries
more than the bias cell (miss:m1_below_vss). At code 8 at tt the eight
selected cells' M1 carry 0.82 pC and the eight unselected cells' M1 0.20 pC at
the own level, and 12.2 pC and 15.2 pC at -VDD. The probe charges give the
path, and the gate nodes of these runs were not traced. The unfired M3, the
body switches, the well ties and the gate controls carry the rest, and the
clamp diodes, reverse biased throughout, return at most 5.3 fC in any run. The
ratio at -VDD is worst at the lowest code measured, where the fewest cells
fire. With LDN at -VDD the fired M3 return charge into LDN at every code
except code 16 at ff_cold, where they still draw 4.0 pC.
