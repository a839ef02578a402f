Unit cell of the VCSEL driver
=============================

1. Design
---------

The unit cell ``vcsel_unit`` switches 30 mA of the driver's output current and
carries its own boost capacitor. Sixteen cells in parallel on LDN make the
switched current of the driver. The cell follows figure 4 of "Power Efficient
Current Driver Based on Negative Boosting for High-Speed Lasers" (sections 3
and 4), with M1 to M6 named as there. The gate controls are not designed yet,
so all six gates are pins of the cell, and the benches drive them.

The following table lists the ports.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - LDN
     - analog
     - laser cathode through the bond wire, drains of M1 and M3
   * - VDD
     - supply
     - isolbox rings of the isolated wells
   * - VDDB
     - supply
     - source and well of M5, the boost precharge
   * - VSS
     - ground
     - sources of M2, M4 and M6, and the substrate ring
   * - G1 to G6
     - input
     - gates of M1 to M6

The generator ``taivo/blocks/vcsel_unit.py`` writes the schematic
cells/vcsel_unit.spice and the layout from the sizing file
taivo/blocks/vcsel_unit.toml (``make cells``).

2. Devices
----------

Every NMOS is sg13_hv_nmos at L = 0.6 um and the PMOS is sg13_hv_pmos at
L = 0.5 um, the shortest lengths for which the SG13G2 Process Specification
(sections 2.4 to 2.6) gives the 3.3 V gate rating.

The following table gives the sizes.

.. list-table::
   :header-rows: 1
   :widths: 10 22 14 14 40

   * - Device
     - Nets (d g s b)
     - W
     - Fingers
     - Role
   * - M1
     - LDN G1 NS W1
     - 600 um
     - 30
     - output switch, isolated
   * - M2
     - NS G2 VSS VSS
     - 1200 um
     - 60
     - current source
   * - M3
     - LDN G3 B W3
     - 600 um
     - 30
     - boost switch, isolated
   * - M4
     - B G4 VSS W4
     - 60 um
     - 6
     - precharges B to VSS, isolated
   * - M5
     - A G5 VDDB VDDB
     - 120 um
     - 12
     - precharges A to VDDB
   * - M6
     - A G6 VSS VSS
     - 320 um
     - 16
     - pulls A to VSS to start the boost
   * - MB1A, MB1B
     - LDN NS W1 W1, NS LDN W1 W1
     - 4 um each
     - 4
     - body switch of M1
   * - MB3A, MB3B
     - LDN B W3 W3, B LDN W3 W3
     - 4 um each
     - 4
     - body switch of M3
   * - MB4A, MB4B
     - B VSS W4 W4, VSS B W4 W4
     - 4 um each
     - 4
     - body switch of M4
   * - Cb
     - A B
     - 28.8 x 28.8 um
     - 1
     - cap_cmim, 1.249 pF at 1.5 fF/um2 and 40 aF/um

M2 and M1 were sized for the drive phase at 3.0 V. At code 16 LDN settles near
3.0 - 1.45 - 0.528 x 1.15 = 0.94 V, and M1 and M2 in series must hold the unit
current from about 0.5 V of LDN up. The bench benches/unit_sink.sp holds one
cell in the drive phase (G1 at VDD, the boost idle), feeds M2's gate from a
diode-connected reference of 1/100 of its width at 0.3 mA, and sweeps LDN.

The following table gives the sink current and M1's drop at the three corners
(``signoff sim signoff/vcsel_driver.toml unit_sink --corner CORNER``, the same
on the extracted netlist and with ``--schematic``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - sink current at LDN = 0.4 V (mA)
     - 24.7
     - 22.0
     - 25.8
   * - sink current at LDN = 0.6 V (mA)
     - 27.3
     - 26.0
     - 27.6
   * - sink current at LDN = 0.8 V (mA)
     - 28.4
     - 27.8
     - 28.4
   * - sink current at LDN = 1.0 V (mA)
     - 29.0
     - 28.7
     - 29.0
   * - sink current at LDN = 1.5 V (mA)
     - 30.1
     - 29.8
     - 30.2
   * - drop across M1 at LDN = 1.0 V (mV)
     - 115
     - 204
     - 80

The current still rises by about 5% from 0.8 V to 1.5 V, because the short hv
device has little output resistance. The code-dependent LDN level therefore
moves the unit current of every enabled cell alike. That shifts the gain of the code, not the
DNL, which compares cells at the same LDN.

3. Layout
---------

The cell is 273.5 um x 69.5 um (19018 um2 as signoff measures it) and passes
the kit's DRC, Magic's LVS and extraction in ``signoff run
signoff/vcsel_driver.toml``. Every transistor is one SG13_dev PCell with its
drain stripes joined on a Metal1 and Metal2 bus above the fingers, its source
stripes on a bus below, and its gates on a contacted poly bar under the source
bus. M1, M3 and M4 each sit with their body switches and a p+ tap of their well
in an isolbox well (nBuLay under an NWell ring, tied to VDD). M2 and M6 share a
p+ ring to VSS, and M5 sits in an NWell with an n+ ring to VDDB. Cb is a single
cmim with its bottom plate brought out on Metal5 and its top plate on
TopMetal1. Each net runs on one horizontal Metal4 track above the devices,
reached by vertical Metal3 straps from the buses, and each port is labelled on
its track.

The wiring is a first cut and is not sized for current density yet. Against
section 2.15 of the SG13G2 Process Specification, a drain stripe of M1 or M3
carries up to 2 mA at 30 mA per cell on 0.16 um of Metal1 (0.36 mA allowed),
and the 1 um buses and 3 um tracks allow 2 mA and 6 mA against 30 mA, and up to
about 170 mA in M3 and M6 of a cell that boosts alone. The straps of the
primitives are to replace them.

4. First look at the boost
--------------------------

The bench benches/unit_pulse.sp puts 16 cells in parallel on LDN, with the
specified bond wire, VCSEL and pad, the bias as a 48 mA bench source and M2's
gate from a diode-connected reference. Bench sources stand in for the gate
controls: M1's gate waits a fixed delay (t_m1 = 350 ps after the driver delay)
before it rises, and the gates of M1, M3 and M4 are held at the lower of VSS and
their negative terminal while off. The rise is timed from 10% of the step to the
last upward crossing of 90% within the pulse.

The following table gives the figures at tt, on the schematic (``signoff sim
signoff/vcsel_driver.toml unit_pulse --corner tt --schematic``) and on the
extracted netlist (the same without ``--schematic``), with the same bench
timing.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Schematic
     - Extracted
     - Unit
   * - rise with the boost, code 16
     - 286
     - 543
     - ps
   * - rise with BST all low, code 16
     - 326
     - 308
     - ps
   * - rise ratio
     - 0.88
     - 1.76
     -
   * - settled current, boost on
     - 0.547
     - 0.545
     - A
   * - overshoot, boost on
     - 17.5
     - 11.9
     - %
   * - overshoot, BST all low
     - 26.3
     - 24.7
     - %
   * - lowest LDN
     - -1.39
     - -1.19
     - V
   * - lowest B
     - -1.86
     - -1.37
     - V
   * - largest V(LDN) - V(B), code 16
     - 3.01
     - 2.70
     - V
   * - largest V(LDN) - V(B), code 8, four fired
     - 3.29
     - 2.85
     - V
   * - largest V(LDN) - V(B), code 4, one fired
     - 3.39
     - 2.98
     - V
   * - largest LDN after EN falls
     - 2.78
     - 3.25
     - V

The boost barely shortens the rise on the schematic and lengthens it on the
extracted netlist. The cause is the capacitance on LDN. The drains of 16 M1 and
16 M3 (19200 um in all) load LDN, which idles at about 1.8 V, and when M3
connects LDN to B, the 20 pF of the sixteen capacitors precharged to 3.3 V share
their charge with it. The lowest B on the schematic (-1.86 V) fits about 8 pF on
LDN, since (20 x -3.3 + 8 x 1.8) / 28 = -1.84 V, against about -3.2 V without
that load. The extracted wiring (882 fF per cell in signoff's pex figure) lowers
B further, and the fixed M1 delay that suits the schematic then turns M1 on too
late. These are the effects that DR7 and DR8 of the design review of the driver
plan name, and the sizing model, the M1 gate control that senses LDN, the
damping path and the Optuna study are to settle them. The bench mirror also
needs a 1 nF capacitor on its gate line (c_gref), a stand-in for the buffered
gate line of the driver. With 1 fF in its place (``signoff sim
signoff/vcsel_driver.toml unit_pulse --corner tt --schematic --at
c_gref=1e-15``) the sixteen M2 gates are pulled up through their gate-drain
capacitance when NS steps up, the settled current reaches 0.866 A (51 mA per
cell) and the rise takes 739 ps with or without the boost.

The same bench was run on the extracted netlist at the three corners of the
specification (``signoff sim signoff/vcsel_driver.toml unit_pulse --corner
CORNER``), with the bench timing unchanged.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - rise with the boost, code 16 (ps)
     - 543
     - 502
     - 600
   * - rise with BST all low, code 16 (ps)
     - 308
     - 393
     - 307
   * - rise ratio
     - 1.76
     - 1.28
     - 1.95
   * - settled current, boost on (A)
     - 0.545
     - 0.519
     - 0.550
   * - overshoot, boost on (%)
     - 11.9
     - 9.8
     - 9.7
   * - overshoot, BST all low (%)
     - 24.7
     - 10.7
     - 26.6
   * - lowest B (V)
     - -1.37
     - -1.28
     - -1.39
   * - largest V(LDN) - V(B), codes 4, 8 and 16 (V)
     - 2.98, 2.85, 2.70
     - 2.65, 2.55, 2.38
     - 2.94, 2.81, 2.68
   * - largest LDN after EN falls (V)
     - 3.25
     - 2.27
     - 3.54

At ff_cold the wire drives LDN to 3.54 V after EN falls, above the 3.3 V
rating, with the bench's 1.5 ns turn-off of M1. The falling-edge sequence of
DR5 and the stress bench are to hold it.

The M1 delay was swept on the extracted netlist at tt with the boost on (the
first run of the deck that ``signoff sim`` wrote, run with ``ngspice -b`` and
``.param t_m1`` changed, figures from ``taivo.sim.pulse_post``). The rise with
BST all low is 308 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - t_m1
     - Rise
     - Ratio
     - Lowest LDN
     - Largest V(LDN) - V(B)
     - Overshoot
   * - 150 ps
     - 289 ps
     - 0.94
     - 0.05 V
     - 3.26 V
     - 25.5%
   * - 200 ps
     - 321 ps
     - 1.04
     - -0.08 V
     - 2.70 V
     - 25.4%
   * - 250 ps
     - 329 ps
     - 1.07
     - -1.19 V
     - 2.70 V
     - 23.9%
   * - 300 ps
     - 393 ps
     - 1.28
     - -1.19 V
     - 2.70 V
     - 16.2%
   * - 400 ps
     - 1689 ps
     - 5.5
     - -1.19 V
     - 4.08 V
     - 16.1%

No fixed delay makes the boost pay on the extracted cell. At 150 ps M1 turns
on before LDN goes below VSS, so the edge is an unboosted one, and from 400 ps
on the wire current charges LDN up by volts before M1 takes over, which also
breaks the rating.

The largest V(LDN) - V(B) at the boost start grows as fewer cells fire, which is
the second review's case R1: code 4 with one fired cell breaks the 3.3 V rating
on the schematic while code 8 just meets it.
