pheref loop_limits: working and saturation currents, drive slew
* ----------------------------------------------------------------------
* loop_limits.sp    Currents and slew behind the supply-history design
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* supply and trim pins, 10 us ramp, mid-code 10000
Vsup   supply 0 PWL(0 0 10u {vdd})
Rsup   supply vdd 10
Vtrim4 drive4 0 PWL(0 0 10u {vdd})
Vtrim0 drive0 0 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* Replicas of the output transconductors with the drive at the supply,
* their drains at 0.5 V, and of the bias line with ptat_gate at 0 V. They
* give the currents that a railed loop reaches.
Vgate  gate_high 0 {vdd}
Vdrain1 drain1 0 0.5
Vdrain2 drain2 0 0.5
XND1 drain1 gate_high nd1_source 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XRS1 0 nd1_source 0 sky130_fd_pr__res_xhigh_po_0p35 L=7
XND2 drain2 gate_high nd2_source 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XRS2 0 nd2_source 0 sky130_fd_pr__res_xhigh_po_0p35 L=5.25
Vpg    pg_low 0 0
XPBA   nb_rail pg_low supply_copy supply_copy sky130_fd_pr__pfet_01v8 L=6 W=12 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0
XNB    nb_rail nb_rail 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073 sa=0 sb=0 sd=0
Vcopy  supply_copy 0 {vdd}

* Miller capacitors of A1 (two units) and A2 (four), for the slew
Vcap   cap_top 0 DC 0 AC 1
XCC1   cap_top 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

.option rshunt=1e12

.control
set num_threads=1
save v(vref) @m.xdut.xa1.xmsl.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xa2.xmsl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xa1.xmnd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xa2.xmnd.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmirror.xmpba.msky130_fd_pr__pfet_01v8[id]
+ i(vdrain1) i(vdrain2) i(vcopy) i(vcap)
tran 100n 80u 0 100n uic
let last = length(v(vref)) - 1
let vref_end = v(vref)[last]
let msl_a1 = abs(@m.xdut.xa1.xmsl.msky130_fd_pr__pfet_01v8[id][last])
let msl_a2 = abs(@m.xdut.xa2.xmsl.msky130_fd_pr__pfet_01v8[id][last])
let mnd_a1 = abs(@m.xdut.xa1.xmnd.msky130_fd_pr__nfet_01v8_lvt[id][last])
let mnd_a2 = abs(@m.xdut.xa2.xmnd.msky130_fd_pr__nfet_01v8_lvt[id][last])
let mpba   = abs(@m.xdut.xmirror.xmpba.msky130_fd_pr__pfet_01v8[id][last])
let railed_a1 = abs(i(vdrain1)[last])
let railed_a2 = abs(i(vdrain2)[last])
let bias_railed = abs(i(vcopy)[last])
let vref_mv = vref_end * 1e3
let msl_a1_ua = msl_a1 * 1e6
let msl_a2_ua = msl_a2 * 1e6
let mnd_a1_ua = mnd_a1 * 1e6
let mnd_a2_ua = mnd_a2 * 1e6
let mpba_ua = mpba * 1e6
let mnd_a1_railed_ua = railed_a1 * 1e6
let mnd_a2_railed_ua = railed_a2 * 1e6
let mpba_railed_ua = bias_railed * 1e6
print vref_mv msl_a1_ua msl_a2_ua mnd_a1_ua mnd_a2_ua mpba_ua
print mnd_a1_railed_ua mnd_a2_railed_ua mpba_railed_ua

* slew of each drive node, the second-stage load current into its
* Miller capacitor
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vcap)))/(2*pi*1e6)
let cc_a1_pf = 2 * c_unit * 1e12
let cc_a2_pf = 4 * c_unit * 1e12
let slew_a1_v_per_us = tran1.msl_a1 / (2 * c_unit) * 1e-6
let slew_a2_v_per_us = tran1.msl_a2 / (4 * c_unit) * 1e-6
print cc_a1_pf cc_a2_pf slew_a1_v_per_us slew_a2_v_per_us
.endc
.end
