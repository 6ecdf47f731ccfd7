pd: whole modulator with PD asserted and the clock stopped
* ----------------------------------------------------------------------------
* pd.sp : power-down supply current
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp

* lock detector in d_cosim, with a flop's clock to Q as its output delay
.model control_logic_cosim d_cosim simulation="$ROOT/build/logic/control_logic.so" delay=300p

* ---------------------------------------------------------------- supplies ---

vdd       vdd       0 {vdd}
vrefp_src vrefp_bus 0 {vrefp}
vrefn_src vrefn_bus 0 {vrefn}
rrefp     vrefp_bus vrefp 10
rrefn     vrefn_bus vrefn 10
vinp      inp_src   0 {vcm}
vinn      inn_src   0 {vcm}
rinp      inp_src   inp 25
rinn      inn_src   inn 25

* clock stopped low, PD held high
vclk      clk_src   0 0
rclk      clk_src   clk 50
vpd       pd        0 {vdd}

xdut vdd 0 inp inn vrefp vrefn clk pd dout ready modulator
cdout     dout  0 20f
xdoutload dout_load dout vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-3

* The lock detector is an XSPICE A-device, and ngspice drops trtol to 1 in
* any deck that holds one, which cost 57 % more CPU time in a tt wake run.
* xtrtol keeps the default of 7, as before the co-simulation.

.control
set num_threads=1
set xtrtol=7
save i(vdd) i(vrefp_src) i(vrefn_src)
tran 1n 400n
meas tran ivdd   avg i(vdd)       from=300n to=400n
meas tran ivrefp avg i(vrefp_src) from=300n to=400n
meas tran ivrefn avg i(vrefn_src) from=300n to=400n
let vdd_ua   = abs(ivdd) * 1e6
let vrefp_ua = abs(ivrefp) * 1e6
let vrefn_ua = abs(ivrefn) * 1e6
let current_ua = vdd_ua + vrefp_ua + vrefn_ua
echo "vdd_ua = $&vdd_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "current_ua = $&current_ua"
rusage time
.endc
.end
