dac_driver_ron: on-resistance and edge delays of the DAC driver
* ----------------------------------------------------------------------------
* dac_driver_ron.sp : DAC driver on-resistance and delay testbench
* ----------------------------------------------------------------------------
.option num_threads=1

* ------------------------------------------------------------- supplies ---
VDD   vdd   0 {vdd}
VLOG  vlog  0 {vdd}
VPD   pd    0 0
VRP   vrp_src 0 {vrefp}
VRN   vrn_src 0 {vrefn}
RRP   vrp_src vrefp 10
RRN   vrn_src vrefn 10
XCRP  vrefp 0 cap_cmim w=80u l=80u
XCRN  vrefn 0 cap_cmim w=80u l=80u

* ---------------------------------------------------------------- clock ---
VCLK  clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.5125n 3.125n)
RCLK  clk_src clk 50

* ------------------------------------------ toggle flops into the drivers ---
* Each flop divides the clock by two, so its Q edges alternate every clock.
XF1   q1 qn1 clk qn1 vlog vlog 0 sg13g2_dfrbp_1
XF2   q2 qn2 clk qn2 vlog vlog 0 sg13g2_dfrbp_1
XD1   q1 out1 vrefp vrefn pd vdd 0 dac_driver
XD2   q2 out2 vrefp vrefn pd vdd 0 dac_driver

* ---------------------------------------------------------------- loads ---
* DAC1 unit (rsil, 12 kohm) and DAC2 unit (rppd, 6 kohm) into a virtual ground
XR1   out1 vg1 0 rsil w=1u l=1714u
XR2   out2 vg2 0 rppd w=1u l=23u
VG1   vg1 0 0.6
VG2   vg2 0 0.6

* ----------------------------------------------------- PD leakage set ---
* Four more drivers with PD asserted and IN held at either level. The first
* pair has VDD on, the second has its VDD pin at 0 V, as on a switched rail
* with IN held by an always-on gate.
* Each has its own sources so that its currents can be read alone.
VPDH  pdh   0 {vdd}
VLA0  vla0  0 {vdd}
VLA1  vla1  0 {vdd}
VLR0  vlr0  0 0
VLR1  vlr1  0 0
VPA0  vpa0  0 {vrefp}
VPA1  vpa1  0 {vrefp}
VPR0  vpr0  0 {vrefp}
VPR1  vpr1  0 {vrefp}
VNL   vnl   0 {vrefn}
XLA0  0     ola0 vpa0 vnl pdh vla0 0 dac_driver
XLA1  vla1  ola1 vpa1 vnl pdh vla1 0 dac_driver
XLR0  0     olr0 vpr0 vnl pdh vlr0 0 dac_driver
XLR1  pdh   olr1 vpr1 vnl pdh vlr1 0 dac_driver
RLA0  ola0  vg1  12k
RLA1  ola1  vg1  12k
RLR0  olr0  vg1  12k
RLR1  olr1  vg1  12k

.control
set num_threads=1

* ----------------------------------------------------------- PD leakage ---
op
let leak_in0 = (abs(i(vla0)) + abs(i(vpa0))) * 1e9
let leak_in1 = (abs(i(vla1)) + abs(i(vpa1))) * 1e9
let pd_leak_na = leak_in0
if leak_in1 > leak_in0
  let pd_leak_na = leak_in1
end
let leak_off0 = (abs(i(vlr0)) + abs(i(vpr0))) * 1e9
let leak_off1 = (abs(i(vlr1)) + abs(i(vpr1))) * 1e9
let pd_leak_rail_off_na = leak_off0
if leak_off1 > leak_off0
  let pd_leak_rail_off_na = leak_off1
end
let pd_vrefn_na = abs(i(vnl)) * 1e9 / 4
echo "pd_leak_na = $&pd_leak_na"
echo "pd_leak_rail_off_na = $&pd_leak_rail_off_na"
echo "pd_vrefn_na = $&pd_vrefn_na"

save v(vdd) v(clk) v(q1) v(q2) v(out1) v(out2) v(vrefp) v(vrefn) i(vg1) i(vg2) i(vdd) i(vrp)
tran 20p 35n

* ------------------------------------------------------ on-resistance ---
* Each state is read 0.2 ns before the next clock edge, where the output
* has settled and the load current is steady.
let ron_worst = 0
let ok = 1
foreach kind 1 2
  meas tran vo_a find v(out$kind) at=22.7n
  meas tran vp_a find v(vrefp) at=22.7n
  meas tran vn_a find v(vrefn) at=22.7n
  meas tran io_a find i(vg$kind) at=22.7n
  meas tran vo_b find v(out$kind) at=25.8n
  meas tran vp_b find v(vrefp) at=25.8n
  meas tran vn_b find v(vrefn) at=25.8n
  meas tran io_b find i(vg$kind) at=25.8n
  if vo_a > vo_b
    let ron_up = (vp_a - vo_a) / io_a
    let ron_dn = (vo_b - vn_b) / -io_b
  else
    let ron_up = (vp_b - vo_b) / io_b
    let ron_dn = (vo_a - vn_a) / -io_a
  end
  if abs(vo_a - vo_b) < 0.5
    let ok = 0
  end
  echo "ron_up_$kind = $&ron_up"
  echo "ron_dn_$kind = $&ron_dn"
  if ron_up > ron_worst
    let ron_worst = ron_up
  end
  if ron_dn > ron_worst
    let ron_worst = ron_dn
  end
end
if ok = 0
  let ron_worst = 1e6
end
echo "ron_ohm = $&ron_worst"

* --------------------------------------------------------------- delays ---
let mismatch_worst = 0
let vhalf = 0.5 * v(vdd)[0]
foreach kind 1 2
  meas tran q_r when v(q$kind)=$&vhalf rise=3
  meas tran q_f when v(q$kind)=$&vhalf fall=3
  let clk_r_start = q_r - 1.5n
  let clk_f_start = q_f - 1.5n
  meas tran clk_r when v(clk)=$&vhalf rise=1 td=$&clk_r_start
  meas tran clk_f when v(clk)=$&vhalf rise=1 td=$&clk_f_start
  meas tran out_f when v(out$kind)=0.6 fall=1 td=$&q_r
  meas tran out_r when v(out$kind)=0.6 rise=1 td=$&q_f
  let ck_r = q_r - clk_r
  let ck_f = q_f - clk_f
  let dr_f = out_f - q_r
  let dr_r = out_r - q_f
  let clk_q_rise_ps = ck_r * 1e12
  let clk_q_fall_ps = ck_f * 1e12
  let driver_rise_ps = dr_r * 1e12
  let driver_fall_ps = dr_f * 1e12
  let mismatch = abs(driver_rise_ps - driver_fall_ps)
  echo "clk_q_rise_ps_$kind = $&clk_q_rise_ps"
  echo "clk_q_fall_ps_$kind = $&clk_q_fall_ps"
  echo "driver_rise_ps_$kind = $&driver_rise_ps"
  echo "driver_fall_ps_$kind = $&driver_fall_ps"
  if mismatch > mismatch_worst
    let mismatch_worst = mismatch
  end
end
echo "delay_mismatch_ps = $&mismatch_worst"

* ------------------------------------------------------ active currents ---
meas tran ivdd_on avg i(vdd) from=10n to=35n
meas tran irp_on avg i(vrp) from=10n to=35n
let vdd_active_ua = -ivdd_on * 1e6 / 2
let vrefp_active_ua = -irp_on * 1e6 / 2
echo "vdd_active_ua = $&vdd_active_ua"
echo "vrefp_active_ua = $&vrefp_active_ua"
.endc
.end
