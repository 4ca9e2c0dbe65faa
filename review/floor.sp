pheref floor: slow supply fall after the power-up, mid-code
* ----------------------------------------------------------------------
* floor.sp    Supply below which the loops lose regulation
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* A 10 us power-up to {vdd}, settled until 50 us, then a fall of 1 mV/us
* to 1.0 V at 850 us, slow against every loop. The trim driver sits on the
* same supply.
Vsup   supply 0 PWL(0 0 10u {vdd} 50u {vdd} 850u 1.0)
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd} 50u {vdd} 850u 1.0)
Vtrim0 drive0 0 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* The lockout's outputs are held released, so the fall reaches the loops'
* own floor and not the lockout's threshold.
Vhold  xdut.rst 0 0
Vholdb xdut.rstb vdd 0

.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate) v(xdut.xa1.drive) v(xdut.xa2.drive)
tran 100n 850u 0 100n uic
let a1_drive = v(xdut.xa1.drive)
let a2_drive = v(xdut.xa2.drive)
wrdata floor.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
+ a1_drive a2_drive
.endc
.end
