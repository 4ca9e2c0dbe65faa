pheref supply_step: supply steps between 1.62 and 1.98 V in 1 us
* ----------------------------------------------------------------------
* supply_step.sp    Output after steps of the supply
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* power-up to 1.62 V, up to 1.98 V at 100 us, back at 200 us, mid-code
Vsup   supply 0 PWL(0 0 10u 1.62 100u 1.62 101u 1.98 200u 1.98 201u 1.62 300u 1.62)
Rsup   supply vdd 10
Rtrim4 vdd trim4 1k
Rtrim3 0 trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* as in the startup deck, the shunt keeps the res_xhigh_po strings regular
.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
tran 20n 300u 0 20n uic
wrdata supply_step.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
