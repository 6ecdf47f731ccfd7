opamp_ac: open-loop gain, bandwidth and phase margin of the opamp
* ----------------------------------------------------------------------------
* opamp_ac.sp : open-loop response of the integrator opamp
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies ---
VDD     vdd     0       {vdd}
VCM     vcm     0       {vcm}
VREFP   refp_s  0       {vrefp}
VREFN   refn_s  0       {vrefn}
RREFP   refp_s  vrefp   10
RREFN   refn_s  vrefn   10
VPD     pd      0       0

* ------------------------------------------------------------- bias stand-in ---
* The bias block's PMOS mirror is replaced by one PMOS pair fed by 50 uA.
IREF    ref     0       50u
XMREF   ref     ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XMOUT   ibias   ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u

* rppd divider of the references, as in the bias block
XRCM1   vrefp   vcmref  0 rppd w=1u l=77.6u
XRCM2   vcmref  vrefn   0 rppd w=1u l=77.6u

* ------------------------------------------------------------------- stimulus ---
* A differential servo with a 1e9 s time constant holds the outputs at VOFS
* at DC only, so the response above 1 Hz is open loop. The input common mode stays
* at vcm, since a common-mode path from the outputs would latch the pair off.
VIN     vin     0       dc 0 ac 1
VOFS    ofs     0       0
BFB     fb      0       v = v(outp) - v(outn) - v(ofs)
RFB     fb      fbf     1G
CFB     fbf     0       1
BINP    inp     0       v = v(vcm) + 0.5 * v(vin) - 0.5 * v(fbf)
BINN    inn     0       v = v(vcm) - 0.5 * v(vin) + 0.5 * v(fbf)

XDUT    inp inn outp outn vcmref ibias pd vdd 0 opamp

* ------------------------------------------------------------------------ load ---
* C1 into a summing node (1.5 kohm of input and DAC resistors, 1 pF of pair
* and resistor capacitance), and R2 into the next virtual ground
XC1P1   outp    sump    cap_cmim w=28.7u l=28.7u
XC1P2   outp    sump    cap_cmim w=28.7u l=28.7u
XC1P3   outp    sump    cap_cmim w=28.7u l=28.7u
XC1P4   outp    sump    cap_cmim w=28.7u l=28.7u
XC1P5   outp    sump    cap_cmim w=28.7u l=28.7u
XC1P6   outp    sump    cap_cmim w=28.7u l=28.7u
XC1N1   outn    sumn    cap_cmim w=28.7u l=28.7u
XC1N2   outn    sumn    cap_cmim w=28.7u l=28.7u
XC1N3   outn    sumn    cap_cmim w=28.7u l=28.7u
XC1N4   outn    sumn    cap_cmim w=28.7u l=28.7u
XC1N5   outn    sumn    cap_cmim w=28.7u l=28.7u
XC1N6   outn    sumn    cap_cmim w=28.7u l=28.7u
RSUMP   sump    vcm     1.5k
RSUMN   sumn    vcm     1.5k
CSUMP   sump    0       1p
CSUMN   sumn    0       1p
R2P     outp    vcm     50k
R2N     outn    vcm     50k

.control
set num_threads=1
save outp outn inp inn xdut.xcore.g2p xdut.xcore.tail @vdd[i]
op
let vout_cm = (v(outp) + v(outn)) / 2
let vtail = v(xdut.xcore.tail)
let idd_ma = -@vdd[i] * 1e3
let vg2 = v(xdut.xcore.g2p)
echo "out_cm_v = $&vout_cm"
echo "tail_v = $&vtail"
echo "stage2_gate_v = $&vg2"
echo "supply_ma = $&idd_ma"

ac dec 40 10 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac a0_db find gain_db at=100
meas ac fu when gain_db=0 fall=1
meas ac phase_u find phase when gain_db=0 fall=1
let gbw_mhz = fu / 1e6
let pm_deg = 180 + phase_u
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"

* ---------------------------------------------------------------- swing ---
* gain with the outputs held 0.25 V a side off the common mode
alter vofs dc = 0.5
ac dec 10 10 1k
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_high find gain_db at=100
alter vofs dc = -0.5
ac dec 10 10 1k
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_low find gain_db at=100
let swing_gain_db = gain_low
if ac2.gain_high < gain_low
  let swing_gain_db = ac2.gain_high
end
echo "swing_gain_db = $&swing_gain_db"
.endc
.end
