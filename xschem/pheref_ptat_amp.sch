v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_ptat_amp: A1 of the PTAT loop, two-stage Miller, input pair in pheref_core} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 840 0 1 {name=p2 lab=vss}
C {iopin.sym} 650 270 1 0 {name=p3 lab=tail}
C {iopin.sym} 680 440 0 1 {name=p4 lab=drain_p}
C {iopin.sym} 500 440 0 1 {name=p5 lab=drain_n}
C {iopin.sym} 1560 440 0 0 {name=p6 lab=out}
C {iopin.sym} 420 120 0 1 {name=p7 lab=tail_bias}
C {iopin.sym} 1200 120 0 1 {name=p8 lab=load_bias}
C {iopin.sym} 940 120 0 0 {name=p9 lab=floor_gate}
N 40 0 1560 0 {lab=vdd}
N 40 840 1560 840 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MT L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 120 480 120 {lab=tail_bias}
N 520 90 520 0 {lab=vdd}
N 520 120 600 120 {lab=vdd}
N 600 120 600 0 {lab=vdd}
T {tail, two mirror units,
2 uA PTAT, moves the load
mirror pole past 1.5 MHz} 330 160 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 1 {name=MTF L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 120 940 120 {lab=floor_gate}
N 780 90 780 0 {lab=vdd}
N 780 120 700 120 {lab=vdd}
N 700 120 700 0 {lab=vdd}
T {tail floor, about 1.2 uA while the start-up sense
is low, carries the first stage through a dip of the
core current, off in the zero state. Half of it left
a limit cycle with the supply feed-forward at -40 C,
1.98 V} 900 150 0 0 0.22 0.22 {}
N 520 150 520 220 {lab=tail}
N 780 150 780 220 {lab=tail}
N 520 220 860 220 {lab=tail}
N 650 220 650 270 {lab=tail}
C {capa.sym} 860 250 0 0 {name=CW_tail value=10f m=1}
C {lab_pin.sym} 860 280 0 0 {name=l1 sig_type=std_logic lab=vss}
T {input pair MA1P, MA1N
in pheref_core} 680 295 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 740 0 1 {name=ML1 L=7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 560 710 560 440 {lab=drain_n}
N 560 440 500 440 {lab=drain_n}
N 560 770 560 840 {lab=vss}
N 560 740 480 740 {lab=vss}
N 480 740 480 840 {lab=vss}
N 650 740 650 660 {lab=drain_n}
N 650 660 560 660 {lab=drain_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 740 0 0 {name=ML2 L=7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 600 740 700 740 {lab=drain_n}
N 740 710 740 440 {lab=drain_p}
N 740 440 680 440 {lab=drain_p}
N 740 770 740 840 {lab=vss}
N 740 740 820 740 {lab=vss}
N 820 740 820 840 {lab=vss}
T {load mirror, lvt keeps the pair
saturated at ff and 125 C,
140 um2 each, ML2 matches ML1} 140 680 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 300 2 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 120 270 120 0 {lab=vdd}
N 120 330 120 580 {lab=drain_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 2 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 300 270 300 0 {lab=vdd}
N 300 330 300 580 {lab=drain_n}
N 120 580 560 580 {lab=drain_n}
T {supply feed-forward,
equal to the Miller
capacitance, so the
mirror gates follow
vdd above the loop
bandwidth} 140 400 0 0 0.22 0.22 {}
N 740 620 1240 620 {lab=drain_p}
N 1240 620 1240 740 {lab=drain_p}
N 1240 740 1280 740 {lab=drain_p}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 560 0 0 {name=RZ L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 960 590 960 620 {lab=drain_p}
N 940 560 920 560 {lab=vss}
C {lab_pin.sym} 920 560 0 0 {name=l2 sig_type=std_logic lab=vss}
T {nulling resistor, 53 kOhm, zero near the
crossover wins back the phase that the
supply feed-forward doublet costs} 860 660 0 0 0.22 0.22 {}
N 960 530 960 490 {lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 430 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 430 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 460 880 490 {lab=comp}
N 1040 460 1040 490 {lab=comp}
N 880 490 1140 490 {lab=comp}
C {lab_wire.sym} 1100 490 0 0 {name=l3 sig_type=std_logic lab=comp}
C {capa.sym} 1140 520 0 0 {name=CW_comp value=10f m=1}
C {lab_pin.sym} 1140 550 0 0 {name=l4 sig_type=std_logic lab=vss}
N 880 400 880 360 {lab=out}
N 1040 400 1040 360 {lab=out}
N 880 360 1320 360 {lab=out}
T {Miller capacitor, 2 x 1.9 pF} 900 325 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=MSL L=8 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1200 120 1280 120 {lab=load_bias}
N 1320 90 1320 0 {lab=vdd}
N 1320 120 1400 120 {lab=vdd}
N 1400 120 1400 0 {lab=vdd}
T {second-stage load,
4 units of pbias, 4 uA} 1340 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 740 0 0 {name=MS L=3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1320 150 1320 710 {lab=out}
N 1320 770 1320 840 {lab=vss}
N 1320 740 1400 740 {lab=vss}
N 1400 740 1400 840 {lab=vss}
T {second stage, about 4 uA,
pushes the ptat_gate pole
past 3 MHz} 1340 560 0 0 0.22 0.22 {}
N 1320 440 1560 440 {lab=out}
C {capa.sym} 1500 500 0 0 {name=CW_out value=20f m=1}
N 1500 440 1500 470 {lab=out}
N 1500 530 1500 840 {lab=vss}
