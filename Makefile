# kaskade-sdm: build, tests and longer sweeps
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/kaskade.toml

.PHONY: all test dc signoff clean

all:

test: all
	$(PYTHON) -m pytest -q tests

# DC test at the typical corner
dc: all
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
