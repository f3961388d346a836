# kaskade-sdm: build, tests and longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
# a Python with KLayout's module, for the drawn core
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG = signoff/kaskade.toml

.PHONY: all rtl layout gds test dc trim-map signoff trim-exit trim-mismatch crossings dc-xtrtol clean

all: rtl layout

# kaskade_ctrl for d_cosim under Icarus
RTL = rtl/kaskade_ctrl.sv rtl/kaskade_ctrl_cosim.sv

rtl: build/rtl/kaskade_ctrl.vvp

build/rtl/kaskade_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s kaskade_ctrl_cosim -o $@ $(RTL)

# drawn core, never committed
DRAWN = build/layout/sdm_dac1.gds build/layout/sdm_int1.gds
GROUNDED = build/extracted/sdm_dac1_grounded.spice build/extracted/sdm_int1_grounded.spice
MERGED = build/extracted/sdm_dac1_merged.spice build/extracted/sdm_int1_merged.spice
layout: $(DRAWN) $(MERGED)
gds: $(DRAWN)

$(DRAWN) &: layout/core.py blocks/sdm_dac1.spice blocks/sdm_int1.spice
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set KLAYOUT_PYTHON (or PYTHON_EXE) to a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/core.py --out build/layout

# Magic's extraction of the drawn core with its couplings under 1 fF grounded
.SECONDARY: $(GROUNDED)
build/extracted/%_grounded.spice: build/layout/%.gds layout/couplings.py
	$(SIGNOFF) extract signoff/core.toml $*
	$(PYTHON) layout/couplings.py build/extracted/$*.spice $@

# the grounded netlist with its parallel fingers merged into m = N, which the whole-modulator benches simulate
build/extracted/%_merged.spice: build/extracted/%_grounded.spice layout/fingers.py
	$(PYTHON) layout/fingers.py $< $@

# picture of the drawn core for the documents
doc/core_layout.png: $(DRAWN)
	$(KLAYOUT_PYTHON) layout/core.py --out build/layout --png $@

test: all
	$(PYTHON) -m pytest -q tests

# DC test at the typical corner
dc: all
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

# g1 of the int1 composite at every trim code at tt, written to the trim procedure's map
trim-map:
	KASKADE_TRIM_MAP=$(CURDIR)/model/kaskade/trim_map.csv $(SIGNOFF) sim $(CONFIG) trim_map --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Recorded runs outside CI
SWEEPS = sweeps/kaskade_sweeps.toml
TRIM_SAMPLES ?= 40
CROSSINGS_PARALLEL ?= 3

# whole-modulator DC test straight after a code set in trim mode, typical corner
trim-exit: all
	$(SIGNOFF) sim $(SWEEPS) trim_exit --corner tt --out build/trim-exit

# trim procedure over the first TRIM_SAMPLES mismatch samples, slow process at 27 C and 1.08 V
trim-mismatch: all
	$(PYTHON) sweeps/trim_mismatch.py --samples $(TRIM_SAMPLES)

# the DC test at xtrtol=7 and at trtol 1 at the three corners, three decks at once, and their table
dc-xtrtol: all
	$(SIGNOFF) sim $(SWEEPS) dc_xtrtol --corner tt,slow_cold,fast_hot -j 3 --out build/dc-xtrtol
	$(PYTHON) benches/dc.py --table build/dc-xtrtol

# each block's shortest bench once at the crossing corners
crossings: all
	$(PYTHON) sweeps/crossings.py --parallel $(CROSSINGS_PARALLEL)

clean:
	rm -rf build
