powerup probe: power-up, carried guess and op of the deck benches
* ----------------------------------------------------------------------
* powerup_probe.sp    Start of the deck benches on an RC divider
* ----------------------------------------------------------------------
* Run from this folder: ngspice -b powerup_probe.sp
* Vsup is written as in psrr.sp, a DC value for the op and a PWL ramp for
* the uic transient. The guess starts at 0 V, is set from the last point
* of the power-up, and Vcheck shows its value after the reset.
Vsup   supply 0 DC 1.8 AC 1 PWL(0 0 10u 1.8)
R1     supply mid 1k
R2     mid 0 3k
C1     mid 0 1n
Vcheck check 0 DC {guess_mid}
.option gminsteps=0 srcsteps=0
.param guess_mid=0
.nodeset v(mid)={guess_mid}

.control
set num_threads=1
optran 1 0 0 0 1n 0
save v(supply) v(mid) v(check)
tran 200n 30u 0 200n uic
wrdata powerup_tran.dat v(supply) v(mid) v(check)
let last = length(v(mid)) - 1
let guess_mid = v(mid)[last]
alterparam guess_mid = $&guess_mid

reset
op
wrdata powerup_op.dat v(supply) v(mid) v(check)
.endc
.end
