comparator: offset, hysteresis and decision delay of the comparator
* ----------------------------------------------------------------------------
* comparator.sp : comparator flip points and decision delay
* ----------------------------------------------------------------------------

* Both comparators are clocked at 320 MHz from the clock pin through the
* modulator's clock buffer, see 200 ohm sources as in the decision bench,
* and drive one inverter and 5 fF on each output. The first one sees a
* slow differential ramp from -2 mV to +2 mV and back, 15.6 uV a clock,
* turning in the middle of a precharge phase, so a flip point is read to
* within 7.8 uV. The second sees 1 mV that changes sign in the middle of
* every precharge phase.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tclk=3.125n
.param span=2m
.param small=1m
.param ta={1n + 7.5*tclk}
.param tb={ta + 256*tclk}
.param tc={tb + 8*tclk}
.param td={tc + 256*tclk}

* The control block cannot read these, so its ramp run stops at 1662 ns,
* four clocks after td (1649.4 ns).

VDD     vdd     0       {vdd}
VCLK    clk_src 0       pulse(0 {vdd} 1n 50p 50p {tclk/2 - 50p} {tclk})
RCLK    clk_src clk     50
Xclkbuf clkb    clk     vdd 0 sg13g2_buf_4
Cw_clk  clkb    0       20f

* ------------------------------------------------------------------- ramp ---
VRP     r_srcp  0       pwl(0 {vcm - span/2} {ta} {vcm - span/2} {tb} {vcm + span/2}
+                           {tc} {vcm + span/2} {td} {vcm - span/2})
VRN     r_srcn  0       pwl(0 {vcm + span/2} {ta} {vcm + span/2} {tb} {vcm - span/2}
+                           {tc} {vcm - span/2} {td} {vcm + span/2})
RRP     r_srcp  r_inp   200
RRN     r_srcn  r_inn   200
XR      r_inp r_inn clkb 0 r_outp r_outn vdd 0 comparator
XRLP    r_lp    r_outp  vdd 0 sg13g2_inv_1
XRLN    r_ln    r_outn  vdd 0 sg13g2_inv_1
CRP     r_outp  0       5f
CRN     r_outn  0       5f

* -------------------------------------------------------------- decision ---
VDP     d_srcp  0       pulse({vcm + small/2} {vcm - small/2} 3.1n 100p 100p 3.025n 6.25n)
VDN     d_srcn  0       pulse({vcm - small/2} {vcm + small/2} 3.1n 100p 100p 3.025n 6.25n)
RDP     d_srcp  d_inp   200
RDN     d_srcn  d_inn   200
XD      d_inp d_inn clkb 0 d_outp d_outn vdd 0 comparator
XDLP    d_lp    d_outp  vdd 0 sg13g2_inv_1
XDLN    d_ln    d_outn  vdd 0 sg13g2_inv_1
CDP     d_outp  0       5f
CDN     d_outn  0       5f

.control
set num_threads=1
save clkb r_outp r_srcp r_srcn d_outp d_outn

* The decision is read on a 10 ps step as in the decision bench. The
* ramp's long run takes 50 ps, and the flip points do not move with it.
tran 10p 25n
wrdata decision.txt v(clkb) v(d_outp) v(d_outn)

tran 50p 1662n
let r_vin = v(r_srcp) - v(r_srcn)
wrdata ramp.txt v(clkb) v(r_outp) r_vin
.endc
.end
