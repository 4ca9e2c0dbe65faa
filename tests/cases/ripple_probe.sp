ripple probe: dip search and sine alter of ripple.sp on a known circuit
* ----------------------------------------------------------------------
* ripple_probe.sp    Control code of benches/ripple.sp on an RLC band-pass
* ----------------------------------------------------------------------
* Run from this folder: ngspice -b ripple_probe.sp
* The band-pass passes most at 1/(2 pi sqrt(LC)) = 10^5.7 Hz, a point of
* the 40 a decade sweep, so the search must return that frequency. The
* dip search lines are those of ripple.sp, and test_benchpost.py checks
* that they still are. The supply powers up through Vrise, which is flat
* once rise_from is 1.8 V, and the sine is altered in after a reset, as
* there.
.param rise_from=0
Vsup   vdd rise DC 1.8 AC 1 SIN(1.8 0 1meg 5u)
Vrise  rise 0 DC 0 PWL(0 {rise_from-1.8} 10u 0)
R1     vdd vref 1k
L1     vref 0 1m
C1     vref 0 100.84p

.control
set num_threads=1
set numdgt=12
tran 200n 80u 0 200n uic
wrdata ripple_rise.dat v(vdd)
alterparam rise_from=1.8

reset
op
wrdata ripple_op.dat v(vdd)
reset
ac dec 40 10 10meg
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

let tmax = 1 / (100 * ripple_hz)
reset
alter @vsup[sin] = [ 1.8 0.1 $&ripple_hz 5u ]
tran $&tmax 17u 0 $&tmax
wrdata ripple_dip.dat v(vdd)

reset
alter @vsup[sin] = [ 1.8 0.1 10meg 5u ]
tran 1n 17u 0 1n
wrdata ripple_10meg.dat v(vdd)
.endc
.end
