# ----------------------------------------------------------------------------
# model.mk : real-number model targets
# ----------------------------------------------------------------------------

MODEL_SOURCES = model/model_bench.sv model/modulator_model.sv model/logic_bench.sv \
                rtl/modulator_logic.sv rtl/loop_logic.sv rtl/control_logic.sv
MODEL_CORNERS = tt,ss_cold,ff_hot

.PHONY: model-params model-records model-steps datasheet-plots

# ------------------------------------------------------------ parameters ---

# the model bench at each corner; its parameters are kept in doc/records
model-params: all
	rm -rf build/curves/params
	signoff sim signoff/modulator.toml model --corner $(MODEL_CORNERS) -j 3 \
	    --out build/curves/params | tee build/curves-params.log
	$(PYTHON) doc/curves.py params build/curves/params

# ---------------------------------------------------------- long records ---

# SNDR against level and the DC transfer at each corner, about 5 minutes
model-records: $(MODEL_SOURCES) doc/records/model_params.csv
	$(PYTHON) doc/curves.py records

# return from +/-0.45 V and +/-0.72 V steps at eight clock phases and two
# start times at each corner, about 5 minutes on four cores
model-steps: $(MODEL_SOURCES) doc/records/model_params.csv
	rm -rf build/model/steps
	$(PYTHON) -m tools.model_run steps --out doc/records/model_steps.csv --processes 4

# the wake plot needs a wake run folder, e.g. WAKE=build/curves/wake/...
datasheet-plots:
	$(PYTHON) doc/curves.py plots $(if $(WAKE),--wake $(WAKE))
