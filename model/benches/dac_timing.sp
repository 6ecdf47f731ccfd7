dac_timing: clock pin to DAC1 tap edge through one flop and driver
* ----------------------------------------------------------------------------
* dac_timing.sp : DAC edge delay from the clock pin
* ----------------------------------------------------------------------------

* The clock comes through 50 ohm with 50 ps edges into the clock buffer of
* the modulator, loaded by the comparator, the wire and the loop logic's
* flops. One flop divides the clock by two and drives a DAC driver, whose
* output sees a DAC1 tap of the integrator 1 network into held summing
* nodes. The logic and the driver predriver are on VDDL, 10 mV under VDD.

* Every other flop is an inv_1 and 3 fF, its clock input stage. Real flops
* moved the delays by 4 ps at tt and took five times the CPU.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the drawn network, generated from the layout by make
.include $ROOT/build/layout/integrator1_network_sim.spice

.param tclk=3.125n

VDD     vdd     0       {vdd}
VDDL    vddl    0       {vdd - 0.01}
VRP     vrp_bus 0       {vrefp}
VRN     vrn_bus 0       {vrefn}
RRP     vrp_bus vrefp   10
RRN     vrn_bus vrefn   10
VCM     cm      0       {vcm}
VCMP    cmp_p   0       {vcm + 0.01}

* ------------------------------------------------------------------ clock ---
VCLK    clk_src 0       pulse(0 {vdd} 1n 50p 50p {tclk/2 - 50p} {tclk})
RCLK    clk_src clk     50
Xclkbuf clkb    clk     vdd 0 sg13g2_buf_4
Cw_clk  clkb    0       20f
Xcmp    cmp_p   cm      clkb 0 cmpp cmpn vdd 0 comparator
$CLOCK_LOADS

* ------------------------------------------------------- flop and driver ---
Xflop   q       clkb    d vddl vddl 0 sg13g2_dfrbpq_1
Xtoggle d       q       vddl 0 sg13g2_inv_1
Xdrv    q       out     vrefp vrefn 0 vddl 0 dac_driver
Cw_out  out     0       10f

* --------------------------------------------------------- DAC1 tap load ---
Xtap    cm cm out cm cm cm cm cm cm cm cm cm sum sum sum sum 0 vdd 0 integrator1_network
VSUM    sum     0       {vcm}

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
save clk out
tran 5p 22n
wrdata dac_timing.txt v(clk) v(out)
.endc
.end
