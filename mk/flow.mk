# cal_fsm stock ORFS flow

PYTHON ?= python3

.PHONY: flow

# Run the flow and print its figures
flow:
	$(PYTHON) flow/run_flow.py
