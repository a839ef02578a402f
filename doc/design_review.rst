Design review table of the VCSEL driver
========================================

1. Findings of the first review
-------------------------------

The design review of the driver plan found ten faults before any design work
(DR1 to DR10). They are kept here with the test or run that covers each of
them. The unit cell ``vcsel_unit`` exists as a schematic and a DRC- and
LVS-clean layout. The driver exists as a schematic with its gate controls, the
sink revision's gated M2 and NS hold, its bias cell and clamp, and the pulse,
stress, leakage and dnl benches hold it to the rows of the specification. The damping path and the driver's layout are not
built yet.

The following table lists each finding with its failing case, severity, fix and
coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Boost capacitance scaled with the code: code 8 with 8/16 of the
       capacitance releases at 375 mA against 288 mA (+36% of the step), code
       12 at +14%.
     - high
     - Boost enables BST[15:0] apart from SEL[15:0], fired in n_b(k) cells
       from a firing map of the sizing model.
     - The unit cell takes its boost gates (G4, G5, G6) apart from M1 and M2,
       so any firing map can be driven. ``tests/test_sizing_driver.py``
       reproduces the review's 375 mA and 458 mA
       (test_linear_scaling_overshoots_as_the_review_found), shows that firing
       k cells at code 8 overshoots by 30% or more while the map holds it
       within 10% (test_firing_k_cells_at_code_8_overshoots_and_the_map_holds_it),
       and holds the map within 10% at codes 8, 12 and 16 at every corner
       (test_map_with_ldn_holds_codes_8_12_16_at_every_corner). The map is
       n_b = 8, 11 and 16 (Sizing model of the boost). The schematic of the
       sink revision overshoots by 18.9% at tt and 32.9% at ff_cold at code 8
       under the model's map, and fires 6 cells at code 8 instead, chosen on
       the pulse bench at the three corners (VCSEL driver, section 4), with
       3.3%, 5.7% and 8.6% overshoot at tt, ss_hot and ff_cold (``signoff
       sim signoff/vcsel_driver.toml pulse --corner CORNER --schematic``).
       tests/test_pulse_train.py holds the bench to the model's map at codes
       12 and 16 and to the schematic's 6 at code 8.
   * - DR2
     - Unfired cells and the bias cell conduct while LDN is below VSS; 10 to
       70% of the boost charge is lost, and the bias device feeds about 0.29 A
       from VSS.
     - high
     - M3's gate in an unfired cell is held at the lower of VSS and LDN. The
       bias cell is isolated, body-switched and turned off by the same gate
       control.
     - M1, M3 and M4 of the unit cell each sit in an isolbox well with its own
       body-switch pair (``tests/test_vcsel_unit.py`` checks every isolated
       gate inside nBuLay and an NWell ring, and signoff LVS matches the well
       nets W1, W3 and W4). In the driver's schematic an unfired cell's G3 is
       pulled to LDN by an NMOS whose gate is B, and the bias cell is
       isolated, body-switched and turned off from EN's rise to H (VCSEL
       driver, section 2). The leakage bench (``signoff sim
       signoff/vcsel_driver.toml leakage --corner CORNER --schematic``)
       drives LDN at each code with that code's waveform from the pulse bench
       and with the same deepened to -VDD. It finds 318% of the boost charge
       lost at tt and 249% at ff_cold (code 8 at -VDD), and 27.9% and 34.0%
       at the pulse bench's own level (code 16). At ss_hot LDN stays above
       VSS at code 8, so the bench has no boost to measure and fails
       (miss:leakage_no_boost_ss_hot). The bias cell conducts from H on, and
       M1 of the unit cells conducts with LDN below its gate (VCSEL driver,
       section 8); the row is missed.
   * - DR3
     - A gate control swinging from VDDB to B puts about 6.5 V across its off
       PMOS.
     - high
     - Each swinging gate is driven through a level shift that rides on the
       negative node, and a cell voltage table lists the largest voltage on
       every device in every phase.
     - The driver's G4 and G1 are moved by coupling and restored by PMOS
       switches from their drivers, and their followers to B and LDN have
       their gates at VSS, so that no device of the schematic spans the swing
       of its gate (VCSEL driver, section 2). The stress bench (``signoff
       sim signoff/vcsel_driver.toml stress --corner CORNER --schematic``)
       visits every hv device: in paced pulses MK1 of a unit cell sees 4.14 V
       at tt and 4.41 V at ff_cold from drain to gate, because its gate does
       not ride on the negative node. The cell voltage table at ff_cold is in
       VCSEL driver, section 7; the row is missed.
   * - DR4
     - At the boost start M3 sees the idle LDN (1.8 V) against B stepping to
       -3.2 V, 5.0 V in all.
     - medium
     - The fall of A is slowed by M6 so that V(LDN) - V(B) stays at or below
       3.3 V while B falls.
     - The unit_pulse bench prints the largest V(LDN) - V(B) over the rising
       edge at codes 4, 8 and 16 (Unit cell of the VCSEL driver, section 5).
       The stress bench runs the boost start at codes 4, 8, 12 and 16 on the
       driver's schematic at three corners. M3's largest V(LDN) - V(B) there
       is 2.87 V at code 4 at tt and 2.85 V at ff_cold (VCSEL driver,
       section 7).
   * - DR5
     - On the falling edge B is still at the release level, so a 300 ps
       turn-off puts 3.65 to 3.8 V across M3.
     - medium
     - When EN falls, M4 returns B to VSS first, and M1 starts to turn off only
       when B is within 0.1 V of VSS.
     - The unit_pulse bench follows that order with bench sources and prints
       the peak of LDN after the falling edge. The stress bench's falling-edge
       window gives M3 at most 2.98 V (drain to gate, code 16, ff_cold), and
       the timing device MHR 3.88 V at tt from EN's edge coupling (VCSEL
       driver, section 7).
   * - DR6
     - The clamp fault cannot fail the rating row in a paced turn-off, and a
       0.5 A dpantenna clamp needs tens of thousands of um2.
     - high
     - A supply-loss case (VDD to 0 V in 100 ps during a code-16 pulse) in the
       stress bench, and the clamp device chosen before the driver layout.
     - The stress bench's supply-loss case runs at three corners. Without a
       clamp LDN reaches 5.85 V at tt, 4.98 V at ss_hot and 5.86 V at
       ff_cold (the fault clamp_removed below). The driver has two of the kit's
       diodevdd_4kv from LDN to VDD (0.08 pF at the idle level, in the
       sizing model's LDN load), chosen over the nBuLay Schottky, whose
       model puts 1.56 pF on LDN for a comparable hold (VCSEL driver,
       section 2). With them LDN stays at 1.95 V, 1.71 V and 2.00 V at tt,
       ss_hot and ff_cold, but the case still misses the row at 4.20 V,
       4.46 V and 4.02 V. The falling VDD ring couples the wells down
       through their junctions (W3 of xu0 to -2.41 V at tt), so M3 sees
       4.02 V from drain to body at ff_cold, and the falling rail drags the
       D1N nodes down, which MS2C reads against VF at tt and ss_hot
       (miss:clamp_supply_loss, miss:ms2c_supply_loss, VCSEL driver,
       section 7). Since that row misses either way, the project's own row
       clamp_hold holds the highest LDN after VDD falls to 3.3 V, and the
       planted fault clamp_removed fails it with 5.85 V at tt (``signoff run
       signoff/vcsel_driver.toml``, faults check).
   * - DR7
     - The wire and at least 5 pF on LDN ring after release, with about 47% of
       the code-8 step before damping.
     - high
     - A damping path near 15 ohm switched onto LDN after release, sized in the
       Optuna study, and the LDN capacitance in the sizing model.
     - The unit_pulse bench prints the overshoot with the boost on and off
       (Unit cell of the VCSEL driver, section 5): 11.5% and 26.1% at tt on the
       extracted netlist. The sizing model carries the LDN capacitance and the
       hand-over to an ideal sink (test_pulse_reports_the_overshoot_of_codes_8_12_16,
       and test_handover_matches_ngspice against an ngspice run of the same
       circuit), and it confirms the finding: +58.1%, +35.2% and +23.7% at
       codes 8, 12 and 16 at tt, listed as miss:handover_overshoot. With the
       sink revision (gated M2 on a follower, NS hold) and six cells fired at
       code 8, the driver's pulse bench gives 1.8%, 3.1% and 1.5% at codes 8,
       12 and 16 at tt, 4.4%, 2.1% and 1.1% at ss_hot and 8.1%, 7.9% and 2.3%
       at ff_cold, with the reference's own overshoot of 20.0%, 3.5% and
       25.1% printed beside them (``signoff sim signoff/vcsel_driver.toml
       pulse --corner CORNER --schematic``). The damping path is not built.
   * - DR8
     - A fixed precharge to VDDB leaves no capacitor that meets both ss_hot
       with 0.9x cmim and ff_cold with 1.1x cmim.
     - medium
     - A precharge level below VDDB that falls as the supply rises, or a
       segmented cmim, with the window shown by the sizing model.
     - ``tests/test_sizing_driver.py`` shows both windows
       (test_windows_of_both_schemes, test_fixed_precharge_leaves_no_window,
       test_window_edges_meet_their_corners). With 9.98 pF on LDN (the clamp
       included) a precharge to VDDB leaves no window (32.85 pF needed at
       ss_hot against 29.28 pF allowed at ff_cold), and a precharge level of
       3.0 V at a 3.0 V supply that falls by 0.75 V per volt opens 32.85 to
       37.60 pF (Sizing model of
       the boost). The driver still precharges A to VDDB with 2.91 pF per
       cell, and its pulse bench shows the missing window on the schematic:
       a rise ratio of 1.21 at ss_hot, with a boost energy of 20.5% and
       22.0% at tt and ff_cold (``signoff sim signoff/vcsel_driver.toml pulse
       --corner CORNER --schematic``). On the same deck a cmim of 48 and
       50 um lifts the ss_hot rise from 608 ps to 446 and 314 ps but
       overshoots by 10.2% and 14.9% at ff_cold, and 52 um with an ideal
       falling level on M5's sources holds code 16 at 4.5% and 6.4% at tt
       and ff_cold, but not code 8 at ff_cold (13.5%) (VCSEL driver,
       section 4). The level needs a voltage reference that the driver does
       not have, and it is not built (miss:falling_precharge).
   * - DR9
     - Magic's extraction has no isolbox junctions, about 0.25 pF per boost
       well.
     - medium
     - The layout check writes the drawn nBuLay areas and perimeters into an
       include of the kit's isolbox model, and every driver bench loads it.
     - ``signoff extract signoff/vcsel_driver.toml vcsel_unit`` gives 166
       sg13_hv_nmos fingers, 12 sg13_hv_pmos fingers and one cap_cmim, and no
       isolbox or diode device, which shows the gap. The layout check writes
       the include (Unit cell of the VCSEL driver, section 6), and
       ``tests/test_isolation_check.py`` holds its l and w to the drawn nBuLay
       and p-well. Every driver bench loads it on the 16 slices, with a
       nodeset at VSS on the wells. benches/pulse.sp and benches/dnl.sp carry
       the lines, which ``tests/test_wells.py`` holds to the slices of the
       driver netlist, and the stress and leakage benches write them through
       ``taivo.sim.wells`` (test_deck_puts_the_wells_on_every_slice,
       test_edge_deck_text). With the wells the pulse bench at tt reads a rise
       ratio of 0.703 and overshoots of 20.3%, 13.6% and 8.9% at codes 8, 12
       and 16, against 0.689 and 19.4%, 12.8% and 8.4% without them
       (``signoff sim signoff/vcsel_driver.toml pulse --corner tt
       --schematic``). The bias cell's W1 and the gate controls' WG have no
       drawn well yet, so they carry no junction (miss:wells_not_drawn). A
       'tool:' row stands until signoff extracts the junctions.
   * - DR10
     - About 30 to 36 extracted pulse trains, DRC, LVS and five extractions do
       not fit the CI budget on two cores.
     - high
     - CI is planned at 45 minutes, and the budget is a table of counted runs
       with measured times.
     - The budget (Budget of CI runs, section 1) holds the measured times of
       the unit cell's extraction, one unit_pulse run on the extracted netlist
       and the whole ``signoff run``, on two cores.

2. Findings of the review of the plan changes
---------------------------------------------

A second review of the changed plan found five more faults (DR11 to DR15). The
following table lists each of them with the test or run that covers it, or
the step that will.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR11
     - M1 turned on by sensing LDN conducts about 50 ps after LDN crosses
       VSS, and the wire current charges LDN by volts.
     - high
     - M1's gate drive starts before the crossing, with a sense of LDN as a
       guard and a time-out.
     - The driver starts M1's drive on H, a delay from EN's rise set by a
       copy of IREF, and its guard holds G1 at LDN while LDN is below VSS
       (VCSEL driver, sections 2 and 3). ``signoff sim
       signoff/vcsel_driver.toml pulse --corner CORNER --schematic`` gives
       a highest LDN while EN is high of 2.12 V at tt, 1.74 V at ss_hot and
       2.20 V at ff_cold (ldn_on_max_v), against idle levels of 1.8 V and
       1.5 V. Three starts from the boost's own state (H from G6 of slice
       xu0, D1N from each fired cell's G6, and from a copy of its command)
       conducted late on the pulse bench's deck, with LDN at 3.49 V to
       4.56 V at tt, because D1 takes about 0.29 ns to rise while LDN comes
       back above VSS 0.24 ns after G6; B is lowest only 0.10 to 0.12 ns
       before that (VCSEL driver, section 4). The timing stays set for tt
       and is listed as miss:handover_timing.
   * - DR12
     - M2 switched by EN empties NS before M1 connects it, and the NS hold
       costs 4 to 6% of the VCSEL energy.
     - high
     - M2 switched by the M1 control, and the NS hold and every boost gate
       drive counted in the boost energy.
     - M2's gate is driven at every pulse by a source follower MS2F whose
       drain E is switched by H2 and SEL, so M2 is off while EN is low, and
       its gate charge comes from VDD through E and not from the mirror line
       (VCSEL driver, section 2). H2 is a delay of its own and not M1's
       control, because G1 follows LDN below VSS, so M2 turns on about
       0.15 ns before M1 and empties NS to 0.18 V at the code-16 hand-over at
       tt (``signoff sim signoff/vcsel_driver.toml pulse --corner CORNER
       --schematic``, ns_handover_v_on_CODE_N), listed as
       miss:m2_gate_own_timer and miss:ns_hold. Gating the follower from D1,
       M1's drive, was tried at tt: M2 then came on after M1 and the code-16
       current dipped under 90% after its first crossing (rise 885 ps). The
       boost energy of the pulse bench counts every device supplied from
       VDDB, the NS hold's level source included.
   * - DR13
     - A rise to the last 90% crossing lets the reference's ring set the bar.
     - high
     - The boosted rise to its last 90% crossing over the reference's rise to
       its first, both readings printed.
     - ``taivo.sim.train_post`` and ``tests/test_pulse_train.py``
       (test_reference_ring_does_not_set_the_bar,
       test_dip_after_the_boost_counts_against_it and the ratio tests, each
       with its figure worked out in the test). The pulse bench prints both
       readings of both runs.
   * - DR14
     - A firing map that ignores the LDN charge leaves code 8 unboosted at
       ss_hot.
     - medium
     - n_b(k) counts the LDN charge.
     - The sizing model's map counts it (n_b = 8, 11 and 16;
       test_map_with_ldn_holds_codes_8_12_16_at_every_corner), and the pulse
       bench takes it, held there by test_bench_map_is_the_sizing_models.
       Code 8 is boosted at tt and ff_cold on the schematic, and overshoots
       (VCSEL driver, section 5). At ss_hot LDN stays above VSS at code 8
       (lowest +0.33 V in the leakage bench's edge run, which matches the
       pulse bench's first pulse), because the precharge to VDDB gives too
       little charge there (miss:falling_precharge).
   * - DR15
     - The CI count is short by about 20 pulse trains.
     - medium
     - The budget is recounted from measured times, each row with a deck of
       its own.
     - The budget (Budget of CI runs) holds the measured times of the pulse,
       stress, leakage and dnl benches on the driver's schematic and of the
       faults stage of CI.

3. Cases of the second reading
------------------------------

A second reading of the plan and the specification raised two cases. Each was
run on the unit_pulse bench (Unit cell of the VCSEL driver, section 5) where a
simulation could show it.

The following table lists each case, whether it held and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 54

   * - Case
     - Claim
     - Held
     - Result and action
   * - R1
     - M3 is stressed most at code 4, where a single fired cell (n_b = 1)
       faces the whole LDN capacitance, and no bench runs that code.
     - yes
     - The largest V(LDN) - V(B) at the boost start falls with the number of
       fired cells: 3.01 V at code 4 (one fired), 2.90 V at code 8 (four
       fired) and 2.75 V at code 16 on the per-finger schematic at tt, and
       2.98, 2.85 and 2.70 V on the extracted netlist with the same bench
       timing. The schematic in the ng form of the first cut read 3.39 V at
       code 4, above the 3.3 V rating. The margin rests on G6 rising over
       200 ps. The stress bench runs code 4 with one fired cell at three
       corners, where M3 sees at most 2.87 V from drain to source at the boost
       start (tt), and the rule that the Optuna study includes the lowest
       boosted code stands in the pending row optimize:boost_sizing.
   * - R2
     - A 10-90% rise that stops at the first crossing of 90% passes when the
       current dips below 90% after the boost and comes back later.
     - yes
     - The rise measurement (``taivo.sim.measure.rise_time``) ends at the last
       upward crossing of 90% within the pulse, and raises when the current is
       below 90% at the end of the window. ``tests/test_measure.py`` holds a
       dip case that the first crossing would time at less than half, and
       compares the figure with an ngspice ``meas ... rise=last`` on the same
       waveform. The unit_pulse ratio takes the reference to its first 90%
       crossing (DR13), and the test's ringing reference shows that the
       reading of its last crossing would give another ratio.

4. Findings of the review of the driver revision plan
-----------------------------------------------------

A third review, of the plan after the first driver schematic, found five more
faults (DR16 to DR20). The following table lists each of them with the test
or run that covers it, or the step of the plan that will.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - The fired M3 return charge into LDN when it is forced to -VDD, and
       counted as loss they fail the row by construction.
     - high
     - The fired M3 are the boost path. Their charge at -VDD is printed apart
       and counted neither as boost charge nor as loss, and every probe's
       charge is held to the charge of the LDN source.
     - ``taivo.sim.leakage`` prints it as m3_fired_vdd_pc_CODE and the charge
       of every probe in every run, and ``tests/test_leakage.py`` covers the
       split (test_split_that_adds_up, test_split_at_minus_vdd_sets_the_fired_m3_apart,
       test_split_that_does_not_add_up_fails,
       test_fired_m3_at_minus_vdd_printed_apart). At tt the fired M3 return
       24.8 pC at code 8 with LDN at -VDD (``signoff sim
       signoff/vcsel_driver.toml leakage --corner tt --schematic``).
   * - DR17
     - The boost-energy row has no room once the NS hold is counted.
     - high
     - NS is not emptied, and the VDDB energy is split into its terms at
       every corner.
     - The pulse bench splits the VDDB energy of the code-16 train into the
       terms of the devices that draw from VDDB, read from PSP's terminal
       currents of every such device (``tests/test_pulse_train.py``), and
       the terms add up to the figure with a remainder under 0.001% of the
       VCSEL energy. At tt the figure of 20.5% is the Cb recharge through M5
       (15.1%), M6's gate drive (3.90%), M5's gate drive (1.50%) and the NS
       hold (0.045%); ss_hot reads 17.5% and ff_cold 22.0% (``signoff sim
       signoff/vcsel_driver.toml pulse --corner CORNER --schematic``,
       energy_pct_*_16). The sizing model's energy terms (``python -m
       taivo.sizing energy``, ``tests/test_sizing_energy.py``) come within
       20% of each of the bench's terms at tt, and at the model's own design
       they add up to 16.1%, over the row (miss:sizing_model_losses).
   * - DR18
     - A short form ranked by the intact design drops the supply-loss case,
       so the clamp fault is never caught.
     - medium
     - The short form keeps every case that a row names and the case that
       catches each fault, held by a test against the full form's record.
     - CI runs the full stress bench, supply-loss case included, and the
       clamp fault is caught there through the project's row clamp_hold. The
       short form belongs to the driver's extraction and sign-off, step 9 of
       the plan.
   * - DR19
     - A study that runs only the pulse deck can trade the rating for the
       rise.
     - medium
     - Each trial also runs the boost-start stress cases at codes 4 and 16
       and the leakage deck at code 8, and the objective takes the least
       margin over those rows too.
     - The Optuna study, step 7 of the plan, is not built.
   * - DR20
     - A weak one-way NS hold cannot restore NS over the train.
     - medium
     - M2's gate follows M1's on the falling edge, and the hold sources and
       sinks towards the settled NS.
     - The pulse bench prints the drift of the settled and idle currents over
       each train, from the first pulse to the last and the largest change
       from the first (settled_drift_pct_RUN, idle_drift_ma_RUN,
       settled_drift_max_pct_RUN, idle_drift_max_ma_RUN). At tt the settled
       current of code 16 falls by 4.6% of the step over four pulses and by
       5.2% over 20 (``make train-20``), and its idle current rises by
       14.7 mA to the fourth pulse and by 15.7 mA at most, listed as
       miss:train_drift under the first schematic. The sink revision builds
       the hold: MHN connects NS to VNS whenever the cell's M2 is off, and
       VNS, a diode fed from VDDB, both sources and sinks. The pulse bench
       prints V(NS) of slice xu0 at every hand-over (ns_handover_v_RUN_N)
       and the settling within each pulse (settling_max_pct_RUN). With it
       the settled current of code 16 moves by -0.64% of the step over four
       pulses at tt, -1.29% at ss_hot and -0.40% at ff_cold, but the idle
       current falls from 47.5 mA before the first pulse to 41.0 mA before
       the fourth at tt, and NS meets LDN at about 0.16 V to 0.19 V instead of its
       settled level near 1.1 V, because VNS is a fixed 0.78 V and M2 turns
       on before M1 (``signoff sim signoff/vcsel_driver.toml pulse --corner
       CORNER --schematic``; miss:train_drift, miss:ns_hold).

5. Findings of the audit of the repaired benches
------------------------------------------------

An audit of the benches after the well junctions were loaded found three more
faults (DR21 to DR23). The following table lists each of them with the test or
run that covers it, or the step of the plan that will.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR21
     - The bias cell never turns off during the boost. At code 16 at tt its
       G1 stands at 3.27 V when H rises (1.213 ns), before LDN first goes
       below VSS (1.272 ns), because its D1N, driven by a 12 um PMOS into the
       D1B inverter and CKO, reaches only 1.27 V.
     - high
     - The bias cell's gate is pulled to LDN by a driver sized for its gate
       load before LDN goes below VSS, and held there until LDN is back above
       VSS.
     - The leakage bench prints the bias cell's highest V(G1) - V(LDN) inside
       each code's window below VSS (bias_g1_ldn_max_v_CODE, held by
       tests/test_leakage.py). On the schematic it reads 2.50, 2.71 and
       2.94 V at codes 8, 12 and 16 at tt and 3.09 V at code 16 at ff_cold,
       and the bias cell returns 11.9 pC at tt (``signoff sim
       signoff/vcsel_driver.toml leakage --corner CORNER --schematic``),
       listed as miss:bias_after_h. The gate driver is step 6 of the plan,
       with the off gates held below LDN.
   * - DR22
     - A gate floats in an unselected cell, and its level comes from
       ngspice's rshunt.
     - medium
     - Every gate of the driver has a DC path in every state of EN, SEL and
       BST.
     - tests/test_op_no_rshunt.py runs the driver's idle operating point
       without rshunt at codes 0, 8 and 16 at tt, then adds rshunt=1e12 and
       fails where a gate node moves by more than 10 mV. With the NS hold,
       NS and W1 of every slice sit at VNS, and no gate moves at any code,
       so the benches run without rshunt (signoff/vcsel_driver.toml). At
       codes 8 and 16 the first factorization from the zero initial guess is
       singular at a node that only off channels touch at zero bias (G2 of a
       selected slice, or an internal node of a PSP instance), and gmin
       stepping reaches the solution; those two codes are strict xfails,
       listed as miss:op_singular_start. Nodes other than gates were not
       compared.
   * - DR23
     - Less than half the charge stored on Cb reaches LDN below VSS, 3.96 pC
       of 9.6 pC per fired cell at code 16 at tt.
     - medium
     - The energy split gives the part of the Cb charge delivered below VSS,
       above VSS and left on Cb at release, and the sizing model takes the
       measured B trajectory of one fired cell.
     - The leakage bench prints xu0's M3 charge beside Cb times the fall of
       V(A) - V(B) over LDN's window below VSS (boost_pc_cell_CODE and
       cb_dv_pc_cell_CODE). tests/test_leakage.py holds the two within 5% on
       a slice of the code-16 run at tt (3.96 and 3.87 pC) and fails copies
       with the charge doubled or its sign swapped. At codes 8 and 12 the
       M3 charge exceeds Cb's by 11.0% and 6.8% at tt, because part of the
       charge counted at M3's drain leaves through M3's gate and body
       (miss:boost_charge_low_codes). The energy split is step 6 of the plan,
       with the hand-over revision, and the measured B trajectory enters the
       sizing model with the Optuna study, step 7.
