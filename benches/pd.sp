pd: whole modulator with PD asserted and the clock stopped low, then high
* ----------------------------------------------------------------------------
* pd.sp : power-down supply current
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp

* lock detector in d_cosim, with a flop's clock to Q as its output delay
.model control_logic_cosim d_cosim simulation="$ROOT/build/logic/control_logic.so" delay=300p

* ---------------------------------------------------------------- supplies ---

.param vin=0

vdd       vdd       0 {vdd}
vrefp_src vrefp_bus 0 {vrefp}
vrefn_src vrefn_bus 0 {vrefn}
rrefp     vrefp_bus vrefp 10
rrefn     vrefn_bus vrefn 10
vinp      inp_src   0 {vcm + vin/2}
vinn      inn_src   0 {vcm - vin/2}
rinp      inp_src   inp 25
rinn      inn_src   inn 25

* Low at the operating point, one rising edge at 400 ns, then held high.
* tools/benches.py averages the 100 ns before the edge and 250 to 300 ns
* after it.
vclk      clk_src   0 pwl(0 0 400n 0 400.05n {vdd})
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
save v(clk) i(vdd) i(vrefp_src) i(vrefn_src)

* one operating point and edge for each differential input
foreach input -0.3 0 0.3
  alterparam vin = $input
  reset
  tran 1n 710n
  wrdata pd_{$input}.txt v(clk) i(vdd) i(vrefp_src) i(vrefn_src)
end

rusage time
.endc
.end
