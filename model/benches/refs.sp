refs: DAC levels at the driver outputs and the reference pin drop
* ----------------------------------------------------------------------------
* refs.sp : DAC reference network at its operating point
* ----------------------------------------------------------------------------

* The loop filter is wired as in the modulator with both integrators in
* reset, and all twelve DAC drivers hold the register chain's preset
* (q0 to q4 = 0 0 1 1 0, the P taps take q and the N taps its complement).
* A driver inverts, so an input at 0 puts its output at VREFP. Every P/N
* pair draws the same current in either state, so the levels hold in
* operation. VDDL stands for the logic rail 10 mV under VDD.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/integrator2.sp
.include $ROOT/model/benches/loop_filter.sp

VDD     vdd     0       {vdd}
VDDL    vddl    0       {vdd - 0.01}
VRP     vrp_bus 0       {vrefp}
VRN     vrn_bus 0       {vrefn}
RRP     vrp_bus vrefp   10
RRN     vrn_bus vrefn   10
VINP    inp_src 0       {vcm}
VINN    inn_src 0       {vcm}
RINP    inp_src inp     25
RINN    inn_src inn     25

* ----------------------------------------------------------- loop filter ---
XF      vdd vrefp vrefn inp inn d1p1 d1p2 d1p3 d1p4 d1n1 d1n2 d1n3 d1n4
+       x2p x2n x1p x1n x1p x1n d2p0 d2p1 d2n0 d2n1 x2p x2n 0 vdd loop_filter

* ------------------------------------------------------------ DAC drivers ---
Xd1p1   0    d1p1 vrefp vrefn 0 vddl 0 dac_driver
Xd1p2   vddl d1p2 vrefp vrefn 0 vddl 0 dac_driver
Xd1p3   vddl d1p3 vrefp vrefn 0 vddl 0 dac_driver
Xd1p4   0    d1p4 vrefp vrefn 0 vddl 0 dac_driver
Xd1n1   vddl d1n1 vrefp vrefn 0 vddl 0 dac_driver
Xd1n2   0    d1n2 vrefp vrefn 0 vddl 0 dac_driver
Xd1n3   0    d1n3 vrefp vrefn 0 vddl 0 dac_driver
Xd1n4   vddl d1n4 vrefp vrefn 0 vddl 0 dac_driver
Xd2p0   0    d2p0 vrefp vrefn 0 vddl 0 dac_driver
Xd2p1   0    d2p1 vrefp vrefn 0 vddl 0 dac_driver
Xd2n0   vddl d2n0 vrefp vrefn 0 vddl 0 dac_driver
Xd2n1   vddl d2n1 vrefp vrefn 0 vddl 0 dac_driver

* ---------------------------------------------------- reference decoupling ---
Xcrefp1 vrefp 0 cap_cmim w=41u l=41u
Xcrefp2 vrefp 0 cap_cmim w=41u l=41u
Xcrefp3 vrefp 0 cap_cmim w=41u l=41u
Xcrefp4 vrefp 0 cap_cmim w=41u l=41u
Xcrefn1 vrefn 0 cap_cmim w=41u l=41u
Xcrefn2 vrefn 0 cap_cmim w=41u l=41u
Xcrefn3 vrefn 0 cap_cmim w=41u l=41u
Xcrefn4 vrefn 0 cap_cmim w=41u l=41u

.control
set num_threads=1
op
let d1p1_v = v(d1p1)
let d1p2_v = v(d1p2)
let d1p3_v = v(d1p3)
let d1p4_v = v(d1p4)
let d1n1_v = v(d1n1)
let d1n2_v = v(d1n2)
let d1n3_v = v(d1n3)
let d1n4_v = v(d1n4)
let d2p0_v = v(d2p0)
let d2n0_v = v(d2n0)
let d2p1_v = v(d2p1)
let d2n1_v = v(d2n1)
let vrefp_pin_v = v(vrefp)
let vrefn_pin_v = v(vrefn)
let vrefp_bus_v = v(vrp_bus)
let vrefn_bus_v = v(vrn_bus)
echo "d1p1 = $&d1p1_v"
echo "d1p2 = $&d1p2_v"
echo "d1p3 = $&d1p3_v"
echo "d1p4 = $&d1p4_v"
echo "d1n1 = $&d1n1_v"
echo "d1n2 = $&d1n2_v"
echo "d1n3 = $&d1n3_v"
echo "d1n4 = $&d1n4_v"
echo "d2p0 = $&d2p0_v"
echo "d2n0 = $&d2n0_v"
echo "d2p1 = $&d2p1_v"
echo "d2n1 = $&d2n1_v"
echo "vrefp_pin = $&vrefp_pin_v"
echo "vrefn_pin = $&vrefn_pin_v"
echo "vrefp_bus = $&vrefp_bus_v"
echo "vrefn_bus = $&vrefn_bus_v"
.endc
.end
