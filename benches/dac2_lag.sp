dac2_lag: step delay of the DAC2 taps and Rff as drawn rsil unit networks
* ----------------------------------------------------------------------------
* dac2_lag.sp : DAC2 tap and feed-in lag of integrator 2
* ----------------------------------------------------------------------------

* Steps with 50 ps edges drive the integrator 2 network into held summing
* nodes, one path at a time: tap q0 (+0.3 V on D2P0, -0.3 V on D2N0), tap
* q1 (+0.3 V on D2P1, -0.3 V on D2N1), both sides at once because each tap
* is a T network whose shunt joins the two sides, and Rff (+0.3 V on INP).
* The lag of a path is the time from the step's midpoint to half the final
* current into SUMC, in clocks of 3.125 ns; an ideal resistor gives 0. The
* resistance is 0.3 V over the final current.

.include $ROOT/circuits/integrator2.sp

VDD     vdd     0       {vdd}
VSTP    stp     0       pulse(0 0.3 1n 50p 50p 60n 120n)
VSTN    stn     0       pulse(0 -0.3 1n 50p 50p 60n 120n)
VZERO   z       0       0

* ------------------------------------------------------------------ tap q0 ---
XQ0     z z stp z stn z z z s0c s0d z z z vdd 0 integrator2_network
VS0C    s0c     0       0
VS0D    s0d     0       0
* ------------------------------------------------------------------ tap q1 ---
XQ1     z z z stp z stn z z s1c s1d z z z vdd 0 integrator2_network
VS1C    s1c     0       0
VS1D    s1d     0       0
* --------------------------------------------------------------------- Rff ---
XFF     z z z z z z stp z sfc sfd z z z vdd 0 integrator2_network
VSFC    sfc     0       0
VSFD    sfd     0       0

.control
set num_threads=1
save i(vs0c) i(vs1c) i(vsfc)
tran 2p 40n
let iq0 = i(vs0c)
let iq1 = i(vs1c)
let iff = i(vsfc)
meas tran q0_final find iq0 at=39.9n
meas tran q1_final find iq1 at=39.9n
meas tran ff_final find iff at=39.9n
let q0_half = q0_final / 2
let q1_half = q1_final / 2
let ff_half = ff_final / 2
meas tran q0_mid when iq0=$&q0_half rise=1
meas tran q1_mid when iq1=$&q1_half rise=1
meas tran ff_mid when iff=$&ff_half rise=1
let q0_kohm = 0.3 / q0_final / 1e3
let q1_kohm = 0.3 / q1_final / 1e3
let ff_kohm = 0.3 / ff_final / 1e3
let lag_q0_clocks = (q0_mid - 1.025n) / 3.125n
let lag_q1_clocks = (q1_mid - 1.025n) / 3.125n
let lag_ff_clocks = (ff_mid - 1.025n) / 3.125n
echo "q0_kohm = $&q0_kohm"
echo "q1_kohm = $&q1_kohm"
echo "ff_kohm = $&ff_kohm"
echo "lag_q0_clocks = $&lag_q0_clocks"
echo "lag_q1_clocks = $&lag_q1_clocks"
echo "lag_ff_clocks = $&lag_ff_clocks"
.endc
.end
