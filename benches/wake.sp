wake: whole modulator from PD release
* ----------------------------------------------------------------------------
* wake.sp : PD release to settled biases and the fs/8 cycle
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
save v(clk) v(dout) v(xdut.run) v(xdut.ibop1) v(xdut.ibop2) v(xdut.vcmref)
tran 50p 0.7u 0 60p
wrdata wake.txt v(clk) v(dout) v(xdut.run)
wrdata bias.txt v(xdut.ibop1) v(xdut.ibop2) v(xdut.vcmref)
.endc
.end
