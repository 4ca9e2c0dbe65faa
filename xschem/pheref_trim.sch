v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_trim: five segment switches, each driven by a static inverter} 40 -180 0 0 0.5 0.5 {}
T {Switch b shorts the trim segment of ROUT in pheref_core between rout_b(b) and rout_b(b-1), the one of bit 0 down to vss.} 40 -110 0 0 0.3 0.3 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 480 0 1 {name=p2 lab=vss}
C {iopin.sym} 140 200 0 1 {name=p3 lab=trim4}
C {iopin.sym} 700 200 0 1 {name=p4 lab=trim3}
C {iopin.sym} 1260 200 0 1 {name=p5 lab=trim2}
C {iopin.sym} 1820 200 0 1 {name=p6 lab=trim1}
C {iopin.sym} 2380 200 0 1 {name=p7 lab=trim0}
C {iopin.sym} 540 100 0 0 {name=p8 lab=rout_b4}
C {iopin.sym} 1100 100 0 0 {name=p9 lab=rout_b3}
C {iopin.sym} 1660 100 0 0 {name=p10 lab=rout_b2}
C {iopin.sym} 2220 100 0 0 {name=p11 lab=rout_b1}
C {iopin.sym} 2780 100 0 0 {name=p12 lab=rout_b0}
N 40 0 2900 0 {lab=vdd}
N 40 480 2900 480 {lab=vss}
N 140 200 200 200 {lab=trim4}
N 200 120 200 300 {lab=trim4}
N 200 120 220 120 {lab=trim4}
N 200 300 220 300 {lab=trim4}
C {sky130_fd_pr/pfet_01v8.sym} 240 120 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 90 260 0 {lab=vdd}
N 260 120 340 120 {lab=vdd}
N 340 120 340 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 330 260 480 {lab=vss}
N 260 300 340 300 {lab=vss}
N 340 300 340 480 {lab=vss}
T {inverter, a high
bit opens the
switch} 120 350 0 0 0.22 0.22 {}
N 260 150 260 270 {lab=gate4}
N 260 210 420 210 {lab=gate4}
C {lab_wire.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=gate4}
N 380 210 380 240 {lab=gate4}
C {capa.sym} 380 270 0 0 {name=CW_gate4 value=5f m=1}
N 380 300 380 480 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 210 0 0 {name=MSW4 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 460 180 460 100 {lab=rout_b4}
N 460 100 540 100 {lab=rout_b4}
N 460 210 580 210 {lab=vss}
N 580 210 580 480 {lab=vss}
N 460 240 460 320 {lab=rout_b3}
C {lab_pin.sym} 460 320 0 1 {name=l2 sig_type=std_logic lab=rout_b3}
T {switch, sized at ff, 125 C,
1.62 V with the kit's resistor
TC, where the LSB segment
falls 22% and the 01111 to
10000 step of an 80 um switch
reaches 3.01 mV} 390 350 0 0 0.22 0.22 {}
N 700 200 760 200 {lab=trim3}
N 760 120 760 300 {lab=trim3}
N 760 120 780 120 {lab=trim3}
N 760 300 780 300 {lab=trim3}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 90 820 0 {lab=vdd}
N 820 120 900 120 {lab=vdd}
N 900 120 900 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 330 820 480 {lab=vss}
N 820 300 900 300 {lab=vss}
N 900 300 900 480 {lab=vss}
N 820 150 820 270 {lab=gate3}
N 820 210 980 210 {lab=gate3}
C {lab_wire.sym} 880 210 0 0 {name=l3 sig_type=std_logic lab=gate3}
N 940 210 940 240 {lab=gate3}
C {capa.sym} 940 270 0 0 {name=CW_gate3 value=5f m=1}
N 940 300 940 480 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 210 0 0 {name=MSW3 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 180 1020 100 {lab=rout_b3}
N 1020 100 1100 100 {lab=rout_b3}
N 1020 210 1140 210 {lab=vss}
N 1140 210 1140 480 {lab=vss}
N 1020 240 1020 320 {lab=rout_b2}
C {lab_pin.sym} 1020 320 0 1 {name=l4 sig_type=std_logic lab=rout_b2}
N 1260 200 1320 200 {lab=trim2}
N 1320 120 1320 300 {lab=trim2}
N 1320 120 1340 120 {lab=trim2}
N 1320 300 1340 300 {lab=trim2}
C {sky130_fd_pr/pfet_01v8.sym} 1360 120 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1380 90 1380 0 {lab=vdd}
N 1380 120 1460 120 {lab=vdd}
N 1460 120 1460 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1380 330 1380 480 {lab=vss}
N 1380 300 1460 300 {lab=vss}
N 1460 300 1460 480 {lab=vss}
N 1380 150 1380 270 {lab=gate2}
N 1380 210 1540 210 {lab=gate2}
C {lab_wire.sym} 1440 210 0 0 {name=l5 sig_type=std_logic lab=gate2}
N 1500 210 1500 240 {lab=gate2}
C {capa.sym} 1500 270 0 0 {name=CW_gate2 value=5f m=1}
N 1500 300 1500 480 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 210 0 0 {name=MSW2 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 180 1580 100 {lab=rout_b2}
N 1580 100 1660 100 {lab=rout_b2}
N 1580 210 1700 210 {lab=vss}
N 1700 210 1700 480 {lab=vss}
N 1580 240 1580 320 {lab=rout_b1}
C {lab_pin.sym} 1580 320 0 1 {name=l6 sig_type=std_logic lab=rout_b1}
N 1820 200 1880 200 {lab=trim1}
N 1880 120 1880 300 {lab=trim1}
N 1880 120 1900 120 {lab=trim1}
N 1880 300 1900 300 {lab=trim1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 120 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1940 90 1940 0 {lab=vdd}
N 1940 120 2020 120 {lab=vdd}
N 2020 120 2020 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1940 330 1940 480 {lab=vss}
N 1940 300 2020 300 {lab=vss}
N 2020 300 2020 480 {lab=vss}
N 1940 150 1940 270 {lab=gate1}
N 1940 210 2100 210 {lab=gate1}
C {lab_wire.sym} 2000 210 0 0 {name=l7 sig_type=std_logic lab=gate1}
N 2060 210 2060 240 {lab=gate1}
C {capa.sym} 2060 270 0 0 {name=CW_gate1 value=5f m=1}
N 2060 300 2060 480 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 210 0 0 {name=MSW1 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 180 2140 100 {lab=rout_b1}
N 2140 100 2220 100 {lab=rout_b1}
N 2140 210 2260 210 {lab=vss}
N 2260 210 2260 480 {lab=vss}
N 2140 240 2140 320 {lab=rout_b0}
C {lab_pin.sym} 2140 320 0 1 {name=l8 sig_type=std_logic lab=rout_b0}
N 2380 200 2440 200 {lab=trim0}
N 2440 120 2440 300 {lab=trim0}
N 2440 120 2460 120 {lab=trim0}
N 2440 300 2460 300 {lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} 2480 120 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2500 90 2500 0 {lab=vdd}
N 2500 120 2580 120 {lab=vdd}
N 2580 120 2580 0 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2500 330 2500 480 {lab=vss}
N 2500 300 2580 300 {lab=vss}
N 2580 300 2580 480 {lab=vss}
N 2500 150 2500 270 {lab=gate0}
N 2500 210 2660 210 {lab=gate0}
C {lab_wire.sym} 2560 210 0 0 {name=l9 sig_type=std_logic lab=gate0}
N 2620 210 2620 240 {lab=gate0}
C {capa.sym} 2620 270 0 0 {name=CW_gate0 value=5f m=1}
N 2620 300 2620 480 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2680 210 0 0 {name=MSW0 L=0.15 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2700 180 2700 100 {lab=rout_b0}
N 2700 100 2780 100 {lab=rout_b0}
N 2700 210 2820 210 {lab=vss}
N 2820 210 2820 480 {lab=vss}
N 2700 240 2700 480 {lab=vss}
