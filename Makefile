# FARIQ build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem_home

LEAVES := vco_core bias ppf window_ref strongarm_n strongarm_p por
SCHEMATICS := $(LEAVES:%=cells/%.sch)
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists schematics test sim-top signoff clean
.PRECIOUS: cells/%.sch cells/%.sym

all: netlists rtl logic

include mk/logic.mk
include mk/layout.mk

# Write schematics from device tables
schematics: $(SCHEMATICS)

cells/%.sch cells/%.sym: cells/%.devices tools/schgen.py
	$(PYTHON) tools/schgen.py $<

# Netlist leaves with xschem
netlists: $(NETLISTS)

build/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -q -x -n -s -r --rcfile cells/xschemrc \
	  --tcl 'set top_is_subckt 1' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

# Top level with the mapped logic, for the power-down bench
logic: build/fariq_mapped.spice

build/fariq_mapped.spice: netlist/fariq.spice
	@mkdir -p build
	{ echo "* Written by make from netlist/fariq.spice: the top level with cal_fsm as kit cells"; \
	  sed -e 's/^\.subckt fariq /.subckt fariq_mapped /' -e 's/^\.ends fariq$$/.ends fariq_mapped/' \
	      -e 's/ cal_fsm_logic$$/ cal_fsm_cells/' $<; } > $@
	@grep -q ' cal_fsm_cells$$' $@ || { echo "no logic instance in $@"; exit 1; }

# Run the whole-circuit bench at tt
sim-top: all
	signoff sim signoff/fariq.toml top --corner tt

# Sign off every configuration, then the project's own tests
signoff: all
	signoff run signoff/fariq.toml

test: all
	signoff run signoff/fariq.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build
