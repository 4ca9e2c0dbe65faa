pheref psrr: supply rejection at mid-code
* ----------------------------------------------------------------------
* psrr.sp    AC from vdd to vref, 10 Hz to 10 MHz, 40 points a decade
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, mid-code 10000
Vsup   supply 0 DC {vdd} AC 1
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

* The op starts near the working point and steps the sources, not gmin.
* Gmin stepping lands on false solutions of the res_xhigh_po strings
* (ctat_top at -5 kV, vref at 1.5 V). The 1 TOhm shunt on every node keeps
* the matrix regular and moves no figure by more than a few microvolts.
* A second op in the same run fails its source stepping and ends on a
* transient op far from the first, so the circuit is reset before the ac
* analysis, and both branch currents are written after each op to show
* that the ac ran at the op that was checked.
.option rshunt=1e12 gminsteps=0
.include $ROOT/benches/guess.spice

.control
set num_threads=1
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
op
wrdata op.dat v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
print @m.xdut.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] > branches.txt

reset
ac dec 40 10 10meg
print @m.xdut.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt
wrdata psrr.dat v(vref) v(vdd)
.endc
.end
