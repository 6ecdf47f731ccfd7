* ----------------------------------------------------------------------------
* integrator1.sp : first active-RC integrator with resonator input
* ----------------------------------------------------------------------------

.subckt integrator1 INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4 X2P X2N
+ OUTP OUTN VCMREF IBIAS RST PD VDD VSS
Xnet INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4 X2P X2N SUMA SUMB OUTP OUTN
+ RST VDD VSS integrator1_network
Xamp SUMA SUMB OUTP OUTN VCMREF IBIAS PD VDD VSS opamp_bare
.ends integrator1

* The passive network is its own cell so that the stability bench can open
* the loop at the opamp pins. SUMA takes INP, the P-side DAC taps and X2N,
* and its capacitor returns to OUTN.

.subckt integrator1_network INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4
+ X2P X2N SUMA SUMB OUTP OUTN RST VDD VSS

* ------------------------------------------------------------- input ---
* Every rsil piece is the same 1486.5 ohm unit (w 0.5u, l 109.1u, 18 ohm of
* it in the two heads), drawn interleaved with the DAC1 units. The narrow
* unit has a quarter of the body area of a 1u unit, which cuts the step
* delay of a 16-unit tap from 0.51 to about 0.17 T. Rin is four units:
* 5946 ohm drawn, 5980 ohm with the 25 ohm source.
XRINA1    INP      RINA1    VSS rsil w=0.5u l=109.1u
XRINA2    RINA1    RINA2    VSS rsil w=0.5u l=109.1u
XRINA3    RINA2    RINA3    VSS rsil w=0.5u l=109.1u
XRINA4    RINA3    SUMA     VSS rsil w=0.5u l=109.1u
XRINB1    INN      RINB1    VSS rsil w=0.5u l=109.1u
XRINB2    RINB1    RINB2    VSS rsil w=0.5u l=109.1u
XRINB3    RINB2    RINB3    VSS rsil w=0.5u l=109.1u
XRINB4    RINB3    SUMB     VSS rsil w=0.5u l=109.1u

* --------------------------------------------------------------- DAC1 ---
* A tap (q1 to q4) is sixteen units and a trim of the same width. The trim
* sets the Rin/Rdac1 ratio, which carries the gain correction. The loop
* model's G = 0.99131 gave 24.13 kohm a tap; with it the dc bench gave a
* gain error of +0.62, -0.26 and +0.77 % at tt, ss_cold and ff_hot, so the
* trim took 0.255 % off (24.07 kohm) to centre the corners. With a0 raised
* to 2.354 the model's G is 0.98977, and the tap follows it with the same
* 0.255 % off: 24.11 kohm, trim 321 ohm (length from sizing/resistors.py).
XRDA1_1   D1P1     TA1_1    VSS rsil w=0.5u l=109.1u
XRDA1_2   TA1_1    TA1_2    VSS rsil w=0.5u l=109.1u
XRDA1_3   TA1_2    TA1_3    VSS rsil w=0.5u l=109.1u
XRDA1_4   TA1_3    TA1_4    VSS rsil w=0.5u l=109.1u
XRDA1_5   TA1_4    TA1_5    VSS rsil w=0.5u l=109.1u
XRDA1_6   TA1_5    TA1_6    VSS rsil w=0.5u l=109.1u
XRDA1_7   TA1_6    TA1_7    VSS rsil w=0.5u l=109.1u
XRDA1_8   TA1_7    TA1_8    VSS rsil w=0.5u l=109.1u
XRDA1_9   TA1_8    TA1_9    VSS rsil w=0.5u l=109.1u
XRDA1_10  TA1_9    TA1_10   VSS rsil w=0.5u l=109.1u
XRDA1_11  TA1_10   TA1_11   VSS rsil w=0.5u l=109.1u
XRDA1_12  TA1_11   TA1_12   VSS rsil w=0.5u l=109.1u
XRDA1_13  TA1_12   TA1_13   VSS rsil w=0.5u l=109.1u
XRDA1_14  TA1_13   TA1_14   VSS rsil w=0.5u l=109.1u
XRDA1_15  TA1_14   TA1_15   VSS rsil w=0.5u l=109.1u
XRDA1_16  TA1_15   TA1_16   VSS rsil w=0.5u l=109.1u
XRDA1_T   TA1_16   SUMA     VSS rsil w=0.5u l=22.51u
XRDA2_1   D1P2     TA2_1    VSS rsil w=0.5u l=109.1u
XRDA2_2   TA2_1    TA2_2    VSS rsil w=0.5u l=109.1u
XRDA2_3   TA2_2    TA2_3    VSS rsil w=0.5u l=109.1u
XRDA2_4   TA2_3    TA2_4    VSS rsil w=0.5u l=109.1u
XRDA2_5   TA2_4    TA2_5    VSS rsil w=0.5u l=109.1u
XRDA2_6   TA2_5    TA2_6    VSS rsil w=0.5u l=109.1u
XRDA2_7   TA2_6    TA2_7    VSS rsil w=0.5u l=109.1u
XRDA2_8   TA2_7    TA2_8    VSS rsil w=0.5u l=109.1u
XRDA2_9   TA2_8    TA2_9    VSS rsil w=0.5u l=109.1u
XRDA2_10  TA2_9    TA2_10   VSS rsil w=0.5u l=109.1u
XRDA2_11  TA2_10   TA2_11   VSS rsil w=0.5u l=109.1u
XRDA2_12  TA2_11   TA2_12   VSS rsil w=0.5u l=109.1u
XRDA2_13  TA2_12   TA2_13   VSS rsil w=0.5u l=109.1u
XRDA2_14  TA2_13   TA2_14   VSS rsil w=0.5u l=109.1u
XRDA2_15  TA2_14   TA2_15   VSS rsil w=0.5u l=109.1u
XRDA2_16  TA2_15   TA2_16   VSS rsil w=0.5u l=109.1u
XRDA2_T   TA2_16   SUMA     VSS rsil w=0.5u l=22.51u
XRDA3_1   D1P3     TA3_1    VSS rsil w=0.5u l=109.1u
XRDA3_2   TA3_1    TA3_2    VSS rsil w=0.5u l=109.1u
XRDA3_3   TA3_2    TA3_3    VSS rsil w=0.5u l=109.1u
XRDA3_4   TA3_3    TA3_4    VSS rsil w=0.5u l=109.1u
XRDA3_5   TA3_4    TA3_5    VSS rsil w=0.5u l=109.1u
XRDA3_6   TA3_5    TA3_6    VSS rsil w=0.5u l=109.1u
XRDA3_7   TA3_6    TA3_7    VSS rsil w=0.5u l=109.1u
XRDA3_8   TA3_7    TA3_8    VSS rsil w=0.5u l=109.1u
XRDA3_9   TA3_8    TA3_9    VSS rsil w=0.5u l=109.1u
XRDA3_10  TA3_9    TA3_10   VSS rsil w=0.5u l=109.1u
XRDA3_11  TA3_10   TA3_11   VSS rsil w=0.5u l=109.1u
XRDA3_12  TA3_11   TA3_12   VSS rsil w=0.5u l=109.1u
XRDA3_13  TA3_12   TA3_13   VSS rsil w=0.5u l=109.1u
XRDA3_14  TA3_13   TA3_14   VSS rsil w=0.5u l=109.1u
XRDA3_15  TA3_14   TA3_15   VSS rsil w=0.5u l=109.1u
XRDA3_16  TA3_15   TA3_16   VSS rsil w=0.5u l=109.1u
XRDA3_T   TA3_16   SUMA     VSS rsil w=0.5u l=22.51u
XRDA4_1   D1P4     TA4_1    VSS rsil w=0.5u l=109.1u
XRDA4_2   TA4_1    TA4_2    VSS rsil w=0.5u l=109.1u
XRDA4_3   TA4_2    TA4_3    VSS rsil w=0.5u l=109.1u
XRDA4_4   TA4_3    TA4_4    VSS rsil w=0.5u l=109.1u
XRDA4_5   TA4_4    TA4_5    VSS rsil w=0.5u l=109.1u
XRDA4_6   TA4_5    TA4_6    VSS rsil w=0.5u l=109.1u
XRDA4_7   TA4_6    TA4_7    VSS rsil w=0.5u l=109.1u
XRDA4_8   TA4_7    TA4_8    VSS rsil w=0.5u l=109.1u
XRDA4_9   TA4_8    TA4_9    VSS rsil w=0.5u l=109.1u
XRDA4_10  TA4_9    TA4_10   VSS rsil w=0.5u l=109.1u
XRDA4_11  TA4_10   TA4_11   VSS rsil w=0.5u l=109.1u
XRDA4_12  TA4_11   TA4_12   VSS rsil w=0.5u l=109.1u
XRDA4_13  TA4_12   TA4_13   VSS rsil w=0.5u l=109.1u
XRDA4_14  TA4_13   TA4_14   VSS rsil w=0.5u l=109.1u
XRDA4_15  TA4_14   TA4_15   VSS rsil w=0.5u l=109.1u
XRDA4_16  TA4_15   TA4_16   VSS rsil w=0.5u l=109.1u
XRDA4_T   TA4_16   SUMA     VSS rsil w=0.5u l=22.51u
XRDB1_1   D1N1     TB1_1    VSS rsil w=0.5u l=109.1u
XRDB1_2   TB1_1    TB1_2    VSS rsil w=0.5u l=109.1u
XRDB1_3   TB1_2    TB1_3    VSS rsil w=0.5u l=109.1u
XRDB1_4   TB1_3    TB1_4    VSS rsil w=0.5u l=109.1u
XRDB1_5   TB1_4    TB1_5    VSS rsil w=0.5u l=109.1u
XRDB1_6   TB1_5    TB1_6    VSS rsil w=0.5u l=109.1u
XRDB1_7   TB1_6    TB1_7    VSS rsil w=0.5u l=109.1u
XRDB1_8   TB1_7    TB1_8    VSS rsil w=0.5u l=109.1u
XRDB1_9   TB1_8    TB1_9    VSS rsil w=0.5u l=109.1u
XRDB1_10  TB1_9    TB1_10   VSS rsil w=0.5u l=109.1u
XRDB1_11  TB1_10   TB1_11   VSS rsil w=0.5u l=109.1u
XRDB1_12  TB1_11   TB1_12   VSS rsil w=0.5u l=109.1u
XRDB1_13  TB1_12   TB1_13   VSS rsil w=0.5u l=109.1u
XRDB1_14  TB1_13   TB1_14   VSS rsil w=0.5u l=109.1u
XRDB1_15  TB1_14   TB1_15   VSS rsil w=0.5u l=109.1u
XRDB1_16  TB1_15   TB1_16   VSS rsil w=0.5u l=109.1u
XRDB1_T   TB1_16   SUMB     VSS rsil w=0.5u l=22.51u
XRDB2_1   D1N2     TB2_1    VSS rsil w=0.5u l=109.1u
XRDB2_2   TB2_1    TB2_2    VSS rsil w=0.5u l=109.1u
XRDB2_3   TB2_2    TB2_3    VSS rsil w=0.5u l=109.1u
XRDB2_4   TB2_3    TB2_4    VSS rsil w=0.5u l=109.1u
XRDB2_5   TB2_4    TB2_5    VSS rsil w=0.5u l=109.1u
XRDB2_6   TB2_5    TB2_6    VSS rsil w=0.5u l=109.1u
XRDB2_7   TB2_6    TB2_7    VSS rsil w=0.5u l=109.1u
XRDB2_8   TB2_7    TB2_8    VSS rsil w=0.5u l=109.1u
XRDB2_9   TB2_8    TB2_9    VSS rsil w=0.5u l=109.1u
XRDB2_10  TB2_9    TB2_10   VSS rsil w=0.5u l=109.1u
XRDB2_11  TB2_10   TB2_11   VSS rsil w=0.5u l=109.1u
XRDB2_12  TB2_11   TB2_12   VSS rsil w=0.5u l=109.1u
XRDB2_13  TB2_12   TB2_13   VSS rsil w=0.5u l=109.1u
XRDB2_14  TB2_13   TB2_14   VSS rsil w=0.5u l=109.1u
XRDB2_15  TB2_14   TB2_15   VSS rsil w=0.5u l=109.1u
XRDB2_16  TB2_15   TB2_16   VSS rsil w=0.5u l=109.1u
XRDB2_T   TB2_16   SUMB     VSS rsil w=0.5u l=22.51u
XRDB3_1   D1N3     TB3_1    VSS rsil w=0.5u l=109.1u
XRDB3_2   TB3_1    TB3_2    VSS rsil w=0.5u l=109.1u
XRDB3_3   TB3_2    TB3_3    VSS rsil w=0.5u l=109.1u
XRDB3_4   TB3_3    TB3_4    VSS rsil w=0.5u l=109.1u
XRDB3_5   TB3_4    TB3_5    VSS rsil w=0.5u l=109.1u
XRDB3_6   TB3_5    TB3_6    VSS rsil w=0.5u l=109.1u
XRDB3_7   TB3_6    TB3_7    VSS rsil w=0.5u l=109.1u
XRDB3_8   TB3_7    TB3_8    VSS rsil w=0.5u l=109.1u
XRDB3_9   TB3_8    TB3_9    VSS rsil w=0.5u l=109.1u
XRDB3_10  TB3_9    TB3_10   VSS rsil w=0.5u l=109.1u
XRDB3_11  TB3_10   TB3_11   VSS rsil w=0.5u l=109.1u
XRDB3_12  TB3_11   TB3_12   VSS rsil w=0.5u l=109.1u
XRDB3_13  TB3_12   TB3_13   VSS rsil w=0.5u l=109.1u
XRDB3_14  TB3_13   TB3_14   VSS rsil w=0.5u l=109.1u
XRDB3_15  TB3_14   TB3_15   VSS rsil w=0.5u l=109.1u
XRDB3_16  TB3_15   TB3_16   VSS rsil w=0.5u l=109.1u
XRDB3_T   TB3_16   SUMB     VSS rsil w=0.5u l=22.51u
XRDB4_1   D1N4     TB4_1    VSS rsil w=0.5u l=109.1u
XRDB4_2   TB4_1    TB4_2    VSS rsil w=0.5u l=109.1u
XRDB4_3   TB4_2    TB4_3    VSS rsil w=0.5u l=109.1u
XRDB4_4   TB4_3    TB4_4    VSS rsil w=0.5u l=109.1u
XRDB4_5   TB4_4    TB4_5    VSS rsil w=0.5u l=109.1u
XRDB4_6   TB4_5    TB4_6    VSS rsil w=0.5u l=109.1u
XRDB4_7   TB4_6    TB4_7    VSS rsil w=0.5u l=109.1u
XRDB4_8   TB4_7    TB4_8    VSS rsil w=0.5u l=109.1u
XRDB4_9   TB4_8    TB4_9    VSS rsil w=0.5u l=109.1u
XRDB4_10  TB4_9    TB4_10   VSS rsil w=0.5u l=109.1u
XRDB4_11  TB4_10   TB4_11   VSS rsil w=0.5u l=109.1u
XRDB4_12  TB4_11   TB4_12   VSS rsil w=0.5u l=109.1u
XRDB4_13  TB4_12   TB4_13   VSS rsil w=0.5u l=109.1u
XRDB4_14  TB4_13   TB4_14   VSS rsil w=0.5u l=109.1u
XRDB4_15  TB4_14   TB4_15   VSS rsil w=0.5u l=109.1u
XRDB4_16  TB4_15   TB4_16   VSS rsil w=0.5u l=109.1u
XRDB4_T   TB4_16   SUMB     VSS rsil w=0.5u l=22.51u

* ---------------------------------------------------------- resonator ---
* Rg (rppd) = 42.65 kohm, four pieces of 10.66 kohm, narrow to fit a bank column
XRGA1     X2N      RGA1     VSS rppd w=0.5u l=20.72u
XRGA2     RGA1     RGA2     VSS rppd w=0.5u l=20.72u
XRGA3     RGA2     RGA3     VSS rppd w=0.5u l=20.72u
XRGA4     RGA3     SUMA     VSS rppd w=0.5u l=20.72u
XRGB1     X2P      RGB1     VSS rppd w=0.5u l=20.72u
XRGB2     RGB1     RGB2     VSS rppd w=0.5u l=20.72u
XRGB3     RGB2     RGB3     VSS rppd w=0.5u l=20.72u
XRGB4     RGB3     SUMB     VSS rppd w=0.5u l=20.72u

* --------------------------------------------------------- capacitors ---
* C1 = 7.61 pF a side, six 1.27 pF units, common centroid in the layout
XC1A1     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1A2     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1A3     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1A4     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1A5     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1A6     OUTN     SUMA     cap_cmim w=29.08u l=29.08u
XC1B1     OUTP     SUMB     cap_cmim w=29.08u l=29.08u
XC1B2     OUTP     SUMB     cap_cmim w=29.08u l=29.08u
XC1B3     OUTP     SUMB     cap_cmim w=29.08u l=29.08u
XC1B4     OUTP     SUMB     cap_cmim w=29.08u l=29.08u
XC1B5     OUTP     SUMB     cap_cmim w=29.08u l=29.08u
XC1B6     OUTP     SUMB     cap_cmim w=29.08u l=29.08u

* -------------------------------------------------------------- reset ---
* At 1.08 V a 0.6 V node leaves both halves of the gate under 0.5 V of
* drive, so each side is 20u + 20u: about 2 kohm and 15 ns with C1 at ss.
XRSTI_P   RSTB  RST   VDD   VDD sg13_lv_pmos w=1u  l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRSTI_N   RSTB  RST   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XSWA_N    OUTN  RST   SUMA  VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWA_P    OUTN  RSTB  SUMA  VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWB_N    OUTP  RST   SUMB  VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWB_P    OUTP  RSTB  SUMB  VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u

.ends integrator1_network
