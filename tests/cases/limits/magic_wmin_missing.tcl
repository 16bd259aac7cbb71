proc sky130::sky130_fd_pr__pfet_01v8_lvt_defaults {} {
    return {w 0.42 l 0.35 m 1 nf 1 diffcov 100 polycov 100 \
		topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 \
		class mosfet}
}

proc sky130::sky130_fd_pr__pfet_01v8_defaults {} {
    return {w 0.42 l 0.15 lmin 0.15 wmin 0.42 class mosfet}
}
