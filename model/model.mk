# ----------------------------------------------------------------------------
# model.mk : real-number model targets
# ----------------------------------------------------------------------------

MODEL_SOURCES = model/model_bench.sv model/modulator_model.sv model/logic_bench.sv \
                rtl/modulator_logic.sv rtl/loop_logic.sv rtl/control_logic.sv
MODEL_CORNERS = tt,ss_cold,ff_hot

.PHONY: model-params model-records model-steps datasheet-plots loop-search

# ------------------------------------------------------------ parameters ---

# the model bench at each corner and crossing (make model-crossings); the
# parameters of both are kept in doc/records
model-params: model-crossings
	rm -rf build/curves/params
	signoff sim signoff/modulator.toml model --corner $(MODEL_CORNERS) -j 3 \
	    --out build/curves/params | tee build/curves-params.log
	$(PYTHON) doc/curves.py params build/curves/params build/crossings/model

# ---------------------------------------------------------- long records ---

# SNDR against level (605 kHz tone) and against tone frequency (-6 dBFS) at
# each corner and crossing, and the DC transfer at each corner, from the
# recorded parameters: about 260 model runs, 15 minutes on six cores
model-records: $(MODEL_SOURCES) doc/records/model_params.csv
	$(PYTHON) doc/curves.py records

# return from +/-0.45 V and +/-0.72 V steps at eight clock phases and two
# start times at each corner, about 5 minutes on four cores
model-steps: $(MODEL_SOURCES) doc/records/model_params.csv
	rm -rf build/model/steps
	$(PYTHON) -m tools.model_run steps --out doc/records/model_steps.csv --processes 4

# the loop point searched on the real-number model at the three corners,
# 45 records a candidate: about 3 minutes a candidate on eight cores
loop-search: $(MODEL_SOURCES) doc/records/model_params.csv
	rm -rf build/loop_search
	$(PYTHON) sizing/loop_search.py --out doc/records/loop_search.csv --rounds 3

# the wake plot needs a wake run folder, e.g. WAKE=build/curves/wake/...
datasheet-plots:
	$(PYTHON) doc/curves.py plots $(if $(WAKE),--wake $(WAKE))
