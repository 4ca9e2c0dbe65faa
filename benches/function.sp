pheref function: supply ramp, then steady state at mid-code
* ----------------------------------------------------------------------
* function.sp    Output and supply current after power-up
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* Leaf cells that signoff provides are dropped from these includes, so
* the deck also runs around the drawn core alone.
.include $ROOT/build/netlist/pheref_ptat_amp.spice
.include $ROOT/build/netlist/pheref_ctat_amp.spice
.include $ROOT/build/netlist/pheref_mirror.spice
.include $ROOT/build/netlist/pheref_start.spice
.include $ROOT/build/netlist/pheref_trim.spice
.include $ROOT/build/netlist/pheref_uvlo.spice

* supply and trim pins, 10 us ramp, mid-code 10000
Vsup   supply 0 PWL(0 0 10u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd})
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

* The transient starts from 0 V with uic, as a power-up does. An op at the
* 0 V start of the ramp is singular, and with the lockout's resistor
* strings it landed on a state with both gate nets at 0.55 V that the ramp
* then carried into a false steady state.
.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate) i(vsup)
tran 100n 200u 0 100n uic
wrdata function.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate) i(vsup)
.endc
.end
