SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/romslicer.toml

.PHONY: prbs test check signoff stimulus pending clean

prbs:
	$(SIM) prbs --corner tt
	@echo "decoded bits (first is the lead-in):"
	@cat build/signoff/romslicer.sim.prbs/spec/prbs/tt/decoded.txt

test:
	$(PYTHON) -m pytest -q tests

stimulus:
	$(PYTHON) -m measure.stimulus

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

check: test signoff

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
