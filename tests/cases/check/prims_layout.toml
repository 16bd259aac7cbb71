# Layout intent of the cells that the primitives' sign-off builds, read by make check-layout until the
# OTA's sizing file carries it.

[[group]]
cell = "input_pair"
dummies = 2
centroid = true
ring = "ntap"
rail = "bulk"
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "load_mirror"
dummies = 2
centroid = true
ring = "ptap"
rail = "vss"
[[group.device]]
name = "reference"
gate = "g"
drain = "d1"
[[group.device]]
name = "output"
gate = "g"
drain = "d2"

[[group]]
cell = "pair_plvt_l0p5"
dummies = 2
centroid = true
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_nlvt_abab"
dummies = 1
centroid = false
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_pfet_bare"
dummies = 0
centroid = true
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_phvt_l2"
dummies = 1
centroid = false
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_nlvt_min"
dummies = 1
centroid = false
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_nfet_long"
dummies = 2
centroid = true
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "pair_nvt_l0p5"
dummies = 1
centroid = true
[[group.device]]
name = "A"
gate = "ga"
drain = "da"
[[group.device]]
name = "B"
gate = "gb"
drain = "db"

[[group]]
cell = "mirror_1to4"
dummies = 2
centroid = true
ring = "ptap"
rail = "vss"
[[group.device]]
name = "reference"
gate = "g"
drain = "d1"
[[group.device]]
name = "output"
gate = "g"
drain = "d2"

[[group]]
cell = "mirror_plvt_tail"
dummies = 2
centroid = true
ring = "ntap"
rail = "vdd"
[[group.device]]
name = "reference"
gate = "g"
drain = "d1"
[[group.device]]
name = "output2"
gate = "g"
drain = "d2"
[[group.device]]
name = "output3"
gate = "g"
drain = "d3"

[[group]]
cell = "mirror_nvt_split"
dummies = 1
centroid = true
[[group.device]]
name = "reference"
gate = "g"
drain = "d1"
[[group.device]]
name = "output"
gate = "g"
drain = "d2"

[[group]]
cell = "mirror_plvt_single"
dummies = 2
centroid = true
ring = "ntap"
rail = "vdd"
[[group.device]]
name = "device"
gate = "g"
drain = "d1"

[[group]]
cell = "mirror_nlvt_unit"
dummies = 1
centroid = true
[[group.device]]
name = "device"
gate = "g"
drain = "d1"

[[group]]
cell = "moscap_c1"
dummies = 1
centroid = false
ring = "ntap"
rail = "b"
[[group.device]]
name = "capacitor"
gate = "g"
drain = "b"

[[group]]
cell = "moscap_a2"
dummies = 2
centroid = false
ring = "ntap"
rail = "b"
[[group.device]]
name = "capacitor"
gate = "g"
drain = "b"

[[group]]
cell = "moscap_plvt_min"
dummies = 1
centroid = false
[[group.device]]
name = "capacitor"
gate = "g"
drain = "b"
