Unit cell of the VCSEL driver
=============================

1. Design
---------

The unit cell ``vcsel_unit`` switches 30 mA of the driver's output current and
carries its own boost capacitor. Sixteen cells in parallel on LDN make the
switched current of the driver. The cell follows figure 4 of "Power Efficient
Current Driver Based on Negative Boosting for High-Speed Lasers" (sections 3
and 4), with M1 to M6 named as there. The cell holds no gate controls, so all
six gates are pins and the benches of this note drive them. The driver's
slices keep the same devices at their own sizes and add the gate controls
(VCSEL driver, section 2).

The following table lists the ports.

========  =========  ========================================================
Port      Direction  Description
========  =========  ========================================================
LDN       analog     laser cathode through the bond wire, drains of M1 and M3
VDD       supply     isolbox rings of the isolated wells
VDDB      supply     source and well of M5, the boost precharge
VSS       ground     sources of M2, M4 and M6, and the substrate ring
G1 to G6  input      gates of M1 to M6
========  =========  ========================================================

The generator ``taivo/blocks/vcsel_unit.py`` writes the schematic
cells/vcsel_unit.spice and the layout from the sizing file
taivo/blocks/vcsel_unit.toml (``make cells``).

2. Devices
----------

Every NMOS is sg13_hv_nmos at L = 0.6 um and the PMOS is sg13_hv_pmos at
L = 0.5 um, the shortest lengths for which the SG13G2 Process Specification
(sections 2.4 to 2.6) gives the 3.3 V gate rating.

The following table gives the sizes.

==========  ==========================  ==============  =======  =============================================
Device      Nets (d g s b)              W               Fingers  Role
==========  ==========================  ==============  =======  =============================================
M1          LDN G1 NS W1                600 um          30       output switch, isolated
M2          NS G2 VSS VSS               1200 um         60       current source
M3          LDN G3 B W3                 600 um          30       boost switch, isolated
M4          B G4 VSS W4                 60 um           6        precharges B to VSS, isolated
M5          A G5 VDDB VDDB              120 um          12       precharges A to VDDB
M6          A G6 VSS VSS                320 um          16       pulls A to VSS to start the boost
MB1A, MB1B  LDN NS W1 W1, NS LDN W1 W1  4 um each       4        body switch of M1
MB3A, MB3B  LDN B W3 W3, B LDN W3 W3    4 um each       4        body switch of M3
MB4A, MB4B  B VSS W4 W4, VSS B W4 W4    4 um each       4        body switch of M4
Cb          A B                         28.8 x 28.8 um  1        cap_cmim, 1.249 pF at 1.5 fF/um2 and 40 aF/um
==========  ==========================  ==============  =======  =============================================

M2 and M1 were sized for the drive phase at 3.0 V. At code 16 LDN settles near
3.0 - 1.45 - 0.528 x 1.15 = 0.94 V, and M1 and M2 in series must hold the unit
current from about 0.5 V of LDN up. The bench benches/unit_sink.sp holds one
cell in the drive phase (G1 at VDD, the boost idle), feeds M2's gate from a
diode-connected reference of 1/100 of its width at 0.3 mA, and sweeps LDN.

The following table gives the sink current and M1's drop at the three corners
(``signoff sim signoff/vcsel_driver.toml unit_sink --corner CORNER``), on the
extracted netlist of the present layout with the isolbox include.

==================================  ====  ======  =======
Figure                              tt    ss_hot  ff_cold
==================================  ====  ======  =======
sink current at LDN = 0.4 V (mA)    24.8  22.0    25.8
sink current at LDN = 0.6 V (mA)    27.3  26.0    27.6
sink current at LDN = 0.8 V (mA)    28.4  27.8    28.4
sink current at LDN = 1.0 V (mA)    29.0  28.7    29.0
sink current at LDN = 1.5 V (mA)    30.1  29.8    30.2
drop across M1 at LDN = 1.0 V (mV)  111   204     77
==================================  ====  ======  =======

The current still rises by 6% to 7% from 0.8 V to 1.5 V, because the short hv
device has little output resistance. The code-dependent LDN level therefore
moves the unit current of every enabled cell alike. That shifts the gain of
the code, not the DNL, which compares cells at the same LDN.

Two checks in ``tests/test_unit_sink.py`` hold the bench's reading of its
sweep. Each swept point at 0.4 V, 1.0 V and 1.5 V must equal an operating point
of the same circuit within 0.5%, and at 1.5 V, where M2 is saturated, the sink
current must equal the mirror ratio of 100 times 0.3 mA within 5%.

3. Phases and isolation
-----------------------

The cell works in the three phases of the driver plan. The following table
gives the nets that each phase takes below VSS. The well of an isolated device
follows the lower of its drain and source through its body switch, so W1, W3
and W4 go below VSS with the nets that their switches join, and they are not
listed.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Phase
     - Below VSS
     - Cause
   * - precharge
     - none
     - EN low. M5 charges A to VDDB and M4 holds B at VSS.
   * - boost
     - LDN, B
     - M6 pulls A to VSS, so B falls to about minus the precharge level, and
       M3 pulls LDN down with it.
   * - drive
     - B
     - LDN is back above VSS, and B stays near the release level until M4
       returns it to VSS after EN falls.

Every NMOS with a drain, source or body on one of these nets sits in an isolbox
well. ``tests/test_vcsel_unit.py`` derives the nets from this table and the
written schematic and checks that the gate of every such NMOS lies inside
nBuLay and an NWell ring in the drawn layout.

4. Layout
----------

The cell's bounding box is 273.5 um x 67.5 um, and it passes the kit's DRC,
Magic's LVS and extraction in ``signoff run signoff/vcsel_driver.toml --only
drc,lvs,pex``, which reports an area of 18449 um2 (vcsel_unit.area_um2) and
1083 fF of wiring capacitance (vcsel_unit.wiring_fF).
Every transistor is one SG13_dev PCell with its drain stripes joined on a
Metal1 and Metal2 bus above the fingers, its source stripes on a bus below, and
its gates on a contacted poly bar under the source bus. M1, M3 and M4 each sit
with their body switches in an isolbox well (nBuLay under an NWell ring, tied
to VDD), inside a p+ ring 0.45 um wide that ties the well. The ring keeps every
part of the n+ diffusion within 20 um of a p+ tie (LU.b of the SG13G2 Layout
Rules): M1 and M3 are 29.7 um long, so a single tap at one end would leave
their far ends beyond it. The ring lies 0.6 um inside the isolbox ring, where
the nBuLay encloses it by 1.25 um (nmosi.b asks 1.24 um). Each well keeps 5 um
between its last switch and the isolbox ring. M2 and M6 share a p+ ring to
VSS, and M5 sits in an NWell with an n+ ring to VDDB. The guard-ring primitives
draw the rings. Cb is a single cmim. Its bottom plate is brought out through a
Metal5 tab along its top edge to a TopMetal1 bar, and its top plate rises on a
TopMetal1 lead.

The nets that carry the drive or boost current (LDN, B, A, VSS and NS) run on
horizontal TopMetal1 tracks directly above the devices, with LDN nearest so
that its straps stay short. The signal and well nets run on Metal4 tracks above
them. Each bus reaches its track through a vertical Metal3 strap, and a strap
of a TopMetal1 net lands on its track through Via3, Via4 and TopVia1 arrays.
Each port is labelled on Metal4, on the landing of its first strap for a
TopMetal1 net.

The wiring of M1, M2, M3, M6 and Cb is sized with the strap primitive against
the Maximum Current Densities of the SG13G2 Process Specification (section
2.15). Note A.v of that specification (Maximum Current Density of Metal Lines,
Contacts and Vias) gives them as electromigration limits for 11 years at
105 C, so every wire is sized for its average current, the peak current times
the fraction of the time it flows. No heating (RMS) limit is checked, because
the process specification gives none.

M1, M2 and NS carry the 30 mA unit current in the drive phase, for
t_width / t_period = 0.5 of the time in the pulse train of the specification.
M3, M6, A, B and Cb carry the peak Cb current of the one fired cell at code 4,
taken as 51 mA (section 5), for a boost time of 250 ps in every 6 ns period
(0.042 of the time). LDN and VSS carry both in turn. The generator reads
t_width and t_period from the limits file of the specification and takes the
largest duty over the corners. Every via array of a strap carries its average
current at 0.4 mA per Via2 to Via4 and 1.4 mA per TopVia1.

The finger stripes of M1 and M2 are widened to Metal1 and Metal2 of equal
width, joined by a column of vias, and M3 and M6 keep the 0.16 um Metal1
stripes of the PCell. Each bus feeds two straps, and the gate strap of such a
device rises at its left end. The M3 and M6 straps are 0.89 um wide, so that
their landing on the 1 um bus holds the three Via2 that 1.06 mA needs.

The following table lists the sized wires with their currents.

=======================================  =========  ============  =============================
Wire                                     Peak (mA)  Average (mA)  Drawn
=======================================  =========  ============  =============================
M1 stripe                                2.0        1.0           0.39 um of Metal1 and Metal2
M2 stripe                                1.0        0.5           0.39 um of Metal1 and Metal2
M3 stripe                                3.4        0.14          0.16 um of Metal1
M6 stripe                                6.4        0.27          0.16 um of Metal1
M1 and M2 bus                            7.5        3.75          1.88 um of Metal1 and Metal2
M3 and M6 bus                            12.75      0.53          1.0 um of Metal1 and Metal2
M1 and M2 strap                          15         7.5           3.75 um of Metal3
M3 and M6 strap                          25.5       1.06          0.89 um of Metal3
Cb bottom plate tab                      51         2.13          30 um of Metal5
Cb bottom plate bar and top plate lead   51         2.13          1.64 um of TopMetal1
NS track                                 30         15            1.64 um of TopMetal1
LDN and VSS track                        51         17.1          1.64 um of TopMetal1
A and B track                            51         2.13          1.64 um of TopMetal1
=======================================  =========  ============  =============================

Every wire meets its limit. ``tests/test_vcsel_unit.py`` finds every sized
wire in the drawn layout and holds the list of wires that fall short of their
average current, which is empty.

The small-signal capacitance of LDN on 16 idle cells with the pad is 9.59 pF
(c_ldn_pf of ``signoff sim signoff/vcsel_driver.toml ldn_cap --corner tt``).

5. First look at the boost
--------------------------

The bench benches/unit_pulse.sp puts 16 cells in parallel on LDN, with the
specified bond wire, VCSEL and pad, the bias as a 48 mA bench source and M2's
gate from a diode-connected reference. Bench sources stand in for the gate
controls. M1's gate waits a fixed delay (t_m1 = 350 ps after the driver delay)
before it rises, and the gates of M1, M3 and M4 are held at the lower of VSS and
their negative terminal while off. The rise is timed from the last upward 10%
crossing before the current first reaches 90% of the step. It ends at the last
upward 90% crossing within the pulse for the boosted run and at the first one
for the run with BST all low, and the rise ratio is taken between these two
readings. The bench prints both readings of both runs.

The schematic writes each transistor as m devices of one finger's width, as the
extraction sees it, because the kit scales rbulko, rwello and rgo differently
for one device with ng fingers. Signoff's pex runs with parasitics = "c", so
the extracted netlist holds the wiring capacitance only and no figure below
contains wire resistance.

The following table gives the figures on the schematic (``signoff sim
signoff/vcsel_driver.toml unit_pulse --corner CORNER --schematic``), taken
before the isolbox include existed, and on the extracted netlist of the
present layout with the include and the wells' nodeset (the same without
``--schematic``), with the same bench timing at every corner.

=============================================  ======  ======  ======  ======  =======  =======
Figure                                         tt      tt      ss_hot  ss_hot  ff_cold  ff_cold
                                               sch.    ext.    sch.    ext.    sch.     ext.
=============================================  ======  ======  ======  ======  =======  =======
rise with the boost, code 16 (ps)              532     497     510     487     579      542
rise with BST all low, first 90% (ps)          319     312     400     394     320      313
rise with BST all low, last 90% (ps)           319     1366    400     394     1452     1446
rise ratio                                     1.67    1.59    1.28    1.24    1.81     1.73
settled current, boost on (A)                  0.553   0.546   0.523   0.519   0.558    0.55
overshoot, boost on (%)                        12.2    11.6    10.0    10.4    9.8      8.5
overshoot, BST all low (%)                     24.4    26.1    10.9    11.5    25.8     27.8
lowest LDN (V)                                 -1.1    -1.00   -0.77   -0.69   -1.22    -1.12
lowest B (V)                                   -1.38   -1.24   -1.29   -1.16   -1.38    -1.23
lowest NS (V)                                  -0.079  -0.074  -0.051  -0.044  -0.094   -0.089
largest V(LDN) - V(B), code 16 (V)             2.75    2.68    2.43    2.36    2.73     2.66
largest V(LDN) - V(B), code 8, four fired (V)  2.9     2.79    2.59    2.48    2.85     2.74
largest V(LDN) - V(B), code 4, one fired (V)   3.01    2.90    2.67    2.56    2.97     2.86
largest LDN after EN falls (V)                 3.02    3.23    2.24    2.1     3.25     3.63
peak Cb current of one cell, code 4 (mA)       44.8    45.7    32.3    33.7    51.3     52.2
=============================================  ======  ======  ======  ======  =======  =======

The boost lengthens the rise at every corner. The following sequence was read
from the waveforms of the schematic run at tt. When M3 connects LDN to B, the
20 pF of the sixteen capacitors precharged to 3.3 V share their charge with the
capacitance on LDN, which idles at about 1.8 V. The drains of 16 M1 and 16 M3
(19200 um in all) make most of it. B reaches only -1.38 V, where
(20 x -3.3 + C x 1.8) / (20 + C) = -1.38 V fits C = 12 pF, against about
-3.2 V without that load. The current reaches about 0.39 A, 70% of the step,
when LDN comes back above VSS about 700 ps into the pulse. M1 turns on about
50 ps later, and in that time the wire current charges LDN to 1.74 V. That
leaves the wire almost no voltage, so the current stays near 0.39 A until LDN
falls back, and it reaches 90% of the step only after the ring of the wire
with the NS side. These are the effects of DR7, DR8 and DR11 (Design review
table of the VCSEL driver, sections 1 and 2).

At ff_cold on the extracted netlist the wire drives LDN above the 3.3 V rating
after EN falls (largest LDN after EN falls in the table above), with the
bench's 1.5 ns turn-off of M1. The driver's own turn-off (VCSEL driver,
section 3) and the stress bench are to hold it.

NS falls less than 0.1 V below VSS at every corner (lowest NS in the table
above), so the drain junction of M2 to the substrate stays well below the
0.3 V at which it would conduct. M2 therefore stays outside nBuLay, and NS is
not among the nets of section 3.

The bench mirror needs a 1 nF capacitor on its gate line (c_gref), a stand-in
for the buffered gate line of the driver. With 1 fF in its place (``signoff sim
signoff/vcsel_driver.toml unit_pulse --corner tt --schematic --at
c_gref=1e-15``) the sixteen M2 gates are pulled up by 0.28 V through their
gate-drain capacitance when NS steps up, the settled current reaches 0.881 A
(52 mA per cell after the 48 mA bias) and the rise takes 811 ps with the boost
and 777 ps without it.

M1's fixed delay is a bench stand-in for a gate control that senses LDN, and
no fixed delay makes the boost pay. The delay was swept from 150 ps to 400 ps on
the extracted netlist of an earlier layout of the cell at tt, before the
isolbox include existed (``make sweep-t-m1``, which runs ``signoff sim
signoff/vcsel_driver.toml unit_pulse --corner tt --at t_m1=150p,...,400p``),
with a rise of 308 ps for BST all low. At 150 ps M1 turns on before LDN goes
below VSS (lowest LDN 0.05 V), so the edge is an unboosted one with a ratio of
0.94. Every later delay gave a ratio of 1.04 or more, and at 400 ps the wire
current charges LDN up by volts before M1 takes over (ratio 5.48), which also
breaks the rating with 4.08 V of V(LDN) - V(B).

The largest V(LDN) - V(B) at the boost start grows as fewer cells fire, which
is case R1 (Design review table of the VCSEL driver, section 3). With G6
rising over 200 ps it stays within the rating at every corner in the table
above. With G6 rising over 100 ps (``signoff sim signoff/vcsel_driver.toml
unit_pulse --corner tt --schematic --at t_g6=100p``) it reaches 3.70 V at code
16 and 3.12 V at code 4.

6. Isolation check and isolbox junctions
----------------------------------------

The layout check ``python3 -m taivo.checks.isolation GDS --block vcsel_unit``
(``make layout-check``) reads the layout and the declarations of the
generator. Every NMOS with a drain, source or body on a net of NEGATIVE_NETS
must have its gates inside drawn nBuLay and inside a hole of the merged NWell,
and the NWell around that hole must lie over nBuLay for at least 0.62 um
(nmosi.d of the SG13G2 Layout Rules). Every device group of GUARD_RINGS must
lie inside a closed ring of tie Activ (p+ outside NWell, n+ inside NWell) that
carries a closed Metal1 ring, and no part of the ring's Activ may lie more than
6 um from a contact (LU.d and LU.d1). A ring open by one 5 nm grid step fails.
No part of the n+ Activ outside NWell may lie more than 20 um from p+ Activ
outside NWell (LU.b), where a tie inside an isolbox counts. The check grows the
ties by a 64-sided polygon inscribed in the 20 um circle, so it may call a part
up to 0.03 um inside the reach a violation and never passes one beyond it. It
reports each far part by its box. The kit's KLayout deck, which signoff's drc
runs, marks only an n+ shape of which no part lies within the reach, so this
check is the one that judges the rule part by part.
The check prints one line for each violation and exits non-zero, as it does
for a missing or unreadable GDS, a missing top cell and an unknown block. On
the unit cell it prints a single line:

.. code-block:: text

   isolation PASS vcsel_unit: 9 NMOS in isolated wells W1 W3 W4, guard rings closed: p+ ring VSS around M2 M6, n+ ring VDDB around M5, p+ ring W1 around M1 MB1A MB1B, p+ ring W3 around M3 MB3A MB3B, p+ ring W4 around M4 MB4A MB4B

Magic's extraction has no device for the isolbox junctions (p-well to nBuLay
and nBuLay to substrate). ``signoff extract signoff/vcsel_driver.toml
vcsel_unit`` gives 166 sg13_hv_nmos fingers, 12 sg13_hv_pmos fingers and one
cap_cmim. On a pass the check therefore also writes
build/models/vcsel_unit_wells.spice (``make wells``), a subcircuit with one
instance of the kit's isolbox model for each isolated well, with the ring on
VDD and the substrate on VSS. The model's l and w are the outer edge of the
NWell ring, which the isolbox PCell draws 0.4 um beyond its nBuLay. The
unit_pulse bench instantiates the subcircuit in every slot and the unit_sink
bench on its one cell, each on the cell's inner nets (xdut.w1, xdut.w3 and
xdut.w4), which ngspice finds in the schematic and in the extracted netlist
alike. Signoff loads the file through the [spice] include of the sign-off
configuration.

The following table gives the wells and the zero-bias capacitance of the
p-well to nBuLay junction from the model's area and sidewall terms.

====  =================  =================  =================  ====================
Well  Drawn nBuLay (um)  Model l x w (um)   p-well area (um2)  Junction at 0 V (pF)
====  =================  =================  =================  ====================
W1    50.56 x 30.50      51.36 x 31.30      1438.4             1.46
W3    50.56 x 28.74      51.36 x 29.54      1351.7             1.37
W4    27.04 x 18.74      27.84 x 19.54      448.9              0.47
====  =================  =================  =================  ====================

At the lowest B (about 4.6 V of reverse bias against the VDD ring) the W3
junction falls to about half of its zero-bias value, about 0.7 pF against the
1.25 pF of Cb. This is more than the 0.25 pF per boost well that DR9 estimated
(Design review table of the VCSEL driver, section 1).

The following table gives the figures of unit_pulse at tt on the extracted
netlist with and without the include (``signoff sim signoff/vcsel_driver.toml
unit_pulse --corner tt``). The run without it is the same command in a copy of
the project whose unit_pulse bench has no xwells line and whose configuration
has no [spice] include.

=====================================  =======  =====
Figure                                 Without  With
=====================================  =======  =====
rise with the boost, code 16 (ps)      540      497
rise with BST all low, first 90% (ps)  309      312
rise ratio                             1.75     1.59
lowest B (V)                           -1.37    -1.24
lowest LDN (V)                         -1.17    -1.00
=====================================  =======  =====

W3 and W4 follow B through their body switches, so their junctions to the
VDD ring load B at the boost start, and B falls 0.12 V less. Section 5 gives
the figures with the include.
