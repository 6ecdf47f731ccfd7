recovery: whole modulator back to zero input after a large input
* ----------------------------------------------------------------------------
* recovery.sp : runs of 4 after a held large input
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/modulator.sp
.include $ROOT/benches/pins.inc

.model control_logic_cosim d_cosim simulation="$ROOT/build/logic/control_logic.so" delay=300p

.option reltol=1e-3 klu vntol=1e-4 chgtol=1e-13
.param vin=0

* The input steps to vbig for 400 clocks once READY is up, then back to 0.
* The record runs 5 us (1600 clocks) past the return, so that the one-shot
* check after a large input (1024 clocks) and its re-arm fall inside.
.param vbig=0.45
.param vstep={vbig} tstep=1.25u thold=1.25u

.control
set num_threads=1
set xtrtol=7
save v(clk) v(dout) v(xdut.run) v(ready) v(xdut.rearm)
tran 50p 7.5u
wrdata recovery.txt v(clk) v(dout) v(xdut.run) v(ready) v(xdut.rearm)
rusage time
.endc
.end
