PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEM_HOME := $(CURDIR)/build/xschem/home

CELLS := $(basename $(notdir $(wildcard xschem/cestrel_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SYMBOLS := $(wildcard xschem/devices/*.sym)

.PHONY: all netlists test signoff clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc scripts/wirecap.py
	@mkdir -p build/xschem/raw $(XSCHEM_HOME)/.xschem $(@D)
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem/raw $< > build/xschem/$*.log 2>&1
	@test -s build/xschem/raw/$*.spice || { cat build/xschem/$*.log; exit 1; }
	$(PYTHON) scripts/wirecap.py build/xschem/raw/$*.spice $@

# TESTS
test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	signoff run signoff/cestrel.toml

clean:
	rm -rf build
