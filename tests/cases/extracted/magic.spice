* ----------------------------------------------------------------------------
* magic.spice : Magic-style extraction of the small test cell
* ----------------------------------------------------------------------------
* cell, extracted by Magic
.subckt cell IN OUT BIAS VDD VSS
X0 net_a sum VSS rsil l=0.1091m w=0.5u
X1 IN net_a VSS rsil l=0.1091m w=0.5u
X2 OUT sum cap_cmim l=10u w=10u
X3 OUT sum xamp_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.5u pre_layout=0
X4 xamp_tail sum OUT VSS sg13_lv_nmos ad=0.5p pd=4u as=0.6p ps=5u w=2u l=0.5u pre_layout=0
X5 OUT sum xamp_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.5u pre_layout=0
X6 OUT sum xamp_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.5u pre_layout=0
X7 xamp_tail BIAS VSS VSS sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=2u l=2u pre_layout=0
X8 OUT OUT VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1.5u l=1u pre_layout=0
X9 VDD OUT OUT VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1.5u l=1u pre_layout=0
X10 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.5u pre_layout=0
C0 net_a VSS 1f
C1 net_island VSS 2f
C2 net_island sum 3f
C3 OUT sum 0.5f
C4 sum OUT 0.25f
C5 VSS VSS 1f
Rfloat0 net_island 0 1e15
.ends cell
