* restc_resistors.spice    Made-up resistor models in the kit's layout
* Made up to test the resistor copy, not a kit file.

.subckt  sky130_fd_pr__res_generic_po r0 r1 mult=1
+ w=1 l=1
rbody r0 r1 rmodel r = {48.2*l/w}
.model rmodel r tc1 = -1e-4 tnom = 25
.ends sky130_fd_pr__res_generic_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  rbody = {sheet_rs*l/w}
rend1 r0 t1 reshead r = {100}
rend2 t2 r1 reshead r = {100}

rbody t1 t2 resbody r = {rbody*(1+0.1*abs(v(t1,t2)))*
+ (1.2+0.04*tanh(v(sub,r1))) / 1.2 }

.model resbody r tc1 = {-1.0e-3-5e-7*sheet_rs} tc2 = 3e-6 tnom = 25

.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
