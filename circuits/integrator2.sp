* ----------------------------------------------------------------------------
* integrator2.sp : second active-RC integrator with DAC2 and feed-in
* ----------------------------------------------------------------------------

.subckt integrator2 X1P X1N D2P D2N INP INN OUTP OUTN VCMREF IBIAS RST PD VDD VSS
Xnet X1P X1N D2P D2N INP INN SUMC SUMD OUTP OUTN RST VDD VSS integrator2_network
Xamp SUMC SUMD OUTP OUTN VCMREF IBIAS PD VDD VSS opamp
.ends integrator2

* SUMC takes X1P, D2P and INP, and its capacitor returns to OUTN.

.subckt integrator2_network X1P X1N D2P D2N INP INN SUMC SUMD OUTP OUTN RST VDD VSS

* ---------------------------------------------------------- resistors ---
* rppd unit 16.67 kohm (w 1u, l 64.6u). R2 is three units and Rdac2 two.
* Rff is two shorter pieces, 33.03 kohm, because the 25 ohm source ahead of
* it also carries the integrator 1 input current.
XR2C1    X1P   R2C1  VSS rppd w=1u l=64.6u
XR2C2    R2C1  R2C2  VSS rppd w=1u l=64.6u
XR2C3    R2C2  SUMC  VSS rppd w=1u l=64.6u
XRDC1    D2P   RDC1  VSS rppd w=1u l=64.6u
XRDC2    RDC1  SUMC  VSS rppd w=1u l=64.6u
XRFC1    INP   RFC1  VSS rppd w=1u l=64.01u
XRFC2    RFC1  SUMC  VSS rppd w=1u l=64.01u
XR2D1    X1N   R2D1  VSS rppd w=1u l=64.6u
XR2D2    R2D1  R2D2  VSS rppd w=1u l=64.6u
XR2D3    R2D2  SUMD  VSS rppd w=1u l=64.6u
XRDD1    D2N   RDD1  VSS rppd w=1u l=64.6u
XRDD2    RDD1  SUMD  VSS rppd w=1u l=64.6u
XRFD1    INN   RFD1  VSS rppd w=1u l=64.01u
XRFD2    RFD1  SUMD  VSS rppd w=1u l=64.01u

* --------------------------------------------------------- capacitors ---
* C2 = 1.015 pF a side
XC2C     OUTN  SUMC  cap_cmim w=25.96u l=25.96u
XC2D     OUTP  SUMD  cap_cmim w=25.96u l=25.96u

* -------------------------------------------------------------- reset ---
XRSTI_P  RSTB  RST   VDD   VDD sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XRSTI_N  RSTB  RST   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XSWC_N   OUTN  RST   SUMC  VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XSWC_P   OUTN  RSTB  SUMC  VDD sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XSWD_N   OUTP  RST   SUMD  VSS sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XSWD_P   OUTP  RSTB  SUMD  VDD sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------- wire load estimates ---
CW_SUMC  SUMC  VSS 10f
CW_SUMD  SUMD  VSS 10f
CW_OUTP  OUTP  VSS 10f
CW_OUTN  OUTN  VSS 10f
CW_RSTB  RSTB  VSS 3f
.ends integrator2_network
