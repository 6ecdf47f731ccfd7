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
* 21.37 kohm (a0 = 2.047) and tap q1 97.2 kohm (a1 = 0.45).
XRDC0_1   D2P0     RDC0_1   VSS rsil w=1u l=777.1u
XRDC0_2   RDC0_1   RDC0_2   VSS rsil w=1u l=777.1u
XRDC0_3   RDC0_2   RDC0_3   VSS rsil w=1u l=777.1u
XRDC0_4   RDC0_3   SUMC     VSS rsil w=1u l=777.1u
XRDD0_1   D2N0     RDD0_1   VSS rsil w=1u l=777.1u
XRDD0_2   RDD0_1   RDD0_2   VSS rsil w=1u l=777.1u
XRDD0_3   RDD0_2   RDD0_3   VSS rsil w=1u l=777.1u
XRDD0_4   RDD0_3   SUMD     VSS rsil w=1u l=777.1u
XRDC1_1   D2P1     RDC1_1   VSS rsil w=1u l=1769.2u
XRDC1_2   RDC1_1   RDC1_2   VSS rsil w=1u l=1769.2u
XRDC1_3   RDC1_2   RDC1_3   VSS rsil w=1u l=1769.2u
XRDC1_4   RDC1_3   RDC1_4   VSS rsil w=1u l=1769.2u
XRDC1_5   RDC1_4   RDC1_5   VSS rsil w=1u l=1769.2u
XRDC1_6   RDC1_5   RDC1_6   VSS rsil w=1u l=1769.2u
XRDC1_7   RDC1_6   RDC1_7   VSS rsil w=1u l=1769.2u
XRDC1_8   RDC1_7   SUMC     VSS rsil w=1u l=1769.2u
XRDD1_1   D2N1     RDD1_1   VSS rsil w=1u l=1769.2u
XRDD1_2   RDD1_1   RDD1_2   VSS rsil w=1u l=1769.2u
XRDD1_3   RDD1_2   RDD1_3   VSS rsil w=1u l=1769.2u
XRDD1_4   RDD1_3   RDD1_4   VSS rsil w=1u l=1769.2u
XRDD1_5   RDD1_4   RDD1_5   VSS rsil w=1u l=1769.2u
XRDD1_6   RDD1_5   RDD1_6   VSS rsil w=1u l=1769.2u
XRDD1_7   RDD1_6   RDD1_7   VSS rsil w=1u l=1769.2u
XRDD1_8   RDD1_7   SUMD     VSS rsil w=1u l=1769.2u

* ----------------------------------------------------------- feed-in ---
* Rff (rsil) 16.06 kohm drawn, 16.15 kohm with the 25 ohm source, which
* also carries the integrator 1 input current
XRFC1     INP      RFC1     VSS rsil w=1u l=583.7u
XRFC2     RFC1     RFC2     VSS rsil w=1u l=583.7u
XRFC3     RFC2     RFC3     VSS rsil w=1u l=583.7u
XRFC4     RFC3     SUMC     VSS rsil w=1u l=583.7u
XRFD1     INN      RFD1     VSS rsil w=1u l=583.7u
XRFD2     RFD1     RFD2     VSS rsil w=1u l=583.7u
XRFD3     RFD2     RFD3     VSS rsil w=1u l=583.7u
XRFD4     RFD3     SUMD     VSS rsil w=1u l=583.7u

* --------------------------------------------------------- capacitors ---
* C2 = 4.0 pF a side, two 2 pF units
XC2C1     OUTN     SUMC     cap_cmim w=36.51u l=36.51u
XC2C2     OUTN     SUMC     cap_cmim w=36.51u l=36.51u
XC2D1     OUTP     SUMD     cap_cmim w=36.51u l=36.51u
XC2D2     OUTP     SUMD     cap_cmim w=36.51u l=36.51u

* -------------------------------------------------------------- reset ---
* 4 pF shorted through 8u + 8u: about 1 kohm and 4 ns at ss
XRSTI_P   RSTB  RST   VDD   VDD sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XRSTI_N   RSTB  RST   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XSWC_N    OUTN  RST   SUMC  VSS sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u
XSWC_P    OUTN  RSTB  SUMC  VDD sg13_lv_pmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u
XSWD_N    OUTP  RST   SUMD  VSS sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u
XSWD_P    OUTP  RSTB  SUMD  VDD sg13_lv_pmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u

* ------------------------------------------------- wire load estimates ---
CW_SUMC   SUMC  VSS 15f
CW_SUMD   SUMD  VSS 15f
CW_OUTP   OUTP  VSS 10f
CW_OUTN   OUTN  VSS 10f
CW_RSTB   RSTB  VSS 3f
.ends integrator2_network
