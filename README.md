<!-- ----------------------------------------------------------------------
     README.md    pheref, trimmed 500 mV reference for SKY130
     ---------------------------------------------------------------------- -->

# pheref

pheref is a trimmed 500 mV voltage reference for the analog blocks of a
mixed-signal SoC on SKY130, running from a 1.62 to 1.98 V supply. It is a
sub-1V current-mode bandgap after Banba in which a voltage-to-current
converter replaces one of the two large CTAT resistors: amplifier A2 forces
the emitter-base voltage of the unit pnp across a smaller resistor R2. The
block has its own static start-up and a 5-bit trim on the output resistor.

The specification is built. The corners and the mismatch are closed with
the kit's stated res_xhigh_po temperature coefficient, pheref_core is laid
out in Magic, DRC and LVS clean, and every bench simulates its extracted
netlist. A Verilog-A model, fitted to block simulations in each run, agrees
with the extracted core and runs the 200-sample trim yield sweep. The
datasheet is doc/datasheet.rst, with the electrical characteristics, the
typical curves, the trim procedure, the model and the yield.

An under-voltage lockout holds both loops in reset while the supply lies
below their floor, so the IP always starts through its own start-up. Its
threshold comes from a Brokaw pair of npn_05v5 and resistor ratios, so it
holds with the kit's resistor TC restored, at every corner and at ss with
low resistors. The
project's rows hold vref at most 10 mV above its final value, and within
1 % of it 50 us after the supply has settled, at every corner and both
temperature ends: on 10 us power-ups to 1.62 and 1.98 V, on 300 us and
1 ms ramps from 0 V, and after 50 us dips to 1.4 V and to 0.9 V. A 1 us
supply step moves vref by at most 100 mV, and 100 mV of supply ripple
shifts its mean by at most 1 mV.

## 1. Block diagram

The PTAT core and the converter feed a summing PMOS mirror, which drives the
output resistor ROUT and its trim segments.

```
                            vdd
      +-----------+-----------+-----------+-----------+
     MP1         MP2         MP3         MP4         MP5      MP4 = MP1 / 2
      | ptat_gate | ptat_gate | ctat_gate | ptat_gate | ctat_gate   MP5 = MP3 / 4
      |           |           |           +-----+-----+
 unit_emitter  ptat_top    ctat_top            vref --- 2 pF
      |           |           |                 |
      Q1          R1          R2           ROUT, fixed part
      |           |           |                 |
      |         8 x Q2        |        segments 16 8 4 2 1 -- nfet switches
      |           |           |                 |              |
      +-----------+-----------+-----------------+       inverters -- trim[4:0]
                            vss

   A1: ptat_top against unit_emitter, sinks the ptat_gate diodes  (PTAT core loop)
   A2: ctat_top against unit_emitter, sinks the ctat_gate diodes  (V-to-I converter)
   start-up: senses the core current through the nbias copy and sinks
             current from ptat_gate while the core is off
   lockout: below the loops' floor holds the drives at vss and the gate
            nets at vdd, so the IP restarts through the start-up
```

VREF = ROUT (N dVBE / R1 + M VBE / R2), with R1, R2 and ROUT built from one
res_xhigh_po unit so that its sheet resistance drops out. Each mirror gate
net is the gate and drain of two PMOS diodes from vdd, and each amplifier ends
in an NMOS transconductor that sinks their current, so the gate nets follow
vdd at every frequency and vref holds still through supply steps and ripple.

The core cell pheref_core, with every matched device, is drawn by
layout/pheref_core.tcl (`make layout`) and measures 90.0 by 175.9 um
(15902 um2, from `signoff run signoff/pheref_core.toml`). Its plot is
doc/pheref_core.png (`make layout-plot`). The 163 resistor units stand in
20 columns of ten with a dummy unit at each end and a dummy column at each
side, each resistor in columns mirrored about the centre. Q1 sits at the
centre of the 3 by 3 pnp array inside a ring of 16 dummies, and the input
pairs are common-centroid rows (ABBA BAAB for A1, ABBA for A2) with end
dummies.

## 2. Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 500 mV after trim, about 217 kOhm, up to 2 pF, no DC load |
| trim4 to trim0 | input | static CMOS levels, binary, mid-code 10000 gives the untrimmed output, code 31 the highest |

## 3. Results

The first table below is spec/table.md of signoff/pheref.toml in the
sign-off run named after this paragraph, with two columns added for the
core netlist and the resistor model. Every row of it simulates the
extracted pheref_core (capacitance only) with the other six cells as
xschem schematics with their estimated wire loads, under the hand-written
top level spice/pheref.spice, except the lockout rows, which simulate the
schematic of pheref_uvlo alone. The status column is signoff's own, which
says "on the schematic" for the benches that list schematic cells, and
only "met" for the command benches that list the core alone (trimmed, tc).
The tc, tc_typical, trimmed_low, trimmed_high, both model rows, the two
lockout rows marked with the kit's TC and the start-up row at low passives
are held with the kit's stated res_xhigh_po temperature coefficient
restored in a run-time copy of its resistor model. The other rows use the kit as ngspice
reads it, which drops that coefficient, and tc_kit is the tc row on that
view, kept for comparison as a stretch row. The model rows compare the
Verilog-A model, fitted in the same run, with the extracted core. The one
missed row, a stretch row, stands in signoff/pending with its reason.

The run was `git clone . /tmp/ci9/main && cd /tmp/ci9/main &&
HOME=/tmp/ci9/home CI=true bash .ci/run` at commit 91416e6, with the HOME
folder empty and a copy of the shared folder beside the clone, so the lock
was compared. It ended in SIGNOFF PASS for signoff/pheref.toml and for
signoff/pheref_core.toml after 20.2 minutes on 8 cores (the runs at e81e968
and 94ff79a gave the same figures in 18.4 and 19.9 minutes), with the five
planted faults caught (the start-up injector, A2 left out of the reset, the
lockout's divider typo, the 1:7 pnp pair and the open via). The lockout rows simulate pheref_uvlo
alone. The rows marked with the kit's TC restored run their deck on a copy
of the kit that puts back the body TC of res_xhigh_po, one of them at ss
with low resistors and capacitors. The later commits change documents
only.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Core | Resistor TC |
|---|---|---|---|---|---|---|---|---|---|
| output at mid-code after power-up, typical corner alone | at least 492.5, at most 507.5 | 501.01 | mV | tt | 501.01 | 501.01 | met on the schematic | extracted | as ngspice reads it |
| output at mid-code after power-up, inside the trim range | at least 460, at most 540 | 497.11 | mV | ff_hot | 497.11 | 501.96 | met on the schematic | extracted | as ngspice reads it |
| supply current in steady state, taken from a transient | at most 40 | 23.869 | uA | tt | 23.869 | 23.869 | met on the schematic | extracted | as ngspice reads it |
| lowest output after one 27 C trim, -40 to 125 C, 1.62 to 1.98 V | at least 492.5 | 496.35 | mV | tt sample 10 | 496.35 | 500.71 | met | extracted | stated by the kit |
| highest output after one 27 C trim, -40 to 125 C, 1.62 to 1.98 V | at most 507.5 | 503.29 | mV | ff_hot sample 10 | 498.22 | 503.29 | met | extracted | stated by the kit |
| box method, -40 to 125 C, mid-code | at most 60 | 13.043 | ppm/C | ff_hot | 8.1332 | 13.043 | met | extracted | stated by the kit |
| box method, -40 to 125 C, mid-code | at most 30 | 10.565 | ppm/C | tt | 10.565 | 10.565 | met (stretch) | extracted | stated by the kit |
| mid-code output less code 0 output | at least 40 | 44.967 | mV | ff_hot | 44.967 | 45.256 | met on the schematic | extracted | as ngspice reads it |
| code 31 output less mid-code output | at least 40 | 42.041 | mV | ff_hot | 42.041 | 42.291 | met on the schematic | extracted | as ngspice reads it |
| largest step between adjacent codes | at most 3 | 2.864 | mV | tt | 2.8568 | 2.864 | met on the schematic | extracted | as ngspice reads it |
| smallest step between adjacent codes | at least 0 | 2.7853 | mV | ff_hot | 2.7853 | 2.8072 | met on the schematic | extracted | as ngspice reads it |
| supply rejection at 1 kHz, mid-code, 2 pF load | at least 42 | 67.676 | dB | ss_cold | 67.676 | 78.197 | met on the schematic | extracted | as ngspice reads it |
| from the start of a 10 us supply ramp to 1.62 V until within 1% of final value | at most 50 | 45.159 | us | ss_cold temp=-40 vdd=1.62 | 27.027 | 45.159 | met on the schematic | extracted | as ngspice reads it |
| phase margin of the PTAT loop closed by A1 | at least 50 | 68.457 | deg | ff_hot | 68.457 | 69.984 | met on the schematic | extracted | as ngspice reads it |
| phase margin of the converter loop closed by A2 | at least 50 | 105.4 | deg | ff_hot | 105.4 | 114.85 | met on the schematic | extracted | as ngspice reads it |
| untrimmed output sigma at mid-code | at most 5 | 7.2665 | mV | tt, sigma of 20 samples | 7.2665 | 7.2665 | missed on the schematic (stretch) | extracted | as ngspice reads it |
| model against transistors, output from -40 to 125 C | at most 2 | 0.1235 | mV | tt | 0.1235 | 0.1235 | met on the schematic | model and extracted | stated by the kit |
| box method, -40 to 125 C, mid-code, the kit's resistor TC as ngspice reads it | at most 60 | 52.698 | ppm/C | ss_cold | 45.668 | 52.698 | met on the schematic (stretch) | extracted | as ngspice reads it |
| pnp area ratio Q2:Q1 found by the model's fit from the core block | at least 7.5, at most 8.5 | 7.9231 |  | tt | 7.9231 | 7.9231 | met on the schematic | model fit of the extracted core | stated by the kit |
| phase margin of the PTAT loop closed by A1, ff, -40 C, 1.98 V | at least 50 | 67.646 | deg | ff_hot temp=-40 | 67.646 | 67.646 | met on the schematic | extracted | as ngspice reads it |
| phase margin of the converter loop closed by A2, ff, -40 C, 1.98 V | at least 50 | 108.17 | deg | ff_hot temp=-40 | 108.17 | 108.17 | met on the schematic | extracted | as ngspice reads it |
| largest step between adjacent codes, ff, -40 C, 1.98 V | at most 3 | 2.8532 | mV | ff_hot temp=-40 | 2.8532 | 2.8532 | met on the schematic | extracted | as ngspice reads it |
| largest step between adjacent codes, ff, 125 C, 1.62 V | at most 3 | 2.8684 | mV | ff_hot vdd=1.62 | 2.8684 | 2.8684 | met on the schematic | extracted | as ngspice reads it |
| largest deviation of vref from its settled value after a 1 us supply step, 1.62 to 1.98 V and back | at most 100 | 10.31 | mV | ss_cold | 4.979 | 10.31 | met on the schematic | extracted | as ngspice reads it |
| from the start of a 1 us supply step, 1.62 to 1.98 V and back, until vref stays within 1% of its settled value | at most 10 | 1.6138 | us | ss_cold | 0 | 1.6138 | met on the schematic | extracted | as ngspice reads it |
| shift of the mean vref under 100 mV sine ripple on 1.8 V, at the rejection dip and at 10 MHz, larger magnitude | at most 1 | 0.16465 | mV | ss_cold | 0.13548 | 0.16465 | met on the schematic | extracted | as ngspice reads it |
| lowest supply rejection from 10 Hz to 10 MHz, 40 points a decade, mid-code, 2 pF load | at least 20 | 24.739 | dB | ss_cold | 24.739 | 27.604 | met on the schematic | extracted | as ngspice reads it |
| highest vref during a 10 us supply ramp to 1.62 V and the settling after it | at most 550 | 501.96 | mV | ss_cold temp=-40 vdd=1.62 | 497.05 | 501.96 | met on the schematic | extracted | as ngspice reads it |
| highest vref above its final value during a 300 us or 1 ms supply ramp from 0 V and the settling after it | at most 10 | 0.13791 | mV | tt temp=-40 tr=0.0003 | 0.00014608 | 0.13791 | met on the schematic | extracted | as ngspice reads it |
| from the end of a 300 us or 1 ms supply ramp from 0 V until vref stays within 1% of its final value | at most 50 | 25.604 | us | ss_cold temp=-40 tr=0.0003 | 0 | 25.604 | met on the schematic | extracted | as ngspice reads it |
| highest vref above its final value during a 10 us supply ramp to 1.98 V and the settling after it | at most 10 | 1.1634e-05 | mV | ss_cold temp=-40 vdd=1.98 | 1.568e-06 | 1.1634e-05 | met on the schematic | extracted | as ngspice reads it |
| from the end of a 10 us supply ramp to 1.98 V until vref stays within 1% of its final value | at most 50 | 17.492 | us | ss_cold temp=-40 vdd=1.98 | 8.9779 | 17.492 | met on the schematic | extracted | as ngspice reads it |
| highest vref above its settled value after 50 us supply dips to 1.4 V and to 0.9 V, larger of the two | at most 10 | 1.1036 | mV | ff_hot temp=125 | 3.524e-05 | 1.1036 | met on the schematic | extracted | as ngspice reads it |
| from the return of the supply after 50 us dips to 1.4 V and to 0.9 V until vref stays within 1% of its settled value, longer of the two | at most 50 | 33.331 | us | ss_cold temp=-40 | 6.5736 | 33.331 | met on the schematic | extracted | as ngspice reads it |
| highest vref above its settled value after 50 us supply dips to 1.4 V and to 0.9 V with returns to 1.98 V, 125 C, larger of the two | at most 10 | 1.4864 | mV | ss_cold temp=125 vret=1.98 | 1.1036 | 1.4864 | met on the schematic | extracted | as ngspice reads it |
| from the return of the supply to 1.98 V after 50 us dips to 1.4 V and to 0.9 V until vref stays within 1% of its settled value, 125 C, longer of the two | at most 50 | 10.894 | us | ss_cold temp=125 vret=1.98 | 6.5736 | 10.894 | met on the schematic | extracted | as ngspice reads it |
| supply at which the lockout releases the loops on a slow rise | at most 1.59 | 1.5499 | V | ff_hot temp=-40 | 1.3885 | 1.5499 | met on the schematic | schematic of the lockout alone | as ngspice reads it |
| release threshold less assert threshold of the lockout | at least 20 | 29.793 | mV | ff_hot temp=125 | 29.793 | 36.276 | met on the schematic | schematic of the lockout alone | as ngspice reads it |
| supply at which the lockout releases on a slow rise, the kit's resistor TC restored | at most 1.59 | 1.5469 | V | ff_hot temp=-40 vdd=1.98 | 1.3984 | 1.5469 | met on the schematic | schematic of the lockout alone | stated by the kit |
| supply at which the lockout releases on a slow rise, ss with low resistors and capacitors, the kit's resistor TC restored | at most 1.59 | 1.5469 | V | ss_cold passives=low temp=-40 vdd=1.98 | 1.3984 | 1.5469 | met on the schematic | schematic of the lockout alone | stated by the kit |
| start-up from a 10 us ramp to 1.62 V, ss with low resistors and capacitors, 125 C, the kit's resistor TC restored | at most 50 | 31.138 | us | ss_cold passives=low temp=125 | 31.138 | 31.138 | met on the schematic | extracted | stated by the kit |

The drawn core's own configuration, signoff/pheref_core.toml, holds zero DRC
errors in the Magic and KLayout decks, the LVS match and one row, with the
other six cells as schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output at mid-code after power-up, drawn core extracted, inside the trim range | at least 460, at most 540 | 497.11 | mV | ff_hot | 497.11 | 501.96 | met |

## 4. Open work

signoff/pending lists what is still open: the stretch row of the untrimmed
sigma, which is missed, and the second-order curvature correction, which is
later work. The datasheet's section 11 gives the known limitations. The
design review
(doc/design_review.rst) gives every finding with the run that covers it,
and doc/failures.rst the design failures met.

## 5. Use

Two commands do the whole set-up on a fresh machine with the SKY130 kit
under $PDK_ROOT, ngspice, xschem, Magic, OpenVAF and signoff. The first
builds the netlists, the drawn core and the model, and runs every bench once
at the typical corner, printing its figures:

    make typical

The second installs the Python packages into build/venv, runs the pytest
tests and then `signoff run` on every configuration in signoff/
(signoff/pheref.toml for the whole circuit, signoff/pheref_core.toml for the
drawn core):

    make check

`.ci/run` calls `make check` after checking the tools, and prints
signoff/pending. Runs kept outside CI, with their recorded results, are made
by `make yield` (the trim yield on the model), `make review`,
`make review-res-tc`, `make crossings`, `make ramps` (slow power-ups and a
supply cut) and `make floor` (the loops' floor and the lockout thresholds
over corners and mismatch). `make curves`,
`make schematic-plots` and `make layout-plot` draw the plots of the
datasheet.

## 6. Sign-off

The project needs `signoff`, the sign-off tool installed on this machine,
which judges the figures against the locked limits of the specification.
Only a run ending in SIGNOFF PASS is signed off. A run ending in SIGNOFF OPEN
has every failure listed in signoff/pending and is not signed off.

| Path | Contents |
|---|---|
| design/ | the table of pheref_core and the generator of its schematic |
| xschem/ | leaf schematics (pheref_core generated by design/schgen.py, the other six hand-drawn) and the script that plots the drawn ones into doc/schematics (`make schematic-plots`) |
| spice/pheref.spice | hand-written top level |
| layout/ | Magic Tcl script of the drawn core and its plot script |
| benches/ | ngspice benches, one per group of rows |
| model/ | Verilog-A model of the reference |
| pheref/ | trim procedure, trim table generator, bench post-processing, the lockout's post-processing, the tc, trimmed and model benches, the resistor copy with the kit's TC, the yield sweep |
| review/ | runs kept outside CI (`make review`, `make review-res-tc`, `make crossings`, `make ramps`, `make floor`) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, the typical curves (doc/curves, `make curves`), the schematic plots (doc/schematics) and the plot of the drawn core |
| tests/ | pytest tests, test inputs and the planted faults |

## 7. Trim procedure

The production trim reads vref once at mid-code, 27 C and 1.8 V, and returns
the code whose ratio ROUT(code)/ROUT(16), switch resistance included, best
scales the reading to 500 mV. The ratio table build/trim_table.csv is
generated from the netlists by `python3 -m pheref.trimtable`.

    python3 -m pheref.trim --table build/trim_table.csv 507.3

A missing, non-numeric or garbled reading, and one that needs a code outside
0 to 31, stops it with a message and a non-zero exit.
