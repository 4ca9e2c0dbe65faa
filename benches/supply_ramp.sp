pheref supply_ramp: power-up over a supply ramp of length tr at mid-code
* ----------------------------------------------------------------------
* supply_ramp.sp    Power-up over a slow supply ramp
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, mid-code 10000
* The ramp runs from 0 V to vdd over tr (set by the row) and is held 60 us,
* enough for 50 us of settling and the 10 us final window of the post.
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

* The res_xhigh_po voltage coefficient can overflow during gmin stepping
* and void the operating point. A 1 TOhm shunt on every node keeps the
* matrix regular and moves no figure by more than a few microvolts.
.option rshunt=1e12

* The step is at most a 4000th of the ramp, 75 ns at 300 us and 250 ns at
* 1 ms. At 1 ms, -40 C and tt, on the design before the lockout, this gave
* the overshoot of a 50 ns step to 0.02 mV in a fifth of the time. The times depend on tr, so the analysis
* is a dot card run from the control block.
.tran {tr / 4000} {tr + 60u} 0 {tr / 4000} uic

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
run
wrdata supply_ramp.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
