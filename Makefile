# ----------------------------------------------------------------------------
# Makefile : build, tests and sign-off of the modulator macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
comma   := ,
TABLES   = build/tables
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test model-gates crossings model-crossings recovery signoff clean

all: tables logic layout

include synth/logic.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

# ---------------------------------------------------------------- tables ---

tables: $(TABLES)/gmid_nmos_tt.csv $(TABLES)/delay.csv

$(TABLES)/gmid_nmos_tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out $(TABLES)

$(TABLES)/delay.csv: sizing/delay.py circuits/dac_driver.sp circuits/comparator.sp
	$(PYTHON) sizing/delay.py --out $(TABLES)

# ------------------------------------------------------------ loop model ---

# about a minute on four cores; the table is committed
model-gates:
	$(PYTHON) sizing/loop_model.py --table doc/loop_gates.md --processes 4

# ------------------------------------------------------------- crossings ---

CROSSING_BENCHES = startup,stab1,stab2,comparator_decision,dac_driver_ron,dac1_lag,dac2_lag,idle
CROSSING_CORNERS = ss_cold_wcs,ff_hot_low,ff_cold_bcs,ss_hot_wcs
CROSSING_JOBS   ?= 6

# About an hour on six cores, outside CI; the table is committed. A missed
# row makes signoff sim exit non-zero, and the table records it all the same.
crossings: all
	@mkdir -p build/crossings
	-signoff sim crossings/crossings.toml $(subst $(comma), ,$(CROSSING_BENCHES)) \
	    --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings/signoff \
	    > build/crossings/sim.log 2>&1
	$(PYTHON) crossings/report.py build/crossings/sim.log --benches $(CROSSING_BENCHES) \
	    --corners $(CROSSING_CORNERS) --out doc/crossings.md

# The model bench (block benches, then SNDR) at the four crossings, about
# ten minutes on three cores, outside CI; the table is committed.
model-crossings: all
	@mkdir -p build/crossings
	-signoff sim crossings/crossings.toml model --corner $(CROSSING_CORNERS) -j 3 \
	    --out build/crossings/model > build/crossings/model.log 2>&1
	$(PYTHON) crossings/report.py build/crossings/model.log --benches model \
	    --corners $(CROSSING_CORNERS) --run '`make model-crossings`' --out doc/model_crossings.md

# -------------------------------------------------------------- recovery ---

# Wake-up with an input and the return from large inputs, at tt outside CI
# (about two hours on seven cores). A missed row makes signoff sim exit
# non-zero; the logs are kept all the same.
recovery: all
	@mkdir -p build/recovery
	-signoff sim recovery/recovery.toml wake_input --corner tt --at vin=-0.45,0,0.45 \
	    -j 3 --out build/recovery/wake > build/recovery/wake.log 2>&1
	-signoff sim recovery/recovery.toml recovery --corner tt --at vbig=-0.45,0.45,-0.72,0.72 \
	    -j 4 --out build/recovery/step > build/recovery/step.log 2>&1
	@grep -h '^\(wake_input\|recovery\) ' build/recovery/wake.log build/recovery/step.log

# ----------------------------------------------------------------- tests ---

test: logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

# -------------------------------------------------------------- sign-off ---

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
