* input_pair offset per mV of threshold shift, one finger and one side, tt, bench of pair_offset.sp
.include models.spice
.include input_pair.spice
.param vdd=1.2
.param vcm=0.3
.param itail=20u

Vsupply vdd 0 {vdd}
Itail vdd s {itail}
Vda da 0 0.4
Vdb db 0 0.4
Vgb gb 0 {vcm}
Xdut da db ga gb s s input_pair
Bservo ga 0 V = v(gb) + 1e9 * (i(Vda) - i(Vdb))

.control
set num_threads=1
op

* Each drain must carry half the tail within 2%, as in pair_offset.sp; otherwise no figure is printed.
let half = @itail[dc] / 2
if abs(i(vda) - half) > 0.02 * half or abs(i(vdb) - half) > 0.02 * half
  echo Error: the drains do not carry half the tail each
  quit 1
end
let offset_uv = (v(ga) - v(gb)) * 1e6
let gm_over_id = @m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[id])
let vth_mv = abs(@m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[vth]) * 1e3
print offset_uv gm_over_id vth_mv
set nominal = $&offset_uv

* ONE FINGER
alter @m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
op
let finger_uv_per_mv = ((v(ga) - v(gb)) * 1e6 - $nominal) / 0.1
set finger = $&finger_uv_per_mv
alter @m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0

* SIDE A
alter @m.xdut.xa1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa3.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa4.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa5.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa6.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa7.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
alter @m.xdut.xa8.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.1m
op
let side_uv_per_mv = ((v(ga) - v(gb)) * 1e6 - $nominal) / 0.1
let finger_uv_per_mv = $finger
print finger_uv_per_mv side_uv_per_mv
.endc

.end
