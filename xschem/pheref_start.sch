v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_start: static start-up, off once the core runs} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 640 0 1 {name=p2 lab=vss}
C {iopin.sym} 160 400 0 1 {name=p3 lab=nbias}
C {iopin.sym} 1500 400 0 0 {name=p4 lab=ptat_gate}
C {iopin.sym} 940 250 3 0 {name=p5 lab=sense}
C {iopin.sym} 1500 560 0 0 {name=p6 lab=rstb}
N 40 0 1500 0 {lab=vdd}
N 40 640 1500 640 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPU1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 70 420 0 {lab=vdd}
N 420 100 500 100 {lab=vdd}
N 380 100 340 100 {lab=vss}
C {lab_pin.sym} 340 100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPU2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 220 500 220 {lab=vdd}
N 500 220 500 0 {lab=vdd}
N 380 220 340 220 {lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l2 sig_type=std_logic lab=vss}
T {weak pull-up, two in series, about 0.3 uA,
the only current once the core runs,
L = 20 um is the longest binned pfet_01v8} 520 110 0 0 0.25 0.25 {}
N 420 130 420 190 {lab=pull}
C {lab_wire.sym} 420 160 0 0 {name=l3 sig_type=std_logic lab=pull}
N 420 160 220 160 {lab=pull}
C {capa.sym} 220 190 0 0 {name=CW_pull value=2f m=1}
C {lab_pin.sym} 220 220 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSN L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 400 380 400 {lab=nbias}
N 420 250 420 370 {lab=sense}
N 420 430 420 640 {lab=vss}
N 420 400 500 400 {lab=vss}
N 500 400 500 640 {lab=vss}
T {core current sense, a copy of the
nbias diode, trips at 0.2 to 0.8 of
the final current over the corners,
the kit's resistor TC included} 160 450 0 0 0.25 0.25 {}
C {capa.sym} 560 370 0 0 {name=CW_sense value=5f m=1}
N 560 310 560 340 {lab=sense}
N 560 400 560 640 {lab=vss}
N 420 310 940 310 {lab=sense}
N 940 250 940 340 {lab=sense}
N 940 340 980 340 {lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPB1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 70 1020 0 {lab=vdd}
N 980 100 940 100 {lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l6 sig_type=std_logic lab=vss}
N 1020 100 1100 100 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MPB2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 130 1020 190 {lab=pullb}
C {lab_wire.sym} 1020 160 3 0 {name=l7 sig_type=std_logic lab=pullb}
N 980 220 940 220 {lab=vss}
C {lab_pin.sym} 940 220 0 0 {name=l8 sig_type=std_logic lab=vss}
N 1020 220 1100 220 {lab=vdd}
N 1100 220 1100 0 {lab=vdd}
T {copy of the pull-up, switched by
sense; MNR and MINJ scale it, so
the injector follows the trip point
over corners and temperature} 1120 150 0 0 0.25 0.25 {}
N 1020 250 1020 310 {lab=refb}
C {lab_wire.sym} 1020 280 3 0 {name=l9 sig_type=std_logic lab=refb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 340 0 0 {name=MSWB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 340 1080 340 {lab=vss}
C {lab_pin.sym} 1080 340 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1020 370 1020 450 {lab=injg}
C {lab_wire.sym} 1020 400 3 0 {name=l11 sig_type=std_logic lab=injg}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MNR L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 480 960 480 {lab=injg}
N 960 480 960 420 {lab=injg}
N 960 420 1020 420 {lab=injg}
N 1020 510 1020 640 {lab=vss}
N 1020 480 1080 480 {lab=vss}
N 1080 480 1080 640 {lab=vss}
N 1020 420 1220 420 {lab=injg}
C {capa.sym} 1160 470 0 0 {name=CW_injg value=5f m=1}
N 1160 420 1160 440 {lab=injg}
N 1160 500 1160 640 {lab=vss}
N 1220 420 1220 480 {lab=injg}
N 1220 480 1280 480 {lab=injg}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MINJ L=8 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 450 1320 400 {lab=ptat_gate}
N 1320 400 1500 400 {lab=ptat_gate}
N 1320 510 1320 540 {lab=injs}
C {lab_wire.sym} 1320 525 3 0 {name=l15 sig_type=std_logic lab=injs}
C {sky130_fd_pr/nfet_01v8.sym} 1300 570 0 0 {name=MNEN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 600 1320 640 {lab=vss}
N 1320 570 1360 570 {lab=vss}
C {lab_pin.sym} 1360 570 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1280 570 1240 570 {lab=rstb}
C {lab_pin.sym} 1240 570 0 0 {name=l14 sig_type=std_logic lab=rstb}
T {injector enable, off while the lockout
holds the IP in reset, so the start
begins at the release; a few mV at
the injector current} 1440 540 0 0 0.25 0.25 {}
N 1320 480 1400 480 {lab=vss}
N 1400 480 1400 640 {lab=vss}
T {injector, 1.2 times the pull-up,
0.6 of the trip current, so the core
never runs above its final current
before A1 takes over} 1120 540 0 0 0.25 0.25 {}
