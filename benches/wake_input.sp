wake_input: whole modulator from PD release with a steady input
* ----------------------------------------------------------------------------
* wake_input.sp : READY and the runs after PD release with an input
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp
.include $ROOT/benches/pins.inc

.model control_logic_cosim d_cosim simulation="$ROOT/build/logic/control_logic.so" delay=300p

.option reltol=1e-3 klu vntol=1e-4 chgtol=1e-13
.param vin=0

.control
set num_threads=1
set xtrtol=7
save v(clk) v(dout) v(xdut.run) v(ready) v(xdut.rearm)
tran 50p 1.5u
wrdata wake_input.txt v(clk) v(dout) v(xdut.run) v(ready) v(xdut.rearm)
rusage time
.endc
.end
