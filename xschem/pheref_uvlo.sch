v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pheref_uvlo: under-voltage lockout, rst high while vdd is low} 0 -960 0 0 0.5 0.5 {}
C {iopin.sym} 0 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -320 0 1 {name=p2 lab=vss}
C {iopin.sym} 2160 -120 0 0 {name=p3 lab=rst}
C {iopin.sym} 2160 -80 0 0 {name=p4 lab=rstb}
T {divider, res_xhigh_po units of L = 73.2 um;
base = 0.70 of vdd in reset, which puts the
release near 1.53 V at -40 C; RT_4 is
shortened to centre it} -330 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 100 0 0 {name=RT_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 220 0 0 {name=RT_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 190 0 0 {name=l4 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 100 250 0 0 {name=l5 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 80 220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 340 0 0 {name=RT_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 310 0 0 {name=l7 sig_type=std_logic lab=rt2}
C {lab_pin.sym} 100 370 0 0 {name=l8 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 80 340 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 460 0 0 {name=RT_4 L=64 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 430 0 0 {name=l10 sig_type=std_logic lab=rt3}
C {lab_pin.sym} 100 490 0 0 {name=l11 sig_type=std_logic lab=base}
C {lab_pin.sym} 80 460 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 580 0 0 {name=RB_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 550 0 0 {name=l13 sig_type=std_logic lab=base}
C {lab_pin.sym} 100 610 0 0 {name=l14 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 80 580 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 700 0 0 {name=RB_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l16 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 100 730 0 0 {name=l17 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 80 700 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 820 0 0 {name=RB_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 790 0 0 {name=l19 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 100 850 0 0 {name=l20 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 80 820 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 940 0 0 {name=RB_4 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 910 0 0 {name=l22 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 100 970 0 0 {name=l23 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 80 940 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1060 0 0 {name=RB_5 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1030 0 0 {name=l25 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 100 1090 0 0 {name=l26 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 80 1060 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1180 0 0 {name=RB_6 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1150 0 0 {name=l28 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 100 1210 0 0 {name=l29 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 80 1180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1300 0 0 {name=RB_7 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1270 0 0 {name=l31 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 100 1330 0 0 {name=l32 sig_type=std_logic lab=tap}
C {lab_pin.sym} 80 1300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1420 0 0 {name=RB_8 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1390 0 0 {name=l34 sig_type=std_logic lab=tap}
C {lab_pin.sym} 100 1450 0 0 {name=l35 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 80 1420 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1540 0 0 {name=RB_9 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1510 0 0 {name=l37 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 100 1570 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 80 1540 0 0 {name=l39 sig_type=std_logic lab=vss}
T {RH adds the hysteresis, about
20 mV static and 29 to 42 mV on
a 1 mV/us ramp} -260 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 1660 0 0 {name=RH L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1630 0 0 {name=l40 sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 1690 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1660 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gated by f, not by rst, so the
threshold moves as soon as f
starts to fall; this shortens
the lag on slow ramps} 290 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1660 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1630 0 1 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 1660 0 0 {name=l44 sig_type=std_logic lab=f}
C {lab_pin.sym} 260 1690 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1660 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 240 460 0 0 {name=CW_base value=5f m=1}
C {lab_pin.sym} 240 430 0 1 {name=l47 sig_type=std_logic lab=base}
C {lab_pin.sym} 240 490 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Brokaw pair: the collector currents are equal when
base = VBE1 + 2 (R2/R1) VT ln 8 with R2/R1 = 3.5,
about 1.03 V at 27 C falling 0.6 mV/K, so the
release hangs on resistor ratios and VBE only and
falls with the loops' floor; 50 to 90 nA a side} 400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/npn_05v5.sym} 420 220 0 0 {name=Q1 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l49 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 220 0 0 {name=l50 sig_type=std_logic lab=base}
C {lab_pin.sym} 440 250 0 1 {name=l51 sig_type=std_logic lab=e}
C {lab_pin.sym} 440 220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 560 220 0 0 {name=Q2_1 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 220 0 0 {name=l54 sig_type=std_logic lab=base}
C {lab_pin.sym} 580 250 0 1 {name=l55 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 220 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 680 220 0 0 {name=Q2_2 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=l57 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 220 0 0 {name=l58 sig_type=std_logic lab=base}
C {lab_pin.sym} 700 250 0 1 {name=l59 sig_type=std_logic lab=e2}
C {lab_pin.sym} 700 220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 800 220 0 0 {name=Q2_3 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 220 0 0 {name=l62 sig_type=std_logic lab=base}
C {lab_pin.sym} 820 250 0 1 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 220 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 920 220 0 0 {name=Q2_4 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 940 190 0 1 {name=l65 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 220 0 0 {name=l66 sig_type=std_logic lab=base}
C {lab_pin.sym} 940 250 0 1 {name=l67 sig_type=std_logic lab=e2}
C {lab_pin.sym} 940 220 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 560 340 0 0 {name=Q2_5 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 580 310 0 1 {name=l69 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 340 0 0 {name=l70 sig_type=std_logic lab=base}
C {lab_pin.sym} 580 370 0 1 {name=l71 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 340 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 680 340 0 0 {name=Q2_6 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 700 310 0 1 {name=l73 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 340 0 0 {name=l74 sig_type=std_logic lab=base}
C {lab_pin.sym} 700 370 0 1 {name=l75 sig_type=std_logic lab=e2}
C {lab_pin.sym} 700 340 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 800 340 0 0 {name=Q2_7 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 340 0 0 {name=l78 sig_type=std_logic lab=base}
C {lab_pin.sym} 820 370 0 1 {name=l79 sig_type=std_logic lab=e2}
C {lab_pin.sym} 820 340 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/npn_05v5.sym} 920 340 0 0 {name=Q2_8 model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {lab_pin.sym} 940 310 0 1 {name=l81 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 340 0 0 {name=l82 sig_type=std_logic lab=base}
C {lab_pin.sym} 940 370 0 1 {name=l83 sig_type=std_logic lab=e2}
C {lab_pin.sym} 940 340 0 1 {name=l84 sig_type=std_logic lab=vss}
T {R1, two units} 1130 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 220 0 0 {name=R1_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 190 0 0 {name=l85 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1100 250 0 0 {name=l86 sig_type=std_logic lab=r1m1}
C {lab_pin.sym} 1080 220 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 340 0 0 {name=R1_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 310 0 0 {name=l88 sig_type=std_logic lab=r1m1}
C {lab_pin.sym} 1100 370 0 0 {name=l89 sig_type=std_logic lab=e}
C {lab_pin.sym} 1080 340 0 0 {name=l90 sig_type=std_logic lab=vss}
T {R2, seven units; a smaller
R2/R1 lowers the PTAT share,
the TC and the mismatch gain} 1180 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 100 0 0 {name=R2_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 70 0 0 {name=l91 sig_type=std_logic lab=e}
C {lab_pin.sym} 1240 130 0 0 {name=l92 sig_type=std_logic lab=r2m1}
C {lab_pin.sym} 1220 100 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 220 0 0 {name=R2_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 190 0 0 {name=l94 sig_type=std_logic lab=r2m1}
C {lab_pin.sym} 1240 250 0 0 {name=l95 sig_type=std_logic lab=r2m2}
C {lab_pin.sym} 1220 220 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 340 0 0 {name=R2_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 310 0 0 {name=l97 sig_type=std_logic lab=r2m2}
C {lab_pin.sym} 1240 370 0 0 {name=l98 sig_type=std_logic lab=r2m3}
C {lab_pin.sym} 1220 340 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 460 0 0 {name=R2_4 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 430 0 0 {name=l100 sig_type=std_logic lab=r2m3}
C {lab_pin.sym} 1240 490 0 0 {name=l101 sig_type=std_logic lab=r2m4}
C {lab_pin.sym} 1220 460 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 580 0 0 {name=R2_5 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 550 0 0 {name=l103 sig_type=std_logic lab=r2m4}
C {lab_pin.sym} 1240 610 0 0 {name=l104 sig_type=std_logic lab=r2m5}
C {lab_pin.sym} 1220 580 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 700 0 0 {name=R2_6 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 670 0 0 {name=l106 sig_type=std_logic lab=r2m5}
C {lab_pin.sym} 1240 730 0 0 {name=l107 sig_type=std_logic lab=r2m6}
C {lab_pin.sym} 1220 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 820 0 0 {name=R2_7 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 790 0 0 {name=l109 sig_type=std_logic lab=r2m6}
C {lab_pin.sym} 1240 850 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 820 0 0 {name=l111 sig_type=std_logic lab=vss}
T {collector mirrors, lvt 8/6 um in weak inversion, each source
degenerated by three units (about 0.1 V): the degeneration
holds the release sigma near 14 mV with little gate area, so
the diode nodes settle within a few us of a 10 us power-up;
the low VSG keeps each collector below the base by at most
0.45 V at -40 C and near the base at 125 C} 400 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=MPA1 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l112 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 400 -200 0 0 {name=l113 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 -170 0 1 {name=l114 sig_type=std_logic lab=c1}
C {lab_pin.sym} 440 -200 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MPC1 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l116 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 540 -200 0 0 {name=l117 sig_type=std_logic lab=c1}
C {lab_pin.sym} 580 -170 0 1 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -200 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MPA2 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l120 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 680 -200 0 0 {name=l121 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 -170 0 1 {name=l122 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 -200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -200 0 0 {name=MPB2 L=6 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l124 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 820 -200 0 0 {name=l125 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 -170 0 1 {name=l126 sig_type=std_logic lab=f}
C {lab_pin.sym} 860 -200 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -620 0 0 {name=RDA1_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -650 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -590 0 0 {name=l196 sig_type=std_logic lab=rda11}
C {lab_pin.sym} 420 -620 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -500 0 0 {name=RDA1_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -530 0 0 {name=l198 sig_type=std_logic lab=rda11}
C {lab_pin.sym} 440 -470 0 0 {name=l199 sig_type=std_logic lab=rda12}
C {lab_pin.sym} 420 -500 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 440 -380 0 0 {name=RDA1_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -410 0 0 {name=l201 sig_type=std_logic lab=rda12}
C {lab_pin.sym} 440 -350 0 0 {name=l202 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 420 -380 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 -620 0 0 {name=RDC1_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -650 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -590 0 0 {name=l205 sig_type=std_logic lab=rdc11}
C {lab_pin.sym} 560 -620 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 -500 0 0 {name=RDC1_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -530 0 0 {name=l207 sig_type=std_logic lab=rdc11}
C {lab_pin.sym} 580 -470 0 0 {name=l208 sig_type=std_logic lab=rdc12}
C {lab_pin.sym} 560 -500 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 -380 0 0 {name=RDC1_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -410 0 0 {name=l210 sig_type=std_logic lab=rdc12}
C {lab_pin.sym} 580 -350 0 0 {name=l211 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 560 -380 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -620 0 0 {name=RDA2_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -650 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -590 0 0 {name=l214 sig_type=std_logic lab=rda21}
C {lab_pin.sym} 700 -620 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -500 0 0 {name=RDA2_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -530 0 0 {name=l216 sig_type=std_logic lab=rda21}
C {lab_pin.sym} 720 -470 0 0 {name=l217 sig_type=std_logic lab=rda22}
C {lab_pin.sym} 700 -500 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -380 0 0 {name=RDA2_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -410 0 0 {name=l219 sig_type=std_logic lab=rda22}
C {lab_pin.sym} 720 -350 0 0 {name=l220 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 700 -380 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -620 0 0 {name=RDB2_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -650 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -590 0 0 {name=l223 sig_type=std_logic lab=rdb21}
C {lab_pin.sym} 840 -620 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -500 0 0 {name=RDB2_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -530 0 0 {name=l225 sig_type=std_logic lab=rdb21}
C {lab_pin.sym} 860 -470 0 0 {name=l226 sig_type=std_logic lab=rdb22}
C {lab_pin.sym} 840 -500 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -380 0 0 {name=RDB2_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -410 0 0 {name=l228 sig_type=std_logic lab=rdb22}
C {lab_pin.sym} 860 -350 0 0 {name=l229 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 840 -380 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 600 0 0 {name=RDNA_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l231 sig_type=std_logic lab=sna}
C {lab_pin.sym} 480 630 0 0 {name=l232 sig_type=std_logic lab=rdna1}
C {lab_pin.sym} 460 600 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 720 0 0 {name=RDNA_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 690 0 0 {name=l234 sig_type=std_logic lab=rdna1}
C {lab_pin.sym} 480 750 0 0 {name=l235 sig_type=std_logic lab=rdna2}
C {lab_pin.sym} 460 720 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 840 0 0 {name=RDNA_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 810 0 0 {name=l237 sig_type=std_logic lab=rdna2}
C {lab_pin.sym} 480 870 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 840 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=RDNB_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l240 sig_type=std_logic lab=snb}
C {lab_pin.sym} 600 630 0 0 {name=l241 sig_type=std_logic lab=rdnb1}
C {lab_pin.sym} 580 600 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 720 0 0 {name=RDNB_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 690 0 0 {name=l243 sig_type=std_logic lab=rdnb1}
C {lab_pin.sym} 600 750 0 0 {name=l244 sig_type=std_logic lab=rdnb2}
C {lab_pin.sym} 580 720 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 840 0 0 {name=RDNB_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 810 0 0 {name=l246 sig_type=std_logic lab=rdnb2}
C {lab_pin.sym} 600 870 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 840 0 0 {name=l248 sig_type=std_logic lab=vss}
T {equalizes the collector diodes while the
low-supply detector holds reset, so neither
starts from vdd when the pair turns on} 960 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MEQ L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l249 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 -200 0 0 {name=l250 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 -170 0 1 {name=l251 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1020 -200 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {holds f high while the low-supply
detector holds reset, so the pair
starts from its reset state} 1180 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=MPF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -460 0 0 {name=l254 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 -430 0 1 {name=l255 sig_type=std_logic lab=f}
C {lab_pin.sym} 1220 -460 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {f is pulled up by the copy of Q2's current and
down by the copy of Q1's, so it is high (reset)
until Q1 carries more; nfet 2/6 um, degenerated} 560 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=MNA L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l128 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 -40 0 0 {name=l129 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -10 0 1 {name=l130 sig_type=std_logic lab=sna}
C {lab_pin.sym} 580 -40 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -40 0 0 {name=MNB L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 1 {name=l132 sig_type=std_logic lab=f}
C {lab_pin.sym} 820 -40 0 0 {name=l133 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 -10 0 1 {name=l134 sig_type=std_logic lab=snb}
C {lab_pin.sym} 860 -40 0 1 {name=l135 sig_type=std_logic lab=vss}
C {capa.sym} 980 -40 0 0 {name=CW_f value=2f m=1}
C {lab_pin.sym} 980 -70 0 1 {name=l136 sig_type=std_logic lab=f}
C {lab_pin.sym} 980 -10 0 1 {name=l137 sig_type=std_logic lab=vss}
T {low-supply detector: below about 1.3 V at -40 C
and 1.0 V at 125 C the npn pair carries too
little current to decide quickly, so s falls and
x forces reset; MPW at 0.81 of vdd, seven units
of load, about 0.45 uA at 1.8 V} 1380 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -200 0 0 {name=MPW L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -200 0 0 {name=l139 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1400 -170 0 1 {name=l140 sig_type=std_logic lab=s}
C {lab_pin.sym} 1400 -200 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -40 0 0 {name=RC_1 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -70 0 0 {name=l142 sig_type=std_logic lab=s}
C {lab_pin.sym} 1400 -10 0 0 {name=l143 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1380 -40 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 80 0 0 {name=RC_2 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 50 0 0 {name=l145 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1400 110 0 0 {name=l146 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1380 80 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 200 0 0 {name=RC_3 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l148 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1400 230 0 0 {name=l149 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 1380 200 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 320 0 0 {name=RC_4 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 290 0 0 {name=l151 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 1400 350 0 0 {name=l152 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 1380 320 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 440 0 0 {name=RC_5 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 410 0 0 {name=l154 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 1400 470 0 0 {name=l155 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 1380 440 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 560 0 0 {name=RC_6 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 530 0 0 {name=l157 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 1400 590 0 0 {name=l158 sig_type=std_logic lab=rc6}
C {lab_pin.sym} 1380 560 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 680 0 0 {name=RC_7 L=73.2 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 650 0 0 {name=l160 sig_type=std_logic lab=rc6}
C {lab_pin.sym} 1400 710 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 680 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -200 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l164 sig_type=std_logic lab=s}
C {lab_pin.sym} 1560 -170 0 1 {name=l165 sig_type=std_logic lab=x}
C {lab_pin.sym} 1560 -200 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -40 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -70 0 1 {name=l167 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 -40 0 0 {name=l168 sig_type=std_logic lab=s}
C {lab_pin.sym} 1560 -10 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -40 0 1 {name=l170 sig_type=std_logic lab=vss}
T {rstb = NOR(f, x): either the pair or the
low-supply detector holds reset} 1680 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -240 0 0 {name=MP4A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -240 0 0 {name=l172 sig_type=std_logic lab=f}
C {lab_pin.sym} 1720 -210 0 1 {name=l173 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1720 -240 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -120 0 0 {name=MP4B L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l175 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1680 -120 0 0 {name=l176 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 -90 0 1 {name=l177 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1720 -120 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN4A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l179 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1680 0 0 0 {name=l180 sig_type=std_logic lab=f}
C {lab_pin.sym} 1720 30 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 0 0 0 {name=MN4B L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l183 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1820 0 0 0 {name=l184 sig_type=std_logic lab=x}
C {lab_pin.sym} 1860 30 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 0 0 1 {name=l186 sig_type=std_logic lab=vss}
T {inverter drives rst, 0.2 pF; the lvt
pfet holds rst at vdd from 0.8 V at
-40 C, L = 1 um limits its leakage
at 125 C} 1980 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MP3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l188 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2020 -170 0 1 {name=l189 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 -200 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l191 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1980 -40 0 0 {name=l192 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2020 -10 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -40 0 1 {name=l194 sig_type=std_logic lab=vss}
