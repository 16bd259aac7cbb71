# wiggen

wiggen is a Rust library and command of analog layout primitives for the SKY130 process. Each primitive is
a typed cell that writes its own SPICE subcircuit, GDS and LEF, drawn from one set of SKY130 device and rule
tables. The library is proved on one block, the fully differential OTA with semiactive-feedback offset
compensation (FDSFI) at 1.2 V with its beta-multiplier bias.

```
wiggen prim diffpair --dev pfet_01v8_lvt --w 4 --l 0.5 --fingers 8 --pattern abba --dummies 2 --out build/
```

The patterns are abba, abab and abbabaab. The last is common-centroid and gives both devices the same
distances to the ends of the diffusion, which the kit's stress terms need for a zero systematic offset.

`--w` is the width of one finger and `--l` the gate length, in um on the 5 nm grid. `--fingers` counts the
fingers of each device. A size that the kit cannot model or draw is refused with one line that names the
limit, and no file is written.

## Set-up

```
make          # build every layout and netlist from source, then run sign-off
make test     # run every test (cargo test and pytest)
make pair-sensitivity   # input pair's offset per mV of threshold shift, at tt
make size-sweep         # the pair at 186 sizes, DRC and LVS of each (about 30 minutes, not in CI)
```

The build needs Rust (cargo), Python 3 with pytest, ngspice, Magic, Netgen and KLayout, and the sky130A
kit under `$PDK_ROOT`. It also needs the sign-off command `signoff`, which judges DRC, LVS, extraction,
the specification and the faults. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| path | contents |
|---|---|
| src/ | the crate: tech/ (layers, rules, device kinds and the generated limits table), prim/, writers, the command |
| benches/ | ngspice decks, benches/prims/ for the primitives' characterisation |
| signoff/ | sign-off configurations, the locked specification and the pending list |
| lef/, netlist/ | committed abstracts and netlists, compared with each build |
| doc/ | design notes, including the table of review findings |
| tests/ | cargo and pytest tests, with their inputs in tests/cases/ |

The device limits in src/tech/limits.rs are generated from the kit's model files by
`python3 src/tech/gen_limits.py`; `make limits-check` compares the committed table with the kit.
