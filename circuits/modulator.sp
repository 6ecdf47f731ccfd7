* ----------------------------------------------------------------------------
* modulator.sp : limit-cycle sigma-delta modulator, top level
* ----------------------------------------------------------------------------

* input pin loads of the control logic's gate netlist, which make writes
.include ../build/logic/control_loads.sp

.subckt modulator VDD VSS INP INN VREFP VREFN CLK PD DOUT READY

* ------------------------------------------------------------------- bias ---

Xbias VDD VSS PD VREFP VREFN IBOP1 IBOP2 VCMREF BIAS_OK bias

* ------------------------------------------------------------ loop filter ---

Xint1 INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4 X2P X2N X1P X1N
+ VCMREF IBOP1 RST PD VDD VSS integrator1
Xint2 X1P X1N D2P0 D2P1 D2N0 D2N1 INP INN X2P X2N VCMREF IBOP2 RST PD VDD VSS
+ integrator2

* -------------------------------------------------------------- quantiser ---

Xcmp X2P X2N CLKB PD CMPP CMPN VDD VSS comparator

* the unused SR output gets the same load as CMPP, to keep the latch balanced
Xcmpload CMPN_LOAD CMPN VDD VSS sg13g2_inv_1

* ------------------------------------------------------------------ clock ---

* always-on buffer; the clock is stopped while PD is asserted
Xclkbuf CLKB CLK VDD VSS sg13g2_buf_4

* ------------------------------------------------------------------ logic ---

Xrail VDD VSS PD VDDL DOUT_L DOUT RUN_L RUN READY_L READY logic_rail

Xlogic CLKB PD BIAS_OK CMPP REARM DAC2P0 DAC2P1 DAC2N0 DAC2N1
+ TAPP1 TAPP2 TAPP3 TAPP4 TAPN1 TAPN2 TAPN3 TAPN4
+ DOUT_L RUN_L VDDL VSS loop_logic

* integrators stay shorted until the loop is released; inv_4 for the
* 168 um of switch gate (about 0.25 pF) across both integrators
Xrst RST RUN VDD VSS sg13g2_inv_4

* ---------------------------------------------------------- lock detector ---

* control_logic runs as its synthesised gate netlist in d_cosim, from the
* library that make builds, and each deck gives the model control_logic_cosim
* its path. As 275 cells of transistors it would more than double the CPU
* time of every whole-circuit run. The bridges switch at VDD/2 and drive 0 and
* VDD. Any A-device drops the trtol of ngspice to 1, so each deck sets xtrtol=7.

Xcontrol_rail VDD VSS PD BIAS_OK VDDC ALIVE REARM_C REARM READY_C READY_L control_rail
Xcontrol_loads CLKB ALIVE RUN_L DOUT_L VSS control_logic_loads

Acontrol_in  [CLKB ALIVE RUN_L DOUT_L] [CLK_D ALIVE_D RUN_D DOUT_D] control_in
Acontrol     [CLK_D ALIVE_D RUN_D DOUT_D] [REARM_D READY_D] control_logic_cosim
Acontrol_out [REARM_D READY_D] [REARM_C READY_C] control_out

.model control_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model control_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* The model draws no current, so two stand-ins load VDDC as the cells would.
* The transistor netlist draws 0.39 mA at tt from a 4/4 input, which a buf_8
* charging 1 pF on every rising clock edge matches. It leaks 0.65, 0.09 and
* 3.5 uA at tt, ss and ff (1.32 V, 105 C), and an off NMOS of 800 um leaks
* 0.79, 0.09 and 3.4 uA there. The buf_8 takes CLKB itself, which adds 8.6 fF
* to its load, because a bridge there cost 8 % more time points.
Xswitch CLK_SW CLKB VDDC VSS sg13g2_buf_8
Cswitch CLK_SW VSS 1p
Xleak   VDDC VSS VSS VSS sg13_lv_nmos w=800u l=0.13u ng=400
+ ad=152p as=152.6p pd=952u ps=956.6u

* ------------------------------------------------------------ DAC drivers ---

* predrivers on the switched rail: on VDD they would leak about 0.2 uA each
* in PD at ff, 1.32 V, 105 C

Xd1p1 TAPP1 D1P1 VREFP VREFN PD VDDL VSS dac_driver
Xd1p2 TAPP2 D1P2 VREFP VREFN PD VDDL VSS dac_driver
Xd1p3 TAPP3 D1P3 VREFP VREFN PD VDDL VSS dac_driver
Xd1p4 TAPP4 D1P4 VREFP VREFN PD VDDL VSS dac_driver
Xd1n1 TAPN1 D1N1 VREFP VREFN PD VDDL VSS dac_driver
Xd1n2 TAPN2 D1N2 VREFP VREFN PD VDDL VSS dac_driver
Xd1n3 TAPN3 D1N3 VREFP VREFN PD VDDL VSS dac_driver
Xd1n4 TAPN4 D1N4 VREFP VREFN PD VDDL VSS dac_driver

Xd2p0 DAC2P0 D2P0 VREFP VREFN PD VDDL VSS dac_driver
Xd2p1 DAC2P1 D2P1 VREFP VREFN PD VDDL VSS dac_driver
Xd2n0 DAC2N0 D2N0 VREFP VREFN PD VDDL VSS dac_driver
Xd2n1 DAC2N1 D2N1 VREFP VREFN PD VDDL VSS dac_driver

* ------------------------------------------------------ reference decoupling ---

* 4 x 2.5 pF a pin against the 10 ohm source: the DAC steps of about
* 25 uA a unit then move the reference by well under 1 mV
Xcrefp1 VREFP VSS cap_cmim w=41u l=41u
Xcrefp2 VREFP VSS cap_cmim w=41u l=41u
Xcrefp3 VREFP VSS cap_cmim w=41u l=41u
Xcrefp4 VREFP VSS cap_cmim w=41u l=41u
Xcrefn1 VREFN VSS cap_cmim w=41u l=41u
Xcrefn2 VREFN VSS cap_cmim w=41u l=41u
Xcrefn3 VREFN VSS cap_cmim w=41u l=41u
Xcrefn4 VREFN VSS cap_cmim w=41u l=41u

* ------------------------------------------------------ wire loads, estimated ---

Cw_x1p  X1P   VSS 10f
Cw_x1n  X1N   VSS 10f
Cw_x2p  X2P   VSS 10f
Cw_x2n  X2N   VSS 10f
Cw_clk  CLKB  VSS 20f
Cw_cmp  CMPP  VSS 5f
Cw_cmpn CMPN  VSS 5f
Cw_d2p0 D2P0  VSS 10f
Cw_d2p1 D2P1  VSS 10f
Cw_d2n0 D2N0  VSS 10f
Cw_d2n1 D2N1  VSS 10f
Cw_d1p1 D1P1  VSS 10f
Cw_d1p2 D1P2  VSS 10f
Cw_d1p3 D1P3  VSS 10f
Cw_d1p4 D1P4  VSS 10f
Cw_d1n1 D1N1  VSS 10f
Cw_d1n2 D1N2  VSS 10f
Cw_d1n3 D1N3  VSS 10f
Cw_d1n4 D1N4  VSS 10f
Cw_rst  RST   VSS 10f
Cw_vcm  VCMREF VSS 10f

.ends modulator
