# wiggen

wiggen is a Rust library and command of analog layout primitives for the SKY130 process. Each primitive is
a typed cell that writes its own SPICE subcircuit, GDS and LEF, drawn from one set of SKY130 device and rule
tables. The library is proved on one block, the fully differential OTA with semiactive-feedback offset
compensation (FDSFI) at 1.2 V with its beta-multiplier bias.

```
wiggen prim diffpair --dev pfet_01v8_lvt --w 4 --l 0.5 --fingers 8 --pattern abba --dummies 2 --out build/
wiggen prim mirror --dev nfet_01v8_lvt --ratio 1:4 --guard pwell --out build/
wiggen prim guardring --tap ptap --width 10 --height 8 --rail vss --out build/
wiggen prim pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 10 --well vbody --out build/
wiggen prim mimcap --unit 10 --array 4x4 --split 1:1 --name miller_cap --out build/
wiggen prim moscap --dev pfet_01v8_lvt --w 10 --l 10 --fingers 16 --dummies 1 --name moscap_c1 --out build/
wiggen prim polyres --dev res_high_po_0p35 --squares 20 --out build/
wiggen prim route --layer met2 --shield vss --length 40 --plane met1 --out build/
wiggen prim rcsection --res res_high_po_0p35 --squares 20 --unit 8 --array 2x2 --length 30 --plane met1 --out build/
wiggen check build/prims/*.gds --sizing tests/cases/check/prims_layout.toml
```

The patterns are abba, abab and abbabaab. The last is common-centroid and gives both devices the same
distances to the ends of the diffusion, which the kit's stress terms need for a zero systematic offset.

`--w` is the width of one finger and `--l` the gate length, in um on the 5 nm grid. `--fingers` counts the
fingers of each device. A mirror's `--ratio` counts units of two fingers, the reference first, and a single count
draws one device (ports d1, g, s and the bulk). `--guard`
puts a pair or a mirror in a closed ring of tap tied to `--rail`. A pseudo-resistor's `--well` is
`source` (each device in a well of its own, tied to its source) or the name of one well's port, which the
filter resistors take and the OTA ties to vdd. A size that the kit cannot model or draw
is refused with one line that names the limit, and no file is written. Every MOS primitive writes each
finger's ad, as, pd and ps from its drawn diffusions into its schematic.

A MIM array's `--unit` is the side of one square unit (2 to 30 um), `--array` is columns x rows, and
`--split` shares the units between one or two capacitors about the middle of the array. Units that the
split cannot place there become dummies on the first and last rows, tied to `--rail`.

A MOS capacitor puts every gate of a row of `--fingers` on `g` and every source, drain, dummy and the
body on `b`. The body of a PMOS is its n-well, tied by its own taps, and that of an NMOS is the
substrate.

A poly resistor's `--dev` is one of the kit's fixed-width res_high_po and res_xhigh_po devices, and
`--squares` sets its length, folded into `--segments` strips in series. A length that falls between grid
points is drawn at the nearest one, and a `wiggen: note:` line on stderr says so. A shielded route runs on met1 to
met4 between shields on `--shield`, over an optional plane on the metal below. `wiggen prim rcsection`
joins a poly resistor to a MIM capacitor with a shielded met2 route, the filter section of the OTA.

`wiggen check` reads GDS files back and holds them to a layout intent: dummies at both row ends, a common
centroid and a closed guard ring on the right rail. It prints one line per finding and exits non-zero on
any.

## Set-up

```
make          # build every layout and netlist from source, then run sign-off
make test     # run every test (cargo test and pytest)
make check-layout       # wiggen check on every primitive that make prims built
make pair-sensitivity   # input pair's offset per mV of threshold shift, at tt
make size-sweep         # every primitive at 423 sizes, DRC, LVS, LEF and extraction of each (24 minutes on two cores, not in CI)
make sizing             # sizing/ota_1v2.toml and doc/sizing.md from sizing/targets.toml and the tables
make ota                # the OTA's schematic netlists from the sizing file, in build/ota
make schematic-figures  # the schematic's figures at three corners for the sizing report, sizing/schematic.toml
make tables             # the gm/ID, pseudo-resistor, MOS capacitor and passive tables (4 ngspice runs at once)
make crossings          # signoff run on the OTA at 125 C with tt and ff at 1.1 V and 1.3 V and at ss 1.1 V -40 C (not in CI)
```

The build needs Rust (cargo), Python 3 with pytest and pytest-xdist, ngspice, Magic, Netgen and
KLayout, and the sky130A kit under `$PDK_ROOT`. It also needs the sign-off command `signoff`, which
judges DRC, LVS, extraction, the specification and the faults. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Sizing

The OTA is sized in Python (`python3 -m sizing`, the standard library and numpy) before any netlist is
written. `make tables` sweeps every device kind and length that the block uses with the kit's ngspice
models at tt, ss and ff and at the crossings ss 1.1 V -40 C and 125 C with tt and ff at 1.1 V and 1.3 V,
and writes the tables to sizing/tables, which are committed. The input pair is also swept with its bulk
up to 1 V beyond its source, since its well sits on vdd. `make sizing` reads them with the design choices in
sizing/targets.toml and writes the sizing file sizing/ota_1v2.toml and its report doc/sizing.md. A
stack without headroom at a signed-off corner stops the run with one line that names the stack, and
bad input is refused the same way. CI runs `make sizing-check`, which holds both outputs to the committed
files, and `make table-check`, which sweeps one table again and compares it byte for byte.

The report's last section sets the schematic's figures beside the sizing's. They are kept in
sizing/schematic.toml with the hash of the netlist that they were taken on, and `make sizing` writes
the sizing file but fails when that netlist is not the committed one. A change of the netlists is
therefore followed by `make views schematic-figures sizing`.

## The OTA's netlists

`wiggen block fdsfi-ota --sizing sizing/ota_1v2.toml --out build/ota` (`make ota`) turns the sizing file into
the schematic netlists of fdsfi_ota, of beta_bias alone and of the uncompensated twin fdsfi_ota_twin. Each
merged netlist holds the primitive cells that it instantiates, built by the same generators as
`wiggen prim`, so it is the netlist that the layout will match. The cells' own netlists go in
build/ota/cells. A sizing file with a missing key, a garbled value or a size that a device cannot take is
refused with one line, and no file is written. The merged netlists are committed under netlist/, and
signoff's rebuilt check holds them to the built ones.

| port | function |
|---|---|
| vdd, vss | supply, and the only substrate tie |
| inp, inn | differential input at a common mode of 0.3 V, which the source must hold, for example through coupling capacitors with a bias of its own. With the inputs at the output common mode, as in a plain unity-gain follower, the OTA can power up with both outputs at vdd |
| outp, outn | differential output |
| vcm | output common-mode reference, vdd/2 |
| cmo, cmi | CMFB loop: the error amplifier's output and the first-stage load gates, joined outside the cell |
| a2p, a2n, fip, fin | offset loop: A2's outputs and the filters' inputs, a2p joined to fip and a2n to fin outside the cell |
| a2co, a2ci | A2's common-mode loop: the midpoint of its sense pseudo-resistors and its sink gates, joined outside the cell |

The twin leaves A2 and the filters out and holds the gm2 gates on the A2 level branch, so its ports stop
at cmi. The level branch is one side of A2 copied device for device, its sink's gate behind a copy of one
side of A2's sense, and its output lvl is the source level of the R1, R2 and A2 sense replicas.

The benches op, ac, loopgain, noise and offset in benches/ run on these netlists in `signoff run
signoff/fdsfi_ota.toml`. The ac bench takes the midband gain with the offset loop opened for AC alone
(a2p to fip and a2n to fin through an inductor, fip and fin on a capacitor to vss), which keeps the
operating point, and the lower corner ξ1 from the joined loop against that gain. The loopgain bench
probes the four loops at their ports. The offset bench divides the DC differential output, with the
offset loop closed, by the midband gain of the same opened sweep. `make crossings` runs the ac and offset
benches at the crossings in signoff/fdsfi_ota_crossings.toml, which holds the specification's gain and
offset sigma bounds there.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the crate: tech/ (layers, rules, device kinds and the generated limits table), prim/, check/, writers, the command |
| benches/ | ngspice decks, benches/prims/ for the primitives' characterisation |
| sizing/ | the sizing package, its targets, the tables of the kit's models and the sizing file |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| lef/, netlist/ | committed abstracts and netlists, compared with each build |
| doc/ | design notes, including the table of review findings |
| tests/ | cargo and pytest tests, with their inputs in tests/cases/ and the fault patches in tests/faults/ |

The device limits in src/tech/limits.rs are generated from the kit's model files and Magic's device
table by `python3 src/tech/gen_limits.py`. Besides the MOS bins they hold the MIM's plate range and its
area and perimeter capacitance, and each poly resistor's fixed width, least length, sheet resistance and
contact term. `make limits-check` compares the committed table with the kit.
