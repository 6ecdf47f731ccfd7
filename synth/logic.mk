# ----------------------------------------------------------------------------
# logic.mk : loop_logic synthesis and Icarus testbench
# ----------------------------------------------------------------------------
#
# Included by the top Makefile and run from the project root. Parameter
# overrides go in LOGIC_PARAMS as plain integers, e.g.
#   make logic LOGIC_PARAMS="TAP_FIRST=0 PRESET=6"

LOGIC_OUT      ?= build/logic
LOGIC_PARAMS   ?=
LOGIC_STDCELL   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_NETLISTS  = $(LOGIC_OUT)/loop_logic.v $(LOGIC_OUT)/loop_logic.sp
LOGIC_SOURCES   = rtl/loop_logic.sv synth/loop_logic.tcl synth/dfrbpq_map.v synth/check_netlist.py \
                  $(LOGIC_OUT)/params
LOGIC_TB_PARAMS = $(foreach p,$(LOGIC_PARAMS),-Ptb_loop_logic.$(p))

.PHONY: logic logic-test logic-always

logic: $(LOGIC_NETLISTS)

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
	LOGIC_OUT=$(LOGIC_OUT) LOGIC_PARAMS="$(LOGIC_PARAMS)" TMPDIR=/tmp \
	    yosys -q -c synth/loop_logic.tcl -l $(LOGIC_OUT)/synth.log > /dev/null \
	    || { tail -20 $(LOGIC_OUT)/synth.log; rm -f $(LOGIC_NETLISTS); exit 1; }
	python3 synth/check_netlist.py \
	    --kit-spice $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice \
	    --kit-verilog $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v \
	    $(LOGIC_NETLISTS) || { rm -f $(LOGIC_NETLISTS); exit 1; }

# ------------------------------------------------------------- testbench ---

# The RTL runs with the default parameters and with the other tap choice;
# the synthesised netlist runs on the kit's cell models.
logic-test: $(LOGIC_OUT)/loop_logic.v
	iverilog -g2012 -o $(LOGIC_OUT)/tb_rtl.vvp rtl/tb_loop_logic.sv rtl/loop_logic.sv
	vvp -n $(LOGIC_OUT)/tb_rtl.vvp
	iverilog -g2012 -Ptb_loop_logic.TAP_FIRST=0 -Ptb_loop_logic.PRESET=6 \
	    -o $(LOGIC_OUT)/tb_rtl_tap0.vvp rtl/tb_loop_logic.sv rtl/loop_logic.sv
	vvp -n $(LOGIC_OUT)/tb_rtl_tap0.vvp
	iverilog -g2012 -DGATE $(LOGIC_TB_PARAMS) -o $(LOGIC_OUT)/tb_gate.vvp \
	    rtl/tb_loop_logic.sv $(LOGIC_OUT)/loop_logic.v \
	    $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $(LOGIC_STDCELL)/verilog/sg13g2_udp.v \
	    2> $(LOGIC_OUT)/tb_gate.log || { cat $(LOGIC_OUT)/tb_gate.log; exit 1; }
	vvp -n $(LOGIC_OUT)/tb_gate.vvp
