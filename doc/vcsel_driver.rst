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

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 V to 3.3 V, gate controls, mirrors and the hand-over timing
   * - VDDB
     - supply
     - precharge of the boost capacitors and the M5 and M6 gate drivers
   * - VSS
     - ground
     - output return and substrate
   * - LDN
     - analog
     - laser cathode through the bond wire
   * - EN
     - input
     - pulse, high while the laser is on
   * - SEL[15:0]
     - input
     - unit-cell current enables, thermometer code, static over a train
   * - BST[15:0]
     - input
     - unit-cell boost enables, thermometer code, static over a train
   * - IREF
     - input
     - 3.75 mA into the unit mirror reference (1:8 against M2)
   * - IBIAS
     - input
     - 3.69 mA into the bias mirror reference (1:13 against the bias M2)

2. Unit cell and its gate controls
----------------------------------

Each cell keeps the devices M1 to M6 and Cb of the unit cell and adds its gate
controls. Every transistor is written as m devices of one finger of at most
20 um, as the extraction sees it.

The following table lists the core devices of one cell where they differ from
the unit cell ``vcsel_unit``.

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - Device
     - Size
     - Reason
   * - M1
     - 24 x 20 um
     - 0.8 of the unit cell's width, which trims the gate charge of the
       hand-over and M1's share of the LDN capacitance.
   * - M2
     - 16 x 20 um
     - A quarter of the unit cell's width, so that the mirror line carries a
       quarter of the gate capacitance. Its saturation voltage of about
       0.55 V still fits under NS at code 16 and 3.0 V.
   * - M4
     - 2 x 10 um
     - It only returns B to VSS in the idle phase. Its gate follows B below
       VSS, and the charge of that node comes out of the boost.
   * - M5
     - 2 x 10 um
     - It recharges Cb over the idle phase with about 3 mA, and its gate
       charge comes from VDDB.
   * - M6
     - 8 x 20 um
     - Half the unit cell's width, for the same reason.
   * - Cb
     - 44 x 44 um, 2.91 pF
     - See section 4.

The following table lists the gate controls of one cell. The wells of the
isolated control devices (WG) sit at the lower of VSS and LDN through a pair
of body switches.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Gate
     - Control
   * - G5, G6
     - F = EN and BST, buffered at VDD. G5 goes to VDDB first and turns M5 off,
       and G6 follows two stages later, so that M5 and M6 never conduct
       together. G5's weak pull-down recharges Cb slowly after the pulse.
   * - G4
     - D4 is high in the idle phase. A 0.1 pF coupling cap and a PMOS from D4
       set G4, and an isolated NMOS with its gate at VSS pulls G4 down to B
       while B is below VSS. When EN falls, D4 lifts G4 by coupling before the
       PMOS restores it, so that no device spans the swing of G4.
   * - G3
     - In a cell whose BST is set, MH3 holds G3 at VSS, so that M3 conducts
       while B is below VSS and releases as B rises to about one threshold
       below VSS. MH3's gate KH comes up from BST and follows G3 below VSS. In
       a cell whose BST is low, an NMOS with its gate at B pulls G3 to LDN
       while LDN is below VSS, so M3 stays off.
   * - G1
     - D1 = H and SEL and EN. G1 rises from D1 through a PMOS and follows D1
       down when EN falls. D1 falls through a copy of IREF, so that the
       turn-off slope keeps LDN within the rating and hardly moves with the
       process. The guard MG1 holds G1 at LDN while LDN is below VSS, and a
       2 um NMOS whose gate follows G1 below VSS keeps G1 at VSS while M1 is
       off.
   * - G2
     - The mirror line in a selected cell and VSS otherwise. SEL is static
       over a train, so the line gives no charge at each pulse, and M2 stays
       on while M1 is off.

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

Two of the kit's diodevdd_4kv ESD diodes, each drawn from the SG13_dev esd
PCell, clamp LDN to VDD. LDN is on the p+ side (the device's PAD terminal) and
VDD on its n-well. The diodes are reverse biased in every paced phase, by
1.5 V at the idle level and by up to VDD plus 1.4 V while LDN is below VSS,
far from the 11.8 V breakdown of the kit's model. They conduct only when LDN
rises about 0.6 V above VDD, as after a loss of the supply during a pulse,
when they carry the wire's current into the falling rail (section 7). The
two add 83 fF to LDN at its idle level, which the sizing model adds to the
9.9 pF of the extracted unit cells and the pad (Sizing model of the boost,
section 1). The substrate diode of the kit's subcircuit lies between VSS and
VDD and does not load LDN.

The following table compares the candidates of the plan ("TAIVO
architecture", section 3) in the supply-loss case at ff_cold. The trials ran
each candidate in a copy of that case's deck on the driver without a clamp,
and the chosen pair's figures are those of the stress bench on the present
schematic (section 7). The capacitances are ngspice's AC readings at LDN's
idle level at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Clamp
     - Capacitance on LDN
     - Result
   * - 2 x diodevdd_4kv
     - 0.08 pF
     - LDN held at 1.96 V and M3 at 2.56 V. The trial's peak clamp current
       was 0.45 A. Chosen.
   * - 1 x diodevdd_4kv
     - 0.04 pF
     - LDN held at 2.55 V and the devices on LDN at 3.11 V, with little
       margin.
   * - schottky_nbl1, 40 x 40 units
     - 1.56 pF
     - LDN held at 1.20 V, but the model's stray capacitance (0.87 fF a
       unit) loads LDN 19 times as much, and the device needs nBuLay of its
       own.
   * - dpantenna
     - tens of pF
     - Not tried. Its model is fitted for reverse bias, and 0.5 A needs
       tens of thousands of um2 ("TAIVO architecture", section 3).

Magic's IHP extraction has no ESD device, so the driver's layout will need an
extracted netlist of the project's own in which the kit's KLayout LVS deck,
which has an extraction for diodevdd_4kv, supplies the two clamps. The driver
has no layout yet, and this route is listed on the pending list
(extraction:clamp_diode).

3. Phases and sequencing
------------------------

The following table gives the sequence of one pulse in a cell whose SEL and
BST are set. The times are those of the schematic at tt, from EN's rise at
0.55 ns in the first pulse of the code-16 train.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - idle
     - A at VDDB, B at VSS, G4 high, M1 off with G1 at VSS, M2 on with NS at
       VSS, the bias cell on, LDN at VDD - 1.5 V.
   * - +0.3 ns
     - F rises. G5 turns M5 off and D4 falls, which couples G4 down.
   * - +0.6 ns
     - G6 rises over about 150 ps, M6 pulls A to VSS and B falls to about
       -1.6 V. M3 pulls LDN down with it to about -1.4 V. G4 follows B
       below VSS, and G3 is held at VSS.
   * - +0.65 ns
     - HC has been discharged by the copy of IREF and H rises.
   * - +0.85 ns
     - B rises through the release level, M3 turns off and LDN comes back
       above VSS. D1 has risen, so M1 conducts as LDN crosses VSS and NS
       takes the hand-over.
   * - EN falls
     - D4 rises and G4 returns B to VSS. D1N rises at once, and D1 falls
       through a copy of IREF, so G1 and the current fall over about 1 ns.
       M6 turns off and M5 recharges Cb.

The bias cell turns off from EN's rise to H when BST[0] is set, because the
bias device would conduct backwards while LDN is below VSS.

4. Boost capacitor, firing map and energy
-----------------------------------------

The sizing model (Sizing model of the boost) chooses 2.20 pF per cell with a
precharge level that falls as the supply rises, and the firing map n_b = 8,
11 and 16 at codes 8, 12 and 16. The schematic precharges A to VDDB, because
the falling precharge level is not built, and 2.19 pF per cell (the model's
choice before the clamp's capacitance was added to LDN) left the code-16
release well short of the step at tt. The cmim was raised to
44 x 44 um (2.91 pF), which brings the release close to the step at tt. The
firing map is still the model's, and the bench takes it from there
(benches/pulse.sp, held to the model by ``tests/test_pulse_train.py``).

The energy drawn from VDDB in the period around the last pulse of the
code-16 train, over the VCSEL's energy in the same period, is the boost
energy row. It holds the recharge of every fired Cb, the M5 and M6 gate
drivers and any overlap current of M5 and M6.

5. Figures
----------

The pulse bench benches/pulse.sp runs four-pulse trains of the locked pulse
parameters at codes 8, 12 and 16 with the boost on, and at code 16 with BST
all low, and ``taivo.sim.train_post`` takes each rise and overshoot as the
worst over the four pulses. The rise ratio takes the boosted rise to its last
upward 90% crossing over the quickest reference rise to its first. The
following table gives the figures on the schematic (``signoff sim
signoff/vcsel_driver.toml pulse --corner CORNER --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - rise ratio, code 16
     - 0.69
     - 1.09
     - 0.52
     - 0.5
   * - boosted rise, code 16 (ps)
     - 268
     - 612
     - 196
     - 300 (stretch)
   * - reference rise, first 90%, least and worst (ps)
     - 389, 412
     - 562, 584
     - 378, 398
     -
   * - overshoot, code 8 (%)
     - 19.4
     - 12.0
     - 23.3
     - 10
   * - overshoot, code 12 (%)
     - 12.8
     - 6.1
     - 11.0
     - 10
   * - overshoot, code 16 (%)
     - 8.4
     - 2.4
     - 8.3
     - 10
   * - overshoot, code 16, BST all low (%)
     - 12.2
     - 1.5
     - 14.0
     -
   * - settled current, code 16 (A)
     - 0.539
     - 0.493
     - 0.553
     -
   * - boost energy (%)
     - 16.9
     - 14.5
     - 17.8
     - 15
   * - largest current before a pulse (A)
     - 0.059
     - 0.049
     - 0.050
     -
   * - highest LDN while EN is high (V)
     - 2.18
     - 1.80
     - 2.21
     -
   * - highest LDN after EN falls (V)
     - 2.87
     - 2.12
     - 3.20
     - 3.3 (rating row)

The boost comes within 4% of the rise ratio at ff_cold and within 38% at tt,
and the absolute rise meets the stretch row at both. At ss_hot the precharge
of 3.0 V on the bcs cmim releases well short of the step, and the rest of the
rise follows the wire without boost. Codes 8 and 12 overshoot at tt and
ff_cold. Firing fewer cells does not lower it at tt (``signoff sim
signoff/vcsel_driver.toml pulse --corner tt --schematic --at nb_8=5,6,7``, and
the same with ``--at nb_12=8,9,10``, both on the netlist before the clamp,
which moves the code-8 figure by 0.1%). Code 8 overshoots by 22.0%, 20.9% and
19.9% with five to seven fired cells against 19.3% with eight, and code 12 by
13.8%, 13.4% and 13.0% with eight to ten against 12.8% with eleven. The cause
is therefore the ring after the hand-over rather than the firing map. NS idles at VSS and the NS side joins LDN far below its settled
level, which is the case DR7 and DR12 of the design review describe. The
boost energy exceeds the row at tt and ff_cold, where Cb is recharged from
3.3 V. A precharge level that falls as the supply rises is the fix that the
sizing model found for the energy and the corner spread, and it is not built
yet.

The settled current of code 16 is 7% under 528 mA at ss_hot, where M1 and M2
in series run short of headroom at 3.0 V. After EN falls, LDN stays within the
3.3 V rating at every corner, 3.20 V at ff_cold. The turn-off slope is set by
a copy of IREF, so it hardly moves with the process.

6. Mismatch
-----------

The DNL bench benches/dnl.sp measures the unit current of every cell in DC.
LDN is held by a source at the settled level of code 16, VDD - vcsel_vknee -
(vcsel_rs + rw) x (i_bias + 16 x i_unit), which is 1.243 V at tt. EN is held
high, so H is high and M1 conducts in the bias cell and in every selected
cell, and BST is all low. One DC sweep selects no cell, then each unit cell
alone, then all 16. The unit current I_k of cell k is the LDN current with
SEL[k] alone less the current of the bias cell alone.
``taivo.sim.dnl_post`` takes the LSB as the mean of the 16 unit currents and
prints the largest of abs(I_k / LSB - 1) as ``dnl_max_lsb``.

This is the DNL of a thermometer code. Code k enables k cells, so each code
step adds exactly one unit current and the DNL of a step is that of the cell
it enables. The largest abs(DNL) over codes 1 to 16 is therefore the largest
over the 16 cells, whatever the order in which the cells are enabled. The
shared mirror reference moves every unit current alike, so it sets the gain of
the driver and not its DNL.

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

The row holds on the schematic by more than a factor of ten. Each
sample takes about 18 s of one core, and the 40 samples took 6.1 minutes
pinned to two cores while other runs used the remaining cores.

7. Voltage stress
-----------------

The stress bench (``python3 -m taivo.sim.stress``, a command bench of
signoff) reads the netlist that signoff gives it, follows its subcircuits down
from ``vcsel_driver`` and visits every sg13_hv_nmos and sg13_hv_pmos instance,
1030 on the schematic. It writes one ngspice deck for each case with the pulse
bench's load, one pulse of the locked width and a 5 ps maximum step, and saves
only the nodes of those devices. For every device it takes the largest of the
six terminal-pair voltages (d-g, d-s, g-s, d-b, s-b and g-b) in each window.
The row's figure ``vpair_max_v`` is the largest over every device and case,
and the bench's log names the device, the pair and the time that set each
figure. The extracted netlist of the layout is read the same way.

The following table lists the cases.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Conditions
   * - code 4
     - SEL on 4 cells and BST on one, so that a single M3 meets the whole
       LDN capacitance at the boost start
   * - codes 8, 12, 16
     - SEL on 8, 12 and 16 cells and BST on 8, 11 and 16 cells, the firing
       map of the pulse bench
   * - supply loss
     - code 16, VDD falls to 0 V in 100 ps 1 ns before EN falls, and the
       VCSEL anode stays at the corner's supply

Each pulse is read in two windows. The boost start and drive run from the
start of the run until EN leaves its high level, and the falling edge runs from
there to the end of the period. The supply-loss window opens as VDD leaves its
level. VDDB is the same rail as VDD off the block, so it falls with VDD. EN,
SEL, BST and the two reference currents follow the rail, because their drivers
sit on it, and an input held high over a dead rail would itself put the full
swing across the input gates.

The following table gives the largest pair voltage on the schematic in volts,
with the device and the pair that set it (``signoff sim
signoff/vcsel_driver.toml stress --corner CORNER --schematic``). A cell number
is that of the unit-cell instance XU0 to XU15, and the timing devices are those
of the H generator at the top of the driver.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 8

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - boost start and drive, code 4
     - 3.65 (NBNA, bias cell, d-b)
     - 3.39 (NBNA, bias cell, d-b)
     - 3.66 (ID1P, cell 1, d-s)
     - 3.3
   * - boost start and drive, code 8
     - 4.33 (MK1, cell 8, d-g)
     - 3.64 (MK1, cell 15, d-g)
     - 4.51 (MK1, cell 8, d-g)
     - 3.3
   * - boost start and drive, code 12
     - 4.51 (MK1, cell 14, d-g)
     - 3.81 (MK1, cell 12, d-g)
     - 4.66 (MK1, cell 14, d-g)
     - 3.3
   * - boost start and drive, code 16
     - 3.71 (MG1, bias cell, d-b)
     - 3.39 (NBNA, bias cell, d-b)
     - 4.27 (MK1, cell 14, d-g)
     - 3.3
   * - falling edge, code 4
     - 3.88 (MHR, timing, d-s)
     - 3.62 (MHR, timing, d-s)
     - 3.80 (MHR, timing, d-s)
     - 3.3
   * - falling edge, code 8
     - 3.88 (MHR, timing, d-s)
     - 3.61 (MHR, timing, d-s)
     - 3.80 (MHR, timing, d-s)
     - 3.3
   * - falling edge, code 12
     - 3.88 (MHR, timing, d-s)
     - 3.61 (MHR, timing, d-s)
     - 3.80 (MHR, timing, d-s)
     - 3.3
   * - falling edge, code 16
     - 3.88 (MHR, timing, d-s)
     - 3.61 (MHR, timing, d-s)
     - 3.80 (MHR, timing, d-s)
     - 3.3
   * - supply loss, code 16
     - 3.95 (MK1, bias cell, d-g)
     - 3.55 (MK1, bias cell, d-g)
     - 3.82 (MK1, bias cell, d-g)
     - 3.3
   * - highest LDN after VDD falls (V)
     - 1.89
     - 1.66
     - 1.96
     -

The row is missed in every case at every corner. Four causes set the figures.

The two tables of this section come from the bench's runs on the present
netlist, with the clamp. The node voltages of causes 1 to 3 below and the
V(LDN) - V(B) figures come from an earlier run of the same bench on a netlist
with no clamp and with MG1 guards of two fingers of 10 um, and they were not
run again. Their devices and pairs are the same, and the paced figures of the
runs differ by up to 0.1 V.

1. MK1 of a unit cell sees 4.3 to 4.7 V from drain to gate at the boost start
   at codes 8 and 12 at tt and ff_cold, and at code 16 at ff_cold. MG1 pulls
   G1 down with LDN (to -1.26 V at ff_cold) while MRK holds KO at D1N
   (3.37 V), because D1N stays high until H rises. MK1's gate does not ride on
   the negative node, which is the case DR3 of the design review describes.
2. EN's 50 ps edges couple the timing node HC to -0.58 V as EN falls (tt), so
   MHR sees 3.88 V from drain to source at every code. As EN rises, the bias
   cell's node BW is pushed to 3.65 V above its body (NBNA).
3. At code 4 at ff_cold, D1 of the fired cell dips to -0.36 V, and ID1P sees
   3.66 V from drain to source.
4. When VDD falls in 100 ps, the bias cell's D1N, which is low while the bias
   device conducts, is pulled to -2.2 V through the gate capacitance of the
   PMOS of its D1 driver (13 x 20 um), whose source and drain fall with the
   rail. KO follows through CKO to -1.56 V at tt while G1 still sits at
   2.38 V, so MK1 sees 3.95 V from drain to gate. The unit cells' MK1 reach
   3.52 V at ff_cold the same way. In the same case most logic devices read
   3.28 V to 3.36 V, because they start from a 3.3 V supply.

The output path itself holds the rating in paced operation. The largest
V(LDN) - V(B) across M3 at the boost start is 2.93 V at code 4 at tt (2.59 V
at ss_hot, 2.92 V at ff_cold), and M3's largest pair on the falling edge is
3.20 V (drain to gate) at code 16 at ff_cold. At tt and ff_cold the supply
equals the rating, so any swing of a logic node beyond the rails breaks the
row, and most logic devices read between 3.3 V and 3.7 V from edge coupling
alone.

The clamp holds the output path in the supply-loss case. Without it the
wire's current charged LDN to 5.06 V at tt and M3 saw 5.43 V from drain to
source (the bench's run on the netlist before the clamp). With the two
diodevdd_4kv LDN stays at 1.89 V at tt and 1.96 V at ff_cold, and M3's
largest pair is 2.56 V at ff_cold. The case still misses the row through
cause 4, which no clamp on LDN can reach. A lower D1N swing or a clamp on D1N
was not tried.

Because the rating row misses with or without the clamp, the project adds a
row of its own, clamp_hold, which holds the bench's highest LDN after VDD falls
(``ldn_max_v_supply_loss``) to 3.3 V, the rating of the devices on LDN whose
gates sit near VSS. The planted fault clamp_removed (the two diodes taken out
of the schematic) fails that row with 5.06 V at tt and 4.50 V at ss_hot
(``signoff run signoff/vcsel_driver.toml``, faults check). The trial of the
two clamps, a copy of the supply-loss deck of the earlier netlist with the
clamp added and read by its own script as the largest LDN of the whole run,
gave 1.963 V at ff_cold, the same as the bench's 1.963 V in the supply-loss
window on the present netlist.

A weaker KO restore (MRK of 1 x 1 um at L = 4 um and at L = 8 um against
4 x 0.5 um) was tried in copies of the project with the stress bench at
ff_cold. MK1 of the unit cells stayed at 4.66 V with either length in the
code-12 boost start, because KO carries CKO's 0.22 pF, and MFK, with 1.3 V of gate
drive from G1, moves it by only 0.15 V in the 150 ps that LDN spends below
VSS. That change was not kept.

The following table gives the largest pair voltage of each device of the unit
cell, its gate controls, the bias cell and the timing generator at ff_cold, the
corner with the largest figure in paced operation. The pulse columns hold the
worst of codes 4 to 16 and of both windows, and each unit-cell device is the
worst of the 16 cells (``python3 -m taivo.sim.stress --table FOLDER`` on the
bench's run folder).

=============  ======  ==========  ====  ========  ===============  ====
Group          Device  Pulses (V)  Pair  Case      Supply loss (V)  Pair
=============  ======  ==========  ====  ========  ===============  ====
unit cell      M1      3.15        d-s   fall 16   2.21             g-s
               M2      1.66        d-s   boost 4   1.51             g-s
               M3      3.20        d-g   fall 16   2.56             d-s
               M4      3.56        g-b   fall 16   0.77             g-s
               M5      3.47        d-g   fall 8    3.28             d-g
               M6      3.64        d-s   boost 16  3.29             d-g
               MB1A    3.15        d-g   fall 16   1.92             d-g
               MB1B    3.15        d-g   fall 16   1.92             d-g
               MB3A    2.92        d-g   boost 4   2.56             d-g
               MB3B    2.92        d-g   boost 4   2.56             d-g
               MB4A    1.60        d-g   boost 16  0.70             g-s
               MB4B    1.60        d-g   boost 16  0.70             d-s
gate controls  IBBN    3.33        d-g   boost 12  3.36             d-g
               IBBP    3.33        d-s   boost 12  3.36             d-g
               IBNN    3.30        d-g   boost 4   3.28             d-g
               IBNP    3.30        d-g   boost 4   3.28             d-g
               ID1C    1.69        d-g   boost 8   1.52             d-g
               ID1N    3.45        d-g   boost 12  3.30             d-g
               ID1P    3.68        d-s   boost 8   3.30             d-g
               ID4N    3.41        d-s   boost 4   3.29             d-g
               ID4P    3.41        d-s   boost 16  3.29             d-g
               IE1N    3.44        d-s   fall 16   3.30             d-g
               IE1P    3.41        d-g   boost 4   3.30             d-g
               IE2N    3.45        d-s   boost 4   3.30             d-g
               IE2P    3.43        d-g   fall 4    3.30             d-g
               IFN     3.59        d-g   fall 16   3.33             d-g
               IFNN    3.41        d-s   boost 4   3.30             d-g
               IFNP    3.40        d-g   fall 16   3.30             d-g
               IFP     3.62        g-s   fall 4    3.33             d-g
               IG5N    3.48        d-s   fall 4    3.29             d-g
               IG5P    3.41        d-g   boost 4   3.29             d-g
               IG6N    3.45        g-s   boost 4   3.34             d-g
               IG6P    3.43        d-g   boost 4   3.34             d-g
               ISNN    3.32        d-g   boost 12  3.28             d-g
               ISNP    3.32        d-g   boost 12  3.28             d-g
               MF3     3.20        d-s   fall 16   2.56             g-s
               MF4     3.56        d-b   fall 16   0.77             d-g
               MFH     3.54        d-b   boost 16  3.34             d-b
               MFK     4.66        d-s   boost 12  3.52             d-s
               MG1     3.46        d-g   boost 4   3.32             d-b
               MH3     3.54        g-b   boost 16  3.34             g-b
               MK1     4.66        d-g   boost 12  3.52             d-g
               MK3     3.20        d-g   fall 16   2.03             g-b
               MR1     3.46        d-g   boost 4   3.29             d-g
               MR4     3.41        g-s   boost 4   0.77             d-g
               MRH     3.33        d-g   boost 16  3.30             d-g
               MRK     3.44        g-s   boost 4   1.38             g-s
               MS2D    3.42        d-g   boost 12  1.65             d-g
               MS2N    3.30        g-b   boost 4   3.27             g-b
               MS2P    3.44        s-b   boost 12  3.28             g-b
               MWA     3.20        g-s   fall 16   2.03             d-g
               MWB     3.20        g-s   fall 16   2.03             d-s
               NDNA    3.50        g-b   fall 16   3.30             d-g
               NDNB    3.55        g-s   fall 16   3.28             d-g
               NDNC    3.30        d-g   boost 4   3.28             d-g
               NDPA    3.43        d-g   boost 4   3.30             d-g
               NDPB    3.41        d-g   boost 4   3.29             d-g
               NDPC    3.39        d-s   fall 16   3.29             d-g
               NFNA    3.53        d-b   boost 16  3.29             d-g
               NFNB    3.50        d-g   fall 4    3.28             d-g
               NFPA    3.62        d-s   fall 4    3.29             d-g
               NFPB    3.62        d-g   fall 4    3.29             d-g
bias cell      IBN     3.64        d-g   fall 16   3.30             d-g
               IBP     3.67        g-s   fall 16   3.30             d-g
               ID1N    3.50        d-s   boost 8   3.32             d-g
               ID1P    3.39        d-g   fall 16   3.32             d-g
               IDN     3.51        g-s   boost 4   3.31             d-g
               IDP     3.51        d-g   boost 4   3.31             d-g
               IHN     3.50        g-s   fall 16   3.29             d-g
               IHP     3.49        d-g   fall 16   3.29             d-g
               M1      3.13        g-b   boost 16  2.33             g-b
               M2      2.22        d-g   boost 16  1.44             g-s
               MB1A    1.30        d-g   fall 16   1.95             d-g
               MB1B    1.30        d-g   fall 16   1.95             d-g
               MFK     3.84        g-s   boost 8   3.82             d-s
               MG1     3.84        d-g   boost 8   3.29             d-b
               MK1     3.84        d-s   boost 8   3.82             d-g
               MR1     3.84        d-g   boost 8   3.29             d-g
               MRK     1.95        g-s   boost 12  2.23             g-s
               MWA     3.20        g-s   fall 16   1.96             g-s
               MWB     3.20        g-s   fall 16   1.96             g-s
               NBNA    3.60        d-b   boost 4   3.29             d-g
               NBNB    3.52        d-g   fall 4    3.28             d-g
               NBPA    3.67        d-s   fall 16   3.29             d-g
               NBPB    3.67        d-g   fall 16   3.29             d-g
               NDNA    3.60        g-b   boost 8   3.28             d-b
               NDNB    3.41        g-s   boost 4   2.33             d-g
               NDPA    3.52        g-s   boost 4   0.55             d-s
               NDPB    3.41        g-s   fall 16   3.29             d-g
timing         IHO0N   3.78        d-g   fall 4    3.30             d-g
               IHO0P   3.80        g-s   fall 4    3.30             d-g
               IHO1N   3.39        g-s   fall 16   3.30             d-g
               IHO1P   3.38        d-g   fall 4    3.30             d-g
               IHO2N   3.50        d-s   fall 16   3.29             d-g
               IHO2P   3.46        d-g   fall 16   3.29             d-g
               MBREF   1.45        d-s   fall 16   1.44             d-s
               MHM     1.87        d-g   fall 16   1.89             d-g
               MHR     3.80        d-s   fall 4    3.29             d-g
               MHS     3.57        d-b   boost 12  3.29             d-g
               MREF    1.52        d-s   boost 16  1.52             d-s
=============  ======  ==========  ====  ========  ===============  ====

8. Charge lost during the boost
-------------------------------

The leakage bench (``taivo.sim.leakage``, a command bench of signoff) holds
LDN below VSS while the driver is in the boost state and weighs the charge
that reaches LDN through every other path against the charge that the fired
capacitors draw. It first runs a code-16 edge with the pulse bench's load and
takes LDN's waveform from it, so the lowest level and the time below VSS are
those of the first pulse of the pulse bench. It then drives LDN from a source
that follows this waveform, with the part below VSS kept as it is or scaled
so that its lowest point is -VDD. Both levels are run at codes 8, 12 and 16
(SEL on 8, 12 and 16 cells, BST on 8, 11 and 16 cells, EN rising as in the
pulse bench).

The bench writes a copy of the netlist that it is given with a 0 V source
between LDN and every device terminal on LDN (eleven in each unit cell, six
in the bias cell and the two clamp diodes) and integrates each source's
current from LDN's fall through VSS to its return. The driver's own netlist is
not changed. The charges are counted as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Charge
     - Terminals
   * - boost charge
     - M3 of every fired cell, from LDN into M3
   * - loss
     - every other terminal on LDN, from the device into LDN: M3 of the
       unfired cells, M1 of every cell, the bias cell, the body switches
       of W1 and W3, the well ties (MWA, MWB), the gate controls (MF3,
       MK3, MG1) and the two clamp diodes

Every path from LDN into the driver starts at one of these terminals, so the
loss holds the off devices, their junctions and the isolbox junctions, whose
current reaches LDN through the body switches. In every run the probes add up
to the LDN source's charge within 0.1%, which shows that no terminal was
missed. The window begins and ends with LDN at VSS, so the charge of LDN's own
capacitance returns within it and is not counted. With LDN held at -VDD the
fired cells' B no longer falls below LDN, so the boost charge of each code is
the one at the pulse bench's level at both levels. The runs load
``vcsel_unit_wells`` on W1, W3 and W4 of every unit cell. These are the drawn
junctions of the unit cell ``vcsel_unit``, not of the driver, which has no
layout, and the bias cell's well has no junction model.

The following table gives the loss over the boost charge on the schematic
(``signoff sim signoff/vcsel_driver.toml leakage --corner CORNER
--schematic``). The lowest level of the pulse bench is -1.25 V for 157 ps at
tt, -0.67 V for 133 ps at ss_hot and -1.42 V for 167 ps at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - code 8, pulse bench's level (%)
     - 66.6
     - 34.7
     - 81.4
     - 5
   * - code 12, pulse bench's level (%)
     - 44.7
     - 26.9
     - 55.3
     - 5
   * - code 16, pulse bench's level (%)
     - 27.8
     - 19.2
     - 35.0
     - 5
   * - code 8, -VDD (%)
     - 266
     - 295
     - 270
     - 5
   * - code 12, -VDD (%)
     - 182
     - 205
     - 188
     - 5
   * - code 16, -VDD (%)
     - 112
     - 127
     - 119
     - 5
   * - boost charge, code 16 (pC)
     - 64.4
     - 38.8
     - 78.0
     -
   * - through the bias cell (pC)
     - 13.0
     - 4.1
     - 20.8
     -
   * - through M1 of the unit cells, code 8 (pC)
     - 7.1
     - 2.3
     - 8.6
     -
   * - through the clamp, code 8 (fC)
     - 1.8
     - 0.9
     - 1.9
     -

The bias cell carries most of the loss at the pulse bench's level, the same
at every code, because its M1 turns on again at H while LDN is still below
VSS. The M1 of the unit cells follows. At code 8 at tt the eight unselected
cells, whose M1 gate stays near VSS while LDN is below it, carry 4.7 pC, and
the eight selected cells, whose M1 gate drive starts at H, carry 2.4 pC. The
unfired M3, the body switches and the gate controls together carry 1.3 pC at
tt and 2.4 pC at ff_cold. At -VDD the M1 of the unit cells and the bias cell
carry about equal shares, and at tt and ss_hot the fired M3 return charge
into LDN. The bias cell's charge does not depend on the code, and the ratio is
worst at code 8, where the fewest cells fire. The clamp diodes are reverse
biased throughout and return at most 3.8 fC in any run. A second reading at
tt with BST all low at code 16, where the whole LDN charge is loss, gave
19.0 pC through the LDN source and the same through the probes, 13.5 pC of it
through the bias cell (a run on the netlist before the clamp).
