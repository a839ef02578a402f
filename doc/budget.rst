Budget of CI runs
=================

1. CI run
---------

CI must finish within 60 minutes on a machine with two cores, and its plan is
45 minutes. The following table gives the stages of one CI run with their
count of simulations and their measured times. The run is ``taskset -c 0,1
bash .ci/run`` with CI=true and an empty HOME in a fresh clone of main at
commit ed176d7, with shared/ beside it, pinned to two cores of this project's
machine (AMD EPYC, eight cores under KVM), while the other six cores were
mostly idle, with one test run and file reads of the same change. It exited 0
in 2603 s (43.4 minutes), inside the limit and 1.6 minutes inside the plan.

.. list-table::
   :header-rows: 1
   :widths: 34 36 12 18

   * - Stage
     - Count
     - Time
     - Source
   * - Tests (``python -m pytest -q``)
     - 870 tests and 2 expected failures, among them one dnl run without
       mismatch, the driver's operating point without rshunt at three
       codes, the gate-line settling run of the driver at tt (one operating
       point and a 1.2 ns transient) and the ngspice checks of the benches
     - 152 s
     - pytest's closing line
   * - Sign-off of the primitives
     - seven demo cells, DRC, LVS, extraction, mirror and cmim benches
     - 13 s, 5 s, 6 s, 18 s
     - signoff's log (DRC, LVS, extraction, spec)
   * - DRC, LVS and extraction of vcsel_unit
     - one cell
     - 277 s, 3 s, 2 s
     - signoff's log; the DRC runs beside the spec stage
   * - Spec stage of vcsel_driver
     - pulse at three corners (one ngspice run of four trains each, with the
       VDDB split's probes in the code-16 train), stress at three corners
       (five runs each), leakage at three corners (one edge run of three
       codes and up to three forced runs each), dnl with 40 mismatch samples
       at tt
     - 1878 s
     - signoff's log
   * - Faults stage of vcsel_driver
     - clamp_removed (the stress bench at three corners on a copy without
       the clamp), guard_ring_missing, isolation_missing and
       well_tie_ring_missing (one layout build and check each)
     - 527 s
     - signoff's log
   * - Whole run
     -
     - 2603 s
     - ``/usr/bin/time``

The DRC shares the two cores with the spec stage's ngspice runs, and the whole
run is about the sum of the tests and of the spec and faults stages. The
driver's schematic holds 1170 hv devices.

The following table gives the single runs of the benches on the driver's
schematic in the two-core CI run above, two at a time on its two cores, read
from the times of the files in each run folder.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Time
     - Command
   * - Pulse bench, one corner (four trains of 24.5 ns)
     - 249 s to 311 s
     - ``signoff sim signoff/vcsel_driver.toml pulse --corner CORNER
       --schematic``
   * - Stress bench, one corner (five cases)
     - 152 s to 166 s
     - ``signoff sim signoff/vcsel_driver.toml stress --corner CORNER
       --schematic``
   * - Stress bench without the clamp, one corner (faults stage)
     - 173 s to 349 s
     - the fault clamp_removed of ``signoff run signoff/vcsel_driver.toml``
   * - Leakage bench, one corner
     - 87 s to 139 s
     - ``signoff sim signoff/vcsel_driver.toml leakage --corner CORNER
       --schematic``
   * - Dnl bench, one mismatch sample at tt
     - 30 s to 84 s
     - ``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic``

Two runs outside CI were made on this machine while other simulations ran
beside them. The pulse bench with 20 pulses at tt (``make train-20``) took
1610 s on one core, and the pulse bench at the five corner crossings
(``make crossings``, three at a time) took 625 s. Unit_pulse on the extracted
unit cells took 175 s to 216 s a corner, with up to seven other runs beside it
(``signoff sim signoff/vcsel_driver.toml unit_pulse --corner CORNER``). The
layout check of vcsel_unit (``python3 -m taivo.checks.isolation
build/gds/vcsel_unit.gds --block vcsel_unit``) takes under a second.

2. Size of the extracted netlist
--------------------------------

Magic extracts every finger as a device of its own. The following table gives
the content of the extracted unit cell (``signoff extract signoff/vcsel_driver.toml
vcsel_unit``, counted in build/extracted/vcsel_unit.spice).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Unit cell
     - 16 cells
   * - sg13_hv_nmos fingers
     - 166
     - 2656
   * - sg13_hv_pmos fingers
     - 12
     - 192
   * - cap_cmim
     - 1
     - 16
   * - wiring capacitors
     - 67
     - 1072
   * - wiring capacitance
     - 1083 fF
     - 17.3 pF

The 166 NMOS fingers are M1 (30), M2 (60), M3 (30), M4 (6), M6 (16) and six
body switches of 4 fingers each. The 12 PMOS fingers are M5.

3. Outlook for the driver
-------------------------

The driver bench of the plan simulates a train of four pulses (24 ns) on the
extracted netlist of 16 unit cells, the bias cell and the gate controls. At the
measured 118 s for 5.8 ns, one train takes about 8 minutes on one thread before
the gate controls are added, against the planned minute per corner. About 30
trains of the plan would take about 4 hours, or 2 hours two at a time, which
does not fit the 45 minutes of the plan.

The simulated netlist is the limit, not DRC, LVS or extraction. The levers
that remain to be measured are a netlist whose parallel fingers are merged
into one device per transistor (179 devices of the unit cell become 13, with
the wiring capacitance unchanged; signoff accepts such a netlist through the
cell's ``extracted`` key when it matches the schematic and holds at least half
of Magic's capacitance), a train cut to the pulses that differ, and the time
step. This table is renewed with every bench, corner or fault that is added.
