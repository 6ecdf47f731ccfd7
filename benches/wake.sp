wake: whole modulator from PD release
* ----------------------------------------------------------------------------
* wake.sp : PD release to settled biases and the fs/8 cycle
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
* IBOP1 and IBOP2 are current outputs, so the bias is read as the drain
* current of each output mirror device (XOUT1, XOUT2 in the bias block).
save v(clk) v(dout) v(xdut.run) v(ready) v(xdut.rearm) v(xdut.vcmref)
+ @n.xdut.xbias.xout1.nsg13_lv_pmos[ids] @n.xdut.xbias.xout2.nsg13_lv_pmos[ids]
* The post script needs a record of twice the wake-up from PD release.
tran 50p 0.7u
wrdata wake.txt v(clk) v(dout) v(xdut.run)
wrdata bias.txt @n.xdut.xbias.xout1.nsg13_lv_pmos[ids] @n.xdut.xbias.xout2.nsg13_lv_pmos[ids]
+ v(xdut.vcmref)
wrdata ready.txt v(clk) v(xdut.run) v(ready) v(xdut.rearm)
rusage time
.endc
.end
