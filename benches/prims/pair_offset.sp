* input_pair offset at a 20 uA tail, drains held at 0.4 V
.param vcm=0.3
.param itail=20u

Vsupply vdd 0 {vdd}
Itail vdd s {itail}
Vda da 0 0.4
Vdb db 0 0.4
Vgb gb 0 {vcm}
Xdut da db ga gb s s input_pair

* SERVO
* offset_uv is the voltage added to gate A, gb held at vcm, that makes the drain currents equal
Bservo ga 0 V = v(gb) + 1e9 * (i(Vda) - i(Vdb))

.control
set num_threads=1
op
let half = @itail[dc] / 2
let side_a = i(vda)
let side_b = i(vdb)

* Each drain must carry half the tail within 2%. A run that did not converge, or a pair
* that lost a side or leaks the tail elsewhere, prints an error in place of a figure.
if abs(side_a - half) < 0.02 * half and abs(side_b - half) < 0.02 * half
  let offset_uv = (v(ga) - v(gb)) * 1e6
  print offset_uv
else
  echo Error: offset_uv is void because the drains do not carry half the tail each
end
.endc

.end
