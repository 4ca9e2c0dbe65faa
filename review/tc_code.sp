pheref tc_code: output over temperature at the corner's trim code
* ----------------------------------------------------------------------
* tc_code.sp    Temperature sweep at the corner's trim code
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply
Vsup   supply 0 DC {vdd}
Rsup   supply vdd 10

* trim pins, bit k of the corner's code at 0 or vdd
Vtrim4 drive4 0 DC {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrim3 drive3 0 DC {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vtrim2 drive2 0 DC {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vtrim1 drive1 0 DC {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vtrim0 drive0 0 DC {vdd * (code             - 2 * floor(code / 2))}
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* Every op starts near the working point. A dc sweep of temp lands on
* false solutions of the res_xhigh_po strings (ctat_top at -5 kV), and
* gmin stepping drives them to overflow; source stepping does not.
.include $ROOT/benches/guess.spice

* At ff and 1.62 V the nodeset alone still lands on a false solution at
* single points (-20 C at code 0, 25 C at code 16). The 1 TOhm shunt of
* the other benches removes them and moves vref by about 10 uV.
.option rshunt=1e12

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
