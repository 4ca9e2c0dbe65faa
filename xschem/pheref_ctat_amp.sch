v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_ctat_amp: A2 of the voltage-to-current converter, two-stage Miller, input pair in pheref_core} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 840 0 1 {name=p2 lab=vss}
C {iopin.sym} 930 270 1 0 {name=p3 lab=tail}
C {iopin.sym} 960 440 0 1 {name=p4 lab=drain_p}
C {iopin.sym} 780 440 0 1 {name=p5 lab=drain_n}
C {iopin.sym} 2120 440 0 0 {name=p6 lab=out}
C {iopin.sym} 700 120 0 1 {name=p7 lab=tail_bias}
C {iopin.sym} 1760 120 0 1 {name=p8 lab=load_bias}
C {iopin.sym} 1220 120 0 0 {name=p9 lab=floor_gate}
N 40 0 2120 0 {lab=vdd}
N 40 840 2120 840 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 120 0 0 {name=MT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 120 760 120 {lab=tail_bias}
N 800 90 800 0 {lab=vdd}
N 800 120 880 120 {lab=vdd}
N 880 120 880 0 {lab=vdd}
T {tail, half a mirror unit,
0.5 uA keeps the input
gm low} 610 160 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 120 0 1 {name=MTF L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 120 1220 120 {lab=floor_gate}
N 1060 90 1060 0 {lab=vdd}
N 1060 120 980 120 {lab=vdd}
N 980 120 980 0 {lab=vdd}
T {tail floor, about 0.6 uA while the start-up sense
is low, carries the first stage through a dip of the
core current, off in the zero state} 1180 150 0 0 0.22 0.22 {}
N 800 150 800 220 {lab=tail}
N 1060 150 1060 220 {lab=tail}
N 800 220 1140 220 {lab=tail}
N 930 220 930 270 {lab=tail}
C {capa.sym} 1140 250 0 0 {name=CW_tail value=10f m=1}
C {lab_pin.sym} 1140 280 0 0 {name=l1 sig_type=std_logic lab=vss}
T {input pair MA2P, MA2N
in pheref_core} 960 295 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 740 0 1 {name=ML1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 840 710 840 440 {lab=drain_n}
N 840 440 780 440 {lab=drain_n}
N 840 770 840 840 {lab=vss}
N 840 740 760 740 {lab=vss}
N 760 740 760 840 {lab=vss}
N 930 740 930 660 {lab=drain_n}
N 930 660 840 660 {lab=drain_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 740 0 0 {name=ML2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 740 980 740 {lab=drain_n}
N 1020 710 1020 440 {lab=drain_p}
N 1020 440 960 440 {lab=drain_p}
N 1020 770 1020 840 {lab=vss}
N 1020 740 1100 740 {lab=vss}
N 1100 740 1100 840 {lab=vss}
T {load mirror, lvt for headroom at
ff and 125 C, small so the mirror
pole stays near 10 MHz, the A2
offset reaches vref only x0.4,
ML2 matches ML1} 440 660 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 2 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 100 270 100 0 {lab=vdd}
N 100 330 100 580 {lab=drain_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 300 2 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 240 270 240 0 {lab=vdd}
N 240 330 240 580 {lab=drain_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 300 2 0 {name=CF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 380 270 380 0 {lab=vdd}
N 380 330 380 580 {lab=drain_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 300 2 0 {name=CF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 520 270 520 0 {lab=vdd}
N 520 330 520 580 {lab=drain_n}
N 100 580 840 580 {lab=drain_n}
T {supply feed-forward, four units,
equal to the Miller capacitance} 120 620 0 0 0.22 0.22 {}
N 1020 620 1800 620 {lab=drain_p}
N 1800 620 1800 740 {lab=drain_p}
N 1800 740 1840 740 {lab=drain_p}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 560 0 0 {name=RZ L=2.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1400 590 1400 620 {lab=drain_p}
N 1380 560 1360 560 {lab=vss}
C {lab_pin.sym} 1360 560 0 0 {name=l2 sig_type=std_logic lab=vss}
T {nulling resistor, 15 kOhm,
just above 1/gm of MS} 1300 660 0 0 0.22 0.22 {}
N 1400 530 1400 490 {lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 430 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 430 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 430 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 430 0 0 {name=CC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1160 460 1160 490 {lab=comp}
N 1320 460 1320 490 {lab=comp}
N 1480 460 1480 490 {lab=comp}
N 1640 460 1640 490 {lab=comp}
N 1160 490 1740 490 {lab=comp}
C {lab_wire.sym} 1700 490 0 0 {name=l3 sig_type=std_logic lab=comp}
C {capa.sym} 1740 520 0 0 {name=CW_comp value=20f m=1}
C {lab_pin.sym} 1740 550 0 0 {name=l4 sig_type=std_logic lab=vss}
N 1160 400 1160 360 {lab=out}
N 1320 400 1320 360 {lab=out}
N 1480 400 1480 360 {lab=out}
N 1640 400 1640 360 {lab=out}
N 1160 360 1880 360 {lab=out}
T {Miller capacitor, 4 x 1.9 pF, local loop gain gm3 R2 near 7} 1180 325 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 120 0 0 {name=MSL L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1760 120 1840 120 {lab=load_bias}
N 1880 90 1880 0 {lab=vdd}
N 1880 120 1960 120 {lab=vdd}
N 1960 120 1960 0 {lab=vdd}
T {second-stage load,
4 units of pbias, 4 uA} 1900 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 740 0 0 {name=MS L=3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1880 150 1880 710 {lab=out}
N 1880 770 1880 840 {lab=vss}
N 1880 740 1960 740 {lab=vss}
N 1960 740 1960 840 {lab=vss}
T {second stage, about 4 uA,
pushes the ctat_gate pole
past 3 MHz} 1900 560 0 0 0.22 0.22 {}
N 1880 440 2120 440 {lab=out}
C {capa.sym} 2060 500 0 0 {name=CW_out value=20f m=1}
N 2060 440 2060 470 {lab=out}
N 2060 530 2060 840 {lab=vss}
