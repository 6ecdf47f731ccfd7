* ----------------------------------------------------------------------------
* control_rail.sp : switched rail and drivers of the control logic
* ----------------------------------------------------------------------------

* The control logic has a rail of its own, VDDC, so that its clock-edge
* current never reaches the DAC predrivers on VDDL. Its cells run in d_cosim,
* and the real cells here form ALIVE and drive REARM and READY_IN from VDDC.

.subckt control_rail VDD VSS PD BIAS_OK VDDC ALIVE REARM_IN REARM READY_IN READY

* ------------------------------------------------------------------ header ---

* 40 um, twenty fingers of 2 um: about 50 ohm at tt, so the 0.39 mA of the
* control cells (transistor netlist at tt, 4/4 input) drops 20 mV. Off it
* leaks 0.29 uA at ff, 1.32 V, 105 C (0.05 uA at tt), which the PD budget
* holds. The cells leak 3.5 uA there, so VDDC falls and the header carries
* its whole off current.
Xheader VDDC PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=20
+ ad=7.6p as=8.2p pd=47.6u ps=52.2u

* 2 pF (36.5 um x 36.5 um): the lowest VDDC at a clock edge is 1.107 V at
* tt, and 4 pF would gain only 20 mV more
Xdecap VDDC VSS cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------- drivers ---

* ALIVE (BIAS_OK and not PD) drives the 55 flop resets, 280 fF of pins
Xalive ALIVE PD BIAS_OK VDDC VSS sg13g2_nor2b_2

* buf_1 has the output stage of the sg13g2_dfrbpq_1 that drives each pin
Xrearm REARM REARM_IN VDDC VSS sg13g2_buf_1
Xready READY READY_IN VDDC VSS sg13g2_buf_1

.ends control_rail
