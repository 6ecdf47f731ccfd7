* ----------------------------------------------------------------------------
* loop_filter.sp : bias, both integrators and comparator load
* ----------------------------------------------------------------------------

* Integrator 1 sums INP, the DAC1 taps and RGP/RGN (its Rg pins), and
* integrator 2 sums R2P/R2N (its R2 pins), the DAC2 taps and INP. A bench
* closes X1 to R2 or X2 to RG, or drives them, as the modulator would.

.subckt loop_filter VDD VREFP VREFN INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4
+ RGP RGN X1P X1N R2P R2N D2P0 D2P1 D2N0 D2N1 X2P X2N CLK RST

Xbias  VDD 0 0 VREFP VREFN IBOP1 IBOP2 VCMREF BIAS_OK bias

Xint1  INP INN D1P1 D1P2 D1P3 D1P4 D1N1 D1N2 D1N3 D1N4 RGP RGN X1P X1N
+      VCMREF IBOP1 RST 0 VDD 0 integrator1
Xint2  R2P R2N D2P0 D2P1 D2N0 D2N1 INP INN X2P X2N VCMREF IBOP2 RST 0 VDD 0
+      integrator2

* the cmp input of the loop logic is one gate, so an inverter stands in
Xcmp   X2P X2N CLK 0 CMPP CMPN VDD 0 comparator
Xloadp CMPP_LOAD CMPP VDD 0 sg13g2_inv_1
Xloadn CMPN_LOAD CMPN VDD 0 sg13g2_inv_1

* ---------------------------------------------------------- wire loads ---
Cw_x1p  X1P    0 10f
Cw_x1n  X1N    0 10f
Cw_x2p  X2P    0 10f
Cw_x2n  X2N    0 10f
Cw_cmpp CMPP   0 5f
Cw_cmpn CMPN   0 5f
Cw_vcm  VCMREF 0 10f
.ends loop_filter
