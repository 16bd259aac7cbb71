[[group]]
cell = "input_pair"
dummies = 2
centroid = true
ring = "ntap"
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
ring = "ptap"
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
cell = "mirror"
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
