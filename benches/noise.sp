* fdsfi_ota input-referred noise density at 10 kHz, differential output over the differential input source
.param vin_cm=0.3

Vsupply vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm 0 {vdd / 2}

* INPUTS
* One source carries the differential input, split into halves about the common mode, so that it
* is the reference of the input-referred noise.
Vcommon common 0 {vin_cm}
Vdiff diff 0 dc 0 ac 1
Einp inp common diff 0 0.5
Einn inn common diff 0 -0.5

Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n a2p a2n a2cm a2cm fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
set num_threads=1
noise v(outp, outn) vdiff lin 1 10k 10k
setplot noise1

* The single point must be at 10 kHz and hold a positive density, or no figure is printed.
let density = inoise_spectrum
if abs(frequency - 10e3) < 1 and density > 0
  let en_10k_nv = density * 1e9
  print en_10k_nv
else
  echo Error: en_10k_nv is void because no input-referred noise was found at 10 kHz
end
.endc

.end
