dac1_lag: step delay of one DAC1 tap drawn as its rsil unit chain
* ----------------------------------------------------------------------------
* dac1_lag.sp : DAC1 tap chain lag against one rsil piece
* ----------------------------------------------------------------------------

* A 0.6 V step with 50 ps edges drives one tap of the integrator network
* into a held summing node. The lag is the time from the step's midpoint to
* half the final current, for the drawn chain and for one rsil piece of the
* same resistance.

.include $ROOT/circuits/integrator1.sp

VDD     vdd     0       {vdd}
VSTEP   step    0       pulse(0 0.6 1n 50p 50p 20n 40n)

* ------------------------------------------------------------------ chain ---
XNET    vsum vsum step vsum vsum vsum vsum vsum vsum vsum vsum vsum suma sumb
+       outp outn rst vdd 0 integrator1_network
VSUMA   suma    0       0
VSUMB   sumb    0       0
VOUTP   outp    0       0
VOUTN   outn    0       0
VRST    rst     0       0
VVSUM   vsum    0       0

* ----------------------------------------------------------- single piece ---
XONE    step    one     0 rsil w=1u l=3509u
VONE    one     0       0

.control
set num_threads=1
save i(vsuma) i(vone)
tran 2p 15n
let chain = i(vsuma)
let single = i(vone)
meas tran chain_final find chain at=14.9n
meas tran single_final find single at=14.9n
let chain_half = chain_final / 2
let single_half = single_final / 2
meas tran chain_mid when chain=$&chain_half rise=1
meas tran single_mid when single=$&single_half rise=1
let chain_lag_ps = (chain_mid - 1.025n) * 1e12
let single_lag_ps = (single_mid - 1.025n) * 1e12
let lag1_clocks = (chain_mid - single_mid) / 3.125n
let tap_kohm = 0.6 / chain_final / 1e3
echo "tap_kohm = $&tap_kohm"
echo "chain_lag_ps = $&chain_lag_ps"
echo "single_lag_ps = $&single_lag_ps"
echo "lag1_clocks = $&lag1_clocks"
.endc
.end
