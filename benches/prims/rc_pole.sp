* rc_section pole: -3 dB frequency from in to out, with the capacitor's bottom, the substrate and the shields at ground
Vin in 0 dc 0 ac 1
Vbot bot 0 0
Vsub sub 0 0
Vvss vss 0 0
Xdut in out bot sub vss rc_section

.control
set num_threads=1
ac dec 100 1e5 1e10
let gain = vdb(out)

* The response must start flat and fall through -3 dB inside the sweep. An open route, an open
* resistor or a missing capacitor leaves no crossing or no flat start, and prints an error.
meas ac crossing when gain=-3.0103 fall=1
if abs(gain[0]) < 0.01 and crossing > 0
  let pole_mhz = crossing / 1e6
  print pole_mhz
else
  echo Error: pole_mhz is void because out does not follow in at low frequency and fall through -3 dB
end
.endc

.end
