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
  NMOS pair. Where the ends leave a point of diffusion more than 14.83 um from a tap contact, or where
  `.guard(...)` asks for it, the guard ring below surrounds the row instead. The reach is measured on the drawn tap contacts, growing them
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

The size sweep at the end of these notes draws the pair over the range of sizes of every kind.

The reach figure was held once to the kit's own latch-up check. In a scratch copy whose generator keeps the
ring past its limit, pfet_01v8_lvt rows of 16 fingers per side at L = 1 um passed Magic's LU.3 at W = 28.30 um
and failed it at 28.33 um. The middle of the diffusion then lies 14.910 and 14.925 um from the edge of the
ring's contacts, and the kit's deck grows the contacts by 14.915 um. wiggen's figure for W = 28.30 um reads
14.935 um (it adds half its sampling step), so it keeps below the kit's rule by refusing W above 28.09 um.

## Guard ring

A guard ring is a closed loop of tap with licon, li1, mcon and met1 on every side. Each of tap, li1
and met1 is drawn as four overlapping sides, so the loop has no gap on any of them. A licon sits in
each corner and the sides are filled at the minimum licon pitch, so no two neighbouring contacts are
more than two licon spaces apart. Mcons keep 0.41 um from the corners. The met1 loop is the ring's
pin.

| option | ring | tied to |
|---|---|---|
| `--guard pwell` or `--tap ptap` | p-tap in the substrate, psdm | vss unless `--rail` names another net |
| `--guard nwell` or `--tap ntap` | n-tap in the n-well, nsdm | vdd unless `--rail` names another net |

`.guard(RingTap::Ntap, "bulk")` on a pair or a mirror draws the ring at the kit's tap spacing from the
row's diffusion (0.27 um, difftap.3, or 0.37 um for native rows), and far enough above and below the
gate contacts that poly, li1 and met1 keep their spacings. The ring then is the body tie, and the
bulk port takes the rail's name. The device's polarity fixes the tap, so a PMOS row refuses a p-tap
ring.

`wiggen prim guardring --tap ptap --width 10 --height 8` draws a ring alone around an empty space of
that size, with its implant and, for n-tap, an n-well loop at least 0.84 um wide (a solid well where
the hole would be under the 1.27 um of nwell.2a). The space must be at least 0.27 um across
(difftap.3). signoff's LVS refuses a cell without devices, so the ring alone is not in
`signoff/prims.toml` and stands in the pending list. Its drawing routine is the one that draws the
rings of `input_pair` and `load_mirror`, which are signed off.

## Mirror array

`Mirror::new(Nfet01v8Lvt, w, l).ratio(&[1, 4]).dummies(2).guard(RingTap::Ptap, "vss")` draws every
device of a current mirror on one diffusion. The devices share the gate `g` and the source `s`, and
device i has its own drain `d<i>` (d1 is the reference). The reference is not diode-connected in the
cell. A unit is two fingers of W, so 1:4 gives the reference two fingers and the output eight.

The fingers form a palindrome, so every device has its centroid at the middle of the row. Inside the
row a run of one device's fingers lies between two source diffusions and must be even. One device
with an odd unit count therefore takes the middle of the row, where its run doubles, and a second
one takes the two row ends, where the outer diffusion is its drain. The reference goes to the middle
when its count is odd. The other fingers go in twos, spread evenly along each half. A ratio with
three or more odd counts is refused and stands in the pending list. Two equal devices in multiples of
four units take the pair's ABBA BAAB units instead, which are common-centroid too and give both
devices the same distances to the diffusion ends.

A ratio of one count draws a single device of that many units, with the ports `d1 g s` and the bulk.
The OTA takes it for its tails, cascodes and diodes, so these need no generator of their own. Its
diffusions alternate between s and d1 along the row, with s at both ends of the device's fingers. A
ratio with an empty or zero count is refused. No bench of the sign-off holds a single device's current,
because mirror_ratio compares two drains and the other benches take other cells.

| ratio | fingers, left to right |
|---|---|
| 1:4 | 2 2 2 2 1 1 2 2 2 2 |
| 4:4 | 1 1 2 2 2 2 1 1 2 2 1 1 1 1 2 2 |
| 1:1 | 2 1 1 2 |
| 1:2:3 | 3 2 2 3 3 1 1 3 3 2 2 3 |

Dummies, straps, gate contacts, ties and ring are drawn by the pair's routines. The gates are
contacted below the diffusion and joined by the `g` bus. The dummies are contacted above it, their
gates on the bulk and their outer diffusions on `s`. A dummy next to a device whose run ends the row
has that device's drain on its inner side. Over the diffusion there is one met2 strap per drain and
one for the source. Fingers too narrow for them put the source and the first half of the drains
above the channel and the source and the rest below.

| port | function |
|---|---|
| d1, d2, ... | drains, the reference first |
| g | common gate |
| s | common source, and the outer diffusion of every dummy |
| bulk, or the rail's name | substrate or n-well tie, ring and every dummy gate |

`load_mirror`, the first stage's NMOS load of the OTA, is nfet_01v8_lvt, W = 3 um and L = 2 um per
finger, ratio 4:4 (8 fingers per side), two dummies at each end, in a p-tap ring on `vss`. The cell
is 47.46 by 5.35 um. Its size stands until the sizing of the OTA replaces it.

### Ratio of the load mirror

The bench `benches/prims/mirror_ratio.sp` feeds 10 uA into d1, which is tied to g, holds d2 at the
voltage of d1 and prints I(d2)/I(d1) - 1 in percent. It prints an error in place of the figure unless
the reference enters d1 and leaves through s within 2%. A source inside the cell that draws 1% of the
reference more into d2 reads back as +1.000% (`tests/test_mirror_bench.py`), which fixes the bench's sign
and scale.

Without mismatch only the diffusion lengths can move the ratio. We first drew equal mirrors as
palindromes, where d1 holds both ends of the row. Its fingers then sit 0.231 mV higher in threshold on
average from the bin's kvth0 term, which gives +0.408% at gm/Id = 17.66 /V, and the schematic read
0.408% at tt, 0.346% at ss and 0.473% at ff. Referred to the OTA's input through the pair's gm/Id of
17.02 /V, 0.408% is 240 uV, over twice the 100 uV systematic offset limit. Equal devices in multiples of
four units therefore take the pair's ABBA BAAB units, and the schematic of `load_mirror` reads below
1e-9 % at all three corners (`signoff sim signoff/prims.toml mirror_ratio --schematic`). The palindrome's
netlist is kept as `tests/cases/mirror/load_mirror_palindrome.spice`, and the test holds both figures.
Magic's extraction carries no sa or sb and reads zero either way. Mirrors of unequal ratio, or of equal
counts that are not multiples of four, stay palindromes and keep a stress term of this size.

The kit's wrapper gives nfet_01v8_lvt a threshold shift of sw_mm_vth0 / sqrt(W·L) per finger, with
sw_mm_vth0 = 5.456 mV·um. This is 2.23 mV for a 3 by 2 um finger, 0.79 mV for a device of 8 fingers and
1.11 mV between the devices. In this bin ua + 2·ub·E nearly cancels at E = 2.38e8 V/m, so the mobility
term is -0.0015 /V, and 1 mV of threshold moves the ratio by gm/Id, 1.766%. `make mirror-sensitivity`
gives 1.764% per mV for d2 and 1.767% for d1, and `tests/test_mirror_sensitivity.py` holds both to
gm/Id within 1%. The explained sigma is 1.97%.

| figure | value | run |
|---|---|---|
| explained ratio sigma | 1.97% | hand calculation |
| sigma, 1000 samples at tt, schematic | 2.05% | `signoff sim signoff/prims.toml mirror_ratio --schematic --samples 1000 --corner tt` |
| sigma, 1000 samples at tt, schematic of the palindrome | 1.99% | the same on the palindrome's netlist |
| sigma, 40 samples at tt, schematic | 1.83% | `signoff sim signoff/prims.toml mirror_ratio --schematic` |
| sigma, 40 samples at tt, extracted | 2.12% | `signoff run signoff/prims.toml` |

Over 1000 samples the measured sigma is 4.1% above the explained one, against a relative spread of 2.2%
for a sigma of that many samples, and the palindrome's fingers, drawn by other seeds, gave 1.2% above.
The characterisation row takes the 99% interval of a 40-sample sigma around 1.97%, 1.41% to 2.54%,
and the nominal row holds the extracted ratio error within 0.02%, a hundredth of the sigma. A finger
missing from one side (12.5%) fails it.

## Junctions of the MOS rows

Every MOS row (pair, mirror and pseudo-resistor) writes each finger's drain and source junctions into
its schematic as ad, as, pd and ps, from the diffusions that it draws. A finger owns an end diffusion
whole and half of a diffusion that it shares with the next gate. The perimeter counts the gate edge,
which the kit's models take off again (permod = 1).

| diffusion | length | area | perimeter |
|---|---|---|---|
| at a row end | 0.265 um | 0.265 W | 2 × 0.265 + 2 W |
| between gates, each finger's half | 0.14 um | 0.14 W | 0.28 + W |

For W = 0.42 um this gives 0.1113 um^2 and 1.37 um at an end and 0.0588 um^2 and 0.7 um inside, and
Magic's extraction of filter_r1 writes the same four figures. `tests/junction.rs` holds one finger of a
pair (W = 4 um) to these hand figures, measured again on its drawn diffusion and gates, and checks
that the junctions of a row add up to its diffusion less the channels.

We compared the sums per node with `signoff extract` on load_mirror, input_pair, filter_r1,
pseudores_series4 and mirror_plvt_tail. Every drain node and every node of the pseudo-resistors agree
to the digits written. The common source `s` of the rows with dummies does not agree: Magic writes the
node's whole area once more on the first dummy whose drain and source are both `s` (as = 10.83 um^2 on
one dummy of load_mirror), so the extraction reads 1.81 times the drawn area on that node (19.605
against 10.83 um^2). The source node sits on a supply or a tail, where its leakage does not set a
figure of the OTA. LVS drops these properties (the kit's netgen set-up deletes ad, as, pd and ps), and
every cell passed it.

With the junctions in the schematic, filter_r1 reads its leakage at 125 C on the schematic as it does
after extraction (see the pseudo-resistor's middle node).

## Shielded route

The filter nodes, the gates of gm2 and the common-mode sense node are routed shielded. `ShieldedRoute`
draws a conductor along a Manhattan path of points on its centre line, with a grounded shield on each
side on the same metal and, where asked, a grounded plane on the metal below. The routine draws into any
cell and returns a `RoutePlace` with the conductor's two end shapes and the shield and plane shapes, so
that a cell that joins devices with the route can place its own contacts and pins.

```
wiggen prim route --layer met2 --shield vss --length 40 --plane met1 --name shielded_m2 --out build/route
```

| layer | conductor and space, least | shield | cut to the layer below | plane on |
|---|---|---|---|---|
| met1 | 0.14 um (m1.1, m1.2) | 0.23 um | mcon | li1 |
| met2 | 0.14 um (m2.1, m2.2) | 0.26 um | via | met1 |
| met3 | 0.3 um (m3.1, m3.2) | 0.33 um | via2 | met2 |
| met4 | 0.3 um (m4.1, m4.2) | 0.33 um | via3 | met3 |

- `--width` and `--space` default to the layer's minimum, and a smaller value is refused with the rule
  it breaks. A conductor wider than 3 um takes the wide spacing (m1.3ab, m2.3ab, m3.3cd, m4.5ab).
- The shield is as narrow as a cut with both metals' enclosures across it allows.
- At a bend the outer shields of the two segments run out to the outer corner and the inner ones end
  where they meet, so each side of the conductor is one closed shape. A straight run given as several
  points is drawn as one segment.
- With a plane, vias at a pitch of 1 um tie both shields to it along every straight run, clear of the
  corners. Without a plane, a bridge on the layer below crosses under the conductor once in each straight
  run that has room, with a via into each shield.
- The plane stops one end clearance short of each end (0.46 um for a met2 route over met1), so that a
  device can join the conductor's end from the layer below. Each end shape is that last stretch of the
  conductor.

| port | function |
|---|---|
| n, or the name given | conductor, a pin at each end |
| vss, or the shield's name | shields and plane |

Refusals of the generator's own, not of the kit: a route shorter than its two end clearances and one
shield via (1.24 um on met2), a first or last stretch shorter than its end clearance and the shield
corner, and a path that comes back within one rule spacing of itself, judged on the bounding boxes of
its segments. The last one also refuses a jog narrower than the route with its shields plus one
spacing (1.08 um on met2), although such a jog could be drawn, and names it as a path that turns back.

The route alone holds no device. `signoff run` passes it in drc and lef, but lvs fails any cell whose
schematic holds no device, so the route is signed off inside the RC section that uses it (below).

### Capacitance of the shield

`benches/prims/route_cap.py GDS CELL` runs Magic's extraction on one cell and prints the capacitance of
the net `n` to each other net and in total. The figures below are from routes of minimum width and
space built by `wiggen prim route --length 30` and `--length 40`, and the figure per um is the
difference of the two divided by 10 um, which removes the ends.

| layer | with plane, per um | without plane, per um | conductor alone, per um |
|---|---|---|---|
| met1 | 0.265 fF | 0.233 fF | 0.085 fF |
| met2 | 0.277 fF | 0.232 fF | 0.078 fF |
| met3 | 0.280 fF | 0.219 fF | 0.086 fF |
| met4 | 0.283 fF | 0.221 fF | 0.076 fF |

The conductor alone is the area and perimeter capacitance to the substrate in Magic's tech file
(17.5 aF/um^2 and 37.76 aF/um for met2), and Magic's extraction of a met2 conductor drawn without its
shields gave the same 0.078 fF/um. Nearly all of a shielded route's capacitance goes to the shield
net, and less than 0.02 fF of it to the substrate.

A 30 um met2 route over a met1 plane reads 8.28 fF in total, against 2.35 fF for the conductor alone.
The shield therefore adds 5.93 fF, which is 1.2% of a 0.5 pF filter capacitor, and the whole route is
1.7% of it, both under the 5% that the design allows. `tests/test_route_cap.py` holds the 30 um figure
and the figure per um within 1%.

### RC section

`rc_section` signs the route off inside a cell that uses it, one RC section of a filter as the OTA will
draw it. `RcSection` places a poly resistor and a single MIM capacitor and joins the resistor's head to
the capacitor's top plate with a shielded met2 route. The route starts on the resistor's met1 head,
with a via at its end, and ends in a via2 and via3 stack beside the capacitor, from which a met4 strap
reaches the top-plate bus. The conductor is 0.28 um wide, the narrowest that holds a via2 with its
enclosures. The grounds stay apart, so that the block above joins them.

- The route starts 0.32 um (one via pad) inside the far edge of the head's met1. The plane starts one
  end clearance (0.46 um) into the route, so it stays 0.14 um (m1.2) clear of the head at every
  resistor width. The route once started 0.15 um before the middle of the head, and the plane then
  crossed the head of every resistor wider than 0.35 um and shorted `out` to the shield net.
- The route's centre line and the capacitor's place are taken to the grid point below the middle of
  the head and of the top-plate bus, since a head or a bus can have a middle between grid points. The
  resistor's moved length is reported as for the poly resistor.

```
wiggen prim rcsection --res res_high_po_0p35 --squares 20 --unit 8 --array 2x2 --layer met2 --length 30 \
    --plane met1 --shield vss --name rc_section --out build/prims
```

| port | function |
|---|---|
| in | far end of the resistor |
| out | the node: the resistor's head, the route and the capacitor's top plate |
| bot | the capacitor's bottom plate |
| sub | the resistor's substrate tap |
| vss, or the shield's name | shields and plane |

The bench `benches/prims/rc_pole.sp` drives `in` with 1 V of ac, holds `bot`, `sub` and `vss` at ground
and prints the -3 dB frequency from `in` to `out`. An ideal 10 kOhm and 1 pF read 15.92 MHz
(`tests/test_rc_bench.py`), and an open resistor or a missing capacitor prints an error.

| figure | pole at tt | run |
|---|---|---|
| hand, 7.928 kOhm and 536.3 fF from Magic's carea and cperi | 37.43 MHz | hand calculation |
| schematic | 37.77 MHz | `signoff sim -j 1 signoff/prims.toml rc_pole --schematic` |
| extracted | 35.17 MHz | `signoff run signoff/prims.toml` |

The schematic follows the kit's model of the capacitor, 531.4 fF. The extraction reads 6.0% below the
hand figure, because Magic adds its met4-to-met3 overlap under the top plates (4.7% of the capacitor, see
the MIM array) and the route adds 8.3 fF (1.5%). The row `rc_section_pole` holds the extracted pole within
10% of the hand figure at tt. One unit of the four missing would move it by +33%.

The section refuses a route on any layer other than met2, which is a refusal of its own and stands in
the pending list.

Two more sections of the random draw are cells of the primitives' sign-off. Both passed drc, lvs, pex
and lef in `signoff run signoff/prims.toml`.

| cell | command | area |
|---|---|---|
| rc_wide_plane | `--res res_high_po_1p41 --squares 88.09 --unit 6.545 --array 3x1 --length 40.03 --plane met1` | 9471 um^2 |
| rc_odd_body | `--res res_high_po_0p69 --squares 3.925 --unit 15.825 --array 4x2 --length 17.765` | 3381 um^2 |

## Poly resistor

`PolyRes::by_name("res_high_po_0p35", 20.0).segments(1).rail("vss")`, or on the command line
`wiggen prim polyres --dev res_high_po_0p35 --squares 20 --segments 1 --rail vss`, draws a poly
resistor of one of the kit's fixed widths. The device is one of res_high_po and res_xhigh_po at 0.35,
0.69, 1.41, 2.85 or 5.73 um, and any other name is refused with the list. The resistor is folded into N
equal segments that stand side by side, 0.48 um apart (poly.9), and are joined in series on met1 at
alternate ends. Each segment is one kit device in the schematic, and LVS merges them in series. A
segment's body is squares × W / N long, rounded to the nearest 5 nm point, so 46 squares of 0.69 um in
four segments are 7.935 um each. When the rounding moves the length, the command says so on stderr and
still writes the cell:

```
wiggen: note: res_high_po_1p41: 88.09 squares ask for a body of 124.2069 um, drawn as 124.205 um on the 5 nm grid (88.0887 squares)
```

Each segment is drawn as follows:

- The poly.res marker (66/13) covers the body exactly. Magic reads the marker less 0.08 um at each end
  as the resistor and adds the 0.16 um back, so the extracted l is the marker's length.
- The poly runs 2.08 um beyond the marker at each end. Each head carries licons of 0.19 by 2 um
  (licon.1b and licon.1c) from the marker's edge outward, 0.08 um inside the poly's sides and 0.51 um
  apart (licon.2c) on the wider devices. li1 covers the head from 0.08 um inside the marker, mcons fill
  it, and met1 covers the mcons.
- psdm extends 0.11 um beyond the poly of the whole array (rpm.4) and npc 0.095 um (rpm.5). rpm, or
  urpm for res_xhigh_po, extends 0.2 um (rpm.3) and is at least 1.27 um wide (rpm.1a).

A p-tap strip stands 0.48 um to the left of the first segment, as tall as the poly, with licon, li1,
mcon and met1 along it. It ties the substrate terminal of every device, and its met1 is the rail's
pin. The psdm of the array extends over it.

| port | function |
|---|---|
| r0 | bottom head of the first segment |
| r1 | free head of the last segment: its top for an odd count, its bottom for an even one |
| vss, or the rail's name | substrate tap, the third terminal of every device |

The kit's table gives a least length of 0.5 um for every width. Magic's full rules hold the resistor
that it reads, 0.16 um shorter than the marker, to the 0.35 um width of P+ poly.1a along its length as
well, so a 0.5 um body fails them. The kit's own generator at 0.5 um fails the same way once its GDS is
read back. The generator therefore refuses bodies under 0.51 um and names the rule. A cell's GDS passes
50 KB beyond 111 segments of the 0.35 um devices and 33 of the 5.73 um ones, and such a cell is refused.

| cell | command | size (um) |
|---|---|---|
| nulling_res | `--dev res_high_po_0p35 --squares 20` | 1.825 by 11.56 |
| bias_res | `--dev res_xhigh_po_0p69 --squares 46 --segments 4` | 5.415 by 12.495 |
| res_high_lmin | `--dev res_high_po_0p35 --squares 1.457` (0.51 um) | 1.825 by 5.07 |
| res_high_5p73 | `--dev res_high_po_5p73 --squares 4 --segments 2` | 13.155 by 16.02 |
| res_xhigh_0p35 | `--dev res_xhigh_po_0p35 --squares 30 --segments 3 --rail sub` | 3.225 by 8.06 |

`nulling_res` is the OTA's nulling resistor Rz and `bias_res` the beta multiplier's resistor. Both
sizes stand until the sizing of the OTA replaces them.

### Value

The bench `benches/prims/polyres_value.sp` drives 1 uA into r0, holds r1 and the substrate at ground
and prints V(r0)/I in kOhm. It prints an error in place of the figure unless the current returns
through r1 within 0.1% and V(r0) is positive, so an open, shorted or leaking cell gives no figure. An
ideal 10 kOhm resistor in place of the cell reads 10.00 (`tests/test_polyres_bench.py`).

Magic's device table gives (rho·L + 2·term) / W per segment, with rho = 319.8 ohm/sq and term =
194.82 ohm·um for res_high_po, and 2000 ohm/sq and 188.2 ohm·um for res_xhigh_po. The models differ from
this in the width:

- res_high_po: R = 325 ohm/sq × (L + 0.247) / Weff + 345.83 / (Weff + 0.1558), with one head, and
  Weff = W - 0.001 - 0.0672 × max(0.69 - W, 0) + 2000 × CD, where CD is the corner's poly CD shift in
  um. The body has tc1 = 0.514e-3 /K and tc2 = 1.22e-6 /K² about 30 C, and the head none.
- res_xhigh_po: R = 2000 ohm/sq × (L - 0.0592) / W' + 2 × 188.2 / (W' + 1.41), with W' = W - 0.056 -
  0.0672 × max(0.69 - W, 0). The body has tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K² about 25 C, and the
  heads -4.3e-4 /K and -1.3e-5 /K².

At 0.35 um the model's effective width of 0.326 um puts the sheet at 348.8 ohm per drawn square, 9% over
Magic's rho, and res_xhigh_po_0p69 has 2177 against 2000. The hand figures below are therefore worked
from the models' effective widths. Magic's figure is given for comparison.

| cell | Magic | hand, 27 C | schematic | extracted |
|---|---|---|---|---|
| nulling_res | 7.509 | 7.928 | 7.928 | 7.928 |
| bias_res | 94.18 | 99.63 | 100.11 | 100.11 |
| res_high_lmin | 1.579 | 1.471 | 1.471 | 1.471 |
| res_high_5p73 | 1.415 | 1.444 | 1.444 | 1.444 |
| res_xhigh_0p35 | 63.23 | 76.43 | 76.81 | 76.81 |

All values are in kOhm at tt. The figures of `nulling_res` come from `signoff sim -j 1
signoff/prims.toml polyres_value --corner tt`, with and without `--schematic`. The others come from our
own ngspice runs of the same deck at tt and 27 C, with the cell wrapped in a subcircuit named
nulling_res, on `build/prims/CELL.spice` and on the netlist of `signoff extract signoff/prims.toml CELL`.

The res_xhigh_po cells read 0.49% over the hand figure because ngspice drops the body's temperature
coefficients. The body is a behavioural resistor whose value depends on its own voltages, and such a
resistor takes no tc1 or tc2 from its model. Without them the hand figures are 100.12 and 76.81 kOhm.
A 7.935 um res_xhigh_po_0p69 at 1 uA reads 25.029 mV at 25 C and 24.997 mV at 125 C, the heads alone,
where the model card gives -22%. A beta multiplier simulated with these devices will therefore not show
the resistor's temperature coefficient.

`nulling_res` is held to 5% of the hand figure at tt, 7.532 to 8.324 kOhm. A second row holds it at
every corner to the range of the model at the corners' temperatures and poly CD. The widest width
(+5.5 nm CD, as at ss) at -40 C gives 7.478 kOhm and the narrowest (-5.5 nm, as at ff) at 125 C gives
8.655 kOhm, so the row is 7.47 to 8.66 kOhm. The corners of `signoff/prims.toml` set no `res`, so the
sheet resistance stays nominal.

| corner | hand | schematic | extracted |
|---|---|---|---|
| tt, 27 C | 7.928 | 7.928 | 7.928 |
| ss, 125 C, +5.5 nm | 8.105 | 8.105 | 8.105 |
| ff, -40 C, -5.5 nm | 7.984 | 7.984 | 7.984 |

These are from `signoff sim -j 1 signoff/prims.toml polyres_value`, with and without `--schematic`.
Magic's extraction gives each segment the drawn l and adds only capacitance with `parasitics = "c"`,
so the extracted figures equal the schematic's.

## Pseudo-resistor

`PseudoRes::new(Pfet01v8, w, l).series(2).well(WellTie::Port("vbody".into()))` draws `series` PMOS
devices in series from `a` to `b`, every gate on `g`. The devices work in weak inversion at Vds = 0, and
their gate bias comes from a replica branch outside the cell, one per DC level. The cell holds no bias
and no ideal element.

The n-well can be tied in two ways:

- `--well NET` puts all devices on one diffusion in one n-well, tied to the port NET. The internal
  diffusions are contacted but carry no pin. The filter resistors are drawn this way, and the OTA ties
  NET to vdd.
- `--well source` (the default) puts each device on a diffusion and in an n-well of its own, tied to
  its source, which is the terminal toward `a`. Every device then sees no body effect, whatever the
  level of the chain. The wells stand 1.27 um apart (nwell.2a), so each device adds two ties and a well
  spacing, 2.99 um, to the width of its own row. This tie leaks at 125 C (see below), and it stays in
  the generator and in two edge cells so that it is drawn and signed off.

The rows are drawn by the MOS row of the pair and the mirror, with a tie at each end of every row, or a
tap ring where the ends leave diffusion beyond the 14.83 um tie reach (four devices of L = 20.195 um on
one well). All pins are on met2. The chain's nets run on met2 straps right above the diffusion, and the
straps of `a` and `b` reach out over the end ties. The well strap sits above them, and with own wells
each source column rises to the strap of its own row. The gate contacts are below the diffusion, joined
by the met2 bus `g`.

| port | function |
|---|---|
| a | end of the chain, source of the first device |
| b | end of the chain, drain of the last device |
| g | every gate |
| NET | the shared n-well and its ties, only with `--well NET` |

The generator draws every W and L that the kit's models take for the PMOS kinds. It refuses a size
outside the kit's limits, a series of 0 and a well port named like a net of the chain. An NMOS kind is
refused because its body would be the common substrate, since wiggen draws no deep n-well. This refusal
is the generator's own and stands in the pending list.

| cell | command | area |
|---|---|---|
| filter_r1 | `pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 10 --well vbody` | 38.4 um^2 |
| filter_r2 | `pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 1 --well vbody` | 7.7 um^2 |
| pseudores_lmin | `pseudores --dev pfet_01v8 --series 1 --w 0.42 --l 0.15 --well source` | 4.1 um^2 |
| pseudores_lmax | `pseudores --dev pfet_01v8 --series 1 --w 0.42 --l 20.195 --well vbody` | 38.3 um^2 |
| pseudores_series4 | `pseudores --dev pfet_01v8 --series 4 --w 0.42 --l 10 --well source` | 90.0 um^2 |
| pseudores_ring | `pseudores --dev pfet_01v8 --series 4 --w 0.42 --l 20.195 --well vbody` | 266.7 um^2 |

The areas are the figures of `signoff run` on these six cells, which passed drc, lvs, pex, lef and the
rows below. filter_r1 and filter_r2 are the filter's R1 and R2. Their sizes stand until the sizing of
the OTA replaces them.

### Well tie

Each p+ diffusion of the chain forms a junction with its n-well, and the tie decides its bias. With
own-source wells, each device's drain junction lies across its own channel at zero bias. At ss and
125 C this junction conducts about 1.5e-10 S (Magic's ad and pd), against 1.7e-11 S of channel, and
the extracted filter_r1 read 12.17 GOhm against a hand figure of 137.24 GOhm (`signoff sim
signoff/prims.toml pseudores_r` on the own-source cell). The schematic of that run carried no junction
areas yet and read 112.85 GOhm.

Two trials of the same devices on one well showed where the well must go. With the well on the 0.5 V
level, the middle node leaked into the well and R1 read 447 GOhm at ss. With the well on vdd, every
junction is reverse biased and none lies across a channel. The replica must then have its well on vdd
as well, so that it sees the same source-to-well voltage as the chain. filter_r1 therefore takes the
port `vbody`, which the OTA ties to vdd, like filter_r2.

### Resistance at one gate bias

The bench `benches/prims/pseudores_r.sp` holds both ends of filter_r1 and filter_r2 at 0.5 V. This is
the filter's planned level, since the filters sit at A2's output level, which must stay at or below
0.5 V for the PMOS gm2 gates at ss and 1.1 V. Both gates come from one replica of filter_r1's device:
a pfet_01v8 of W = 0.42 um and L = 10 um with m = 2000, its source at 0.5 V, its gate tied to its drain
and pulled down by an ideal 1 nA. The wells of both cells and of the replica are on vdd. The bench
prints the replica's gate voltage (`gate_v`) and 1/Re(I/V) between `a` and `b` at 1 mHz in GOhm, and an
error line in place of a figure when the real part is negative or R is above 1e3 GOhm. A pair with its
gate 1.3 V above the level still reads 7e3 GOhm there.

Note that the deck sets gmin to 1e-15 S. The replica's drain sits 1.05 to 1.56 V below its well, and
ngspice puts gmin across that junction in each of its 2000 units. At the default 1e-12 S this would
draw 2.1 to 3.1 nA, more than the 1 nA of the replica. At 1e-15 S it draws at most 0.3%, and a run at
ss with 1e-16 S read 0.3% less R than the deck.

Each device at Vds = 0 conducts I_F/U_T, where I_F is its saturation current at the same gate-source
voltage. With I_F = I_rep/K from the replica, R = series · U_T · K / I_rep, with U_T = kT/q at the
corner's temperature. K = 2000 puts R1 at 1e11 Ohm at tt.

| corner | hand | R1 schematic | R1 extracted | R2 schematic | R2 extracted | gate |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 103.46 | 106.97 | 107.28 | 1.910 | 3.730 | -0.115 V |
| ss, 125 C, 1.1 V | 137.24 | 177.11 | 177.72 | 0.618 | 1.063 | +0.048 V |
| ff, -40 C, 1.3 V | 80.37 | 91.06 | 91.34 | 3.731 | 7.564 | -0.262 V |

R in GOhm, from `signoff sim -j 1 signoff/prims.toml pseudores_r` (extracted) and the same with
`--schematic --corner` at each corner. The extracted R1 figures were read again from the whole
primitives' configuration, and agree to the digits shown. The schematic carries each finger's junction
areas (see the junctions below). R2 is short enough (L = 1 um) that its length-of-diffusion stress,
which only the schematic carries in sa and sb, halves its resistance there.

At tt the extracted R1 is 1.037 of the hand figure, and three terms of the model account for it:

- The kit's BSIM4 model takes the weak-inversion drain current as Vdseff·(1 - Vdseff/(2·Vdsat)), with
  Vdseff smoothed by delta = 0.01 V. Its conductance at Vds = 0 is 2·I_F/(Vdsat + delta) in place of
  I_F/U_T. At tt, Vdsat is 40.8 mV, which gives 0.983 of the hand figure.
- The replica's drain junction takes 2.3% of the 1 nA at every corner, so its channel carries 0.977 nA.
- One unit at the replica's gate voltage carries 3.2% more at Vsd = Vsg (0.615 V) than at 0.15 V.

Together these predict 1.037. The same terms predict 1.134 at ff against 1.137 read, and 0.945 at ss
against 0.938 read with the junctions removed (see below). The schematic reads within 0.5% of the
extraction at all three corners.

### Leakage of the middle node at 125 C

At ss the extracted R1 reads 177.72 GOhm, 1.295 of the hand figure. The junctions of the middle
diffusion (m1) are reverse biased by 0.55 V but still leak 4.1 pA into it at 125 C, against an I_F of
0.49 pA per device. m1 rises until each device carries half of it, 54.0 mV above the ends. In the
exponential law of weak inversion the conductance at a terminal depends on that terminal's level
alone, so this rise would not change R. The model's drain function instead saturates at Vdsat =
51.9 mV, so each outer terminal keeps exp(dV/U_T)·F'(dV)/F'(0) = 0.723 of its zero-bias conductance,
where F is the drain function above. The hand figure with this leakage is 137.24/0.723 = 189.8 GOhm,
and the extraction reads 0.937 of it, close to the 0.938 without leakage. An ngspice run of the ss
bench on the extracted filter_r1 with ad, as, pd and ps removed read 128.67 GOhm, with m1 0.7 mV above
the ends. At tt and ff the middle node rises by less than 0.05 mV.

The row is judged on the extraction. The schematic now carries the same junction areas and reads
177.11 GOhm at ss, within the row. Before it carried them it read 128.38 GOhm, below the row.

### Findings for the sizing

- R1/R2 on one gate bias is 28.8 at tt, 167 at ss and 12.1 at ff (extracted, wells on vdd), not 10.
  With own-source wells it was 23.0, 8.3 and 10.9. The 1 um device has another threshold and
  temperature coefficient than the 10 um one, so R2 needs its own replica or the same L as R1.
- The replica's gate sits below vss at tt (-0.115 V) and ff (-0.262 V), and only at ss above it
  (+0.048 V). With the well on vdd the body effect raises the replica's threshold, so a bias cell
  between 0.5 V and vss cannot give this gate at 1 nA and K = 2000.
- At 125 C R1 takes the leakage of its middle diffusion, 1.38 times the figure without it.

In the bench the 1 nA is fixed, so R follows the absolute temperature. A beta-multiplier current that
grows as U_T/R of the poly resistor would hold R near its tt value.

`tests/test_pseudores_bench.py` holds the bench: an ideal 1 GOhm in place of each cell reads 1.000,
R1/R2 of 2 and 0.5 read in the right order, the hand figure reads 103.46 GOhm at 27 C, 0.9e3 GOhm
reads 900 and 1.1e3 GOhm prints an error, and a capacitor, a negative resistor or filter_r1 with its
gate at 1.8 V prints an error. A cell whose conductance follows its well port reads 1 GOhm only on a
1.2 V well (2.4 GOhm on the 0.5 V level), and the generated cells read their schematic figures and a
gate of -0.115 V at tt (+0.046 V with the replica's well on the level). A missing or garbled cell
fails the run.

| row | corners | bounds | derived from |
|---|---|---|---|
| filter_r1_r_tt | tt | 77.6 to 129.3 GOhm | hand figure at 27 C, ±25% |
| filter_r1_r_ss | ss | 142.3 to 237.2 GOhm | hand figure at 125 C with the middle node's leakage, ±25% |
| filter_r1_r_ff | ff | 60.3 to 100.5 GOhm | hand figure at -40 C, ±25% |
| filter_r1_over_hand | tt | 0.9 to 1.1 | simulated over hand figure |

The ±25% window covers the model terms above and fails a chain with a device missing (-50%), the
own-source wells at 125 C and a well on the 0.5 V level.

## Layout rule check

Extraction gives only R and C, so a missing guard ring or dummy changes no simulation. `wiggen check`
reads the GDS back and holds each group of matched devices to the intent of a sizing or cell file.

```
wiggen check build/prims/*.gds --sizing tests/cases/check/prims_layout.toml
```

Several GDS files are read as one library, and a structure that two files hold must be the same in
both. Each `[[group]]` names its cell, the dummies asked at each row end, whether its devices share a
centroid, and the ring and rail, where a ring is asked. Each `[[group.device]]` gives a device's gate
and drain nets by their labels. A finger belongs to a device when its gate is on the device's gate net
and one of its diffusions on its drain net, which also separates the outputs of a mirror. Any other
finger in the group's rows is a dummy.

The check flattens the cell and joins shapes into nets through licon, mcon and via. A diffusion is cut
by every gate that crosses it, so each source and drain is a net of its own. For each group it looks
at the following.

- Dummies. Fewer non-device fingers at either end of a row than asked is a finding, and so is a dummy
  whose gate is on no labelled net.
- Centroid. The area-weighted centroids of the devices' gates must be equal. They are compared in
  integers, so 5 nm is a finding.
- Ring. Tap must close a loop around the group's diffusion, and so must li1 and met1 of the ring's net
  and its licons grown by one licon space. Closure is decided by a flood fill on the grid of the shapes'
  own edges, so a gap of one grid step opens a loop. The tap must be of the kind asked (n-tap under nsdm
  in n-well, p-tap under psdm outside it), and the ring's net must carry exactly the rail's label.

Every finding is one line that begins with the group's name, and any finding, a missing or unreadable
file, a cell that is not in the GDS or a garbled intent file gives a non-zero exit. `make check-layout`
runs the check on every cell that `make prims` built, with the intent in
`tests/cases/check/prims_layout.toml`, and CI runs that target. `tests/check.rs` holds the cases that
must fail: a ring with a side missing, a ring one grid step short of closed on tap, li1 and met1, a
ring on the wrong rail or the wrong tap, a dummy missing at the left end and at the right end,
centroids one grid step apart, a device with no finger, and an empty, garbled or missing GDS.

Three faults of `signoff/prims.toml` guard the ring and the dummies. `guard_ring_spacing` draws every
ring 10 nm nearer its diffusion than difftap.3 allows, and DRC fails. `guard_ring_removed` builds the
input pair without its ring and `dummy_missing` builds it without dummies. Both still pass DRC and LVS,
and `make check-layout` fails with "guard ring missing" and "dummy missing".

## Input pair of the OTA

`input_pair` is pfet_01v8_lvt, W = 25 um per finger, L = 1 um, 8 fingers per device (W·L = 200 um^2 per
side), pattern abbabaab, two dummies at each end, inside a guard ring of n-tap. The ring, the n-well and
the dummy gates are the port `bulk`, which the OTA ties to the common source. The cell is 27.57 by
27.46 um.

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
| offset sigma, 40 samples at tt, extracted, in its ring | 916 uV | `signoff run signoff/prims.toml` |
| offset sigma, 40 samples at tt, extracted, end ties (the cell before its ring) | 1000 uV | `signoff run signoff/prims.toml` of the first pair issue |

Magic lists the fingers of the ringed cell in another order than those of the cell with end ties, so
each seed draws for other fingers, and the two 40-sample figures differ by 8%. Both lie inside the
11% relative spread of a 40-sample sigma. Over 3000 samples the measured sigma is 0.7% above the explained one, against a relative spread of 1.3%
for a sigma of that many samples. Seeds 1 to 1000 alone give 1042 uV, 4.4% above, and the 948 uV measured
on the first step's netlist is 5.0% below. That netlist listed the fingers in another order, so each seed
gave each finger another draw. Both lie about two spreads (2.2% for 1000 samples) from the explained
figure.

The characterisation row takes the 99% interval of a 40-sample sigma around 998 uV. With the chi-square
quantiles of 39 degrees of freedom at 0.005 and 0.995 (19.996 and 65.476), this is 998 × 0.716 = 714 uV to
998 × 1.296 = 1293 uV, and the row takes 715 uV to 1290 uV. A pair with twice the mismatch fails it.

## MIM capacitor array

`MimArray::new(10_000, 4, 4).split(&[1, 1])` draws a grid of square sky130_fd_pr__cap_mim_m3_1 units
(capm over a met3 bottom plate, the top plate reached through via3 on met4) and shares them between
one or two capacitors about the middle of the grid. The command is

```
wiggen prim mimcap --unit 10 --array 4x4 --split 1:1 [--rail vss] --name miller_cap --out build/prims
```

where `--array` is columns x rows. The unit side takes the kit's range for W and L, 2 to 30 um on the
5 nm grid, and a unit outside it is refused with that range named. The middle of a unit that is an odd
multiple of 5 nm falls between grid points, so its met4 stub (see the routing below) stands 2.5 nm left
of the middle. The stub was once centred exactly, which drew met4 off the grid (x.1b) in every such
array.

### Placement

Every place of the grid pairs with its image under a half turn about the middle, and both places
take the same unit, so each capacitor has its centroid exactly in the middle. A capacitor with an
odd unit count takes the middle place, which only a grid with an odd number of places has.

- The generator takes the largest multiple of the split whose counts fit this rule and whose
  leftover places fit on the first and last rows. The leftover places become dummies, in pairs from
  the corners inwards (bottom left with top right, then bottom right with top left, and so on).
- The other pairs are spread evenly along a path that snakes through the lower half of the grid,
  row by row, and their images fill the upper half. For 1:1 this is a checkerboard.
- A split with no such placement is refused, for example 1:1 on 3x3 (the middle place would be left
  over) or on 2x1.

| array, split | units, top row first (a first capacitor, b second, . dummy) |
|---|---|
| 4x4, 1:1 | baba abab baba abab |
| 4x2, 1:1 | baba abab |
| 4x4, 1:3 | bbab babb bbab babb |
| 4x4, 1:2 | .ab. bbab babb .ba. (4 dummies, 4 and 8 units) |
| 3x3, 1 | aaa aaa aaa |

`tests/mimcap.rs` checks the centroid of each split in integers: twice the summed column and row of a
capacitor's units equal its count times the last column and row.

### Routing

The first capacitor connects every unit downwards and to the left, and the second upwards and to the
right. Both sets of wires therefore stay planar without crossing each other.

- Top plates. Each unit carries via3 at the minimum pitch over its capm, 0.14 um inside its edge
  (capm.4), and a met4 plate 0.075 um inside the capm. A 1 um met4 stub joins the plate to a 0.6 um
  met4 wire in the row channel below (first capacitor) or above (second). Each row channel holds one
  wire of each capacitor, 0.4 um apart and 0.4 um from every top plate (m4.5ab). The wires end on a
  met4 bus left of the array (`top1`) or right of it (`top2`).
- Bottom plates. A met3 tab on the left (first) or right (second) of each plate holds a column of
  via2 at least 0.2 um from the capm (capm.8 asks 0.14 um in Magic's rules). A met2 wire runs under the
  tabs of one column and ends under a met3 bus below the array (`bot1`) or above it (`bot2`).
- Plates of different capacitors stand 1.83 um apart across a column channel and 2.25 um across a row
  channel. The column channel is set by Magic's capm.11, which keeps met3 of another plate 1.34 um from
  a capm: a tab reaches 0.49 um and the neighbour's capm must lie 1.34 um beyond it. In a trial build
  with 0.14 um less, Magic reported capm.11, and 0.01 um less passed both decks.
- Dummies have both plates on the rail. The top plate is tied down through via3 on a side tab, and
  the bottom plate reaches a met3 rail along the first or the last row. When both rows hold dummies
  the two rails are joined on met3 at the far left.

| port | function |
|---|---|
| top1, bot1 | top plate (met4 pin) and bottom plate (met3 pin) of the first capacitor |
| top2, bot2 | the same for the second capacitor, present when the split has two |
| vss, or the rail's name | both plates of every dummy (met3 pin), present only when there are dummies |

The subcircuit has one `XC<capacitor>_<unit>` line per unit, top plate first, with w and l and no m
(`XC1_1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10`), and one `XD<n> vss vss ...` line per dummy.

The generator refuses, with one line, three cases of its own, which stand in the pending list:

- a split of three or more capacitors, which the planar routing above cannot reach;
- a split with no common-centroid placement whose leftover units fit on the first and last rows;
- an array of more than about 110 units, whose GDS passes 50 KB (about 450 bytes a unit, so 10x11 at
  10 um is 50.3 KB and 12x10 is refused).

### Cells

| cell | command | size |
|---|---|---|
| miller_cap | `--unit 10 --array 4x4 --split 1:1` | 2551 um^2 |
| filter_c1 | `--unit 10 --array 4x2 --split 1:1` | 1339 um^2 |
| filter_c2 | `--unit 8 --array 4x2 --split 1:1` | 956 um^2 |
| mim_unit_min | `--unit 2 --array 2x2 --split 1:1` | 109 um^2 |
| mim_unit_max | `--unit 30 --array 2x2 --split 1:1` | 4414 um^2 |
| mim_dummies | `--unit 4 --array 4x4 --split 1:2 --rail vss` | 825 um^2 |
| mim_single | `--unit 5 --array 3x3 --split 1` | 466 um^2 |
| mim_odd_unit | `--unit 14.365 --array 6x7 --split 1:2` | 11807 um^2 |

The first three are the sizes that the OTA plans, and they stand until its sizing replaces them.
mim_odd_unit is a failing draw of the random draw (see the size sweep). All eight passed drc, lvs, pex
and lef in `signoff run signoff/prims.toml`, with parasitics "c". Areas are signoff's figures.

### Capacitance

The bench `benches/prims/mim_value.sp` drives top1 with 1 V at 1 MHz while top2, bot1 and bot2 are
held by 0 V sources, and reads C1 = |I(bot1)| / (2 pi f). A second run drives top2 alone for C2. It
prints `c1_pf`, `c2_pf` and `mismatch_pct` = (C1 - C2) / mean in percent. Each bottom-plate current must
lead its drive by 90 degrees within 0.01 rad, or the figures that depend on it are replaced by an
error line. An ideal 1 pF capacitor in place of each capacitor reads 1.000 pF, and 1.01 pF against 1 pF
reads +0.995% and -0.995% in the two orders (`tests/test_mim_bench.py`).

The hand figure takes Magic's carea and cperi (2.00 fF/um^2 and 0.19 fF/um) for each unit. The kit's
model gives sw_cap_mim_ca (W + dw)(L + dw) with 2.00 fF/um^2 and dw = 0.15 um in every corner of
`signoff/prims.toml`, since none of them sets cap.

| cell | hand | schematic | extracted | extracted against hand |
|---|---|---|---|---|
| miller_cap | 1.6608 pF | 1.6484 pF | 1.7260 / 1.7257 pF | +3.9% |
| filter_c1 | 0.8304 pF | 0.8242 pF | 0.8636 / 0.8634 pF | +4.0% |
| filter_c2 | 0.5363 pF | 0.5314 pF | 0.5577 / 0.5575 pF | +4.0% |
| mim_unit_min | 19.04 fF | 18.49 fF | 19.97 / 19.91 fF | +4.9% |
| mim_unit_max | 3.6456 pF | 3.6361 pF | 3.7959 / 3.7951 pF | +4.1% |

The miller_cap figures are `signoff sim signoff/prims.toml mim_value --schematic` and
`signoff sim signoff/prims.toml mim_value`, equal at tt, ss and ff. The others are the same deck run by
ngspice at tt on `build/prims/CELL.spice` and on `build/extracted/CELL.spice` from `signoff extract`,
with the cell renamed to miller_cap. Extracted figures give C1 and C2.

The extracted netlist carries the kit's device plus Magic's wiring capacitance, and the wiring between
each top and its own bottom plate adds 4.7% to the model (77.6 and 77.3 fF in miller_cap). Most of it
is Magic's met4-to-met3 overlap term (84.03 aF/um^2) under the 9.85 um top plates, 65.2 fF for eight
units. Magic does not let the capm shield met4 from met3, although in silicon the capm lies between
them, so the extracted value likely reads high by about this much. Other wiring in miller_cap is
34.7 fF between top1 and top2, 23.7 fF between bot1 and bot2, 3.9 to 4.1 fF between a top plate and the
other bottom plate, and 29 fF from each bottom plate and 6 to 7 fF from each top plate to the
substrate.

Four rows of `signoff/prims.toml` hold miller_cap on its extracted netlist:

- `miller_cap_c1` and `miller_cap_c2`, 1.578 to 1.743 pF, which is 1.6608 pF within 5%, at every corner.
  A corner with cap = "high" would move the model by about +13.6% (2.23 fF/um^2 and dw = 0.245 um) and
  fail these rows.
- `miller_cap_mismatch_nominal`, -0.05% to 0.05%, which is about two sigma of the kit's random mismatch of
  the pair. The extracted split reads 0.0168%, from the slightly different wiring of the two
  capacitors, and one unit lost from one side reads 13.3%.
- `miller_cap_mismatch_sigma`, 0.0166% to 0.0299% over 40 samples at tt. The kit gives each unit a
  relative sigma of sw_mm_cmim / sqrt((W + dw)(L + dw)) = 4.7e-3 / 10.15 = 0.0463%, so 0.0164% for eight
  units and 0.0231% for the difference of the two sides. The bounds are the 99% interval of a 40-sample
  sigma around 0.0231% (0.716 and 1.296 times), as for the pair.
  `signoff run signoff/prims.toml --only drc,lvs,pex,lef,rebuilt,spec` gave 0.0233% on the extracted
  netlist.

## MOS capacitor

`MosCap::new(Pfet01v8Lvt, w, l).fingers(16).dummies(1)` draws a row of fingers of one kind whose gates
are all the node `g` and whose sources, drains and body are all the net `b`. The command is

```
wiggen prim moscap --dev pfet_01v8_lvt --w 10 --l 10 --fingers 16 [--dummies 1] --name moscap_c1 --out build/prims
```

The row is drawn by the routines of the pair and the mirror, with the gates contacted below the
diffusion and joined by the `g` bus. Every diffusion column is on one met2 strap, and the dummies,
their gates on `b`, are contacted above. Ties beside the row ends, or a ring of tap where they do not
reach its middle, join the dummy gates on the met2 body strap. Nothing else joins that strap to the
diffusion strap, so met2 fills the space between the two over the whole row. We first drew two links
at the row ends, which left a met2 hole that KLayout refused (m2.7) on a row of one finger.

| port | function |
|---|---|
| g | every gate of the capacitor |
| b | every source, drain, dummy and the body: the n-well of a PMOS with its own taps, the substrate of an NMOS |

An NMOS kind is drawn too. Its body is then the common substrate, so `b` must be the block's
substrate net. Each finger carries its ad, as, pd and ps as in the other MOS rows, and the sizes are
those of the kit's limits table. The generator refuses a size outside the kit's limits, zero fingers
and two cases of its own, which stand in the pending list:

- fingers wider than 28.095 um (pfet_01v8_lvt, L = 10 um, 16 fingers), which leave diffusion beyond
  the LU.3 reach of the ring, because no taps are drawn inside a row;
- a row whose GDS passes 50 KB, beyond 229 fingers of W = L = 10 um with two dummies.

### Cells

| cell | command | size |
|---|---|---|
| moscap_c1 | `--dev pfet_01v8_lvt --w 10 --l 10 --fingers 16 --dummies 1` | 2330 um^2 |
| moscap_a2 | `--dev pfet_01v8_lvt --w 10 --l 10 --fingers 4 --dummies 2` | 1049 um^2 |
| moscap_plvt_min | `--dev pfet_01v8_lvt --w 0.42 --l 0.35 --fingers 2 --dummies 1` | 8.85 um^2 |
| moscap_nlvt_min | `--dev nfet_01v8_lvt --w 0.42 --l 0.15 --fingers 1 --dummies 0` | 4.45 um^2 |
| moscap_plvt_wide | `--dev pfet_01v8_lvt --w 28 --l 20.195 --fingers 4 --dummies 1` | 3802 um^2 |

The OTA builds C1 of each filter (78 pF) from repeated moscap_c1 and A2's input capacitor (10 pF) from
repeated moscap_a2. C1 is not matched and takes one dummy at each end. A2's two input capacitors are a
pair and take two. The other three are the edge sizes of the generator. All five passed drc, lvs, pex
and lef in `signoff run signoff/prims.toml`, and moscap_c1, moscap_a2 and moscap_plvt_min pass
`make check-layout` with their dummies, and the first two with their ring on `b`.

### Capacitance

The bench `benches/prims/moscap_value.sp` holds b on vdd and the gate at vdd - 0.6 V, the level of the
filter node, drives the gate with 1 V at 1 MHz and reads C = |I(b)| / (2 pi f). The current into b
must lead the drive by 90 degrees within 0.01 rad, or an error line replaces the figure
(`tests/test_moscap_bench.py` holds an ideal 1 pF to 1.000 pF and refuses 1.7 kOhm in series).

The hand figure is Cox times the drawn gate area. The model of pfet_01v8_lvt gives toxe = 4.23 nm
at every corner, so Cox = 3.9 e0 / toxe = 8.163 fF/um^2, which is 13.061 pF for the 1600 um^2 of
moscap_c1 and 3.265 pF for moscap_a2. At 0.6 V below b the gate is only 0.15 V past the threshold of
the bin (vth0 = -0.45 V), so the channel is in moderate inversion and the gate sees Cox in series with
the inversion and depletion capacitances.

| cell | corner | schematic | extracted | extracted over Cox A |
|---|---|---|---|---|
| moscap_c1 | tt | 7.023 pF | 7.211 pF | 0.552 |
| moscap_c1 | ss | 8.613 pF | 8.773 pF | 0.672 |
| moscap_c1 | ff | 5.927 pF | 6.133 pF | 0.470 |
| moscap_a2 | tt | 1.757 pF | 1.803 pF | 0.552 |
| moscap_a2 | ss | 2.154 pF | 2.193 pF | 0.672 |
| moscap_a2 | ff | 1.484 pF | 1.533 pF | 0.470 |

The moscap_c1 figures are `signoff sim signoff/prims.toml moscap_value` and the same with
`--schematic`. The moscap_a2 figures are the same deck run by ngspice at each corner on the cell's
netlist and on its extraction, with the cell renamed. The extraction of moscap_c1 reads 188 fF more than its
schematic at tt. Of this, 106 fF is wiring from g to b, and 82 fF comes from the missing sa and sb,
which Magic does not write: the schematic without them reads 7.105 pF, because the kit's stress terms
move the threshold and the gate is near it. The 7 fF from g to the substrate is left out by the
bench.

The row `moscap_c1_gate_cap` bounds the extracted figure to 0.40 to 0.85 of Cox A (5.224 to 11.10 pF)
at every corner. The MOS capacitor tables of the sizing give 0.59, 0.69 and 0.53 of Cox at the same
bias at tt, ss and ff. The cell's own bin reads lower, 0.47 to 0.67 extracted, and the bounds stand
17% below the lowest figure and 26% above the highest. Half of the fingers reads at
most 4.39 pF and twice the fingers at least 12.27 pF, so either fails at every corner.

### Findings for the sizing

The sizing's tables are of one W = L = 4 um device, which reads 4.84 fF/um^2 at tt at this bias. The
fingers of moscap_c1 and moscap_a2 fall in another bin of the model and read 4.39 fF/um^2 on the
schematic, 9% less. At 7.21 pF extracted at tt, C1's 78.17 pF takes 11 instances of moscap_c1
(17600 um^2 of gate, against the 15913 um^2 of the sizing file), and A2's 10 pF takes 6 of moscap_a2.

## Size sweep

`make size-sweep` draws every primitive at a fixed list of 423 sizes and runs DRC, LVS, LEF and extraction
on each (`signoff run build/sweep.toml --only drc,lvs,lef,pex`, one typical corner). It is not part of CI.
A size that the generator refuses fails the sweep with its message.

| primitive | sizes | what is swept |
|---|---|---|
| diffpair | 196 | for every kind that the block uses, 17 widths from 0.42 um to 28 um at the shortest gate, the lengths from the shortest to the longest gate at the narrowest finger (9 lengths, 5 for nfet_03v3_nvt), finger counts from 2 to 64 per side at two sizes, two long rows at the longest gate, a ringed pair at the narrowest finger and one of the input pair's size |
| mirror | 40 | for every kind, 1:2:3 and 1:1 at the narrowest finger, 1:4 at W = 1.81 um, 1:4:2 and 4:4 at W of 2 and 5 um, 1:8 at W = 28 um and the longest gate, and single devices of one unit at the narrowest finger and of four units in a ring |
| moscap | 35 | for every kind, one finger without dummies and two at the narrowest finger, 4 fingers at W of 0.75 and 1 um, 16 at W = 10 um, 64 at W = 5 um, and 4 at W = 28 um and the longest gate |
| mimcap | 62 | units of 2, 2.005, 3.205, 4.51, 6.755, 7.505, 10, 14.365, 20.165, 25.37, 29.995 and 30 um, each alone, in a row, a column, a square and a 10x10 array, the four splits 1, 1:1, 1:2 and 1:3 shared over the shapes, and two odd-unit arrays of the random draw |
| polyres | 50 | every one of the ten kit devices in one segment at 0.51, 3.005 and 80 um and folded at 0.51 and 40.005 um a segment, in 100, 78, 63, 47 and 30 segments at the five widths |
| pseudores | 24 | pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt, series 1, 2, 4 and 8, W of 0.42 and 2 um at the shortest and longest gate, both well ties |
| rcsection | 16 | every kit device, units from 2 to 30 um at odd and even multiples of 5 nm, one to 16 units, routes from 2.005 to 200.01 um, the plane on in 9 and off in 7, and three draws that failed before |

All 423 were drawn and passed DRC (KLayout and Magic's full rules), LVS, LEF and extraction, in
23 min 52 s on two cores shared with other work (`make size-sweep` with the MOS capacitors added,
after commit 4f74fef). The 378 sizes before them took 18 min 39 s at commit 05bdb7b. The lists
of the random draw's failing commands are kept in `tests/cases/draws`, and `tests/draws.rs` builds
each of them and reads every vertex of its GDS back for the grid and, for the RC sections, the
connectivity of its ports. Equal mirrors of 4:4 are drawn as ABBA BAAB units, as in `load_mirror`.
