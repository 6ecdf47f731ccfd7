* ----------------------------------------------------------------------------
* schematic.sp : small cell for the extracted-netlist tests
* ----------------------------------------------------------------------------

.subckt cell IN OUT BIAS VDD VSS
XR1   IN    MID   VSS rsil w=0.5u l=109.1u
XR2   MID   SUM   VSS rsil w=0.5u l=109.1u
Xamp  SUM   OUT   BIAS VDD VSS amp
XC1   OUT   SUM   cap_cmim w=10u l=10u
.ends cell

.subckt amp INP OUT BIAS VDD VSS
XIN1  OUT   INP   TAIL  VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u
XIN2  OUT   INP   TAIL  VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u
XT    TAIL  BIAS  VSS   VSS sg13_lv_nmos w=2u l=2u ng=1 as=1p ad=1p ps=6u pd=6u
XL    OUT   OUT   VDD   VDD sg13_lv_pmos w=3u l=1u ng=2 as=1p ad=1p ps=6u pd=6u
.ends amp
