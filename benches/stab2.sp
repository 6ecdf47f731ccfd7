stab2: loop gain of the second integrator, differential and common mode
* ----------------------------------------------------------------------------
* stab2.sp : second integrator loop gain by double injection
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp

* ---------------------------------------------------------------- supplies ---
VDD     vdd     0       {vdd}
VCM     vcm     0       {vcm}
VREFP   refp_s  0       {vrefp}
VREFN   refn_s  0       {vrefn}
RREFP   refp_s  vrefp   10
RREFN   refn_s  vrefn   10
VPD     pd      0       0
VRST    rst     0       0

* ------------------------------------------------------------ bias stand-in ---
* One PMOS mirror for each opamp, as the bias block delivers them
IREF    ref     0       50u
XMREF   ref     ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XMB1    ibias1  ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XMB2    ibias2  ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XRCM1   vrefp   vcmref  0 rppd w=1u l=77.6u
XRCM2   vcmref  vrefn   0 rppd w=1u l=77.6u

* ------------------------------------------------------------------- inputs ---
* input pins at the common mode through the 25 ohm source, DAC pins through
* 40 ohm, about a driver's on-resistance
RINP    vcm     inp     25
RINN    vcm     inn     25
RD1P1   vcm     d1p1    40
RD1P2   vcm     d1p2    40
RD1P3   vcm     d1p3    40
RD1P4   vcm     d1p4    40
RD1N1   vcm     d1n1    40
RD1N2   vcm     d1n2    40
RD1N3   vcm     d1n3    40
RD1N4   vcm     d1n4    40
RD2P0   vcm     d2p0    40
RD2P1   vcm     d2p1    40
RD2N0   vcm     d2n0    40
RD2N1   vcm     d2n1    40

* ------------------------------------------------------------------ stage 1 ---
XINT1   inp inn d1p1 d1p2 d1p3 d1p4 d1n1 d1n2 d1n3 d1n4 x2p x2n x1p x1n
+       vcmref ibias1 rst pd vdd 0 integrator1
CX1P    x1p     0       10f
CX1N    x1n     0       10f

* ------------------------------------------------------- integrator 2, opened ---
* The loop opens between the core's outputs (xop, xon) and the network, the
* CMFB sense, Rg and the comparator (x2p, x2n).
XNET2   x1p x1n d2p0 d2p1 d2n0 d2n1 inp inn sumc sumd x2p x2n rst vdd 0 integrator2_network
XCORE2  sumc sumd xop xon cmc2 g2p g2n ibias2 pdb2 pd vdd 0 opamp_core
XCMFB2  x2p x2n vcmref cmc2 ibias2 pdb2 vdd 0 opamp_cmfb
VZP     x2p     xop     dc 0 ac 0
VZN     x2n     xon     dc 0 ac 0
IZP     0       x2p     dc 0 ac 0
IZN     0       x2n     dc 0 ac 0

* estimated wire loads of the undrawn opamp, as in its cell
CWG2P   g2p     0       5f
CWG2N   g2n     0       5f
CWXOP   xop     0       10f
CWXON   xon     0       10f
CWBIAS  ibias2  0       20f
CWCMC   cmc2    0       5f

* comparator input pair and its wiring
CCMPP   x2p     0       20f
CCMPN   x2n     0       20f

.control
set num_threads=1
save xop xon x1p x1n sumc sumd x2p x2n vzp#branch vzn#branch

* ---------------------------------------------------------- operating point ---
op
let x1_cm = (v(x1p) + v(x1n)) / 2
let x2_cm = (v(x2p) + v(x2n)) / 2
let x2_dm = v(x2p) - v(x2n)
echo "x1_cm_v = $&x1_cm"
* an operating point that fell back to a bad state voids the margins below
set bias_ok = 0
if abs(x2_cm - 0.6) < 0.1
  set bias_ok = 1
end
echo "x2_cm_v = $&x2_cm"
echo "x2_dm_v = $&x2_dm"

* ------------------------------------------------------- four injections ---
* differential voltage, differential current, common-mode voltage, current
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 10 10G
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 10 10G
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 0
ac dec 20 10 10G
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 0
ac dec 20 10 10G

* ------------------------------------------------------ Middlebrook loop gain ---
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage ratio across the
* injected source and Ti the ratio of the currents into each side
let tv_dm = -(ac1.v(xop) - ac1.v(xon)) / (ac1.v(x2p) - ac1.v(x2n))
let ix_dm = ac2.vzp#branch - ac2.vzn#branch
let ti_dm = ix_dm / (1 - ix_dm)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(xop) + ac3.v(xon)) / (ac3.v(x2p) + ac3.v(x2n))
let ix_cm = ac4.vzp#branch + ac4.vzn#branch
let ti_cm = ix_cm / (1 - ix_cm)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let amp_dm = (ac1.v(xop) - ac1.v(xon)) / (ac1.v(sumc) - ac1.v(sumd))

let t_dm_db = db(t_dm)
let t_dm_deg = 180 / pi * cph(t_dm)
let t_cm_db = db(t_cm)
let t_cm_deg = 180 / pi * cph(t_cm)
let amp_db = db(amp_dm)
settype decibel t_dm_db t_cm_db amp_db

* a0_db is the opamp's own gain with the loop's loads; the loop gain at
* 100 Hz is set by the resonator and says nothing about the opamp.
meas ac a0_db find amp_db at=100
meas ac fc_dm when t_dm_db=0 fall=last
meas ac ph_dm find t_dm_deg at=fc_dm
meas ac fc_cm when t_cm_db=0 fall=last
meas ac ph_cm find t_cm_deg at=fc_cm

* The resonator through integrator 1 adds its own 180 degrees near 1 MHz,
* so the phase at the crossover is taken modulo 360, into [-360, 0).
let ph_dm_w = ph_dm - 360 * floor(ph_dm / 360) - 360
let ph_cm_w = ph_cm - 360 * floor(ph_cm / 360) - 360
let gbw_mhz = fc_dm / 1e6
let phase_margin_deg = 180 + ph_dm_w
let cm_gbw_mhz = fc_cm / 1e6
let cm_phase_margin_deg = 180 + ph_cm_w
if $bias_ok = 0
  let phase_margin_deg = 0
  let cm_phase_margin_deg = 0
end
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_gbw_mhz = $&cm_gbw_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
rusage time
.endc
.end
