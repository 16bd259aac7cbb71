* nulling_res resistance between r0 and r1 at 1 uA, with r1 and the substrate at ground
.param itest=1u

Itest 0 r0 {itest}
Vr1 r1 0 0
Vvss vss 0 0
Xdut r0 r1 vss nulling_res

.control
set num_threads=1
op
let through = i(vr1)

* The test current must return through r1 within 0.1%. A run that did not converge, an open or
* shorted cell, or a path to the substrate prints an error in place of a figure.
if abs(through - @itest[dc]) < 0.001 * @itest[dc] and v(r0) > 0
  let resistance_kohm = v(r0) / through / 1000
  print resistance_kohm
else
  echo Error: resistance_kohm is void because the test current does not flow from r0 to r1
end
.endc

.end
