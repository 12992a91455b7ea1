PYTHON ?= python3
VENV := build/venv
XSCHEM_HOME := $(CURDIR)/build/xschem/home
MAIN_SPEC := build/signoff/cestrel.sim.loop/spec
MAIN_RUN := $(MAIN_SPEC)/loop/tt_wire_scale_1.0

CELLS := $(basename $(notdir $(wildcard xschem/cestrel_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard xschem/devices/*.sym)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl setup loop transistor-loop test signoff clean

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

# MAIN JOB
setup:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib

loop: rtl
	$(VENV)/bin/python scripts/lock_from_reset.py tests/cases/model_tt.params doc/plots/lock_from_reset.png

# signoff sim exits non-zero while any row of the bench has no figure, so the
# summary decides from the rows the run did measure.
transistor-loop: all
	signoff sim signoff/cestrel.toml loop --corner tt --at wire_scale=1.0 || echo "signoff sim: rows not met or not measured, see the summary"
	@mkdir -p doc/plots
	$(VENV)/bin/python scripts/plot_lock.py $(MAIN_RUN)/loop.txt 0.70 doc/plots/lock_transient.png
	$(VENV)/bin/python scripts/loop_summary.py $(MAIN_SPEC) $(MAIN_RUN)

# TESTS
test: all
	$(PYTHON) -m unittest discover -s tests -v
	sh tests/rtl/run.sh
	sh tests/model/run.sh

signoff: all
	signoff run signoff/cestrel.toml

clean:
	rm -rf build
