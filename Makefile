# kaskade-sdm: build, tests and longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/kaskade.toml

.PHONY: all rtl test dc trim-map signoff clean

all: rtl

# kaskade_ctrl for d_cosim under Icarus
RTL = rtl/kaskade_ctrl.sv rtl/kaskade_ctrl_cosim.sv

rtl: build/rtl/kaskade_ctrl.vvp

build/rtl/kaskade_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s kaskade_ctrl_cosim -o $@ $(RTL)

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

clean:
	rm -rf build
