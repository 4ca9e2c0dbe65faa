pheref loops: loop gain of A1 and A2 by Tian's method
* ----------------------------------------------------------------------
* loops.sp    Return ratio at ptat_gate and ctat_gate
* ----------------------------------------------------------------------
* The leaves are wired as in the top level, except that each amplifier
* output reaches its net through a probe (Vinj in series, Iinj into the
* driver side). The probes carry no DC, so the operating point and every
* path, including the tails on ptat_gate, are kept.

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

xcore 0 unit_emitter ptat_top ctat_top vref rout_b4 rout_b3 rout_b2 rout_b1 rout_b0
+     a1_tail a1_drain_p a1_drain_n a2_tail a2_drain_p a2_drain_n pheref_core
xa1 vdd 0 a1_tail a1_drain_p a1_drain_n ptat_drive ptat_gate pbias
+   pheref_ptat_amp
xa2 vdd 0 a2_tail a2_drain_p a2_drain_n ctat_drive ptat_gate pbias
+   pheref_ctat_amp
xmirror vdd 0 ptat_gate ctat_gate unit_emitter ptat_top ctat_top vref nbias pbias
+       pheref_mirror
xstart vdd 0 nbias ptat_gate start_sense pheref_start
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 rout_b4 rout_b3 rout_b2 rout_b1 rout_b0
+     pheref_trim
Cload vref 0 2p

* probes
Vinj1 ptat_drive ptat_gate DC 0 AC 0
Iinj1 0 ptat_drive DC 0 AC 0
Vinj2 ctat_drive ctat_gate DC 0 AC 0
Iinj2 0 ctat_drive DC 0 AC 0

* The op starts near the working point and steps the sources, not gmin.
* Gmin stepping lands on false solutions of the res_xhigh_po strings
* (ctat_top at -5 kV, vref at 1.5 V). The 1 TOhm shunt on every node keeps
* the matrix regular and moves no figure by more than a few microvolts.
* A second op in the same run fails its source stepping and ends on a
* transient op far from the first, so the circuit is reset before the ac
* analysis, and both branch currents are written after each op to show
* that the ac ran at the op that was checked.
.option rshunt=1e12 gminsteps=0
.nodeset v(vref)=0.50 v(ptat_top)=0.76 v(xcore.q2_emitter)=0.71
+ v(unit_emitter)=0.76 v(ctat_top)=0.76 v(ptat_gate)={vdd-1.32}
+ v(ctat_gate)={vdd-1.38} v(rout_b4)=0.04 v(rout_b3)=0.02
+ v(rout_b2)=0.01 v(rout_b1)=0.005 v(rout_b0)=0.003
+ v(xa1.drive)=0.63 v(xa2.drive)=0.60

.control
set num_threads=1
save v(vref) v(ptat_top) v(xcore.q2_emitter) v(unit_emitter) v(ctat_top) v(ptat_gate)
+ v(ctat_gate) v(ptat_drive) v(ctat_drive) i(vinj1) i(vinj2)
op
wrdata op.dat v(vref) v(ptat_top) v(xcore.q2_emitter) v(unit_emitter) v(ctat_top)
+ v(ptat_gate) v(ctat_gate)
print @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] > branches.txt

reset
alter vinj1 acmag=1
ac dec 20 10 100meg
wrdata a1_vinj.dat v(ptat_drive) i(vinj1)
print @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt

reset
alter iinj1 acmag=1
ac dec 20 10 100meg
wrdata a1_iinj.dat v(ptat_drive) i(vinj1)
print @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt

reset
alter vinj2 acmag=1
ac dec 20 10 100meg
wrdata a2_vinj.dat v(ctat_drive) i(vinj2)
print @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt

reset
alter iinj2 acmag=1
ac dec 20 10 100meg
wrdata a2_iinj.dat v(ctat_drive) i(vinj2)
print @m.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt
.endc
.end
