# DAC flop copies merged in synthesis

## 1 What failed

The first synthesis ran the stock `synth` pass. Because DAC2, DOUT and the first tap all hold q0, opt_merge folded their flops into one, so that DOUT, DAC2 and tap 0 shared a net and the netlist had 10 flops instead of 13. A `keep` attribute on the registers did not stop it, and neither did `setattr -set keep 1` on the flop cells.

## 2 Fix

The script now maps every flop onto a library flop right after `proc`, `opt_dff` and `techmap`, before any opt_merge runs. opt_merge leaves library cells alone, so the copies survive. `synth/check_netlist.py` fails if any DAC output port is driven by other than one flop of its own, or if the two halves of a pair differ in cell or pin.
