# wiggen: build every layout and netlist from source, then sign off.

WIGGEN := target/release/wiggen
PRIMS := build/prims
PYTHON ?= python3
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

PRIM_CELLS := input_pair pair_plvt_l0p5 pair_nlvt_abab pair_pfet_bare pair_phvt_l2
PRIM_VIEWS := $(foreach cell,$(PRIM_CELLS),$(PRIMS)/$(cell).gds)

.PHONY: all prims views signoff signoff-prims signoff-ota test limits-check clean

all: signoff

$(WIGGEN): $(SOURCES)
	cargo build --release --locked

# PRIMITIVES
# The input pair of the OTA, then the pair at other kinds and sizes to exercise the generator.
$(PRIMS)/input_pair.gds: $(WIGGEN)
	$(WIGGEN) prim diffpair --dev pfet_01v8_lvt --w 25 --l 1 --fingers 8 --pattern abba --dummies 2 --name input_pair --out $(PRIMS)

$(PRIMS)/pair_plvt_l0p5.gds: $(WIGGEN)
	$(WIGGEN) prim diffpair --dev pfet_01v8_lvt --w 4 --l 0.5 --fingers 8 --pattern abba --dummies 2 --name pair_plvt_l0p5 --out $(PRIMS)

$(PRIMS)/pair_nlvt_abab.gds: $(WIGGEN)
	$(WIGGEN) prim diffpair --dev nfet_01v8_lvt --w 2 --l 0.35 --fingers 2 --pattern abab --dummies 1 --name pair_nlvt_abab --out $(PRIMS)

$(PRIMS)/pair_pfet_bare.gds: $(WIGGEN)
	$(WIGGEN) prim diffpair --dev pfet_01v8 --w 1.81 --l 0.27 --fingers 4 --pattern abba --dummies 0 --name pair_pfet_bare --out $(PRIMS)

$(PRIMS)/pair_phvt_l2.gds: $(WIGGEN)
	$(WIGGEN) prim diffpair --dev pfet_01v8_hvt --w 10 --l 2 --fingers 2 --pattern abab --dummies 1 --name pair_phvt_l2 --out $(PRIMS)

prims: $(PRIM_VIEWS)

# Copies the built abstracts and netlists to the committed views; signoff's rebuilt check compares them.
views: prims
	mkdir -p lef/prims netlist/prims
	cp $(PRIMS)/*.lef lef/prims/
	cp $(PRIMS)/*.spice netlist/prims/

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
