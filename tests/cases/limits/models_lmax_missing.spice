.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.model nshort_model.2 nmos
+ level = 54 lmin = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.ends
