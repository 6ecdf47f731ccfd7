idle: whole modulator from the PD preset at zero input
* ----------------------------------------------------------------------------
* idle.sp : zero-input run lengths, power and integrator swings
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp
.include $ROOT/benches/pins.inc

.option reltol=1e-3
* KLU, the looser node and charge floors and the 60 ps step cap save about
* a third of the CPU time and leave every DOUT bit of idle at tt as it was (see
* the failure note on whole-circuit CPU time). Keep the cap near the clock's
* 50 ps edge: 200 ps gave "timestep too small" at the edges, and 100 ps with
* these floors moved the first runs after the PD release.
.option klu vntol=1e-4 chgtol=1e-13
.param vin=0

.control
set num_threads=1
save v(clk) v(dout) v(xdut.run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ i(vdd) i(vrefp_src) i(vrefn_src)
tran 50p 2.2u 0 60p
wrdata idle.txt v(clk) v(dout) v(xdut.run)
wrdata swing.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata supply.txt i(vdd) i(vrefp_src) i(vrefn_src)
.endc
.end
