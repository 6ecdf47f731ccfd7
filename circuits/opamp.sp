* ----------------------------------------------------------------------------
* opamp.sp : two-stage Miller opamp with output CMFB
* ----------------------------------------------------------------------------

.subckt opamp INP INN OUTP OUTN VCMREF IBIAS PD VDD VSS
Xcore INP INN OUTP OUTN CMC G2P G2N IBIAS PDB PD VDD VSS opamp_core
Xcmfb OUTP OUTN VCMREF CMC IBIAS PDB VDD VSS opamp_cmfb

* ------------------------------------------------- wire load estimates ---
CW_G2P  G2P   VSS   5f
CW_G2N  G2N   VSS   5f
CW_OUTP OUTP  VSS   10f
CW_OUTN OUTN  VSS   10f
CW_BIAS IBIAS VSS   20f
CW_CMC  CMC   VSS   5f
.ends opamp

* The drawn integrator brings its own extracted wiring, so it takes the
* opamp without the estimates above.

.subckt opamp_bare INP INN OUTP OUTN VCMREF IBIAS PD VDD VSS
Xcore INP INN OUTP OUTN CMC G2P G2N IBIAS PDB PD VDD VSS opamp_core
Xcmfb OUTP OUTN VCMREF CMC IBIAS PDB VDD VSS opamp_cmfb
.ends opamp_bare

* The core and the CMFB are separate cells so that the stability benches can
* break both loops at the output pins while the sense network stays on the
* load side.

.subckt opamp_core INP INN OUTP OUTN CMC G2P G2N IBIAS PDB PD VDD VSS

* ------------------------------------------------------------------- bias ---
* Every NMOS current source is a 25 uA unit (9u/2u) over a 2u/0.13u footer
* unit, so all footers drop the same few mV and the mirrors stay exact.
XB      IBIAS IBIAS SB    VSS sg13_lv_nmos w=18u  l=2u    ng=2  as=6.12p ad=3.42p ps=37.36u pd=18.76u  $ diode, 2 units, 50 uA
XB_F    SB    PDB   VSS   VSS sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* load and sink bias
* One tail unit runs through a replica of the input pair, gated by the
* inputs themselves, into the load diode. The fixed loads then carry exactly
* 2/3 of the pair current, and the sinks are mirrored from the same current.
* With the integrator switches closed the outputs feed the input common mode,
* and a pair starved by a low input would otherwise leave the sinks holding
* the outputs low for good: here the sinks starve with it.
XV      RV    IBIAS SV    VSS sg13_lv_nmos w=9u   l=2u    ng=1  as=3.06p ad=3.06p ps=18.68u pd=18.68u
XV_F    SV    PDB   VSS   VSS sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XRV_P   VBP   INP   RV    VSS sg13_lv_nmos w=11.1u l=0.5u ng=1  as=3.77p ad=3.77p ps=22.88u pd=22.88u  $ 12.5 uA each, the pair's density
XRV_N   VBP   INN   RV    VSS sg13_lv_nmos w=11.1u l=0.5u ng=1  as=3.77p ad=3.77p ps=22.88u pd=22.88u
XPV     VBP   VBP   VDD   VDD sg13_lv_pmos w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ one finger of the fixed load
XPK     NK    VBP   VDD   VDD sg13_lv_pmos w=10u  l=1u    ng=1  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XKD     NK    NK    SK    VSS sg13_lv_nmos w=9u   l=2u    ng=1  as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ sink diode, 1 unit

* ------------------------------------------------------------ first stage ---
XT      TAIL  IBIAS ST    VSS sg13_lv_nmos w=162u l=2u    ng=18 as=33.48p ad=30.78p ps=187.4u pd=168.8u  $ 18 units, 0.45 mA
XT_F    ST    PDB   VSS   VSS sg13_lv_nmos w=36u  l=0.13u ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u
* Each side is four instances, the ABBA units of the layout. The kit draws
* its L and W error once per instance, and at L = 0.5u one draw alone would
* add 0.3 mV of offset.
XIN_P1  G2P   INP   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u   $ gm/ID 20, 4 x 25 um2 for 0.55 mV sigma
XIN_P2  G2P   INP   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_P3  G2P   INP   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_P4  G2P   INP   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_N1  G2N   INN   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_N2  G2N   INN   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_N3  G2N   INN   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u
XIN_N4  G2N   INN   TAIL  VSS sg13_lv_nmos w=50u  l=0.5u  ng=5  as=11p   ad=11p   ps=62.2u  pd=62.2u

* loads: fixed part, CMFB part and a cross-coupled pair
* The cross-coupled pair cancels about two thirds of the stage's output
* conductance. Its Vsg is that of the output devices, so its current tracks
* them at 1/32 and the cancellation holds over the corners.
XLF_P1  G2P   VBP   VDD   VDD sg13_lv_pmos w=30u  l=1u    ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u  $ 150 uA a side, gm/ID 8
XLF_P2  G2P   VBP   VDD   VDD sg13_lv_pmos w=30u  l=1u    ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u
XLF_N1  G2N   VBP   VDD   VDD sg13_lv_pmos w=30u  l=1u    ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u
XLF_N2  G2N   VBP   VDD   VDD sg13_lv_pmos w=30u  l=1u    ng=3  as=7.2p  ad=7.2p  ps=41.44u pd=41.44u
XLC_P   G2P   CMC   VDD   VDD sg13_lv_pmos w=11u  l=0.5u  ng=5  as=2.42p ad=2.42p ps=15.4u  pd=15.4u   $ 55 uA, 11/10 of the CMFB diode
XLC_N   G2N   CMC   VDD   VDD sg13_lv_pmos w=11u  l=0.5u  ng=5  as=2.42p ad=2.42p ps=15.4u  pd=15.4u
XLX_P   G2P   G2N   VDD   VDD sg13_lv_pmos w=2.75u l=0.25u ng=1 as=0.94p ad=0.94p ps=6.18u  pd=6.18u
XLX_N   G2N   G2P   VDD   VDD sg13_lv_pmos w=2.75u l=0.25u ng=1 as=0.94p ad=0.94p ps=6.18u  pd=6.18u

* ----------------------------------------------------------- second stage ---
XOUT_P  OUTP  G2P   VDD   VDD sg13_lv_pmos w=56u  l=0.25u ng=8  as=12.74p ad=10.64p ps=73.64u pd=59.04u  $ gm/ID 8.6, 0.4 mA
XOUT_N  OUTN  G2N   VDD   VDD sg13_lv_pmos w=56u  l=0.25u ng=8  as=12.74p ad=10.64p ps=73.64u pd=59.04u
XK_P    OUTP  NK    SK    VSS sg13_lv_nmos w=144u l=2u    ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u  $ 16 units
XK_N    OUTN  NK    SK    VSS sg13_lv_nmos w=144u l=2u    ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u
XK_F    SK    PDB   VSS   VSS sg13_lv_nmos w=66u  l=0.13u ng=6  as=15.84p ad=12.54p ps=90.88u pd=68.28u

* ----------------------------------------------------------- compensation ---
XRZ_P   G2P   ZP    VSS rppd w=2u l=6.0u                                                            $ 810 ohm
XRZ_N   G2N   ZN    VSS rppd w=2u l=6.0u
XCC_P   ZP    OUTP  cap_cmim w=29.4u l=29.4u                                                        $ 1.3 pF
XCC_N   ZN    OUTN  cap_cmim w=29.4u l=29.4u

* ------------------------------------------------------------- power-down ---
* Long-L NMOS leak about 20 nA/um in this kit at ff, 1.32 V, 105 C, so every
* current source sits over a short-L footer that PD opens. The stage-2 gates
* are pulled to VDD to keep the output devices off.
XPDI_P  PDB   PD    VDD   VDD sg13_lv_pmos w=0.5u l=0.5u  ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPDI_N  PDB   PD    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XOFF_B  IBIAS PD    VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XOFF_GP G2P   PDB   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XOFF_GN G2N   PDB   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XOFF_V  VBP   PDB   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends opamp_core

.subckt opamp_cmfb OUTP OUTN VCMREF CMC IBIAS PDB VDD VSS

* ------------------------------------------------------------------ sense ---
XRS_P   OUTP  CMS   VSS rppd w=1u l=389u                                                            $ 100 kohm
XRS_N   OUTN  CMS   VSS rppd w=1u l=389u
XCS_P   OUTP  CMS   cap_cmim w=9.95u l=9.95u                                                        $ 150 fF
XCS_N   OUTN  CMS   cap_cmim w=9.95u l=9.95u

* ------------------------------------------------------- error amplifier ---
XAT     AT    IBIAS SA    VSS sg13_lv_nmos w=36u  l=2u    ng=4  as=9.54p ad=6.84p ps=56.12u pd=37.52u  $ 4 units, 0.1 mA
XAT_F   SA    PDB   VSS   VSS sg13_lv_nmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XAS     CMC   CMS   AT    VSS sg13_lv_nmos w=24u  l=0.5u  ng=4  as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ gm/ID 17
XAR     DR    VCMREF AT   VSS sg13_lv_nmos w=24u  l=0.5u  ng=4  as=6.36p ad=4.56p ps=38.12u pd=25.52u
XDS     CMC   CMC   VDD   VDD sg13_lv_pmos w=10u  l=0.5u  ng=4  as=2.65p ad=1.9p  ps=17.12u pd=11.52u  $ 50 uA diode
XDR     DR    DR    VDD   VDD sg13_lv_pmos w=10u  l=0.5u  ng=4  as=2.65p ad=1.9p  ps=17.12u pd=11.52u

* ------------------------------------------------------------- power-down ---
XOFF_C  CMC   PDB   VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends opamp_cmfb
