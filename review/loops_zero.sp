pheref loops_zero: loop gain of A1 and A2 from the zero-current state
* ----------------------------------------------------------------------
* loops_zero.sp    Return ratio at ptat_gate and ctat_gate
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
xa1 vdd 0 a1_tail a1_drain_p a1_drain_n ptat_drive ptat_gate pbias rst
+   pheref_ptat_amp
xa2 vdd 0 a2_tail a2_drain_p a2_drain_n ctat_drive ptat_gate pbias rst
+   pheref_ctat_amp
xmirror vdd 0 ptat_gate ctat_gate unit_emitter ptat_top ctat_top vref nbias pbias rstb
+       pheref_mirror
xstart vdd 0 nbias ptat_gate start_sense rstb pheref_start
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 rout_b4 rout_b3 rout_b2 rout_b1 rout_b0
+     pheref_trim
xuvlo vdd 0 rst rstb pheref_uvlo
Cload vref 0 2p

* probes
Vinj1 ptat_drive ptat_gate DC 0 AC 0
Iinj1 0 ptat_drive DC 0 AC 0
Vinj2 ctat_drive ctat_gate DC 0 AC 0
Iinj2 0 ctat_drive DC 0 AC 0

* Zero-current state forced: both mirror gates held at the supply through
* 1 Ohm, so no current flows in the core. The nodeset starts the op there.
Vhold  hold 0 DC {vdd}
Rhold1 hold ptat_gate 1
Rhold2 hold ctat_gate 1
.nodeset v(ptat_gate)={vdd} v(ctat_gate)={vdd} v(vref)=0 v(ptat_top)=0
+ v(xcore.q2_emitter)=0 v(unit_emitter)=0 v(ctat_top)=0

* The res_xhigh_po voltage coefficient can overflow during gmin stepping
* and void the operating point. A 1 TOhm shunt on every node keeps the
* matrix regular and moves no figure by more than a few microvolts.
.option rshunt=1e12

.control
set num_threads=1
save v(vref) v(ptat_top) v(xcore.q2_emitter) v(unit_emitter) v(ctat_top) v(ptat_gate)
+ v(ctat_gate) v(ptat_drive) v(ctat_drive) i(vinj1) i(vinj2)
op
wrdata op.dat v(vref) v(ptat_top) v(xcore.q2_emitter) v(unit_emitter) v(ctat_top)
+ v(ptat_gate) v(ctat_gate)

alter vinj1 acmag=1
ac dec 20 10 100meg
wrdata a1_vinj.dat v(ptat_drive) i(vinj1)
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 20 10 100meg
wrdata a1_iinj.dat v(ptat_drive) i(vinj1)
alter iinj1 acmag=0

alter vinj2 acmag=1
ac dec 20 10 100meg
wrdata a2_vinj.dat v(ctat_drive) i(vinj2)
alter vinj2 acmag=0
alter iinj2 acmag=1
ac dec 20 10 100meg
wrdata a2_iinj.dat v(ctat_drive) i(vinj2)
.endc
.end
