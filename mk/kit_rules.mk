# Kit rules measured by the project's own scripts

PYTHON ?= python3
KIT_RULE_CELLS := build/gds/vco_core.gds build/gds/ppf.gds

.PHONY: kit-rules

# Measure LU.b and wide-metal spacing on the drawn cells
# The poly-phase filter holds no transistors, so it may have no N+ area.
kit-rules: $(KIT_RULE_CELLS)
	$(PYTHON) scripts/check_lub.py build/gds/vco_core.gds
	$(PYTHON) scripts/check_lub.py --passive build/gds/ppf.gds
	$(PYTHON) scripts/check_wide_space.py $(KIT_RULE_CELLS)
