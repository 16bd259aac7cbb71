# Primitives

Every primitive is a typed cell of the wiggen crate. It writes its SPICE subcircuit, GDS and LEF from one
set of parameters, and is signed off alone in `signoff/prims.toml` at the sizes that the OTA plans and at
the generator's edge sizes.

## Differential pair

`DiffPair::new(Pfet01v8Lvt, w, l).fingers(8).centroid(Abbabaab).dummies(2)` draws both devices and
their dummies on one continuous diffusion. A unit is two fingers around a shared drain, so the outer
diffusions of every unit and every boundary between A and B are the common source. The units follow
the pattern:

| pattern | units | fingers for `fingers(8)` | centroids | diffusion length |
|---|---|---|---|---|
| abba | A B B A, repeated | AABBBBAAAABBBBAA | common | A fingers nearer the ends |
| abab | A B, repeated | AABBAABBAABBAABB | one unit apart | balanced |
| abbabaab | A B B A B A A B, repeated | AABBBBAABBAAAABB | common | balanced |

- Dummies continue the diffusion at both ends, with their gates on `bulk` and their diffusions on `s`.
  Every active finger therefore has diffusion on both sides, and LVS drops the dummies as devices with
  source tied to drain.
- The schematic gives each finger its distances to the two diffusion ends (`sa`, `sb`), which the
  kit's models use for the length-of-diffusion stress (kvth0 and ku0 are not zero). In abbabaab the
  mirror image of the row swaps A and B, so both devices have the same set of distances and the
  stress moves them alike. In abba the A fingers sit at both ends and are shifted more.
- A gates are contacted above the diffusion and B gates below it. Neighbouring gates of one net share
  a contacted poly bar, and a gate shorter than 0.27 um gets a bar of that width. The bars of each side
  are joined by a met1 bus (pins `ga` and `gb`).
- Each source and drain column carries licon, li1, mcon and met1. Contacts stay 0.095 um inside the
  diffusion so that a column's li1 keeps li.3 from a gate bar's li1 above or below it.
- From W = 1.81 um three met2 straps cross the columns over the diffusion, bottom to top `da`, `s` and
  `db`. Narrower fingers have their straps in bands beyond the channel's width, `s` and `da` above,
  `s` and `db` below, and the columns run out to them.
- A tie of tap stands beside each end of the row: n-tap in the n-well for a PMOS pair, p-tap for an
  NMOS pair. Where the ends leave a point of diffusion more than 14.83 um from a tap contact, a closed
  ring of tap surrounds the row instead. The reach is measured on the drawn tap contacts, growing them
  square as the kit's latch-up rules LU.2 and LU.3 (15 um) do, less one licon space because the
  contacts of a tie are measured as one box. Ties, ring and dummy gates join on a met2 bulk strap
  above the A gate bus (pin `bulk`).
- nfet_03v3_nvt rows carry the kit's native and thick-oxide layers: lvtn 0.18 um and lvid 0.1 um
  beyond the gates, hvntm 0.185 um beyond the diffusion, and hvi 0.18 um beyond every diffusion, tap
  and ring. The p-tap stands 0.37 um from the n+ diffusion (hvdifftap.15b).

| port | function |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| s | common source, and every dummy diffusion |
| bulk | n-well (PMOS) or substrate tie (NMOS), and every dummy gate |

The generator draws every W per finger and L that the kit's models take for each kind, from the
narrowest finger (0.42 um) and the shortest gate (0.15 um, 0.35 um for pfet_01v8_lvt, 0.5 um for
nfet_03v3_nvt) to the longest gate (below 20.2 um, below 0.908 um for nfet_03v3_nvt). It refuses, with
one line, a size outside the kit's limits, a finger count that the pattern cannot split, and three
cases of its own, which stand in the pending list:

- an odd finger count per device, since fingers come in units of two;
- a row whose fingers are so wide that the middle of the diffusion lies more than 14.83 um from the
  ring (W above 28.09 um for pfet_01v8_lvt at L = 1 um and 16 fingers per side), because no taps are
  drawn inside a row;
- a cell whose GDS, LEF or SPICE view passes 50 KB. The GDS reaches it first, beyond 70 fingers per
  side in abab and beyond 80 in abba (nfet_01v8, W = 2 um, L = 1 um, two dummies).

`make size-sweep` builds the pair at 186 sizes and runs DRC and LVS on each. For every kind that the block
uses it takes 17 widths from 0.42 um to 28 um at the shortest gate, the lengths from the shortest to the
longest gate at the narrowest finger (9 lengths, 5 for nfet_03v3_nvt), finger counts from 2 to 64 per side at
two sizes, and two long rows at the longest gate. All 186 were drawn and passed both checks, Magic's LU.2
and LU.3 among them, in the run made for this version.

The reach figure was held once to the kit's own latch-up check. In a scratch copy whose generator keeps the
ring past its limit, pfet_01v8_lvt rows of 16 fingers per side at L = 1 um passed Magic's LU.3 at W = 28.30 um
and failed it at 28.33 um. The middle of the diffusion then lies 14.910 and 14.925 um from the edge of the
ring's contacts, and the kit's deck grows the contacts by 14.915 um. wiggen's figure for W = 28.30 um reads
14.935 um (it adds half its sampling step), so it keeps below the kit's rule by refusing W above 28.09 um.

## Input pair of the OTA

`input_pair` is pfet_01v8_lvt, W = 25 um per finger, L = 1 um, 8 fingers per device (W·L = 200 um^2 per
side), pattern abbabaab, two dummies at each end. Its n-well is a port of its own and is tied to the common
source in the OTA. The cell is 27.57 by 26.01 um.

The bench `benches/prims/pair_offset.sp` holds both drains at 0.4 V under a 20 uA tail and servos gate A
until the drain currents are equal. A known offset of +500 uV in series with gate A reads back as -500 uV
within 2% (`tests/test_pair_bench.py`), which fixes the bench's sign and scale.

### Systematic offset from the diffusion lengths

The kit's models shift threshold and mobility with the distances from a gate to the two ends of its
diffusion (BSIM4 sa and sb, with kvth0 and ku0 not zero). The schematic carries both distances for every
finger. Magic's extraction does not, so only the schematic shows this effect (the extracted input pair reads
0.0003 uV in `signoff run signoff/prims.toml`). We compared three rows of the input pair's size, each on its schematic at tt with no
mismatch:

| row | offset at tt |
|---|---|
| abba, dummies on diffusion islands of their own (the first step's row) | 5140 uV |
| abba, dummies continuing the diffusion | 671 uV |
| abbabaab, dummies continuing the diffusion | below 0.001 uV |

In the first step's row the outer A fingers had their source at the diffusion edge (sa = 0.265 um), so
side A was shifted far more than side B. Continuing the diffusion through the dummies moves the nearest
active finger to 2.8 um from the edge, but A still holds both ends of the row. In abbabaab the mirror image
of the row swaps A and B, so the two sides have the same set of distances and the stress terms cancel. The
input pair uses abbabaab for this reason. The OTA's systematic offset limit is 100 uV, far below 671 uV.

Each figure is the offset bench at tt on a netlist: the first on `tests/cases/pair/input_pair_first_step.spice`,
whose sa and sb were read from the first step's GDS, and the others on what `wiggen prim diffpair` writes with
`--pattern abba` and `--pattern abbabaab`. `tests/test_pair_bench.py` holds all three to these figures, and
`signoff sim` of the pair_offset bench on the same three schematics gave the same figures at tt, and figures
within 2% of them at ss and ff.

### Offset sigma

The kit's wrapper for pfet_01v8_lvt has one mismatch term, a threshold shift of
sw_mm_vth0 / sqrt(W·L) per instance, with sw_mm_vth0 = 10.89 mV·um (the oxide and mobility terms are
commented out). Each finger is its own instance and gets its own draw: 2.18 mV for a 25 by 1 um finger,
0.77 mV for the average of a side's 8 fingers, and 1.09 mV for the difference of the two sides.

A threshold shift does not move the input offset by the same amount. With mobmod = 0, BSIM4 takes the
mobility from the field (Vgsteff + 2·Vth)/toxe, so a larger |Vth| also changes the mobility. For the
model's bin at L = 1 um (ua = -2.867e-9 m/V, ub = 2.974e-18 m^2/V^2 after length binning, toxe = 4.23 nm)
and |Vth| = 0.471 V without the stress terms, the field is 2.23e8 V/m, and

d ln(mu) / dVth = -(2 / toxe) (ua + 2 ub E) / (1 + ua E + ub E^2) = +1.43 /V.

Vgsteff is a few mV in weak inversion and is left out. Each finger carries 1.25 uA at gm/Id = 17.02 /V, so
1 mV of threshold moves the offset by 1 - 1.43 / 17.02 = 0.916 mV. `make pair-sensitivity` sets the
threshold shift of the fingers with `alter` and gives 916.4 uV per mV for side A. The explained sigma is
0.916 × 1.09 mV = 998 uV.

| figure | value | run |
|---|---|---|
| threshold difference of the two sides | 1089 uV | hand calculation |
| offset per mV of threshold, side A | 0.916 (hand), 0.9164 (simulated) | hand calculation, `make pair-sensitivity` |
| explained offset sigma | 998 uV | product of the two |
| offset sigma, 3000 samples at tt, schematic | 1005 uV | `signoff sim signoff/prims.toml pair_offset --schematic --samples 3000 --corner tt` |
| offset sigma, 1000 samples at tt, schematic | 1042 uV | the same with `--samples 1000` |
| offset sigma, 40 samples at tt, schematic | 927 uV | `signoff sim signoff/prims.toml pair_offset --schematic --samples 40` |
| offset sigma, 40 samples at tt, extracted | 1000 uV | `signoff run signoff/prims.toml` |

Over 3000 samples the measured sigma is 0.7% above the explained one, against a relative spread of 1.3%
for a sigma of that many samples. Seeds 1 to 1000 alone give 1042 uV, 4.4% above, and the 948 uV measured
on the first step's netlist is 5.0% below. That netlist listed the fingers in another order, so each seed
gave each finger another draw. Both lie about two spreads (2.2% for 1000 samples) from the explained
figure.

The characterisation row takes the 99% interval of a 40-sample sigma around 998 uV. With the chi-square
quantiles of 39 degrees of freedom at 0.005 and 0.995 (19.996 and 65.476), this is 998 × 0.716 = 714 uV to
998 × 1.296 = 1293 uV, and the row takes 715 uV to 1290 uV. A pair with twice the mismatch fails it.
