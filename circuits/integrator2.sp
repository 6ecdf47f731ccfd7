* ----------------------------------------------------------------------------
* integrator2.sp : second active-RC integrator with DAC2 and feed-in
* ----------------------------------------------------------------------------

.subckt integrator2 X1P X1N D2P0 D2P1 D2N0 D2N1 INP INN OUTP OUTN VCMREF IBIAS RST PD
+ VDD VSS
Xnet X1P X1N D2P0 D2P1 D2N0 D2N1 INP INN SUMC SUMD OUTP OUTN RST VDD VSS
+ integrator2_network
Xamp SUMC SUMD OUTP OUTN VCMREF IBIAS PD VDD VSS opamp
.ends integrator2

* SUMC takes X1P, the P-side DAC2 taps and INP, and its capacitor returns
* to OUTN.

.subckt integrator2_network X1P X1N D2P0 D2P1 D2N0 D2N1 INP INN SUMC SUMD OUTP OUTN
+ RST VDD VSS

* -------------------------------------------------------------- R2 ---
* rppd, 10.50 kohm: the in-band gain follows C1 R2
XR2C1     X1P      R2C1     VSS rppd w=1u l=20.16u
XR2C2     R2C1     SUMC     VSS rppd w=1u l=20.16u
XR2D1     X1N      R2D1     VSS rppd w=1u l=20.16u
XR2D2     R2D1     SUMD     VSS rppd w=1u l=20.16u

* -------------------------------------------------------------- DAC2 ---
* rsil like Rin, so the inner loop gain tracks the input path. Tap q0 is
* 18.58 kohm (a0 = 2.354, raised 15 % from the reviewed point so that the
* inner path holds the bursts at ss_cold) and tap q1 97.17 kohm
* differential (a1 = 0.45).
* The kit model puts each unit's body capacitance on its heads, so a unit
* chain lags like an RC line, about R C / 6, which grows as w^2 R^2. The
* units are 0.5 um wide (the kit's least rsil width) to keep that lag a
* small part of the clock: unit sheet 6.73 ohm/sq plus 18 ohm of heads.
* Tap q0: a T network, since a chain of four 5.343 kohm units lags 0.13 T
* at tt, enough to break the runs of 4 at the corners. Series arms
* Ra = Rb = 5.0 kohm (one unit each); the shunt between the two sides'
* middle nodes, Rs = 5.83 kohm, is Rs/2 to the differential ground, so
* R = Ra + Rb + Ra Rb / (Rs/2) = 18.58 kohm. A driver's on-resistance
* counts 1 + Rb / (Rs/2) = 2.7 times (about 0.3 % of a0 at 20 ohm).
* Steady current from the driver 44 uA a side.
XRDC0_1   D2P0     TNC      VSS rsil w=0.5u l=370.1u
XRDC0_2   TNC      SUMC     VSS rsil w=0.5u l=370.1u
XRDD0_1   D2N0     TND      VSS rsil w=0.5u l=370.1u
XRDD0_2   TND      SUMD     VSS rsil w=0.5u l=370.1u
XRTS0     TNC      TND      VSS rsil w=0.5u l=431.4u
* Tap q1: a T network too, since a 97 kohm chain of units lags 6.8 T at tt.
* Series arms Ra = Rb = 10 kohm (two 5.0 kohm units each); the shunt
* between the two sides' middle nodes, Rs = 2.59 kohm, is Rs/2 to the
* differential ground, so R = Ra + Rb + Ra Rb / (Rs/2) = 97.17 kohm.
* Steady current from the driver 27 uA a side; step lag 0.067 T at tt.
XRDC1_1   D2P1     RDC1_1   VSS rsil w=0.5u l=370.1u
XRDC1_2   RDC1_1   TMC      VSS rsil w=0.5u l=370.1u
XRDC1_3   TMC      RDC1_3   VSS rsil w=0.5u l=370.1u
XRDC1_4   RDC1_3   SUMC     VSS rsil w=0.5u l=370.1u
XRDD1_1   D2N1     RDD1_1   VSS rsil w=0.5u l=370.1u
XRDD1_2   RDD1_1   TMD      VSS rsil w=0.5u l=370.1u
XRDD1_3   TMD      RDD1_3   VSS rsil w=0.5u l=370.1u
XRDD1_4   RDD1_3   SUMD     VSS rsil w=0.5u l=370.1u
XRTS1     TMC      TMD      VSS rsil w=0.5u l=191.2u

* ----------------------------------------------------------- feed-in ---
* Rff (rsil) 16.06 kohm drawn, 16.15 kohm with the 25 ohm source, which
* also carries the integrator 1 input current. Four 4.014 kohm units 0.5 um
* wide, for the same reason as DAC2: step lag 0.074 T at tt (was 0.21 T).
XRFC1     INP      RFC1     VSS rsil w=0.5u l=296.9u
XRFC2     RFC1     RFC2     VSS rsil w=0.5u l=296.9u
XRFC3     RFC2     RFC3     VSS rsil w=0.5u l=296.9u
XRFC4     RFC3     SUMC     VSS rsil w=0.5u l=296.9u
XRFD1     INN      RFD1     VSS rsil w=0.5u l=296.9u
XRFD2     RFD1     RFD2     VSS rsil w=0.5u l=296.9u
XRFD3     RFD2     RFD3     VSS rsil w=0.5u l=296.9u
XRFD4     RFD3     SUMD     VSS rsil w=0.5u l=296.9u

* --------------------------------------------------------- capacitors ---
* C2 = 4.0 pF a side, two 2 pF units
XC2C1     OUTN     SUMC     cap_cmim w=36.51u l=36.51u
XC2C2     OUTN     SUMC     cap_cmim w=36.51u l=36.51u
XC2D1     OUTP     SUMD     cap_cmim w=36.51u l=36.51u
XC2D2     OUTP     SUMD     cap_cmim w=36.51u l=36.51u

* -------------------------------------------------------------- reset ---
* In reset the DAC2 taps still drive their preset (about 17 uA a side), and
* that current flows through the switch across C2, so C2 is released
* holding 2 I Rsw of x2. At ss, 1.08 V, 0 C the gates have only 0.48 V
* over the 0.6 V common mode: 8 um switches gave about 4.5 kohm and 155 mV
* of x2 at release, twice the cycle's swing. 64 um gives about 0.6 kohm,
* some 20 mV. When off, each gate sits 0.6 V beyond its source, so the
* wider switch adds no leakage across C2 worth counting; it adds about
* 0.1 pF on each summing node against C2 of 4 pF.
XRSTI_P   RSTB  RST   VDD   VDD sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ drives 64 um of PMOS gate
XRSTI_N   RSTB  RST   VSS   VSS sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XSWC_N    OUTN  RST   SUMC  VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XSWC_P    OUTN  RSTB  SUMC  VDD sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XSWD_N    OUTP  RST   SUMD  VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XSWD_P    OUTP  RSTB  SUMD  VDD sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* ------------------------------------------------- wire load estimates ---
CW_SUMC   SUMC  VSS 15f
CW_SUMD   SUMD  VSS 15f
CW_OUTP   OUTP  VSS 10f
CW_OUTN   OUTN  VSS 10f
CW_RSTB   RSTB  VSS 5f
.ends integrator2_network
