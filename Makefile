# wiggen: build every layout and netlist from source, then sign off.

WIGGEN := target/release/wiggen
PRIMS := build/prims
PYTHON ?= python3
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

PRIM_CELLS := input_pair load_mirror pair_plvt_l0p5 pair_nlvt_abab pair_pfet_bare pair_phvt_l2 \
	pair_nlvt_min pair_nfet_long pair_nvt_l0p5 mirror_1to4 mirror_plvt_tail mirror_nvt_split \
	mirror_plvt_single mirror_nlvt_unit \
	nulling_res bias_res res_high_lmin res_high_5p73 res_xhigh_0p35 \
	filter_r1 filter_r2 pseudores_lmin pseudores_lmax pseudores_series4 pseudores_ring \
	miller_cap filter_c1 filter_c2 mim_unit_min mim_unit_max mim_dummies mim_single mim_odd_unit \
	rc_section rc_wide_plane rc_odd_body \
	moscap_c1 moscap_a2 moscap_plvt_min moscap_nlvt_min moscap_plvt_wide
PRIM_VIEWS := $(foreach cell,$(PRIM_CELLS),$(PRIMS)/$(cell).gds)

.PHONY: all prims ota views check-layout pair-sensitivity mirror-sensitivity size-sweep signoff signoff-prims signoff-ota crossings \
	test limits-check \
	clean

all: signoff

$(WIGGEN): $(SOURCES)
	cargo build --release --locked

# PRIMITIVES
# The OTA's input pair in its n-well ring and its first-stage load mirror in a p-tap ring. Both sizes
# stand until the sizing of the OTA replaces them.
PRIM_input_pair := diffpair --dev pfet_01v8_lvt --w 25 --l 1 --fingers 8 --pattern abbabaab --dummies 2 \
	--guard nwell --rail bulk
PRIM_load_mirror := mirror --dev nfet_01v8_lvt --w 3 --l 2 --ratio 4:4 --dummies 2 --guard pwell --rail vss

# The pair at other kinds and sizes to exercise the generator.
PRIM_pair_plvt_l0p5 := diffpair --dev pfet_01v8_lvt --w 4 --l 0.5 --fingers 8 --pattern abba --dummies 2
PRIM_pair_nlvt_abab := diffpair --dev nfet_01v8_lvt --w 2 --l 0.35 --fingers 2 --pattern abab --dummies 1
PRIM_pair_pfet_bare := diffpair --dev pfet_01v8 --w 1.81 --l 0.27 --fingers 4 --pattern abba --dummies 0
PRIM_pair_phvt_l2 := diffpair --dev pfet_01v8_hvt --w 10 --l 2 --fingers 2 --pattern abab --dummies 1
# Edge sizes: the narrowest finger and shortest gate of nfet_01v8_lvt, a long row in a tap ring, and a
# native pair at the shortest length of its models.
PRIM_pair_nlvt_min := diffpair --dev nfet_01v8_lvt --w 0.42 --l 0.15 --fingers 2 --pattern abab --dummies 1
PRIM_pair_nfet_long := diffpair --dev nfet_01v8 --w 2 --l 1 --fingers 16 --pattern abba --dummies 2
PRIM_pair_nvt_l0p5 := diffpair --dev nfet_03v3_nvt --w 4 --l 0.5 --fingers 4 --pattern abba --dummies 1

# The mirror as the command's help types it, a PMOS mirror with two outputs in an n-well ring, and a
# native mirror whose two odd unit counts put one device at the middle and one at the ends.
PRIM_mirror_1to4 := mirror --dev nfet_01v8_lvt --ratio 1:4 --guard pwell
PRIM_mirror_plvt_tail := mirror --dev pfet_01v8_lvt --w 4 --l 2 --ratio 1:4:2 --dummies 2 --guard nwell
PRIM_mirror_nvt_split := mirror --dev nfet_03v3_nvt --w 1 --l 0.5 --ratio 1:1 --dummies 1
# Single devices as the OTA's tails, cascodes and diodes take them: four units of PMOS in an n-well
# ring, and one unit of the narrowest and shortest nfet_01v8_lvt.
PRIM_mirror_plvt_single := mirror --dev pfet_01v8_lvt --w 5 --l 4 --ratio 4 --dummies 2 --guard nwell
PRIM_mirror_nlvt_unit := mirror --dev nfet_01v8_lvt --w 0.42 --l 0.15 --ratio 1 --dummies 1

# The OTA's nulling resistor Rz near 8 kOhm, until the sizing sets it, and the beta-multiplier's
# resistor near 100 kOhm in four segments of 11.5 squares.
PRIM_nulling_res := polyres --dev res_high_po_0p35 --squares 20
PRIM_bias_res := polyres --dev res_xhigh_po_0p69 --squares 46 --segments 4
# Edge sizes: the least length of res_high_po_0p35 that Magic's rules pass (1.457 squares round to
# 0.51 um), the widest res_high_po folded in two, and the narrowest res_xhigh_po in three segments on a
# rail of another name.
PRIM_res_high_lmin := polyres --dev res_high_po_0p35 --squares 1.457
PRIM_res_high_5p73 := polyres --dev res_high_po_5p73 --squares 4 --segments 2
PRIM_res_xhigh_0p35 := polyres --dev res_xhigh_po_0p35 --squares 30 --segments 3 --rail sub

# The offset loop's filter resistors, R1 near 1e11 Ohm and R2 at a tenth of it on one gate bias. Both
# sizes stand until the sizing of the OTA replaces them. The OTA ties vbody to vdd, so that every p+
# junction is reverse biased. Own-source wells leak across each device at 125 C.
PRIM_filter_r1 := pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 10 --well vbody
PRIM_filter_r2 := pseudores --dev pfet_01v8 --series 2 --w 0.42 --l 1 --well vbody
# Edge sizes: the shortest and longest gate that the pfet_01v8 models take at W = 0.42 um, four devices on
# wells of their own, and four of the longest gate on one well, whose row takes a tap ring.
PRIM_pseudores_lmin := pseudores --dev pfet_01v8 --series 1 --w 0.42 --l 0.15 --well source
PRIM_pseudores_lmax := pseudores --dev pfet_01v8 --series 1 --w 0.42 --l 20.195 --well vbody
PRIM_pseudores_series4 := pseudores --dev pfet_01v8 --series 4 --w 0.42 --l 10 --well source
PRIM_pseudores_ring := pseudores --dev pfet_01v8 --series 4 --w 0.42 --l 20.195 --well vbody

# MIM capacitors of the OTA: both Miller capacitors in one array, and C1 and C2 of the two filters, each
# matched pair in an array of its own. The sizes stand until the sizing of the OTA replaces them.
PRIM_miller_cap := mimcap --unit 10 --array 4x4 --split 1:1
PRIM_filter_c1 := mimcap --unit 10 --array 4x2 --split 1:1
PRIM_filter_c2 := mimcap --unit 8 --array 4x2 --split 1:1
# Edge sizes: the smallest and the largest unit of the kit, a split of 1:2 that leaves a dummy in each
# corner, and one capacitor on an array with a middle unit.
PRIM_mim_unit_min := mimcap --unit 2 --array 2x2 --split 1:1
PRIM_mim_unit_max := mimcap --unit 30 --array 2x2 --split 1:1
PRIM_mim_dummies := mimcap --unit 4 --array 4x4 --split 1:2 --rail vss
PRIM_mim_single := mimcap --unit 5 --array 3x3 --split 1
# A unit at an odd multiple of 5 nm, whose middle falls between grid points, from the random draw of
# tests/cases/draws.
PRIM_mim_odd_unit := mimcap --unit 14.365 --array 6x7 --split 1:2

# A filter section as the OTA will draw it: the nulling resistor's size into a 0.54 pF capacitor, the node
# between them on a 30 um met2 route between vss shields over a met1 plane.
PRIM_rc_section := rcsection --res res_high_po_0p35 --squares 20 --unit 8 --array 2x2 --layer met2 --length 30 \
	--plane met1 --shield vss
# Two sections of the random draw: a resistor wider than 0.35 um over the plane, whose head the plane
# once shorted to vss, and a body that rounds to an odd multiple of 5 nm beside an odd unit.
PRIM_rc_wide_plane := rcsection --res res_high_po_1p41 --squares 88.09 --unit 6.545 --array 3x1 --length 40.03 \
	--plane met1
PRIM_rc_odd_body := rcsection --res res_high_po_0p69 --squares 3.925 --unit 15.825 --array 4x2 --length 17.765

# MOS gate capacitors of the OTA, repeated to build C1 of each filter (16 fingers) and A2's input
# capacitor (4 fingers). C1 is not matched and takes one dummy at each end. A2's two input
# capacitors are a pair and take two.
PRIM_moscap_c1 := moscap --dev pfet_01v8_lvt --w 10 --l 10 --fingers 16 --dummies 1
PRIM_moscap_a2 := moscap --dev pfet_01v8_lvt --w 10 --l 10 --fingers 4 --dummies 2
# Edge sizes: the narrowest finger and shortest gate that the models of pfet_01v8_lvt and
# nfet_01v8_lvt take, the latter one finger without dummies, and wide fingers of the longest gate in a
# tap ring.
PRIM_moscap_plvt_min := moscap --dev pfet_01v8_lvt --w 0.42 --l 0.35 --fingers 2 --dummies 1
PRIM_moscap_nlvt_min := moscap --dev nfet_01v8_lvt --w 0.42 --l 0.15 --fingers 1 --dummies 0
PRIM_moscap_plvt_wide := moscap --dev pfet_01v8_lvt --w 28 --l 20.195 --fingers 4 --dummies 1

$(PRIMS)/%.gds: $(WIGGEN) Makefile
	$(if $(PRIM_$*),,$(error no PRIM_$* entry for cell $*))
	$(WIGGEN) prim $(PRIM_$*) --name $* --out $(PRIMS)

prims: $(PRIM_VIEWS)

# THE OTA
# Schematic netlists of fdsfi_ota, beta_bias and the uncompensated twin from the sizing file, each merged with
# the primitive cells that it instantiates. The cells' own netlists go in $(OTA)/cells.
OTA := build/ota
SIZING := sizing/ota_1v2.toml
OTA_NETLISTS := $(OTA)/fdsfi_ota.spice $(OTA)/beta_bias.spice $(OTA)/fdsfi_ota_twin.spice

$(OTA_NETLISTS) &: $(WIGGEN) $(SIZING)
	rm -rf $(OTA)
	$(WIGGEN) block fdsfi-ota --sizing $(SIZING) --out $(OTA)

ota: $(OTA_NETLISTS)

# Copies the built abstracts and netlists to the committed views; signoff's rebuilt check compares them.
views: prims ota
	mkdir -p lef/prims netlist/prims
	cp $(PRIMS)/*.lef lef/prims/
	cp $(PRIMS)/*.spice netlist/prims/
	cp $(OTA_NETLISTS) netlist/

# LAYOUT RULE CHECK
# Dummies, centroids and guard rings of every built primitive, held to the intent of each cell. The intent
# moves into the OTA's sizing file once it exists.
LAYOUT_INTENT := tests/cases/check/prims_layout.toml

check-layout: prims
	$(WIGGEN) check $(PRIM_VIEWS) --sizing $(LAYOUT_INTENT)

# CHARACTERISATION
PDK_ROOT ?= /opt/pdk

# Runs a sensitivity deck of benches/prims on a cell's netlist in a folder of its own, at tt, one thread,
# and fails unless every figure is printed. Arguments: folder, netlist, cell, deck, figures, and the
# pattern of a line that reports an error.
define sensitivity
	rm -rf $(1)
	mkdir -p $(1)
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(1)/.spiceinit
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(1)/models.spice
	cp $(2) $(1)/$(3).spice
	cp benches/prims/$(4) $(1)/
	cd $(1) && ngspice -b $(4) > run.log 2>&1
	! grep -iE '$(6)' $(1)/run.log
	for figure in $(5); do grep -E "^$$figure = " $(1)/run.log || exit 1; done
endef

# Offset of the input pair per mV of threshold shift, on one finger and on one side, at tt.
CHAR ?= build/char
PAIR_NETLIST ?= $(PRIMS)/input_pair.spice
SENSITIVITY_FIGURES := offset_uv gm_over_id vth_mv finger_uv_per_mv side_uv_per_mv

pair-sensitivity: prims
	$(call sensitivity,$(CHAR),$(PAIR_NETLIST),input_pair,pair_vth_sensitivity.sp,$(SENSITIVITY_FIGURES),error|no such)

# Ratio error of the load mirror per mV of threshold shift, on one finger and on each side, at tt. The
# figures' names hold the word error, so only a line that begins with it is one.
MIRROR_CHAR ?= build/char_mirror
MIRROR_NETLIST ?= $(PRIMS)/load_mirror.spice
MIRROR_FIGURES := ratio_error_pct gm_over_id vth_mv vgs_mv finger_pct_per_mv output_pct_per_mv reference_pct_per_mv

mirror-sensitivity: prims
	$(call sensitivity,$(MIRROR_CHAR),$(MIRROR_NETLIST),load_mirror,mirror_vth_sensitivity.sp,$(MIRROR_FIGURES),^ *error|no such)

# Every primitive at 423 sizes, judged for DRC, LVS, LEF and extraction alone. Not part of CI.
size-sweep: $(WIGGEN)
	rm -rf build/sweep
	$(PYTHON) benches/prims/size_sweep.py --out build/sweep
	signoff run build/sweep.toml --only drc,lvs,lef,pex

# SIZING TABLES
# gm/ID, pseudo-resistor, MOS capacitor and passive corner tables of the kit's models, which the sizing of
# the OTA reads. The tables are committed. table-check rebuilds one of them and compares it byte for byte.
TABLES := sizing/tables
TABLE_JOBS ?= 4
TABLE_CHECK := mos/pfet_01v8_lvt_l1_vds0p6_tt

.PHONY: tables table-check

tables: $(WIGGEN)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sizing.tables --out $(TABLES) --jobs $(TABLE_JOBS)

table-check: $(WIGGEN)
	rm -rf build/table-check
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sizing.tables --out build/table-check --work build/table-check/runs \
		--only $(TABLE_CHECK)
	cmp build/table-check/$(TABLE_CHECK).txt $(TABLES)/$(TABLE_CHECK).txt

# SIZING
# The OTA's sizing file and its report from the targets and the committed tables. sizing-check writes both
# into build/ and compares them with the committed files.
SIZING_FILES := sizing/ota_1v2.toml doc/sizing.md

.PHONY: sizing sizing-check

sizing:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sizing --out sizing/ota_1v2.toml --report doc/sizing.md

sizing-check:
	rm -rf build/sizing-check
	mkdir -p build/sizing-check
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sizing --out build/sizing-check/ota_1v2.toml --report build/sizing-check/sizing.md
	cmp build/sizing-check/ota_1v2.toml sizing/ota_1v2.toml
	cmp build/sizing-check/sizing.md doc/sizing.md

# SCHEMATIC FIGURES
# The schematic's figures at the three corners, which the sizing report sets beside its own. The report refuses
# figures taken on another netlist than the committed one, so this runs after every change of the netlists.
SCHEMATIC_BENCHES := op ac loopgain noise

.PHONY: schematic-figures

schematic-figures: ota
	for bench in $(SCHEMATIC_BENCHES); do signoff sim signoff/fdsfi_ota.toml $$bench --schematic --samples 0 || exit 1; done
	$(PYTHON) -m sizing.schematic --out sizing/schematic.toml

# SIGN-OFF
signoff-prims: prims
	signoff run signoff/prims.toml

signoff-ota:
	signoff run signoff/fdsfi_ota.toml

signoff: signoff-prims signoff-ota

# The OTA at the crossings of supply, temperature and process outside the signed-off corners. Not part of CI.
crossings: ota
	signoff run signoff/fdsfi_ota_crossings.toml

# TESTS
limits-check:
	$(PYTHON) src/tech/gen_limits.py --check

# pytest spreads the test files over two workers, and each file's module fixtures stay on one. The
# primitives are built first, since two files run make prims.
test: $(WIGGEN) limits-check prims
	cargo test --release --locked
	$(PYTHON) -m pytest -q -n 2 --dist loadfile tests

clean:
	rm -rf build
