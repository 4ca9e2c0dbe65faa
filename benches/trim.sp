pheref trim: output at every trim code
* ----------------------------------------------------------------------
* trim.sp    All 32 codes, one DC sweep of the code
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply
Vsup   supply 0 DC {vdd}
Rsup   supply vdd 10

* trim pins, bit k of the swept code at 0 or vdd
Vcode  code 0 DC 0
Bbit4  drive4 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
Bbit3  drive3 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
Bbit2  drive2 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
Bbit1  drive1 0 V = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
Bbit0  drive0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* Every code is its own op from a guess near the working point. A dc sweep
* of the code falls back to gmin stepping at the bit changes and lands on
* false solutions of the res_xhigh_po strings (ctat_top at -5 kV). An op
* that starts from the last code's solution can fail its source stepping
* and end on a transient op (vref at 3 V at ss, -40 C, 1.98 V), so the
* circuit is reset before every code and each op starts from the guess.
.include $ROOT/benches/guess.spice
.option rshunt=1e12 gminsteps=0 reltol=1e-6

.control
set num_threads=1
set appendwrite
save v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter) v(xdut.ctat_top)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
reset
alter vcode dc = $code
op
let trim_code = $code
wrdata trim.dat trim_code v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter)
+ v(xdut.unit_emitter) v(xdut.ctat_top)
destroy all
end
.endc
.end
