pheref startup_code: 10 us supply ramp at the corner's trim code
* ----------------------------------------------------------------------
* startup_code.sp    Power-up at the corner's trim code
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, 10 us ramp, bit k of the corner's code at 0 or vdd
Vsup   supply 0 PWL(0 0 10u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd * (floor(code / 16) - 2 * floor(code / 32))})
Vtrim3 drive3 0 PWL(0 0 10u {vdd * (floor(code / 8)  - 2 * floor(code / 16))})
Vtrim2 drive2 0 PWL(0 0 10u {vdd * (floor(code / 4)  - 2 * floor(code / 8))})
Vtrim1 drive1 0 PWL(0 0 10u {vdd * (floor(code / 2)  - 2 * floor(code / 4))})
Vtrim0 drive0 0 PWL(0 0 10u {vdd * (code             - 2 * floor(code / 2))})
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* The res_xhigh_po voltage coefficient can overflow during gmin stepping
* and void the operating point. A 1 TOhm shunt on every node keeps the
* matrix regular and moves no figure by more than a few microvolts.
.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
tran 50n 150u 0 50n uic
wrdata startup.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
