.. ----------------------------------------------------------------------
.. failures.rst    Design failures met and their fixes
.. ----------------------------------------------------------------------

======================
pheref design failures
======================

Each failure below was met in simulation, of the schematic or of the
extracted core, except note 13, which the layout checks showed. The cause
and the fix are given with the run that showed them. Unless a make target
is named, the figures come from single ngspice runs of the bench decks, or
of the decks that the trimmed bench writes for one sample, made while the
failure was traced on the trees of commits 622d071 and b3d319a (notes 1 to
4), 2897121 to 3d1dd88 (notes 5 to 12), 5fb9326 to b041b44 (notes 14 and
15), c601036 to 349c683 (notes 16 to 22), eb8658d to 88407d1 (notes 23
to 25) or 6f36194 with the working tree of the lockout (notes 26 to 30)
with the change described. Such a run takes the deck that ``signoff sim``
leaves in build/signoff and reruns it with the netlist or the include line
edited by hand. No make target repeats them. Note 31 comes from ``make
ramps`` at 8d7a692 and note 32 from ``signoff run`` on the tree that became
8d7a692. Notes 33 to 35 come from ``signoff sim`` and ``signoff run`` of
the lockout rows and from single runs of pheref_uvlo and its variants,
typed as netlists beside the tree of a0d7a43, with the slow ramps of
benches/uvlo.sp, 10 us ramps and dc sweeps.

1. False operating points in the temperature sweep
===================================================

A ``dc temp -40 125 5`` sweep of the whole circuit at typical fell back to
gmin stepping at 30 of its 34 points and ended on solutions with ctat_top
near -5.2 kV and vref between 282 and 1632 mV. The res_xhigh_po model carries
a voltage coefficient, and gmin stepping drives the long resistor strings
into that region, where further solutions exist. The post-processing
rejected the sweep, so no figure was printed.

Fix: the tc bench runs one op a temperature from a ``.nodeset`` near the
working point, with gmin stepping turned off so that ngspice steps the
sources instead (``option gminsteps=0``). Source stepping completed at 10
of the 34 points at ff_hot, and every point passed the operating-point
checks at all three corners.

The trim bench met the same fault. Its ``dc vcode 0 31 1`` sweep jumps a
trim pin by the full supply at each bit change, fell back to gmin stepping
and ended with ctat_top near 3 V at some codes, so the trim rows were not
measured at two corners in one CI run. Gmin stepping turned off made it
worse (vref near 3.3 V). The bench now runs one op per code from the same
``.nodeset``, and the rows are measured at every corner. The tc bench also
keeps a 1 TOhm shunt on every node, because without it one op at ff,
125 C and 1.62 V put ctat_top at -6 kV at 25 C.

2. Operating points of the trimmed sweep
========================================

In the trimmed bench, ops run one temperature at a time failed in 8 of 20
mismatch samples at typical, mostly near -40 C. In sample 1 at 1.62 V the
op converged to vref = 559 mV with A1 out of balance (31 mV between its
inputs) and 0.27 uA in the core. A transient started from that op settled
to 498.0 mV, so the solver had found an unstable equilibrium.

Two dc legs from 25 C out to each end removed most of these, but single
points still failed even with 1 C steps, and some legs followed another
branch near 230 mV for several points. The res_xhigh_po body resistance
falls with the voltage across it and turns negative near 23 V a unit, so a
Newton step that overshoots by tens of volts lands among false solutions.
Neither a 1 TOhm shunt on every node, a looser reltol nor ngspice's
transient op (optran) removed them.

Fix: every point of the sweep is checked, and each one that fails is run
again as a power-up, a 10 us ramp of the supply and trim pins from 0 V,
taking the settled end of a 150 us transient. A point whose power-up has
not settled (vref moving more than 0.2 mV in the last 20 us) fails the
sample. The run that holds the power-ups first repeats the 27 C reading
and must match it within 10 uV, as the second run does, so the power-ups
are known to see the same mismatch draw. The bench records the powered-up points in power_up_points.txt.

3. Limit cycle at -40 C and the start-up fault
===============================================

The first cut gave A1 and A2 each an always-on tail floor, a 0.5/20 um
pfet_01v8 with its gate at vss. Its note claimed 0.2 uA. Single-device runs
give 0.56 to 0.63 uA at typical and 1.03 uA at ff, -40 C and 1.98 V. With
it the planted start-up fault was not caught. With the injector cut off
from ptat_gate the core still started, 26.5 us at -40 C and 12.5 us at
125 C at typical, and also from a 1 ms ramp. In the zero state the floor
biases the A1 input pair, the balanced mirror load turns the second stage
on, and A1 pulls ptat_gate low by itself.

Removing the floors made the injector the only way out of the zero state,
but brought back a limit cycle. In mismatch sample 17 at typical, a
power-up at -40 C and 1.8 V (code 15) swung vref between 170 and 620 mV
with a period near 3.5 us and had not settled after 200 us. The start-up
sense node rose in every dip, so the injector re-armed whenever the core
current fell to about a third of its final value. The tries that followed
are listed below. Settling is the startup row at -40 C and 1.62 V (typical,
ss_cold, ff_hot), and the fault column is the same with the injector cut.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Start-up
     - Settling, us
     - With the fault, us
     - Limit cycle
   * - Always-on floors in A1 and A2, sense 8/8 um (first cut)
     - 20.9, 23.6, 20.2
     - 26.5 at typical
     - none in samples 3 and 17
   * - No floor, sense 8/8 um
     - 35.5, 41.3, 31.2
     - core stays off
     - sample 17 at -40 C and 1.8 V (code 15), 170 to 620 mV
   * - No floor, sense 32/8 um (eight times the nbias diode)
     - 56, 63, 47
     - not run
     - not run
   * - Weaker A1 floor (two 0.5/20 um in series), none in A2
     - 25.4, 28.5, 22.2
     - 41.8, 36.5, 32.5
     - sample 3 at -40 C and 1.98 V (code 11), 300 to 540 mV
   * - Floors gated by the sense node, sense 8/8 um
     - 26.3, 31.6, 23.9
     - 94.8, 97.3, 93.9
     - sample 3 at -40 C and 1.98 V, 332 to 555 mV
   * - Floors gated by the sense node, sense 32/8 um
     - 22.9, 27.5, 21.1
     - 26.9, 29.0, 35.1
     - none in samples 3 and 17
   * - Floors gated by the sense node, sense 16/8 um
     - 23.7, 30.4, 21.6
     - 58.9, 58.2, 68.6
     - none in samples 3 and 17

Fix: the last row. Each tail floor has its gate on the start-up sense node,
so it carries its amplifier through a dip only while the start-up sees the
core running and is off in the zero state, where only the injector can
start the core. The sense device is 16/8 um, four times the nbias diode, so
a dip to a third of the final current no longer re-arms the start-up. The
power-ups of samples 3 and 17 that had cycled settle to 495.53 and
495.32 mV, and the fault fails the startup row at -40 C at every corner.
With the fault the core still starts after about 60 us, from the supply
ramp, so the margin of the fault against the 50 us limit is about 8 us.

4. Unbinned long pfet
=====================

A pull-up pfet_01v8 drawn at L = 40 um has no model bin, and ngspice stops
with a binning error. The start-up pull-up is two 0.5/20 um devices in
series, since 20 um is the longest binned length.

5. Supply rejection at ss, -40 C and 1.62 V
===========================================

The first cut gave 39.1 dB at 1 kHz at ss_cold against at least 42 dB. The
loops have their dominant poles near 140 Hz (A1) and 60 Hz (A2), so at
1 kHz the Miller capacitor already ties ptat_gate and ctat_gate to the
first-stage output, which is referred to ground. The ripple then lands on
the source-gate voltage of every mirror PMOS, and only the loop gain at
1 kHz rejects it, less the gain of about 14 dB from a mirror gate to vref.

The tries below were psrr at ss_cold and loops at ff_hot, the corner with
the least A1 margin.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change
     - psrr at ss_cold, dB
     - pm_a1 at ff_hot, deg
     - startup at ss_cold, -40 C, us
   * - First cut
     - 39.1
     - 64.8
     - 30.4
   * - Half the A1 Miller capacitance
     - 42.3
     - 30.8
     - not run
   * - 3.8 pF from vdd to the A1 mirror diode (drain_n)
     - 45.4
     - 50.9
     - not run
   * - The same in A1 and 7.6 pF in A2
     - 48.9
     - 51.0
     - not run
   * - Both, A1 second stage 8 uA, A1 nulling resistor 53 kOhm
     - 49.6
     - 65.9
     - 40.3
   * - Both, A1 second stage 4 uA, A1 nulling resistor 53 kOhm
     - 49.6
     - 62.2
     - 35.1

The capacitor from vdd to the diode side of the mirror load injects
CF dv/dt, which the mirror turns into the second-stage input and the
Miller capacitor integrates, so the output follows vdd by CF/CC above the
loop bandwidth. CF loads the diode node and puts a pole-zero pair near
gm(ML1)/CF, about 1 MHz in A1, close to the crossover. The larger nulling
resistor puts its zero near the crossover and wins most of that phase back.

Fix: the last row. The doubled second stage gave 3.7 degrees more but
slowed the power-up at ss, -40 C from 35.1 to 40.3 us, because its larger
pull-up holds ptat_gate high for longer in each dip of the core current.

6. Trim step with the kit's resistor TC
=======================================

With the body TC restored, the LSB segment falls 22% at 125 C while the
switch resistance rises, so the 01111 to 10000 step, which carries three
switch resistances, grew to 3.013 mV at ff, 125 C and 1.62 V against at
most 3 mV. The plain trim bench reads 2.959 mV there and hides it.

Fix: every switch is 160/0.15 um (nf = 32), which gives 2.928 mV in the
same run. The plain trim bench now reads 2.889 mV there, and the case is
the row trim_step_low_supply.

7. Temperature coefficient with the kit's resistor TC
=====================================================

Centred on the kit as ngspice reads it (R2 = 56 units), the tc bench with
the body TC restored gave 62.8 ppm/C at tt and 69.5 ppm/C at ff_hot,
against at most 60. R1 falls with temperature, so the core current rises
faster than PTAT and the VBE of Q1 falls less steeply. R2 = 54 units and
79 fixed units of ROUT gave 12.5 ppm/C at tt and ss_cold, while 53 and 78
tilted the other way (13.9 ppm/C). The design takes 54 and 79.

8. ac analyses at another operating point
=========================================

The loops bench at ff, -40 C and 1.98 V gave pm_a1 = 42.8 degrees after the
op was given a starting guess, against 60.2 degrees before. op.dat held the
same checked op in both runs. Each ac analysis computes its own op, and in
the same run the second op failed its source stepping and fell back to a
transient op, which ended elsewhere (0.891 against 0.920 uA in MP2).

Fix: psrr and loops reset the circuit before every ac analysis, so each op
starts from the guess again, and print the drain currents of MP2 and MP3
after each analysis into branches.txt. The post rejects a run in which
they differ from those of the checked op by more than 1 ppm.

9. Trim ops at the high supply
==============================

At ss, -40 C, 1.98 V the trim bench landed on vref = 2.97 V at one code,
and at ff, -40 C, 1.98 V a transient op failed outright. The guess held
ptat_gate at 0.48 V, set for 1.8 V, so the first Newton step saw the mirror
far in strong inversion. Resetting the circuit before every code was not
enough.

Fix: the gate guesses follow the supply ({vdd} - 1.32 V and - 1.38 V) and
the trim-string nodes get guesses of their own. Both crossings then pass
without a failed source stepping, and the case is the row
trim_step_fast_cold.

10. False ops in the tc sweep with the kit's resistor TC
========================================================

With the body TC restored, single ops of the temperature sweep at tt landed
near 195 mV at -30 and -25 C. The tc bench now reruns every point that fails
its checks as a power-up, the same retry that the trimmed bench uses, and
prints the number of powered-up points.

A false op can also land inside every window. On the extracted core at tt
one op at -25 C read 508.5 mV between neighbours at 503.6 and 503.7 mV and
gave 61.2 ppm/C. The tc and trimmed benches now also mend (note 11) every
point that lies more than 0.5 mV off the line through its neighbours, and
fail when a point is still off after its power-up.

11. Power-ups of the trimmed sweep
==================================

With the extracted core and the kit's TC, the dc sweep legs of the trimmed
bench followed false branches in some samples (vref near 230 to 290 mV for
up to 15 points, or 1.36 V for three), and sample 15 at ss_cold needed 31
power-ups. One power-up takes 20 to 35 s, so that sample ran for 13 min and
the trimmed bench for about 35 min of the CI run.

A first fix ran every point of both sweeps as its own op after a reset
that brings back the starting guess, with the supply and the trim bits as
parameters so that the reset keeps them, and the gate guesses relative to
the supply. Four samples at ss_cold and the tc bench at the three corners
then needed no power-up, but in the CI run at 1e6fc9a 4 of 60 trimmed
samples gave no figure. Ops from the guess at -40 to -25 C landed inside
the window but off the curve in clusters (534, 503, 518 and 509 mV at 1.8 V
in sample 5 at tt), which the test against the neighbours cannot resolve,
and one sample stopped on an overflow message that the bench does not
allow.

Fix: the trimmed bench keeps its dc legs and the tc bench its ops from the
guess. In both, every point that fails its checks or lies off the curve is
mended in up to three rounds, first by an op from the guess after a reset,
then by a power-up, and the curve is judged again after each round. The
reset ops first repeat the reference op and must match it within 10 uV,
which shows that the resets kept the mismatch draw. In the CI run at
3d1dd88 the 60 trimmed samples mended 143 points, 11 of them by power-ups,
and no sample failed. The chained ops of note 23 later replaced the dc legs,
the reset ops and the power-ups.

12. Limit cycle with the supply feed-forward
============================================

In the trimmed bench, mismatch sample 15 trims to code 18 at tt (17 at
ss_cold), and its power-up at -40 C and 1.98 V never settled: vref swung
between 0.31 and 0.59 V with a period near 2.4 us, and the start-up sense
node toggled between 0 and 1.7 V in every cycle, so the injector re-armed
in each dip of the core current. The bench's power-up ramps the supply and
the trim pins from 0 V, but its nodes start from the circuit's starting
guess (vref near 0.49 V), not from 0 V. A 300 us run of the same power-up
on its own showed the same cycle to its end.

Runs of that power-up to 150 us, with one change each to the amplifier
netlists:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Change
     - vref in the last 20 us
   * - None
     - 0.312 to 0.585 V
   * - No feed-forward in A1
     - 0.500 V, settled
   * - No feed-forward in A2
     - 0.297 to 0.420 V
   * - A1 feed-forward halved (1.9 pF)
     - 0.367 to 0.588 V
   * - 200 kOhm in series with the A1 feed-forward
     - 0.321 to 0.583 V
   * - A1 nulling resistor back to 20 kOhm
     - 0.312 to 0.585 V
   * - A1 tail floor doubled (1/20 um)
     - 0.502 V, settled

The feed-forward capacitor loads the diode of the A1 mirror load, which
holds its charge while the tail starves in a dip, so A1 answers each dip
late and overshoots.

From a start at 0 V the same sample settles with the smaller floor too:
``signoff sim review/pheref_review.toml startup_code --corner tt_cold_code18
--samples 20`` at 1e6fc9a settled in 26.5 to 35.6 us in all 20 samples,
sample 15 in 31.9 us. The cycle therefore needs a disturbed start, such as
a supply dip that leaves the nodes charged, and the trimmed bench is the
only one that makes such a start.

Fix: the A1 tail floor is 1/20 um, about 1.2 uA while the core runs. It
costs 2.3 dB of supply rejection at ss_cold (47.3 dB) and 1.6 degrees of
A1 margin at ff_hot, and brings the power-up at ss, -40 C down from 36.6 to
31.5 us. The floor is off in the zero state, so the start-up fault is
caught as before. The floors were removed later with the feed-forward
(note 21).

13. Layout of the core
======================

Two faults were met while the core was drawn, both shown by signoff's
checks of the layout. The A1 pair's n-well, which holds its ten 27 um
fingers, broke Magic's latch-up rule LU.3 (distance to a well tap) at its
centre, and an extra n-tap column on a1_tail between the two halves of the
pair fixed it. A resistor dummy tied to vss at its outer end only was kept
by LVS as a device of its own. Every dummy now has both ends strapped to
the vss bars, so LVS drops it as a shorted device.

14. Behavioural model, first fits
=================================

The first fit of the model took dVBE = nf VT ln(ratio) from the core block
at equal emitter currents. The model then missed the extracted core by
-0.72 mV at 125 C and +0.32 mV at -40 C at tt (``signoff sim
signoff/pheref.toml model --corner tt`` on the tree of 5fb9326 with the
model bench added). dVBE of the block strays from a line in VT by -0.08 to
+0.15 mV over 1 to 4 uA, and A1 carries that error to the output about four
times over. It comes from the series resistance of Q1, which the array of
eight has only an eighth of. With dVBE = nf VT ln(ratio) + I rser(T), where
rser is 38 Ohm plus 0.53 Ohm/K, the block fits to 0.044 mV, and the model
agrees to 0.09 mV over temperature.

The same first model held the amplifier input errors constant with the
supply, so at 27 C it read 0.74 mV high at 1.62 V and 0.29 mV low at
1.98 V. The input error of A1 moves from 0.371 to 0.555 mV and that of A2
from 0.944 to 1.549 mV between the two supplies, which is the whole line
regulation of 0.97 mV. Both errors now carry a supply slope read from the
circuit at the two supply ends, and the error there is 0.10 and 0.08 mV.

15. Trimmed sweep without the node shunt
========================================

After the leaf schematics were redrawn, the same devices stood in another
order in the netlists, and the mismatch draws changed with it. In the CI run
at b041b44, sample 14 at ff_hot (code 13) failed the trimmed bench: the dc
sweep at 1.62 V lost its op at 0 C, source stepping failed, ngspice showed
singular-matrix warnings at internal nodes of the core's pnps, and every
later sweep of the run failed from the garbled state. The circuit itself is
sound there: a power-up from 0 V at 0, -20 and -40 C settles at 498.99,
498.32 and 497.52 mV with A1 in balance (single runs of the sample's deck
with signoff's start-up file). Stepping back out of the failed sweep did
not help, since the sweep failed within a 5 C step.

Fix: the trimmed bench shunts every node with 1 TOhm, as the tc and model
benches and the review decks already do. The same sweep then runs through,
and reads 498.98, 498.31 and 497.51 mV at those three temperatures.

16. Mirror gates held at vss above the loop crossover
=====================================================

A 1 us supply step from 1.62 to 1.98 V kicked vref to 1.59 V at ss, -40 C,
and 100 mV of ripple on 1.8 V moved the mean vref by 8 mV at 10 MHz and
42 mV at 700 kHz (tt). An ac run from vdd at tt read the source-gate
voltage of the mirror gates as 0.63 of the supply at 630 kHz and 0.94 at
1.26 MHz on ctat_gate, and 0.2 to 0.44 between 1.26 and 2.5 MHz on
ptat_gate. Each amplifier ended in an NMOS common source on vss with its
Miller capacitor to the first stage, which makes the gate net a low
impedance to vss above the loop crossover. The feed-forward capacitor into
the load diode acted only up to gm of that diode over CF, about 130 kHz in
A2, and on a 0.36 V/us edge CF dV/dt (2.6 uA in A2) exceeded the diode
current, so it rectified. An extra diode current of 3 uA in A2 moved the
630 kHz figure only to 0.21, and 10 pF from vdd to each gate removed the
10 MHz shift (-0.15 mV), which showed where the ripple entered.

Fix: each gate net is the gate and drain of PMOS diodes from vdd, and each
amplifier ends in an NMOS transconductor that sinks their current. With
the feed-forward removed the gate nets follow vdd to within 2 to 4 % up to
10 MHz at tt, and the 10 MHz shift fell to -1.1 mV in the first cut.

17. Return ratio read across the diode
======================================

With the gate diodes first drawn inside the amplifier cells, the loops
bench read the A2 return ratio with a phase of -180 degrees below 10 Hz,
and its post refused the loop, while a dc sweep of the open loop and a
transient with a 20 nA step into ctat_gate showed negative feedback. The
10 Ohm source resistance of the supply closes a second path at that break:
the diode current moves vdd, vdd moves MP3, and the loop returns it to the
transconductor, so the two-port seen at the break had a negative input
admittance. Fix: the diodes belong to pheref_mirror, and the probe sits
between the transconductor's drain and the diode net. The return ratio
then reads 83 dB at 10 Hz with a phase near 0.

18. Right half-plane zero after the second-stage current was cut
================================================================

With the second stage cut from 4 to 1 uA, 1/gm of MS rose to about 45
kOhm while the A2 nulling resistor stayed at 12.6 kOhm. The zero moved into
the right half-plane near 345 kHz, and a 20 nA step into ctat_gate grew
into a 1 MHz oscillation within 4 us at tt. Fix: RZ of A2 is 69 kOhm, 25
kOhm above 1/gm of MS, which puts its zero in the left half-plane near
0.85 MHz.

19. Transconductor in triode at ss, -40 C
=========================================

A first transconductor (nfet_01v8 2/8 um) ran in strong inversion with
0.3 V on its drain at ss, -40 C, 1.62 V, where ctat_gate sits. Its current
then followed vdd, the A2 output moved by 0.36 of the supply at 1 kHz to
hold the loop, and the lowest supply rejection at ss_cold was 12 dB.
nfet_01v8_lvt 8/4 um in weak inversion with a degeneration resistor kept
it saturated (23 dB). When A2 later got two diodes, its 60 kOhm resistor
dropped 0.19 V at ss_cold with the resistor corner high, the
transconductor sat at 58 mV against 93 mV of saturation voltage, and the
floor fell to 11 dB again. Fix: 30 kOhm for A2 (24 dB at ss_cold).

20. Hunting of the start-up injector
====================================

The landed injector, gated straight from the sense node, pulled ptat_gate
down with up to 3 uA. Once the gate nets were diodes, the core then ran
above its final current, A1 turned its output off, the sense tripped, the
core fell back and the injector re-armed: at ss, -40 C the sense toggled
between 0.005 and 1.6 V for 40 us and vref settled at 64 to 90 us. Fix: the
injector mirrors a copy of the sense pull-up, switched by the sense node,
so it alone sets about 0.6 of the current at which the sense trips at
every corner. Power-up then settled in 20 to 33 us with no overshoot.

21. Sense that did not trip, and the tail floors
================================================

With the kit's resistor TC restored, R1 is 17 % higher at -40 C, and at
1.98 V the sense pull-up is strongest. The sense of note 20 (3/4 of the
nbias diode) then never tripped at tt and ss, -40 C, 1.98 V: the injector
stayed on at 29 to 125 nA, and the rejection of a 10 mV ripple at 500 kHz
fell to 15.8 dB (single runs with the resistor copy of pheref/restc.py).
Making the sense equal to the nbias diode tripped it, but then the trip fell
in the middle of the A2 start, the tail floors switched on with it, and
the step in the A2 tail (0.25 to 0.85 uA) threw vref to 760 to 810 mV. With
the floors always on the overshoot appeared at every corner (600 to 800
mV). Fix: the floors are removed, so the first stages run on their tails
alone, which follow ptat_gate, and the sense copies the nbias diode with
the injector at 1.2 times the pull-up. The sense then trips at every
corner, and the supply rejection at 1 kHz rose from 47 to 68 dB at ss_cold,
since the floors had fed the supply into the tails.

22. Wind-up of A2 on slow supply ramps
======================================

On a 1 ms ramp at ss, -40 C, vref peaked at 583 mV. Below about 1.44 V the
converter loop cannot reach its current, A2 drives its output to the rail,
and when the supply passes that point MP3 follows the supply until A2 has
slewed back at 26 mV/us (0.2 uA into 7.6 pF). A clamp on the A2 output
(two lvt diodes) changed the peak by 7 mV only. Fix: the A2 tail is half a
mirror unit (0.5 uA) and ctat_gate has two diodes, which together with
note 21 gave 546 mV at ss, -40 C (``make ramps``).

23. Slow and false points of the chained sweep
==============================================

On the circuit of eb8658d the trimmed bench took 16 to 813 s a sample at
ss_cold, with 1 to 50 mended points. Its starting guess held 14 nodes with
the gates set for the landed circuit, so Newton failed from it and source
stepping took 647 to 1438 iterations for an op, and every dc step of the
legs failed its 500 iterations (itl2) and fell back to a whole op with
stepping, one leg taking 84 s and landing at ctat_top = -7 kV. Fix: the
guess covers all 32 named nodes from the typical op, and every point is an
op started from the node voltages of the one before, with gmin stepping,
source stepping and the transient op turned off, so an op that does not
converge fails instead of landing elsewhere. The reset ops, the power-ups
and the dc legs are removed. In the CI run at 1f0c24a the 60 samples took
28 CPU-minutes and mended no point.

24. Deck ops that landed on a false state
=========================================

After note 23 the deck benches still started their op from the static
guess. At ss_cold (-40 C) Newton failed from it and source stepping decided
the outcome: the supply step deck, whose supply is a PWL source, ended on
vref = 26 mV with 0.3 uA in the core, while the psrr deck reached the right
state. Fix: every deck that reads an op first powers the circuit up from
0 V with ``uic``, sets the guess parameters behind its ``.nodeset`` from the
final node voltages and runs the op from there with stepping turned off.
The supply step deck now starts with the power-up and puts its edges
after it.

25. Injector fault no longer caught
===================================

With the gate nets held near vdd by the diodes, the circuit with the
injector cut never leaves the zero state at any corner or temperature. The
startup post rejected that state and printed no settling time, so the
startup row had no value instead of a failing one, and signoff did not
count the fault as caught (``signoff run`` at 8f6f86b). Fix: a run that
ends in the zero state, with the core below a tenth of its design current
and vref below a tenth of its window, reports the length of the run as its
settling time. Any other rejected state still gives no figure. The fault
then fails the startup row at every corner with 150 us.

26. Overshoot after any supply history
======================================

On the design of 6f36194 vref overshot whenever the supply rose from a
level at which the loops had lost regulation. A dip from 1.8 V to 0.9 V
for 50 us, back in 10 us, peaked at 898 mV at tt, 125 C, and a 1 ms ramp
at 553 mV at tt, -40 C. Below the floor each output transconductor runs out
of headroom, both drives rail to the supply and pin their gate nets near
0 V, and ptat_gate, through MPBA, nbias and pbias, raises both second-stage
loads, which holds the drives there. When the supply returns, every mirror
current grows with it until the drives slew back. Fix: the lockout
pheref_uvlo holds both loops in reset below a threshold just above the
floor (drives, drain_p and comp to vss, both gate nets to vdd, the
injector off), and the IP starts afresh through its own start-up once the
supply passes the threshold. The floor was lowered first (note 27). With a
threshold switch of ideal behaviour in place of the lockout, every dip and
ramp of the rows then peaked at the final value.

27. Floor too close to the start-up supply
==========================================

The loops' floor, the supply below which vref moves by more than 2 mV on
a slow fall, lay at 1.437 to 1.505 V at -40 C over tt, ss, ff, sf and fs.
A lockout threshold with room for its spread and hysteresis did not fit
between that floor and 1.62 V at the slow-PMOS corner. The floor is the VSG
of the gate-net diodes plus about 0.09 V for the transconductor. Fix: every
device on the two gate nets, the bias copy MPBA and the amplifier tails
get twice the W/L at about the same area (12/6 um units in place of 8/8),
which lowered the floor to 1.381 to 1.444 V at -40 C (``make floor``). Halving the A2 source
resistor made the floor at sf, -40 C worse (1.468 V), because A1's tail
then leaves saturation first, and was not kept.

28. Partial wind-up just below the floor
========================================

With a threshold that let a 1.4 V dip through at -40 C, where the floor
lies at 1.40 to 1.43 V, vref peaked 93 to 166 mV above its final value at
tt, ss_cold and ff_hot. Loops only a few millivolts out of regulation wind
up as far as in a deep dip, because nothing limits the drives. The same
ride-through at 125 C, 200 mV above the floor there, moved vref by at most
1.1 mV. Fix: the lockout asserts at least 77 mV above the floor at -40 C
at tt, ss, ff, sf and fs, and its threshold has a smaller slope over
temperature than the floor, so the margin grows when hot.

29. Faster A2 and the power-up overshoot
========================================

Cutting A2's Miller capacitor from 7.3 to 2.4 pF brought its phase margin
to 64.5 to 82 degrees, but the 10 us power-up to 1.62 V then overshot by
9.0 to 11.1 mV at 125 C at all three corners (8.7 mV with 3.7 pF), where
it had been clean. A2 slews out of its reset state fast enough to carry
the CTAT current past its final value before A1 settles. Fix: A2 keeps its
7.3 pF. Its slew no longer matters after a brown-out, since the lockout
restarts the loops from reset.

30. Lockout that released late or asserted slowly
=================================================

The first cuts of the lockout failed in two ways. A sense stack of eight
pfet_01v8 1/6 um devices coupled enough gate charge into the divider tap
that the reset came 1 to 2 us after a fast fall passed the threshold. Four
devices of 0.5/6 um assert within 0.4 us. With L = 0.5 um pull-ups, the
inverter chain could not hold rst at the supply between 0.8 and 0.9 V at
-40 C, so the reset would have let go at low supply. Fix: the first
inverter's pfet has L = 0.25 um and rst is driven by a pfet_01v8_lvt,
which hold rst within 0.1 mV of vdd from 0.8 V up to the threshold.

31. Start at the release threshold on a 10 ms ramp
==================================================

On 10 ms ramps from 0 V at 125 C vref peaked 8.5 to 9.8 mV above its final
value at tt, ss_cold and ff_hot (``make ramps``), against at most 0.03 mV
on 1 ms ramps and 0.62 mV on 10 ms ramps at -40 C. The peak lies right at
the start, at about 1.43 V, where the supply has barely passed the
lockout's release threshold and rises by only 0.18 mV/us during the start.
The loops are in regulation there (the floor lies near 1.22 V at 125 C),
so the start transient itself, at the lowest supply at which the IP ever
starts, carries the excess. Not fixed: the peak stays within 10 mV, and
ramps this slow are not a row. It is recorded in the datasheet.

32. Deck ops that failed without the lockout's nodes in the guess
=================================================================

The first sign-off run with the lockout lost three ops at ff, 1.98 V: the
loops and trim decks at -40 C and the tc bench at 125 C failed to converge
from their guess, with stepping turned off as note 23 requires. The
guesses held every named node but the lockout's 13 and the injector
source, so Newton started the latch of the lockout at 0 V with rstb low,
half-way into its reset state. Fix: every deck guess, the trimmed bench's
starting guess and benches/guess.spice carry the lockout's nodes, taken
from the power-up like the others or, in the static guesses, at their
released values. The three ops then converged at every corner.

33. Lockout release that hung on its load resistor
==================================================

With the kit's res_xhigh_po body TC restored, the first lockout released
at 1.681 V at ss with low resistors and 125 C, so on a 10 us ramp to
1.62 V the IP never started (vref at 0.03 mV after 150 us). Its sense
stack tripped when its current lifted the node across a 4.9 MOhm load to
an inverter threshold, and the stack ran near its zero-TC point, where
its current hardly moves with the gate drive. The load fell by 20 % from
27 to 125 C with the TC, and by more at low resistors, so the release
rose by 110 to 130 mV; the ngspice view hid it because ngspice drops the
body TC. Fix: a Brokaw pair compares the collector currents of one and
eight npn_05v5 at a base set by a divider, so the threshold hangs on
resistor ratios and VBE only (datasheet section 6.5).

The first cuts of the Brokaw lockout failed in these ways, each on the
schematic with the kit's models:

- Weak-inversion collector mirrors of lvt 2/8 um moved the release by 55
  to 70 mV (one sigma, 40 seeds), and a 1 us fall to 0.9 V at -40 C left
  rst low, since the npn pair carries only picoamperes there (review of
  the changed plan).
- Mirrors of 16/16 um brought the sigma to 14 to 18 mV, but their diode
  nodes took 20 to 30 us to reach their VSG on 50 nA, so the release came
  28 to 37 us into a 10 us ramp and the IP settled after 68.7 us at
  ss_cold, -40 C.
- pfet_01v8 mirrors, with their higher VSG, pulled the collectors 0.2 to
  0.3 V below the bases at 125 C. The forward-biased collector junctions
  moved the threshold by 390 mV at sf, -40 C, and left none at 125 C.
- An lvt pull-up on f, meant to force reset at low supply, leaked enough
  at 125 C at fs to delay the release to 1.78 V.
- A first version that pulled both diode nodes to vss below the
  low-supply threshold released at 1.42 V on a fast ramp at -40 C, while
  the over-biased Q1 copy settled.

Fix: mirrors of lvt 8/6 um with three resistor units on each source
(about 0.1 V), which keep the sigma near 14 mV with little gate charge; a
low-supply detector whose output forces rstb low through a NOR gate, so
reset no longer needs the pair below 1.2 to 1.4 V; a pfet that joins the
two diode nodes while that detector holds reset; R2/R1 = 3.5 rather than a
flat bandgap, which lowers the PTAT share of the base and with it the
mismatch gain, and lets the release fall with the loops' floor. The
release then comes 12.6 to 15.1 us into the 10 us ramp at -40 C, and the
IP settles in 45.2 us at ss_cold, -40 C.

A second review of that design found that f kept its released level
while the detector held reset, because the joined diodes make the two
copies equal. On a fast return from a dip that tripped the detector, rst
then let go at the detector's threshold, 1.02 V at fs, 125 C, for 1.4 us
before the pair asserted again, and a 1 us edge from 0 to 1.50 V at sf,
-40 C, released and then asserted. Fix: a pfet on s pulls f high while the
detector holds reset; both cases then stay in reset. The review also
found that after a fast fall to a supply between the detector and the
assert threshold the pair takes 3 to 7 us to assert at fs and at 125 C,
since its mirror nodes settle on tens of nanoamperes. At tt and ss_cold,
-40 C, a 3 us dip from 1.62 V to 1.38 or 1.30 V is reset within 1 us and
vref restarts with no overshoot; the slower cases are stated in the
datasheet.

34. False state of a resistor string in the lockout deck
========================================================

One of 20 mismatch samples of the lockout, with the kit's TC restored at
27 C, jumped on the 10 us return to 1.98 V to a state with the divider
node between two units at -2.2 MV and 5.6 mA flowing back into the supply,
and stayed there. It is the false solution of the res_xhigh_po voltage
coefficient (note 1), met here in a transient: the lockout deck was the
only bench without the 1 TOhm node shunt. Fix: benches/uvlo.sp sets
rshunt=1e12 like the other decks; the same sample then runs clean, as it
also does with a 0.1 us step limit.

35. Function bench that started from a false operating point
============================================================

With the Brokaw lockout in place, every run of the function bench failed
in the first whole sign-off run: vref sat at 30 mV and ctat_gate at 2.37 V,
above the 1.8 V supply. The deck took its op at the 0 V start of the
supply ramp, where the circuit is singular, and with the lockout's
resistor strings that op held both gate nets at 0.55 V with vdd at 0 V.
The ramp carried that state into a false steady state. Fix: the function
deck starts its transient from 0 V with uic, as the start-up, dip and ramp
decks do. The 20 mismatch samples of the function bench then ran clean.

