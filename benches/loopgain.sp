* fdsfi_ota loop gains by probes: differential loop in unity feedback, output CMFB loop, offset loop, A2 common-mode loop
.param vin_cm=0.3

Vsupply vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm 0 {vdd / 2}
Xdut vdd vss inp inn outp outn vcm cmo cmi a2p a2n fip fin a2co a2ci fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

* PROBES
* The differential and offset loops are broken where the broken node drives only gates or a high
* resistance, so a voltage probe alone gives their loop gains. The inputs are the gates of the input
* pair, fed from ideal sources, and fip and fin are the first pseudo-resistors of the filters, far
* above the output resistance of A2. The CMFB and A2 common-mode loops take a current probe as well.
* Each probe is a wire at DC, and only one loop is driven in each sweep.
Vprobe_dmp inp feedn dc 0 ac 0.5
Vprobe_dmn inn feedp dc 0 ac 0.5 180
Vprobe_cm cmi cmo dc 0 ac 0
Iprobe_cm 0 cmi dc 0 ac 0
Vprobe_osp fip a2p dc 0 ac 0
Vprobe_osn fin a2n dc 0 ac 0 180
Vprobe_a2 a2ci a2co dc 0 ac 0
Iprobe_a2 0 a2ci dc 0 ac 0

* LEVEL SHIFTS
* Each input takes half the differential output about 0.3 V, so the differential loop is in unity
* feedback while the inputs' common mode stays at 0.3 V. Feeding back the output common mode as
* well would make a second CM loop through the input pair, which latches the outputs at vdd. The
* shifts are set to zero gain for the other loops, which are measured with the differential loop
* open, where the offset loop has its full gain.
Vinput_cm input_cm 0 {vin_cm}
Eshiftp feedp input_cm outp outn 0.5
Eshiftn feedn input_cm outn outp 0.5

.control
set num_threads=1

* Each loop gain T = -returned / injected must be positive at 10 mHz, where every loop is at its
* DC gain, and must fall through 1 inside the sweep. A loop that does neither cannot hold its
* operating point, so it prints a margin of -180, and the differential loop a unity frequency of 0.
* A failed measure would print an error that voids the whole run, and the other loops with it, so
* the crossing is looked for in the vector first. Otherwise the phase is unwrapped from 10 mHz and
* the margin is read where |T| falls through 1.

* DIFFERENTIAL LOOP
ac dec 100 10m 1g
let loop = -(v(feedn) - v(feedp)) / (v(inp) - v(inn))
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_last = loop_mag[length(loop_mag) - 1]
if real(loop[0]) > 0 and vecmax(loop_mag) > 1 and loop_last < 1
  meas ac dm_crossing_hz when loop_mag=1 fall=1
  set crossing = "$&dm_crossing_hz"
  meas ac dm_crossing_deg find loop_phase at=$crossing
  let dm_ugf_mhz = dm_crossing_hz / 1e6
  let dm_pm_deg = 180 + dm_crossing_deg
else
  let dm_ugf_mhz = 0
  let dm_pm_deg = -180
end
print dm_ugf_mhz dm_pm_deg

* CMFB LOOP
alter @vprobe_dmp[acmag] = 0
alter @vprobe_dmn[acmag] = 0
alter @eshiftp[gain] = 0
alter @eshiftn[gain] = 0
alter @vprobe_cm[acmag] = 1
ac dec 100 10m 1g
let voltage_ratio = -v(cmo) / v(cmi)
set voltage_plot = $curplot

* cmi drives the load gates, whose capacitance falls below cmo's diode impedance within a decade of
* the crossover, so the voltage ratio alone reads high there. A second sweep injects a current at
* cmi, and Middlebrook's combination of the two ratios gives the loop gain.
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 100 10m 1g
* The probe's current d flows from cmi into the driver, so the driver gives -d to the node and the
* gates take 1 - d, and Ti = d / (1 - d). T = (Tv Ti - 1) / (Tv + Ti + 2) is written over 1 - d, so
* that a driver of zero impedance (d = 1) gives T = Tv without a division by 0.
let into_driver = i(vprobe_cm)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop = (voltage_ratio * into_driver - 1 + into_driver) / ((voltage_ratio + 2) * (1 - into_driver) + into_driver)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_last = loop_mag[length(loop_mag) - 1]
if real(loop[0]) > 0 and vecmax(loop_mag) > 1 and loop_last < 1
  meas ac cm_crossing_hz when loop_mag=1 fall=1
  set crossing = "$&cm_crossing_hz"
  meas ac cm_crossing_deg find loop_phase at=$crossing
  let cm_pm_deg = 180 + cm_crossing_deg
  print cm_pm_deg
else
  let cm_pm_deg = -180
  print cm_pm_deg
end

* OFFSET LOOP
alter @iprobe_cm[acmag] = 0
alter @vprobe_osp[acmag] = 0.5
alter @vprobe_osn[acmag] = 0.5
ac dec 100 10m 1g
let loop = -(v(a2p) - v(a2n)) / (v(fip) - v(fin))
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_last = loop_mag[length(loop_mag) - 1]
if real(loop[0]) > 0 and vecmax(loop_mag) > 1 and loop_last < 1
  meas ac os_crossing_hz when loop_mag=1 fall=1
  set crossing = "$&os_crossing_hz"
  meas ac os_crossing_deg find loop_phase at=$crossing
  let os_pm_deg = 180 + os_crossing_deg
  print os_pm_deg
else
  let os_pm_deg = -180
  print os_pm_deg
end

* A loop of reversed sign reads a negative gain here.
let os_t0 = real(loop[0])
print os_t0

* A2 COMMON-MODE LOOP
* a2co is the midpoint of the sense pseudo-resistors, near 1e9 ohm each and bridged by small
* capacitors, and a2ci is the sink gates, whose capacitance is not small against the bridges. Both
* probes are driven in turn and combined as for the CMFB loop.
alter @vprobe_osp[acmag] = 0
alter @vprobe_osn[acmag] = 0
alter @vprobe_a2[acmag] = 1
ac dec 100 10m 1g
let voltage_ratio = -v(a2co) / v(a2ci)
set voltage_plot = $curplot

alter @vprobe_a2[acmag] = 0
alter @iprobe_a2[acmag] = 1
ac dec 100 10m 1g
let into_driver = i(vprobe_a2)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop = (voltage_ratio * into_driver - 1 + into_driver) / ((voltage_ratio + 2) * (1 - into_driver) + into_driver)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_last = loop_mag[length(loop_mag) - 1]
if real(loop[0]) > 0 and vecmax(loop_mag) > 1 and loop_last < 1
  meas ac a2cm_crossing_hz when loop_mag=1 fall=1
  set crossing = "$&a2cm_crossing_hz"
  meas ac a2cm_crossing_deg find loop_phase at=$crossing
  let a2cm_pm_deg = 180 + a2cm_crossing_deg
  print a2cm_pm_deg
else
  let a2cm_pm_deg = -180
  print a2cm_pm_deg
end
.endc

.end
