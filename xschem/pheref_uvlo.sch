v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_uvlo: under-voltage lockout, rst high while vdd is low} 40 -140 0 0 0.5 0.5 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 1500 480 0 0 {name=p3 lab=rst}
C {iopin.sym} 1100 700 1 0 {name=p4 lab=rstb}
N 40 0 1500 0 {lab=vdd}
N 40 1000 1500 1000 {lab=vss}
N 200 0 200 30 {lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 60 0 0 {name=RT1 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 140 60 0 0 {name=l1 sig_type=std_logic lab=vss}
N 180 60 140 60 {lab=vss}
N 200 90 200 130 {lab=top1}
C {lab_wire.sym} 200 110 3 0 {name=l2 sig_type=std_logic lab=top1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 160 0 0 {name=RT2 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 140 160 0 0 {name=l3 sig_type=std_logic lab=vss}
N 180 160 140 160 {lab=vss}
N 200 190 200 230 {lab=top2}
C {lab_wire.sym} 200 210 3 0 {name=l4 sig_type=std_logic lab=top2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 260 0 0 {name=RT3 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 140 260 0 0 {name=l5 sig_type=std_logic lab=vss}
N 180 260 140 260 {lab=vss}
N 200 290 200 330 {lab=top3}
C {lab_wire.sym} 200 310 3 0 {name=l6 sig_type=std_logic lab=top3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 360 0 0 {name=RT4 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 140 360 0 0 {name=l7 sig_type=std_logic lab=vss}
N 180 360 140 360 {lab=vss}
T {divider top, four units of L = 500 um,
about 0.12 uA at 1.98 V; vdd to tap
is k = 0.952 of vdd, 0.939 in reset} 230 150 0 0 0.25 0.25 {}
N 200 390 200 470 {lab=tap}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 500 0 0 {name=RB1 L=100 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 500 140 500 {lab=vss}
C {lab_pin.sym} 140 500 0 0 {name=l8 sig_type=std_logic lab=vss}
N 200 530 200 570 {lab=mid}
C {lab_wire.sym} 200 550 3 0 {name=l9 sig_type=std_logic lab=mid}
N 200 570 200 610 {lab=mid}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 640 0 0 {name=RB2 L=30 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 180 640 140 640 {lab=vss}
C {lab_pin.sym} 140 640 0 0 {name=l10 sig_type=std_logic lab=vss}
N 200 670 200 1000 {lab=vss}
T {RB1 sets the falling threshold,
RB2 the hysteresis of about 26 mV} 230 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 570 340 570 {lab=mid}
N 340 570 340 730 {lab=mid}
N 340 790 340 1000 {lab=vss}
N 340 760 400 760 {lab=vss}
C {lab_pin.sym} 400 760 0 1 {name=l11 sig_type=std_logic lab=vss}
N 300 760 260 760 {lab=rstb}
C {lab_pin.sym} 260 760 0 0 {name=l12 sig_type=std_logic lab=rstb}
T {shorts RB2 once released, so
the threshold drops by the
hysteresis; its 3 kOhm is
about 1 % of RB2} 360 800 0 0 0.25 0.25 {}
C {capa.sym} 440 520 0 0 {name=CW_tap value=5f m=1}
C {lab_pin.sym} 440 490 0 0 {name=l13 sig_type=std_logic lab=tap}
C {lab_pin.sym} 440 550 0 0 {name=l14 sig_type=std_logic lab=vss}
N 200 430 440 430 {lab=tap}
N 440 430 440 490 {lab=tap}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MS1 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 100 540 100 {lab=tap}
N 620 100 680 100 {lab=vdd}
N 620 130 620 170 {lab=stack1}
C {lab_wire.sym} 620 150 3 0 {name=l15 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MS2 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 200 540 200 {lab=tap}
N 620 200 680 200 {lab=vdd}
N 620 230 620 270 {lab=stack2}
C {lab_wire.sym} 620 250 3 0 {name=l16 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MS3 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 300 540 300 {lab=tap}
N 620 300 680 300 {lab=vdd}
N 620 330 620 370 {lab=stack3}
C {lab_wire.sym} 620 350 3 0 {name=l17 sig_type=std_logic lab=stack3}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MS4 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 400 540 400 {lab=tap}
N 620 400 680 400 {lab=vdd}
N 620 70 620 0 {lab=vdd}
N 680 400 680 0 {lab=vdd}
N 540 100 540 430 {lab=tap}
N 440 430 540 430 {lab=tap}
T {sense stack, 4 x W/L = 0.5/6 at the
L of the mirror diodes, so its VSG
follows theirs; the stack keeps the
trip current near 0.1 uA and its gate
small for a fast assert} 700 60 0 0 0.25 0.25 {}
N 620 430 620 550 {lab=sense}
C {lab_wire.sym} 620 490 3 0 {name=l18 sig_type=std_logic lab=sense}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 580 0 0 {name=RL1 L=300 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 600 580 560 580 {lab=vss}
C {lab_pin.sym} 560 580 0 0 {name=l19 sig_type=std_logic lab=vss}
N 620 610 620 650 {lab=load}
C {lab_wire.sym} 620 630 3 0 {name=l20 sig_type=std_logic lab=load}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 680 0 0 {name=RL2 L=300 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 600 680 560 680 {lab=vss}
C {lab_pin.sym} 560 680 0 0 {name=l21 sig_type=std_logic lab=vss}
N 620 710 620 1000 {lab=vss}
T {load, two units of L = 300 um,
about 4.9 MOhm, sets the trip
current with the threshold of
the first inverter} 420 880 0 0 0.25 0.25 {}
C {capa.sym} 700 540 0 0 {name=CW_sense value=5f m=1}
N 700 480 700 510 {lab=sense}
C {lab_pin.sym} 700 570 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP1 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 370 820 0 {lab=vdd}
N 820 400 880 400 {lab=vdd}
C {lab_pin.sym} 880 400 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 820 590 820 1000 {lab=vss}
N 820 560 880 560 {lab=vss}
C {lab_pin.sym} 880 560 0 1 {name=l24 sig_type=std_logic lab=vss}
N 780 400 760 400 {lab=sense}
N 760 400 760 560 {lab=sense}
N 760 560 780 560 {lab=sense}
N 820 430 820 530 {lab=flag}
C {lab_wire.sym} 820 480 3 0 {name=l25 sig_type=std_logic lab=flag}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 370 1020 0 {lab=vdd}
N 1020 400 1080 400 {lab=vdd}
C {lab_pin.sym} 1080 400 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1020 590 1020 1000 {lab=vss}
N 1020 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 1 {name=l27 sig_type=std_logic lab=vss}
N 980 400 960 400 {lab=flag}
N 960 400 960 560 {lab=flag}
N 960 560 980 560 {lab=flag}
N 1020 430 1020 530 {lab=rstb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MP3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 370 1220 0 {lab=vdd}
N 1220 400 1280 400 {lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1220 590 1220 1000 {lab=vss}
N 1220 560 1280 560 {lab=vss}
C {lab_pin.sym} 1280 560 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1180 400 1160 400 {lab=rstb}
N 1160 400 1160 560 {lab=rstb}
N 1160 560 1180 560 {lab=rstb}
N 1220 430 1220 530 {lab=rst}
N 620 480 760 480 {lab=sense}
N 820 480 960 480 {lab=flag}
N 1020 480 1160 480 {lab=rstb}
N 1220 480 1500 480 {lab=rst}
N 1100 480 1100 700 {lab=rstb}
C {capa.sym} 900 540 0 0 {name=CW_flag value=2f m=1}
N 900 480 900 510 {lab=flag}
C {lab_pin.sym} 900 570 0 0 {name=l30 sig_type=std_logic lab=vss}
T {first inverter; L = 0.25 um keeps
the pfet off at 125 C with sense
0.3 V below vdd and on at 0.9 V,
the nfet is the minimum width} 740 620 0 0 0.25 0.25 {}
T {second inverter drives rstb,
0.2 pF, and the hysteresis
switch} 960 780 0 0 0.25 0.25 {}
T {third inverter drives rst, 0.2 pF;
the lvt pfet holds rst at vdd
from 0.8 V at -40 C, L = 1 um
limits its leakage at 125 C} 1180 620 0 0 0.25 0.25 {}
