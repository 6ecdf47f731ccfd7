comparator_decision: decision time of the comparator at 1 mV and 15 mV
* ----------------------------------------------------------------------------
* comparator_decision.sp : comparator decision time testbench
* ----------------------------------------------------------------------------
.option num_threads=1

* ------------------------------------------------------------- supplies ---
VDD   vdd   0 {vdd}
VLOG  vlog  0 {vdd}

* ---------------------------------------------------------------- clock ---
VCLK  clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.5125n 3.125n)
RCLK  clk_src clk 50

* --------------------------------------------------------------- inputs ---
* The differential input flips sign every clock, in the middle of the
* precharge phase, so every decision toggles the latch. The 200 ohm source
* stands in for the second integrator's output at high frequency.
.param small = 1m
.param large = 15m
V1P   src1p 0 pulse({vcm + small/2} {vcm - small/2} 3.1n 100p 100p 3.025n 6.25n)
V1N   src1n 0 pulse({vcm - small/2} {vcm + small/2} 3.1n 100p 100p 3.025n 6.25n)
V2P   src2p 0 pulse({vcm + large/2} {vcm - large/2} 3.1n 100p 100p 3.025n 6.25n)
V2N   src2n 0 pulse({vcm - large/2} {vcm + large/2} 3.1n 100p 100p 3.025n 6.25n)
R1P   src1p in1p 200
R1N   src1n in1n 200
R2P   src2p in2p 200
R2N   src2n in2n 200

* --------------------------------------------------- comparators, loads ---
XC1   in1p in1n clk 0 outp1 outn1 vdd 0 comparator
XC2   in2p in2n clk 0 outp2 outn2 vdd 0 comparator
XF1P  q1p  q1pn  clk outp1 vlog vlog 0 sg13g2_dfrbp_1
XF1N  q1n  q1nn  clk outn1 vlog vlog 0 sg13g2_dfrbp_1
XF2P  q2p  q2pn  clk outp2 vlog vlog 0 sg13g2_dfrbp_1
XF2N  q2n  q2nn  clk outn2 vlog vlog 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdd) v(clk) v(outp1) v(outn1) v(outp2) v(outn2) i(vdd) v(in1p) v(in1n) v(src1p) v(src1n)
tran 10p 25n

* ------------------------------------------------------- decision time ---
* Edges 5 (INP high, OUTP rises) and 6 (INP low, OUTP falls) are read. The
* decision is complete when the later of OUTP and OUTN crosses VDD/2.
let vhalf = 0.5 * v(vdd)[0]
let period = 3.125n
foreach size 1 2
  let worst = 0
  let ok = 1
  foreach edge 5 6
    let tp = 1
    let tn = 1
    meas tran tclk when v(clk)=$&vhalf rise=$edge
    let window_end = tclk + period
    if $edge = 5
      meas tran tp when v(outp$size)=$&vhalf rise=1 td=$&tclk
      meas tran tn when v(outn$size)=$&vhalf fall=1 td=$&tclk
    else
      meas tran tp when v(outp$size)=$&vhalf fall=1 td=$&tclk
      meas tran tn when v(outn$size)=$&vhalf rise=1 td=$&tclk
    end
    let done = tp
    if tn > tp
      let done = tn
    end
    if done > window_end
      let ok = 0
    end
    let delay_ns = (done - tclk) * 1e9
    if delay_ns > worst
      let worst = delay_ns
    end
  end
  if ok = 0
    let worst = 99
  end
  if $size = 1
    echo "decision_1mv_ns = $&worst"
  else
    echo "decision_15mv_ns = $&worst"
  end
end

* ------------------------------------------------------------- kickback ---
* Differential and common-mode disturbance at the inputs through the 200 ohm
* sources, over two clocks
let kick_dm = abs((v(in1p) - v(in1n)) - (v(src1p) - v(src1n)))
let kick_cm = abs(0.5 * (v(in1p) + v(in1n)) - 0.5 * (v(src1p) + v(src1n)))
meas tran kick_dm_max max kick_dm from=13.5n to=19.75n
meas tran kick_cm_max max kick_cm from=13.5n to=19.75n
let kickback_dm_mv = kick_dm_max * 1e3
let kickback_cm_mv = kick_cm_max * 1e3
echo "kickback_dm_mv = $&kickback_dm_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"

* -------------------------------------------------------------- current ---
meas tran ivdd avg i(vdd) from=5n to=25n
let current_ua = -ivdd * 1e6 / 2
echo "current_ua = $&current_ua"
.endc
.end
