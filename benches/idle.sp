idle: whole modulator from the PD preset at zero input
* ----------------------------------------------------------------------------
* idle.sp : zero-input run lengths, power and integrator swings
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp
.include $ROOT/benches/pins.inc

* lock detector in d_cosim, with a flop's clock to Q as its output delay
.model control_logic_cosim d_cosim simulation="$ROOT/build/logic/control_logic.so" delay=300p

* KLU with 0.1 mV and 0.1 pC floors saves about a fifth of the CPU with the
* same bits. The 50 ps step cap (the clock's edge time) stays, because 60 ps
* moved the bits at +0.45 V and 200 ps stopped at the clock edges.
.option reltol=1e-3 klu vntol=1e-4 chgtol=1e-13
.param vin=0

* The lock detector is an XSPICE A-device, and ngspice drops trtol to 1 in
* any deck that holds one, which cost 57 % more CPU time in a tt wake run.
* xtrtol keeps the default of 7, as before the co-simulation.

.control
set num_threads=1
set xtrtol=7
save v(clk) v(dout) v(xdut.run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(vdd) i(vrefp_src) i(vrefn_src)
* released by clock 92 at ss_cold, then 64 + 512 clocks and some margin
tran 50p 2.15u
wrdata idle.txt v(clk) v(dout) v(xdut.run)
wrdata swing.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata supply.txt i(vdd) i(vrefp_src) i(vrefn_src)
rusage time
.endc
.end
