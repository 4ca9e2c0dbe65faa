* ----------------------------------------------------------------------
* guess.spice    Starting guess of the ops, around Xdut
* ----------------------------------------------------------------------
* The gates follow the supply, since a guess set for 1.8 V leaves the first
* Newton step far in strong inversion at 1.98 V. The trim-string nodes get
* guesses of their own, or an op at ss, -40 C, 1.98 V can end on vref = 3 V.
.nodeset v(vref)=0.50 v(xdut.ptat_top)=0.76 v(xdut.xcore.q2_emitter)=0.71
+ v(xdut.unit_emitter)=0.76 v(xdut.ctat_top)=0.76 v(xdut.ptat_gate)={vdd-1.32}
+ v(xdut.ctat_gate)={vdd-1.38} v(xdut.rout_b4)=0.04 v(xdut.rout_b3)=0.02
+ v(xdut.rout_b2)=0.01 v(xdut.rout_b1)=0.005 v(xdut.rout_b0)=0.003
+ v(xdut.xa1.drive)=0.63 v(xdut.xa2.drive)=0.60
