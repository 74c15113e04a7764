# Layout build rules

PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAWN := vco_core ppf
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout

layout: $(LAYOUTS)

# Draw each cell from its device table
build/gds/%.gds: layout/%.py layout/kit.py cells/%.devices
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py cells/$*.devices $@
