# ----------------------------------------------------------------------------
# constraint.sdc : modulator_logic at 320 MHz on sg13g2_stdcell
# ----------------------------------------------------------------------------

# Port budgets count from the registers' mean clock arrival once the tree is
# built, and from the ideal clock before it.

source /opt/signoff/sdc.tcl

current_design modulator_logic

set clk_period 3.125

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late, at each corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Outside drivers and loads: the DAC driver inputs are about 30 fF each
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 [all_outputs]

set outside [at_mean_arrival clk]

# cmp: the comparator decides on the rising edge, within half a clock at
# 1 mV and ss_cold (0.8 ns measured), so it may arrive late in the cycle;
# 60% of the period leaves room for smaller overdrive.
set_input_delay {*}$outside -max [expr {0.60 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -min 0.10 [get_ports cmp]

# The DAC taps, DOUT, RUN and READY must settle within half a clock.
set_output_delay {*}$outside -max [expr {0.50 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# pd and bias_ok are asynchronous (the PD pin and the bias-ready flag): they
# reach only the asynchronous clears of the release synchroniser and of the
# control flops, through bias_ok & ~pd, so no clocked path starts at them.
set_input_delay {*}$outside 0.0 [get_ports {pd bias_ok}]
set_false_path -from [get_ports {pd bias_ok}]
