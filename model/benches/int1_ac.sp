int1_ac: integrator 1 transfers from the input, a DAC1 tap and X2
* ----------------------------------------------------------------------------
* int1_ac.sp : integrator 1 transfers for the loop model
* ----------------------------------------------------------------------------

* Three copies of the loop filter, each driven at one input of integrator
* 1 by a 1 V differential AC source. Integrator 1 drives integrator 2's R2
* as in the modulator, and its Rg pins are held at vcm or driven. The
* reset switches are open and the comparator clock is held low.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/integrator2.sp
.include $ROOT/model/benches/loop_filter.sp

VDD     vdd     0       {vdd}
VRP     vrp_bus 0       {vrefp}
VRN     vrn_bus 0       {vrefn}
VCM     cm      0       {vcm}

* ------------------------------------------------------------------ input ---
RRPA    vrp_bus a_vrp   10
RRNA    vrn_bus a_vrn   10
VINPA   a_srcp  0       dc {vcm} ac 0.5
VINNA   a_srcn  0       dc {vcm} ac 0.5 180
RINPA   a_srcp  a_inp   25
RINNA   a_srcn  a_inn   25
XA      vdd a_vrp a_vrn a_inp a_inn cm cm cm cm cm cm cm cm cm cm
+       a_x1p a_x1n a_x1p a_x1n cm cm cm cm a_x2p a_x2n 0 0 loop_filter

* ------------------------------------------------------------- DAC1 tap 1 ---
RRPB    vrp_bus b_vrp   10
RRNB    vrn_bus b_vrn   10
RINPB   cm      b_inp   25
RINNB   cm      b_inn   25
VD1PB   b_d1p   0       dc {vcm} ac 0.5
VD1NB   b_d1n   0       dc {vcm} ac 0.5 180
XB      vdd b_vrp b_vrn b_inp b_inn b_d1p cm cm cm b_d1n cm cm cm cm cm
+       b_x1p b_x1n b_x1p b_x1n cm cm cm cm b_x2p b_x2n 0 0 loop_filter

* --------------------------------------------------------------------- X2 ---
RRPC    vrp_bus c_vrp   10
RRNC    vrn_bus c_vrn   10
RINPC   cm      c_inp   25
RINNC   cm      c_inn   25
VRGPC   c_rgp   0       dc {vcm} ac 0.5
VRGNC   c_rgn   0       dc {vcm} ac 0.5 180
XC      vdd c_vrp c_vrn c_inp c_inn cm cm cm cm cm cm cm cm c_rgp c_rgn
+       c_x1p c_x1n c_x1p c_x1n cm cm cm cm c_x2p c_x2n 0 0 loop_filter

.control
set num_threads=1
save a_x1p a_x1n b_x1p b_x1n c_x1p c_x1n
ac dec 20 1 1g
let h_in = v(a_x1p) - v(a_x1n)
let h_d1 = v(b_x1p) - v(b_x1n)
let h_rg = v(c_x1p) - v(c_x1n)
wrdata int1_ac.txt real(h_in) imag(h_in) real(h_d1) imag(h_d1) real(h_rg) imag(h_rg)
.endc
.end
