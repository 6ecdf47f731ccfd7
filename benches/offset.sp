offset: input-referred offset of integrator 1 and the comparator
* ----------------------------------------------------------------------------
* offset.sp : decision threshold of integrator 1 and comparator
* ----------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.sp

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
IREF    ref     0       50u
XMREF   ref     ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XMB1    ibias1  ref     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.2p ad=2.2p ps=14.4u pd=14.4u
XRCM1   vrefp   vcmref  0 rppd w=1u l=77.6u
XRCM2   vcmref  vrefn   0 rppd w=1u l=77.6u

* ------------------------------------------------------------------- inputs ---
* VID is the differential input, split about vcm behind the 25 ohm sources.
* DAC taps sit at the midpoint. VX2 sets the differential level of X2, which
* drives both the resonator resistors and the comparator.
VID     vid     0       0
EINP    inp_s   vcm     vid 0 0.5
EINN    inn_s   vcm     vid 0 -0.5
RINP    inp_s   inp     25
RINN    inn_s   inn     25
RD1P1   vcm     d1p1    40
RD1P2   vcm     d1p2    40
RD1P3   vcm     d1p3    40
RD1P4   vcm     d1p4    40
RD1N1   vcm     d1n1    40
RD1N2   vcm     d1n2    40
RD1N3   vcm     d1n3    40
RD1N4   vcm     d1n4    40
VX2     vx2     0       0
EX2P    x2p_s   vcm     vx2 0 0.5
EX2N    x2n_s   vcm     vx2 0 -0.5
RX2P    x2p_s   x2p     40
RX2N    x2n_s   x2n     40

* ---------------------------------------------------------------------- DUT ---
XINT1   inp inn d1p1 d1p2 d1p3 d1p4 d1n1 d1n2 d1n3 d1n4 x2p x2n x1p x1n
+       vcmref ibias1 rst pd vdd 0 integrator1

* R2 of integrator 2 into its virtual ground, and wiring
XR2P1   x1p     r2p     0 rppd w=1u l=20.16u
XR2P2   r2p     vcm     0 rppd w=1u l=20.16u
XR2N1   x1n     r2n     0 rppd w=1u l=20.16u
XR2N2   r2n     vcm     0 rppd w=1u l=20.16u
CX1P    x1p     0       10f
CX1N    x1n     0       10f

* -------------------------------------------------------------- comparator ---
VCLK    clk_s   0       pulse(0 {vdd} 1n 50p 50p 1.5125n 3.125n)
RCLK    clk_s   clk     50
XCMP    x2p x2n clk 0 cmpp cmpn vdd 0 comparator
CCMPP   cmpp    0       10f
CCMPN   cmpn    0       10f

.control
set num_threads=1
save x1p x1n cmpp cmpn vdd

* ------------------------------------------------------ comparator threshold ---
* Each step is an operating point and one decision, on the CLK edge at 1 ns
* and read 3 ns later; OUTP high means the comparator saw X2P above X2N. The
* search state lives in the const plot, because every analysis opens a new
* plot.
setplot const
let low = -20m
let high = 20m
let step = 0
let flips = 0
while step < 12
  let middle = (low + high) / 2
  alter vx2 dc = $&middle
  tran 50p 4n
  meas tran decision find v(cmpp) at=3.95n
  meas tran supply find v(vdd) at=3.95n
  set high_text = 0
  if decision > supply / 2
    set high_text = 1
  end
  setplot const
  if $high_text
    let high = middle
    let flips = flips + 1
  else
    let low = middle
  end
  let step = step + 1
end

* Both ends must have been seen: a threshold outside the window is a failure.
let threshold = (low + high) / 2
let comparator_mv = threshold * 1e3
set threshold_text = "$&threshold"
set flips_text = "$&flips"

* ------------------------------------------------------ integrator balance ---
* With X2 resting at the comparator's threshold, the loop settles where
* integrator 1 takes no net current. The input that zeroes X1 then holds
* opamp 1's offset through the noise gain and the comparator's through
* Rin/Rg. The integrator's DC gain is several hundred, so a DC sweep finds
* that input to within microvolts.
alter vx2 dc = $threshold_text
dc vid -30m 30m 1m
let x1_dm = v(x1p) - v(x1n)
meas dc v_coarse when x1_dm=0 cross=1
let from = v_coarse - 1.2m
let upto = v_coarse + 1.2m
dc vid $&from $&upto 20u
let x1_dm = v(x1p) - v(x1n)
meas dc v_zero when x1_dm=0 cross=1
let balance_mv = v_zero * 1e3
set input_text = "$&balance_mv"

* opamp part alone, X2 at the common mode
alter vx2 dc = 0
dc vid -30m 30m 1m
let x1_dm = v(x1p) - v(x1n)
meas dc v_opamp when x1_dm=0 cross=1
let integrator_mv = v_opamp * 1e3

let input_mv = $input_text
if $flips_text = 0
  let input_mv = 1e3
end
if $flips_text = 12
  let input_mv = -1e3
end
echo "comparator_mv = $&comparator_mv"
echo "integrator_mv = $&integrator_mv"
echo "input_mv = $&input_mv"
rusage time
.endc
.end
