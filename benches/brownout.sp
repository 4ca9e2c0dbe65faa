pheref brownout: supply dips to 1.4 V and to 0.9 V after power-up
* ----------------------------------------------------------------------
* brownout.sp    Output through two supply dips and their returns
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* The supply level after each dip, the corner's vdd unless a row sets it
.param vret={vdd}

* supply and trim pins, mid-code 10000
* A 10 us power-up to vdd and 50 us settled there. The first dip falls to
* 1.4 V in 1 us at 60 us, holds 50 us and returns to vret in 10 us, by
* 121 us. The second falls to 0.9 V at 181 us and is back at vret by
* 242 us. Each return is followed by 60 us at vret, enough for 50 us of
* settling and the 10 us final window of the post.
Vsup   supply 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 1.4 111u 1.4 121u {vret}
+                   181u {vret} 182u 0.9 232u 0.9 242u {vret} 302u {vret})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 1.4 111u 1.4 121u {vret}
+                   181u {vret} 182u 0.9 232u 0.9 242u {vret} 302u {vret})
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
tran 50n 302u 0 50n uic
wrdata brownout.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
