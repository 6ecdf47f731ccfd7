clip: largest differential output of each integrator
* ----------------------------------------------------------------------------
* clip.sp : integrator output limits under a large input
* ----------------------------------------------------------------------------

* Four copies of the loop filter at their DC operating point. Two drive
* integrator 1 with +0.6 V and -0.6 V differential at the input sources,
* with its Rg pins held at vcm. Two drive integrator 2's R2 pins with
* +0.6 V and -0.6 V differential. Every other input is held at vcm, so
* the driven integrator has no DC feedback and its output stops at its
* limit.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/integrator2.sp
.include $ROOT/model/benches/loop_filter.sp

.param drive=0.6

VDD     vdd     0       {vdd}
VRP     vrp_bus 0       {vrefp}
VRN     vrn_bus 0       {vrefn}
VCM     cm      0       {vcm}
VHI     hi      0       {vcm + drive/2}
VLO     lo      0       {vcm - drive/2}

* ---------------------------------------------------------- integrator 1 ---
RRPA    vrp_bus a_vrp   10
RRNA    vrn_bus a_vrn   10
RINPA   hi      a_inp   25
RINNA   lo      a_inn   25
XA      vdd a_vrp a_vrn a_inp a_inn cm cm cm cm cm cm cm cm cm cm
+       a_x1p a_x1n a_x1p a_x1n cm cm cm cm a_x2p a_x2n 0 0 loop_filter

RRPB    vrp_bus b_vrp   10
RRNB    vrn_bus b_vrn   10
RINPB   lo      b_inp   25
RINNB   hi      b_inn   25
XB      vdd b_vrp b_vrn b_inp b_inn cm cm cm cm cm cm cm cm cm cm
+       b_x1p b_x1n b_x1p b_x1n cm cm cm cm b_x2p b_x2n 0 0 loop_filter

* ---------------------------------------------------------- integrator 2 ---
RRPC    vrp_bus c_vrp   10
RRNC    vrn_bus c_vrn   10
RINPC   cm      c_inp   25
RINNC   cm      c_inn   25
XC      vdd c_vrp c_vrn c_inp c_inn cm cm cm cm cm cm cm cm c_x2p c_x2n
+       c_x1p c_x1n hi lo cm cm cm cm c_x2p c_x2n 0 0 loop_filter

RRPD    vrp_bus d_vrp   10
RRND    vrn_bus d_vrn   10
RINPD   cm      d_inp   25
RINND   cm      d_inn   25
XD      vdd d_vrp d_vrn d_inp d_inn cm cm cm cm cm cm cm cm d_x2p d_x2n
+       d_x1p d_x1n lo hi cm cm cm cm d_x2p d_x2n 0 0 loop_filter

.control
set num_threads=1
op
let x1_pos = v(a_x1p) - v(a_x1n)
let x1_neg = v(b_x1p) - v(b_x1n)
let x2_pos = v(c_x2p) - v(c_x2n)
let x2_neg = v(d_x2p) - v(d_x2n)
echo "x1_pos = $&x1_pos"
echo "x1_neg = $&x1_neg"
echo "x2_pos = $&x2_pos"
echo "x2_neg = $&x2_neg"
.endc
.end
