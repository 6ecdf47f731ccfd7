* ----------------------------------------------------------------------------
* dac_driver.sp : DAC unit driver between the reference rails
* ----------------------------------------------------------------------------
.subckt dac_driver IN OUT VREFP VREFN PD VDD VSS

* ---------------------------------------------------------- predriver ---
* The output gates take about 0.3 pF, so two buffer stages keep the flop's
* load near 12 fF. Separate gate drivers are sized so that the device that
* turns off is faster than the one that turns on.
XA_P   INB   IN    VDD   VDD   sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u $ flop load about 12 fF
XA_N   INB   IN    VSS   VSS   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XGP_P  GP    INB   VDD   VDD   sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ pull-up off, fast
XGP_N  GP    INB   VSS   VSS   sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ pull-up on
XGN_P  GN    INB   VDD   VDD   sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u $ pull-down on
XGN_N  GN    INB   VSS   VSS   sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ pull-down off, fast

* ------------------------------------------------------- output stage ---
* PMOS well sits on VREFP to avoid body effect on the pull-up.
XOUT_P OUT   GP    VP    VREFP sg13_lv_pmos w=150u l=0.13u ng=30 as=30p ad=28.5p ps=172u pd=161u $ 25 ohm at ss_cold
XOUT_N OUT   GN    VN    VSS   sg13_lv_nmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107u pd=96.8u $ 25 ohm at ss_cold, Vgs 0.78 V

* ------------------------------------------------- PD header and footer ---
* Static gates, so these take the larger share of the width and keep the
* switched gate charge down.
XHEAD  VP    PD    VREFP VREFP sg13_lv_pmos w=600u l=0.13u ng=120 as=116p ad=114p ps=656u pd=646u $ 6 ohm at ss_cold
XFOOT  VN    PDB   VREFN VSS   sg13_lv_nmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430u $ 6 ohm at ss_cold
XPD_P  PDB   PD    VDD   VDD   sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L for PD leakage
XPD_N  PDB   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------- wire load estimates ---
CW_OUT OUT   VSS   10f
CW_GP  GP    VSS   5f
CW_GN  GN    VSS   5f
CW_VP  VP    VSS   5f
CW_VN  VN    VSS   5f
.ends dac_driver
