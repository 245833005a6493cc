SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: osc test unit signoff

# Whole oscillator at the typical corner
osc:
	signoff sim signoff/quorx.toml osc --corner tt --samples 0

# Own tests, then the sign-off of every configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

build:
	mkdir -p build
