* ----------------------------------------------------------------------
* guess.spice    Starting guess of the ops, around Xdut
* ----------------------------------------------------------------------
* Every named node is guessed, as in the trimmed bench: a node left out let
* the first Newton step miss, and source stepping then found false solutions
* of the res_xhigh_po strings (vref = 3 V at ss, -40 C, 1.98 V). The nodes
* that follow the supply are written relative to it.
.nodeset v(vref)=0.50 v(xdut.ptat_top)=0.70 v(xdut.xcore.q2_emitter)=0.643
+ v(xdut.unit_emitter)=0.70 v(xdut.ctat_top)=0.70 v(xdut.ptat_gate)={vdd-1.20}
+ v(xdut.ctat_gate)={vdd-1.23} v(xdut.rout_b4)=0.046 v(xdut.rout_b3)=0.0001
+ v(xdut.rout_b2)=0.0001 v(xdut.rout_b1)=0.0001 v(xdut.rout_b0)=0.0001
+ v(xdut.xcore.rfix_half)=0.0486 v(xdut.a1_tail)=1.09 v(xdut.a1_drain_p)=0.44
+ v(xdut.a1_drain_n)=0.42 v(xdut.xa1.comp)=0.42 v(xdut.xa1.drive)=0.62
+ v(xdut.xa1.nd_source)=0.102 v(xdut.a2_tail)=1.05 v(xdut.a2_drain_p)=0.43
+ v(xdut.a2_drain_n)=0.42 v(xdut.xa2.comp)=0.42 v(xdut.xa2.drive)=0.64
+ v(xdut.xa2.nd_source)=0.101 v(xdut.pbias)={vdd-1.20} v(xdut.nbias)=0.655
+ v(xdut.start_sense)=0.035 v(xdut.xstart.pull)={vdd-0.22} v(xdut.xstart.pullb)={vdd}
+ v(xdut.xstart.refb)={vdd} v(xdut.xstart.injg)=0.009 v(xdut.xstart.injs)=0
+ v(xdut.rst)=0 v(xdut.rstb)={vdd} v(xdut.xuvlo.base)={0.707*vdd}
+ v(xdut.xuvlo.tap)={0.189*vdd} v(xdut.xuvlo.mid)={0.040*vdd} v(xdut.xuvlo.c1)={vdd-0.49}
+ v(xdut.xuvlo.c2)={vdd-0.46} v(xdut.xuvlo.e)={0.664*vdd-0.577}
+ v(xdut.xuvlo.e2)={0.664*vdd-0.508} v(xdut.xuvlo.n1)=0.52 v(xdut.xuvlo.f)=0.03
+ v(xdut.xuvlo.s)={vdd-0.015} v(xdut.xuvlo.x)=0 v(xdut.xuvlo.p4)={vdd}
