# ----------------------------------------------------------------------------
# flow.mk : modulator_logic through the stock OpenROAD flow (ORFS)
# ----------------------------------------------------------------------------

# SIGNOFF_DIR is dropped, so that a hand run never writes into a sign-off
# run's folder.

.PHONY: flow

flow:
	env -u SIGNOFF_DIR $(PYTHON) -m tools.flow_bench
