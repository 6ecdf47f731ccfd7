# ----------------------------------------------------------------------------
# logic.mk : logic synthesis, co-simulation library and testbenches
# ----------------------------------------------------------------------------
#
# Included by the top Makefile and run from the project root. Parameter
# overrides go in LOGIC_PARAMS as plain integers, e.g.
#   make logic LOGIC_PARAMS="TAP_FIRST=0 PRESET=6"

LOGIC_OUT      ?= build/logic
LOGIC_PARAMS   ?=
LOGIC_STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY   = $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_MODELS    = $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $(LOGIC_STDCELL)/verilog/sg13g2_udp.v
LOGIC_NETLISTS  = $(LOGIC_OUT)/loop_logic.v $(LOGIC_OUT)/loop_logic.sp
LOGIC_SOURCES   = rtl/loop_logic.sv synth/loop_logic.tcl synth/dfrbpq_map.v synth/check_netlist.py \
                  $(LOGIC_OUT)/params
LOGIC_TOP_RTL   = rtl/modulator_logic.sv rtl/loop_logic.sv rtl/control_logic.sv
LOGIC_TOP       = $(LOGIC_OUT)/modulator_logic.v
LOGIC_COSIM     = $(LOGIC_OUT)/control_logic.so
CONTROL_GATES   = $(LOGIC_OUT)/control_logic.v
CONTROL_SPICE   = $(LOGIC_OUT)/control_logic.sp
CONTROL_CELLS   = $(LOGIC_OUT)/control_cells.v
CONTROL_LOADS   = $(LOGIC_OUT)/control_loads.sp
CELL_TOOLS      = synth/liberty.py synth/netlist.py
LOGIC_TB_PARAMS = $(foreach p,$(LOGIC_PARAMS),-Ptb_loop_logic.$(p))

.PHONY: logic logic-test logic-always

logic: $(LOGIC_NETLISTS) $(LOGIC_TOP) $(CONTROL_GATES) $(CONTROL_LOADS) $(LOGIC_COSIM)

# ------------------------------------------------------------- synthesis ---

# Rewritten only when the overrides change, so that they rebuild the netlists.
$(LOGIC_OUT)/params: logic-always
	@mkdir -p $(LOGIC_OUT)
	@printf '%s\n' "$(LOGIC_PARAMS)" | cmp -s - $@ || printf '%s\n' "$(LOGIC_PARAMS)" > $@

# A failed check removes both netlists, so that a rerun cannot pass on a
# stale file.
$(LOGIC_NETLISTS) &: $(LOGIC_SOURCES)
	@test -d "$(LOGIC_STDCELL)" || { echo "PDK_ROOT does not hold sg13g2_stdcell"; exit 1; }
	rm -f $(LOGIC_NETLISTS)
	LOGIC_OUT=$(LOGIC_OUT) LOGIC_TOP=loop_logic LOGIC_RTL=rtl/loop_logic.sv \
	    LOGIC_PARAMS="$(LOGIC_PARAMS)" TMPDIR=/tmp \
	    yosys -q -c synth/loop_logic.tcl -l $(LOGIC_OUT)/synth.log > /dev/null \
	    || { tail -20 $(LOGIC_OUT)/synth.log; rm -f $(LOGIC_NETLISTS); exit 1; }
	python3 synth/check_netlist.py \
	    --kit-spice $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice \
	    --kit-verilog $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v \
	    $(LOGIC_NETLISTS) || { rm -f $(LOGIC_NETLISTS); exit 1; }

# The joined top is built with the default parameters, for the gate-level
# reset test only.
$(LOGIC_TOP): $(LOGIC_TOP_RTL) synth/loop_logic.tcl synth/dfrbpq_map.v
	@test -d "$(LOGIC_STDCELL)" || { echo "PDK_ROOT does not hold sg13g2_stdcell"; exit 1; }
	@mkdir -p $(LOGIC_OUT)
	rm -f $@
	LOGIC_OUT=$(LOGIC_OUT) LOGIC_TOP=modulator_logic LOGIC_RTL="$(LOGIC_TOP_RTL)" \
	    LOGIC_PARAMS= TMPDIR=/tmp \
	    yosys -q -c synth/loop_logic.tcl -l $(LOGIC_OUT)/modulator_logic.log > /dev/null \
	    || { tail -20 $(LOGIC_OUT)/modulator_logic.log; rm -f $@; exit 1; }

$(CONTROL_GATES) $(CONTROL_SPICE) &: rtl/control_logic.sv synth/loop_logic.tcl synth/dfrbpq_map.v
	@test -d "$(LOGIC_STDCELL)" || { echo "PDK_ROOT does not hold sg13g2_stdcell"; exit 1; }
	@mkdir -p $(LOGIC_OUT)
	rm -f $(CONTROL_GATES) $(CONTROL_SPICE)
	LOGIC_OUT=$(LOGIC_OUT) LOGIC_TOP=control_logic LOGIC_RTL=rtl/control_logic.sv \
	    LOGIC_PARAMS= TMPDIR=/tmp \
	    yosys -q -c synth/loop_logic.tcl -l $(LOGIC_OUT)/control_logic.log > /dev/null \
	    || { tail -20 $(LOGIC_OUT)/control_logic.log; rm -f $(CONTROL_GATES) $(CONTROL_SPICE); exit 1; }

# ------------------------------------------------- cell models and loads ---

# Verilator refuses the UDPs of the kit's cell models, so the control logic
# runs in d_cosim on plain models written from the Liberty functions.
$(CONTROL_CELLS): $(CONTROL_GATES) synth/cell_models.py $(CELL_TOOLS)
	python3 synth/cell_models.py --liberty $(LOGIC_LIBERTY) --netlist $(CONTROL_GATES) --out $@

$(CONTROL_LOADS): $(CONTROL_GATES) synth/pin_loads.py $(CELL_TOOLS)
	python3 synth/pin_loads.py --liberty $(LOGIC_LIBERTY) --netlist $(CONTROL_GATES) --out $@

# ----------------------------------------------------- co-simulation ---

# vlnggen names its library after the first .v source and exits 0 when
# Verilator fails, so it builds from copies in a folder of its own and the
# library is checked afterwards.
$(LOGIC_COSIM): synth/control_cosim.v $(CONTROL_GATES) $(CONTROL_CELLS)
	rm -rf $(LOGIC_OUT)/cosim $@
	@mkdir -p $(LOGIC_OUT)/cosim
	cp synth/control_cosim.v $(LOGIC_OUT)/cosim/control_logic.v
	cp $(CONTROL_GATES) $(LOGIC_OUT)/cosim/control_gates.v
	cp $(CONTROL_CELLS) $(LOGIC_OUT)/cosim/control_cells.v
	cd $(LOGIC_OUT)/cosim && ngspice vlnggen control_logic.v control_gates.v control_cells.v \
	    > vlnggen.log 2>&1 \
	    || { tail -20 vlnggen.log; exit 1; }
	@test -f $(LOGIC_OUT)/cosim/control_logic.so \
	    || { tail -20 $(LOGIC_OUT)/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(LOGIC_OUT)/cosim/control_logic.so $@

# ------------------------------------------------------------- testbench ---

# The RTL runs with the default parameters and with the other tap choice;
# the synthesised netlists run on the kit's cell models, and the control
# logic's also on the models that d_cosim runs.
logic-test: $(LOGIC_OUT)/loop_logic.v $(LOGIC_TOP) $(CONTROL_GATES) $(CONTROL_CELLS)
	iverilog -g2012 -o $(LOGIC_OUT)/tb_rtl.vvp rtl/tb_loop_logic.sv rtl/loop_logic.sv
	vvp -n $(LOGIC_OUT)/tb_rtl.vvp
	iverilog -g2012 -Ptb_loop_logic.TAP_FIRST=0 -Ptb_loop_logic.PRESET=6 \
	    -o $(LOGIC_OUT)/tb_rtl_tap0.vvp rtl/tb_loop_logic.sv rtl/loop_logic.sv
	vvp -n $(LOGIC_OUT)/tb_rtl_tap0.vvp
	iverilog -g2012 -DGATE $(LOGIC_TB_PARAMS) -o $(LOGIC_OUT)/tb_gate.vvp \
	    rtl/tb_loop_logic.sv $(LOGIC_OUT)/loop_logic.v $(LOGIC_MODELS) \
	    2> $(LOGIC_OUT)/tb_gate.log || { cat $(LOGIC_OUT)/tb_gate.log; exit 1; }
	vvp -n $(LOGIC_OUT)/tb_gate.vvp
	iverilog -g2012 -o $(LOGIC_OUT)/tb_control.vvp rtl/tb_control_logic.sv rtl/control_logic.sv
	vvp -n $(LOGIC_OUT)/tb_control.vvp
	iverilog -g2012 -DGATE -o $(LOGIC_OUT)/tb_control_gate.vvp \
	    rtl/tb_control_logic.sv $(CONTROL_GATES) $(LOGIC_MODELS) \
	    2> $(LOGIC_OUT)/tb_control_gate.log || { cat $(LOGIC_OUT)/tb_control_gate.log; exit 1; }
	vvp -n $(LOGIC_OUT)/tb_control_gate.vvp
	iverilog -g2012 -DGATE -o $(LOGIC_OUT)/tb_control_cells.vvp \
	    rtl/tb_control_logic.sv $(CONTROL_GATES) $(CONTROL_CELLS)
	vvp -n $(LOGIC_OUT)/tb_control_cells.vvp
	iverilog -g2012 -o $(LOGIC_OUT)/tb_reset_rtl.vvp rtl/tb_reset.sv $(LOGIC_TOP_RTL)
	vvp -n $(LOGIC_OUT)/tb_reset_rtl.vvp
	iverilog -g2012 -o $(LOGIC_OUT)/tb_reset_gate.vvp rtl/tb_reset.sv $(LOGIC_TOP) $(LOGIC_MODELS) \
	    2> $(LOGIC_OUT)/tb_reset_gate.log || { cat $(LOGIC_OUT)/tb_reset_gate.log; exit 1; }
	vvp -n $(LOGIC_OUT)/tb_reset_gate.vvp
