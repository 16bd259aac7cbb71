* miller_cap plate-to-plate capacitance of each capacitor at 1 MHz, and the split mismatch
Vtop1 top1 0 dc 0 ac 1
Vbot1 bot1 0 0
Vtop2 top2 0 dc 0 ac 0
Vbot2 bot2 0 0
Xdut top1 bot1 top2 bot2 miller_cap

.control
set num_threads=1

* FIRST CAPACITOR, TOP1 DRIVEN
* Each run leaves its own plot, so the figures pass to the next run as variables.
ac lin 1 1meg 1meg
let current = i(vbot1)
let valid = imag(current) gt 0 and abs(real(current)) lt 0.01 * imag(current)
let capacitance = real(abs(current) / (2 * pi * frequency) * 1e12)
set valid1 = $&valid
set c1 = $&capacitance

* SECOND CAPACITOR, TOP2 DRIVEN
alter @vtop1[acmag] = 0
alter @vtop2[acmag] = 1
ac lin 1 1meg 1meg
let current = i(vbot2)
let valid = imag(current) gt 0 and abs(real(current)) lt 0.01 * imag(current)
let capacitance = real(abs(current) / (2 * pi * frequency) * 1e12)
set valid2 = $&valid
set c2 = $&capacitance

* The current into each bottom plate must lead the drive by 90 degrees within 0.01 rad. A cell
* without the capacitor, a short between its plates or a run that failed prints an error in
* place of the figures.
if $valid1
  let c1_pf = $c1
  print c1_pf
else
  echo Error: c1_pf is void because the current into bot1 is not that of a capacitor
end
if $valid2
  let c2_pf = $c2
  print c2_pf
else
  echo Error: c2_pf is void because the current into bot2 is not that of a capacitor
end
if $valid1 and $valid2
  let mismatch_pct = ($c1 - $c2) / (($c1 + $c2) / 2) * 100
  print mismatch_pct
else
  echo Error: mismatch_pct is void because a capacitor was not measured
end
.endc

.end
