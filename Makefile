SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/romslicer.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
MODEL := model/squarer.sv model/levelshift.sv model/comparator.sv model/romslicer.sv
BER := build/ber
BER_CORNERS := slow_cold,tt,fast_hot
BER_SIM := $(SIM) sensitivity noise fenoise --corner $(BER_CORNERS) -j 8 --out $(BER)

CROSSINGS := slow_cold,fast_hot_vdd108_vcc260,fast_hot_vdd108_vcc280,slow_cold_bcs_passives,fast_hot_wcs_passives
CROSSING_ROWS := flatness,shift_tail,one_margin,zero_margin,decision_time,npn_vce,thin_oxide

DATASHEET := build/datasheet
DATASHEET_CORNERS := slow_cold,tt,fast_hot

COSIM := build/cosim/threshold_search.vvp
STARTUP_MARGIN0 := build/startup-margin0

SEARCH_SWEEPS := build/search-sweeps
SEARCH_CONFIG := sweeps/romslicer.toml
DRIFT := build/drift
# corner:part:searched:amplitude_mv, the part of least distance with margin 2 at each process in the drift
# record, searched at the end where it found that distance and judged at the other with the least burst at
# margin 2 of the corner nearest that end plus 2 mV
DRIFT_CHAIN := slow_cold:13:hot:16 tt:36:hot:16 fast_hot:28:hot:16
SEARCH_PLOT := build/search-plot

FLOW := build/flow
FLOW_GDS := $(FLOW)/results/ihp-sg13g2/threshold_search/base/6_final.gds

.PHONY: prbs test model-test search check signoff stimulus layout latchup layout-plot pending clean crossings sweeps ber \
	datasheet flow flow-plot cosim startup-margin0 search-sweeps search-plot drift

prbs:
	$(SIM) prbs --corner tt
	@echo "decoded bits (first is the lead-in):"
	@cat build/signoff/romslicer.sim.prbs/spec/prbs/tt/decoded.txt

test:
	$(PYTHON) -m pytest -q tests

model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model -s check_bench -o build/model/check_bench.vvp $(MODEL) model/check_bench.sv
	set -o pipefail; vvp -n build/model/check_bench.vvp +params=tests/cases/model_tt.params | tee build/model/check_bench.log
	@grep -q '^PASS$$' build/model/check_bench.log

search:
	$(PYTHON) -m measure.searchbench --folder build/search

# the search logic for the start-up bench's d_cosim; the default timescale comes from a command file
cosim: $(COSIM)

$(COSIM): rtl/threshold_search.sv
	@mkdir -p $(@D)
	printf '+timescale+1ps/1ps\n' > $(@D)/timescale.cmd
	iverilog -g2012 -c $(@D)/timescale.cmd -o $@ rtl/threshold_search.sv

stimulus:
	$(PYTHON) -m measure.stimulus

# The kit's PCell library writes a file of a fixed name into the temporary folder and removes it, so
# builds that run side by side (the planted faults) each get a folder of their own.
layout:
	@scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch $(KLAYOUT_PYTHON) layout/comparator.py build/layout/comparator.gds && \
	TMPDIR=$$scratch $(KLAYOUT_PYTHON) layout/frontend.py build/layout/frontend.gds; \
	status=$$?; rm -rf $$scratch; exit $$status

# every part of N+ Activ in the substrate within the kit's latch-up distance of a substrate tie (rule LU.b)
latchup: layout
	$(PYTHON) -m measure.latchup build/layout/frontend.gds build/layout/comparator.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png $(LAYERS)
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/frontend.gds doc/frontend_layout.png $(LAYERS)

signoff: layout cosim
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

check: test model-test cosim latchup signoff

# outside CI: a row that misses still gets its record, so the sweep's own status is not fatal
crossings:
	-signoff sim crossings/romslicer.toml flatness yield decision stress --corner $(CROSSINGS) \
	  --samples 0 -j 8 --out build/crossings
	$(PYTHON) -m measure.record rows crossings/romslicer.toml build/crossings/spec/values.csv \
	  --rows $(CROSSING_ROWS) --corners $(CROSSINGS) --title "Corner crossings" \
	  --command "make crossings" > doc/crossings.rst

# outside CI: the pin-mode yield where the one margin is least
sweeps:
	-YIELD_SAMPLE_TRIP=1 signoff sim signoff/romslicer.toml yield --corner fast_hot --samples 40 -j 8 --out build/sweeps
	$(PYTHON) -m measure.record samples build/sweeps/spec --bench yield --corners fast_hot --count 40 \
	  --title "Yield with mismatch at fast_hot" --command "make sweeps" > build/sweeps/record.rst
	$(PYTHON) -m measure.record section doc/sweeps.rst build/sweeps/record.rst

# outside CI, and the last run is removed first because signoff refuses an output folder with other files in it
ber:
	rm -rf $(BER)
	-$(BER_SIM)
	$(PYTHON) -m measure.ber $(BER) --corners $(BER_CORNERS) --command "$(BER_SIM)"
	$(PYTHON) -m measure.record section doc/sweeps.rst $(BER)/record.rst

# outside CI. The codes bench runs three decks at once itself, so its corners go one at a time.
# doc/ber.png needs build/ber/ber.csv from make ber and build/ber/ber_search.csv from make search-sweeps,
# and the last step fails without them.
datasheet: layout
	signoff sim signoff/romslicer.toml yield decision --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
	  --out $(DATASHEET)/nominal
	signoff sim signoff/romslicer.toml offset --corner slow_cold --samples 40 -j 3 --out $(DATASHEET)/offset
	signoff sim datasheet/romslicer.toml codes --corner $(DATASHEET_CORNERS) -j 1 --out $(DATASHEET)/codes
	$(PYTHON) -m measure.plots datasheet $(DATASHEET) doc
	$(PYTHON) -m measure.plots ber build/ber/ber.csv doc/ber.png build/ber/ber_search.csv

# outside CI. The last run is removed first, because the flow skips any step whose results look newer than its inputs.
flow:
	rm -rf $(FLOW)
	flow/run.sh $(FLOW)
	$(PYTHON) -m measure.flowbench --read $(FLOW)

# needs make flow
flow-plot:
	$(KLAYOUT_PYTHON) flow/plot.py $(FLOW_GDS) doc/search_layout.png $(LAYERS)

# outside CI: the start-up bench with a margin of zero codes, where a quiet input may decode ones
startup-margin0: layout cosim
	rm -rf $(STARTUP_MARGIN0)
	-signoff sim signoff/romslicer.toml startup --corner slow_cold,tt,fast_hot --at margin=0 -j 3 \
	  --out $(STARTUP_MARGIN0)

# outside CI, and every run gets its record, failures too. searchsens and largebursts run three decks at
# once themselves. The least burst at the fixed code is read from the sensitivity runs of make ber, where
# they exist, and the search-mode bit-error record reads the runs of make ber, which must come first.
search-sweeps: layout cosim
	rm -rf $(SEARCH_SWEEPS)
	-signoff sim $(SEARCH_CONFIG) searchsens searchsens2 largebursts --corner slow_cold,tt,fast_hot -j 6 \
	  --out $(SEARCH_SWEEPS)/searchsens
	-signoff sim $(SEARCH_CONFIG) stretch traffic --corner slow_cold,tt,fast_hot -j 6 --out $(SEARCH_SWEEPS)/stretch
	-signoff sim $(SEARCH_CONFIG) startup --corner slow_cold,tt,fast_hot --at margin=0 -j 3 \
	  --out $(SEARCH_SWEEPS)/margin0
	$(PYTHON) -m measure.record searchsens $(SEARCH_SWEEPS)/searchsens/spec --fixed $(BER)/spec \
	  --corners slow_cold,tt,fast_hot --title "Least burst after the start-up search with margin 1" \
	  --command "make search-sweeps" > $(SEARCH_SWEEPS)/searchsens.rst
	$(PYTHON) -m measure.record searchsens $(SEARCH_SWEEPS)/searchsens/spec --fixed $(BER)/spec --bench searchsens2 \
	  --corners slow_cold,tt,fast_hot --title "Least burst after the start-up search with margin 2" \
	  --command "make search-sweeps" > $(SEARCH_SWEEPS)/searchsens2.rst
	$(PYTHON) -m measure.record figures $(SEARCH_SWEEPS)/searchsens/spec --bench largebursts --log command.log \
	  --figures errors_85mv,errors_160mv,errors_400mv,code --corners slow_cold,tt,fast_hot \
	  --title "Large bursts after the start-up search" --command "make search-sweeps" > $(SEARCH_SWEEPS)/large.rst
	$(PYTHON) -m measure.record figures $(SEARCH_SWEEPS)/stretch/spec --bench stretch --log post.log,run.log \
	  --figures bit_errors,low_bit_errors,low_pin_mv,zero_shift_mv,one_shift_mv,code --corners slow_cold,tt,fast_hot \
	  --title "Strong stretch then weak bursts" --command "make search-sweeps" > $(SEARCH_SWEEPS)/stretch.rst
	$(PYTHON) -m measure.record figures $(SEARCH_SWEEPS)/stretch/spec --bench traffic \
	  --figures bit_errors,low_bit_errors,code,ready_edge,zero_mv --corners slow_cold,tt,fast_hot \
	  --title "Search released right after strong traffic" --command "make search-sweeps" > $(SEARCH_SWEEPS)/traffic.rst
	$(PYTHON) -m measure.record startup-runs $(SEARCH_SWEEPS)/margin0/spec --at margin=0.0 \
	  --corners slow_cold,tt,fast_hot --title "Start-up search with margin 0" \
	  --command "make search-sweeps" > $(SEARCH_SWEEPS)/margin0.rst
	$(PYTHON) -m measure.ber $(BER) --corners $(BER_CORNERS) --margin 2 --command "$(BER_SIM)"
	for part in searchsens searchsens2 large stretch traffic margin0; do \
	  $(PYTHON) -m measure.record section doc/sweeps.rst $(SEARCH_SWEEPS)/$$part.rst || exit 1; \
	done
	$(PYTHON) -m measure.record section doc/sweeps.rst $(BER)/record_search.rst

# outside CI: 40 parts at every process corner, each searched at one end of the ranges and judged at the other
drift: layout
	rm -rf $(DRIFT)
	-signoff sim signoff/romslicer.toml drift --corner slow_cold,tt,fast_hot --samples 40 -j 8 --out $(DRIFT)
	$(PYTHON) -m measure.record drift $(DRIFT)/spec --corners slow_cold,tt,fast_hot --count 40 \
	  --title "Search held over drift" --command "make drift" > $(DRIFT)/record.rst
	$(PYTHON) -m measure.record section doc/sweeps.rst $(DRIFT)/record.rst
	folders=; corners=; for part in $(DRIFT_CHAIN); do \
	  set -- $$(echo $$part | tr : ' '); \
	  run=$(DRIFT)/chain/$$1_part_$$2_searched_$$3; \
	  signoff sim sweeps/romslicer.toml driftchain --corner $$1 --at part=$$2 --at searched=$$3 \
	    --at amplitude_mv=$$4 --out $$run; \
	  folders="$$folders $$run/spec"; corners="$$corners,$$(basename $$run/spec/driftchain/$$1_*)"; \
	done; \
	$(PYTHON) -m measure.record figures $$folders --bench driftchain --log command.log --corners $${corners#,} \
	  --figures code,quiet_errors,bit_errors,amplitude_mv,zero_mv,searched_zero_mv,searched_bit_errors \
	  --title "Search held over drift on the whole chain" --command "make drift" > $(DRIFT)/chain.rst
	$(PYTHON) -m measure.record section doc/sweeps.rst $(DRIFT)/chain.rst

# doc/search_timing.png from the startup run in RUN, or else from a typical run made here first
search-plot: layout cosim
ifeq ($(RUN),)
	rm -rf $(SEARCH_PLOT)
	$(SIM) startup --corner tt --out $(SEARCH_PLOT)
endif
	$(PYTHON) -m measure.plots search $(or $(RUN),$(SEARCH_PLOT)/spec/startup/tt) doc/search_timing.png

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*$$' signoff/pending

clean:
	rm -rf build
