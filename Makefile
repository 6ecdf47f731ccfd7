# ----------------------------------------------------------------------------
# Makefile : build, tests and sign-off of the modulator macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
TABLES   = build/tables
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test model-gates signoff clean

all: tables logic

include synth/logic.mk

# ---------------------------------------------------------------- tables ---

tables: $(TABLES)/gmid_nmos_tt.csv $(TABLES)/delay.csv

$(TABLES)/gmid_nmos_tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out $(TABLES)

$(TABLES)/delay.csv: sizing/delay.py circuits/dac_driver.sp circuits/comparator.sp
	$(PYTHON) sizing/delay.py --out $(TABLES)

# ------------------------------------------------------------ loop model ---

# about a minute on four cores; the table is committed
model-gates:
	$(PYTHON) sizing/loop_model.py --table doc/loop_gates.md

# ----------------------------------------------------------------- tests ---

test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

# -------------------------------------------------------------- sign-off ---

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
