v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_ptat_amp: A1 of the PTAT loop, two-stage Miller with a current output, input pair in pheref_core} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 840 0 1 {name=p2 lab=vss}
C {iopin.sym} 650 270 1 0 {name=p3 lab=tail}
C {iopin.sym} 680 440 0 1 {name=p4 lab=drain_p}
C {iopin.sym} 500 440 0 1 {name=p5 lab=drain_n}
C {iopin.sym} 1960 440 0 0 {name=p6 lab=out}
C {iopin.sym} 420 120 0 1 {name=p7 lab=tail_bias}
C {iopin.sym} 1200 120 0 1 {name=p8 lab=load_bias}
C {iopin.sym} 40 1000 0 1 {name=p9 lab=rst}
N 40 0 1960 0 {lab=vdd}
N 40 840 1960 840 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MT L=6 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 120 480 120 {lab=tail_bias}
N 520 90 520 0 {lab=vdd}
N 520 120 600 120 {lab=vdd}
N 600 120 600 0 {lab=vdd}
T {tail, two mirror units
(24/6 um), 2 uA PTAT, off
in the zero state} 330 160 0 0 0.22 0.22 {}
N 520 150 520 220 {lab=tail}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 740 0 0 {name=ML2 L=7 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 600 740 700 740 {lab=drain_p}
N 650 740 650 660 {lab=drain_p}
N 650 660 740 660 {lab=drain_p}
N 740 710 740 440 {lab=drain_p}
N 740 440 680 440 {lab=drain_p}
N 740 770 740 840 {lab=vss}
N 740 740 820 740 {lab=vss}
N 820 740 820 840 {lab=vss}
T {load mirror, diode on the (+) side
since the output stage inverts, lvt
keeps the pair saturated at ff and
125 C, 140 um2 each, ML1 matches ML2} 140 680 0 0 0.22 0.22 {}
C {lab_pin.sym} 900 620 0 0 {name=l5 sig_type=std_logic lab=drain_n}
N 900 620 1240 620 {lab=drain_n}
N 1240 620 1240 740 {lab=drain_n}
N 1240 740 1280 740 {lab=drain_n}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 560 0 0 {name=RZ L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 960 590 960 620 {lab=drain_n}
N 940 560 920 560 {lab=vss}
C {lab_pin.sym} 920 560 0 0 {name=l2 sig_type=std_logic lab=vss}
T {nulling resistor, 46 kOhm,
near 1/gm of MS} 860 660 0 0 0.22 0.22 {}
N 960 530 960 490 {lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 430 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 430 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 460 880 490 {lab=comp}
N 1040 460 1040 490 {lab=comp}
N 880 490 1140 490 {lab=comp}
C {lab_wire.sym} 1100 490 0 0 {name=l3 sig_type=std_logic lab=comp}
C {capa.sym} 1140 520 0 0 {name=CW_comp value=10f m=1}
C {lab_pin.sym} 1140 550 0 0 {name=l4 sig_type=std_logic lab=vss}
N 880 400 880 360 {lab=drive}
N 1040 400 1040 360 {lab=drive}
N 880 360 1320 360 {lab=drive}
C {lab_wire.sym} 1200 360 0 0 {name=l8 sig_type=std_logic lab=drive}
T {Miller capacitor, 2 x 1.9 pF} 900 325 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=MSL L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1200 120 1280 120 {lab=load_bias}
N 1320 90 1320 0 {lab=vdd}
N 1320 120 1400 120 {lab=vdd}
N 1400 120 1400 0 {lab=vdd}
T {second-stage load,
one unit of pbias, 1 uA} 1340 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 740 0 0 {name=MS L=3 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1320 150 1320 710 {lab=drive}
N 1320 770 1320 840 {lab=vss}
N 1320 740 1400 740 {lab=vss}
N 1400 740 1400 840 {lab=vss}
T {second stage, 1 uA,
loaded by MND alone} 1120 780 0 0 0.22 0.22 {}
C {capa.sym} 1400 300 0 0 {name=CW_drive value=10f m=1}
N 1320 270 1400 270 {lab=drive}
C {lab_pin.sym} 1400 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MND L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1320 600 1480 600 {lab=drive}
N 1520 570 1520 440 {lab=out}
N 1520 440 1960 440 {lab=out}
N 1520 600 1600 600 {lab=vss}
N 1600 600 1600 840 {lab=vss}
N 1520 630 1520 670 {lab=nd_source}
C {lab_wire.sym} 1520 650 3 0 {name=l9 sig_type=std_logic lab=nd_source}
T {output transconductor, sinks the
2 uA of the ptat_gate diodes in
pheref_mirror, so ptat_gate follows
vdd at every frequency; its 0.09 V
of saturation voltage keeps it
saturated with ptat_gate at 0.39 V
at ss, -40 C} 1660 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1520 700 0 0 {name=RS L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1520 730 1520 840 {lab=vss}
N 1500 700 1480 700 {lab=vss}
C {lab_pin.sym} 1480 700 0 0 {name=l7 sig_type=std_logic lab=vss}
T {degeneration, 40 kOhm, output
gain near 0.7 for the loop margin,
80 mV drop} 1660 680 0 0 0.22 0.22 {}
C {capa.sym} 1920 500 0 0 {name=CW_out value=20f m=1}
N 1920 440 1920 470 {lab=out}
N 1920 530 1920 840 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MRD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 970 220 930 {lab=drive}
C {lab_pin.sym} 220 930 0 0 {name=l10 sig_type=std_logic lab=drive}
N 220 1030 220 1080 {lab=vss}
N 220 1000 280 1000 {lab=vss}
N 280 1000 280 1080 {lab=vss}
N 220 1080 280 1080 {lab=vss}
C {lab_pin.sym} 220 1080 0 0 {name=l11 sig_type=std_logic lab=vss}
N 180 1000 140 1000 {lab=rst}
C {lab_pin.sym} 140 1000 0 0 {name=l12 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MRL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 970 520 930 {lab=drain_p}
C {lab_pin.sym} 520 930 0 0 {name=l13 sig_type=std_logic lab=drain_p}
N 520 1030 520 1080 {lab=vss}
N 520 1000 580 1000 {lab=vss}
N 580 1000 580 1080 {lab=vss}
N 520 1080 580 1080 {lab=vss}
C {lab_pin.sym} 520 1080 0 0 {name=l14 sig_type=std_logic lab=vss}
N 480 1000 440 1000 {lab=rst}
C {lab_pin.sym} 440 1000 0 0 {name=l15 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MRC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 970 820 930 {lab=comp}
C {lab_pin.sym} 820 930 0 0 {name=l16 sig_type=std_logic lab=comp}
N 820 1030 820 1080 {lab=vss}
N 820 1000 880 1000 {lab=vss}
N 880 1000 880 1080 {lab=vss}
N 820 1080 880 1080 {lab=vss}
C {lab_pin.sym} 820 1080 0 0 {name=l17 sig_type=std_logic lab=vss}
N 780 1000 740 1000 {lab=rst}
C {lab_pin.sym} 740 1000 0 0 {name=l18 sig_type=std_logic lab=rst}
T {MRD, MRL, MRC, reset switches, 0.42/1 um;
with rst high they hold drive, drain_p and
comp within 1 mV of vss against the 1 uA of
MSL; the long channel keeps their off
leakage near 15 pA at ff, 125 C} 160 1120 0 0 0.22 0.22 {}
