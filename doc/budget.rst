Budget of CI runs
=================

1. CI run
---------

CI must finish within 60 minutes on a machine with two cores, and its plan is
45 minutes. The following table gives the stages of one CI run with their
count of simulations and their measured times. The run is ``taskset -c 0,1
bash .ci/run`` with CI=true in a fresh clone of main at commit 3edbd9c, with
shared/ beside it, pinned to two cores of this project's machine while light
work ran on its other cores. It exited 0 in 2220 s (37.0 minutes).

.. list-table::
   :header-rows: 1
   :widths: 34 36 12 18

   * - Stage
     - Count
     - Time
     - Source
   * - Tests (``python -m pytest -q``)
     - 667 tests, among them one dnl run without mismatch and the ngspice
       checks of the benches
     - 75 s
     - pytest's closing line
   * - Sign-off of the primitives
     - seven demo cells, DRC, LVS, extraction, mirror and cmim benches
     - under 45 s
     - the rest of the run, set-up and builds included
   * - DRC, LVS and extraction of vcsel_unit
     - one cell
     - 298 s, 2 s, 2 s
     - report.json; the DRC runs beside the spec stage
   * - Spec stage of vcsel_driver
     - pulse at three corners (one ngspice run of four trains each), stress
       at three corners (five runs each), leakage at three corners (one edge
       run of three codes and up to three forced runs each), dnl with 40
       mismatch samples at tt
     - 1637 s
     - report.json
   * - Faults stage of vcsel_driver
     - clamp_removed (the stress bench at three corners on a copy without
       the clamp), guard_ring_missing and isolation_missing (one layout
       build and check each)
     - 463 s
     - report.json
   * - Whole run
     -
     - 2220 s
     - ``/usr/bin/time``

The DRC's 298 s against 13 s to 24 s in runs beside lighter work shows that it
shares the two cores with the spec stage's ngspice runs, and the whole run is
about the sum of the tests and of the spec and faults stages.

The following table gives single runs of the benches on the driver's
schematic, measured in this project's copies on the eight cores of the machine
with up to nine other ngspice runs beside them, so each is an upper bound for
one core of an idle machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - Time
     - Command
   * - Pulse bench, one corner (four trains of 24.5 ns)
     - 352 s to 370 s
     - ``signoff sim signoff/vcsel_driver.toml pulse --corner CORNER
       --schematic``
   * - Stress bench, one corner (five cases, 38 s to 52 s each)
     - 215 s to 232 s
     - ``signoff sim signoff/vcsel_driver.toml stress --corner CORNER
       --schematic``
   * - Leakage bench, one corner
     - 209 s to 241 s
     - ``signoff sim signoff/vcsel_driver.toml leakage --corner CORNER
       --schematic``
   * - Dnl bench, 40 samples at tt
     - 193 s, 20 s to 26 s of one core per sample
     - ``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic``
   * - Pulse bench with 20 pulses at tt, outside CI
     - 1569 s
     - ``make train-20``
   * - unit_pulse on the extracted unit cells, one corner, outside CI
     - 233 s to 310 s
     - ``signoff sim signoff/vcsel_driver.toml unit_pulse --corner CORNER``
   * - Layout check of vcsel_unit
     - 0.6 s
     - ``python3 -m taivo.checks.isolation build/gds/vcsel_unit.gds --block
       vcsel_unit``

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
     - 68
     - 1088
   * - wiring capacitance
     - 882 fF
     - 14.1 pF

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
