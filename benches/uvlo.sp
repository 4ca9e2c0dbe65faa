pheref uvlo: thresholds, static current and assert delay of pheref_uvlo
* ----------------------------------------------------------------------
* uvlo.sp    Slow supply ramps and a fast fall on pheref_uvlo
* ----------------------------------------------------------------------

* supply waveform
* A 2 ms rise from 0 V to {vdd}, 200 us held there, a 2 ms fall to 0.8 V,
* a 10 us return to {vdd} and 20 us there, then a 1 us fall to 0.9 V held
* for 9 us. The top of the slow ramps is the corner's supply, and the
* corners of review/uvlo.toml set it to 1.98 V. The slow ramps move at
* most 1 mV/us, far slower than any node inside.
Vsup supply 0 PWL(0 0 2m {vdd} 2.2m {vdd} 4.2m 0.8 4.21m {vdd} 4.23m {vdd}
+ 4.231m 0.9 4.24m 0.9)
Rsup supply vdd 10

Xdut vdd 0 rst rstb pheref_uvlo

* reset switches of the IP
Crst  rst  0 0.2p
Crstb rstb 0 0.2p

* The res_xhigh_po strings can jump to a false state in mid-transient. The
* 1 TOhm shunt on every node keeps them off it.
.option rshunt=1e12

* The transient starts from 0 V with uic. Its 1 us step limit is 1 mV of
* supply on the slow ramps.
.control
set num_threads=1
save v(vdd) v(rst) v(rstb) i(Vsup)
tran 1n 4.24m 0 1u uic
wrdata uvlo.dat v(vdd) v(rst) v(rstb) i(Vsup)
.endc
.end
