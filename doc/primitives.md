# Primitives

Every primitive is a typed cell of the wiggen crate. It writes its SPICE subcircuit, GDS and LEF from one
set of parameters, and is signed off alone in `signoff/prims.toml` at the size that the OTA plans.

## Differential pair

`DiffPair::new(Pfet01v8Lvt, w, l).fingers(8).centroid(Abba).dummies(2)` draws both devices on one
continuous diffusion. A unit is two fingers around a shared drain, so the outer diffusions and every
boundary between A and B are the common source. The units follow the pattern:

| pattern | units | fingers for `fingers(8)` | centroids |
|---|---|---|---|
| abba | A B B A, repeated | AABBBBAAAABBBBAA | common |
| abab | A B, repeated | AABBAABBAABBAABB | one unit apart |

- A gates are contacted above the diffusion and joined by a met1 bus (pin `ga`). B gates are contacted
  below it (pin `gb`).
- Each source and drain column carries licon, li1, mcon and met1 over the full finger width. Three met2
  straps cross the columns over the diffusion, bottom to top `da`, `s` and `db`, with vias only where a
  column belongs to the strap's net.
- Dummies sit on their own diffusion at both ends, 0.27 um from the pair (difftap.3), with gate, source
  and drain on the bulk rail, so LVS drops them as shorted devices.
- A well tie stands beyond each dummy island: n-tap in the n-well for a PMOS pair, p-tap for an NMOS pair.
  Both ties and all dummies join on a met2 bulk strap above the A gate bus (pin `bulk`). The full guard
  ring comes with the next primitive.

| port | function |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| s | common source |
| bulk | n-well (PMOS) or substrate tie (NMOS), and every dummy terminal |

The generator refuses, with one line, a size outside the kit's limits, a finger count that the pattern
cannot split, a gate shorter than 0.27 um (its poly contact would need a wider head), a finger narrower
than 1.81 um (no room for three straps), a thick-oxide kind (not drawn yet), and a row whose middle lies
more than 14.5 um from a tie, where LU.3 needs a guard ring.

## Input pair of the OTA

`input_pair` is pfet_01v8_lvt, W = 25 um per finger, L = 1 um, 8 fingers per device (W·L = 200 um^2 per
side), pattern abba, two dummies at each end. Its n-well is a port of its own and is tied to the common
source in the OTA. The cell is 28.61 by 26.01 um.

The kit gives each finger a threshold shift of sw_mm_vth0 / sqrt(W·L) = 10.89 mV·um / 5 um = 2.18 mV.
Averaged over 8 fingers this is 0.77 mV per device, so the threshold difference of the pair has
sigma = 1.09 mV. The bench `benches/prims/pair_offset.sp` holds both drains at 0.4 V under a 20 uA tail
and servos gate A until the drain currents are equal.

| figure | hand calculation | schematic | extracted |
|---|---|---|---|
| offset sigma, 40 samples at tt | 1.09 mV | 1.03 mV | 0.78 mV |
| offset without mismatch, tt, ss and ff | 0 | below 0.001 uV | below 0.005 uV |

The schematic column is `signoff sim signoff/prims.toml pair_offset --schematic --samples 40`, the
extracted column `signoff run signoff/prims.toml`. Both use signoff's seeds 1 to 40. The two netlists list
the fingers in another order, so each seed gives each finger another draw, and the two sigmas are two
samples of the same spread. A sigma of 40 draws has a relative spread of about 11%, so 0.78 mV lies about
two of those below the hand figure. The row takes 650 uV to 1300 uV (0.6 to 1.2 times the hand figure):
a correct pair passes, and a pair with twice the mismatch (2.2 mV) fails.

A known offset of +500 uV in series with gate A reads back as -500 uV within 2% (`tests/test_pair_bench.py`),
which fixes the bench's sign and scale.
