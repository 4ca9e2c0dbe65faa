pheref ripple: shift of vref under supply ripple at the rejection dip and 10 MHz
* ----------------------------------------------------------------------
* ripple.sp    AC from vdd to find the dip, then 100 mV sine ripple on 1.8 V
* ----------------------------------------------------------------------
.include $ROOT/spice/pheref.spice

* The supply is 1.8 V at every corner, not {vdd}, so that the ripple of
* 100 mV amplitude keeps it inside 1.62 to 1.98 V. The sine is altered in
* after the reset before each transient; its delay is the settled time
* before the ripple starts. The trim driver sits at 1.8 V too.
Vsup   supply 0 DC 1.8 AC 1 SIN(1.8 0 1meg 5u)
Rsup   supply vdd 10
Vtrim4 drive4 0 DC 1.8
Vtrim0 drive0 0 DC 0
Rtrim4 drive4 trim4 1k
Rtrim3 drive0 trim3 1k
Rtrim2 drive0 trim2 1k
Rtrim1 drive0 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* As in psrr.sp: the op starts near the working point and steps the
* sources, not gmin; the circuit is reset before every analysis, and the
* branch currents after the op and the ac show that the ac ran at the op
* that was checked. Each transient starts from its own op; the post
* compares its first point with the op that was checked. The guess sets
* the gates from the corner's {vdd}, up to 0.18 V off at 1.8 V.
.option rshunt=1e12 gminsteps=0
.include $ROOT/benches/guess.spice

.control
set num_threads=1
set numdgt=12
save v(vref) v(vdd) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
op
wrdata op.dat v(vref) v(xdut.ptat_top) v(xdut.xcore.q2_emitter) v(xdut.unit_emitter)
+ v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
print @m.xdut.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] > branches.txt

* supply rejection, 40 points a decade, and its lowest point
reset
ac dec 40 10 10meg
print @m.xdut.xmirror.xmp2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmirror.xmp3a.msky130_fd_pr__pfet_01v8[id] >> branches.txt
wrdata ripple_ac.dat v(vref) v(vdd)
let gain = mag(v(vref)) / mag(v(vdd))
let gain_max = vecmax(gain)
let k = 0
let k_dip = 0
while k < length(gain)
  if gain[k] = gain_max
    let k_dip = k
  end
  let k = k + 1
end
let ripple_hz = real(frequency[k_dip])
print ripple_hz > ripple_freq.txt

* 5 us settled, then 12 us of ripple, 100 points a period
let tmax = 1 / (100 * ripple_hz)
reset
alter @vsup[sin] = [ 1.8 0.1 $&ripple_hz 5u ]
tran $&tmax 17u 0 $&tmax
wrdata ripple_dip.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)

reset
alter @vsup[sin] = [ 1.8 0.1 10meg 5u ]
tran 1n 17u 0 1n
wrdata ripple_10meg.dat v(vref) v(vdd) v(xdut.ptat_top) v(xdut.unit_emitter)
+ v(xdut.xcore.q2_emitter) v(xdut.ctat_top) v(xdut.ptat_gate) v(xdut.ctat_gate)
.endc
.end
