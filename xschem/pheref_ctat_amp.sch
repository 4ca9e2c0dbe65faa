v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_ctat_amp: A2 of the voltage-to-current converter, two-stage Miller with a current output, input pair in pheref_core} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 840 0 1 {name=p2 lab=vss}
C {iopin.sym} 650 270 1 0 {name=p3 lab=tail}
C {iopin.sym} 680 440 0 1 {name=p4 lab=drain_p}
C {iopin.sym} 500 440 0 1 {name=p5 lab=drain_n}
C {iopin.sym} 2280 440 0 0 {name=p6 lab=out}
C {iopin.sym} 420 120 0 1 {name=p7 lab=tail_bias}
C {iopin.sym} 1520 120 0 1 {name=p8 lab=load_bias}
C {iopin.sym} 40 1000 0 1 {name=p9 lab=rst}
N 40 0 2280 0 {lab=vdd}
N 40 840 2280 840 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MT L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 120 480 120 {lab=tail_bias}
N 520 90 520 0 {lab=vdd}
N 520 120 600 120 {lab=vdd}
N 600 120 600 0 {lab=vdd}
T {tail, half a mirror unit
(6/6 um), 0.5 uA keeps the
input gm low, off in the
zero state} 330 160 0 0 0.22 0.22 {}
N 520 150 520 220 {lab=tail}
N 520 220 860 220 {lab=tail}
N 650 220 650 270 {lab=tail}
C {capa.sym} 860 250 0 0 {name=CW_tail value=10f m=1}
C {lab_pin.sym} 860 280 0 0 {name=l1 sig_type=std_logic lab=vss}
T {input pair MA2P, MA2N
in pheref_core} 680 295 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 740 0 1 {name=ML1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 560 710 560 440 {lab=drain_n}
N 560 440 500 440 {lab=drain_n}
N 560 770 560 840 {lab=vss}
N 560 740 480 740 {lab=vss}
N 480 740 480 840 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 740 0 0 {name=ML2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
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
for headroom at ff and 125 C, small;
the A2 offset reaches vref only x0.4} 140 680 0 0 0.22 0.22 {}
C {lab_pin.sym} 900 620 0 0 {name=l5 sig_type=std_logic lab=drain_n}
N 900 620 1560 620 {lab=drain_n}
N 1560 620 1560 740 {lab=drain_n}
N 1560 740 1600 740 {lab=drain_n}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 560 0 0 {name=RZ L=12 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 960 590 960 620 {lab=drain_n}
N 940 560 920 560 {lab=vss}
C {lab_pin.sym} 920 560 0 0 {name=l2 sig_type=std_logic lab=vss}
T {nulling resistor, 69 kOhm, 25 kOhm
above 1/gm of MS, so its zero near
0.85 MHz lifts the phase lost at
ctat_top and ctat_gate} 860 660 0 0 0.22 0.22 {}
N 960 530 960 490 {lab=comp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 430 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 430 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 430 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 430 0 0 {name=CC4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 460 880 490 {lab=comp}
N 1040 460 1040 490 {lab=comp}
N 1200 460 1200 490 {lab=comp}
N 1360 460 1360 490 {lab=comp}
N 880 490 1460 490 {lab=comp}
C {lab_wire.sym} 1420 490 0 0 {name=l3 sig_type=std_logic lab=comp}
C {capa.sym} 1460 520 0 0 {name=CW_comp value=20f m=1}
C {lab_pin.sym} 1460 550 0 0 {name=l4 sig_type=std_logic lab=vss}
N 880 400 880 360 {lab=drive}
N 1040 400 1040 360 {lab=drive}
N 1200 400 1200 360 {lab=drive}
N 1360 400 1360 360 {lab=drive}
N 880 360 1640 360 {lab=drive}
C {lab_wire.sym} 1520 360 0 0 {name=l8 sig_type=std_logic lab=drive}
T {Miller capacitor, 4 x 1.9 pF, local
loop gain gm3 R2 near 7; less made the
power-up overshoot at 125 C} 900 325 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 120 0 0 {name=MSL L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 120 1600 120 {lab=load_bias}
N 1640 90 1640 0 {lab=vdd}
N 1640 120 1720 120 {lab=vdd}
N 1720 120 1720 0 {lab=vdd}
T {second-stage load,
one unit of pbias, 1 uA} 1660 200 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 740 0 0 {name=MS L=3 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1640 150 1640 710 {lab=drive}
N 1640 770 1640 840 {lab=vss}
N 1640 740 1720 740 {lab=vss}
N 1720 740 1720 840 {lab=vss}
T {second stage, 1 uA,
loaded by MND alone} 1440 780 0 0 0.22 0.22 {}
C {capa.sym} 1720 300 0 0 {name=CW_drive value=10f m=1}
N 1640 270 1720 270 {lab=drive}
C {lab_pin.sym} 1720 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 600 0 0 {name=MND L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1640 600 1800 600 {lab=drive}
N 1840 570 1840 440 {lab=out}
N 1840 440 2280 440 {lab=out}
N 1840 600 1920 600 {lab=vss}
N 1920 600 1920 840 {lab=vss}
N 1840 630 1840 670 {lab=nd_source}
C {lab_wire.sym} 1840 650 3 0 {name=l9 sig_type=std_logic lab=nd_source}
T {output transconductor, sinks the
2.6 uA of the ctat_gate diodes in
pheref_mirror, so ctat_gate follows
vdd at every frequency; its 0.09 V
of saturation voltage keeps it
saturated with ctat_gate at 0.35 V
at ss, -40 C} 1980 470 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1840 700 0 0 {name=RS L=5.25 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1840 730 1840 840 {lab=vss}
N 1820 700 1800 700 {lab=vss}
C {lab_pin.sym} 1800 700 0 0 {name=l7 sig_type=std_logic lab=vss}
T {degeneration, 30 kOhm, output
gain near 0.7, 80 mV drop, so MND
stays saturated at ss, -40 C with
the resistor corner high} 1980 680 0 0 0.22 0.22 {}
C {capa.sym} 2240 500 0 0 {name=CW_out value=20f m=1}
N 2240 440 2240 470 {lab=out}
N 2240 530 2240 840 {lab=vss}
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
