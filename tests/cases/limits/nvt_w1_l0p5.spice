nfet_03v3_nvt at W=1 L=0.5, inside the model bins
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vd d 0 1.0
Vg g 0 1.0
X1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5

.control
op
print i(vd)
.endc
.end
