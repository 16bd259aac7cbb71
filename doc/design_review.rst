Design review of the FDSFI OTA plan
===================================

The plan of the FDSFI OTA ("wiggen architecture") went through a design review before any design
work started, and its findings are kept in "Design review of the plan". The table below lists each
of its twelve findings, the answer that the design carries and the test or run that will cover it.

The first three steps of the order of work are built: the wiggen crate, the SKY130 device tables, the
pair and mirror generators, the guard ring, the layout rule check, and the passive primitives (the MIM
array, the poly resistor, the pseudo-resistor and the shielded route). The OTA's input pair
``input_pair`` (pfet_01v8_lvt, 8 fingers of W = 25 µm per side at L = 1 µm, ABBA BAAB with two
dummies at each end that continue the diffusion) sits in its n-well ring, and its first-stage load
``load_mirror`` (nfet_01v8_lvt, 8 fingers of 3 by 2 µm per side) in a p-tap ring. Both are signed off
alone in the primitives' configuration, beside other pairs and mirrors at other kinds and edge sizes.
The fourth step is built too: the OTA's sizing (the gm/ID and pseudo-resistor tables of the kit's
models in ``sizing/tables``, ``python3 -m sizing`` and its report ``doc/sizing.md``), the schematic
netlists of ``fdsfi_ota``, ``beta_bias`` and the twin, and the op, ac, loopgain and noise benches on
them at three corners. No layout of the OTA exists yet, so no row is met after extraction, and a
bench of a later step is named with its step. A test marked "not run yet" has not been run in any
form.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - A2's native pair with its gates at vdd/2 puts its outputs, and so the gm2 gates, at 0.8 V or
       more. A PMOS gm2 is then cut off (0.66 µS instead of 7.5 µS) and the loop is open. The CMFB
       error amplifier's native drains sit at 0.85 V or more against load gates near 0.45 V.
     - high
     - A2's output is mirrored down to the gm2 gate level (at most 0.5 V at ss 1.1 V). The error
       amplifier has a folded output whose pole is counted in the CMFB loop. The sizing checks the
       headroom of every stack at every corner and crossing.
     - Sizing: the headroom table of ``doc/sizing.md`` (every stack at the three corners and eight
       crossings, "A2 to gm2" among them). A stack without headroom at a signed-off corner stops the
       run (``tests/test_sizing_command.py``), and the crossings without it are pending rows.
       op, ``os_pm_deg`` and ``cm_pm_deg`` on the schematic at three corners (see "What the
       schematic shows"). After extraction: step 6.
   * - 2
     - T0 did not add up (10 × 1/20 × 1000 is 500, not 100). With p2 = 1.5·ξ1 the offset-loop
       margin was 60° at tt but 48° to 52° at ff −40 °C. Single-pole formulas put ξ1 7.7 times off,
       and 5 to 10 fF of routing on a 10 fF C2 took the margin to 47°.
     - high
     - T0 near 100 at tt, checked at every corner. p2 ≥ 2.5·ξ1 from the full ladder at the corner
       with the largest T0. C2 ≥ 0.25 pF, so routing stays under 5% of it. The split of T0 between
       A2 and gm2 is revised by the first case of the second review below.
     - Sizing: T0, ξ1, ξ2 and the offset-loop margin from the full ladder with A2's pole, with and
       without 5% of wiring on C2, in the offset loop table of ``doc/sizing.md``. The ladder's corners
       are held to an ngspice AC run of the same loop within 5%, and the margin to that loop broken at
       gm2 within 1° (``tests/test_sizing_spice.py``).
       ``offset_loop_phase_margin`` on the netlist: step 4, then step 6 after extraction. Not run yet.
   * - 3
     - R2 = 1e11 Ω puts 0.61 µV/√Hz on the gm2 gate at 10 kHz (p2 = 150 Hz). Through gm2/gm1 = 1/20
       and two filters this is 43 nV/√Hz at tt and 50 nV/√Hz at ss, over the 40 nV/√Hz row before
       any transistor noise.
     - high
     - The noise budget counts e = √(2·4kT·R2)·(p2/f)·(gm2/gm1) and holds it under 10 nV/√Hz at
       ss, with R2 of a few GΩ. The second review raises gm2/gm1 to 1/10, so C2 grows with it.
     - Sizing: the noise table of ``doc/sizing.md`` by contributor at every condition. The R2 term is
       held to ``.noise`` of a linear deck within 10% (``tests/test_sizing_spice.py``). Noise row on
       the netlist: step 4, not run yet.
   * - 4
     - One replica bias cannot serve pseudo-resistors at different DC levels. A pfet_01v8 at one
       gate voltage measured 1.95e11 Ω with its source at 0.6 V and 9e7 Ω at 0.9 V, so ξ1 moves
       about 2000 times or one group passes the gmin floor.
     - medium
     - One replica per DC level, with its source tied to that level and its current and device
       ratio stated by the sizing.
     - Step 3: rows of ``filter_r1`` at three corners with its gate from a replica at its own level
       (run, see the third step below). Sizing: the pseudo-resistor group tables of
       ``doc/sizing.md`` (four groups, each with its replica's unit count, current, gate and
       leakage, at every condition), from ``sizing/tables/pseudores``. One table value is held to a
       DC run of the series pair within 10% (``tests/test_sizing_tables.py``). ``xi1`` row: step 4,
       not run yet.
   * - 5
     - The twin bench printed ``offset_twin_uv`` while the locked row reads
       ``offset_twin.offset_uv``, so the row never got a figure. The AC sweep began at 1 Hz and
       could not find a ξ1 at or below the 1 Hz bound.
     - medium
     - The twin prints ``offset_uv``. The sweep starts at 10 mHz, and a measure that finds no
       crossing fails the run.
     - ac bench from 10 mHz, and a stand-in case without a crossing whose run fails
       (``tests/test_ota_benches.py``). Step 5: offset_twin bench, not built yet.
   * - 6
     - The probe's margin cannot tell a positive loop. With the filter outputs swapped at the gm2
       gates it reads 119° or 241°, and the ``.op`` of the offset bench can settle on the balanced
       root with the same σ.
     - high
     - The loopgain bench checks the sign of each loop gain at its lowest frequency and unwraps the
       phase from there, so a positive loop prints −180°. Binding rows bound the output after
       start-up and under the sine test. Faults swap the gm2 gates and the CMFB inputs.
     - loopgain bench at three corners, with stand-ins of each loop reversed
       (``tests/test_ota_benches.py``). Faults ``offset_loop_sign`` and ``cm_loop_sign`` on the
       schematic. Step 5: ``offset_startup`` and the fault's second entry, not built yet.
   * - 7
     - A σ-only offset row misses ``gm2_gate_short`` and ``filter_open``. Both move every sample
       alike (the short puts 13 mV at the input and the outputs on one rail), and σ stays small.
     - high
     - A binding row ``offset_systematic`` holds the nominal offset within ±100 µV at each corner.
       Both faults must fail it and LVS, and each patched extraction is simulated once before its
       entry is written.
     - Step 5: ``offset_systematic``. Step 6: both faults. Not run yet.
   * - 8
     - The paper's open-loop test (0.4 mV at 10 kHz) swings the output about 0.32 V peak, so A2 at a
       gain of 10 needs 3.2 V and clips. Its pseudo-resistors see steps of about 0.2 V and rectify,
       and the sine figures had no bound.
     - medium
     - A2 is degenerated by poly resistors and its gain is a resistor ratio. ``sine_shift`` is
       binding and ``sine_cm_shift`` a stretch row. The second review shows that degeneration alone
       does not stop the clipping, so A2's gain moves to about 1.
     - Step 5: sine bench at three corners. Not run yet.
   * - 9
     - GBW follows 1/(R·C) through the bias, and the passive corners move R and C by 14% each. GBW
       falls to about 0.80 of typical, so 10 MHz at ss becomes 8 MHz with res and cap high.
     - medium
     - GBW of 16 MHz at tt, with gm6 scaled to keep the second pole at twice GBW. The sizing checks
       the passive corners.
     - Sizing: GBW at each signed-off corner with res and cap high and low, from the passive table
       ``sizing/tables/passives.txt`` (11.9 MHz at ff with both high). ``ugf`` on the schematic at
       three corners, and ss with both high once outside CI. Step 7: crossings, not run yet.
   * - 10
     - Equation (14) with the kit's 10.89 mV·µm gives 1.54 mV for a 100 µm² pair alone, about 18 µV
       residual at tt and 36 µV at ss where T0 halves. The 20 µV stretch row fails at ss.
     - medium
     - At least 200 µm² per input device. T0, the pair area and the filter are chosen together,
       and σ is predicted per corner.
     - Partly served now. ``input_pair`` is drawn with W·L = 200 µm² per side, and its offset σ from
       40 mismatch samples is a characterisation row of the primitives' sign-off. The kit's threshold
       mismatch gives 1.09 mV between the sides, and the pair's operating point turns this into an
       offset σ of 998 µV (see the third finding of the first step's review below). The schematic
       gave 1005 µV over 3000 samples. Sizing: σ(Vos1), σ(Vos2), the residual by equation (14) and
       the compensation by equation (15) per condition in ``doc/sizing.md``, with the kit's
       constants read from its model files (23 µV at tt, 21 µV at ss, 28 µV at ff by the residual). Steps 5 and 6:
       ``offset_sigma``, ``offset_sigma_stretch`` and the 500-sample run at tt. Not run yet.
   * - 11
     - CI did not fit its hour. The plan asked for 544 ngspice runs at about 3.5 s of library
       reading each, with 120-sample spec faults and twin samples at three corners, on top of DRC,
       LVS, extraction and eight project copies.
     - medium
     - Spec faults aim at single-run rows, the twin is sampled at tt only and transient decks bound
       their simulated time. About 240 runs remain.
     - Served now by ``.ci/run``, which prints each step's elapsed time. A run on two cores
       (``taskset -c 0,1``) took 81 s with the primitives alone. The timed run with the whole design
       belongs to step 6 and has not run yet.
   * - 12
     - gm1 of 150 µS at 8 µA is out of reach, since gm/ID of pfet_01v8_lvt levels off near 18.5 S/A
       at tt. With Cc = 1.8 pF, GBW is 11.6 MHz at tt, and a PTAT tail falls about 20% at −40 °C.
     - medium
     - About 10 µA per input device at W of 200 to 400 µm. GBW is checked at ss 125 °C and
       ff −40 °C, and the tail's temperature law is stated.
     - Sizing: gm/ID tables of every kind and length at five conditions in ``sizing/tables/mos``,
       one entry held to a separate deck within 2% (``tests/test_sizing_tables.py``). The input
       pair reaches 17.1 S/A at 10 µA at tt. The beta multiplier's law is solved at each condition
       (its current is 0.86 of tt at ff and 1.21 at ss), and GBW reads 16.0, 16.6 and 15.4 MHz at
       tt, ss and ff. ``ugf`` on the schematic at three corners, and GBW against gm1/(2π·Cc) at tt
       (``tests/test_ota_compare.py``).

Findings of the review of the first step
-----------------------------------------

A review of the first step fed the pair generator with sizes drawn at random from the ranges of the
kit's models, and read the row's drawing against the models' stress terms. Each finding below was
answered in the generator or the input pair.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Finding
     - Change
     - Run
   * - Of 153 modelled sizes, 43 were drawn. Fingers below 1.81 µm, gates below 0.27 µm, rows
       whose middle lay more than 14.5 µm from a tie and every nfet_03v3_nvt size were refused.
     - Narrow fingers get their straps in bands above and below the channel, short gates get a
       0.27 µm poly pad at their contact, and a long row sits in a closed tap ring. Native rows
       carry lvid, hvntm and hvi with the thick-oxide tap spacing. Three refusals of the generator's
       own remain in the pending list: odd finger counts, fingers wider than about 28 µm in a long
       row, and views over 50 KB.
     - ``make size-sweep``: 186 sizes over the five kinds were drawn and passed DRC and LVS.
       ``tests/command.rs`` tries the W and L edges of every kind. Three edge cells are signed off in
       the primitives' configuration.
   * - In ABBA the dummies sat on diffusion of their own, so the outer A fingers had their source at
       the diffusion edge while no B finger did. The models' length-of-diffusion terms shift A more.
     - Dummies continue the diffusion, and the schematic carries each finger's sa and sb. The input
       pair moves to ABBA BAAB, whose mirror image swaps A and B, so both sides see the same
       distances.
     - Systematic offset of the input pair's size on its schematic at tt: 5140 µV for the first
       step's row, 671 µV for ABBA with continuous diffusion, below 0.001 µV for ABBA BAAB.
       Magic's extraction carries no sa or sb, so only the schematic shows this. The extracted
       input pair reads 0.0003 µV.
   * - The measured offset σ (948 µV over 1000 samples) was 12% below the 1.09 mV of the Pelgrom
       constant, with no explanation, and the row's bounds (650 to 1300 µV) were not derived.
     - With mobmod = 0 the model's mobility depends on Vth, so 1 mV of threshold moves the input
       offset by 0.916 mV at the pair's operating point. The explained σ is 998 µV. The row now takes
       the 99% interval of a 40-sample σ around it, 715 to 1290 µV.
     - ``make pair-sensitivity`` gives 0.9164 against the hand calculation's 0.916. The schematic
       gave 1005 µV over 3000 samples, 0.7% above the explained figure, and the extracted pair
       1000 µV over the row's 40 samples.

The third refusal of the first finding, the 50 KB bound, is reached beyond 70 fingers per side in
ABAB and 80 in ABBA. Cut layers are written as two-dimensional arrays to keep it that far out.

What the second step adds
-------------------------

No finding of either review concerns guard rings or dummies directly. The plan's own reason for them
is that extraction gives only R and C, so a missing ring or dummy changes no simulation. The second
step answers it with a check of its own and three faults.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Hazard
     - Change
     - Run
   * - A pair drawn without its ring or its dummies passes DRC, LVS and every bench.
     - ``wiggen check`` reads the GDS back and holds each matched group to its intent: dummies at
       both row ends, a common centroid, and a ring closed on tap, licon, li1 and met1 on the right
       rail. ``make check-layout`` runs it on every primitive in CI.
     - ``tests/check.rs`` (24 tests), with rings open on each layer, on the wrong rail or tap, dummies
       missing at each end and centroids one grid step apart. The faults ``guard_ring_removed`` and
       ``dummy_missing`` fail ``make check-layout`` with "guard ring missing" and "dummy missing".
   * - A ring drawn nearer its diffusion than the kit allows.
     - The ring is drawn at the row's tap spacing, 0.27 µm (difftap.3) or 0.37 µm for native rows.
     - The fault ``guard_ring_spacing`` moves it 10 nm nearer and fails DRC on difftap.3.
   * - A mirror whose outputs do not share the reference's centroid carries a gradient into the
       first stage's offset.
     - Mirror fingers form a palindrome, so every device's centroid is the row's middle.
     - ``tests/mirror.rs`` over nine ratios, and ``make check-layout`` on four mirrors.
   * - Drawn as a palindrome, an equal mirror puts d1 at both row ends, where the kit's
       length-of-diffusion term raises its threshold by 0.231 mV more than d2's. The load mirror's
       schematic read a ratio error of +0.41%, about 240 µV at the input, which extraction cannot show.
     - Two equal devices in multiples of four units take the pair's ABBA BAAB units, so both see the
       same distances to the diffusion ends.
     - ``tests/test_mirror_bench.py`` holds the palindrome's netlist at 0.408% and ``load_mirror`` at
       zero. ``signoff sim signoff/prims.toml mirror_ratio --schematic`` reads below 1e-9 % at all
       three corners.

What the third step adds
------------------------

Three findings of the first review rest on the passives: the routing on C2 (finding 2), the value of
R2 and its noise (findings 3 and 13) and the pseudo-resistors at different DC levels (finding 4).
Finding 9 rests on R and C moving together. The third step draws each passive, holds its value to a
hand calculation on the extracted netlist, and brings four new hazards to light.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Hazard
     - Change
     - Run
   * - Routing on a filter node adds to C2 and to the noise pick-up of a 1e10 Ohm node.
     - The shielded route draws the node between grounded shields over a grounded plane.
     - A 30 µm met2 route over met1 adds 8.28 fF, 1.7% of a 0.5 pF C2 (Magic's extraction through
       ``benches/prims/route_cap.py``). The route is signed off inside ``rc_section``.
   * - GBW follows 1/(R·C) of the poly resistor and the MIM, so a value off by more than its corner
       spread moves GBW past its margin.
     - The MIM array and the poly resistor are drawn from the kit's tables, and each value is a
       characterisation row of the primitives' sign-off.
     - ``nulling_res`` reads 7.928 kOhm against a hand calculation of 7.928 kOhm at tt (row within 5%), and each
       Miller capacitor of ``miller_cap`` 1.726 pF against a hand calculation of 1.661 pF (rows within 5% at three
       corners). ``rc_section`` reads its pole 6.0% below the hand figure (row within 10%).
   * - A pseudo-resistor with each device's well on its own source puts a zero-biased drain
       junction across its channel. At ss and 125 °C this junction conducts about 1.5e-10 S against
       1.7e-11 S of channel, and ``filter_r1`` read 12.2 GOhm against a hand calculation of 137 GOhm.
     - The filter resistors take one well on a port that the OTA ties to vdd, and the replica's well
       is on vdd too. The own-source tie stays drawn in two edge cells.
     - ``pseudores_r`` at three corners on the extraction: 107, 178 and 91 GOhm at tt, ss and ff,
       each inside its row. The ss row counts the leakage of the middle node, which lifts it 54 mV
       and R by 1.38.
   * - With the wells on vdd, the replica that sets R1 to 1e11 Ohm at 1 nA through 2000 units needs
       its gate at -0.115 V at tt and -0.262 V at ff, below vss, and R1/R2 on one bias reads 28.8 at
       tt and 167 at ss against the planned 10.
     - None yet. The sizing must choose the pseudo-resistor's size, the replica's ratio and the DC
       level together.
     - Listed as pending (``review:case:replica_headroom``), for step 4.
   * - The two Miller capacitors share one checkerboard array, so their plates couple: Magic's
       extraction of ``miller_cap`` gives 34.7 fF from top1 to top2 and 23.7 fF from bot1 to bot2.
       Magic also adds 4.7% between each top and bottom plate through its met4-to-met3 overlap term,
       which the capm screens in silicon.
     - None in the primitive. The OTA's extracted loopgain bench will carry both.
     - ``signoff run signoff/prims.toml``: ``miller_cap_c1`` and ``miller_cap_c2`` read 3.9% above
       the hand figure, inside their 5%.
   * - ngspice drops the body's temperature coefficient of res_xhigh_po, which is a behavioural
       resistor in the kit's model, so a simulated beta multiplier on it shows no resistor tempco.
     - The bias resistor's kind is the sizing's choice. res_high_po keeps its coefficient in
       ngspice, and the sizing takes it for the beta multiplier. A2's resistors stay res_xhigh_po,
       since their ratio sets A2's gain and only A2's input pole moves with the lost coefficient.
     - A res_xhigh_po_0p69 read -0.13% from 25 to 125 °C where its model card gives -22%.
   * - The kit's least length of a poly resistor body (0.5 µm) fails Magic's P+ poly.1a.
     - The generator refuses bodies under 0.51 µm and names the rule.
     - ``tests/polyres.rs``, and ``res_high_lmin`` at 0.51 µm in the sign-off.

What the random draw found
--------------------------

The primitives' sign-off held only the OTA's sizes and a few edge sizes, so a size that a user asks
for could fail where those passed. A random draw of accepted parameter sets, 20 cells a primitive
over two seeds, each run through DRC, LVS, LEF and extraction, found two primitives that fail
(case 17 of the third review). Case 18 of the same review found that the schematics carried no
junction areas.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Hazard
     - Change
     - Run
   * - A MIM unit that is an odd multiple of 5 nm has its middle between grid points, and the met4
       stub centred on it was drawn off the grid (x.1b). 10 of 20 MIM draws failed.
     - The stub stands on the grid point below the middle. Every view is refused, with the layer
       and shape named, if a shape is off the grid, so a fault of this kind can no longer reach a
       file.
     - The six failing MIM draws are cases in ``tests/cases/draws`` (``tests/draws.rs`` reads every
       vertex of their GDS), and ``mim_odd_unit`` is a cell of the primitives' sign-off.
   * - The RC section's plane started 0.46 µm past a route start that sat 0.15 µm before the middle
       of the resistor's head, so under every resistor wider than 0.35 µm the plane crossed the
       head's met1 and shorted ``out`` to the shield net. Off-grid middles of the head and of the
       capacitor's bus put the whole cell off the grid. 18 of 20 RC draws failed.
     - The route starts one via pad inside the head's far edge, which keeps the plane one met1
       space from the head at every width. The route's centre line and the capacitor's place take
       the grid point below the middle. A resistor length that the grid moves is reported.
     - The seven failing RC draws are cases, traced for shorts by ``tests/draws.rs``, and
       ``rc_wide_plane`` and ``rc_odd_body`` are cells of the primitives' sign-off.
   * - The kit's devices default ad, as, pd and ps to zero, so the schematics missed the junction
       leakage that extraction carries. The schematic of ``filter_r1`` read 128 GOhm at ss against
       178 GOhm extracted, below its row.
     - Every MOS row writes each finger's junctions from the diffusions that it draws.
     - ``tests/junction.rs`` against a hand figure. ``filter_r1`` on its schematic now reads 106.97,
       177.11 and 91.06 GOhm at tt, ss and ff against 107.28, 177.72 and 91.34 extracted.

``make size-sweep`` now draws every primitive, 378 sizes in a fixed list, and runs DRC, LVS, LEF and
extraction on each (see the primitives notes for the counts and the run).

What the sizing adds
--------------------

The sizing takes every number of the block from tables of the kit's models and then works out, at the
three corners and eleven crossings, the figures that decide whether the design can work. The cases
below are the ones that it covers. Each names the table of ``doc/sizing.md`` or the test that
carries it.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Case
     - What the sizing does
     - Table or test
   * - 13, A2's swing
     - A2 runs at unity gain with gm2 at 0.08·gm1. Its input and output swing under the sine
       test, with the DC drive of a 3σ offset, stand beside its cut-off. The native pair's source
       follows its gates, so A2's pole sits at its input (a poly resistor and a MOS capacitor),
       which leaves the pair a fifth of the 10 kHz swing.
     - "A2 swing" table and the A2 stack of the headroom table.
   * - 16, replica below vss
     - The filters and CM senses use pfet_01v8_lvt units with wells 0.2 V above each level. Every
       replica's gate stays at least 0.1 V above vss at the three corners. R2 uses units of
       16 µm, since at 4 µm its replica's gate fell below that at ff.
     - Replica rows of the headroom table and the replica gate table. ss −40 °C fails for R2 and
       the CM sense, and both are pending rows.
   * - 18 and 23, leakage
     - Every junction past R1's first unit is counted from the leakage table, and the filter's DC
       gain follows from the exponential law of the units: 0.910 at ss 125 °C with R1 of two
       4e8 Ω units.
     - "Filters" table. ``tests/test_sizing_filter.py`` holds the DC gain at ss to an AC run of the
       filter alone on wiggen's netlists within 5% (0.921 against 0.910).
   * - 19, gmin
     - Every sweep sets gmin to 1e-15 S, and the pseudo-resistor sweeps 1e-18 S.
     - Headers of every table in ``sizing/tables``.
   * - 20, loop ports
     - Nothing in the sizing. The ports belong to the netlist.
     - See "What the schematic shows".
   * - 21, replica of the group's unit
     - Each replica is built of its group's own unit, with its count and current stated.
     - Replica table of ``doc/sizing.md``.
   * - 22, wiring on C2
     - The offset-loop margin is taken again with 5% of C2's drawn value added. C2 is mostly the gm2
       gates (3.4 pF), and its drawn part is 0.25 pF.
     - "with wiring" column of the offset loop table. The extracted figure waits for step 6.
   * - 24, filter charge
     - Worked out with the gate lines at vss, the charge takes 0.85 to 1.8 ms at the signed-off
       corners. The bias cell releases the lines once the reference starts, so R1's units alone charge
       the filters, far slower than planned.
     - Charge time column of the "Filters" table, pending row ``design:sizing:filter_charge``.
   * - 25, rectification
     - The rise of the filter nodes under the sine test is the Bessel-function mean of R1's units
       at A2's 10 kHz swing, 1 to 6 mV at the signed-off corners (47 mV at ss −40 °C), beside the
       gm2 gate ceiling.
     - "Filters" table.
   * - 26, least C2
     - C2, with the gm2 gates, is the least that keeps the R2 term at 10 nV/√Hz at ss for the
       ladder's second pole.
     - Noise table. ``tests/test_sizing_spice.py`` holds the R2 term to ``.noise`` within 10%.

What binds the sizing is the product of three limits. The leakage at ss 125 °C holds R1 near 8e8 Ω
(cases 18 and 23). R2's replica gate (case 16) and the R2 noise (case 26) hold the second pole near
900 Hz, so ξ1 stays near 300 Hz. The startup row with a 3σ offset needs (gm2/gm1)·A2 of about 0.1,
which with A1 near 59 dB puts T0 at 94. C1 = T0/(2π·ξ1·R1) then comes to 60 pF a filter, and the
cells add up to about 88,000 µm², more than twice the area row. The area row is a stretch row, and it gives way.

What the schematic shows
------------------------

``wiggen block fdsfi-ota`` turns the sizing file into the schematic netlists of ``fdsfi_ota``,
``beta_bias`` and the uncompensated twin, from the primitives' own cells. The benches op, ac, loopgain
and noise run on them in ``signoff run signoff/fdsfi_ota.toml`` at tt, ss 125 °C and ff −40 °C. The
figures below come from ``signoff sim signoff/fdsfi_ota.toml BENCH --schematic --samples 0`` on the
netlists of the commit that adds them, and the whole run gives the same. No layout exists yet, so no
row is met after extraction.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Case
     - What the schematic does
     - Run or test
   * - 1, A2 and the CMFB amplifier's levels
     - A2's folded outputs sit at its sinks' gate-source voltage (0.636 V at tt), below the gm2 gate
       ceiling of the sizing, and the CMFB amplifier folds into diode loads at the first-stage loads'
       density, so cmo sits at their gate voltage.
     - op at three corners (``supply_current``, ``output_cm``). ``os_pm_deg`` 64.8, 72.1 and 68.7°
       and ``cm_pm_deg`` 72.4, 71.8 and 73.2° at tt, ss and ff.
   * - 5, sweep from 10 mHz
     - The ac and loopgain decks sweep from 10 mHz. A lower corner below the sweep prints 0.01 Hz
       and one above it 1e5 Hz, both outside the ξ1 row, so that a fault reads a failing figure
       (case 37).
     - ``tests/test_ota_benches.py``: a stand-in without an offset loop prints ``xi1_hz`` = 0.01 and
       its other figures. ``xi1_hz`` on the schematic reads 229, 172 and 203 Hz.
   * - 6, sign of each loop
     - The loopgain deck takes each loop gain's sign at 10 mHz, prints −180 for a loop that is not
       negative there, and unwraps the phase from there.
     - ``tests/test_ota_benches.py`` (stand-ins with each loop reversed print −180). Faults
       ``offset_loop_sign`` and ``cm_loop_sign`` patch the generator, so the schematic changes, and
       fail ``offset_loop_phase_margin`` and ``cm_phase_margin``.
   * - 9, GBW at the passive corners
     - GBW is set by gm1/Cc, with gm1 from a PTAT bias on res_high_po.
     - ``ugf_mhz`` 14.1, 14.6 and 14.6 MHz at the three corners. ss with resistors and capacitors high
       is a study run outside CI, and its figures are in the notes of the step.
   * - 12, gm1 and its bias
     - Every tail and current source is a whole number of the bias mirror's or the core's own two-finger
       units, so each mirrors by count on the same finger. A current source on another finger width
       falls into another model bin and missed its current by 20% in a first netlist.
     - ``tests/test_ota_compare.py``: GBW from ac against gm1/(2π·Cc) from the op point (15%).
       ``ugf`` at three corners.
   * - 14, supply current from below
     - The project's row ``supply_floor`` holds ``op.idd_ua`` to at least half the sizing's 81.2 µA.
     - op: 78.2, 93.3 and 70.0 µA. ``tests/test_ota_compare.py`` holds the op figure at tt to the
       sizing's sum of branch currents within 10%.
   * - 19, gmin
     - ``signoff/fdsfi_ota.toml`` sets gmin to 1e-15 S in its ``[spice]`` options, and every deck of
       the project's own tests does too.
     - Every run of ``signoff run signoff/fdsfi_ota.toml``.
   * - 20, loop ports
     - ``fdsfi_ota`` has the ports cmo, cmi, a2p, a2n, fip, fin, a2co and a2ci, and every bench joins
       them. The loopgain deck probes each loop there.
     - ``tests/block.rs`` holds the 15 ports in order. loopgain at three corners.
   * - 24, filter charge
     - The bias cell's start-up node turns on a release switch on every pseudo-resistor gate line
       while the core is off. It does not yet hold them low after the core starts.
     - The startup bench (step 5) measures the charge. Pending row ``design:sizing:filter_charge``.

The sizing was taken again on the schematic's evidence. Three of its models were off. A2's native
pair carries its body effect across the degeneration, which the sizing now counts by the slope
factor of its table. The input pair works at about 0.27 V of drain-source voltage, so its gds comes
from a sweep at 0.3 V. The replicas of R1, R2 and A2's sense sat on a level branch 16 mV above A2's
output, which put R1 at 1.6 times its value, so the level branch is now a copy of one side of A2's
fold. After these changes ξ1 at tt reads 367 Hz against the sizing's 300 Hz.

What the schematic repairs show
-------------------------------

A review of the schematic and of the crossings found that two figures were not measured as the
specification means them, and that A2 carries a loop of its own that no bench measured. The repairs
below are built on the schematic and run by ``signoff run signoff/fdsfi_ota.toml`` at tt, ss 125 °C
and ff −40 °C. The figures come from ``signoff sim signoff/fdsfi_ota.toml BENCH --schematic --samples
0`` on the netlists of the commit that adds them, and the figures before the repairs from the same
command at commit f348f30. The cases of the crossings are taken by the crossing issue and stand as
"not run yet".

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Case
     - What the schematic does
     - Run or test
   * - 31, midband gain
     - The offset loop peaks the joined response near 630 Hz, so the largest gain of the sweep read
       61.91, 57.56 and 62.37 dB at tt, ss and ff. The ac bench now opens the offset loop for AC alone
       (a2p to fip and a2n to fin through 1e15 H, fip and fin on 1 F to vss, altered between sweeps
       from values that join the loop), which keeps the operating point. ``gain_db`` is the largest
       gain of that sweep, 58.97, 55.40 and 59.79 dB, and ``xi1_hz`` the lower −3 dB corner of the
       joined sweep against it, 229, 172 and 203 Hz where it read 367, 262 and 329 Hz. The gain row
       keeps 0.4 dB at ss.
     - ``tests/test_ota_benches.py``: a stand-in whose loop peaks the joined response by 3 dB reads
       its flat gain within 0.1 dB, and one without peaking reads what the old peak read.
       ``tests/test_ota_compare.py``: where the offset loop's gain first falls below 0.01 (3.89 kHz
       at tt) the opened and joined gains agree within 0.2 dB (58.58 and 58.63 dB). Held there
       against ``gain_db`` itself the comparison fails, since the main amplifier's pole near 16 kHz
       has taken 0.38 dB off (listed miss ``tests:miss:midband_against_closed_loop``). The sizing's
       A1 is 58.99 dB at tt (``doc/sizing.md``, "Against the schematic").
   * - 32, A2's common-mode loop
     - A2's sense midpoint and its sink gates are the ports a2co and a2ci, joined in every bench.
       Bare, the loop read 63.3, 11.4 and 65.3° (DC gain 70 and a crossing at 235 kHz at ss). Each
       sense pseudo-resistor is bridged by a 50 fF MIM (``passives.a2_bridge``), which carries 0.73 of
       A2's output common mode to the gates at tt by the sizing, which refuses less than 0.5. The loop
       now reads 88.6, 89.7 and 88.6° with its crossing near 30 MHz. The bridges put A2's output pole
       at 8.8 MHz in the offset loop, which the sizing counts.
     - loopgain's fourth probe (two injections), ``a2cm_pm_deg``, held by the own row
       ``a2_cm_phase_margin`` (≥ 55°) at three corners. ``tests/test_ota_compare.py``: the probe's
       loop gain against A2's common-mode impedance joined and opened agrees within 10% at 10 Hz and
       100 Hz (104.2 and 104.2, 103.5 and 103.8). A decade and two decades below the crossing it does
       not, because the opening takes the sink gates and their Miller-multiplied Cgd off a2co (listed
       miss ``tests:miss:a2cm_against_impedance``). Fault ``a2_bridge_removed`` (18.2° at ss).
       ``tests/test_sizing_command.py``: bridges of 18 and 19 fF about the 0.5 share.
   * - 33, level replica
     - The level branch sat 4.9, 5.7 and 5.1 mV below A2's output, since its tail's drain was at the
       fold and its cascode drained into the well resistor. It is now one side of A2 copied device for
       device: the fold with a native pair on vcm, the cascode into the sink's copy, and the sink's
       gate behind a copy of one side of A2's sense and its bridge. The sense copy carries the
       junction leakage that lifts A2's sink gates 2.3 mV over its outputs at ss. The well lift has a
       branch of its own (a source, the resistor and a copy of the sink as a diode), 1 µA at tt. The
       level error is +0.19, −0.10 and +0.38 mV.
     - op's ``level_err_mv``, held by the own row ``level_replica`` (±1 mV) at three corners. Fault
       ``level_sense_removed`` (+2.8 mV at ss).
   * - 34, first stage at ff 1.1 V 125 °C
     - The pair's well moved to vdd, its gate to 1.25 µm and A2 to unity gain. At 125 °C, tt and
       ff, 1.1 and 1.3 V, the gain reads 56.1 to 60.6 dB and σ 33 to 55 µV.
     - ``make crossings``, rows ``gain`` and ``offset_sigma``. The sizing's headroom table.
   * - 35 and 39, gm2 level at ss 1.1 V −40 °C
     - Not built yet. The gm2 input's topology change is reviewed before it is built.
     - Not run yet. Pending row ``review:case:gm2_level``.
   * - 36, crossing configuration
     - ``signoff/fdsfi_ota_crossings.toml`` has a plain tt corner beside ss 1.1 V −40 °C and the four
       125 °C crossings. The corners with resistors and capacitors high and low are not in it yet.
     - ``make crossings``. Pending row ``review:case:crossing_typical``.
   * - 37, every figure printed
     - ac prints ``ugf_mhz`` = 0 and ``pm_deg`` = −180 without a unity crossing and the failing ends
       of the ξ1 row without a lower corner, and loopgain prints −180 and ``dm_ugf_mhz`` = 0 for a
       loop without a crossing. The offset and dynamic benches are not built yet.
     - ``tests/test_ota_benches.py`` (stand-ins without each crossing). Pending row
       ``review:case:every_figure``.
   * - 38, the offset loop's gain
     - loopgain prints ``os_t0``, the real part of the offset loop's gain at 10 mHz, so that a
       reversed loop reads negative. It reads 75.3, 43.6 and 81.3, against the sizing's 93.7 at tt.
     - Own row ``offset_loop_gain`` (≥ 30) at three corners. ``tests/test_ota_compare.py``: ``os_t0``
       against the sizing's T0 at tt (factor 1.5). Fault ``gm2_weak`` (gm2's tail at one unit: 28.5,
       16.1 and 30.7, with margins of 82 to 86°). The crossings and offset_sigma at them: not run
       yet, pending row ``review:case:offset_loop_gain_crossings``.
   * - 40, start-up at the crossings
     - Not built yet.
     - Not run yet. Pending row ``review:case:startup_crossings``.
   * - 41, offset loop at ff 125 °C
     - R1's replica, a diode, sat within 4 U_T of its level, so R1 fell to 1.9e8 Ω: 53.5° at
       1.3 V. R1's units are now 8 µm: 65.4°.
     - ``make crossings``, row ``offset_loop_phase_margin``.

The ac bench's comment that a netlist without mismatch has no differential output was false. At
tt the output sits at −337 µV differential (−0.38 µV at the input) and A2's output at +717 µV. Each
two-device mirror row puts one device's fingers in the middle and the other's at the ends, so the
two devices get different stress terms (sa, sb) in the kit's models. With sa and sb taken out of
every cell the output reads −3.3 µV and A2 −0.2 µV. Taken out of the load row alone, A2 reads
+0.36 µV and the output −1.07 mV, so the load row's difference is what the offset loop corrects and
A2's own rows reach the output. Rows whose devices share the same distances to the diffusion ends
are not built, and the pending row ``design:systematic:mirror_stress`` carries the figures.

Cases from a second review of the plan
--------------------------------------

A second reading of the plan found three more cases. Nothing was simulated for them. We worked the
numbers of each one again, and each one holds. All three concern parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 26 30 12 10

   * - Case
     - Holds for the plan
     - Rule the design takes on
     - Carried by
     - Status
   * - A2 swing. A2 at a gain of 10 clips in the sine test, whatever its degeneration.
     - Yes. With Vos1 = 1.2 mV the output must move from 12 mV to about 70 mV to keep the gm2 gates
       fed, a shift of 58 mV against the 30 mV bound.
     - A2's gain about 1 and gm2 about gm1/10 (tail about 2 µA), which keeps T0 near 100. R2 and
       C2 are sized so that C2·√R2 ≥ 3.3e-8 F·√Ω at ss. The sizing checks A2's swing.
     - Step 4 sizing, step 5 sine bench
     - Not built yet, listed as pending
   * - Start-up. The start-up row passes when the amplifier never starts.
     - Yes. A dead bias or a latched offset loop leaves outp and outn equal in a mismatch-free
       netlist, so ``vod_final_mv`` reads 0.
     - The startup deck adds a 3σ input offset, ramps vdd over 100 ms and fails unless its final
       supply current and output common mode match the live operating point.
     - Step 5 startup bench
     - Not built yet, listed as pending
   * - Sine. The sine row reads zero by symmetry, however badly the loop clips or rectifies.
     - Yes. The mean differential output is zero by symmetry, and ten periods end before the loop
       has moved.
     - The sine deck adds a 3σ series offset, settles, runs the sine until the loop and the filter
       nodes settle, and reports the change of the mean differential output.
     - Step 5 sine bench
     - Not built yet, listed as pending

Case 1: A2 swing
~~~~~~~~~~~~~~~~

At tt the test leaves about 0.3 V peak of differential output, so a gain of 10 asks A2 for 3 V peak,
or ±1.5 V on each output, from a 1.2 V supply. Degeneration widens A2's input range and does nothing
for its output range. The loop must hold (gm1/gm2)·Vos1 = 100 × 1.2 mV = 120 mV of average
difference at the gm2 gates. With A2 clipped at ±0.8 V its output is close to 0.8·sign(V + 0.3 sin ωt),
whose mean is 0.8·(2/π)·asin(V/0.3). This gives V = 0.3·sin(π/2 · 0.12/0.8) = 70 mV, and a model
with a gain of 10 and soft limits at ±0.8 V gives 69 mV. At 3σ (3.6 mV) the output moves from 36 mV
to about 195 mV.

With A2 = 1 and gm2/gm1 = 1/10, T0 = 1 × 1/10 × 1000 = 100, as before. A2 then carries 0.3 V peak
differential plus the DC that corrects the offset (36 mV at 3σ), well inside its range. gm2 is about
15 µS, so its tail is about 2 µA and the total budget rises by 1 µA.

Taking p2 = 1/(2π·R2·C2), the R2 term becomes e = √(2·4kT/R2)·(gm2/gm1)/(2π·f·C2), which is the
noise current of R2 flowing into C2. A tenfold gm2/gm1 raises it tenfold. R2 = 3 GΩ (a few GΩ, as the plan
has it) with C2 = 0.25 pF gives 2.4 nV/√Hz at 1/100 and 24 nV/√Hz at 1/10. To stay under 10 nV/√Hz at ss
(4kT = 2.2e-20 J) we need C2·√R2 ≥ 3.3e-8 F·√Ω. R2 = 3 GΩ with C2 = 1 pF gives p2 = 53 Hz and
6.1 nV/√Hz, and p2 ≥ 2.5·ξ1 then allows ξ1 up to 21 Hz at tt. R2 = 10 GΩ with C2 = 0.5 pF gives
32 Hz and 6.7 nV/√Hz. R2 and p2 are taken at their ss values.

The sizing rules are:

- A2's differential output at each corner's 10 kHz gain, plus the DC for a 3σ Vos1, must stay
  inside A2's linear output range.
- The gm2 tail must exceed gm1·3σ(Vos1) (0.54 µA) with margin.
- With A2 near 1, offsets of the gm2 pair and of A2's output mirror are no longer divided by A2. They
  join Vos2 in equation (14), and the sizing counts them.

Case 2: start-up
~~~~~~~~~~~~~~~~

A symmetric netlist without mismatch has outp equal to outn in every state: live, with a dead beta
multiplier, or with a latched offset loop. The other benches start from ``.op``, where the solver
normally finds the live state, so no row sees a start-up circuit that is too weak. The 10 µs ramp
is 1.2e5 V/s, and 100 fF of coupling then carries 12 nA, which is enough to kick a nanoampere bias
out of its zero state. A 100 ms ramp carries 1.2 pA through the same coupling.

The rules for the startup deck are:

- A 3σ offset (3.6 mV) is placed in series with inp. A working loop then leaves about
  (gm1/gm2)·Vos/A2 = 36 mV at the output, and a loop that fails to correct drives it to a rail.
  36 mV is inside the 50 mV bound, but not by much, so the sizing prints the prediction per corner.
- vdd ramps from 0 over 100 ms.
- The deck takes ``.op`` at full supply first. That current must be at least half the sizing's
  predicted supply current, so that two dead states cannot agree.
- The run fails, and prints no ``vod_final_mv``, unless at the end the supply current is within 5%
  of the ``.op`` value and the output common mode within 10 mV of it.
- The simulated time covers the ramp and the settling of the filter nodes (R1·C1 ≥ 0.16 s), and is
  bounded in the deck.

Case 3: sine
~~~~~~~~~~~~

Without mismatch, delaying the input by half a period is the same as swapping inp and inn, which
swaps outp and outn. The settled differential output then obeys vod(t + T/2) = −vod(t) and has no
DC term. Clipping in A2 and rectification in the pseudo-resistors only move the common mode, which
the stretch row ``sine_cm_shift`` reads. The loop's time constant 1/(2π·ξ1) is 1.6 ms at 100 Hz and
16 ms at 10 Hz. The first filter section's pole sits near ξ1/T0, at most 1 Hz, so R1·C1 is at least
0.16 s, or 1600 periods at 10 kHz. A deck of ten periods lasts 1 ms and ends before either. A 1.2 mV
series offset breaks the symmetry, and the shift is then odd in the offset (58 mV for the plan's A2,
from case 1).

The rules for the sine deck are:

- A 3σ DC offset (3.6 mV) is placed in series with the input, and the deck settles from ``.op``.
- The mean differential output over ten periods is taken before the sine starts.
- The sine runs for at least five loop time constants at that corner's ξ1, and until the filter
  nodes settle.
- ``vod_shift_mv`` is the mean over the last ten whole periods minus the mean before the sine.
- The run fails if that mean differs from the mean of the ten periods before it by more than 1 mV,
  or if the filter common mode moved by more than 1 mV over them.

If the common mode must settle, the deck simulates up to about 0.8 s (8000 periods) at three
corners. That time is bounded in the deck, and the timed CI run must show that it fits.
