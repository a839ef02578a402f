Sizing model of the boost
=========================

1. Design
---------

The package ``taivo.sizing`` sizes the boost capacitor of the VCSEL driver and
sets the number of cells that fire it at each code. It follows the analytical
model of "Power Efficient Current Driver Based on Negative Boosting for
High-Speed Lasers" (section 2 and section 3.1), derived afresh, and extends it
by the LDN capacitance, the hand-over to the M1 and M2 sink, the firing map and
the window of C_boost between the corners.

The model is a loop of ideal elements. The VCSEL anode sits at VDD. The VCSEL
drops its knee voltage plus its series resistance times the current, and the
bond wire adds its resistance and inductance on the way to LDN. During the
boost M3 is a short from LDN to B while B is below the release level, and the
fired capacitors hang from B with their top plates at VSS. When M3 connects,
LDN (at its idle level) and the fired capacitors (at minus the precharge level)
share their charge. After the release, LDN carries the wire current alone until
it rises through VSS. There the bias and the k enabled unit currents turn on
together as an ideal sink, which stands for M1 and M2.

The following table gives the elements and where their values come from. The
load and the corners are read from the driver's specification at run time.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Element
     - Value
     - Source
   * - supply VDD
     - 3.3 V, 3.0 V
     - corners of the driver's specification (tt and ff_cold, ss_hot)
   * - VCSEL knee, series resistance
     - 1.45 V, 1.1 ohm
     - bench load of the driver's specification
   * - bond wire
     - 1 nH, 50 mOhm
     - bench load of the driver's specification
   * - bias, unit current
     - 48 mA, 30 mA
     - bench load of the driver's specification
   * - cmim at ss_hot, ff_cold
     - 0.9x, 1.1x
     - area capacitance of the kit's cap_bcs and cap_wcs corners
   * - LDN capacitance
     - 9.98 pF
     - 9.9 pF of extracted unit cells with M1 off and the pad ("TAIVO
       architecture", section 2) plus 0.083 pF of the output clamp at the
       idle level, never less than 5 pF (DR7 of the design review of the
       driver plan)
   * - LDN idle level
     - VDD - 1.505 V
     - knee plus 1.15 ohm times the 48 mA bias
   * - precharge loss
     - 0.1 V
     - B starts at minus (precharge level - 0.1 V), as the paper's -3.2 V
       for a 3.3 V precharge
   * - release level
     - -0.55 V
     - M3 turns off about one threshold below VSS
   * - cells
     - 16
     - "TAIVO architecture", section 1

The LDN capacitance is a parameter (``c_ldn``, by default
``driver.LDN_CAPACITANCE``). It is the 9.9 pF that the plan gives for the
extracted unit cells and the pad, plus 0.083 pF of the output clamp. The clamp
is two of the kit's diodevdd_4kv ESD diodes from LDN to VDD. Their junction is
the kit's diodevdd_mod (area 70, cj0 0.8716 fF per unit area, m 0.3294,
vj 0.6621 V), and at LDN's idle reverse bias of 1.505 V the two devices give
2 x 70 x 0.8716 fF / (1 + 1.505 / 0.6621)^0.3294 = 82.6 fF. The reverse bias
is the same at every supply, so the clamp adds the same figure at every corner.
The model takes the clamp at the idle level, where M3 connects, and leaves out
its fall as LDN is pulled down. An ngspice AC analysis of the kit's two diodes
at 1 MHz and 27 C reads 82.57 fF, equal to the formula
(``test_clamp_capacitance_against_ngspice``, run with ``python -m pytest
tests/test_sizing_driver.py``). No other temperature was run.

The bench benches/ldn_cap.sp measures the capacitance of LDN on 16 idle
extracted unit cells with the pad, without the clamp, at 10 MHz and again from a
100 mV ramp. It reads 9.59 pF at tt, 9.92 pF at ss_hot and 9.54 pF at ff_cold
on the extracted netlist (``signoff sim signoff/vcsel_driver.toml ldn_cap
--corner CORNER``), and 11.6 pF on the schematic at tt (the same with
``--schematic``). The ss_hot figure lies 0.2% above the plan's 9.9 pF, which
the model keeps until the driver itself is extracted.

The following table lists the modules.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - ``wire``
     - rise time of a series R-L wire at a constant voltage (equation 5)
   * - ``rlc``
     - closed form of the loop, release time and current, capacitor search,
       and the paper's printed current for comparison
   * - ``ode``
     - scipy integration of the same loop and of the whole pulse
   * - ``driver``
     - corners, charge sharing with LDN, hand-over, firing map and window
   * - ``energy``
     - energy drawn from VDDB in one period at code 16, and the pulse bench's
       figures at tt
   * - ``__main__``
     - the tables of this note

Each table below names the command that prints it, and ``python -m
taivo.sizing`` prints them all. The output is deterministic. The tests are ``python -m pytest -q
tests/test_sizing*.py``, and they run in about 8 s.

2. Rise through the wire
------------------------

A constant voltage V_RL across the wire drives the current from zero towards
V_RL / R. Its rise from 10% to 90% of a target current I is the paper's
equation 5:

.. math::

   t_r = \frac{L}{R} \ln \frac{V_{RL} - 0.1\,I R}{V_{RL} - 0.9\,I R}

The rise is undefined when V_RL does not exceed 0.9 I R, and the code raises an
error there. With R = 0 the rise is the ramp 0.8 L I / V_RL.

The following table gives the unboosted rise at code 16 with the VCSEL drop
taken at 528 mA (``python -m taivo.sizing wire``), and the check point of 1 V
towards 1 A.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - V_RL
     - Current
     - Rise
   * - tt, ff_cold
     - 1.269 V
     - 528 mA
     - 336.3 ps
   * - ss_hot
     - 0.969 V
     - 528 mA
     - 441.9 ps
   * - check point
     - 1.000 V
     - 1 A
     - 820.6 ps

An ngspice transient of the same R-L at the check point gives 820.63 ps against
820.63 ps from the formula (``python -m pytest -s -q
tests/test_sizing_spice.py``).

3. Boost loop
-------------

3.1 Closed form
~~~~~~~~~~~~~~~

Kirchhoff's voltage law around the loop and the charge balance of the
capacitance C on B and LDN give, with R the sum of the wire and VCSEL
resistances and V_RL = VDD - V_knee:

.. math::

   L \frac{di}{dt} = V_{RL} - R\,i - v, \qquad C \frac{dv}{dt} = i - I_s

The sink I_s is zero during the boost and the climb of LDN, and it is the bias
plus k unit currents once M1 conducts. The settled point is i = I_s and
v_s = V_RL - R I_s. The deviation x = v - v_s obeys

.. math::

   L C \ddot{x} + R C \dot{x} + x = 0

whose characteristic roots are

.. math::

   s = -\alpha \pm \sqrt{\alpha^2 - \omega_0^2}, \qquad
   \alpha = \frac{R}{2L}, \qquad \omega_0^2 = \frac{1}{LC}

With A_1 = v(0) - v_s and y_0 = i(0) - I_s, the under-damped loop
(omega_0 > alpha) has beta = sqrt(omega_0^2 - alpha^2) and

.. math::

   v(t) &= v_s + e^{-\alpha t} \left( A_1 \cos\beta t + A_2 \sin\beta t \right),
   \qquad A_2 = \frac{y_0 / C + \alpha A_1}{\beta}

   i(t) &= I_s + C e^{-\alpha t} \left[ (\beta A_2 - \alpha A_1) \cos\beta t
           - (\alpha A_2 + \beta A_1) \sin\beta t \right]

The over-damped loop has the real roots s_1 = -alpha + gamma and
s_2 = -alpha - gamma, with gamma = sqrt(alpha^2 - omega_0^2). It is written in
exponentials rather than in cosh and sinh, which overflow for long times:

.. math::

   v(t) = v_s + c_1 e^{s_1 t} + c_2 e^{s_2 t}, \qquad
   c_1 = \frac{y_0 / C - s_2 A_1}{s_1 - s_2}, \qquad c_2 = A_1 - c_1

   i(t) = I_s + C \left( s_1 c_1 e^{s_1 t} + s_2 c_2 e^{s_2 t} \right)

A loop within a relative 1e-9 of critical damping takes the limit
v = v_s + e^{-alpha t} (A_1 + B t), with B = y_0 / C + alpha A_1 and
i = I_s + C e^{-alpha t} (B - alpha (A_1 + B t)).

With I_s = 0, v(0) = V_C0 and i(0) = I_LD0 the under-damped form is the
paper's equation 7 with the paper's A_1 and A_2.

3.2 Departures from the paper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper prints beta = sqrt((R/2L)^2 - 4/LC). The roots of the characteristic
equation put alpha^2 - 1/LC under the root, so the printed form differs in two
ways. Its sign is reversed, so for the under-damped loop that the paper asks
for (beta^2 < 0 in its own test) it is imaginary, and the real frequency is
sqrt(1/LC - alpha^2). It also carries 4/LC where 1/LC belongs, because the
factor 4 goes with (R/L)^2 - 4/LC before the root is halved. With 4/LC the
frequency would double and the capacitor that the procedure finds would fall by
about a factor of four, so the paper's 94 pF follows from 1/LC (section 4).

The paper's equation 8 prints the sine term of the current as
(alpha A_2 - beta A_1). The derivative of equation 7 gives
-(alpha A_2 + beta A_1), so the two differ by 2 alpha A_2 C e^(-alpha t) sin(beta t).
The following table gives the effect over the boost
(``python -m taivo.sizing paper``).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 16 16 14

   * - Case
     - R
     - C
     - Derived at release
     - Printed at release
     - Largest departure
   * - paper, V_RL = 0.55 V
     - 0.05 ohm
     - 94.96 pF
     - 1100.0 mA
     - 1101.3 mA
     - 0.13% of the step
   * - this driver, tt, code 16
     - 1.15 ohm
     - 15.90 pF
     - 528.0 mA
     - 528.2 mA
     - 0.04% of the step

The printed sign barely moves either case, because alpha is small in the
paper's loop and A_2 nearly vanishes in this driver's. In a loop with a large
A_2 (0.4 A into 20 pF through 1 ohm) the printed current is more than 3% off
the integrated one, while the derived form agrees within 0.5%
(``python -m pytest -q tests/test_sizing_rlc.py``).

3.3 Release and capacitor search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The release is the first time at which the capacitor voltage rises to the
release level. It is sought within the first turn of the voltage (half a period
of an under-damped loop, 50 slow time constants of an over-damped one), first on
4000 samples and then by root finding. The release current grows with C, so the
capacitor search solves for the C whose release current is the target on a log
scale between 1 fF and 1 uF.

The search raises an error for a non-positive inductance or capacitance, a
negative resistance, a release level at or below V_C0, a target at or below the
bias, a number that is not finite, and a target that no capacitor within the
bracket reaches.

3.4 Check by integration
~~~~~~~~~~~~~~~~~~~~~~~~

``ode.loop_ode`` integrates the same two equations with scipy's solve_ivp
(DOP853, relative tolerance 1e-10). The tests compare the closed form with it at
nine points over the whole boost of an under-damped, an over-damped, a
critically damped and a sinking loop, within 0.5%. ``ode.pulse_ode`` integrates
the whole pulse phase by phase with events at the release and at the crossing
of VSS, and its peak is printed next to the closed form in section 7.

4. The paper's capacitor
------------------------

The paper sizes 94 pF for 1 A of switching current on 100 mA of bias, with
V_C0 = -3.2 V, a release at -0.55 V, 1 nH and 50 mOhm. It defines the wire
voltage as V_RL = VDD - V_LD - V_Drv (equation 2), but gives neither the VCSEL
drop nor the driver drop. The recomputation takes V_RL = 0.55 V, and the result
depends on it.

The following table gives the capacitor at which the current reaches 1.1 A as
the capacitor voltage reaches -0.55 V (``python -m taivo.sizing paper``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - V_RL
     - C
     - Release time
     - Release current
   * - 0 V
     - 123.51 pF
     - 462.7 ps
     - 1100.0 mA
   * - 0.55 V
     - 94.96 pF
     - 367.5 ps
     - 1100.0 mA
   * - 1.0 V
     - 79.87 pF
     - 314.8 ps
     - 1100.0 mA

At V_RL = 0.55 V the model gives the paper's 94 pF within 1%. Half and double
the capacitor miss the target by far more than 10% of the step, as the
following table shows (``python -m taivo.sizing paper``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Scale
     - C
     - Release current
     - Off target
   * - 0.5
     - 47.48 pF
     - 782.9 mA
     - -31.7% of the step
   * - 1.0
     - 94.96 pF
     - 1100.0 mA
     - 0.0% of the step
   * - 2.0
     - 189.92 pF
     - 1547.1 mA
     - +44.7% of the step

5. Codes below 16 without the LDN load
--------------------------------------

A capacitor that is shared equally among the cells and fired with the current
enables scales the charge linearly with the code, while the wire needs energy in
proportion to the square of the step (DR1 of the design review of the driver
plan). The following table gives the release current at codes 8, 12 and 16 when
k of 16 cells fire, and the firing map that the model picks without the LDN load
(``python -m taivo.sizing paper``).

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 12 11 11 8 9 9

   * - Case
     - C16
     - Code
     - Release, k cells
     - Target
     - Off target
     - n_b
     - At n_b
     - At n_b - 1
   * - paper, 1 A
     - 94.96 pF
     - 8
     - 782.9 mA
     - 600.0 mA
     - +36.6%
     - 5
     - +4.5%
     - -8.2%
   * - paper, 1 A
     - 94.96 pF
     - 12
     - 955.0 mA
     - 850.0 mA
     - +14.0%
     - 9
     - -2.8%
     - -8.9%
   * - this driver's currents
     - 21.69 pF
     - 8
     - 375.3 mA
     - 288.0 mA
     - +36.4%
     - 5
     - +4.3%
     - -8.4%
   * - this driver's currents
     - 21.69 pF
     - 12
     - 458.1 mA
     - 408.0 mA
     - +13.9%
     - 9
     - -2.9%
     - -9.1%

The design review's 375 mA against 288 mA and 458 mA against 408 mA are this
driver's currents (48 mA plus k times 30 mA) in the paper's loop (V_RL = 0.55 V,
50 mOhm, V_C0 = -3.2 V), with 21.69 pF sized for code 16. The paper's own 1 A
driver overshoots by the same share of its step. The map picks the cell count
nearest to the target, 5 at code 8 and 9 at code 12. The plan's figure of about
4 at code 8 is the count just below, which is also within 10%.

6. This driver at code 16
-------------------------

This driver's loop takes the VCSEL's series resistance into R, so the VCSEL
drop follows the current during the rise. The paper's form (equation 2) takes the
VCSEL drop at the final current as part of a constant V_RL and leaves the wire
alone in R. The paper's form overstates the drop during the rise and asks for
about 5% more capacitance. The model uses this driver's loop everywhere except
in the column marked lumped.

The following table gives the fired capacitance that brings the current to
528 mA as B reaches -0.55 V at code 16, with all 16 cells fired
(``python -m taivo.sizing corners``). V_C0 is minus the precharge level plus
the 0.1 V loss. The nominal columns divide by the corner's cmim scale. The last
column gives the release current of today's cells (1.249 pF each, 19.98 pF) with
the LDN load and a precharge to VDDB.

.. list-table::
   :header-rows: 1
   :widths: 12 10 11 11 11 12 11 12 10

   * - Corner
     - V_C0
     - No LDN, lumped
     - No LDN
     - LDN, VDDB
     - LDN, VDDB, nominal
     - LDN, falling
     - LDN, falling, nominal
     - Today
   * - tt
     - -3.20 V
     - 16.69 pF
     - 15.90 pF
     - 28.56 pF
     - 28.56 pF
     - 36.52 pF
     - 36.52 pF
     - 74.4%
   * - ss_hot
     - -2.90 V
     - 21.99 pF
     - 20.79 pF
     - 33.85 pF
     - 37.62 pF
     - 33.85 pF
     - 37.62 pF
     - 59.9%
   * - ff_cold
     - -3.20 V
     - 16.69 pF
     - 15.90 pF
     - 28.56 pF
     - 25.97 pF
     - 36.52 pF
     - 33.20 pF
     - 81.1%

The lumped column gives the plan's 17 pF at 3.3 V and 22 pF at 3.0 V (16.7 pF
and 22.0 pF in the design review, DR8). The 9.98 pF of LDN add 12.7 pF at tt and
13.1 pF at ss_hot, because LDN must be pulled from its idle level (1.79 V at
3.3 V) to the release level before the wire sees any boost. The falling
precharge is defined in section 9.

7. Hand-over to the sink
------------------------

After the release, M3 is open and the wire current charges the LDN capacitance
alone, so LDN climbs from -0.55 V to VSS within about 20 ps while the current
still rises. As LDN crosses VSS the sink of the bias and k unit currents turns
on. LDN must then still rise to its settled level V_s = V_RL - R I_s (1.52 V at
code 8 and tt), and the wire current rings about the sink current with an
amplitude of about V_s / Z_0, where Z_0 = sqrt(L / C_LDN) is about 10 ohm. That
is about 150 mA before damping, or 63% of the 240 mA step of code 8, whatever
the release current. The 1.15 ohm of the VCSEL and the wire damp the first peak
only a little.

The following table gives the pulse at codes 8, 12 and 16 under the firing map
of section 8 (``python -m taivo.sizing handover``). Times are from the moment M3
connects. The column ODE repeats the peak from the phase-by-phase integration.

.. list-table::
   :header-rows: 1
   :widths: 6 5 10 9 9 9 9 9 9 9 8

   * - Code
     - n_b
     - Corner
     - Shared level
     - Release
     - Release current
     - VSS crossing
     - Peak time
     - Peak
     - ODE
     - Overshoot
   * - 8
     - 8
     - tt
     - -1.056 V
     - 86.0 ps
     - 265.1 mA
     - 105.4 ps
     - 248.9 ps
     - 427.5 mA
     - 427.5 mA
     - +58.1%
   * - 8
     - 8
     - ss_hot
     - -1.199 V
     - 98.9 ps
     - 275.7 mA
     - 117.8 ps
     - 256.1 ps
     - 400.6 mA
     - 400.6 mA
     - +46.9%
   * - 8
     - 8
     - ff_cold
     - -1.153 V
     - 97.8 ps
     - 298.7 mA
     - 115.2 ps
     - 239.6 ps
     - 432.3 mA
     - 432.3 mA
     - +60.1%
   * - 12
     - 11
     - tt
     - -1.368 V
     - 124.1 ps
     - 377.1 mA
     - 138.2 ps
     - 294.9 ps
     - 534.6 mA
     - 534.6 mA
     - +35.2%
   * - 12
     - 11
     - ss_hot
     - -1.517 V
     - 134.8 ps
     - 376.8 mA
     - 149.0 ps
     - 311.1 ps
     - 507.5 mA
     - 507.5 mA
     - +27.7%
   * - 12
     - 11
     - ff_cold
     - -1.455 V
     - 135.2 ps
     - 411.0 mA
     - 148.2 ps
     - 282.1 ps
     - 536.4 mA
     - 536.4 mA
     - +35.7%
   * - 16
     - 16
     - tt
     - -1.686 V
     - 168.4 ps
     - 513.4 mA
     - 178.9 ps
     - 329.2 ps
     - 641.8 mA
     - 641.8 mA
     - +23.7%
   * - 16
     - 16
     - ss_hot
     - -1.846 V
     - 177.8 ps
     - 503.7 mA
     - 188.5 ps
     - 351.5 ps
     - 614.9 mA
     - 614.9 mA
     - +18.1%
   * - 16
     - 16
     - ff_cold
     - -1.758 V
     - 180.2 ps
     - 549.8 mA
     - 190.0 ps
     - 312.5 ps
     - 646.7 mA
     - 646.7 mA
     - +24.7%

With an ideal sink switched on at the crossing, the ring of LDN alone exceeds
the 10% overshoot rows at every code and corner, by the most at code 8. The
release current is within 10% of the target in every row. The overshoot must
therefore be taken by the damping path of DR7 or by a sink that follows LDN, and
neither is part of this model.

An ngspice transient of the same idealised circuit checks one point with its own
element values (tt, code 8, eight cells of 2.19 pF starting at -2.675 V, 9.9 pF
on LDN without the clamp), which lie close to the first row of the table above
but not on it. M3 is a
voltage-controlled switch that opens as B rises through -0.55 V, and the sink
is a behavioural current source that turns on as LDN rises through VSS. The
following table compares the two (``python -m pytest -s -q
tests/test_sizing_spice.py``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Model
     - ngspice
   * - release time
     - 86.27 ps
     - 86.29 ps
   * - release current
     - 265.93 mA
     - 265.78 mA
   * - VSS crossing
     - 105.43 ps
     - 105.78 ps
   * - peak current
     - 427.04 mA
     - 427.07 mA

8. Firing map
-------------

The firing map n_b(k) gives the number of cells that fire their boost at code k.
For each code the model tries 0 to 16 cells at tt, ss_hot and ff_cold with the
nominal C_boost and the precharge of section 9, and keeps the count whose worst
release current is nearest to the target, the fewer cells on a tie. The LDN
charge (9.98 pF from 1.79 V down to -0.55 V at tt, 23.4 pC) is the same at every
code and takes a large share of a few cells' charge, so the map stays close to
linear from code 8 up (DR14).

The following table gives the map for C_boost = 35.14 pF (2.20 pF per cell),
with the release current in % of the step off target and the peak of section 7
(``python -m taivo.sizing map``).

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 14 14 14 14 14

   * - Code
     - n_b
     - Release tt
     - Release ss_hot
     - Release ff_cold
     - Peak tt
     - Peak ss_hot
     - Peak ff_cold
   * - 8
     - 8
     - -9.6%
     - -5.1%
     - +4.5%
     - +58.1%
     - +46.9%
     - +60.1%
   * - 9
     - 9
     - -4.2%
     - -2.0%
     - +8.1%
     - +50.7%
     - +40.7%
     - +53.1%
   * - 10
     - 10
     - -1.5%
     - -0.6%
     - +9.7%
     - +44.8%
     - +35.6%
     - +47.2%
   * - 11
     - 11
     - -0.3%
     - -0.4%
     - +10.0%
     - +39.8%
     - +31.4%
     - +42.2%
   * - 12
     - 11
     - -8.6%
     - -8.7%
     - +0.8%
     - +35.2%
     - +27.7%
     - +35.7%
   * - 13
     - 12
     - -7.7%
     - -8.4%
     - +1.1%
     - +31.7%
     - +24.8%
     - +32.1%
   * - 14
     - 14
     - -1.0%
     - -2.6%
     - +7.4%
     - +28.8%
     - +22.1%
     - +30.5%
   * - 15
     - 15
     - -1.9%
     - -3.8%
     - +6.0%
     - +26.1%
     - +19.9%
     - +27.4%
   * - 16
     - 16
     - -3.0%
     - -5.1%
     - +4.5%
     - +23.7%
     - +18.1%
     - +24.7%

At codes 8, 12 and 16 the release current stays within 9.6% of the step at all
three corners. Below code 8 whole cells are too coarse against the fixed LDN
charge, and the release misses by more than 10% of the step at one corner or more.
At codes 1 and 2 no number of fired cells brings the worst release nearer to the
target than firing none, so the map fires none there. At code 3 the ring reverses the loop current at tt and
ff_cold, which the linear VCSEL cannot follow, and the command marks those peaks
as off.

9. Corner window
----------------

The window is the range of nominal C_boost over which all 16 cells at code 16
bring the current to at least 90% of the step by the release at ss_hot (3.0 V,
cmim 0.9x), and to no more than 10% above the target at ff_cold (3.3 V, cmim
1.1x). The lower edge sets the rise at the slow pairing, and the upper edge the
overshoot of the boost itself at the fast pairing. Two precharge schemes are
compared. The first charges A to VDDB. The second holds A at VDDB at 3.0 V and
lowers the level by 0.75 V for every volt that the supply rises above 3.0 V
(2.775 V at 3.3 V).

The following table gives both windows for 9.98 pF of LDN, for the 5 pF floor,
and without the LDN load (``python -m taivo.sizing window``).

.. list-table::
   :header-rows: 1
   :widths: 14 18 17 17 12 12 10

   * - LDN
     - Precharge
     - Lower edge
     - Upper edge
     - Ratio
     - Window
     - Chosen
   * - 9.98 pF
     - VDDB
     - 32.85 pF
     - 29.28 pF
     - 0.891
     - empty
     - no
   * - 9.98 pF
     - falling
     - 32.85 pF
     - 37.60 pF
     - 1.145
     - open
     - yes
   * - 5.0 pF
     - VDDB
     - 26.45 pF
     - 23.87 pF
     - 0.903
     - empty
     - no
   * - 5.0 pF
     - falling
     - 26.45 pF
     - 31.10 pF
     - 1.176
     - open
     - yes
   * - none
     - VDDB
     - 18.78 pF
     - 17.44 pF
     - 0.928
     - empty
     - no
   * - none
     - falling
     - 18.78 pF
     - 23.64 pF
     - 1.258
     - open
     - yes

A precharge to VDDB leaves no window, with or without the LDN load, because the
fast pairing holds 1.1 / 0.9 times the capacitance at a higher supply. The
falling level opens a window of 32.85 pF to 37.60 pF, and the model takes its
geometric middle, 35.14 pF or 2.20 pF per cell.

The slope of 0.75 V per volt was chosen from the following table, which gives
the window and the firing map at its middle for a range of slopes at 9.98 pF of
LDN (``python -m taivo.sizing window``). The worst figure is the largest
release error at codes 8, 12 and 16 over tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14 10

   * - Slope
     - Level at 3.3 V
     - Lower edge
     - Upper edge
     - Middle
     - n_b at 8, 12, 16
     - Worst
   * - +1.00 (VDDB)
     - 3.300 V
     - 32.85 pF
     - 29.28 pF
     - empty
     -
     -
   * - +0.50
     - 3.150 V
     - 32.85 pF
     - 31.28 pF
     - empty
     -
     -
   * - 0
     - 3.000 V
     - 32.85 pF
     - 33.56 pF
     - 33.20 pF
     - 8, 11, 16
     - 13.8%
   * - -0.25
     - 2.925 V
     - 32.85 pF
     - 34.81 pF
     - 33.82 pF
     - 8, 11, 16
     - 12.1%
   * - -0.50
     - 2.850 V
     - 32.85 pF
     - 36.15 pF
     - 34.46 pF
     - 8, 11, 16
     - 10.4%
   * - -0.75
     - 2.775 V
     - 32.85 pF
     - 37.60 pF
     - 35.14 pF
     - 8, 11, 16
     - 9.6%
   * - -1.00
     - 2.700 V
     - 32.85 pF
     - 39.16 pF
     - 35.87 pF
     - 8, 12, 16
     - 12.0%
   * - -1.25
     - 2.625 V
     - 32.85 pF
     - 40.84 pF
     - 36.63 pF
     - 8, 12, 16
     - 14.5%
   * - -1.50
     - 2.550 V
     - 32.85 pF
     - 42.66 pF
     - 37.43 pF
     - 8, 12, 16
     - 17.1%

A steeper slope widens the window at code 16, but at code 8 the fixed LDN charge
then leaves tt, with its lower precharge and nominal cmim, short of the target.
Of the slopes in the table, only 0.75 V per volt keeps every code of the map
within 10% at all three corners.

10. Energy from VDDB
--------------------

The model counts the energy that VDDB gives in one period at code 16 in the
pulse bench's four terms. The Cb recharge is n_b x Cb x the precharge level x
VDDB, with the charge that the drains of M5 and M6 take on A. When EN falls, M4
returns B to VSS while M6 still holds A at VSS, so most of the charge left on Cb
at the release goes to VSS and the recharge starts from 0 V. The gate drives
count, in every fired cell, the gate charge of M6 and of M5 from VDDB, the
further charge of their gate-drain overlaps as A falls, and the drains of their
driver stages (IG6P and IG6N on G6, NG5PA, NG5PB and NG5NA on G5). The NS hold
is the current of MNSP times VDDB and the period. The VCSEL energy of the period
is the code-16 target current for t_width and the bias current for the rest of
the period, each at the knee plus the VCSEL's series resistance times the
current. The sizes are read from the driver's sizing file through the
generator of its schematic.

The device charges are those of the kit's hv models at tt and 27 C, read from
ngspice transients of single 10 um fingers for a 3.3 V swing and fitted at two
lengths for the gate. The following table gives them. The gate's area term is
80% (NMOS) and 76% (PMOS) of Cox x 3.3 V from the kit's oxide thickness
(7.43 nm and 6.95 nm), since the gate takes little charge below the threshold. Other swings scale linearly.
``python -m pytest -q tests/test_sizing_energy.py`` compares every device of the
terms with ngspice at its own finger, within 3%, and within 10% for the
conducting drain of NG5PA, whose 20 um finger takes 2.89 fC per um.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Charge for 3.3 V
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - gate from off to on, per um2 of W x L
     - 12.23 fC
     - 12.52 fC
   * - gate overlaps and fringes, per um of W
     - 1.892 fC
     - 0.771 fC
   * - off gate as its drain swings, per um of W
     - 1.118 fC
     - 0.551 fC
   * - drain with the device off, per um of W
     - 1.987 fC
     - 1.393 fC
   * - drain with the device on, per um of W
     -
     - 2.727 fC
   * - MNSP into the hold diode at 0.78 V, per square
     -
     - 85.95 uA

The following table gives the terms at tt in % of the VCSEL energy, for the
schematic's own values (16 cells of 2.91 pF precharged to VDDB) and for the
model's design (16 cells of 2.20 pF precharged to 2.775 V), beside the pulse
bench's split of the schematic (``python -m taivo.sizing energy``; the bench's
figures are those of ``signoff sim signoff/vcsel_driver.toml pulse --corner tt
--schematic`` at commit ffbffa4). The ratio is the schematic's figure over the
bench's.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - Schematic
     - Design
     - Bench
     - Ratio
   * - VCSEL energy
     - 3.433 nJ
     - 3.433 nJ
     - 3.80 nJ
     - 0.903
   * - Cb recharge
     - 16.01%
     - 10.41%
     - 15.10%
     - 1.060
   * - M6 gate drive
     - 4.13%
     - 4.07%
     - 3.90%
     - 1.060
   * - M5 gate drive
     - 1.56%
     - 1.54%
     - 1.50%
     - 1.038
   * - NS hold
     - 0.050%
     - 0.050%
     - 0.045%
     - 1.102
   * - total
     - 21.75%
     - 16.07%
     - 20.55%
     - 1.058

Every term is within 20% of the bench's. The model's VCSEL energy is 10% short
of the bench's, because the bench's current pulse outlasts EN by more than its
settled current (0.498 A) falls short of the target (0.528 A). In a three-pulse
code-16 train on the pulse bench's deck at tt (run once outside the benches,
with A, B, G5, G6 and the currents of M5 and M6 of slice xu0 saved), the
current passes half its step 0.85 ns after EN rises and falls through it again
1.44 ns after EN falls, so the pulse lasts about 3.6 ns. In energy the model's
terms are therefore up to 6% below the bench's (549.7 pJ against 573.8 pJ for
the Cb recharge, 141.9 pJ against 148.2 pJ for M6's gate drive and 53.4 pJ
against 57.0 pJ for M5's).

In the same run Cb of xu0 is recharged from 0.14 V, and M6 still takes about
0.4 pC of M5's charge after the pulse (miss:m5_m6_overlap), which the model
leaves out. A recharge from the release level (0.55 V), as if Cb kept its
charge, would give 13.55% (ratio 0.90). At the model's design the total is
16.1%, above the 15% boost energy row, with 4.1% in M6's gate drive alone.

11. Limits of the model
-----------------------

The model leaves out the following effects, which the Optuna study and the
benches cover.

- The VCSEL junction capacitance (2 pF across the VCSEL, 2.2 ps with its 1.1 ohm).
- The resistance of M3 and its gradual turn-off near the release level.
- The NS side of M1 (2.6 pF per cell once M1 conducts), the damping path and a
  sink current that depends on the LDN voltage.
- The isolbox junctions on B, which the extraction misses (DR9).
- The perimeter part of the cmim, which the kit does not scale with the corner
  (0.4% of a 28.8 um cell).
- Reversal of the loop current, which would turn the VCSEL off.
- The delays from EN to the laser current and the overlap current of M5 and M6
  after the pulse, which section 10 compares with the bench.
