proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {
    return {w 2.00 l 2.00 carea 2.00 class capacitor lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0}
}

proc sky130::sky130_fd_pr__res_high_po_0p35_defaults {} {
    return {w 0.350 l 0.50 wmin 0.350 lmin 0.50 rho 319.8 term 194.82 wmax 0.700}
}

proc sky130::sky130_fd_pr__res_high_po_0p69_defaults {} {
    return {w 0.690 l 1.00 wmin 0.690 lmin 0.50 rho 3l9.8 term 194.82 wmax 0.690}
}
