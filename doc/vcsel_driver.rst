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

The sizing model (Sizing model of the boost) chose 2.19 pF per cell with a
precharge level that falls as the supply rises, and the firing map n_b = 8,
11 and 16 at codes 8, 12 and 16. The schematic precharges A to VDDB, because
the falling precharge level is not built, and 2.19 pF per cell left the
code-16 release well short of the step at tt. The cmim was raised to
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
     - 195
     - 300 (stretch)
   * - reference rise, first 90%, least and worst (ps)
     - 389, 412
     - 562, 584
     - 378, 398
     -
   * - overshoot, code 8 (%)
     - 19.3
     - 11.9
     - 23.5
     - 10
   * - overshoot, code 12 (%)
     - 12.8
     - 6.1
     - 10.9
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
the same with ``--at nb_12=8,9,10``). Code 8 overshoots by 22.0%, 20.9% and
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
