Budget of CI runs
=================

1. Measured runs
----------------

CI must finish within 60 minutes on a machine with two cores, and its plan is
45 minutes. Every figure below was measured on this project's machine with the
command pinned to two cores by ``taskset -c 0,1``, from the project's root after
``make``, with the unit cell as the only drawn cell. Other work ran on the
remaining cores of the machine at the same time, so the times are an upper
bound for an idle machine of two cores.

The following table lists the measured runs.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Run
     - Time
     - Command
   * - Extraction of vcsel_unit
     - 2.4 s
     - ``taskset -c 0,1 signoff extract signoff/vcsel_driver.toml vcsel_unit``
   * - Whole sign-off of vcsel_driver (lock, drc, lvs, pex, spec)
     - 13.1 s
     - ``taskset -c 0,1 signoff run signoff/vcsel_driver.toml``
   * - One unit_pulse run on the extracted netlist (code 16, boost on, 5.8 ns
       simulated at a 5 ps step, one thread)
     - 118 s
     - ``taskset -c 0,1 ngspice -b`` on the first run of the deck that
       ``signoff sim signoff/vcsel_driver.toml unit_pulse --corner tt`` wrote,
       with the other three runs cut from its control block
   * - The four unit_pulse runs on the extracted netlist (code 16 boost on and
       off, and the boost start at codes 8 and 4)
     - 336 s
     - ``taskset -c 0,1 signoff sim signoff/vcsel_driver.toml unit_pulse --corner tt``
   * - The same four runs at tt, ss_hot and ff_cold, three runs side by side
       on the eight cores, not pinned
     - 320 s, 322 s, 536 s
     - ``signoff sim signoff/vcsel_driver.toml unit_pulse --corner CORNER``,
       each in a copy of the project of its own
   * - The same four runs at the three corners again, after the schematic
       was written in the per-finger form, side by side with six other
       ngspice runs on the eight cores, not pinned
     - 417 s, 415 s, 660 s
     - ``signoff sim signoff/vcsel_driver.toml unit_pulse --corner CORNER``,
       each in a copy of the project of its own
   * - The same four runs on the per-finger schematic, with five other runs
       on the eight cores
     - 14 s
     - ``signoff sim signoff/vcsel_driver.toml unit_pulse --corner tt --schematic``
   * - The M1 delay sweep, six points of four runs each on the extracted
       netlist, with three other runs on the eight cores
     - 450 s
     - ``make sweep-t-m1``
   * - CI from a clean clone, set-up included, before the driver's benches
     - 58 s
     - ``taskset -c 0,1 bash .ci/run`` in a fresh clone with shared/ beside it
   * - CI from a clean clone with the primitives' sign-off and the driver's
       pulse bench at three corners
     - 13 min 55 s
     - the same
   * - Tests, within that CI run
     - 5 s
     - ``python -m pytest -q`` as ``make check`` calls it
   * - CI from a clean clone with the primitives' sign-off and the driver's
       pulse, stress, leakage and dnl benches at their corners (commit
       765d3d2), two cores
     - 22 min 21 s
     - the same
   * - The driver's spec stage within that CI run (pulse, stress and leakage
       at three corners, dnl with 40 samples at tt)
     - 1247 s
     - ``signoff run signoff/vcsel_driver.toml`` as ``make check`` calls it
   * - DRC of vcsel_unit within that CI run
     - 260 s
     - the same; an earlier CI run of the same layout, stopped before its
       end, took 12 s
   * - CI from a clean clone with the clamp, its row clamp_hold and the
       planted fault clamp_removed (commit b2611a7), two cores
     - 25 min 38 s
     - the same
   * - The driver's spec stage within that CI run
     - 1055 s
     - ``signoff run signoff/vcsel_driver.toml`` as ``make check`` calls it
   * - The driver's faults stage within that CI run (the stress bench at
       three corners on the copy without the clamp, and the two layout
       faults)
     - 411 s
     - the same
   * - Tests within that CI run (532 tests)
     - 33.7 s
     - ``python -m pytest -q`` as ``make check`` calls it
   * - The same sign-off of vcsel_driver in a copy of the project, with no
       other heavy run on the machine
     - 23 min 58 s, faults 396 s
     - ``taskset -c 6,7 signoff run signoff/vcsel_driver.toml``
   * - Tests within the 22 min 21 s CI run (512 tests)
     - 39.8 s
     - ``python -m pytest -q`` as ``make check`` calls it
   * - Tests after the sizing model, the primitives and the layout check
       were added (393 tests), with other runs on the eight cores
     - 21 s
     - ``.venv/bin/python -m pytest -q``
   * - Sign-off of the primitives (seven demo cells, DRC, LVS, extraction,
       mirror and cmim benches with 40 mismatch samples)
     - 18 s, 20 s
     - ``taskset -c 0,1 signoff run signoff/primitives.toml``, two runs
   * - Layout check of vcsel_unit
     - 0.6 s
     - ``taskset -c 0,1 python3 -m taivo.checks.isolation
       build/gds/vcsel_unit.gds --block vcsel_unit``
   * - The pulse bench on the driver's schematic, four trains of 24.5 ns at
       one corner in one ngspice run, with five other runs on the eight cores
     - 265 s to 280 s
     - ``signoff sim signoff/vcsel_driver.toml pulse --corner CORNER
       --schematic``, each corner in a copy of the project of its own
   * - Whole sign-off of vcsel_driver with the pulse bench at the three
       corners side by side, on the eight cores, not pinned
     - 226 s
     - ``signoff run signoff/vcsel_driver.toml`` in a copy of the project
   * - The stress bench on the driver's schematic, five cases at one corner,
       one ngspice run per case in turn, with other runs on the eight cores
     - about 3 min per corner
     - ``signoff sim signoff/vcsel_driver.toml stress --corner CORNER
       --schematic``, each corner in a copy of the project of its own
   * - The leakage bench on the driver's schematic, one corner
     - 2 min to 2.5 min per corner
     - ``signoff sim signoff/vcsel_driver.toml leakage --corner CORNER
       --schematic``, each corner in a copy of the project of its own
   * - The dnl bench on the driver's schematic, 40 mismatch samples at tt,
       pinned to two cores
     - 6.1 min
     - ``signoff sim signoff/vcsel_driver.toml dnl --corner tt --schematic``
   * - Whole sign-off of vcsel_driver with the two layout faults
     - 15.5 s
     - ``taskset -c 0,1 signoff run signoff/vcsel_driver.toml`` in a copy
       of the project

The DRC of vcsel_unit reads about 220 s to 260 s in the runs with the
driver's benches, against 10 s to 15 s without them, because it runs beside
the spec stage's ngspice runs on the same two cores. In the sign-off of the
copy pinned to cores 6 and 7, the whole run took 1438 s, and its spec and
faults stages alone 1041 s and 396 s, so the DRC's 222 s and the other checks
added nothing to the total.

In the 58 s CI run, before the driver's benches, the whole sign-off took 15 s
in DRC, 2 s in LVS and 2 s in extraction and ran no simulation. The tests run
the unit_sink bench once on the schematic and three operating points of the
same circuit, about 2 s of the 5 s.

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
