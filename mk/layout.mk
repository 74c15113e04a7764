# Layout build rules

PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

DRAWN := vco_core ppf
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: layout extracted

layout: $(LAYOUTS)

# Draw each cell from its device table
build/gds/%.gds: layout/%.py layout/kit.py cells/%.devices
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py cells/$*.devices $@

# Extract the core and merge its fingers
# Magic writes every finger as a device of its own, and the kit's MOS model
# then counts each finger's edge capacitance apart, about 5% more gate
# capacitance than the same device with ng. The merged netlist is what the
# configurations simulate.
extracted: build/extracted/vco_core_merged.spice

build/extracted/vco_core_merged.spice: build/gds/vco_core.gds build/vco_core.spice tools/merge_fingers.py
	@mkdir -p build/extracted
	@printf '%s\n' '# Written by make: vco_core without its extracted key, for Magic'"'"'s own netlist' \
	  'include = "signoff/vco_core.limits.toml"' '[library]' 'cells = ["vco_core"]' \
	  'layout = "build/gds/{cell}.gds"' 'schematic = "build/{cell}.spice"' > build/extract_vco_core.toml
	signoff extract build/extract_vco_core.toml vco_core
	$(PYTHON) tools/merge_fingers.py build/extracted/vco_core.spice $@

# Wiring resistance of the core from a resistance extraction
# signoff writes build/extracted/ below the folder it runs in, so the rc
# extraction runs in build/rc and never replaces the capacitance extraction
# that the configurations simulate.
RC_DIR := build/rc
RC_NETLIST := $(RC_DIR)/build/extracted/vco_core.spice

.PHONY: wire-resistance

wire-resistance: build/gds/vco_core.gds build/vco_core.spice scripts/wire_resistance.py
	@mkdir -p $(RC_DIR)
	@rm -f $(RC_NETLIST)
	@printf '%s\n' '# Written by make: vco_core with a resistance extraction, run from $(RC_DIR)' \
	  'include = "../../signoff/vco_core.limits.toml"' '[library]' 'cells = ["vco_core"]' \
	  'layout = "../gds/{cell}.gds"' 'schematic = "../{cell}.spice"' 'parasitics = "rc"' > $(RC_DIR)/vco_core_rc.toml
	cd $(RC_DIR) && signoff extract vco_core_rc.toml vco_core
	$(PYTHON) scripts/wire_resistance.py $(RC_NETLIST) --pending signoff/pending
