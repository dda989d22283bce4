SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/romslicer.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: prbs test check signoff stimulus layout pending clean

prbs:
	$(SIM) prbs --corner tt
	@echo "decoded bits (first is the lead-in):"
	@cat build/signoff/romslicer.sim.prbs/spec/prbs/tt/decoded.txt

test:
	$(PYTHON) -m pytest -q tests

stimulus:
	$(PYTHON) -m measure.stimulus

layout:
	$(KLAYOUT_PYTHON) layout/comparator.py build/layout/comparator.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png $(LAYERS)

signoff: layout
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
