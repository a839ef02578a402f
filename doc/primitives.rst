Layout primitives
=================

1. Design
---------

The layout primitives are functions of their parameters in ``taivo.layout``.
Each returns the drawn cell together with what a block needs to wire and check
it (the placement order, the pins, the capacitance or the width). Every
primitive has a demo cell that passes the kit's DRC, LVS and extraction in
``signoff run signoff/primitives.toml``, where the demo mirror and the demo
cmim array are also simulated against the specification of the primitives.

The following table lists the primitives.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Function
     - Module
     - Result
   * - ``mirror_array``
     - arrays.py
     - hv NMOS mirror in one row, common-centroid slots, a dummy at each end,
       p+ ring, Metal4 tracks
   * - ``unit_array``
     - arrays.py
     - any unit cell in one row between two dummies, with the order in which
       the codes enable the units
   * - ``cmim_array``
     - cmim_array.py
     - columns x rows equal cmim units with equal wiring, and their
       capacitance at a capacitor corner
   * - ``ptap_ring``, ``ntap_ring``, ``isolbox_ring``
     - rings.py
     - closed and contacted guard rings with a Metal2 landing for their net
   * - ``strap``, ``width``, ``cuts``, ``capacity``
     - straps.py
     - strap width and landing cut array from a current and a layer

The generator ``taivo/blocks/primitives.py`` writes the seven demo cells
(cells/demo_*.spice and build/gds/demo_*.gds) with ``make primitives``, which
``make`` includes. Each schematic is written from the generator's sizes apart
from the layout, with every transistor as m devices of one finger.

2. Mirror and unit-cell arrays
------------------------------

Both arrays place equal units in one row at a fixed pitch, with one dummy at
each end of the row. The dummies of a mirror have drain, gate and source on the
source net, so LVS drops them as shorted devices. Every pin of a unit (Metal2)
rises on a Metal3 strap to a Metal4 track of its net above the row. A net with
a single pin has no track, and its strap is labelled above the tracks. Where a
current is given for a net, its straps and track are sized for the whole
current by ``straps.strap``.

The mirror's slots form a palindrome. The device with an odd count of units
(at most one in a row) takes the centre, and the symmetric pairs of slots are
given out from the centre to the device that is owed the largest share, so
every device is centred on the row and the devices are interleaved. The 1:8
mirror has the order dummy, 4 x MOUT, MREF, 4 x MOUT, dummy.

The unit-cell array takes the slot for each code in turn that brings the
centroid of the enabled set closest to the centre of the row, the nearer slot
first on a tie. The first k units are therefore centred within half a pitch for
every k, and exactly where k and the count are both even or both odd. For 16 units between slots 0 and 17
(the dummies) the codes 1 to 16 enable the slots 8, 9, 7, 10, 6, 11, 5, 12, 4,
13, 3, 14, 2, 15, 1 and 16.

The demo mirror ``demo_mirror`` (ports IN, OUT, VSS) is a 1:8 hv NMOS mirror of
units of two 8 um fingers at L = 2 um (16/2 um, 32 um2 of gate). The bench
feeds IN with 0.1 mA and holds OUT at the voltage of IN. At 0.1 mA each unit
runs near 0.4 V of overdrive (gm/Id of about 4 /V at tt), where the kit's
threshold mismatch of 7 mV um gives about 0.5% of unit current, and the
0.8 mA output stays well inside the 0.6 um straps and 0.8 um tracks. The cell
is extracted with wire resistance (``parasitics = "rc"``), so the figure
includes the drops on the source wiring.

The following table gives the mirror's figures on the extracted netlist
(``signoff run signoff/primitives.toml``).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - gain_error_pct
     - 0.175%
     - 0.141%
     - 0.204%
     - 1%
   * - Iout at Iref = 100 uA
     - 801.4 uA
     - 801.1 uA
     - 801.6 uA
     -
   * - V(IN)
     - 1.110 V
     - 1.175 V
     - 1.052 V
     -
   * - gain_error_pct, mean + 3 sigma of 40 samples
     - 1.74%
     -
     -
     - 3%

The 40 mismatch samples at tt have a mean of 0.53% and a standard deviation of
0.40%.

The demo unit-cell array ``demo_unit_array`` (ports G, VSS, D1 to D16) holds 16
hv NMOS units of four 2 um fingers at L = 0.6 um, each with its own drain port
named by the code that enables it, so the port Dk stands over the slot that
code k enables.

3. cmim array
-------------

Each unit of ``cmim_array`` is the kit's cmim PCell. Every unit has a
TopMetal1 stub from its top plate to a TopMetal1 bus on its right and a Metal5
stub from its bottom plate to a Metal5 bus on its left, all of the same size.
The TopMetal1 buses meet above the array and the Metal5 buses below it, so the
two nets never cross and no TopMetal1 lies over another unit's plate. The
TopMetal1 buses keep 2 um from the MIM, past the 1.64 um space of TopMetal1.

The reported capacitance takes the kit's area value (1.5 fF/um2, scaled by
0.9 at cap bcs and 1.1 at cap wcs) and its perimeter value (40 aF/um at every
corner). For the demo array of 4 x 4 units of 28.8 x 28.8 um this gives
16 x (829.44 um2 x 1.5 fF/um2 + 115.2 um x 40 aF/um) = 19.980 pF at typical,
17.990 pF at bcs and 21.971 pF at wcs. The unit is the boost capacitor of the
driver's unit cell.

The bench drives each plate in turn at 1 MHz, with the other plate and VSS
held, and the top plate biased at the supply. The expected value is computed
in the deck from the parameter cap_carea that the corner's capacitor library
sets, so it always follows the area term that the corner simulates. The
figure c_error_pct is the larger of the two plates' errors, and therefore
includes each plate's wiring to VSS as well as the wiring between the plates.

The following table gives the figures on the extracted netlist
(``signoff run signoff/primitives.toml``).

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 12

   * - Figure
     - tt
     - ss_hot (bcs)
     - ff_cold (wcs)
     - Limit
   * - C expected
     - 19.980 pF
     - 17.990 pF
     - 21.971 pF
     -
   * - C at PLUS
     - 20.078 pF
     - 18.094 pF
     - 22.064 pF
     -
   * - C at MINUS
     - 20.173 pF
     - 18.190 pF
     - 22.159 pF
     -
   * - C between the plates alone
     - 20.033 pF
     - 18.049 pF
     - 22.019 pF
     -
   * - c_error_pct
     - 0.97%
     - 1.11%
     - 0.86%
     - 2%

The extraction adds 53 fF between the plates, 140 fF from MINUS (the Metal5
bottom plates) to VSS and 45 fF from PLUS to VSS. These parts do not scale with
the capacitor corner, so their share is largest at bcs. The wiring's share also
grows as the unit shrinks. The same array of 10 x 10 um units (unit_w and
unit_l of 10 in the generator and in the bench, then
``signoff run signoff/primitives.toml``) read 2.37% at tt, 2.66% at ss_hot and
2.13% at ff_cold, over the limit, with 27 fF between the plates and 31 fF from
MINUS to VSS on 2.426 pF. An array
of small units must therefore count its wiring, or the bottom plate must face
a low-impedance node.

The temperature coefficients of cap_cmim move the value by 0.04% at 125 C, and
the expected value leaves them out.

4. Guard rings
--------------

The following table lists the rings. Each is closed and contacted on all four
sides, and has a Metal2 landing at the left end of its top side.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Function
     - Net
     - Construction
   * - ``ptap_ring``
     - VSS
     - 0.6 um Activ ring under pSD, with contacts and Metal1, around NMOS
       groups on the substrate or in an isolated well
   * - ``ntap_ring``
     - VDD
     - 0.6 um Activ ring with contacts and Metal1, in an NWell that reaches
       0.6 um beyond it and covers the inside, around PMOS groups
   * - ``isolbox_ring``
     - VDD
     - the kit's isolbox PCell around the inner box, nBuLay under a 1.05 um
       NWell ring with its contacted Activ ring

The demo cells ``demo_ptap_ring`` (ports D, G, VSS) and ``demo_ntap_ring``
(D, G, VDD) hold one hv NMOS and one hv PMOS of four 2 um fingers inside their
rings. ``demo_isolbox_ring`` (D, G, S, W, VDD) holds an hv NMOS inside a p+
ring to its well W, 1.5 um inside an isolbox ring to VDD.

5. Straps
---------

A strap's width and its landing cuts follow the maximum current densities of
the SG13G2 Process Specification (section 2.15, 11 years at 105 C). A line up
to its narrow width may carry the narrow limit whatever its width, and a wider
line carries the density times its width. Widths are rounded up to 10 nm and
never fall below the minimum width of the SG13G2 Layout Rules.

The following table gives the line limits.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Layer
     - Narrow limit
     - Wider lines
     - Minimum width
   * - Metal1
     - 0.36 mA up to 0.36 um
     - 1 mA/um
     - 0.16 um
   * - Metal2 to Metal5
     - 0.6 mA up to 0.3 um
     - 2 mA/um
     - 0.20 um
   * - TopMetal1
     -
     - 15 mA/um
     - 1.64 um
   * - TopMetal2
     -
     - 16 mA/um
     - 2.00 um

The landing of a strap holds ceil(I / limit) cuts of the layer below it: 0.3 mA
a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2. The cuts
are spread across the strap's width and stacked along it. For example, 4 mA
needs 2.0 um of Metal3 on 10 Via2 cuts (4 columns of 3 rows), and 30 mA needs
2.0 um of TopMetal1 on 22 TopVia1 cuts.

The demo cell ``demo_strap`` (ports D, G, VSS) carries 4 mA through an hv NMOS
of 24 fingers of 3 um. Each of its 12 drain stripes carries 0.33 mA, within the
narrow limit of Metal1, and its 2.0 um Metal2 buses carry the whole current. The
drain rises on 2.0 um of Metal3 to a stack of Via3, Via4 and TopVia1 landings,
each sized for 4 mA, and leaves on 1.64 um of TopMetal1. The source leaves on
2.0 um of Metal3, tied on its way to the p+ ring.

6. Demo cells
-------------

The following table lists the demo cells with the areas that
``signoff run signoff/primitives.toml`` reports.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Cell
     - Ports
     - Area
   * - demo_mirror
     - IN, OUT, VSS
     - 1594 um2
   * - demo_unit_array
     - G, VSS, D1 to D16
     - 1767 um2
   * - demo_cmim_array
     - PLUS, MINUS, VSS
     - 20719 um2
   * - demo_ptap_ring
     - D, G, VSS
     - 124 um2
   * - demo_ntap_ring
     - D, G, VDD
     - 156 um2
   * - demo_isolbox_ring
     - D, G, S, W, VDD
     - 247 um2
   * - demo_strap
     - D, G, VSS
     - 832 um2

The whole sign-off (lock, DRC, LVS, extraction and the benches over three
corners and 40 mismatch samples) took 18 s to 20 s in two runs with
``taskset -c 0,1 signoff run signoff/primitives.toml``, while other work ran on
the machine's remaining cores.
