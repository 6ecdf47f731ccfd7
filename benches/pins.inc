* ----------------------------------------------------------------------------
* pins.inc : pin drive and loads around the whole modulator
* ----------------------------------------------------------------------------

.param tclk=3.125n
.param trelease=10n

* ---------------------------------------------------------------- supplies ---

vdd       vdd       0 {vdd}
vrefp_src vrefp_bus 0 {vrefp}
vrefn_src vrefn_bus 0 {vrefn}
rrefp     vrefp_bus vrefp 10
rrefn     vrefn_bus vrefn 10

* ------------------------------------------------------------------ inputs ---

* steady at vin, or at vstep from tstep for thold where a deck sets them
.param vstep=0 tstep=1 thold=1
vinp      inp_src 0 pwl(0 {vcm + vin/2} {tstep} {vcm + vin/2} {tstep + 50p} {vcm + vstep/2}
+                     {tstep + thold} {vcm + vstep/2} {tstep + thold + 50p} {vcm + vin/2})
vinn      inn_src 0 pwl(0 {vcm - vin/2} {tstep} {vcm - vin/2} {tstep + 50p} {vcm - vstep/2}
+                     {tstep + thold} {vcm - vstep/2} {tstep + thold + 50p} {vcm - vin/2})
rinp      inp_src inp 25
rinn      inn_src inn 25

* 50 ohm source, 50 ps edges, first rise at 1 ns
vclk      clk_src 0 pulse(0 {vdd} 1n 50p 50p {tclk/2 - 50p} {tclk})
rclk      clk_src clk 50

* PD released after the operating point
vpd       pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)

* ------------------------------------------------------------------- macro ---

xdut vdd 0 inp inn vrefp vrefn clk pd dout ready modulator

* ------------------------------------------------------------------- loads ---

cdout     dout  0 20f
xdoutload dout_load dout vdd 0 sg13g2_inv_1
cready    ready 0 20f
