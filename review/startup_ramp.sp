pheref startup_ramp: supply ramp of length tr at mid-code
* ----------------------------------------------------------------------
* startup_ramp.sp    Power-up from zero over a ramp of length tr
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, a ramp of length tr (set by --at tr=...), mid-code
Vsup   supply 0 PWL(0 0 {tr} {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 {tr} {vdd})
Vtrim0 drive0 0 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

.option rshunt=1e12

* The run holds 150 us after the ramp and steps at most a 4000th of it,
* up to 1 us. The print step stays at 100 ns or less, since ngspice takes
* a hundredth of it as its first step and the post expects the first point
* within 10 ns of the start.
.tran {min(tr/4000, 100n)} {tr+150u} 0 {min(tr/4000, 1u)} uic

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
run
wrdata supply_ramp.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
