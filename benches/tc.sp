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
.include $ROOT/benches/guess.spice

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
