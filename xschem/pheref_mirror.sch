v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_mirror: summing PMOS mirror, PTAT and CTAT copies, bias lines} 40 -180 0 0 0.5 0.5 {}
T {Every PMOS on ptat_gate and ctat_gate is one unit, pfet_01v8 of 12 x 6 um (72 um2), carrying 1 uA of PTAT or 1.3 uA of CTAT current.
Each ratio is a count of identical units, and each unit matches to about 0.3%. The unit has twice the W/L of an 8 x 8 um
device at about its area, which lowers the diode VSG and with it the supply floor by about 60 mV. MPP stays 8 x 8 um like the loads it biases.} 40 -130 0 0 0.3 0.3 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 840 0 1 {name=p2 lab=vss}
C {iopin.sym} 1020 430 1 0 {name=p3 lab=ptat_gate}
C {iopin.sym} 2220 430 1 0 {name=p4 lab=ctat_gate}
C {iopin.sym} 820 240 1 0 {name=p5 lab=unit_emitter}
C {iopin.sym} 1220 240 1 0 {name=p6 lab=ptat_top}
C {iopin.sym} 2020 240 1 0 {name=p7 lab=ctat_top}
C {iopin.sym} 1620 240 1 0 {name=p8 lab=vref}
C {iopin.sym} 600 440 0 0 {name=p9 lab=nbias}
C {iopin.sym} 80 420 0 1 {name=p10 lab=pbias}
C {iopin.sym} 3760 420 0 1 {name=p11 lab=rstb}
N 40 0 3680 0 {lab=vdd}
N 40 840 3680 840 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MPP L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 90 220 0 {lab=vdd}
N 220 120 300 120 {lab=vdd}
N 300 120 300 0 {lab=vdd}
N 180 120 160 120 {lab=pbias}
N 160 120 160 200 {lab=pbias}
N 160 200 220 200 {lab=pbias}
N 220 150 220 670 {lab=pbias}
N 80 420 220 420 {lab=pbias}
N 220 520 140 520 {lab=pbias}
C {capa.sym} 140 550 0 0 {name=CW_pbias value=20f m=1}
C {lab_pin.sym} 140 580 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 120 0 1 {name=MPBA L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 90 440 0 {lab=vdd}
N 440 120 360 120 {lab=vdd}
N 360 120 360 0 {lab=vdd}
N 480 120 500 120 {lab=ptat_gate}
N 500 120 500 380 {lab=ptat_gate}
N 440 150 440 670 {lab=nbias}
N 440 440 600 440 {lab=nbias}
N 440 520 560 520 {lab=nbias}
C {capa.sym} 560 550 0 0 {name=CW_nbias value=15f m=1}
C {lab_pin.sym} 560 580 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 700 0 1 {name=MNP L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 730 220 840 {lab=vss}
N 220 700 140 700 {lab=vss}
N 140 700 140 840 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MNB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 730 440 840 {lab=vss}
N 440 700 520 700 {lab=vss}
N 520 700 520 840 {lab=vss}
N 260 700 400 700 {lab=nbias}
N 330 700 330 620 {lab=nbias}
N 330 620 440 620 {lab=nbias}
T {MPBA, PTAT copy, 1 uA into the nbias diode
MNB, nbias diode, long L for the start-up sense copy
MNP, NMOS copy, 1 uA out of the pbias diode
MPP, pbias diode, the second-stage loads copy it,
never an amplifier output} 600 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=MP1A L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 120 0 1 {name=MP1B L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 90 720 0 {lab=vdd}
N 920 90 920 0 {lab=vdd}
N 720 120 920 120 {lab=vdd}
N 820 120 820 0 {lab=vdd}
N 720 150 720 200 {lab=unit_emitter}
N 920 150 920 200 {lab=unit_emitter}
N 720 200 920 200 {lab=unit_emitter}
N 820 200 820 240 {lab=unit_emitter}
N 680 120 660 120 {lab=ptat_gate}
N 660 120 660 380 {lab=ptat_gate}
N 960 120 980 120 {lab=ptat_gate}
N 980 120 980 380 {lab=ptat_gate}
T {MP1, Q1 branch,
2 units, 2.0 uA} 700 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=MP2A L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 120 0 1 {name=MP2B L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1120 90 1120 0 {lab=vdd}
N 1320 90 1320 0 {lab=vdd}
N 1120 120 1320 120 {lab=vdd}
N 1220 120 1220 0 {lab=vdd}
N 1120 150 1120 200 {lab=ptat_top}
N 1320 150 1320 200 {lab=ptat_top}
N 1120 200 1320 200 {lab=ptat_top}
N 1220 200 1220 240 {lab=ptat_top}
N 1080 120 1060 120 {lab=ptat_gate}
N 1060 120 1060 380 {lab=ptat_gate}
N 1360 120 1380 120 {lab=ptat_gate}
N 1380 120 1380 380 {lab=ptat_gate}
T {MP2, R1 branch,
2 units, 2.0 uA} 1100 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=MP4A L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 120 0 1 {name=MP5A L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 90 1520 0 {lab=vdd}
N 1720 90 1720 0 {lab=vdd}
N 1520 120 1720 120 {lab=vdd}
N 1620 120 1620 0 {lab=vdd}
N 1520 150 1520 200 {lab=vref}
N 1720 150 1720 200 {lab=vref}
N 1520 200 1720 200 {lab=vref}
N 1620 200 1620 240 {lab=vref}
N 1480 120 1460 120 {lab=ptat_gate}
N 1460 120 1460 380 {lab=ptat_gate}
N 1760 120 1780 120 {lab=ctat_gate}
N 1780 120 1780 380 {lab=ctat_gate}
T {MP4, N = 1/2 of MP1, 1.0 uA to ROUT
MP5, M = 1/4 of MP3, 1.3 uA to ROUT} 1480 560 0 0 0.25 0.25 {}
N 500 380 1460 380 {lab=ptat_gate}
N 1020 380 1020 430 {lab=ptat_gate}
N 1260 380 1260 410 {lab=ptat_gate}
C {capa.sym} 1260 440 0 0 {name=CW_ptat_gate value=40f m=1}
C {lab_pin.sym} 1260 470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MP3A L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 120 0 1 {name=MP3B L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1920 90 1920 0 {lab=vdd}
N 2120 90 2120 0 {lab=vdd}
N 1920 120 2120 120 {lab=vdd}
N 2020 120 2020 0 {lab=vdd}
N 1920 150 1920 200 {lab=ctat_top}
N 2120 150 2120 200 {lab=ctat_top}
N 1920 200 2120 200 {lab=ctat_top}
N 2020 200 2020 240 {lab=ctat_top}
N 1880 120 1860 120 {lab=ctat_gate}
N 1860 120 1860 380 {lab=ctat_gate}
N 2160 120 2180 120 {lab=ctat_gate}
N 2180 120 2180 380 {lab=ctat_gate}
C {sky130_fd_pr/pfet_01v8.sym} 2300 120 0 0 {name=MP3C L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 120 0 1 {name=MP3D L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 90 2320 0 {lab=vdd}
N 2520 90 2520 0 {lab=vdd}
N 2320 120 2520 120 {lab=vdd}
N 2420 120 2420 0 {lab=vdd}
N 2320 150 2320 200 {lab=ctat_top}
N 2520 150 2520 200 {lab=ctat_top}
N 2320 200 2520 200 {lab=ctat_top}
N 2420 200 2420 240 {lab=ctat_top}
C {lab_pin.sym} 2420 240 0 0 {name=l4 sig_type=std_logic lab=ctat_top}
N 2280 120 2260 120 {lab=ctat_gate}
N 2260 120 2260 380 {lab=ctat_gate}
N 2560 120 2580 120 {lab=ctat_gate}
N 2580 120 2580 380 {lab=ctat_gate}
T {MP3, R2 branch, 4 units, 5.2 uA} 2300 560 0 0 0.25 0.25 {}
N 1780 380 2580 380 {lab=ctat_gate}
N 2220 380 2220 430 {lab=ctat_gate}
N 1940 380 1940 410 {lab=ctat_gate}
C {capa.sym} 1940 440 0 0 {name=CW_ctat_gate value=40f m=1}
C {lab_pin.sym} 1940 470 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 120 0 0 {name=MPD1 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3040 120 0 1 {name=MPD2 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 90 2820 0 {lab=vdd}
N 3020 90 3020 0 {lab=vdd}
N 2820 120 3020 120 {lab=vdd}
N 2920 120 2920 0 {lab=vdd}
N 2780 120 2760 120 {lab=ptat_gate}
N 2760 120 2760 200 {lab=ptat_gate}
N 3060 120 3080 120 {lab=ptat_gate}
N 3080 120 3080 200 {lab=ptat_gate}
N 2820 150 2820 200 {lab=ptat_gate}
N 3020 150 3020 200 {lab=ptat_gate}
N 2760 200 3080 200 {lab=ptat_gate}
N 2920 200 2920 240 {lab=ptat_gate}
C {lab_pin.sym} 2920 240 0 0 {name=l6 sig_type=std_logic lab=ptat_gate}
T {MPD, ptat_gate diodes, 2 units of 12/6 um;
the output stage of A1 sinks their
2 uA, so ptat_gate stays one VSG
below vdd at every frequency} 2780 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 120 0 0 {name=MCD L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3540 120 0 1 {name=MCD2 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3520 90 3520 0 {lab=vdd}
N 3400 120 3520 120 {lab=vdd}
N 3560 120 3580 120 {lab=ctat_gate}
N 3580 120 3580 200 {lab=ctat_gate}
N 3520 150 3520 200 {lab=ctat_gate}
N 3320 200 3580 200 {lab=ctat_gate}
N 3320 90 3320 0 {lab=vdd}
N 3320 120 3400 120 {lab=vdd}
N 3400 120 3400 0 {lab=vdd}
N 3280 120 3260 120 {lab=ctat_gate}
N 3260 120 3260 200 {lab=ctat_gate}
N 3320 150 3320 200 {lab=ctat_gate}
N 3260 200 3320 200 {lab=ctat_gate}
N 3320 200 3320 240 {lab=ctat_gate}
C {lab_pin.sym} 3320 240 0 0 {name=l7 sig_type=std_logic lab=ctat_gate}
T {MCD, ctat_gate diodes, 2 units
of 12/6 um, 2.6 uA from A2} 3220 560 0 0 0.25 0.25 {}
N 3680 0 4320 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 120 0 0 {name=MRP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 90 3920 0 {lab=vdd}
N 3920 120 3980 120 {lab=vdd}
N 3980 120 3980 0 {lab=vdd}
N 3880 120 3840 120 {lab=rstb}
C {lab_pin.sym} 3840 120 0 0 {name=l8 sig_type=std_logic lab=rstb}
N 3920 150 3920 240 {lab=ptat_gate}
C {lab_pin.sym} 3920 240 0 0 {name=l9 sig_type=std_logic lab=ptat_gate}
C {sky130_fd_pr/pfet_01v8.sym} 4140 120 0 0 {name=MRC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4160 90 4160 0 {lab=vdd}
N 4160 120 4220 120 {lab=vdd}
N 4220 120 4220 0 {lab=vdd}
N 4120 120 4080 120 {lab=rstb}
C {lab_pin.sym} 4080 120 0 0 {name=l10 sig_type=std_logic lab=rstb}
N 4160 150 4160 240 {lab=ctat_gate}
C {lab_pin.sym} 4160 240 0 0 {name=l11 sig_type=std_logic lab=ctat_gate}
T {MRP, MRC, reset pull-ups, 2/0.5 um;
while rstb is low they hold both gate
nets within 3 mV of vdd, which turns
the whole reference off; sized to win
over the injector and MND at 1.1 V.
Off, they leak under 1 pA at ff, 125 C.} 3820 300 0 0 0.25 0.25 {}
