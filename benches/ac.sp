* fdsfi_ota open-loop differential gain from 10 mHz to 1 GHz, common-mode and supply rejection at 1 kHz
.param vin_cm=0.3

* SUPPLIES
Vsupply vdd 0 dc {vdd} ac 0
Vvss vss 0 0
Vvcm vcm 0 {vdd / 2}

* INPUTS
* One source carries the differential input, split into halves about the common mode.
Vcommon common 0 dc {vin_cm} ac 0
Vdiff diff 0 dc 0 ac 1
Einp inp common diff 0 0.5
Einn inn common diff 0 -0.5

Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n a2p a2n fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
set num_threads=1

* DIFFERENTIAL SWEEP
ac dec 100 10m 1g
let gain = db(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn)) * 180 / pi

* PEAK
let count = length(gain)
let index = 1
let top = 0
while index < count
  if gain[index] > gain[top]
    let top = index
  end
  let index = index + 1
end
let peak_db = gain[top]
let peak_hz = real(frequency[top])
let from_peak = gain - peak_db
set peak_hz = "$&peak_hz"

* CROSSINGS
* A crossing that is not found leaves its vector at -1 and makes ngspice print an error, so the run
* fails and no figure is printed for it.
let corner_hz = -1
let unity_hz = -1
meas ac corner_hz when from_peak=-3.0103 rise=last to=$peak_hz
meas ac unity_hz when gain=0 fall=1 from=$peak_hz
let gain_db = peak_db
print gain_db
if unity_hz > 0
  set unity_hz = "$&unity_hz"
  meas ac unity_phase find phase at=$unity_hz
  let ugf_mhz = unity_hz / 1e6
  let pm_deg = 180 + unity_phase
  print ugf_mhz pm_deg
else
  echo Error: ugf_mhz and pm_deg are void because the differential gain does not fall through 0 dB
end
if corner_hz > 0
  let xi1_hz = corner_hz
  print xi1_hz
else
  echo Error: xi1_hz is void because the differential gain has no lower -3 dB corner in the sweep
end

* REJECTION AT 1 KHZ
* Without mismatch the common-mode and supply paths give no differential output at all. Each ratio
* is capped at 200 dB, because signoff takes a figure that is not finite as no value.
ac lin 1 1k 1k
let dm_gain = mag(v(outp) - v(outn))
set dm_gain = "$&dm_gain"
alter @vdiff[acmag] = 0
alter @vcommon[acmag] = 1
ac lin 1 1k 1k
let cm_gain = mag(v(outp) - v(outn))
set cm_gain = "$&cm_gain"
alter @vcommon[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1k 1k
let supply_gain = mag(v(outp) - v(outn))
let dm_gain = $dm_gain
let cm_gain = $cm_gain
let floor = dm_gain * 1e-10
if cm_gain < floor
  let cm_gain = floor
end
if supply_gain < floor
  let supply_gain = floor
end
let cmrr_db = db(dm_gain / cm_gain)
let psrr_db = db(dm_gain / supply_gain)
print cmrr_db psrr_db
.endc

.end
