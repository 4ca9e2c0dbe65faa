pheref tc: output over temperature at mid-code
* ----------------------------------------------------------------------
* tc.sp    Temperature sweep, -40 to 125 C in 5 C steps, one op a point
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, mid-code 10000
Vsup   supply 0 DC {vdd}
Rsup   supply vdd 10
Vtrim4 drive4 0 DC {vdd}
Vtrim0 drive0 0 DC 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* Every op starts near the working point. A dc sweep of temp lands on
* false solutions of the res_xhigh_po strings (ctat_top at -5 kV), and
* gmin stepping drives them to overflow; source stepping does not. The
* 1 TOhm shunt on every node is still needed at ff and 1.62 V, where
* ctat_top otherwise reached -6 kV at 25 C.
.option rshunt=1e12
.nodeset v(vref)=0.50 v(xdut.ptat_top)=0.76 v(xdut.xcore.q2_emitter)=0.71
+ v(xdut.unit_emitter)=0.76 v(xdut.ctat_top)=0.76 v(xdut.ptat_gate)={vdd-1.32}
+ v(xdut.ctat_gate)={vdd-1.38} v(xdut.rout_b4)=0.04 v(xdut.rout_b3)=0.02
+ v(xdut.rout_b2)=0.01 v(xdut.rout_b1)=0.005 v(xdut.rout_b0)=0.003

.control
set num_threads=1
set appendwrite
option gminsteps=0
option reltol=1e-6
save v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
foreach temp_c -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
option temp=$temp_c
op
let tc_temp = $temp_c
wrdata tc.dat tc_temp v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
destroy all
end
.endc
.end
