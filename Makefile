# eisprobe

SIGNOFF ?= signoff
CONFIG := signoff/eisprobe.toml
CORNERS := typical slow_cold fast_hot
BLOCK_BENCHES := $(basename $(notdir $(wildcard tb/blocks/*.sp)))
RECORD_JOBS ?= 4
PLOT_PYTHON := build/venv/bin/python
comma := ,
space := $(empty) $(empty)

.PHONY: all tools rtl logic flow cells layout demo check signoff tests pending blocks crossings mismatch phase noise \
  transfer model rail plots quadrature clean

all: rtl

# Check the tools before anything runs
tools:
	@for tool in ngspice iverilog $(SIGNOFF) python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$(PDK_ROOT)" || { echo "missing kit: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f /usr/local/lib/ngspice/ivlng.so || \
	  { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }

# Build the sequencer's Icarus image for d_cosim
rtl: build/seq/eis_seq.vvp

build/seq/eis_seq.vvp: rtl/eis_seq.sv tb/eis_seq_cosim.sv | tools
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Run the sequencer's logic bench and reset test in Icarus
logic:
	@python3 tb/logic/run_logic.py

# Take the sequencer through the stock OpenROAD flow into build/flow
# The bench calls the same script again, and the flow's own make then finds every stage up
# to date, so the flow runs once a checkout.
FLOW_NETLIST := build/flow/results/ihp-sg13g2/eis_seq/base/6_final.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Start afresh after a change of flow/, whose settings the flow's own make does not track
flow: tools
	@if [ -f build/flow/flow.log ] && [ -n "$$(find flow -newer build/flow/flow.log)" ]; then \
	  echo "the flow's settings changed, starting the flow afresh"; rm -rf build/flow; fi
	python3 flow/run_flow.py

# Convert the routed netlist into kit cells for the powerdown deck
cells: flow
	python3 flow/netlist_spice.py $(FLOW_NETLIST) $(STDCELL_SPICE) --output build/seq/eis_seq_cells.spice

# Draw the front end into build/gds and take its snapshots
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@command -v klayout >/dev/null || { echo "missing tool: klayout"; exit 1; }
	@test -d "$(KLAYOUT_PATH)" || { echo "missing kit: $(KLAYOUT_PATH)"; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/eis_front.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/snapshot.py

# Convert -55 and -52 dBm at the typical corner
demo: rtl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical --out build/demo
	@python3 tb/records.py build/demo typical --table demo --command "make demo"

# Run what CI runs
check: rtl
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: rtl cells layout
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run signoff/eis_front.toml || status=1; \
	exit $$status

tests: tools
	python3 tests/run_tests.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Block benches at every corner, for the datasheet and the model
blocks: rtl layout
	@mkdir -p build/blocks
	@status=0; for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  echo "block bench $$bench at $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner > build/blocks/$$bench.$$corner.log 2>&1 || \
	    { echo "  $$bench at $$corner failed, see build/blocks/$$bench.$$corner.log"; status=1; }; \
	done; done; exit $$status

# Shortest bench of each block, and a conversion, at the crossings of the ranges
CROSSINGS := ss_typical_passives,ff_low_supply,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES := bias_check mixer_gain ifamp_gain lpf_ac dac_steps comp_decide az_loop conversion
CROSSING_RUN := $(SIGNOFF) sim tb/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS)

crossings: rtl layout
	@mkdir -p doc/results
	-$(CROSSING_RUN) -j $(RECORD_JOBS) --out build/crossings > build/crossings.log 2>&1
	python3 tb/records.py build/crossings $(CROSSINGS) --command "make crossings" \
	  --config tb/crossings.toml > doc/results/crossings.rst

# Fine offset bench over two draws of 30 fixed seeds at the outer corners, outside CI
# A draw is signoff's default seeds or those of --seed N. A draw whose row fails still goes
# into the tables, which list every sample. The bench is the CI offset bench's chain with a
# slower sweep through zero (tb/recorded.toml), read to 0.1 mV.
MISMATCH_CORNERS := slow_cold fast_hot
MISMATCH_DRAWS := default 7
MISMATCH_RUNS := $(foreach corner,$(MISMATCH_CORNERS),$(foreach draw,$(MISMATCH_DRAWS),$(corner):$(draw)))

mismatch: rtl layout
	@test -x /usr/bin/time || { echo "missing tool: /usr/bin/time"; exit 1; }
	@rm -rf build/mismatch
	@mkdir -p build/mismatch
	@for run in $(MISMATCH_RUNS); do \
	  corner=$${run%%:*}; draw=$${run#*:}; \
	  if [ "$$draw" = default ]; then seed=""; else seed="--seed $$draw"; fi; \
	  echo "offset mismatch at $$corner, draw $$draw"; \
	  /usr/bin/time -f "%U %S" -o build/mismatch/$${corner}_$$draw.cpu \
	    $(SIGNOFF) sim $(RECORDED) offset_fine --corner $$corner --samples 30 $$seed -j $(RECORD_JOBS) \
	    --out build/mismatch/$${corner}_$$draw > build/mismatch/$${corner}_$$draw.log 2>&1 || \
	    echo "  the offset row failed at $$corner, draw $$draw, see build/mismatch/$${corner}_$$draw.log"; \
	done
	python3 tb/mismatch_table.py $(foreach run,$(MISMATCH_RUNS),$(run)=build/mismatch/$(subst :,_,$(run))) \
	  --output doc/results/mismatch.rst --csv doc/results/mismatch.csv --command "make mismatch"

# Code against the reference phase at typical, outside CI
RECORDED := tb/recorded.toml

phase: rtl layout
	@mkdir -p doc/results
	-$(SIGNOFF) sim $(RECORDED) phase_a phase_b phase_c --corner typical -j $(RECORD_JOBS) \
	  --out build/phase > build/phase.log 2>&1
	python3 tb/records.py build/phase typical --table phase --command "make phase" \
	  > doc/results/phase.rst

# Quadrature sweep at -49 dBm at three corners, with the power mode's code, outside CI
QUADRATURE_CORNERS := typical,slow_cold,fast_hot

quadrature: rtl layout $(PLOT_PYTHON)
	@mkdir -p doc/results
	git describe --always --dirty > build/quadrature.commit
	-$(SIGNOFF) sim $(RECORDED) quad_a quad_b quad_c quad_power --corner $(QUADRATURE_CORNERS) -j $(RECORD_JOBS) \
	  --out build/quadrature > build/quadrature.log 2>&1
	python3 tb/records.py build/quadrature $(QUADRATURE_CORNERS) --table quadrature \
	  --command "make quadrature RECORD_JOBS=$(RECORD_JOBS)" --commit $$(cat build/quadrature.commit) \
	  > doc/results/quadrature.rst
	$(PLOT_PYTHON) tb/plots.py --results doc/results --into doc --only quadrature_phase.png

# Noise estimate from .noise at every corner, outside CI
# The quad's gates are driven inside the cell, which only the schematic names.
noise:
	@mkdir -p doc/results
	-$(SIGNOFF) sim $(RECORDED) noise mixer_gain ifamp_gain dac_steps --corner $(subst $(space),$(comma),$(CORNERS)) \
	  --schematic -j $(RECORD_JOBS) --out build/noise > build/noise.log 2>&1
	python3 tb/records.py build/noise $(subst $(space),$(comma),$(CORNERS)) --table noise \
	  --command "make noise" > doc/results/noise.rst


# Codes against input power at every corner, outside CI
# A slot that gives no code still goes into the table.
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))

transfer: rtl layout
	@mkdir -p doc/results
	git describe --always --dirty > build/transfer.commit
	-$(SIGNOFF) sim $(CONFIG) transfer faint --corner $(CORNER_LIST) -j $(RECORD_JOBS) \
	  --out build/transfer > build/transfer.log 2>&1
	python3 tb/records.py build/transfer $(CORNER_LIST) --table transfer --command "make transfer" \
	  --commit $$(cat build/transfer.commit) --config signoff/eisprobe.limits.toml \
	  --csv doc/results/transfer.csv > doc/results/transfer.rst

# Model bench at the extreme corners, outside CI
# Its block decks run one at a time, so the bench holds one ngspice run a corner.
MODEL_CORNERS := slow_cold,fast_hot

model: rtl layout
	@mkdir -p doc/results
	git describe --always --dirty > build/model.commit
	-MODEL_BLOCK_JOBS=1 $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(RECORD_JOBS) \
	  --out build/model > build/model.log 2>&1
	python3 tb/records.py build/model $(MODEL_CORNERS) --table model --command "make model" \
	  --commit $$(cat build/model.commit) > doc/results/model.rst

# Switched rail with the routed cells at every corner, recorded from the droop row's bench
rail: rtl cells
	@mkdir -p doc/results
	git describe --always --dirty > build/rail.commit
	-$(SIGNOFF) sim $(CONFIG) rail --corner $(CORNER_LIST) -j $(RECORD_JOBS) \
	  --out build/rail > build/rail.log 2>&1
	python3 tb/records.py build/rail $(CORNER_LIST) --table rail --command "make rail" \
	  --commit $$(cat build/rail.commit) --config signoff/eisprobe.limits.toml > doc/results/rail.rst

# Datasheet plots from the committed tables only
# matplotlib comes into a virtual environment of its own, because the machine's Python
# has none.
$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib==3.11.2

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) tb/plots.py --results doc/results --into doc/plots

clean:
	rm -rf build
