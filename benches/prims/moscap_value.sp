* moscap_c1 gate capacitance at 1 MHz, b on vdd and the gate 0.6 V below it
Vb b 0 {vdd}
Vg g 0 dc {vdd - 0.6} ac 1
Xdut g b moscap_c1

.control
set num_threads=1
ac lin 1 1meg 1meg
let current = i(vb)
let valid = imag(current) gt 0 and abs(real(current)) lt 0.01 * imag(current)
let capacitance = real(abs(current) / (2 * pi * frequency) * 1e12)

* The current into b must lead the drive by 90 degrees within 0.01 rad. A cell without the
* capacitor, a short between g and b or a run that failed prints an error in place of the figure.
if valid
  let c_pf = capacitance
  print c_pf
else
  echo Error: c_pf is void because the current into b is not that of a capacitor
end
.endc

.end
