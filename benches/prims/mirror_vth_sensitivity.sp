* load_mirror ratio error per mV of threshold shift, one finger and each side, tt, bench of mirror_ratio.sp
.include models.spice
.include load_mirror.spice
.param vdd=1.2
.param iref=10u

Vsupply vdd 0 {vdd}
Iref vdd g {iref}
Vd1 g d1 0
Vs s 0 0
Vvss vss 0 0
Xdut d1 d2 g s vss load_mirror
Ehold hold 0 g 0 1
Vd2 hold d2 0

.control
set num_threads=1
op

* The reference must flow through the mirror as in mirror_ratio.sp; otherwise no figure is printed.
if abs(i(vd1) - @iref[dc]) > 0.02 * @iref[dc] or abs(i(vs) - i(vd1) - i(vd2)) > 0.02 * @iref[dc] or v(g) < 0 or v(g) > v(vdd)
  echo Error: the reference does not flow through the mirror
  quit 1
end
let ratio_error_pct = (i(vd2) / i(vd1) - 1) * 100
let gm_over_id = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id]
let vth_mv = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vth] * 1e3
let vgs_mv = v(g) * 1e3
print ratio_error_pct gm_over_id vth_mv vgs_mv
set nominal = $&ratio_error_pct

* ONE FINGER OF D2
alter @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
op
let finger_pct_per_mv = ((i(vd2) / i(vd1) - 1) * 100 - $nominal) / 0.1
set finger = $&finger_pct_per_mv
alter @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0

* SIDE D2
alter @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_2.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_3.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_4.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_5.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_6.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_7.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm2_8.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
op
let output_pct_per_mv = ((i(vd2) / i(vd1) - 1) * 100 - $nominal) / 0.1
set output = $&output_pct_per_mv
alter @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_2.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_3.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_4.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_5.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_6.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_7.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0
alter @m.xdut.xm2_8.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0

* SIDE D1
alter @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_2.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_3.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_4.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_5.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_6.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_7.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xm1_8.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.1m
op
let reference_pct_per_mv = ((i(vd2) / i(vd1) - 1) * 100 - $nominal) / 0.1
let finger_pct_per_mv = $finger
let output_pct_per_mv = $output
print finger_pct_per_mv output_pct_per_mv reference_pct_per_mv
.endc

.end
