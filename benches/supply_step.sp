pheref supply_step: supply steps between 1.62 and 1.98 V in 1 us
* ----------------------------------------------------------------------
* supply_step.sp    Output after a step of the supply up and back
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* A 10 us power-up ramp from 0 V to 1.62 V and 60 us settled there, then a
* 1 us step up to 1.98 V at 70 us, 40 us there, a 1 us step back at 111 us
* and 40 us at 1.62 V, mid-code 10000. The supply is this waveform at
* every corner, not {vdd}, since the step spans the whole supply range.
* The trim driver sits on the same supply.
Vsup   supply 0 PWL(0 0 10u 1.62 70u 1.62 71u 1.98 111u 1.98 112u 1.62 152u 1.62)
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u 1.62 70u 1.62 71u 1.98 111u 1.98 112u 1.62 152u 1.62)
Vtrim0 drive0 0 DC 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* The transient powers the circuit up from 0 V with uic, so no op is
* solved: the post checks the settled state before each edge instead.
* The 1 TOhm shunt on every node keeps the matrix regular and moves no
* figure by more than a few microvolts.
.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
tran 20n 152u 0 20n uic
wrdata supply_step.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
