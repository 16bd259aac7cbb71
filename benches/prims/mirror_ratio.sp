* load_mirror ratio error at a 10 uA reference, d2 held at the voltage of d1
.param iref=10u

Vsupply vdd 0 {vdd}
Iref vdd g {iref}
Vd1 g d1 0
Vs s 0 0
Vvss vss 0 0
Xdut d1 d2 g s vss load_mirror

* OUTPUT HELD AT THE DIODE
Ehold hold 0 g 0 1
Vd2 hold d2 0

.control
set num_threads=1
op
let reference = i(vd1)
let output = i(vd2)
let returned = i(vs)

* The reference must enter d1, come back out of s with the output's current, and leave the diode
* inside the supply. A run that did not converge, or a mirror that loses its reference to vss or
* has no device on d1, prints an error in place of a figure.
if abs(reference - @iref[dc]) < 0.02 * @iref[dc] and abs(returned - reference - output) < 0.02 * @iref[dc] and v(g) > 0 and v(g) < v(vdd)
  let ratio_error_pct = (output / reference - 1) * 100
  print ratio_error_pct
else
  echo Error: ratio_error_pct is void because the reference does not flow through the mirror
end
.endc

.end
