pheref supply_step: supply steps between 1.62 and 1.98 V in 1 us
* ----------------------------------------------------------------------
* supply_step.sp    Output after a step of the supply up and back
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* Settled at 1.62 V from the op, a 1 us step up to 1.98 V at 5 us, 40 us
* there, a 1 us step back at 46 us and 40 us at 1.62 V, mid-code 10000.
* The supply is this waveform at every corner, not {vdd}, since the step
* spans the whole supply range. The trim driver sits on the same supply.
Vsup   supply 0 PWL(0 1.62 5u 1.62 6u 1.98 46u 1.98 47u 1.62 87u 1.62)
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 1.62 5u 1.62 6u 1.98 46u 1.98 47u 1.62 87u 1.62)
Vtrim0 drive0 0 DC 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* The transient starts from the op at 1.62 V, found from the guess by
* source stepping, not gmin stepping (false solutions of the res_xhigh_po
* strings, see psrr.sp). The guess sets the gates from the corner's {vdd},
* up to 0.36 V off at 1.62 V; the op is written on its own and checked, and
* the post checks that the transient starts on it and stays there until
* the first edge. The 1 TOhm shunt keeps the matrix regular.
.option rshunt=1e12 gminsteps=0
.include $ROOT/benches/guess.spice

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
op
wrdata op.dat v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)

reset
tran 20n 87u 0 20n
wrdata supply_step.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
