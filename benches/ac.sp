* fdsfi_ota differential gain with the offset loop opened at AC, its lower corner with the loop closed, rejection at 1 kHz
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

Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n fip fin a2cm a2cm fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

* OFFSET LOOP BREAK
* The values below close the offset loop, as the comparison tests that reuse this part of the deck
* expect, and give the response of fip joined to a2p to within 1e-7 at tt. The first sweep alters
* them to 1e15 H and 1 F, which still join A2's outputs to fip and fin at DC, so the loop keeps its
* operating point, and hold fip and fin at AC ground.
Lbreakp a2p fip 1e-12
Lbreakn a2n fin 1e-12
Cbreakp fip vss 1e-18
Cbreakn fin vss 1e-18

.control
set num_threads=1

* OPENED SWEEP
alter @lbreakp[inductance] = 1e15
alter @lbreakn[inductance] = 1e15
alter @cbreakp[capacitance] = 1
alter @cbreakn[capacitance] = 1
ac dec 50 10m 1g
let gain = db(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn)) * 180 / pi
set open_plot = $curplot

* MIDBAND GAIN
let gain_db = vecmax(gain)
print gain_db

* UNITY CROSSING
* A gain that does not fall through 0 dB after its peak prints ugf_mhz = 0 and pm_deg = -180, the
* failing ends of their rows, since a failed measure would void every figure of the run.
if gain_db > 0 and gain[length(gain) - 1] < 0
  let peak_hz = vecmin(real(frequency) + 1e30 * (gain lt gain_db))
  set peak_hz = "$&peak_hz"
  meas ac unity_hz when gain=0 fall=1 from=$peak_hz
  set unity_hz = "$&unity_hz"
  meas ac unity_phase find phase at=$unity_hz
  let ugf_mhz = unity_hz / 1e6
  let pm_deg = 180 + unity_phase
else
  let ugf_mhz = 0
  let pm_deg = -180
end
print ugf_mhz pm_deg

* CLOSED SWEEP
alter @lbreakp[inductance] = 1e-12
alter @lbreakn[inductance] = 1e-12
alter @cbreakp[capacitance] = 1e-18
alter @cbreakn[capacitance] = 1e-18
ac dec 50 10m 100k
let from_midband = db(v(outp) - v(outn)) - {$open_plot}.gain_db

* LOWER CORNER
* A response already within 3 dB of the midband gain at 10 mHz, as from an offset loop without gain,
* prints the sweep's start, and one that never comes within 3 dB prints the sweep's end. Both ends
* fail the xi1 row.
if from_midband[0] >= -3.0103
  let xi1_hz = 0.01
else
  if vecmax(from_midband) > -3.0103
    meas ac corner_hz when from_midband=-3.0103 rise=1
    let xi1_hz = corner_hz
  else
    let xi1_hz = 1e5
  end
end
print xi1_hz

* REJECTION AT 1 KHZ
* Each ratio is capped at 200 dB. A stand-in or a netlist whose two paths are exactly balanced gives
* no differential output, and signoff takes a figure that is not finite as no value. The real
* netlist is not balanced even without mismatch, because the finger positions in the mirror rows
* give the two devices of a pair different stress terms (sa, sb) in the kit's models. The
* differential gain is read at the closed sweep's own 1 kHz point, which saves an operating point.
let closed_magnitude = mag(v(outp) - v(outn))
meas ac dm_gain find closed_magnitude at=1k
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
