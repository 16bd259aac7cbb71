.subckt fdsfi_ota vdd vss inp inn outp outn vcm cmo cmi a2p a2n fip fin a2co a2ci
+ params: idd=84u vos=0 rn=10k cin=0 gm1=100u r1=1meg l1=0 c1=16p gm6=2m r6=5k cx=0 natural=0.7
+ gme=10u re=100k ce=0.8p ccmi=0 gml=10u cm_sign=1
+ ga2=10u ra2=100k ca2=1.6n a2_level=0.5 rf=1g cf=50p gm2=10u os_sign=1
+ rs=1g cbr=50f cg=10f gs=1m a2cm_sign=1 level_offset=0
+ gcm=0 vin_ref=0.3 gps=0 vdd_ref=1.2

* SUPPLY
Isupply vdd vss {idd}

* INPUTS
* Every other resistor is noiseless, so the input-referred noise is that of rn alone. The offset
* source lifts gp above inp by vos.
Voffset ip inp {vos}
Rnp ip gp {rn}
Rnn inn gn {rn}
Cinp gp vss {cin}
Cinn gn vss {cin}

* FIRST STAGE
G1p d1p vss gp gn {gm1 / 2}
G1n d1n vss gn gp {gm1 / 2}
* The inductors put a zero at r1 / l1 into the first stage's load. At the default of 0 H they are
* shorts.
L1p d1p r1p {l1}
L1n d1n r1n {l1}
R1p r1p vss {r1} noisy=0
R1n r1n vss {r1} noisy=0
C1p d1p vss {c1}
C1n d1n vss {c1}

* SECOND STAGE
Vnatural nat vss {natural}
G6p outp vss d1p vss {gm6}
G6n outn vss d1n vss {gm6}
R6p outp nat {r6} noisy=0
R6n outn nat {r6} noisy=0
C6p outp vss {cx}
C6n outn vss {cx}

* OUTPUT CMFB
Bsense sense vss v = (v(outp) + v(outn)) / 2
Gerror vss cmo vcm sense {cm_sign * gme}
Rerror cmo vss {re} noisy=0
Cerror cmo vss {ce}
Ccmi cmi vss {ccmi}
Gloadp d1p vss cmi vss {gml}
Gloadn d1n vss cmi vss {gml}

* A2
Va2 a2ref vss {a2_level}
Ga2p vss a2p outp outn {ga2 / 2}
Ga2n vss a2n outn outp {ga2 / 2}
Ra2p a2p a2ref {ra2} noisy=0
Ra2n a2n a2ref {ra2} noisy=0
Ca2p a2p vss {ca2}
Ca2n a2n vss {ca2}

* A2 COMMON MODE
* The sinks draw equal currents from both outputs, and none with a2ci at the level, so the DC point
* holds and only the common mode is driven.
Rsensep a2p a2co {rs} noisy=0
Rsensen a2n a2co {rs} noisy=0
Cbridgep a2p a2co {cbr}
Cbridgen a2n a2co {cbr}
Csink a2ci vss {cg}
Gsinkp a2p vss a2ci a2ref {a2cm_sign * gs}
Gsinkn a2n vss a2ci a2ref {a2cm_sign * gs}

* LEVEL REPLICA
Vlevel lvl vss {a2_level + level_offset}

* FILTERS AND GM2
Rfp fip fp {rf} noisy=0
Rfn fin fn {rf} noisy=0
Cfp fp vss {cf}
Cfn fn vss {cf}
Ggm2p vss d1p fp fn {os_sign * gm2 / 2}
Ggm2n vss d1n fn fp {os_sign * gm2 / 2}

* MISMATCH
* Input common mode and supply each leak a current into d1p alone, off by default.
Vin_ref inref vss {vin_ref}
Vdd_ref supref vss {vdd_ref}
Bcommon common vss v = (v(inp) + v(inn)) / 2
Gcommon vss d1p common inref {gcm}
Gsupply vss d1p vdd supref {gps}
.ends fdsfi_ota
