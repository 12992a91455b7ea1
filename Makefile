PYTHON ?= python3
VENV := build/venv
XSCHEM_HOME := $(CURDIR)/build/xschem/home

CELLS := $(basename $(notdir $(wildcard xschem/cestrel_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard xschem/devices/*.sym)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl setup loop test signoff crossings margins step clockstop-phases clean

all: netlists rtl

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc scripts/wirecap.py
	@mkdir -p build/xschem/raw $(XSCHEM_HOME)/.xschem $(@D)
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem/raw $< > build/xschem/$*.log 2>&1
	@test -s build/xschem/raw/$*.spice || { cat build/xschem/$*.log; exit 1; }
	$(PYTHON) scripts/wirecap.py build/xschem/raw/$*.spice $@

# LOGIC
rtl: build/rtl/lint.ok build/rtl/synth.ok

build/rtl/lint.ok: $(RTL)
	@mkdir -p $(@D)
	verilator --lint-only -Wall --top-module cestrel_ctrl $(RTL)
	@touch $@

build/rtl/synth.ok: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top cestrel_ctrl; synth -top cestrel_ctrl; stat"
	@touch $@

# LOGIC FLOW
# The old folder goes first, so that a failed run leaves no result for the flow bench to read.
.PHONY: flow flow-plot
NUM_CORES ?= 1
FLOW_INPUTS := $(RTL) $(filter-out flow/report.tcl,$(wildcard flow/*))

flow: build/flow/flow.ok

build/flow/flow.ok: $(FLOW_INPUTS)
	rm -rf build/flow
	NUM_CORES=$(NUM_CORES) flow/flow.sh build/flow
	@touch $@

flow-plot: build/flow/flow.ok scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/flow/results/asap7/cestrel_ctrl/base/6_final.gds \
	  $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/routed_logic.png

# MAIN JOB
setup:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib

loop: rtl
	$(VENV)/bin/python scripts/lock_from_reset.py tests/cases/model_tt.params doc/plots/lock_from_reset.png

# CORNER CROSSINGS
# Each block bench once at the corners that the specification's ranges allow besides the three
# sign-off corners: slow and cold, fast and hot at low supply, and passives against transistors.
# signoff refuses res_scale and cap_scale for a deck that does not name them, so the deck
# benches take those two cases from scripts/deck_corner.py, which writes the header the same way.
CROSSING_DECKS ?= inbuf bias outbuf codebuf codebuf3g0 clkdet pd div8 dac clockstop
CROSSING_JOBS ?= 2
CROSSING_OUT := build/crossings
CROSSING_SIM = signoff sim signoff/cestrel.toml -j $(CROSSING_JOBS)
CROSSING_DECK = $(PYTHON) scripts/deck_corner.py

crossings: all
	@status=0; \
	$(CROSSING_SIM) $(CROSSING_DECKS) line --corner ss_hot --at temp=-40 --out $(CROSSING_OUT)/ss_cold || status=1; \
	$(CROSSING_SIM) $(CROSSING_DECKS) line --corner ff_cold --at temp=125 --at vdd=0.665 --out $(CROSSING_OUT)/ff_hot_low || status=1; \
	$(CROSSING_SIM) line --corner ss_hot --at res_scale=0.85 --at cap_scale=0.85 --out $(CROSSING_OUT)/ss_hot_passives_low || status=1; \
	$(CROSSING_DECK) --process ss --vdd 0.665 --temp 125 --param res_scale=0.85 --param cap_scale=0.85 \
	  --out $(CROSSING_OUT)/ss_hot_passives_low/decks $(CROSSING_DECKS) || status=1; \
	$(CROSSING_SIM) line --corner ff_cold --at res_scale=1.15 --at cap_scale=1.15 --out $(CROSSING_OUT)/ff_cold_passives_high || status=1; \
	$(CROSSING_DECK) --process ff --vdd 0.735 --temp -40 --param res_scale=1.15 --param cap_scale=1.15 \
	  --out $(CROSSING_OUT)/ff_cold_passives_high/decks $(CROSSING_DECKS) || status=1; \
	exit $$status

# WIRE LOAD MARGINS
# Every analog bench at wire_scale = 2 at the three sign-off corners, one folder a corner, for the margin
# table of scripts/datasheet.py. The loop is left out because CI already runs it at wire_scale = 2 at every
# corner (rows quarter_phase_error_wire2x and loop_run_cpu_wire2x), and a second copy would add about
# 50 CPU minutes. A bench in MARGIN_BENCHES that signoff/cestrel.toml does not hold yet is named and skipped.
# A deck that draws the wire loads of its own nets names wire_scale and runs unchanged. signoff refuses
# wire_scale for a deck that never names it, although the netlisted cells take it from the header, so the
# copy step below is kept only for the decks that still draw none. Each runs as a copy with a .param line
# that names it, from a copy of the configuration that points at the copies.
MARGIN_BENCHES ?= line model inbuf bias outbuf codebuf codebuf3g0 clkdet pd div8 dac clockstop mismatch jitter
MARGIN_CORNERS ?= tt ss_hot ff_cold
# Each bench runs one simulator at a time, so four benches take at most half of the 8 cores.
MARGIN_JOBS ?= 4
MARGIN_OUT := build/margins
MARGIN_CONFIG := $(MARGIN_OUT)/config/cestrel.toml
MARGIN_KNOWN = $(shell $(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("signoff/cestrel.toml", "rb"))["bench"]))')

$(MARGIN_CONFIG): signoff/cestrel.toml $(wildcard benches/*.sp)
	@mkdir -p $(@D)/decks
	cp signoff/cestrel.toml $@.new
	for deck in benches/*.sp; do \
	  grep -q wire_scale $$deck && continue; \
	  sed '1a .param cell_wire_scale={wire_scale}' $$deck > $(@D)/decks/$${deck#benches/}; \
	  sed -i "s|\"$$deck\"|\"$(@D)/decks/$${deck#benches/}\"|" $@.new; \
	done
	mv $@.new $@

margins: all $(MARGIN_CONFIG)
	@status=0; run="$(filter $(MARGIN_KNOWN),$(MARGIN_BENCHES))"; \
	for bench in $(filter-out $(MARGIN_KNOWN),$(MARGIN_BENCHES)); do echo "margins: no bench $$bench yet"; done; \
	for corner in $(MARGIN_CORNERS); do \
	  signoff sim $(MARGIN_CONFIG) -j $(MARGIN_JOBS) $$run --corner $$corner --at wire_scale=2.0 \
	    --out $(MARGIN_OUT)/$$corner || status=1; \
	done; \
	exit $$status

# STEP RESPONSE
# The loop bench at tt from eight codes below the lock point, held until LOCK has stayed high through four
# reversals, with the model from the same code. Its run folder holds step_response.txt, the codes of both
# runs by CKDIV cycle. The run is about three times as long as CI's, so the copied configuration gives the
# bench a longer time-out, and the CPU rows of the loop are expected to read over their limits here.
STEP_OUT := build/step
STEP_CONFIG := $(STEP_OUT)/config/cestrel.toml
STEP_ARGS := --start-offset 8 --reversals 4

$(STEP_CONFIG): signoff/cestrel.toml
	@mkdir -p $(@D)
	sed -e 's|"python3 benches/loop.py"|"python3 benches/loop.py $(STEP_ARGS)"|' \
	  -e '/^name = "loop"/,/^minutes/s|^minutes = [0-9]*|minutes = 300|' signoff/cestrel.toml > $@.new
	grep -q -- "$(STEP_ARGS)" $@.new
	mv $@.new $@

step: all $(STEP_CONFIG)
	signoff sim $(STEP_CONFIG) loop --corner tt --at wire_scale=1.0 --out $(STEP_OUT)/tt

# CLOCK STOP PHASES
# The clockstop deck with its stop moved over eight input cycles from the 24th, both levels in each run, at the
# three sign-off corners and the two crossings above, one folder a run under build/clockstop_phases. Each run is
# one ngspice process on one thread. The count at the stop decides which divider nodes are left floating, so
# this shows whether the bench's own stop is the worst one. Outside CI: the 40 runs take about 45 CPU minutes.
PHASE_JOBS ?= $(shell nproc)

clockstop-phases: netlists
	$(PYTHON) scripts/clockstop_phases.py --jobs $(PHASE_JOBS) --out build/clockstop_phases

# TESTS
test: all
	$(PYTHON) -m unittest discover -s tests -v
	sh tests/rtl/run.sh
	sh tests/model/run.sh

signoff: all
	signoff run signoff/cestrel.toml

clean:
	rm -rf build
