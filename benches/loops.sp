pheref loops: loop gain of A1 and A2 by Tian's method
* ----------------------------------------------------------------------
* loops.sp    Return ratio at ptat_gate and ctat_gate
* ----------------------------------------------------------------------
* The leaves are wired as in the top level, except that each amplifier
* output reaches its net through a probe (Vinj in series, Iinj into the
* driver side). The probes carry no DC, so the operating point and every
* path, including the tails on ptat_gate, are kept.

* supply and trim pins, mid-code 10000, with the 10 us power-up ramp
Vsup   supply 0 DC {vdd} PWL(0 0 10u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 DC {vdd} PWL(0 0 10u {vdd})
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

* As in psrr.sp: the op starts from the last point of the power-up, with
* gmin stepping, source stepping and the transient op off, and every ac
* analysis repeats it after a reset. The branch currents written after
* each op show that every ac ran at the op that was checked.
.option rshunt=1e12 gminsteps=0 srcsteps=0

* guess of the ops, as in psrr.sp on this deck's node names
.param guess_vref=0 guess_ptat_top=0 guess_xcore_q2_emitter=0 guess_unit_emitter=0
+ guess_ctat_top=0 guess_ptat_gate=0 guess_ctat_gate=0 guess_rout_b4=0 guess_rout_b3=0
+ guess_rout_b2=0 guess_rout_b1=0 guess_rout_b0=0 guess_xcore_rfix_half=0
+ guess_a1_tail=0 guess_a1_drain_p=0 guess_a1_drain_n=0 guess_xa1_comp=0
+ guess_xa1_drive=0 guess_xa1_nd_source=0 guess_a2_tail=0 guess_a2_drain_p=0
+ guess_a2_drain_n=0 guess_xa2_comp=0 guess_xa2_drive=0 guess_xa2_nd_source=0
+ guess_pbias=0 guess_nbias=0 guess_start_sense=0 guess_xstart_pull=0
+ guess_xstart_pullb=0 guess_xstart_refb=0 guess_xstart_injg=0
+ guess_rst=0 guess_rstb=0 guess_xuvlo_base=0 guess_xuvlo_tap=0 guess_xuvlo_mid=0
+ guess_xuvlo_c1=0 guess_xuvlo_c2=0 guess_xuvlo_e=0 guess_xuvlo_e2=0 guess_xuvlo_n1=0
+ guess_xuvlo_f=0 guess_xuvlo_s=0 guess_xuvlo_x=0 guess_xuvlo_p4=0
+ guess_xstart_injs=0
.nodeset v(vref)={guess_vref} v(ptat_top)={guess_ptat_top}
+ v(xcore.q2_emitter)={guess_xcore_q2_emitter} v(unit_emitter)={guess_unit_emitter}
+ v(ctat_top)={guess_ctat_top} v(ptat_gate)={guess_ptat_gate}
+ v(ctat_gate)={guess_ctat_gate} v(rout_b4)={guess_rout_b4} v(rout_b3)={guess_rout_b3}
+ v(rout_b2)={guess_rout_b2} v(rout_b1)={guess_rout_b1} v(rout_b0)={guess_rout_b0}
+ v(xcore.rfix_half)={guess_xcore_rfix_half} v(a1_tail)={guess_a1_tail}
+ v(a1_drain_p)={guess_a1_drain_p} v(a1_drain_n)={guess_a1_drain_n}
+ v(xa1.comp)={guess_xa1_comp} v(xa1.drive)={guess_xa1_drive}
+ v(xa1.nd_source)={guess_xa1_nd_source} v(a2_tail)={guess_a2_tail}
+ v(a2_drain_p)={guess_a2_drain_p} v(a2_drain_n)={guess_a2_drain_n}
+ v(xa2.comp)={guess_xa2_comp} v(xa2.drive)={guess_xa2_drive}
+ v(xa2.nd_source)={guess_xa2_nd_source} v(pbias)={guess_pbias} v(nbias)={guess_nbias}
+ v(start_sense)={guess_start_sense} v(xstart.pull)={guess_xstart_pull}
+ v(xstart.pullb)={guess_xstart_pullb} v(xstart.refb)={guess_xstart_refb}
+ v(xstart.injg)={guess_xstart_injg}
+ v(rst)={guess_rst} v(rstb)={guess_rstb} v(xuvlo.base)={guess_xuvlo_base}
+ v(xuvlo.tap)={guess_xuvlo_tap} v(xuvlo.mid)={guess_xuvlo_mid}
+ v(xuvlo.c1)={guess_xuvlo_c1} v(xuvlo.c2)={guess_xuvlo_c2} v(xuvlo.e)={guess_xuvlo_e}
+ v(xuvlo.e2)={guess_xuvlo_e2} v(xuvlo.n1)={guess_xuvlo_n1} v(xuvlo.f)={guess_xuvlo_f}
+ v(xuvlo.s)={guess_xuvlo_s} v(xuvlo.x)={guess_xuvlo_x} v(xuvlo.p4)={guess_xuvlo_p4}
+ v(xstart.injs)={guess_xstart_injs}

.control
set num_threads=1
optran 1 0 0 0 1n 0
save v(ptat_drive) v(ctat_drive) v(vref) v(ptat_top) v(xcore.q2_emitter) v(unit_emitter)
+ v(ctat_top) v(ptat_gate) v(ctat_gate) v(rout_b4) v(rout_b3) v(rout_b2) v(rout_b1)
+ v(rout_b0) v(xcore.rfix_half) v(a1_tail) v(a1_drain_p) v(a1_drain_n) v(xa1.comp)
+ v(xa1.drive) v(xa1.nd_source) v(a2_tail) v(a2_drain_p) v(a2_drain_n) v(xa2.comp)
+ v(xa2.drive) v(xa2.nd_source) v(pbias) v(nbias) v(start_sense) v(xstart.pull)
+ v(xstart.pullb) v(xstart.refb) v(xstart.injg) i(vinj1) i(vinj2)
+ v(rst) v(rstb) v(xuvlo.base) v(xuvlo.tap) v(xuvlo.mid) v(xuvlo.c1) v(xuvlo.c2)
+ v(xuvlo.e) v(xuvlo.e2) v(xuvlo.n1) v(xuvlo.f) v(xuvlo.s) v(xuvlo.x) v(xuvlo.p4)
+ v(xstart.injs)

* power-up, then its last point as the guess
tran 200n 80u 0 200n uic
let last = length(v(vref)) - 1
let guess_vref             = v(vref)[last]
let guess_ptat_top         = v(ptat_top)[last]
let guess_xcore_q2_emitter = v(xcore.q2_emitter)[last]
let guess_unit_emitter     = v(unit_emitter)[last]
let guess_ctat_top         = v(ctat_top)[last]
let guess_ptat_gate        = v(ptat_gate)[last]
let guess_ctat_gate        = v(ctat_gate)[last]
let guess_rout_b4          = v(rout_b4)[last]
let guess_rout_b3          = v(rout_b3)[last]
let guess_rout_b2          = v(rout_b2)[last]
let guess_rout_b1          = v(rout_b1)[last]
let guess_rout_b0          = v(rout_b0)[last]
let guess_xcore_rfix_half  = v(xcore.rfix_half)[last]
let guess_a1_tail          = v(a1_tail)[last]
let guess_a1_drain_p       = v(a1_drain_p)[last]
let guess_a1_drain_n       = v(a1_drain_n)[last]
let guess_xa1_comp         = v(xa1.comp)[last]
let guess_xa1_drive        = v(xa1.drive)[last]
let guess_xa1_nd_source    = v(xa1.nd_source)[last]
let guess_a2_tail          = v(a2_tail)[last]
let guess_a2_drain_p       = v(a2_drain_p)[last]
let guess_a2_drain_n       = v(a2_drain_n)[last]
let guess_xa2_comp         = v(xa2.comp)[last]
let guess_xa2_drive        = v(xa2.drive)[last]
let guess_xa2_nd_source    = v(xa2.nd_source)[last]
let guess_pbias            = v(pbias)[last]
let guess_nbias            = v(nbias)[last]
let guess_start_sense      = v(start_sense)[last]
let guess_xstart_pull      = v(xstart.pull)[last]
let guess_xstart_pullb     = v(xstart.pullb)[last]
let guess_xstart_refb      = v(xstart.refb)[last]
let guess_xstart_injg      = v(xstart.injg)[last]
let guess_rst              = v(rst)[last]
let guess_rstb             = v(rstb)[last]
let guess_xuvlo_base       = v(xuvlo.base)[last]
let guess_xuvlo_tap        = v(xuvlo.tap)[last]
let guess_xuvlo_mid        = v(xuvlo.mid)[last]
let guess_xuvlo_c1         = v(xuvlo.c1)[last]
let guess_xuvlo_c2         = v(xuvlo.c2)[last]
let guess_xuvlo_e          = v(xuvlo.e)[last]
let guess_xuvlo_e2         = v(xuvlo.e2)[last]
let guess_xuvlo_n1         = v(xuvlo.n1)[last]
let guess_xuvlo_f          = v(xuvlo.f)[last]
let guess_xuvlo_s          = v(xuvlo.s)[last]
let guess_xuvlo_x          = v(xuvlo.x)[last]
let guess_xuvlo_p4         = v(xuvlo.p4)[last]
let guess_xstart_injs      = v(xstart.injs)[last]
alterparam guess_vref             = $&guess_vref
alterparam guess_ptat_top         = $&guess_ptat_top
alterparam guess_xcore_q2_emitter = $&guess_xcore_q2_emitter
alterparam guess_unit_emitter     = $&guess_unit_emitter
alterparam guess_ctat_top         = $&guess_ctat_top
alterparam guess_ptat_gate        = $&guess_ptat_gate
alterparam guess_ctat_gate        = $&guess_ctat_gate
alterparam guess_rout_b4          = $&guess_rout_b4
alterparam guess_rout_b3          = $&guess_rout_b3
alterparam guess_rout_b2          = $&guess_rout_b2
alterparam guess_rout_b1          = $&guess_rout_b1
alterparam guess_rout_b0          = $&guess_rout_b0
alterparam guess_xcore_rfix_half  = $&guess_xcore_rfix_half
alterparam guess_a1_tail          = $&guess_a1_tail
alterparam guess_a1_drain_p       = $&guess_a1_drain_p
alterparam guess_a1_drain_n       = $&guess_a1_drain_n
alterparam guess_xa1_comp         = $&guess_xa1_comp
alterparam guess_xa1_drive        = $&guess_xa1_drive
alterparam guess_xa1_nd_source    = $&guess_xa1_nd_source
alterparam guess_a2_tail          = $&guess_a2_tail
alterparam guess_a2_drain_p       = $&guess_a2_drain_p
alterparam guess_a2_drain_n       = $&guess_a2_drain_n
alterparam guess_xa2_comp         = $&guess_xa2_comp
alterparam guess_xa2_drive        = $&guess_xa2_drive
alterparam guess_xa2_nd_source    = $&guess_xa2_nd_source
alterparam guess_pbias            = $&guess_pbias
alterparam guess_nbias            = $&guess_nbias
alterparam guess_start_sense      = $&guess_start_sense
alterparam guess_xstart_pull      = $&guess_xstart_pull
alterparam guess_xstart_pullb     = $&guess_xstart_pullb
alterparam guess_xstart_refb      = $&guess_xstart_refb
alterparam guess_xstart_injg      = $&guess_xstart_injg
alterparam guess_rst              = $&guess_rst
alterparam guess_rstb             = $&guess_rstb
alterparam guess_xuvlo_base       = $&guess_xuvlo_base
alterparam guess_xuvlo_tap        = $&guess_xuvlo_tap
alterparam guess_xuvlo_mid        = $&guess_xuvlo_mid
alterparam guess_xuvlo_c1         = $&guess_xuvlo_c1
alterparam guess_xuvlo_c2         = $&guess_xuvlo_c2
alterparam guess_xuvlo_e          = $&guess_xuvlo_e
alterparam guess_xuvlo_e2         = $&guess_xuvlo_e2
alterparam guess_xuvlo_n1         = $&guess_xuvlo_n1
alterparam guess_xuvlo_f          = $&guess_xuvlo_f
alterparam guess_xuvlo_s          = $&guess_xuvlo_s
alterparam guess_xuvlo_x          = $&guess_xuvlo_x
alterparam guess_xuvlo_p4         = $&guess_xuvlo_p4
alterparam guess_xstart_injs      = $&guess_xstart_injs

reset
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
