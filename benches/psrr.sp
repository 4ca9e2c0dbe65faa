pheref psrr: supply rejection at mid-code
* ----------------------------------------------------------------------
* psrr.sp    AC from vdd to vref, 10 Hz to 10 MHz, 40 points a decade
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, mid-code 10000, with the 10 us power-up ramp
Vsup   supply 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 DC {vdd} PWL(0 0 10u {vdd})
Vtrim0 drive0 0 DC 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* The op starts from the state that the circuit powers up into, the last
* point of a uic transient from 0 V. Gmin stepping, source stepping and
* the transient op are off, so an op that does not converge from there
* fails the run. All three have ended on false states, such as ctat_top
* at -5 kV on the res_xhigh_po strings, or vref at 26 mV with 0.3 uA in
* the core at ss_cold.
* The 1 TOhm shunt on every node keeps the matrix regular and moves no
* figure by more than a few microvolts. The ac analysis repeats the op
* after a reset, so both branch currents are written after each op to
* show that the ac ran at the op that was checked.
.option rshunt=1e12 gminsteps=0 srcsteps=0

* Guess of the ops, every named node as in the trimmed bench. It is 0 V
* during the power-up, since a .nodeset also sets the start of a uic
* transient, and is then set from the last point of the power-up.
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
.nodeset v(vref)={guess_vref} v(xdut.ptat_top)={guess_ptat_top}
+ v(xdut.xcore.q2_emitter)={guess_xcore_q2_emitter}
+ v(xdut.unit_emitter)={guess_unit_emitter} v(xdut.ctat_top)={guess_ctat_top}
+ v(xdut.ptat_gate)={guess_ptat_gate} v(xdut.ctat_gate)={guess_ctat_gate}
+ v(xdut.rout_b4)={guess_rout_b4} v(xdut.rout_b3)={guess_rout_b3}
+ v(xdut.rout_b2)={guess_rout_b2} v(xdut.rout_b1)={guess_rout_b1}
+ v(xdut.rout_b0)={guess_rout_b0} v(xdut.xcore.rfix_half)={guess_xcore_rfix_half}
+ v(xdut.a1_tail)={guess_a1_tail} v(xdut.a1_drain_p)={guess_a1_drain_p}
+ v(xdut.a1_drain_n)={guess_a1_drain_n} v(xdut.xa1.comp)={guess_xa1_comp}
+ v(xdut.xa1.drive)={guess_xa1_drive} v(xdut.xa1.nd_source)={guess_xa1_nd_source}
+ v(xdut.a2_tail)={guess_a2_tail} v(xdut.a2_drain_p)={guess_a2_drain_p}
+ v(xdut.a2_drain_n)={guess_a2_drain_n} v(xdut.xa2.comp)={guess_xa2_comp}
+ v(xdut.xa2.drive)={guess_xa2_drive} v(xdut.xa2.nd_source)={guess_xa2_nd_source}
+ v(xdut.pbias)={guess_pbias} v(xdut.nbias)={guess_nbias}
+ v(xdut.start_sense)={guess_start_sense} v(xdut.xstart.pull)={guess_xstart_pull}
+ v(xdut.xstart.pullb)={guess_xstart_pullb} v(xdut.xstart.refb)={guess_xstart_refb}
+ v(xdut.xstart.injg)={guess_xstart_injg}
+ v(xdut.rst)={guess_rst} v(xdut.rstb)={guess_rstb}
+ v(xdut.xuvlo.base)={guess_xuvlo_base} v(xdut.xuvlo.tap)={guess_xuvlo_tap}
+ v(xdut.xuvlo.mid)={guess_xuvlo_mid} v(xdut.xuvlo.c1)={guess_xuvlo_c1}
+ v(xdut.xuvlo.c2)={guess_xuvlo_c2} v(xdut.xuvlo.e)={guess_xuvlo_e}
+ v(xdut.xuvlo.e2)={guess_xuvlo_e2} v(xdut.xuvlo.n1)={guess_xuvlo_n1}
+ v(xdut.xuvlo.f)={guess_xuvlo_f} v(xdut.xuvlo.s)={guess_xuvlo_s}
+ v(xdut.xuvlo.x)={guess_xuvlo_x} v(xdut.xuvlo.p4)={guess_xuvlo_p4}
+ v(xdut.xstart.injs)={guess_xstart_injs}

.control
set num_threads=1
optran 1 0 0 0 1n 0
save v(vdd) v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate) v(xdut.rout_b4) v(xdut.rout_b3)
+ v(xdut.rout_b2) v(xdut.rout_b1) v(xdut.rout_b0) v(xdut.xcore.rfix_half)
+ v(xdut.a1_tail) v(xdut.a1_drain_p) v(xdut.a1_drain_n) v(xdut.xa1.comp)
+ v(xdut.xa1.drive) v(xdut.xa1.nd_source) v(xdut.a2_tail) v(xdut.a2_drain_p)
+ v(xdut.a2_drain_n) v(xdut.xa2.comp) v(xdut.xa2.drive) v(xdut.xa2.nd_source)
+ v(xdut.pbias) v(xdut.nbias) v(xdut.start_sense) v(xdut.xstart.pull)
+ v(xdut.xstart.pullb) v(xdut.xstart.refb) v(xdut.xstart.injg)
+ v(xdut.rst) v(xdut.rstb) v(xdut.xuvlo.base) v(xdut.xuvlo.tap) v(xdut.xuvlo.mid)
+ v(xdut.xuvlo.c1) v(xdut.xuvlo.c2) v(xdut.xuvlo.e) v(xdut.xuvlo.e2) v(xdut.xuvlo.n1)
+ v(xdut.xuvlo.f) v(xdut.xuvlo.s) v(xdut.xuvlo.x) v(xdut.xuvlo.p4)
+ v(xdut.xstart.injs)

* power-up, then its last point as the guess
tran 200n 80u 0 200n uic
let last = length(v(vref)) - 1
let guess_vref             = v(vref)[last]
let guess_ptat_top         = v(xdut.ptat_top)[last]
let guess_xcore_q2_emitter = v(xdut.xcore.q2_emitter)[last]
let guess_unit_emitter     = v(xdut.unit_emitter)[last]
let guess_ctat_top         = v(xdut.ctat_top)[last]
let guess_ptat_gate        = v(xdut.ptat_gate)[last]
let guess_ctat_gate        = v(xdut.ctat_gate)[last]
let guess_rout_b4          = v(xdut.rout_b4)[last]
let guess_rout_b3          = v(xdut.rout_b3)[last]
let guess_rout_b2          = v(xdut.rout_b2)[last]
let guess_rout_b1          = v(xdut.rout_b1)[last]
let guess_rout_b0          = v(xdut.rout_b0)[last]
let guess_xcore_rfix_half  = v(xdut.xcore.rfix_half)[last]
let guess_a1_tail          = v(xdut.a1_tail)[last]
let guess_a1_drain_p       = v(xdut.a1_drain_p)[last]
let guess_a1_drain_n       = v(xdut.a1_drain_n)[last]
let guess_xa1_comp         = v(xdut.xa1.comp)[last]
let guess_xa1_drive        = v(xdut.xa1.drive)[last]
let guess_xa1_nd_source    = v(xdut.xa1.nd_source)[last]
let guess_a2_tail          = v(xdut.a2_tail)[last]
let guess_a2_drain_p       = v(xdut.a2_drain_p)[last]
let guess_a2_drain_n       = v(xdut.a2_drain_n)[last]
let guess_xa2_comp         = v(xdut.xa2.comp)[last]
let guess_xa2_drive        = v(xdut.xa2.drive)[last]
let guess_xa2_nd_source    = v(xdut.xa2.nd_source)[last]
let guess_pbias            = v(xdut.pbias)[last]
let guess_nbias            = v(xdut.nbias)[last]
let guess_start_sense      = v(xdut.start_sense)[last]
let guess_xstart_pull      = v(xdut.xstart.pull)[last]
let guess_xstart_pullb     = v(xdut.xstart.pullb)[last]
let guess_xstart_refb      = v(xdut.xstart.refb)[last]
let guess_xstart_injg      = v(xdut.xstart.injg)[last]
let guess_rst              = v(xdut.rst)[last]
let guess_rstb             = v(xdut.rstb)[last]
let guess_xuvlo_base       = v(xdut.xuvlo.base)[last]
let guess_xuvlo_tap        = v(xdut.xuvlo.tap)[last]
let guess_xuvlo_mid        = v(xdut.xuvlo.mid)[last]
let guess_xuvlo_c1         = v(xdut.xuvlo.c1)[last]
let guess_xuvlo_c2         = v(xdut.xuvlo.c2)[last]
let guess_xuvlo_e          = v(xdut.xuvlo.e)[last]
let guess_xuvlo_e2         = v(xdut.xuvlo.e2)[last]
let guess_xuvlo_n1         = v(xdut.xuvlo.n1)[last]
let guess_xuvlo_f          = v(xdut.xuvlo.f)[last]
let guess_xuvlo_s          = v(xdut.xuvlo.s)[last]
let guess_xuvlo_x          = v(xdut.xuvlo.x)[last]
let guess_xuvlo_p4         = v(xdut.xuvlo.p4)[last]
let guess_xstart_injs      = v(xdut.xstart.injs)[last]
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
