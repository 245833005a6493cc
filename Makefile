SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/quorx_*.py))
CORNERS := tt slow fast sf fs
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: osc test unit signoff layout crossings trim-check drift-mismatch

# Whole oscillator at the typical corner
osc:
	signoff sim signoff/quorx.toml osc --corner tt --samples 0

# Own tests, then the sign-off of every configuration
test: unit signoff

unit: layout
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# Drawn cells
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py | build
	klayout -zz -r $< -rd out=$@

build:
	mkdir -p build/layout

# Runs outside CI, recorded in the README
crossings: build
	python3 benches/crossings.py --jobs 4

# At 27 C and 1.2 V, where a part is trimmed and where signoff runs the trim bench.
# TABLES=PATTERN takes each corner's sweep from an earlier trim run on the same commit, as
# build/signoff/quorx/spec/trim/{corner}_*/trim.csv, and runs only the settled single-code runs.
trim-check: layout
	python3 benches/scratch.py build/trim_check/quorx_trim_check.toml --bench trim_check \
		$(if $(TABLES),--arguments "--table '$(TABLES)'")
	for corner in $(CORNERS); do \
		signoff sim build/trim_check/quorx_trim_check.toml trim_check --corner $$corner --samples 0 \
			--at temp=27 --at vdd=1.2 \
			--out build/trim_check/$$corner > build/trim_check/$$corner.log 2>&1 & \
	done; wait; grep -h '^trim_check ' build/trim_check/*.log

drift-mismatch: layout
	signoff sim signoff/quorx.toml drift --corner fast --samples 10 --at temp=27 --at vdd=1.2 --out build/drift_mismatch | tee build/drift-mismatch.log
