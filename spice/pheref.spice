* ----------------------------------------------------------------------
* pheref.spice    pheref top level, wires the seven leaf cells
* ----------------------------------------------------------------------
* Hand-written. The leaf netlists come from xschem (build/netlist).

.subckt pheref vdd vss vref trim0 trim1 trim2 trim3 trim4

* core, every matched device
xcore vss unit_emitter ptat_top ctat_top vref rout_b4 rout_b3 rout_b2 rout_b1 rout_b0
+     a1_tail a1_drain_p a1_drain_n a2_tail a2_drain_p a2_drain_n pheref_core

* A1 closes the PTAT loop, A2 the voltage-to-current converter
xa1 vdd vss a1_tail a1_drain_p a1_drain_n ptat_gate ptat_gate pbias rst
+   pheref_ptat_amp
xa2 vdd vss a2_tail a2_drain_p a2_drain_n ctat_gate ptat_gate pbias rst
+   pheref_ctat_amp

* mirror, start-up and trim
xmirror vdd vss ptat_gate ctat_gate unit_emitter ptat_top ctat_top vref nbias pbias rstb
+       pheref_mirror
xstart vdd vss nbias ptat_gate start_sense rstb pheref_start
xtrim vdd vss trim4 trim3 trim2 trim1 trim0 rout_b4 rout_b3 rout_b2 rout_b1 rout_b0
+     pheref_trim

* lockout, holds both loops in reset while the supply is below their floor
xuvlo vdd vss rst rstb pheref_uvlo

.ends pheref
