.. ----------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ----------------------------------------------------------------------

====================
pheref design review
====================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits, the plan and the tool notes. The table
below gives each finding, the fix in the design and the test or run that
covers it. Runs named ``signoff run`` are the CI run listed first in section
9, on the extracted core. The others were made once outside CI by the make
target given, at the commit given there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R1
     - A VBE slope of -1.9 mV/K gave the wrong zero-TC ratio, so the
       planned ratios showed 87 to 93 ppm/C at tt.
     - serious
     - R2 = 56 units (about 139 kOhm), ROUT at mid-code 222 kOhm, the
       ratio taken from the tc bench at tt.
     - tc bench in ``signoff run``, with the kit's resistor TC restored
       and the core extracted: 11.27 ppm/C at tt, 12.27 at ss_cold,
       18.36 at ff_hot. The ratio was taken again on that view (section
       4, F6).
   * - R2
     - ngspice drops the res_xhigh_po body TC, which R1 turns into a tilt
       of VREF.
     - serious
     - Centred on the kit's stated TC since section 3, case 1 was
       closed. The tc and trimmed benches restore it through a copy of
       the kit's resistor model written at run time. The kit as ngspice
       reads it is kept as the stretch row tc_kit.
     - tests/test_res_tc.py sweeps one unit from -40 to 125 C and expects
       body ratios of 1.000 within 0.005 as the kit is read, and 0.7839
       and 1.1776 within 0.005 with the copy. tc_kit in ``signoff run``:
       40.69 ppm/C at tt. The model bench runs its fitted card once more
       with the resistor TC at zero against the circuit on the kit as read:
       error_plain_mv 0.49 mV at tt (section 7, M9).
   * - R3
     - Trim pins drove the switch gates directly, so the output fell with
       the code.
     - serious
     - A static inverter on vdd drives each switch, so a high bit inserts
       its segment.
     - trim bench in ``signoff run``: code 31 highest at every corner,
       at least 44.32 mV down and 41.37 mV up, steps 2.74 to 2.90 mV.
   * - R4
     - The mismatch budget used too small a matching constant and left
       out the weight-ratio error.
     - serious
     - A1 pair 108/2.7 um (292 um2), load 140 um2, mirror units 8/8 um,
       resistor strings of 2.85/3.4 um units.
     - trimmed bench, 20 samples at tt, ss_cold and ff_hot with the kit's
       resistor TC and the extracted core, and function bench with 20
       samples at tt printing a1_offset_mv, in ``signoff run``: 60 of 60
       samples between 496.44 and 503.09 mV. Untrimmed sigma 6.03 mV
       (stretch row of 5 mV missed, section 4, F5).
   * - R5
     - The A2 loop was missing from the loop budget, and the A1 second
       stage load was biased from its own output.
     - serious
     - A2 has its own 7.6 pF Miller capacitance and a 0.5 uA tail. Both
       second-stage loads copy the separate pbias line.
     - loops bench at the three corners in ``signoff run``, extracted
       core: pm_a1 60.6 to 74.9 degrees, pm_a2 66.6 to 70.6 degrees.
   * - R6
     - The startup bench could call a dead or stuck core settled.
     - serious
     - benchpost prints no settling time unless vref ends within 460 to
       540 mV and the core current above half its design value.
     - Planted fault tests/faults/startup_injector_open.patch in
       ``signoff run``: caught, the startup row fails. The single runs of
       the faulted copy at a9bdb95 gave 58.9, 58.2 and 68.6 us at -40 C at
       typical, ss_cold and ff_hot. ``make review`` at a9bdb95 with the
       fault and a 10 ms ramp
       at tt, 1.62 V: settles at 8214 us (-40 C) and 6864 us (125 C), the
       same as without the fault, because ptat_gate starts at 0 V and
       the mirror conducts once vdd passes its threshold. The review
       expected a failure here, and this design does not give one.
   * - R7
     - psrr and loops read an operating point that nothing checked.
     - serious
     - Both benches check the op before printing a figure.
     - ``make review`` at a9bdb95 with both mirror gates held at vdd
       through 1 Ohm at tt, -40 C: neither prints a figure (vref 0 mV, no
       core current). tests/test_benchpost.py rejects each window. Each
       ac analysis now also shows that it ran at the checked op (F10).
   * - R8
     - Switches at 2% of their own segment left the MSB switch at 0.32
       LSB.
     - serious
     - Every switch is 160/0.15 um (nf = 32), sized at ff, 125 C and
       1.62 V with the kit's resistor TC (section 4, F1). The trim table
       includes the switch resistance.
     - ``make review`` at a9bdb95, before the switches were doubled, tc
       bench at codes 0, 16 and 31 at ff, 125 C and 1.62 V: 22.68, 23.76
       and 24.46 ppm/C. trim in ``signoff run``: steps 2.81 to
       2.89 mV at every corner, so an off switch leaks too little to
       break monotonicity at ff_hot. The on-resistance at ss, -40 C and
       1.62 V is not simulated on its own.

2. Reviews of the start-up change
=================================

The first cut added an always-on tail floor to both amplifiers, which the
plan does not have, and the floors were later gated by the start-up sense
node (doc/failures.rst, note 3). Each version was reviewed by one reviewer
who had no part in the design and received the specification, the plan and
a description of the change. Both worked by hand from single-device ngspice
runs on the kit. Neither ran a simulation of the whole circuit.

The always-on floor gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The floor gives 1.03 uA at ff, -40 C and 1.98 V against a PTAT A2
       tail of 0.39 uA, which raises the A2 crossover from 0.70 to
       2.6 MHz and may leave 38 to 49 degrees.
     - serious
     - Open, see G1.
     - See G1.
   * - S2
     - The floor does not scale with the core current, and a 3.5 us cycle
       points to a large-signal relaxation.
     - serious
     - Traced in a run: the start-up sense node rose in each dip and
       re-armed the injector. Fixed by the sense device of four times the
       nbias diode.
     - Power-ups of mismatch samples 3 and 17 at -40 C settle
       (doc/failures.rst, note 3). trimmed bench, 60 samples.
   * - S3
     - The A1 systematic offset follows the supply through the floor.
     - minor
     - Open, see G2.
     - See G2.
   * - S4
     - The injector sinks 6.6 uA at ff, -40 C and 1.98 V, twice the A1
       pull-up.
     - minor
     - Open. The startup row holds at every corner, and the injector is
       off once the core runs.
     - startup bench at the three corners: 12.1 to 30.4 us.

The floor gated by the sense node gave these findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - The gated floor is on whenever the core runs, so at ff, -40 C and
       1.98 V it still carries 1.04 uA into the 0.39 uA A2 tail. With the
       plan's 2 MHz estimate of the ctat_top pole the margin falls from 70
       to 47 degrees.
     - serious
     - Not needed. The margin stays above 50 degrees at both cold,
       high-supply crossings, so the floor and the A2 compensation were
       left as they are. The case is the row pm_a2_fast_cold.
     - loops bench at ff, -40 C, 1.98 V (``make crossings``, extracted
       core): pm_a2 56.9 degrees, crossover 1571 kHz. At ss, -40 C,
       1.98 V: 64.5 degrees. Row pm_a2_fast_cold in ``signoff run``:
       56.85 degrees. The false op that hid the figure before was the ac
       analysis falling back to a transient op (doc/failures.rst, note
       8).
   * - G2
     - The floor puts the supply on the A1 tail, so the A1 offset moves
       0.18 mV from 1.62 to 1.98 V, 0.73 mV at vref against the budget
       line of 0.4 mV. The total budget rises from 6.1 to about 6.4 mV.
     - minor
     - Open, with the floor size of G1.
     - trimmed bench covers 1.62, 1.8 and 1.98 V (R4).
   * - G3
     - The budget line for the running start-up (0.5 uA) leaves out the
       floors and the nbias diode, about 2.6 uA in all.
     - minor
     - Accepted. The supply current is 24.97 uA at typical against
       40 uA.
     - function bench at tt in ``signoff run``.

3. Second review of the plan
============================

Two cases were raised later from the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The design is centred on a resistor model without its TC, so both
       accuracy rows can miss in silicon.
     - serious
     - Closed. The tc and trimmed benches replace the header's include of
       the kit's resistor models by a copy written at run time, whose body
       instance carries the kit's own tc1, tc2 and tnom (pheref/restc.py).
       R2 went from 56 to 54 units and the fixed part of ROUT from 81 to
       79 units. ngspice ignores tnom on the instance and takes the TC
       about 27 C, which moves R at 27 C by 0.5% and no ratio.
     - tc in ``signoff run``: 11.27, 12.27 and 18.36 ppm/C. trimmed,
       20 samples at each corner: 496.44 to 503.09 mV. The trim step
       with the TC is covered by F1 below.
   * - 2
     - No bench runs the extracted core, so rows specified on it pass on
       the schematic.
     - serious
     - Closed. pheref_core is drawn (layout/pheref_core.tcl) and has its
       layout key in signoff/pheref.toml, so every bench of the models
       configuration simulates the extracted core. signoff/pheref_core.toml
       holds its DRC, LVS and the core's own function row.
     - ``signoff run`` on both configurations: DRC zero in both decks,
       LVS match, the open-via fault caught by LVS. A bench whose layout
       or extraction is missing fails in signoff.

4. Review of the supply feed-forward and the re-centring
========================================================

The supply feed-forward in both amplifiers, the larger A1 nulling
resistor, a doubled A1 second stage (later reverted, see F3) and the
re-centring on the kit's resistor TC were reviewed before they were kept.
The reviewer had no part in the change and received the specification and
the changed plan. The reviewer ran whole-circuit benches on the schematic
with a resistor copy of its own, and single hand calculations. The findings
below are followed by the cases that the corner runs raised.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - With the kit's resistor TC, the 01111 to 10000 trim step at ff,
       125 C, 1.62 V is 3.005 mV against at most 3 mV. The LSB segment
       falls 22% while the switch resistance rises, and the plain trim
       bench (2.959 mV) hides it.
     - serious
     - Every switch doubled to 160/0.15 um (nf = 32).
     - trim deck with the resistor copy at ff, 125 C, 1.62 V: 3.013 mV
       with the 80 um switches, 2.928 mV with 160 um (doc/failures.rst,
       note 6). Row trim_step_low_supply in ``signoff run``: 2.890
       mV.
   * - F2
     - A supply step from 1.62 to 1.98 V in 1 us at ss, -40 C kicks vref
       to 1.84 V (1.38 V without the feed-forward), back within 1% in
       about 4.4 us. The feed-forward only holds for small signals.
     - minor
     - None. No row of the specification covers supply steps. The
       datasheet will state the behaviour.
     - The reviewer's transient runs. Not repeated in the project.
   * - F3
     - The feed-forward slows the power-up at ss, -40 C: 43.8 us with the
       resistor TC against 38.3 us without the feed-forward, with the
       doubled second stage.
     - minor
     - The A1 second stage went back to 4 uA, which gives 35.1 us on the
       plain kit at ss_cold, and the doubled A1 tail floor (doc/failures.rst,
       note 12) shortened the power-up further.
     - startup in ``signoff run``: 31.5 us at ss_cold, -40 C. With the
       copy at tt, -40 C: 28.9 us (section 6). With the copy at ss_cold,
       -40 C: 33.6 us, one run from the deck that ``signoff sim`` leaves,
       with its include replaced by pheref/restc.py, at a86c569.
   * - F4
     - The supply current budget of the plan (22.0 uA) is out of date.
     - minor
     - Accepted. The A1 second stage stays at 4 uA and the feed-forward
       draws no current. The doubled A1 tail floor adds about 0.6 uA.
     - supply_current in ``signoff run``: 25.67 uA at tt.
   * - F5
     - The untrimmed sigma reads 6.2 mV of 20 samples against 5.2 mV
       before, and 5 mV asked (stretch row).
     - minor
     - Not fixed. The A1 offset sigma moved only from 0.97 to 1.02 mV.
       The 20 draws can change when devices are added to the netlist,
       which was not shown, and a sigma from 20 samples carries about
       16% of its own spread.
       A larger A1 pair is left for later.
     - sigma_untrimmed in ``signoff run``: 6.03 mV, and 6.29 mV at
       bb35365 with the generated schematics (section 7, M4).
   * - F6
     - With the kit's resistor TC restored, the tc bench gave 62.8 ppm/C
       at tt and 69.5 ppm/C at ff_hot against at most 60.
     - serious
     - R2 = 54 units and ROUT fixed part = 79 units (doc/failures.rst,
       note 7).
     - tc in ``signoff run``: see section 3, case 1.
   * - F7
     - Supply rejection fell from 50 to 53 dB below 200 Hz to 39 to
       46 dB at 1 kHz, 39.1 dB at ss_cold against at least 42 dB.
     - serious
     - Supply feed-forward of CF = CC from vdd to each mirror diode, A1
       nulling resistor 53 kOhm (doc/failures.rst, note 5).
     - psrr in ``signoff run`` on the extracted core: 51.15,
       47.29 and 50.69 dB at tt, ss_cold and ff_hot.
   * - F8
     - During power-up at ss_cold vref rings between 0.2 and 0.9 V for
       about 18 us, and ctat_top reaches 1.4 V. At tt vref overshoots to
       about 1.5 V.
     - minor
     - Not changed. The ringing is a relaxation of the A1 loop, whose tail
       follows the core current, and the start-up meets its row. The
       startup bench prints the peak of vref.
     - startup in ``signoff run``: vref_peak_mv at most 1279 mV at tt, 1356 mV at ss_cold and 1255 mV at ff_hot, each at 125 C; at -40 C the peak is 1072 mV at tt, 1214 mV at ss_cold and no overshoot at ff_hot (503.7 mV).
   * - F9
     - trim_up (41.37 mV against 40) and trim_step (2.904 mV against 3)
       had less than 4% margin.
     - minor
     - Kept from shrinking. The doubled switches of F1 lower the step.
     - trim in ``signoff run``: trim_up at least 42.43 mV, trim_step at
       most 2.89 mV.
   * - F10
     - The ac analyses of psrr and loops compute their own op, which could
       differ from the checked one (pm_a1 42.8 instead of 60.2 degrees at
       ff, -40 C, 1.98 V).
     - serious
     - Reset before every ac, branch currents checked against the op
       (doc/failures.rst, note 8).
     - tests/test_benchpost.py rejects an ac at another op in either
       branch, first or last. ``signoff run``.

5. Crossings
============

Each block's shortest bench was run once at the crossings that the ranges
of the specification allow, with ``make crossings`` (review/crossings.toml),
on the extracted core. The startup bench runs at 1.62 V and both
temperature ends at every corner, as its row does, so its corner supply does
not enter. The table gives the main figure of each bench, and the slower of
the two start-up temperatures.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11 11

   * - Corner
     - vout, mV
     - trim_up, mV
     - trim_step, mV
     - psrr, dB
     - pm_a1, deg
     - pm_a2, deg
     - startup, us
   * - ss, -40 C, 1.98 V, res and cap high
     - 505.80
     - 42.56
     - 2.872
     - 49.7
     - 64.0
     - 64.5
     - 31.5
   * - ff, 125 C, 1.62 V, res and cap low
     - 501.10
     - 42.34
     - 2.890
     - 51.2
     - 62.5
     - 67.9
     - 21.9
   * - ff, -40 C, 1.98 V, res and cap low
     - 504.48
     - 42.53
     - 2.873
     - 51.2
     - 57.0
     - 56.9
     - 21.9
   * - ss, -40 C, 1.62 V, res and cap low
     - 503.40
     - 42.42
     - 2.880
     - 48.5
     - 66.7
     - 67.5
     - 26.8
   * - ff, 125 C, 1.98 V, res and cap high
     - 502.53
     - 42.43
     - 2.869
     - 49.8
     - 65.5
     - 70.9
     - 27.8

Every row is met at every crossing. Before the fix of doc/failures.rst,
note 9, the trim bench printed no figure at both cold corners at 1.98 V,
and that case is kept as the row trim_step_fast_cold. The lowest A2 margin,
at ff, -40 C, 1.98 V, is kept as the row pm_a2_fast_cold, and the trim
step at ff, 125 C, 1.62 V as trim_step_low_supply.

The table above is of a86c569. After the changes of section 8 the same
target, with the supply step and ripple benches added, was run again at
7588f6a. The table below gives its figures. Every row is met at every
crossing except the stretch row of the untrimmed sigma (5.71 to 6.50 mV).
The supply step and ripple decks drive their own supply, so at the
crossings only the process, temperature and passives corner differ.

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 9 9 9 9 9 9 8

   * - Corner
     - vout, mV
     - trim_step, mV
     - psrr, dB
     - psrr floor, dB
     - pm_a1, deg
     - pm_a2, deg
     - startup, us
     - step, mV
     - ripple, mV
   * - ss, -40 C, 1.98 V, res and cap high
     - 502.16
     - 2.852
     - 72.9
     - 26.5
     - 69.5
     - 115.3
     - 39.3
     - 10.30
     - 0.110
   * - ff, 125 C, 1.62 V, res and cap low
     - 497.04
     - 2.867
     - 73.6
     - 27.5
     - 65.8
     - 101.4
     - 30.5
     - 5.08
     - 0.074
   * - ff, -40 C, 1.98 V, res and cap low
     - 500.89
     - 2.852
     - 75.9
     - 26.6
     - 66.0
     - 105.6
     - 30.5
     - 7.44
     - 0.101
   * - ss, -40 C, 1.62 V, res and cap low
     - 501.32
     - 2.868
     - 64.0
     - 22.0
     - 64.8
     - 102.9
     - 35.9
     - 7.84
     - 0.111
   * - ff, 125 C, 1.98 V, res and cap high
     - 497.16
     - 2.839
     - 72.0
     - 28.1
     - 70.9
     - 112.2
     - 33.6
     - 7.26
     - 0.094

The lowest rejection floor, 22.0 dB, is at ss with the passives low, 2 dB
above its row.

6. Resistor TC in the plain decks
=================================

psrr, loops, startup and function stay plain decks on the kit as ngspice
reads it. ``make review-res-tc`` ran each once at tt with the resistor copy
at -40 and 125 C, beside the same run on the kit as read. At 27 C the two
agree, because ngspice takes the instance TC about 27 C.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 14 12

   * - Bench
     - Figure
     - -40 C, kit
     - -40 C, copy
     - 125 C, kit
     - 125 C, copy
     - 27 C, both
   * - psrr, 1.8 V
     - psrr_1k_db
     - 49.55
     - 48.95
     - 51.50
     - 52.65
     - 51.15
   * - loops, 1.8 V
     - pm_a1_deg
     - 64.69
     - 62.47
     - 65.17
     - 66.68
     - 65.41
   * - loops, 1.8 V
     - pm_a2_deg
     - 64.31
     - 63.61
     - 69.50
     - 68.69
     - 68.16
   * - startup, 1.62 V
     - settle_us
     - 26.11
     - 28.85
     - 13.69
     - 13.50
     - 21.44
   * - startup, 1.62 V
     - vout_final_mv
     - 504.02
     - 503.16
     - 500.92
     - 504.36
     - 503.88
   * - startup, 1.62 V
     - vref_peak_mv
     - 1072
     - 1194
     - 1279
     - 1141
     - 1215
   * - function, 1.8 V
     - vout_mv
     - 504.63
     - 503.83
     - 501.39
     - 504.76
     - 504.37
   * - function, 1.8 V
     - idd_ua
     - 22.74
     - 19.67
     - 30.07
     - 37.62
     - 25.67

7. Model, yield and schematics
==============================

The behavioural model, the trim yield sweep, the pnp-ratio fault and the
hand-drawn leaf schematics changed no part of the architecture. Every
netlist holds the same devices, sizes and nets as before, so no review of a
changed plan was held. The table gives the cases that this work met.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The first model missed the extracted core by -0.72 mV at 125 C,
       because dVBE of the pair strays from a line in VT by up to
       0.15 mV, which A1 carries to the output four times over.
     - serious
     - dVBE carries the series resistance of the pair, I rser(T), fitted
       beside the area ratio (doc/failures.rst, note 14).
     - model_agreement in ``signoff run``. tests/test_model.py recovers
       the ratio and rser of a known pair.
   * - M2
     - The first model held the amplifier input errors constant with the
       supply and missed the 0.97 mV line regulation (0.74 mV high at
       1.62 V).
     - minor
     - Both input errors carry a supply slope read from the circuit at
       1.62 and 1.98 V.
     - The model bench prints error_low_supply_mv and
       error_high_supply_mv (0.10 and 0.08 mV at tt).
   * - M3
     - The input errors of A1 and A2 come from the same circuit runs that
       the model is compared with, so the agreement row checks how the
       blocks combine and not the amplifiers.
     - minor
     - None. An amplifier alone has no loop to set its output. The
       datasheet states it.
     - Datasheet, section 7.
   * - M4
     - The hand-drawn schematics list the same devices in another order,
       and the untrimmed sigma of the 20 samples moved from 6.29 to
       6.03 mV with no device changed. This shows that the draws
       follow the netlist order (section 4, F5).
     - minor
     - None. The stretch row stays listed as missed.
     - sigma_untrimmed in ``signoff run``. The netlist comparison of the
       five redrawn leaves (sorted device cards, equal).
   * - M5
     - The supply step of F2 had no run of the project.
     - minor
     - None. The datasheet states the behaviour.
     - ``signoff sim review/pheref_review.toml supply_step`` at tt and
       ss_cold: vref rises to 696 and 1589 mV after a 1.62 to 1.98 V step
       in 1 us and is back within 1% in 2.7 and 3.5 us. The step back down
       dips it to 224 and 72 mV for 6.9 and 10.7 us.
   * - M6
     - A Q2 unit tied to vss like a dummy leaves a 1:7 pair that LVS
       accepts, since the layout and the schematic agree.
     - serious
     - Row pnp_ratio holds the area ratio that the model's fit finds at
       7.5 to 8.5. The pair reads 7.92 at tt.
     - Planted fault tests/faults/pnp_ratio_seven.patch in ``signoff
       run``: caught. The function bench at tt reads 489.95 mV with it.
   * - M7
     - One of 200 model samples misses the trimmed window. Sample 137
       (offset -18.4 mV, tilt +36.5 uV/K, 3.1 sigma of the tilt) trims to
       code 21 and reads 507.59 mV at 125 C and 1.98 V.
     - minor
     - None. The binding row is the 20-sample transistor run at the three
       corners, which is met.
     - ``make yield`` at 89ebd57: 199 of 200 (datasheet, section 9).
   * - M8
     - With the new draws, the dc sweep of the trimmed bench for sample 14
       at ff_hot lost its op at 0 C and 1.62 V and the run failed, though
       a power-up there settles normally.
     - serious
     - The trimmed bench shunts every node with 1 TOhm, as the tc and model
       benches do (doc/failures.rst, note 15).
     - trimmed in ``signoff run``: 60 of 60 samples, 496.44 to 503.09 mV.
   * - M9
     - The model carries the kit's resistor TC as a parameter, but no run
       showed that it predicts the other view.
     - minor
     - The model bench runs the card with tc1 and tc2 at zero beside a
       circuit sweep on the kit as ngspice reads it.
     - model bench at ab22ad6: error_plain_mv 0.487, 0.480 and 0.487 mV at
       tt, ss_cold and ff_hot (datasheet, section 7.3).

8. Dynamics of the output
=========================

A review of the landed design found vref right at DC and wrong in motion:
it overshot at power-up, followed supply steps and rectified supply ripple
(L1, L2 and L7 below), and the trimmed bench used most of the CI time
(L6). The review of the plan for this work added P2 and P3. The fix changed
the architecture, so the changed plan was reviewed before it was kept, by a
reviewer who had no part in it and received the specification and the
changed plan only (D1 to D6 below). That review saw the plan as it stood
after the first measurements, with one diode on ctat_gate, a quarter-unit
A2 tail, the tail floors and a sense of 3/4 of the nbias diode. Its findings
led to the later changes. Runs named ``signoff run`` are the CI run listed
at 1f0c24a in section 10, on the extracted core with the other cells as
schematics. The single runs of doc/failures.rst, notes 16 to 22, are named
there.

The design in brief: each mirror gate net is the gate and drain of PMOS
diodes from vdd (two units on each), each amplifier ends in an NMOS
transconductor that sinks the diode current, the supply feed-forward and
the tail floors are gone, and the start-up injector mirrors a copy of the
sense pull-up. No capacitor joins vdd to a gate net, and vref has no filter
of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - A 10 us power-up at ss peaks at 1.2 V (-40 C) and 1.36 V (125 C);
       at -40 C the start-up re-arms three times before vref settles at
       31.5 us.
     - serious
     - The diodes hold every gate net near vdd during the ramp, and the
       injector alone sets about 0.6 of the current at which the sense
       trips, so the core never runs above its final current (notes 16,
       20, 21).
     - Rows startup and startup_peak in ``signoff run``: 23.4 to 39.3 us,
       peak 502.15 mV, equal to the final value. ``make ramps``: peaks of
       at most 502 mV on 100 us ramps (see D1 for 1 ms).
   * - L2
     - A 1 us supply step from 1.62 to 1.98 V kicks vref to 1.59 V at ss,
       -40 C; the rejection is near 0 dB at 700 kHz.
     - serious
     - The gate nets follow vdd at every frequency (note 16).
     - Rows supply_step_dev, supply_step_settle and psrr_floor in
       ``signoff run``: at most 10.30 mV, within 1 % after at most
       1.67 us, and at least 24.08 dB between 10 Hz and 10 MHz, at
       ss_cold. ``make crossings`` at 7588f6a: at most 10.30 mV and at
       least 22.0 dB at the five crossings (section 5).
   * - L6
     - The trimmed bench used 149 of 172 CPU-minutes; 14 of 60 samples
       needed mending by reset ops and power-ups, 4 to 16 minutes each.
     - moderate
     - Every point is an op started from the node voltages of the one
       before, with gmin stepping, source stepping and the transient op
       turned off; the dc legs, reset ops and power-ups are removed. Each
       point that landed off in the first chained run was checked: all
       node voltages inside the rails, the 1 C rerun from its neighbour
       and a power-up from 0 V reaching it within 10 uV and 1 uV, so none
       was a second solution. They were the sense of note 21.
     - ``signoff run``: 60 of 60 samples pass, 0 mended points, the
       longest sample 37 s with eight samples at a time (section 10).
   * - L7
     - 100 mV of ripple on 1.8 V moves the mean vref by tens of mV near
       the rejection dip and at 10 MHz.
     - serious
     - As L2, and the tail floors, which fed the supply into the first
       stages, are removed (note 21).
     - Row ripple_shift in ``signoff run``: at most 0.110 mV (ss_cold,
       at the dip near 398 kHz).
   * - P2
     - An injector into the core alone leaves a second state.
     - serious
     - The pull-down stays on ptat_gate. Its current is a copy of the
       sense pull-up, about 0.6 of the trip current at every corner, and
       the sense copies the nbias diode, so the injector turns off once
       A1 carries the core. No re-arm was seen in any run.
     - Rows startup and startup_peak in ``signoff run``. The planted
       fault (MINJ on vss) fails the startup row at every corner: the core
       stays in the zero state and the bench reports the 150 us of the
       run as its settling time.
   * - P3
     - Capacitance from vdd to the mirror gates would need 130 and
       270 pF and break the loops.
     - serious
     - None is used. The diodes refer the gate nets to vdd instead, and
       the loops keep their margins.
     - Rows pm_a1, pm_a2, pm_a1_fast_cold and pm_a2_fast_cold in
       ``signoff run``: at least 65.99 and 101.76 degrees.

The review of the changed plan found the following.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - On a slow ramp the converter loop cannot reach its current below
       about 1.44 V at ss, -40 C, A2 winds up, and vref overshoots when
       the supply passes that point (estimated 610 to 640 mV on 1 ms).
     - serious
     - Confirmed at 583 mV (note 22). The A2 tail doubled to 0.5 uA and
       ctat_gate got a second diode. Not closed: ramps near 1 ms still
       overshoot by up to 10 % for a few tens of microseconds, which the
       datasheet states.
     - ``make ramps``: 1 ms ramps peak at 546.2, 553.3 and 544.5 mV at
       ss_cold, tt and ff_hot at -40 C, and at most 527 mV at 125 C;
       100 us ramps at most 502 mV.
   * - D2
     - The sense has no hysteresis, so the injector may chatter at the
       hand-over.
     - moderate
     - No chatter was seen, and the peak equals the final value at every
       corner. A hysteresis of a second sense copy switched in after the
       trip slowed the power-up by 6 to 8 us (51 us at ss, -40 C) and
       was not kept.
     - Row startup_peak in ``signoff run``; single runs with the
       hysteresis, note 21.
   * - D3
     - The sense trips at 91 % of the final current at ff, -40 C,
       1.98 V, and with the kit's resistor TC it would not trip at all.
     - moderate
     - Confirmed: at tt and ss, -40 C, 1.98 V with the resistor copy the
       sense stayed at 1.2 to 1.35 V and the rejection at 500 kHz fell to
       15.8 dB. The sense now copies the nbias diode and trips everywhere
       (note 21).
     - trimmed bench in ``signoff run`` (kit TC restored): 60 of 60
       samples pass its smoothness check, which the partly tripped sense
       had failed at 1.98 V below -20 C.
   * - D4
     - The A2 nulling zero lies near 0.85 MHz, not 330 kHz, because
       1/gm of MS must be subtracted from RZ.
     - arithmetic
     - Corrected in the schematic note of RZ.
     - none needed
   * - D5
     - The output transconductor runs in moderate inversion (gm/Id near
       17 /V), and its gain to ctat_gate reaches 0.86 at 125 C.
     - minor
     - The notes now give its saturation voltage (0.09 V). The loops
       bench measures the margins with the real gain.
     - Rows pm_a2 and pm_a2_fast_cold in ``signoff run``.
   * - D6
     - The 550 mV peak row is tight at the top trim code, whose final
       value is near 544 mV.
     - minor
     - The row is held at mid-code, where the startup bench runs. The
       peak equals the final value, so it scales with the code.
     - none

The untrimmed sigma was compared on 200 mismatch samples of the function
bench at tt, each with the draws of its own netlist: 5.96 mV (A1 offset
sigma 1.09 mV) on the landed design at c601036, and 6.66 mV (1.19 mV) on
the first cut of the new design with a quarter-unit A2 tail and the tail
floors. The cause of the rise was not traced, and the final design was not
run on 200 samples. Its 20 samples in ``signoff run`` give 6.08 mV, and the
row stays a stretch row in signoff/pending.

9. Supply history
=================

A review of the motion landing found that vref overshot whenever the
supply rose from a level at which the loops had lost regulation (M1 to M4
below), and a review of the plan for the fix added S1 to S5. The fix
changed the architecture: an under-voltage lockout, pheref_uvlo, holds
both loops in reset below their floor (drives, drain_p and comp at vss,
both gate nets at vdd, the start-up injector off), and the IP restarts
through its own start-up once the supply passes the lockout's release
threshold. The floor was lowered first by mirror units of twice the W/L.
The changed plan was reviewed before it was kept, by a reviewer who had no
part in it and received the specification and the changed plan only (U1
to U6 below, the reviewer's findings F1 to F6). The numbers M1 to M4 and S1
to S5 are those of the design review of the motion landing and of its
plan, not those of section 7. Runs named ``signoff run`` are run 1 of
section 10, on the extracted core with the other cells as schematics.

Before the lockout was chosen the loops were measured as numbers
(``make floor``). The table gives, at 1.8 V on a slow fall,
the supply below which vref leaves its value by 2 mV (the floor) and below
which each drive comes within 0.15 V of vdd, with the lockout's outputs
held released. The A1 drive did not rail down to 1.0 V at sf, -40 C, and
A1's drive rails below 1.29 V at -40 C elsewhere, so A2 sets the floor
when cold.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Floor, -40 C
     - A2 drive railed, -40 C
     - Floor, 125 C
     - A1 drive railed, 125 C
     - A2 drive railed, 125 C
   * - tt
     - 1.416
     - 1.380
     - 1.221
     - 1.166
     - 1.063
   * - ss_cold, high resistors
     - 1.411
     - 1.376
     - 1.219
     - 1.160
     - 1.058
   * - ff_hot, low resistors
     - 1.417
     - 1.384
     - 1.227
     - 1.174
     - 1.070
   * - sf
     - 1.444
     - 1.411
     - 1.257
     - 1.200
     - 1.096
   * - fs
     - 1.381
     - 1.345
     - 1.194
     - 1.130
     - 1.028

The loops' working and railed currents, also from ``make floor``, are
given below.
A railed transconductor is taken with its drive at the supply and its
drain at 0.5 V, and the railed bias line with ptat_gate at 0 V. The slew
of each drive node is the second-stage load current into its Miller
capacitor (3.2 to 4.1 pF for A1, 6.4 to 8.2 pF for A2).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Quantity
     - Working, -40 to 125 C
     - Railed
     - Ratio
   * - A1 transconductor MND
     - 1.36 to 3.11 uA
     - 7.95 to 11.03 uA
     - 3.4 to 6.1
   * - A2 transconductor MND
     - 1.68 to 3.59 uA
     - 10.42 to 14.55 uA
     - 4.0 to 6.2
   * - Bias line MPBA
     - 0.68 to 1.56 uA
     - 29.0 to 38.0 uA
     - 20 to 50
   * - A1 drive slew
     - 0.16 to 0.49 V/us
     - 
     - 
   * - A2 drive slew
     - 0.08 to 0.24 V/us
     - 
     - 

The table below gives the findings and how each is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - vref overshot after any supply history that left the loops out of
       regulation: 546 to 553 mV on 1 ms ramps at -40 C, up to 898 mV
       after a 50 us dip to 0.9 V at 125 C.
     - serious
     - The lockout holds both loops in reset below their floor, so they
       return through a normal start (doc/failures.rst, note 26). The
       mechanism, from node waveforms, is in the same note.
     - Rows ramp_over, ramp_settle, powerup_high_over,
       powerup_high_settle, dip_over, dip_settle, dip_high_return_over and
       dip_high_return_settle in ``signoff run``: at most 0.14 mV above
       the final value on ramps, 1.2e-5 mV on the power-up to 1.98 V,
       1.10 mV after the dips and 1.49 mV after the dips that return to
       1.98 V; settled within 1 % in at most 33.3 us. ``make ramps``, with
       the previous lockout:
       100 us ramps at most 0.31 mV above, 50 us supply cuts at
       most 0.0002 mV above and settled in at most 28.8 us, 10 ms ramps
       at most 0.62 mV above at -40 C but 8.5 to 9.8 mV above at 125 C
       (note 31). The planted fault that ties A2's rst to vss fails
       dip_over, up to 25.3 mV at ss_cold, 125 C.
   * - M3
     - Start-up at ss, -40 C took 39.3 us of the 50 us row.
     - minor
     - The start now begins at the lockout's release, 12.6 to 15.1 us into
       the 10 us ramp to 1.62 V at -40 C, and takes 45.2 us. The margin was
       not bought back.
     - Row startup in ``signoff run``: 45.16 us at ss_cold, -40 C. ``signoff sim
       signoff/pheref.toml startup --corner ss_cold --at temp=-40
       --samples 20``: 43.41 to 46.26 us over 20 mismatch samples there,
       vref never above its final value.
   * - M4
     - A2's 7.3 pF gives 101 to 115 degrees and sets its slew.
     - minor
     - Not adopted. With 2.4 pF (64.5 to 82 degrees) the 10 us power-up
       overshot by 9.0 to 11.1 mV at 125 C, and by 8.7 mV with 3.7 pF
       (doc/failures.rst, note 29). After a brown-out A2 now starts from
       reset, so its slew no longer sets any overshoot.
     - Rows pm_a2 and pm_a2_fast_cold in ``signoff run``: 105.4 to
       114.8 degrees. Row startup_peak: at most 501.96 mV, the final
       value.
   * - S1
     - A fixed bound on a transconductor or a clamp on a drive cannot
       hold 10 mV, because the currents the loops need move by 60 % over
       temperature.
     - serious
     - No bound or clamp is used. The pass condition is the one S1 names:
       out of regulation no gate net is pinned below the supply, since
       the lockout holds both at vdd.
     - The dip and ramp rows of M1. The railed currents are in the table
       above.
   * - S2
     - The bias line latches both drives: ptat_gate sets pbias through
       MPBA, nbias and MNP, and pbias biases both second-stage loads.
     - serious
     - The bias line is not bounded. It latches only with the drives
       railed, which needs the supply below the floor, and there the
       lockout holds ptat_gate at vdd, so MPBA, nbias, pbias and both
       loads are off. Above the floor the lockout is released and the
       loops regulate. On a fast fall the drives can rail only for the
       lockout's assert delay, at most 0.5 us, before the reset clears
       them, so the railed bias current (29 to 38 uA, 20 to 50 times its
       working current) cannot hold.
     - The dip rows of M1, whose 0.9 V dips rail both drives in the design
       without the lockout (note 26).
   * - S3
     - A supply detector has no room at sf, -40 C: the floor lay at
       1.53 V against the 1.62 V start-up row.
     - serious
     - The floor was lowered to 1.381 to 1.444 V at -40 C (note 27). The
       lockout releases at 1.546 to 1.550 V and asserts at 1.508 to
       1.514 V at -40 C over the five processes and ss with low passives,
       and releases at 1.517 to 1.577 V over 20 mismatch samples at tt,
       -40 C, asserting at 1.479 V or above.
     - Rows uvlo_release (at most 1.59 V) and uvlo_hysteresis (at least
       20 mV) in ``signoff run``. ``make floor`` at tt, ss, ff, sf, fs and
       ss with low passives, and 20 mismatch samples at tt.
   * - S4
     - Dips to 1.2 V and 0.6 V miss the window in which the core still
       runs while the loops are railed.
     - serious
     - Dips to 1.4 V and to 0.9 V, and once returning to 1.98 V at 125 C,
       are rows. At 125 C the 1.4 V dip stays above the lockout's assert
       threshold (1.353 to 1.358 V) and rides through in regulation at
       every corner, so those runs measure the closing edge alone: at most
       1.10 mV, and 1.49 mV when the supply returns to 1.98 V.
     - Rows dip_over, dip_settle, dip_high_return_over and
       dip_high_return_settle in ``signoff run``.
   * - S5
     - Ramps of 200 to 500 us may overshoot more than 1 ms, and the ramp
       row had no settling clause.
     - serious
     - Ramps of 300 us and 1 ms, each with settling within 1 % in 50 us,
       are rows. ``make ramps`` keeps 100 us and 10 ms ramps and a 50 us
       supply cut.
     - Rows ramp_over and ramp_settle in ``signoff run``. ``make ramps``.

The review of the changed plan found the following.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - U1
     - A threshold proportional to one pfet VSG cannot follow a floor
       that holds a part the sensor cannot see; across corners and
       temperature the planned window (1.84 % wide at best) closes.
     - serious
     - The built lockout sets its threshold with a Brokaw pair, which
       falls about 0.9 mV/K against the floor's 1.2 mV/K. It asserts 66 to
       127 mV above the floor at -40 C and 96 to 162 mV above it at 125 C
       at tt, ss, ff, sf and fs (note 28 gives the cost of asserting below
       the floor).
     - ``make floor``. Rows uvlo_release and uvlo_hysteresis in ``signoff
       run``.
   * - U2
     - If the ripple rode on 1.62 V, a lockout that may assert up to
       1.57 V would toggle on every trough.
     - moderate
     - The ripple row rides on 1.8 V, whose troughs lie at 1.7 V, above
       the highest release threshold (1.550 V), and the supply steps go
       no lower than 1.62 V. The datasheet states that the supply,
       ripple included, must stay at or above 1.62 V.
     - Rows ripple_shift (at most 0.165 mV) and supply_step_dev (at most
       10.31 mV) in ``signoff run``, with the lockout in place.
   * - U3
     - The rows leave out sf and fs, where the thresholds lie highest and
       lowest, and the hysteresis allows a second DC state just above the
       release threshold.
     - moderate
     - sf and fs are in ``make floor``. The highest release over the five
       processes is 1.547 V at -40 C, and 1.550 V at ss with low passives,
       70 mV below 1.62 V, and the mismatch sigma is 14.2 to 15.4 mV, so
       every DC sweep of the rows lies above the band.
     - ``make floor``; the trimmed and tc benches in ``signoff run``, whose ops
       start from the lockout's released state.
   * - U4
     - The 1.98 to 1.4 V dip at 125 C may ride through without a reset
       and move vref by about 17 mV on its fast edge.
     - moderate
     - Measured. It rides through at 125 C at every corner, and vref
       stays within 1.49 mV above its final value. At -40 C the lockout
       asserts.
     - Row dip_high_return_over in ``signoff run``.
   * - U5
     - During a reset the start-up injector sinks a few uA from ptat_gate
       against the reset switch, which is weak at low supply when cold.
     - minor
     - The injector has an nfet on rstb in series with its source, so it
       is off in reset and starts the core at the release.
     - The dip rows in ``signoff run``. The planted start-up fault still
       fails the startup row.
   * - U6
     - The supply current steps up at release; a supply source resistance
       above a few hundred ohm could drop vdd back through the assert
       threshold and make the lockout chatter.
     - minor
     - The datasheet requires a source resistance below about 400 Ohm
       (20 mV of static hysteresis against a step of up to 30 uA). The
       benches use 10 Ohm.
     - none, a condition of use
   * - U7
     - With the kit's resistor TC, the lockout released at 1.68 V (ss, low
       resistors, 125 C).
     - serious
     - Brokaw threshold on resistor ratios, reviewed twice (note 33).
     - Rows uvlo_release_tc, uvlo_release_tc_passives_low,
       startup_tc_passives_low; fault uvlo_divider_typo.

The reviewer's checks that held: the lower floor (64 mV at -40 C), the
mismatch of the sense device (not the limiting term), the static current,
the reset-switch leakage, the start-up delay at release, the dips to 1.4 V
when cold, the 1 ms ramps, and the bias-line argument of S2 once the
lockout asserts above the floor everywhere.

10. Runs
========

The figures above come from these runs. Those named ``signoff run`` in
sections 1 to 8 come from the CI run at 1f0c24a, those of section 9 from
the CI run in the first row, in which every bench of signoff/pheref.toml
simulated the extracted pheref_core with the other five cells as schematics
with their wire-load estimates. Runs of earlier commits were made on the
schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Command
     - Commit
     - Result
   * - ``bash .ci/run`` in a clean clone beside a copy of the shared
       folder, HOME an empty folder
     - 91416e6
     - SIGNOFF PASS for signoff/pheref.toml (38 of 38 rows) and
       signoff/pheref_core.toml, 20.2 min on 8 cores, all five planted
       faults caught, the lock compared, pytest 968 passed. The same
       figures came from the runs at e81e968 (18.4 min) and 94ff79a
       (19.9 min), and the same table
       from the run at 7b8b70b (19.7 min, before the divider fault).
       Later commits change documents only
   * - ``make floor``
     - 7d63ba4
     - section 9, the lockout thresholds in both views of the kit and at
       ss with low passives (build/review/floor/summary.txt)
   * - ``signoff sim signoff/pheref.toml startup --corner ss_cold --at
       temp=-40 --samples 20``
     - 7d63ba4
     - section 9, M3
   * - ``bash .ci/run`` in a clean clone beside a copy of the shared
       folder, HOME an empty folder
     - 65906bd
     - SIGNOFF PASS for signoff/pheref.toml (35 of 35 rows) and
       signoff/pheref_core.toml, 18.1 min on 8 cores, all four planted
       faults caught, the lock compared. The same run gave the same table
       at 2190400 (17.2 min, before the A2 reset fault), 3bac645 (19.0 min)
       and 636b364 (20.7 min). Later commits change documents only
   * - ``make floor``
     - 8d7a692
     - section 9, the floor, the railed currents and the lockout
       thresholds (build/review/floor/summary.txt)
   * - ``make ramps``
     - 8d7a692
     - section 9, M1 and S5 (build/review/ramps/summary.txt)
   * - ``signoff sim signoff/pheref.toml startup --corner ss_cold --at
       temp=-40 --samples 20``
     - 8d7a692
     - section 9, M3
   * - ``signoff run signoff/pheref.toml`` in the working tree
     - the tree committed as 8d7a692, before the lockout rows
     - SIGNOFF PASS, 33 of 33 rows, both circuit faults caught. An earlier
       run of the same tree without guesses for the lockout's nodes lost
       the ops of loops and trim at ff, -40 C, 1.98 V and of tc at ff_hot,
       which the guesses mended
   * - ``git clone . /tmp/ci/pheref && cd /tmp/ci/pheref && bash
       .ci/run``, HOME an empty folder
     - 1f0c24a
     - SIGNOFF PASS for signoff/pheref.toml and signoff/pheref_core.toml,
       11.5 min on 8 cores, all three planted faults caught; trimmed bench
       60 of 60 samples, no mended point, at most 37 s a sample. The lock
       was not compared, as no shared folder lay beside the clone. Later
       commits change documents only
   * - ``signoff run signoff/pheref.toml`` in the working tree
     - 8f6f86b
     - SIGNOFF FAIL: the same table, the lock compared and passed, but the
       injector fault was not caught, because every startup run gave no
       value instead of a failing one. Fixed in 88407d1 (section 8, P2)
   * - ``make crossings``
     - 7588f6a
     - section 5, second table (build/review/crossings/summary.txt)
   * - ``make ramps``
     - 63b80eb
     - section 8, D1 (build/review/ramps/summary.txt)
   * - ``make yield``
     - 63b80eb
     - 199 of 200 model samples within 492.5 to 507.5 mV, trimmed outputs
       490.88 to 506.94 mV (datasheet, section 9)
   * - ``signoff sim signoff/pheref.toml model --corner tt,ss_cold,ff_hot``
     - 1f0c24a
     - error_mv 0.125, 0.118 and 0.141 mV, pnp_ratio 7.923, 7.925 and
       7.921
   * - ``git clone . /tmp/x && cd /tmp/x && bash .ci/run``, HOME an empty
       folder
     - ab22ad6
     - SIGNOFF PASS for signoff/pheref.toml and signoff/pheref_core.toml,
       16.5 min on 8 cores, all three planted faults caught. The lock was
       not compared, as no shared folder lay beside the clone. Later
       commits change documents only
   * - ``bash .ci/run`` in a clean clone beside the shared folder, HOME an
       empty folder
     - 7a9ec2a
     - The same verdicts and table, 14.5 min, with the lock compared
   * - ``bash .ci/run`` as above
     - 089f8d6
     - The same verdicts and table, 15.3 min
   * - ``bash .ci/run`` as above
     - b041b44
     - SIGNOFF FAIL: the trimmed bench lost ff_hot sample 14 (M8,
       doc/failures.rst, note 15). Every other check passed
   * - ``git clone . /tmp/x && cd /tmp/x && bash .ci/run``, HOME an empty
       folder
     - bb35365
     - SIGNOFF OPEN (model_agreement open), 15.4 min on 8 cores, with the
       generated schematics. The lock was not compared, as no shared
       folder lay beside the clone
   * - ``bash .ci/run`` in a clean clone beside the shared folder, HOME an
       empty folder
     - 4994e6f
     - SIGNOFF OPEN for signoff/pheref.toml (model_agreement alone open)
       and SIGNOFF PASS for signoff/pheref_core.toml, 18.4 min on 8 cores,
       both faults caught. The same figures as the same run at 3d1dd88
   * - ``make yield``
     - 89ebd57
     - 199 of 200 model samples within 492.5 to 507.5 mV, trimmed outputs
       492.78 to 507.59 mV (section 7, M7)
   * - ``signoff sim signoff/pheref.toml model --corner C``, C in tt,
       ss_cold and ff_hot
     - ab22ad6
     - error_mv 0.090, 0.090 and 0.152 mV, pnp_ratio 7.923, 7.925 and
       7.921, error_plain_mv 0.487, 0.480 and 0.487 mV (section 7). At
       89ebd57 the same runs gave the same figures, without error_plain_mv
   * - ``signoff run signoff/pheref.toml --only faults``
     - e84f230, with document and yield-summary edits not yet committed
     - both circuit faults caught, pnp_ratio 6.936 with the 1:7 pair
   * - ``signoff sim review/pheref_review.toml supply_step --corner C``,
       C in tt and ss_cold
     - eb771d9
     - section 7, M5
   * - ``make crossings``
     - a86c569
     - section 5 (build/review/crossings/summary.txt)
   * - ``make review-res-tc``
     - a86c569
     - section 6 (build/review/res_tc/summary.txt)
   * - ``signoff sim review/pheref_review.toml startup_code --corner
       tt_cold_code18 --samples 20``
     - a86c569
     - From 0 V, 20 of 20 mismatch samples at tt, -40 C, 1.98 V and code
       18 settle in 19.1 to 22.2 us, sample 15 in 21.7 us. At 1e6fc9a,
       before the floor was doubled, 26.5 to 35.6 us (doc/failures.rst,
       note 12)
   * - ``make review``
     - a9bdb95
     - 9 of 9 runs as expected (build/review/summary.txt)
   * - ``bash .ci/run`` in a clean clone, HOME an empty folder
     - fa82b3d
     - SIGNOFF OPEN on the schematic, 23 min on 8 cores, the figures of
       the first cut

The single runs of doc/failures.rst, notes 26 to 30, were made on copies of
the leaf netlists and of the top level edited by hand, with a threshold
switch of ideal behaviour in place of the lockout where the note says so,
with the benches of 6f36194 and the new dip and ramp decks. The review of
the lockout plan (U1 to U6) was a hand calculation with single-device
ngspice runs of the kit's models. No simulation of the whole circuit was
part of it.
The single runs of doc/failures.rst, notes 16 to 22, were made on copies of
the leaf netlists edited by hand, with the benches of their time and, for
the kit's resistor TC, small command benches built on pheref/restc.py, on
the trees of commits c601036 to 349c683. They are not kept as make targets.
The single runs of doc/failures.rst, notes 5 to 12, were made by hand from
the decks that ``signoff sim`` leaves, with the netlist or the include line
edited as each note says, on the trees of commits 2897121 to 3d1dd88. The
reviews of the start-up change in section 2 were hand calculations from
single-device ngspice runs. No simulation of the whole circuit was part of
them. The review in section 4 ran whole-circuit benches on the schematic
of 38fd532 (second stage 8 uA, A1 tail floor 0.5/20 um) with a resistor
copy of its own.
