nfet_03v3_nvt at W=1 L=1, past the longest model bin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vd d 0 1.0
Vg g 0 1.0
X1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=1

.control
op
print i(vd)
.endc
.end
