* filter_r1 and filter_r2 small-signal resistance at a 0.5 V level, gates from one replica of filter_r1
.param level=0.5 irep=1n replicas=2000 series=2

* The replica's drain sits about 1 V from its well, and ngspice puts gmin across that junction in
* each of its m units. At the default gmin this would take 2 nA, more than the 1 nA, so gmin is set
* far below the conductance of the pseudo-resistors.
.options gmin=1e-15

* LEVEL, ENDS AND WELLS
* Both wells and the replica's well are on vdd, so that every p+ junction is reverse biased and the
* replica sees the same source-to-well voltage as the devices of the chain.
Vsupply vdd 0 {vdd}
Vhold hold 0 {level}
Va1 a1 hold dc 0 ac 1
Vb1 b1 hold 0
Xr1 a1 b1 g vdd filter_r1
Va2 a2 hold dc 0 ac 1
Vb2 b2 hold 0
Xr2 a2 b2 g vdd filter_r2

* REPLICA
Xreplica g g hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 m={replicas}
Ireplica g 0 {irep}

* HAND FIGURE OF FILTER_R1 IN GOHM
* Each device at Vds = 0 conducts I_F / U_T, and I_F is the replica's current per unit.
Bhand hand 0 V={series * replicas / irep * 1e-9 * 1.380649e-23 / 1.602176634e-19} * (temper + 273.15)

.control
set num_threads=1
op
set operating = $curplot
ac lin 1 1m 1m
let hand = {$operating}.v(hand)
let gate_v = {$operating}.v(g)
let conductance1 = real(i(vb1))
let conductance2 = real(i(vb2))
print gate_v

* Above 1e3 GOhm, ten times the largest pseudo-resistor of the design, a cell is taken as open.
* A pfet_01v8 pair with its gate 1.3 V above the level still reads 7e3 GOhm here.
if conductance1 > 1e-12
  let r1_gohm = 1e-9 / conductance1
  let r1_hand_gohm = hand
  let r1_over_hand = r1_gohm / hand
  print r1_gohm r1_hand_gohm r1_over_hand
else
  echo Error: r1_gohm is void because filter_r1 does not conduct between a and b
end
if conductance2 > 1e-12
  let r2_gohm = 1e-9 / conductance2
  print r2_gohm
else
  echo Error: r2_gohm is void because filter_r2 does not conduct between a and b
end
if conductance1 > 1e-12 and conductance2 > 1e-12
  let r1_over_r2 = conductance2 / conductance1
  print r1_over_r2
end
.endc

.end
