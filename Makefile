# Microcanceller build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIG = signoff/microcanceller.toml
BLOCKS = lnta bias rdac cdac switches levelshift canceller

.PHONY: all netlists check-netlists tables layout layout-picture test signoff pending ci cancel sweep-dac clean

all: netlists

tables:
	$(PYTHON) design/gmid.py

netlists: tables
	for block in $(BLOCKS); do $(PYTHON) design/$$block.py || exit 1; done

# CI rebuilds every netlist and fails when a committed one differs
check-netlists: netlists
	git diff --exit-code -- spice/
	test -z "$$(git status --porcelain -- spice/)"

# drawn core: GDS for DRC, LVS and extraction, and the schematic that LVS compares
layout: build/gds/canceller_core.gds build/lvs/canceller_core.sp

build/gds/canceller_core.gds: layout/canceller_core.py spice/rdac.sp spice/cdac.sp spice/switches.sp
	$(PYTHON) layout/canceller_core.py --no-picture

# LVS reads the estimated wire loads as ideal elements, so they stay out of its schematic
build/lvs/canceller_core.sp: spice/rdac.sp spice/cdac.sp spice/switches.sp spice/canceller_core.sp
	mkdir -p build/lvs
	grep -hv cparasitic $^ > $@

layout-picture:
	$(PYTHON) layout/canceller_core.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: test check-netlists
	$(MAKE) pending
	signoff run $(SIGNOFF_CONFIG)

cancel:
	$(PYTHON) -m microcanceller cancel --corner tt

sweep-dac:
	$(PYTHON) design/sweep_dac.py

clean:
	rm -rf build
