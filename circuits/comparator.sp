* ----------------------------------------------------------------------------
* comparator.sp : StrongARM comparator with set-reset latch
* ----------------------------------------------------------------------------
.subckt comparator INP INN CLK PD OUTP OUTN VDD VSS

* ---------------------------------------------------------- input pair ---
XTAIL  TAIL  CLK   FOOT  VSS   sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.76u $ on only while CLK is high
XFOOT  FOOT  PDB   VSS   VSS   sg13_lv_nmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ adds 11 ps to the 1 mV decision at ss_cold (24u: 20)
XIN_P  DP    INP   TAIL  VSS   sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=18.9u pd=2.28u  $ 12 um2 a side, 1.6 mV sigma
XIN_N  DN    INN   TAIL  VSS   sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=18.9u pd=2.28u

* ---------------------------------------------------------------- latch ---
* LN sits on the INP side and falls when INP is above INN.
XLAT_NP LN   LP    DP    VSS   sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  $ 1.5 um2, behind the pair's gain
XLAT_NN LP   LN    DN    VSS   sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XLAT_PP LN   LP    VDD   VDD   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLAT_PN LP   LN    VDD   VDD   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------ precharge ---
XPRE_LN LN   CLK   VDD   VDD   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPRE_LP LP   CLK   VDD   VDD   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPRE_DP DP   CLK   VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRE_DN DN   CLK   VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -------------------------------------------------------------- buffers ---
* The latch nodes see only these inverters, whose load does not depend on
* the last decision. A NAND latch hung on them directly gave more than 1 mV
* of hysteresis. The low threshold ignores the common-mode dip of both
* nodes before they split.
XBUF_PP SETP  LN    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ threshold near 0.45 V
XBUF_PN SETP  LN    VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBUF_NP SETN  LP    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUF_NN SETN  LP    VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------ SR latch ---
* OUTN = NOR(SETP, OUTP), OUTP = NOR(SETN, OUTN). Both set inputs are low
* during precharge, so the pair holds the last decision.
XSP_PA SP    SETN  VDD   VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP_PB OUTP  OUTN  SP    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSP_NA OUTP  SETN  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP_NB OUTP  OUTN  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN_PA SN    SETP  VDD   VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN_PB OUTN  OUTP  SN    VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN_NA OUTN  SETP  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN_NB OUTN  OUTP  VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------- power-down ---
* PD opens the footer and holds both latch nodes high, so the comparator
* stays in its reset state whatever level the stopped clock has.
XPDI_P  PDB   PD    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPDI_N  PDB   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPU_LN  LN    PDB   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPU_LP  LP    PDB   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The symmetric latch has a metastable DC solution near 0.7 V, where the
* output inverters would draw about 0.15 mA in PD. PD pulls OUTP low, so the
* pair rests in one state. The dummy keeps the drain loads equal.
XPD_P   OUTP  PD    VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ beats the 4u PMOS pair in series
XPD_N   OUTN  VSS   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------- wire load estimates ---
CW_LN   LN   VSS   3f
CW_LP   LP   VSS   3f
CW_OUTP OUTP VSS   10f
CW_OUTN OUTN VSS   10f
CW_CLK  CLK  VSS   10f
.ends comparator
