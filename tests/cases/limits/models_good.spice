* Two wrappers in the layout of the kit's continuous FET models
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + delvto = 0

.model nshort_model.1 nmos
+ level = 54 lmin = 4.95e-07 lmax = 9.079999999999999E-7 wmin = 1.9995e-05
+ wmax = 1.01E-4 version = 4.5
.model nshort_model.2 nmos
+ level = 54
* a comment between continuation lines
+ lmin = 1.5E-7 lmax = 1.51E-7 wmin = 4.2E-7 wmax = 7E-7
.model nshort_model.3 nmos
+ level = 54 lmin = 4.95e-07 lmax = 9.079999999999999E-7 wmin = 1.9995e-05
+ wmax = 1.01E-4 version = 4.5
.model nshort_model_esd.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 2E-6
.ends sky130_fd_pr__nfet_01v8

.model nshort_model.9 nmos
+ level = 54 lmin = 1E-5 lmax = 2E-5 wmin = 1E-5 wmax = 2E-5

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
.model plowvt_model.1 pmos
+ level = 54 LMIN = 3.5E-7 LMAX = 5E-7 WMIN = 4.2E-7 WMAX = 1.01E-3
+ toxe = {4.148E-9*1.0}
.ends sky130_fd_pr__pfet_01v8_lvt
