* ----------------------------------------------------------------------------
* integrator1.sp : first active-RC integrator with resonator input
* ----------------------------------------------------------------------------

.subckt integrator1 INP INN D1P0 D1P1 D1P2 D1P3 D1N0 D1N1 D1N2 D1N3 X2P X2N
+ OUTP OUTN VCMREF IBIAS RST PD VDD VSS
Xnet INP INN D1P0 D1P1 D1P2 D1P3 D1N0 D1N1 D1N2 D1N3 X2P X2N SUMA SUMB OUTP OUTN
+ RST VDD VSS integrator1_network
Xamp SUMA SUMB OUTP OUTN VCMREF IBIAS PD VDD VSS opamp
.ends integrator1

* The passive network is its own cell so that the stability bench can open
* the loop at the opamp pins. SUMA takes INP, the P-side DAC taps and X2N,
* and its capacitor returns to OUTN.

.subckt integrator1_network INP INN D1P0 D1P1 D1P2 D1P3 D1N0 D1N1 D1N2 D1N3
+ X2P X2N SUMA SUMB OUTP OUTN RST VDD VSS

* ------------------------------------------------------------- input ---
* Every rsil piece is the same 1486.5 ohm unit (w 1u, l 215.3u, 9 ohm of it
* in the two heads). Rin is two units: 2973 ohm drawn, 3000 ohm with the
* 25 ohm source and the feed-in current that shares it.
XRINA1   INP    RINA   VSS rsil w=1u l=215.3u
XRINA2   RINA   SUMA   VSS rsil w=1u l=215.3u
XRINB1   INN    RINB   VSS rsil w=1u l=215.3u
XRINB2   RINB   SUMB   VSS rsil w=1u l=215.3u

* --------------------------------------------------------------- DAC1 ---
* A tap is eight units and a 108 ohm trim of the same width: 12.0 kohm.
XRDA0_1  D1P0     TA0_1    VSS rsil w=1u l=215.3u
XRDA0_2  TA0_1    TA0_2    VSS rsil w=1u l=215.3u
XRDA0_3  TA0_2    TA0_3    VSS rsil w=1u l=215.3u
XRDA0_4  TA0_3    TA0_4    VSS rsil w=1u l=215.3u
XRDA0_5  TA0_4    TA0_5    VSS rsil w=1u l=215.3u
XRDA0_6  TA0_5    TA0_6    VSS rsil w=1u l=215.3u
XRDA0_7  TA0_6    TA0_7    VSS rsil w=1u l=215.3u
XRDA0_8  TA0_7    TA0_8    VSS rsil w=1u l=215.3u
XRDA0_T  TA0_8    SUMA     VSS rsil w=1u l=14.43u
XRDA1_1  D1P1     TA1_1    VSS rsil w=1u l=215.3u
XRDA1_2  TA1_1    TA1_2    VSS rsil w=1u l=215.3u
XRDA1_3  TA1_2    TA1_3    VSS rsil w=1u l=215.3u
XRDA1_4  TA1_3    TA1_4    VSS rsil w=1u l=215.3u
XRDA1_5  TA1_4    TA1_5    VSS rsil w=1u l=215.3u
XRDA1_6  TA1_5    TA1_6    VSS rsil w=1u l=215.3u
XRDA1_7  TA1_6    TA1_7    VSS rsil w=1u l=215.3u
XRDA1_8  TA1_7    TA1_8    VSS rsil w=1u l=215.3u
XRDA1_T  TA1_8    SUMA     VSS rsil w=1u l=14.43u
XRDA2_1  D1P2     TA2_1    VSS rsil w=1u l=215.3u
XRDA2_2  TA2_1    TA2_2    VSS rsil w=1u l=215.3u
XRDA2_3  TA2_2    TA2_3    VSS rsil w=1u l=215.3u
XRDA2_4  TA2_3    TA2_4    VSS rsil w=1u l=215.3u
XRDA2_5  TA2_4    TA2_5    VSS rsil w=1u l=215.3u
XRDA2_6  TA2_5    TA2_6    VSS rsil w=1u l=215.3u
XRDA2_7  TA2_6    TA2_7    VSS rsil w=1u l=215.3u
XRDA2_8  TA2_7    TA2_8    VSS rsil w=1u l=215.3u
XRDA2_T  TA2_8    SUMA     VSS rsil w=1u l=14.43u
XRDA3_1  D1P3     TA3_1    VSS rsil w=1u l=215.3u
XRDA3_2  TA3_1    TA3_2    VSS rsil w=1u l=215.3u
XRDA3_3  TA3_2    TA3_3    VSS rsil w=1u l=215.3u
XRDA3_4  TA3_3    TA3_4    VSS rsil w=1u l=215.3u
XRDA3_5  TA3_4    TA3_5    VSS rsil w=1u l=215.3u
XRDA3_6  TA3_5    TA3_6    VSS rsil w=1u l=215.3u
XRDA3_7  TA3_6    TA3_7    VSS rsil w=1u l=215.3u
XRDA3_8  TA3_7    TA3_8    VSS rsil w=1u l=215.3u
XRDA3_T  TA3_8    SUMA     VSS rsil w=1u l=14.43u
XRDB0_1  D1N0     TB0_1    VSS rsil w=1u l=215.3u
XRDB0_2  TB0_1    TB0_2    VSS rsil w=1u l=215.3u
XRDB0_3  TB0_2    TB0_3    VSS rsil w=1u l=215.3u
XRDB0_4  TB0_3    TB0_4    VSS rsil w=1u l=215.3u
XRDB0_5  TB0_4    TB0_5    VSS rsil w=1u l=215.3u
XRDB0_6  TB0_5    TB0_6    VSS rsil w=1u l=215.3u
XRDB0_7  TB0_6    TB0_7    VSS rsil w=1u l=215.3u
XRDB0_8  TB0_7    TB0_8    VSS rsil w=1u l=215.3u
XRDB0_T  TB0_8    SUMB     VSS rsil w=1u l=14.43u
XRDB1_1  D1N1     TB1_1    VSS rsil w=1u l=215.3u
XRDB1_2  TB1_1    TB1_2    VSS rsil w=1u l=215.3u
XRDB1_3  TB1_2    TB1_3    VSS rsil w=1u l=215.3u
XRDB1_4  TB1_3    TB1_4    VSS rsil w=1u l=215.3u
XRDB1_5  TB1_4    TB1_5    VSS rsil w=1u l=215.3u
XRDB1_6  TB1_5    TB1_6    VSS rsil w=1u l=215.3u
XRDB1_7  TB1_6    TB1_7    VSS rsil w=1u l=215.3u
XRDB1_8  TB1_7    TB1_8    VSS rsil w=1u l=215.3u
XRDB1_T  TB1_8    SUMB     VSS rsil w=1u l=14.43u
XRDB2_1  D1N2     TB2_1    VSS rsil w=1u l=215.3u
XRDB2_2  TB2_1    TB2_2    VSS rsil w=1u l=215.3u
XRDB2_3  TB2_2    TB2_3    VSS rsil w=1u l=215.3u
XRDB2_4  TB2_3    TB2_4    VSS rsil w=1u l=215.3u
XRDB2_5  TB2_4    TB2_5    VSS rsil w=1u l=215.3u
XRDB2_6  TB2_5    TB2_6    VSS rsil w=1u l=215.3u
XRDB2_7  TB2_6    TB2_7    VSS rsil w=1u l=215.3u
XRDB2_8  TB2_7    TB2_8    VSS rsil w=1u l=215.3u
XRDB2_T  TB2_8    SUMB     VSS rsil w=1u l=14.43u
XRDB3_1  D1N3     TB3_1    VSS rsil w=1u l=215.3u
XRDB3_2  TB3_1    TB3_2    VSS rsil w=1u l=215.3u
XRDB3_3  TB3_2    TB3_3    VSS rsil w=1u l=215.3u
XRDB3_4  TB3_3    TB3_4    VSS rsil w=1u l=215.3u
XRDB3_5  TB3_4    TB3_5    VSS rsil w=1u l=215.3u
XRDB3_6  TB3_5    TB3_6    VSS rsil w=1u l=215.3u
XRDB3_7  TB3_6    TB3_7    VSS rsil w=1u l=215.3u
XRDB3_8  TB3_7    TB3_8    VSS rsil w=1u l=215.3u
XRDB3_T  TB3_8    SUMB     VSS rsil w=1u l=14.43u

* ---------------------------------------------------------- resonator ---
* Rg = 164.8 kohm (rppd), four pieces of 41.2 kohm
XRGA1    X2N    RGA1   VSS rppd w=1u l=160.14u
XRGA2    RGA1   RGA2   VSS rppd w=1u l=160.14u
XRGA3    RGA2   RGA3   VSS rppd w=1u l=160.14u
XRGA4    RGA3   SUMA   VSS rppd w=1u l=160.14u
XRGB1    X2P    RGB1   VSS rppd w=1u l=160.14u
XRGB2    RGB1   RGB2   VSS rppd w=1u l=160.14u
XRGB3    RGB2   RGB3   VSS rppd w=1u l=160.14u
XRGB4    RGB3   SUMB   VSS rppd w=1u l=160.14u

* --------------------------------------------------------- capacitors ---
* C1 = 7.44 pF a side, six 1.24 pF units
XC1A1    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1A2    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1A3    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1A4    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1A5    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1A6    OUTN  SUMA  cap_cmim w=28.7u l=28.7u
XC1B1    OUTP  SUMB  cap_cmim w=28.7u l=28.7u
XC1B2    OUTP  SUMB  cap_cmim w=28.7u l=28.7u
XC1B3    OUTP  SUMB  cap_cmim w=28.7u l=28.7u
XC1B4    OUTP  SUMB  cap_cmim w=28.7u l=28.7u
XC1B5    OUTP  SUMB  cap_cmim w=28.7u l=28.7u
XC1B6    OUTP  SUMB  cap_cmim w=28.7u l=28.7u

* -------------------------------------------------------------- reset ---
* At 1.08 V a 0.6 V node leaves both halves of the gate under 0.5 V of
* drive, so each side is 20u + 20u: about 2 kohm and 13 ns with C1 at ss.
XRSTI_P  RSTB  RST   VDD   VDD sg13_lv_pmos w=1u  l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRSTI_N  RSTB  RST   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XSWA_N   OUTN  RST   SUMA  VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWA_P   OUTN  RSTB  SUMA  VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWB_N   OUTP  RST   SUMB  VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XSWB_P   OUTP  RSTB  SUMB  VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u

* ------------------------------------------------- wire load estimates ---
CW_SUMA  SUMA  VSS 20f
CW_SUMB  SUMB  VSS 20f
CW_OUTP  OUTP  VSS 10f
CW_OUTN  OUTN  VSS 10f
CW_RSTB  RSTB  VSS 5f
.ends integrator1_network
