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
C {iopin.sym} 1000 400 0 0 {name=p4 lab=ptat_gate}
C {iopin.sym} 1000 310 0 0 {name=p5 lab=sense}
N 40 0 1000 0 {lab=vdd}
N 40 640 1000 640 {lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MSN L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 400 380 400 {lab=nbias}
N 420 250 420 370 {lab=sense}
N 420 430 420 640 {lab=vss}
N 420 400 500 400 {lab=vss}
N 500 400 500 640 {lab=vss}
T {core current sense, four times the
nbias diode, so the start-up re-arms
only below about a tenth of the
final current} 160 450 0 0 0.25 0.25 {}
N 420 310 1000 310 {lab=sense}
C {capa.sym} 560 370 0 0 {name=CW_sense value=5f m=1}
N 560 310 560 340 {lab=sense}
N 560 400 560 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MINJ L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 310 640 480 {lab=sense}
N 640 480 700 480 {lab=sense}
N 740 450 740 400 {lab=ptat_gate}
N 740 400 1000 400 {lab=ptat_gate}
N 740 510 740 640 {lab=vss}
N 740 480 820 480 {lab=vss}
N 820 480 820 640 {lab=vss}
T {injector, at most about 3 uA, weaker
than the A1 output stage, so a refire
during settling cannot take over ptat_gate} 840 470 0 0 0.25 0.25 {}
