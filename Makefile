SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(wildcard layout/quorx_*.py))
MERGED := $(patsubst layout/%.py,build/merged/%.spice,$(wildcard layout/quorx_*.py))
CORNERS := tt slow fast sf fs
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: osc test unit signoff layout rtl crossings trim-sweep trim-check supply drift-mismatch model restart plots merged

# Whole oscillator at the typical corner
osc: layout rtl
	signoff sim signoff/quorx.toml osc --corner tt --samples 0

# Own tests, then the sign-off of every configuration
test: unit signoff

unit: layout rtl
	python3 -m pytest -q tests

signoff: layout rtl
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# READY logic for the mixed-signal runs
# The gate-level netlist gives READY's supply current to the osc and powerup benches. It is
# synthesised to the kit's typical cells without the flow's clock tree and wiring.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
rtl: build/rtl/quorx_ready.vvp build/rtl/quorx_ready.sp build/rtl/quorx_ready_gates.spice

build/rtl/quorx_ready_gates.v: rtl/quorx_ready.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top quorx_ready -flatten; \
		dfflibmap -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
		abc -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; opt_clean; write_verilog -noattr $@"

build/rtl/quorx_ready_gates.spice: build/rtl/quorx_ready_gates.v benches/ready_gates.py
	python3 benches/ready_gates.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/rtl/quorx_ready.vvp: rtl/quorx_ready.sv benches/quorx_ready_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s quorx_ready_cosim -o $@ benches/quorx_ready_cosim.sv rtl/quorx_ready.sv

build/rtl/quorx_ready.sp: benches/quorx_ready_cosim.sp.in build/rtl/quorx_ready.vvp
	sed 's|@VVP@|$(CURDIR)/build/rtl/quorx_ready.vvp|' $< > $@

# Drawn cells
layout: $(LAYOUTS)

# The kit's PCell library fails when two KLayout processes load it at once, so builds take a lock.
build/layout/%.gds: layout/%.py
	mkdir -p $(@D)
	flock $(@D)/.lock klayout -zz -r $< -rd out=$@

build:
	mkdir -p build/layout

# Runs outside CI, recorded in the README
crossings: build
	python3 benches/crossings.py --jobs 4

# Every code of the trim law at the five corners, swept upwards and downwards on the core's edges.
# CI's trim bench holds only the codes of the carry steps and of its search.
trim-sweep: layout rtl
	python3 benches/scratch.py build/trim_sweep/quorx_trim_sweep.toml --bench trim_sweep --script trim --arguments=--all
	for corner in $(CORNERS); do \
		signoff sim build/trim_sweep/quorx_trim_sweep.toml trim_sweep --corner $$corner --samples 0 \
			--at temp=27 --at vdd=1.2 \
			--out build/trim_sweep/$$corner > build/trim_sweep/$$corner.log 2>&1 & \
	done; wait; grep -h '^trim_sweep ' build/trim_sweep/*.log

# At 27 C and 1.2 V, where a part is trimmed and where signoff runs the trim bench.
# TABLES=PATTERN takes each corner's sweep from an earlier trim-sweep run on the same commit, as
# build/trim_sweep/{corner}/spec/trim_sweep/*/trim.csv, and runs only the settled single-code runs.
trim-check: layout rtl
	python3 benches/scratch.py build/trim_check/quorx_trim_check.toml --bench trim_check \
		$(if $(TABLES),--arguments="--table '$(TABLES)'")
	for corner in $(CORNERS); do \
		signoff sim build/trim_check/quorx_trim_check.toml trim_check --corner $$corner --samples 0 \
			--at temp=27 --at vdd=1.2 \
			--out build/trim_check/$$corner > build/trim_check/$$corner.log 2>&1 & \
	done; wait; grep -h '^trim_check ' build/trim_check/*.log

# Each block's supply current at the code trimmed at 27 C and 1.2 V, every corner, for the datasheet.
supply: layout rtl
	python3 benches/scratch.py build/supply/quorx_supply.toml --bench supply
	for corner in $(CORNERS); do \
		signoff sim build/supply/quorx_supply.toml supply --corner $$corner --samples 0 --at temp=27 --at vdd=1.2 \
			--out build/supply/$$corner > build/supply/$$corner.log 2>&1 & \
	done; wait; grep -h '^supply ' build/supply/*.log

# CORNER=slow picks the corner, POINTS="125,1.08 -40,1.08" limits the grid to those points and the trim point.
CORNER ?= fast
drift-mismatch: layout rtl
	python3 benches/scratch.py build/drift_mismatch/quorx_drift_mismatch.toml --bench drift_points --script drift \
		$(if $(POINTS),--arguments="--points '$(POINTS)'")
	signoff sim build/drift_mismatch/quorx_drift_mismatch.toml drift_points --corner $(CORNER) --samples 10 \
		--at temp=27 --at vdd=1.2 --out build/drift_mismatch/$(CORNER) | tee build/drift-mismatch-$(CORNER).log

# The model bench at every corner in full, writing each corner's table, with the tables copied to
# model/tables/, and the restart ratio of each table from the restart bench's 200 ns drop. It takes
# about 60 CPU-minutes a corner, so CI runs the model bench on the committed tables, at its check
# points only.
model: layout rtl
	python3 benches/scratch.py build/model/quorx_model.toml --bench model_tables --script model
	python3 benches/scratch.py build/model/quorx_restart.toml --bench restart --arguments="--drops 200"
	for corner in $(CORNERS); do \
		( signoff sim build/model/quorx_model.toml model_tables --corner $$corner --samples 0 \
			--out build/model/$$corner > build/model/$$corner.log 2>&1 && \
		cp build/model/$$corner/spec/model_tables/$$corner/$$corner.tbl model/tables/ && \
		signoff sim build/model/quorx_restart.toml restart --corner $$corner --samples 0 \
			--out build/model/restart_$$corner > build/model/restart_$$corner.log 2>&1 && \
		sed -n 's/^restart [a-z]*: .*restart_ratio=\([0-9.e+-]*\).*/restart \1/p' build/model/restart_$$corner.log \
			>> model/tables/$$corner.tbl && grep -q '^restart ' model/tables/$$corner.tbl ) & \
	done; wait; grep -h '^model_tables ' build/model/*.log; \
	for corner in $(CORNERS); do grep -q '^restart ' model/tables/$$corner.tbl || exit 1; done

# EN dropped for 20 to 200 ns across a CLK falling edge, transistors against the model on the
# committed tables, one corner after another so that no more than two transients run at once.
# About 22 CPU-minutes a corner.
restart: layout rtl
	python3 benches/scratch.py build/restart/quorx_restart.toml --bench restart
	for corner in $(CORNERS); do \
		signoff sim build/restart/quorx_restart.toml restart --corner $$corner --samples 0 \
			--out build/restart/$$corner > build/restart/$$corner.log 2>&1 || exit 1; \
	done; grep -h '^restart ' build/restart/*.log

# Extracted cells with their parallel fingers merged, for comparison runs (doc/notes/merged-fingers.md).
# Magic's netlist comes from the cell's own configuration, which names no netlist of its own.
# MERGE=--copies writes one finger with m copies in place of w and ng summed.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py signoff/%.toml
	signoff extract signoff/$*.toml $* --to build/merged/magic
	python3 layout/merge_fingers.py $(MERGE) build/merged/magic/$*.spice $@

# Datasheet plots and results table from a signoff run of quorx.toml (BUILD is its build folder).
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --root-user-action=ignore matplotlib
	python3 doc/plots.py --build $(or $(BUILD),build) --commit $(COMMIT)
	klayout -zz -r layout/png.py -rd gds=$(or $(BUILD),build)/flow/results/ihp-sg13g2/quorx_ready/base/6_final.gds -rd png=doc/quorx_ready.png
