* fdsfi_ota operating point: supply current, output common mode and A2's level, inputs at 0.3 V, 1 pF per output
.param vin_cm=0.3

Vsupply vdd 0 {vdd}
Vvss vss 0 0
Vvcm vcm 0 {vdd / 2}
Vinp inp 0 {vin_cm}
Vinn inn 0 {vin_cm}
Xdut vdd vss inp inn outp outn vcm cmo cmo a2p a2n a2p a2n a2cm a2cm fdsfi_ota
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
set num_threads=1
op
let idd_ua = -i(vsupply) * 1e6
let vocm_err_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let level_err_mv = (v(xdut.lvl) - (v(a2p) + v(a2n)) / 2) * 1e3
print idd_ua vocm_err_mv level_err_mv
.endc

.end
