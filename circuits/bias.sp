* ----------------------------------------------------------------------------
* bias.sp : constant-gm bias, start-up, CM reference and ready flag
* ----------------------------------------------------------------------------
.subckt bias VDD VSS PD VREFP VREFN IBOP1 IBOP2 VCMREF BIAS_OK

* ------------------------------------------------------------------ core ---
* Beta multiplier, K = 4, 5 uA a branch. XSW opens the degenerated branch in
* PD, because a long NMOS leaks about 20 nA/um at ff, 105 C, far more than a
* minimum-length one.
XM1     VBN     VBN    VSS   VSS   sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u $ gm/ID 15 at L 2u, 5 uA
XM2     D2      VBN    S2    VSS   sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ K = 4, same finger as XM1
XR1     S2      VSS    VSS   rppd w=1u l=58u $ about 15 kohm, sets 5 uA at tt
XSW     VBP     PDB    D2    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ min L, low leakage when off
XM3     VBP     VBP    VDD   VDD   sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/ID 10 at L 1u
XM4     VBN     VBP    VDD   VDD   sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------- opamp biases ---
XOUT1   IBOP1   VBP    VDD   VDD   sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ ten times XM3, 50 uA
XOUT2   IBOP2   VBP    VDD   VDD   sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ ten times XM3, 50 uA

* -------------------------------------------------------------- start-up ---
XSU_P   SU      PD     VDD   VDD   sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, L 10u
XSU_N   SU      VBN    VSS   VSS   sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u $ copy of XM1, overrides XSU_P
XSU_PD  SU      PD     VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XST     VBP     SU     VBN   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ injects from VBP into VBN

* ------------------------------------------------------------ power-down ---
XPD_P   VBP     PDB    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_N   VBN     PD     VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI_P   PDB     PD     VDD   VDD   sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L for PD leakage
XPI_N   PDB     PD     VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------ CM divider ---
XDV_P   DT      PD     VREFP VREFP sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ about 250 ohm, matched to XDV_N
XRT     DT      VCMREF VSS   rppd w=1u l=38u $ 10 kohm, 30 uA divider
XRB     VCMREF  DB     VSS   rppd w=1u l=38u
XDV_N   DB      PDB    VREFN VSS   sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ about 250 ohm at ss_cold

* ---------------------------------------------------------- ready flag ---
* LIVE rises once the branch current beats a fixed sink. The sink's
* current grows with VDD and at low temperature: at ff, 1.32 V, 0 C it is
* about half the final branch current, so the source is a full copy of the
* branch (half of it never beat the sink there). A one-eighth copy of the
* bias current then charges DLY, and the flag rises about 0.1 us later.
* The startup bench puts the bias current at the flag's rise within 0.5 to
* 6.7 % of final over the sign-off and crossing corners.
XLV_P   LIVE    VBP    VDD   VDD   sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the branch current, twice the largest sink
XLV_N   LIVE    PDB    VSS   VSS   sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ least width, long L: a sink of a few uA
XLB_PA  LIVEB   LIVE   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLB_PB  LIVEB   PDB    VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLB_NA  LIVEB   LIVE   NL    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLB_NB  NL      PDB    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDL_P   DLY     VBP    VDD   VDD   sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one eighth of the branch current
XDL_N   DLY     LIVEB  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDL_C   DLY     VSS    cap_cmim w=10u l=10u $ 150 fF, about 0.1 us
XOK_IP  DLYB    DLY    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOK_IN  DLYB    DLY    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOK_PA  NK      DLYB   VDD   VDD   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XOK_PB  BIAS_OK PD     NK    VDD   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XOK_NA  BIAS_OK DLYB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOK_NB  BIAS_OK PD     VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------- wire load estimates ---
CW_VBP     VBP     VSS  10f
CW_VBN     VBN     VSS  5f
CW_IBOP1   IBOP1   VSS  20f
CW_IBOP2   IBOP2   VSS  20f
CW_VCMREF  VCMREF  VSS  20f
CW_BIAS_OK BIAS_OK VSS  10f
.ends bias
