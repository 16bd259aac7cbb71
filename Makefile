# wiggen: build every layout and netlist from source, then sign off.

WIGGEN := target/release/wiggen
PRIMS := build/prims
PYTHON ?= python3
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

PRIM_CELLS := input_pair pair_plvt_l0p5 pair_nlvt_abab pair_pfet_bare pair_phvt_l2 \
	pair_nlvt_min pair_nfet_long pair_nvt_l0p5
PRIM_VIEWS := $(foreach cell,$(PRIM_CELLS),$(PRIMS)/$(cell).gds)

.PHONY: all prims views pair-sensitivity size-sweep signoff signoff-prims signoff-ota test limits-check clean

all: signoff

$(WIGGEN): $(SOURCES)
	cargo build --release --locked

# PRIMITIVES
# The input pair of the OTA, then the pair at other kinds and sizes to exercise the generator.
PAIR_input_pair := --dev pfet_01v8_lvt --w 25 --l 1 --fingers 8 --pattern abbabaab --dummies 2
PAIR_pair_plvt_l0p5 := --dev pfet_01v8_lvt --w 4 --l 0.5 --fingers 8 --pattern abba --dummies 2
PAIR_pair_nlvt_abab := --dev nfet_01v8_lvt --w 2 --l 0.35 --fingers 2 --pattern abab --dummies 1
PAIR_pair_pfet_bare := --dev pfet_01v8 --w 1.81 --l 0.27 --fingers 4 --pattern abba --dummies 0
PAIR_pair_phvt_l2 := --dev pfet_01v8_hvt --w 10 --l 2 --fingers 2 --pattern abab --dummies 1
# Edge sizes: the narrowest finger and shortest gate of nfet_01v8_lvt, a long row in a tap ring, and a
# native pair at the shortest length of its models.
PAIR_pair_nlvt_min := --dev nfet_01v8_lvt --w 0.42 --l 0.15 --fingers 2 --pattern abab --dummies 1
PAIR_pair_nfet_long := --dev nfet_01v8 --w 2 --l 1 --fingers 16 --pattern abba --dummies 2
PAIR_pair_nvt_l0p5 := --dev nfet_03v3_nvt --w 4 --l 0.5 --fingers 4 --pattern abba --dummies 1

$(PRIMS)/%.gds: $(WIGGEN)
	$(if $(PAIR_$*),,$(error no PAIR_$* sizes for cell $*))
	$(WIGGEN) prim diffpair $(PAIR_$*) --name $* --out $(PRIMS)

prims: $(PRIM_VIEWS)

# Copies the built abstracts and netlists to the committed views; signoff's rebuilt check compares them.
views: prims
	mkdir -p lef/prims netlist/prims
	cp $(PRIMS)/*.lef lef/prims/
	cp $(PRIMS)/*.spice netlist/prims/

# CHARACTERISATION
# Offset of the input pair per mV of threshold shift, on one finger and on one side, at tt.
CHAR ?= build/char
PAIR_NETLIST ?= $(PRIMS)/input_pair.spice
PDK_ROOT ?= /opt/pdk
SENSITIVITY_FIGURES := offset_uv gm_over_id vth_mv finger_uv_per_mv side_uv_per_mv

pair-sensitivity: prims
	rm -rf $(CHAR)
	mkdir -p $(CHAR)
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(CHAR)/.spiceinit
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(CHAR)/models.spice
	cp $(PAIR_NETLIST) $(CHAR)/input_pair.spice
	cp benches/prims/pair_vth_sensitivity.sp $(CHAR)/
	cd $(CHAR) && ngspice -b pair_vth_sensitivity.sp > run.log 2>&1
	! grep -iE 'error|no such' $(CHAR)/run.log
	for figure in $(SENSITIVITY_FIGURES); do grep -E "^$$figure = " $(CHAR)/run.log || exit 1; done

# The pair at 186 sizes over five kinds, judged for DRC and LVS alone. Not part of CI: about 30 minutes on one core.
size-sweep: $(WIGGEN)
	rm -rf build/sweep
	$(PYTHON) benches/prims/size_sweep.py --out build/sweep
	signoff run build/sweep.toml --only drc,lvs

# SIGN-OFF
signoff-prims: prims
	signoff run signoff/prims.toml

signoff-ota:
	signoff run signoff/fdsfi_ota.toml

signoff: signoff-prims signoff-ota

# TESTS
limits-check:
	$(PYTHON) src/tech/gen_limits.py --check

test: $(WIGGEN) limits-check
	cargo test --release --locked
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
