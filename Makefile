# FARIQ build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem_home

LEAVES := vco_core bias ppf window_ref strongarm_n strongarm_p por
SCHEMATICS := $(LEAVES:%=cells/%.sch)
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists schematics test sim-top signoff clean crossings offsets kvco
.PRECIOUS: cells/%.sch cells/%.sym

all: netlists rtl logic layout extracted

include mk/logic.mk
include mk/layout.mk
include mk/kit_rules.mk
include mk/flow.mk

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

# Sign off every configuration side by side, then the project's own tests.
# The whole-macro configuration takes all 8 cores, and ppf and then
# vco_core run beside it on one more process: vco_core's five tuning runs
# end well before the whole macro's runs, so no core stands idle.
CORES_fariq := 8
CORES_drawn := 1

signoff: all
	@mkdir -p build/logs
	@echo "signoff run -j $(CORES_fariq) signoff/fariq.toml > build/logs/fariq.log"
	@echo "signoff run -j $(CORES_drawn) signoff/ppf.toml > build/logs/ppf.log, then signoff/vco_core.toml > build/logs/vco_core.log"
	@signoff run -j $(CORES_fariq) signoff/fariq.toml > build/logs/fariq.log 2>&1 & fariq=$$!; \
	{ status=0; \
	  signoff run -j $(CORES_drawn) signoff/ppf.toml > build/logs/ppf.log 2>&1 || status=1; \
	  signoff run -j $(CORES_drawn) signoff/vco_core.toml > build/logs/vco_core.log 2>&1 || status=1; \
	  exit $$status; } & drawn=$$!; \
	status=0; wait $$fariq || status=1; wait $$drawn || status=1; \
	for config in ppf vco_core fariq; do echo "==== signoff/$$config.toml"; cat build/logs/$$config.log; done; \
	exit $$status

test: signoff kit-rules wire-resistance
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) tests/run_tests.py

# Sweeps outside CI, each writing its table in doc/
crossings: all
	$(PYTHON) tools/sweeps.py crossings

offsets: all
	$(PYTHON) tools/sweeps.py offsets -j 6

# three corners side by side, two ngspice processes each
kvco: all
	$(PYTHON) tools/sweeps.py kvco -j 3

clean:
	rm -rf build
