* fdsfi_ota input-referred offset: DC differential output over the midband gain with the offset loop opened for AC
.param vin_cm=0.3

Vsupply vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm 0 {vdd / 2}

* INPUTS
* Both inputs sit at the common mode. The AC source is split into halves about it.
Vcommon common 0 dc {vin_cm}
Vdiff diff 0 dc 0 ac 1
Einp inp common diff 0 0.5
Einn inn common diff 0 -0.5

Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n fip fin a2cm a2cm fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

* OFFSET LOOP BREAK
* At DC the inductors join A2's outputs to fip and fin and the capacitors are open, so the operating
* point is that of the closed loop. At AC the inductors are open and the capacitors hold fip and fin
* at ground, so the sweep gives the gain with the offset loop opened, as in the ac bench.
Lbreakp a2p fip 1e15
Lbreakn a2n fin 1e15
Cbreakp fip vss 1
Cbreakn fin vss 1

* DC READ-OUT
* An operating point costs as much as the whole sweep, and the sweep computes its own, so the DC
* differential output is carried into the sweep: vread has no DC and an AC of 1, so the AC of vodread
* is the product's derivative, v(outp, outn) at the operating point times 1. Nothing in the circuit
* reads vodread.
Vread read 0 dc 0 ac 1
Bvod vodread 0 v = v(outp, outn) * v(read)

.control
set num_threads=1

* MIDBAND GAIN
* The opened response is flat from 10 mHz up to the main pole near 11 kHz at tt, so ten points a
* decade from 1 Hz to 100 kHz find its peak to well under 0.1 dB of the ac bench's finer sweep.
ac dec 10 1 100k
let gain = mag(v(outp) - v(outn))
let midband = vecmax(gain)
let vod = real(v(vodread)[0])

* The offset is printed however large it is, and with its sign: a positive figure is one whose
* output has outp above outn.
let vod_mv = vod * 1e3
let offset_uv = vod / midband * 1e6
print offset_uv vod_mv
.endc

.end
