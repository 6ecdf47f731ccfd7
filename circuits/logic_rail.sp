* ----------------------------------------------------------------------------
* logic_rail.sp : switched logic rail and its power-down clamps
* ----------------------------------------------------------------------------

* DOUT_IN, RUN_IN and READY_IN come from the logic on VDDL, and DOUT, RUN
* and READY leave on VDD. Each clamp is an AND2 with PD_B on the NMOS at
* VSS, so a floating input draws no crowbar current in PD, and it leaks
* through one 1.12 um PMOS only (about 9 nA at ff, 1.32 V, 105 C). The DAC
* drivers sit on VDDL with the logic, so their inputs need no clamp.

.subckt logic_rail VDD VSS PD VDDL DOUT_IN DOUT RUN_IN RUN READY_IN READY

* ------------------------------------------------------------------ header ---

* 20 um at minimum length is the most the PD budget allows: off, it leaks
* about 146 nA at ff, 1.32 V, 105 C. On, it is about 100 ohm at tt (ten
* fingers of 2 um), so the logic's 0.1 mA drops about 10 mV and the 0.25 mA
* of the budget would drop 25 mV. Diffusions are 0.38 um between fingers and
* 0.34 um at the ends, as in the kit's cells.
Xheader VDDL PD VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10
+ ad=3.8p as=4.4p pd=23.8u ps=28.4u

* about 1 pF (26 um x 26 um at 1.5 fF/um2) carries the clock-edge charge
Xdecap VDDL VSS cap_cmim w=26u l=26u

* ---------------------------------------------------------------- clamps ---

Xpdb   PD_B  PD       VDD VSS sg13g2_inv_1
Xdout  DOUT  DOUT_IN  PD_B VDD VSS sg13g2_and2_1
Xrun   RUN   RUN_IN   PD_B VDD VSS sg13g2_and2_1
Xready READY READY_IN PD_B VDD VSS sg13g2_and2_1

.ends logic_rail
