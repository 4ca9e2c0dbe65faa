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
.nodeset v(vref)=0.50 v(ptat_top)=0.70 v(xcore.q2_emitter)=0.643 v(unit_emitter)=0.70
+ v(ctat_top)=0.70 v(ptat_gate)={vdd-1.20} v(ctat_gate)={vdd-1.23} v(rout_b4)=0.046
+ v(rout_b3)=0.0001 v(rout_b2)=0.0001 v(rout_b1)=0.0001 v(rout_b0)=0.0001
+ v(xcore.rfix_half)=0.0486 v(a1_tail)=1.09 v(a1_drain_p)=0.44 v(a1_drain_n)=0.42
+ v(xa1.comp)=0.42 v(xa1.drive)=0.62 v(xa1.nd_source)=0.102 v(a2_tail)=1.05
+ v(a2_drain_p)=0.43 v(a2_drain_n)=0.42 v(xa2.comp)=0.42 v(xa2.drive)=0.64
+ v(xa2.nd_source)=0.101 v(pbias)={vdd-1.20} v(nbias)=0.655 v(start_sense)=0.035
+ v(xstart.pull)={vdd-0.22} v(xstart.pullb)={vdd} v(xstart.refb)={vdd}
+ v(xstart.injg)=0.009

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
