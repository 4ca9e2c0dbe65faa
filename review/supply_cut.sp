pheref supply_cut: supply cut to 0 V for 50 us after power-up
* ----------------------------------------------------------------------
* supply_cut.sp    Output through a 50 us supply cut
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, mid-code 10000
* A 10 us power-up to vdd and 50 us settled there. The supply falls to 0 V
* in 1 us at 60 us, stays there 50 us and is back at vdd by 121 us, then
* holds 60 us for 50 us of settling and the 10 us final window of the post.
Vsup   supply 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 0 111u 0 121u {vdd} 181u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 0 111u 0 121u {vdd} 181u {vdd})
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

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter) v(xdut.xcore.q2_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
tran 50n 181u 0 50n uic
wrdata supply_cut.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
