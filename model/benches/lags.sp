lags: step lag of the DAC1 tap chain and the DAC2 T networks
* ----------------------------------------------------------------------------
* lags.sp : DAC tap step lags into held summing nodes
* ----------------------------------------------------------------------------

* The method of the DAC1 and DAC2 lag benches, printed in seconds. A step
* with 50 ps edges drives one tap into held summing nodes, and the lag is
* the time from the step's midpoint to half the final current. DAC1 is
* read against one rsil piece of the same resistance, each DAC2 tap
* against an ideal resistor. Both sides of a DAC2 tap are stepped, since
* its shunt joins them.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the drawn network, generated from the layout by make
.include $ROOT/build/layout/integrator1_network_sim.spice
.include $ROOT/circuits/integrator2.sp

VDD     vdd     0       {vdd}
VZERO   z       0       0
VSTEP   step    0       pulse(0 0.6 1n 50p 50p 60n 120n)
VSTP    stp     0       pulse(0 0.3 1n 50p 50p 60n 120n)
VSTN    stn     0       pulse(0 -0.3 1n 50p 50p 60n 120n)

* -------------------------------------------------------------- DAC1 tap ---
XNET    z z step z z z z z z z z z s1a s1b z z z vdd 0 integrator1_network
VS1A    s1a     0       0
VS1B    s1b     0       0
XONE    step    one     0 rsil w=1u l=3509u
VONE    one     0       0

* ------------------------------------------------------------ DAC2 tap q0 ---
XQ0     z z stp z stn z z z s0c s0d z z z vdd 0 integrator2_network
VS0C    s0c     0       0
VS0D    s0d     0       0

* ------------------------------------------------------------ DAC2 tap q1 ---
XQ1     z z z stp z stn z z s2c s2d z z z vdd 0 integrator2_network
VS2C    s2c     0       0
VS2D    s2d     0       0

.control
set num_threads=1
save i(vs1a) i(vone) i(vs0c) i(vs2c)
tran 2p 40n
let chain = i(vs1a)
let single = i(vone)
let iq0 = i(vs0c)
let iq1 = i(vs2c)
meas tran chain_final find chain at=39.9n
meas tran single_final find single at=39.9n
meas tran q0_final find iq0 at=39.9n
meas tran q1_final find iq1 at=39.9n
let chain_half = chain_final / 2
let single_half = single_final / 2
let q0_half = q0_final / 2
let q1_half = q1_final / 2
meas tran chain_mid when chain=$&chain_half rise=1
meas tran single_mid when single=$&single_half rise=1
meas tran q0_mid when iq0=$&q0_half rise=1
meas tran q1_mid when iq1=$&q1_half rise=1
let lag1 = chain_mid - single_mid
let lag20 = q0_mid - 1.025n
let lag21 = q1_mid - 1.025n
echo "lag1 = $&lag1"
echo "lag20 = $&lag20"
echo "lag21 = $&lag21"
.endc
.end
