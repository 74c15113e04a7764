# cal_fsm build rules

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
IVERILOG ?= iverilog
YOSYS ?= yosys

LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE := $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_RTL := rtl/cal_fsm.sv
LOGIC_COSIM := rtl/cal_fsm_cosim.sv

.PHONY: rtl logic logic-test

rtl: build/cal_fsm.vvp

logic: build/cal_fsm_cells.spice

# Compile the d_cosim image
build/cal_fsm.vvp: $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s cal_fsm_cosim -o $@ $(LOGIC_RTL) $(LOGIC_COSIM)

# Run the directed testbench
logic-test: $(LOGIC_RTL) rtl/tb/cal_fsm_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o build/cal_fsm_tb.vvp $(LOGIC_RTL) rtl/tb/cal_fsm_tb.sv
	vvp -n build/cal_fsm_tb.vvp | tee build/cal_fsm_tb.log
	@grep -q '^failures = 0$$' build/cal_fsm_tb.log

# Map to kit cells and write the subcircuit
build/logic_typ.lib: $(LOGIC_LIB)
	@mkdir -p build
	cp $< $@

build/cal_fsm_cells.json: $(LOGIC_RTL) tools/logic_synth.ys build/logic_typ.lib
	$(YOSYS) -q -l build/cal_fsm_cells.yosys.log tools/logic_synth.ys

build/cal_fsm_cells.spice: build/cal_fsm_cells.json tools/logic_spice.py $(LOGIC_SPICE)
	$(PYTHON) tools/logic_spice.py $< $(LOGIC_SPICE) $@

# Run the cal_fsm bench and reset test on the model
.PHONY: logic-bench

logic-bench:
	@mkdir -p build/logic_bench
	SIGNOFF_DIR=build/logic_bench $(PYTHON) benches/logic.py | tee build/logic_bench/logic.log
	@grep -q '^failures = 0$$' build/logic_bench/logic.log
	@grep -q '^reset_unknowns = 0$$' build/logic_bench/logic.log
