int2_ac: integrator 2 transfers from X1, the DAC2 taps and the input
* ----------------------------------------------------------------------------
* int2_ac.sp : integrator 2 transfers for the loop model
* ----------------------------------------------------------------------------

* Four copies of the loop filter, each driven at one input of integrator
* 2 by a 1 V differential AC source. Integrator 2 drives the comparator and
* integrator 1's Rg as in the modulator, and its R2 pins are held at vcm or
* driven. The input copy keeps integrator 1's Rin on the input node. The
* reset switches are open and the comparator clock is held low.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/integrator2.sp
.include $ROOT/model/benches/loop_filter.sp

VDD     vdd     0       {vdd}
VRP     vrp_bus 0       {vrefp}
VRN     vrn_bus 0       {vrefn}
VCM     cm      0       {vcm}

* --------------------------------------------------------------------- X1 ---
RRPA    vrp_bus a_vrp   10
RRNA    vrn_bus a_vrn   10
RINPA   cm      a_inp   25
RINNA   cm      a_inn   25
VR2PA   a_r2p   0       dc {vcm} ac 0.5
VR2NA   a_r2n   0       dc {vcm} ac 0.5 180
XA      vdd a_vrp a_vrn a_inp a_inn cm cm cm cm cm cm cm cm a_x2p a_x2n
+       a_x1p a_x1n a_r2p a_r2n cm cm cm cm a_x2p a_x2n 0 0 loop_filter

* ------------------------------------------------------------- DAC2 tap 0 ---
RRPB    vrp_bus b_vrp   10
RRNB    vrn_bus b_vrn   10
RINPB   cm      b_inp   25
RINNB   cm      b_inn   25
VD2PB   b_d2p   0       dc {vcm} ac 0.5
VD2NB   b_d2n   0       dc {vcm} ac 0.5 180
XB      vdd b_vrp b_vrn b_inp b_inn cm cm cm cm cm cm cm cm b_x2p b_x2n
+       b_x1p b_x1n cm cm b_d2p cm b_d2n cm b_x2p b_x2n 0 0 loop_filter

* ------------------------------------------------------------- DAC2 tap 1 ---
RRPC    vrp_bus c_vrp   10
RRNC    vrn_bus c_vrn   10
RINPC   cm      c_inp   25
RINNC   cm      c_inn   25
VD2PC   c_d2p   0       dc {vcm} ac 0.5
VD2NC   c_d2n   0       dc {vcm} ac 0.5 180
XC      vdd c_vrp c_vrn c_inp c_inn cm cm cm cm cm cm cm cm c_x2p c_x2n
+       c_x1p c_x1n cm cm cm c_d2p cm c_d2n c_x2p c_x2n 0 0 loop_filter

* ------------------------------------------------------------------ input ---
RRPD    vrp_bus d_vrp   10
RRND    vrn_bus d_vrn   10
VINPD   d_srcp  0       dc {vcm} ac 0.5
VINND   d_srcn  0       dc {vcm} ac 0.5 180
RINPD   d_srcp  d_inp   25
RINND   d_srcn  d_inn   25
XD      vdd d_vrp d_vrn d_inp d_inn cm cm cm cm cm cm cm cm d_x2p d_x2n
+       d_x1p d_x1n cm cm cm cm cm cm d_x2p d_x2n 0 0 loop_filter

.control
set num_threads=1
save a_x2p a_x2n b_x2p b_x2n c_x2p c_x2n d_x2p d_x2n
ac dec 20 1 1g
let h_x1 = v(a_x2p) - v(a_x2n)
let h_d20 = v(b_x2p) - v(b_x2n)
let h_d21 = v(c_x2p) - v(c_x2n)
let h_ff = v(d_x2p) - v(d_x2n)
wrdata int2_ac.txt real(h_x1) imag(h_x1) real(h_d20) imag(h_d20) real(h_d21) imag(h_d21) real(h_ff) imag(h_ff)
.endc
.end
