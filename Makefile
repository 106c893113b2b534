# Microcanceller build, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
SIGNOFF_CONFIG = signoff/microcanceller.toml
# every sign-off configuration, the included limits files aside
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS = lnta bias rdac cdac switches levelshift canceller

.PHONY: all netlists check-netlists tables layout layout-picture extracted test signoff signoff-all pending ci cancel sweep-dac held-cw mismatch crossed datasheet-figures model-records clean

all: netlists

tables:
	$(PYTHON) design/gmid.py

netlists: tables
	for block in $(BLOCKS); do $(PYTHON) design/$$block.py || exit 1; done

# CI rebuilds every netlist and fails when a committed one differs
check-netlists: netlists
	git diff --exit-code -- spice/
	test -z "$$(git status --porcelain -- spice/)"

# drawn core and LNTA: GDS for DRC, LVS and extraction, and the schematics that LVS compares
layout: build/gds/canceller_core.gds build/lvs/canceller_core.sp build/gds/lnta.gds build/lvs/lnta.sp

build/gds/canceller_core.gds: layout/canceller_core.py spice/rdac.sp spice/cdac.sp spice/switches.sp
	$(PYTHON) layout/canceller_core.py --no-picture

# LVS reads the estimated wire loads as ideal elements, so they stay out of its schematic
build/lvs/canceller_core.sp: spice/rdac.sp spice/cdac.sp spice/switches.sp spice/canceller_core.sp
	mkdir -p build/lvs
	grep -hv cparasitic $^ > $@

build/gds/lnta.gds: layout/lnta.py layout/canceller_core.py spice/lnta.sp
	$(PYTHON) layout/lnta.py --no-picture

build/lvs/lnta.sp: spice/lnta.sp
	mkdir -p build/lvs
	grep -hv cparasitic $^ > $@

layout-picture:
	$(PYTHON) layout/canceller_core.py
	$(PYTHON) layout/lnta.py

# Magic's extraction of the core and the LNTA with the fingers of each MOS merged, which the
# configurations simulate
extracted: layout
	$(SIGNOFF) extract -D merged_core= signoff/canceller_core.toml canceller_core
	$(PYTHON) -m microcanceller.extracted build/extracted/canceller_core.spice build/extracted/canceller_core_merged.spice
	$(SIGNOFF) extract -D merged_lnta= signoff/lnta.toml lnta
	$(PYTHON) -m microcanceller.extracted build/extracted/lnta.spice build/extracted/lnta_merged.spice

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The configurations run side by side, each into build/ci/NAME.log; the target fails when any
# of them fails, after all have finished.
signoff-all:
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@mkdir -p build/ci
	@jobs=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "$(SIGNOFF) run $$config > build/ci/$$name.log"; \
	  $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; \
	for job in $$jobs; do \
	  name=$${job#*:}; \
	  wait $${job%%:*}; code=$$?; \
	  test $$code -eq 0 || status=1; \
	  cat build/ci/$$name.log; \
	  echo "$$name: exit $$code, $$(tail -n 1 build/ci/$$name.log)"; \
	done; \
	exit $$status

ci: test check-netlists extracted
	$(MAKE) pending
	$(MAKE) signoff-all

cancel:
	$(PYTHON) -m microcanceller cancel --corner tt

sweep-dac:
	$(PYTHON) design/sweep_dac.py

# compression staircase against a held +6 dBm CW run at every corner, 2 at once; writes doc/held_cw.rst
held-cw:
	$(PYTHON) benches/held_cw.py

# cancel bench over 20 mismatch seeds at tt and ss_hot, 6 at once; writes doc/mismatch.rst
MISMATCH_OPTIONS ?=
mismatch:
	$(PYTHON) benches/mismatch.py $(MISMATCH_OPTIONS)

# each block's shortest bench at the crossed corners, 4 at once; writes doc/crossed_corners.rst
crossed:
	$(PYTHON) benches/crossed.py

# S11, NF across the band and the compression curve at tt, and the model records at every corner,
# 2 runs at once; writes doc/figures/*.png and doc/model_records.rst
datasheet-figures: extracted
	$(PYTHON) doc/figures.py

# the model at every corner on the extracted core: 1 degree SI phase sweep, reach, channel against
# leak delay, effective IIP3 against cancellation, 2 corners at once; writes doc/model_records.rst
model-records: extracted
	$(PYTHON) benches/model_records.py

clean:
	rm -rf build
